# Bench model: the first block decks cost too much CPU

**What failed.** The first version measured every band's delay at VMID in one deck (sixteen lines,
each on its own bias, 2 GHz clock, 2.55 ns): 337 s of CPU at tt. The PFD deck with five PFDs, each
with its pump as its load, one offset each, 8 cycles at 4 GHz: about 300 s. With the rest the
bench took 452 s at tt before the noise estimate, against about 10 core-minutes a corner for the
bench with its noise part. The kit cells carry their extracted parasitics (a TIEHI has some thirty
nodes, a flip-flop many more), and every pump carries its replica and buffer.

**Cause.** Measuring more than the model needs: the band search tries at most eight bands, and a
PFD's UP and DN pulses of one cycle do not depend on the cycle before (each ends in a reset).

**Fix.** The bench follows the logic's band search (model/kniq/logic.py's BandSearch) and measures
only the bands it tries, one line a run, with runs as short as the delay allows; the PFD is one
instance whose FB offset changes cycle by cycle (a PWL source: two cycles at zero, then -10, -5, 0,
+5, +10 ps), 35 s. tt then took 203 s (16 runs) and ss 167 s. Kpfd and offset from the pattern,
1.036 and 0.88 ps at tt, agree with bench pfd before CLR (1.036, 0.90 ps; design note "PFD: UP wider than DN at zero
offset (0.6 to 1.4 ps)").
