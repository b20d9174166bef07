# Bench loop: the short image's trim wait was one number for a per-RATE field

**What failed.** Bench loop's deck with kniq_ctrl in d_cosim (the per-phase wrapper) ran at tt and
ss with its lock and power figures met, but the trim's codes never moved from their start codes
over the run: DU0..DU3 and SH0..SH3 at the buffers stayed at the values of the image's start
parameters.

**Cause.** The deck's short image set TrimWaitCycles = 2 (benches/loop.py, the per-phase schedule).
Since the wait became a choice by RATE, that parameter is four 4-bit waits, RATE 0 in the lowest
bits (scripts/rtl.tcl's short images use 16'h2222): a plain 2 is 16'h0002, a wait of 2 cycles at
RATE 0 and of 0 at RATE 1 to 3. The deck runs at 4 GHz, RATE 3, and kniq_trim took the zero wait
without complaint.

**Fix.** The short schedule passes 16'h2222 (2 cycles at every RATE). kniq_trim now refuses a
4-bit wait of 0 at elaboration ($error in a generate block: Icarus and Yosys both stop on it), and
tests/test_trim_rtl.py builds the module with 16'h2220, 16'h0222 and 16'h0002 (refused) and with
16'h2222 and 16'h3443 (built). The mirror, TrimPP, already refused a wait under one cycle.
