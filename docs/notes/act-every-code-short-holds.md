# Bench act: six periods a code read the shift DAC behind its codes

**What failed.** Bench act's every-code sweep of kniq_sdac (`--part nominal --dacs shift --codes all
--seg-cycles 6`, tt_0.70V_25C, commit ebbb4e3's cell, transistors; two transients, codes 0 to 64
and 63 to 127) stopped on its own check: the two transients differed by 0.569 ps at code 63 (the
falling edge; 0.327 ps the rising edge, 0.196 ps at code 64). Against the 20-period sampled run of
the same cell the codes read 0.3 to 0.6 ps behind (code 62's rising edge +1.66 against +1.06 ps,
code 65's +0.07 against -0.42 ps), and the step from 63 to 64, an MSB carry, read -1.21 / -1.25 ps
(rising / falling) in one transient and -0.97 / -0.88 ps in the other against -0.58 / -0.64 ps.

**Cause.** Each code settles through the ladder's output (about 254 kohm on 2 fF) and a gate
divider's node (0.15 to 0.7 Meg on 1 fF and the bus devices' gates), in series: from the lag, a
time constant of roughly 1.8 ns at tt (a fitted first-order lag, an estimate), so that 1.5 ns a
code leaves about half of each step unsettled, and the MSB carry's glitch more.

**Fix.** The check did its work (no table was written from that run). The sampled sweep keeps 20
periods a code; an every-code table with 20 periods costs about 130 x 20 periods, some 5900 s of
CPU a corner by the sampled run's 991 s for 22 x 20 periods, and was not run in this change: the
trim's runs use the sampled tables filled in linearly between the 22 measured codes (design note
"Per-phase trim: plants that do not settle on the measured shift DAC").
