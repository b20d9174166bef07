# Per-phase trim: a clip in a search's own slot did not count as a saturation

**What failed.** In the trim's algorithm (model/kniq/logic.py, TrimPP) each spacing chop state
(SEL 2, SEL 3) drives, in its own slot, the running sums of its own three searches; the sums were
clipped into the shift DAC's 0 to 127 codes without a word. Only a search's own value range
(search_step's hits) and the means' sums (once a round, after the successive approximation)
counted toward saturation. The chop's offset (bench det_pp's top-pair lag, +-7.3 ps of XOR trip in
each chop state at tt: design note "Quadrature and duty: a measure a phase") is spent by every
spacing search in its own slot and adds up through the sums, so the own slot's sums need more
range than the means'.

**What the runs showed (model).** Four plants of tests/test_trim_pp.py (spacings 4 ps each the same
way, 0.25 ps a code, chop offsets of 8 ps on slices 0 to 2: the means' sums spread 48 codes, one
state's own sums 144) saturated under the rule before the fix too, but 8 slots later (39.1 to
44.1 slots against 31.1 to 32.1), and only because the searches that read the clipped codes ran
into their own range (hits) after walking to +-63. On 3000 random plants with linear DACs (scratch
scan: spacings +-8 ps, chop offsets 4 to 9 ps of either sign) no plant settled with its own sums
outside the range, so no wrong settled code was seen; the rule still let a state whose own codes
were clipped decide on codes that were not its search's.

**Fix.** A chop state's own running sums outside the range count: `clip_own`, judged at each of
that state's decisions once its three searches are down to one LSB, raises sat (cal_fail) after
TrimSatDecisions in a row; the trim does not settle while any clip (own slot or means) stands
(kniq_pkg, section "Per-phase trim"). Tests: tests/test_trim_pp.py, the own-slot clip in both
states (both signs of spacing and offset). scripts/trim_time.py's default plants: 200 of 200
settled before and after, 47.1 / 55.1 / 68.1 slots (median / p90 / largest), unchanged.
