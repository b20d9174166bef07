# Duty DAC: current-set nodes settle slowly about the middle code

**What failed.** Two cuts of the current-steering kniq_ddac read wrong about the middle code in
bench act's chain (scratch runs of its duty sweep on the candidate cell, transistors, no
mismatch; high-time moves against code 256):
- The first cut switched the output devices' gates (each output gate joined to its diode, or
  held at the rail, by D8) while both diodes carried their side's units at every code. At
  tt_0.70V_25C, 12 periods a code after a jump from code 1, the step from 255 to 256 read 0.28 ps
  against 0.05 ps from 256 to 257 (an LSB of 0.11 ps over the 511 codes).
- With mirrors of 32 fins at l=200n (for a smaller gain spread), 20 periods a code, the codes 254
  to 257 read -0.06, +0.01, 0, -0.01 ps at tt: not monotonic, both edges 0.2 ps early together.

**Cause.** A mirror node is set by the current it carries: its time constant is its capacitance
times n Ut / I, and at the middle code that current is half an LSB (about 13 to 18 nA). In the
first cut the source path's diode carried all 255 units at code 255 and half a unit at 256, so
at the sign change it had to fall from 255 LSB to half of one through its own current; with 64
fins of l=200n on each mirror node the time constant about the middle runs to tens of ns (an
estimate from the gate area), far beyond a 5 ns hold.

**Fix.** The sign dumps the idle side's steering node to VSS (Ndms, Ndmk) instead of switching
the output gates, so the idle side carries no current and the side that takes over starts from
zero and rises towards at most its own few LSB (an error bounded by those LSB, not by the full
scale); the source path's pmos diode is pulled to VDD when idle (Npup). The mirrors are 16 fins
at l=40n: at ss_0.665V_100C (Cbi 1.5 fF, 20 periods a code) the steps about the middle then read
0.17 / 0.13 / 0.11 ps from 254 to 257, against an LSB of 0.17 ps. The price is the mirrors' gain
spread under mismatch (design note "Duty DAC as a current-steering cell: not monotonic under
mismatch", section on the full scale's spread). At l=20n the mirrors settled faster still, but
their off output device leaked about 60 nA (2.5 LSB) into OUT at ss_0.665V_100C (DC), and the
source side ran 17 % above the sink side (drain-induced barrier lowering at OUT's vdd/2 against
the diode's own level).

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
