# Detector bench: two faults of the first benches/det.sp

**What failed.** The first run of benches/det.sp at tt_0.70V_25C printed `gain_q_mv_per_ps =
17.69` where the printed points gave about 8 mV/ps, stopped on a division by zero for SEL=3, and
DET never changed (0 in every SEL=2 point, 1 in every SEL=3 point, whatever the sign of
OUTP-OUTN).

**Causes.** (1) The comparator clock was written `fck=500m`: in SPICE that is 0.5 Hz, so CK never
rose and the latch kept its operating-point state. (2) `compose NAME values $list` reads a list
such as `-5.9 -2.9` as the expression -5.9 - 2.9, so the lists of negative points collapsed into
fewer, wrong values. (3) The average before the SEL step was taken over a window that began after
it ended.

**Fixes.** `fck=500meg`; the lists hold every value offset by +1000 and the offset is taken off
after `compose`; the window before the step is the last 1.5 ns before it.

Removed from the tree at commit 0a14e7e: `benches/det.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
