# Logic bench on the plant a phase: ss at 4 GHz does not settle

**What failed.** The cold start at ss_0.665V_100C, 4 GHz, 50 % input, around the model's plant a
phase (nominal: no drawn offsets) does not reach done: the band search and the lock finish, the
trim's searches come down to one LSB, and then the spacing loops dither for the rest of the run
without ever being calm together, neither settled nor saturated. First seen on the trim before
commit 5ffb9e4 (three spacing loops; mirror and plant alone): the shift codes alternated about
(89, 72, 59, 40) in SEL 2 and (41, 58, 73, 87) in SEL 3, each searching its chop state's own trip
(+7.84 and -7.82 ps), and neither a longer wait (8 cycles in place of 4) nor slices ten times
faster mended it, so the slices' settling is not the cause. On the trim of commit 5ffb9e4 (four
spacing loops on the ring) the case is still not done after 3 us (cold start) and 6 us (the duty
case at 50 %), in scratch runs of bench logic before the logic's ports landed.

**Cause.** The one of design note "Per-phase trim: plants that do not settle on the measured shift
DAC": the running sums decouple the spacing loops only for a linear DAC. ss's kniq_sdac table
(bench act, 22 sampled codes) steps from 0.003 to 0.98 ps a code, and each loop's one-LSB dither
moves the next loops' spacings by other amounts, so the searches are seldom calm together. Nothing
in the sequencer bounds the trim's time (kniq_seq times out the lock, not the trim), so the start
runs until the bench's limit.

**Fix.** Not made here (the algorithm is the trim's, kniq_trim and TrimPP). The cases stay in bench
logic as listed misses ("not done"), pending row trim-table-settling; the sequencer's lack of a
time-out on the trim is in the report of this change. Over 200 random plants at 2 GHz the same
shows as plants that never reach done (design note "Bench model's cold start on the plant a
phase").
