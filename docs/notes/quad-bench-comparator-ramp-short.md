# Bench quad: a comparator trip beyond its ramp

**What failed.** Bench quad at tt_0.70V_25C, 20 seeds (commit 0e74438): seed 16 failed with "the
comparator's decision changes 0 times on the ramp (first decision 1), not once from 0 to 1": on a
ramp of INP - INN from -24 to +24 mV the comparator decided 1 throughout.

**Cause.** The ramp spanned 4 sigma of the comparator's estimated offset (6 mV, cells/kniq_cmp.sp);
under mismatch the measured trips of the other seeds spread from -11.2 to +20.3 mV (16 seeds), so
about 8 mV a sigma, and seed 16's lay below -24 mV.

**Fix.** The ramp spans +-40 mV in 66 decisions (1.2 mV apart, as before: about 0.1 to 0.2 ps of the
detector's input at its 7 to 12 mV/ps): some 5 sigma, for about 6 s more CPU a seed. Not re-run.
