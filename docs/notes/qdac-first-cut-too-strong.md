# Quadrature DAC: the first cut moved the edge too far a code

**What failed.** kniq_qdac with current devices of 2, 4, 8, 16 and 34 fins moved PH90's rising
edge by about 18 ps at q = +16 (bench quad, tt_0.70V_25C, seed 1, transistors): about 1.1 ps a
code, so the final one-LSB dither alone would use half of the quadrature row's 2 ps.

**Cause.** The buffer inputs bi* are driven by the tap stage's 1-fin lvt inverter, a weaker node
than the old cell taps, so each uA moves the edge further; the duty DAC's move a code doubled on
the same node (about 0.66 ps a code of each edge at +8, against 0.33 ps on the old taps).

**Fix.** Halved: 1, 2, 4, 8 and 17 fins (the duty DAC's source legs).

## Runs recorded in the datasheet before it was cut

The same bench quad run as recorded at commit d47d5ec (tt_0.70V_25C, seed 1, band 3 at 0.26 V,
transistors): q = +16 moved PH90's and PH270's rising edges by -16.1 and -11.2 ps, their falling
edges within 0.4 ps; q = -16 moved PH0's and PH180's by -16.1 and -17.8 ps. So about 1.0 to 1.1 ps
a code on three of the phases it drives and 0.7 ps on PH270. The first paragraph's "about 18 ps" on
PH90 was written at commit 602c051, before this record of the same seed (commit d47d5ec), which
reads -16.1 ps there; the later record is the one to take.
The halved cut (1 to 17 fins) at tt, bench dac at commit 3db3d72: -6.87 / +7.37 ps of centre at
q = +31 / -31, 0.23 ps a code (design note "Correction DACs of the pair-mode trim (kniq_dac,
kniq_qdac): their figures before they left the IP").

Removed from the tree at commit 0a14e7e: `cells/kniq_qdac.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
