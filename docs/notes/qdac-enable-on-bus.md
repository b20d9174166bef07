# Quadrature DAC: an enable on the shared bus skewed the pairs at code 0

**What failed.** benches/dac.py (tt_0.70V_25C, transistors, no mismatch) on the first kniq_qdac,
whose enable was one nmos switch between the bit switches' bus and the gating switch: at q = +1
PH0's and PH180's rising edges came 2.2 and 1.6 ps earlier than at code 0, although q > 0 acts on
pair B only; the pair centres moved 0.28 ps from 0 to -1 and 1.9 ps from 0 to +1 (an LSB is about
0.27 ps of centre).

**Cause.** Code 0 is sent as S = 0, which enables the pair A cells: their bus (and the enable
switch) then joined bi0 and bi180 through the gating switch during each rising edge, loading them,
while pair B's buses stayed cut off. Flipping S moved that load from one pair to the other.

**Fix.** The enable acts at each bit switch (Dk AND EN from a kit NAND2 and inverter): the bus
joins OUT through the gating switch in every cell for every code, so every buffer input carries
the same load; only the legs that carry current change with the code.

Removed from the tree at commit 0a14e7e: `cells/kniq_qdac.sp`, `benches/dac.py` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
