# Duty DAC: one-fin steering switches stepped back at the bit-7 carry

**What failed.** The current-steering kniq_ddac of commit 564de42 (every steering switch one fin
of slvt) was not monotonic without mismatch: its DC current at OUT = vdd/2 went from -3585.1 nA at
code 127 to -3600.4 nA at 128 at tt_0.70V_25C (a step of -0.53 LSB, the sink growing where it
should shrink), -1.0 LSB at ff_0.735V_0C, +0.15 LSB at ss_0.665V_100C; the source side's carry
(383 to 384) rose only 0.5 LSB at tt (scratch DC decks, transistors, one operating point a code).
Bench act's transient at ss (commit 564de42) read the carry 127 to 128 as +0.84 ps of high time
against an LSB of 0.17 ps (the rising edge 0.88 ps earlier).

**Cause.** Each unit's current flows through its bit's switch into the steering node. One fin
carried 1 to 128 LSB (26 nA to 3.3 uA at tt): the 128-LSB unit's switch dropped far more than the
small units', so that unit's drain sat nearer VDD, and a pmos of l=100n loses a few percent of its
current over a tenth of a volt of drain-source voltage: some LSB of a 128-LSB unit.

**Fix.** Switch fins by weight (1, 1, 1, 2, 4, 8, 16, 32 for bits 0 to 7, at most 4 LSB a fin). The
carries then step 0.97 to 1.11 LSB at the three corners (63 to 64, 127 to 128, 191 to 192, 383 to
384; DC, same decks). Units of l=400n with one-fin switches were tried too: their carries still
stepped -0.52 / -0.70 LSB at tt / ff.

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
