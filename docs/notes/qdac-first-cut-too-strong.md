# Quadrature DAC: the first cut moved the edge too far a code

**What failed.** kniq_qdac with current devices of 2, 4, 8, 16 and 34 fins moved PH90's rising
edge by about 18 ps at q = +16 (bench quad, tt_0.70V_25C, seed 1, transistors): about 1.1 ps a
code, so the final one-LSB dither alone would use half of the quadrature row's 2 ps.

**Cause.** The buffer inputs bi* are driven by the tap stage's 1-fin lvt inverter, a weaker node
than the old cell taps, so each uA moves the edge further; the duty DAC's move a code doubled on
the same node (about 0.66 ps a code of each edge at +8, against 0.33 ps on the old taps).

**Fix.** Halved: 1, 2, 4, 8 and 17 fins (the duty DAC's source legs).

Removed from the tree at commit 0a14e7e: `cells/kniq_qdac.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
