# Trim DACs: without the present DACs' load the buffer input's edges were four times faster

**What failed.** With the first cut of the duty DAC under study alone on a buffer input (no
kniq_dac, no kniq_qdac; bench act's chain, tt_0.70V_25C, transistors, scratch decks before commit
5923200), the input's edges were 12 ps (10 to 90 %), against 53.5 / 48.8 ps with kniq_dac and
kniq_qdac at code 0 on the same chain. A current then moved the edges about three times less than
kniq_dac's did: +-25 uA (the pair's DC current at the ends, OUT at vdd/2) gave +22 / -37 ps of high
time, while kniq_dac's +-8 uA gave +21.1 / -20.2 ps on the same chain. Reaching the range needed
currents that pull the input's static levels towards the buffer's threshold: at code 0 the input's
high level sat at 0.42 V, and in a stronger variant (pmos 4 fins, 3.5 kohm) the phase stopped at
code 255 (the low level at 0.38 V; no falling edge at the output).

**Cause.** The tap stage's phase-side output is a 1-fin lvt inverter: its edges are set by the
capacitance it drives, and kniq_dac and kniq_qdac (switch and dummy drains, buses) were most of it.
A DAC current moves an edge in proportion to the edge's duration.

**Fix.** kniq_ddac carries a fixed 3.5 fF (c_scale) on OUT, which restores edges of about the
present ones (those with which the line's jitter and noise figures were made); with it the first
runs gave +62 / -57 ps of high time at the ends with the input's levels at most 0.14 V from the
rails (bench act, tt, a scratch state before commit 5923200).

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp`, `cells/kniq_qdac.sp` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
