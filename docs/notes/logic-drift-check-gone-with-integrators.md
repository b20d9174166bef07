# Logic: a loss of lock that leaves EARLY steady is no longer seen once the trim has settled

**What failed.** With kniq_trim in place of kniq_integ, bench logic's case "loss_of_lock ff 4 ->
1.8 GHz" (an input step from 4 to 1.8 GHz after done, the model's plant at ff with the per-phase
stand-in of tests/logic/standins.py) no longer saw the loss of lock: lol_o stayed low and done_o
high for the 1000 cycles the case waits (scratch run of bench logic on this branch with the trim's
RTL before it landed).

**Cause.** After that step the line is about 30 ps too fast and EARLY keeps the value it had in
lock, so kniq_lockdet's window counts stay quiet. The earlier pair-mode logic saw it through the
quadrature detector's check once calibrated (kniq_integ's quad_bad: SEL 2 and SEL 3 differing
twice in a row, the spacing outside the detector's offset window), which recalibrated. The
per-phase trim has no such check: once settled it rests at its frozen codes in SEL TrimRestSel
and judges no drift (a slice at frozen codes tells only whether the error exceeds its own offset,
which may be under an LSB; section "Per-phase trim: the algorithm" of the datasheet), and
quad_bad and its path in kniq_seq went with kniq_integ.

**Fix.** None in the logic here. The case now checks the design's outcome (no loss of lock, done
held) and prints it as a listed miss; the datasheet's section "Status flags and fault conditions" says the condition is not
seen until a restart. A check of the rested slices' bits (for example, counting how often a
settled slice's bit flips in SEL TrimRestSel, or a periodic short re-trim) would see it, at a cost
in SEL switching that the trim's rest was made to avoid; not tried.
