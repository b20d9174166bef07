# Bench det_pp: a second deck.tcl call at the same corner deleted a running bench's folder

**What failed.** Bench det_pp's mismatch run at tt_0.70V_25C (commit 46244ec, `--part mismatch
--seeds 10 --settle 12`, three ngspice at once) stopped after its tenth seed with "mm_s10.dat not
found"; the waveforms and logs of seeds 1 to 9 were gone too. About 35 minutes of three cores.

**Cause.** A second call, `tclsh scripts/deck.tcl det_pp tt_0.70V_25C 1 --part groups ...`, was
started in the last round to use two idle cores. scripts/deck.tcl begins by deleting the run
folder build/sim/BENCH/CORNER (`file delete -force`) and writing it anew, the running bench's
files with it; the python process of the first run then found no waveform for its last seed.

**Fix.** One deck.tcl call a bench and corner at a time. A further run beside a running one goes
through benches/det_pp.py's own functions with SIGNOFF_DIR set to a folder of its own (as was done
for seeds 7 to 9 of that run: design note "Quadrature and duty: a measure a phase").
What was saved: seeds 1 to 6 had been read from their waveforms by det_pp.py's own measure and
trips_by (printed to 0.01 ps) before the deletion.
