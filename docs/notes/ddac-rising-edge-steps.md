# Duty DAC: its transient steps at the bit-7 carry and the sign change run 3 to 4 LSB

**What failed.** Bench act on the current-steering kniq_ddac of commit d427055 (transistors, 20
periods a code, `--part all --dacs duty`): the one-code steps of high time are not within a
factor of 2 of each other. At tt_0.70V_25C the step from 127 to 128 is 0.229 ps (the rising edge
0.220 ps earlier, where its neighbours' steps move it 0.03 to 0.04 ps) against 0.069 ps from 126
to 127 (ratio 3.3); at ff_0.735V_0C 0.161 against 0.040 ps (ratio 4.0). At the sign change (255
to 256) both edges come earlier together, the rising edge by 0.21 / 0.18 ps and the falling edge
by 0.09 / 0.08 ps at tt / ff, so the falling edge alone steps back there (its own move is not
monotonic; the high time is). The DC current at OUT = vdd/2 steps 0.97 to 1.17 LSB at the same
codes (scratch DC decks, no mismatch; design note "Duty DAC: one-fin steering switches stepped
back at the bit-7 carry"): the extra move is the transient's.

**Cause (not separated by a run).** OUT's swing reaches the sink side's node k through Nnko's
gate-drain capacitance (16 fins), and k is held only by its diode: at code 255 its half LSB
(about 15 nA) gives it megohms, so each rising edge of OUT lifts k and the sink grows while the
edge rises (the rising edge later), each falling edge lowers it (the falling edge later); at
code 256 k is dumped and both effects vanish, so both edges come earlier together. At the bit-7
carry the units on k change from the 256-fin unit (with its 32-fin switch) to the seven below it,
which changes k's capacitance and so its kick; this is the likely cause, not checked.

**Fix.** Not done. What would: a capacitor on k and on ps (the kick falls as the node's capacitance
grows, but the settling about the middle code slows with it: design note "Duty DAC: current-set
nodes settle slowly about the middle code"), fewer fins on the output devices (their mismatch
grows), or a cascode between each output device and OUT (a bias and headroom at vdd/2).

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
