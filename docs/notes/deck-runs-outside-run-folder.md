# make sim: a deck's own files landed in the project's root

**What failed.** After `make sim BENCH=line`, the line bench's `line_tuning.dat` (written by
wrdata) was in the project's root, not in build/sim/line/CORNER/, and the plots' generator could
not find it; one copy was committed by mistake.

**Cause.** scripts/deck.tcl ran `ngspice -b DIR/run.sp` from the project's root, so files that
the deck wrote by a relative name went to the root. signoff runs a deck in its run folder.

**Fix.** deck.tcl changes to the run folder before it runs ngspice on a deck bench; the stray
file was removed from the project.
