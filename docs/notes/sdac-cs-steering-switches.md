# Shift DAC (current-steering): single-device steering switches loaded the later edges from their start

**What failed.** The first current-steering kniq_sdac (sign-magnitude, binary arrays gate-switched
by the code, each array's bus joined to OUT by one nmos (sink bus) or one pmos (source bus) while
its turn lasts, and dumped into gb = not G otherwise) jumped at the sign flip: code 63 (one LSB
later, 0.1 uA) moved the rising edge 8.90 ps and the falling edge 3.87 ps later than code 64 at
tt_0.70V_25C (the shift -6.39 ps against an LSB of 0.21 ps), -6.54 ps at ss_0.665V_100C
(bench act's chain, a scratch sweep of 9 codes at 12 periods a code, transistors, not committed).

**Cause.** In the earlier sign each edge meets its bus through a switch that is off at the start
of the edge (the source bus's pmos while OUT is below its threshold, the sink bus's nmos while
OUT is above VDD less its threshold), so the bus's capacitance (the array's drains, 130 fins,
and its wire) joins OUT only in the middle of the edge; in the later sign each edge meets the
other bus through a switch that is fully on at the start, so the whole bus loads the edge from
its start. The load, not the current, set the step.

**Fix.** Each bus reaches OUT and its dump through a transmission gate (an nmos and a pmos, gates
x and xb): the bus follows OUT over the whole swing in both signs, so the two signs load an edge
alike. The jump at code 63 fell to 3.06 ps (tt) and 8.18 ps (ss), the rest of it from the dumps
(design note "Shift DAC: dumps on gb pre-charged the joining bus").

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
