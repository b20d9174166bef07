# Logic bench: DET flips at 5 % take the per-phase trim past 3 us

**What failed.** Bench logic's case noisy_cold_start (EARLY, each DET bit and EARLY_N flipped in
5 % of the cycles, seeded; tt; the model's plant with the per-phase stand-in) missed "done within
the specification's 3 us" at 2 GHz (seed 1) and 4 GHz (seed 2) on this branch at commit fcb2183
(`signoff sim signoff/kniq.toml logic --corner tt_0.70V_25C`): both still in Corr at the limit.
The mirror alone on the same plants reached done after 5.95 us (2 GHz, seed 1) and 4.37 us
(4 GHz, seed 2); seeds 3 and 4 at 2 GHz took 2.37 and 4.87 us; without flips 2.10 us (scratch
runs of model/kniq/logic.py's cold_start).

**Cause.** The trim as merged decides on counts of 2 cycles with a dead band of 0
(TrimMeasCycles 2, TrimSettleDecisions 1: shortened for the cold start): one flipped bit in a
window turns a decision into a dead-band (calm) one or reverses it, and a search at one LSB then
needs further rounds to settle; with 8 bits a slot (four slices, two cycles) a 5 % flip rate
touches a third of the slots. The earlier pair-mode logic counted 8 cycles with a dead band of 1.

**Fix.** None here: the trim's window and settling rule are the trim's (kniq_pkg's Trim*). The
case stays in and fails; what a comparator's real noise rate is, and whether a longer window at
the settle decisions only would buy the margin back, is open.
