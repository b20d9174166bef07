# Per-phase trim's algorithm: the spacing searches chased each other (model)

**What failed.** The first writing of the trim's algorithm (model/kniq/logic.py, TrimPP, on the
block-figure plant of model/kniq/trimplant.py; model only) gave each phase's shift code its own
spacing loop's value, and ran SEL 0, 1, 2, 3 from the first round. On 200 fixed-seed plants (high
times 8 ps short, 3 ps sigma; spacings 4 ps sigma; slice offsets 1 / 0.5 ps sigma; 8-bit duty,
7-bit shift, slots of 4 + 8 cycles) the median took 14 rounds of four slots and the 90th percentile 20
(two more plants saturated: their spacings needed more than the shift DAC's range); a plant with
no error at all took 55 rounds. A check for drift after
settling (both chop states of a loop asking the same way for two rounds) flagged plants whose
slices had no spacing offset, at a residual within one LSB.

**Cause.** Spacing PHj-1 -> PHj moves with both phases' shift codes: while loop j-1's search took
its large first steps, loop j's target moved by the same amount, and a successive approximation
that has halved its step cannot follow a target that moves later (the traces showed loop j ending
32 codes off and walking back one LSB a round). The XOR reads half of each duty step as a spacing
error, so the duty searches' first steps misled the spacing searches in the same way. At frozen
codes a slice says only whether the error exceeds its own offset, which may be less than an LSB.

**Fix.** A spacing loop's value is the code step from phase j-1 to phase j, each phase's shift code
the running sum of the steps, the four sums centred together on the middle code (a common shift
moves no spacing and no high time): each spacing then follows its own loop. The spacing slots wait
until the duty searches are down to 4 LSBs. No drift is judged at frozen codes. Slots of 4 + 4
cycles with a 3-of-4 majority. Figures of the algorithm as landed: datasheet, section "Per-phase
trim: the algorithm" (scripts/trim_time.py, model).
