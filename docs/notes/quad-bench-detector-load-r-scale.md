# Benches quad and duty: the detector's settled estimate ignored r_scale

**What failed.** Read in benches/trimbench.py (no run showed it): the settled output of the
detector, estimated from a short window of its integrating nodes, V_settled = mean(V) + Rload C
dV/dt + (Rload / Rflt) mean(V - Vout), took Rload as 56 kohm at every corner, while kniq_qdet's
load is {56k*r_scale} (67.2 kohm at ss_0.665V_100C, 44.8 kohm at ff_0.735V_0C). C already carried
c_scale.

**Cause.** The constant was copied from the cell's nominal value; the ratio Rload / Rflt does not
move with r_scale, the product Rload C does.

**Fix.** The estimate takes the corner's load (Corner.det_rload(), 56 kohm x r_scale); a test
(tests/test_trimbench.py) settles a first-order approach with the ss load and shows that the
nominal load misses it. The recorded runs at ss and ff of commits 0e74438 and d0c1872 predate the
fix: their detector trip points carry the error in the dV/dt term (20 % of that term).

Removed from the tree at commit 0a14e7e: `cells/kniq_qdet.sp`, `benches/trimbench.py`, `tests/test_trimbench.py` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
