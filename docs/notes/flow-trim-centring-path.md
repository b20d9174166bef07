# Layout: the trim's centring of the shift codes does not close at 2.0 ns

**What failed.** Bench flow on the per-phase logic did not close setup at the flow's slow corner.
On the trim's first RTL (one register stage) a scratch run of scripts/flow.tcl timed -1.32 ns
after the clock tree (u_trim.sc to u_trim.shift_o: the means, the ring's spread, the centring
and the clip in one cycle). With the shift codes in two register stages (commit 6abce8f):
+1.71 ps after the clock tree, -23.75 ps after global routing (u_trim.mpos_q to
u_trim.means_clamped_q). With the two clip flags taken from the spread of the relative codes
(commit 30d20f8, the same function, shallower): -215.82 ps after the clock tree and -305.05 ps
after global routing on the centring's codes (u_trim.pos_q to u_trim.shift_o). Both bench runs
were stopped in detailed routing (flow's multi-corner timing, not the bench's routed figures).

**Cause.** The second stage centres four relative codes: a maximum and a minimum of four (two
compare levels), their sum, four differences and four range checks, then the output register's
mux, about 2.2 ns at the slow Liberty; the placement of a 6900-cell block moves it by a few
hundred ps between netlists, so a path at the edge passes or fails by chance.

**Fix.** The clip flags no longer go through the centring (a spread check in parallel). The
landed fix is the flow's: with ADDER_MAP_FILE empty (commit 41f3f25; the adders of the kit's plain
gates, design note "Layout: the flow's hold repair stopped on a kit adder cell (ODB-1200)") bench
flow on the two-stage trim (`signoff sim signoff/kniq.toml flow`, NUM_CORES 2, 40 minutes of wall
beside three loop decks) gave +247.2 ps after the resizer, +214.6 ps after the clock tree and
+144.1 ps after global routing, then routed with 0 violations: setup +207.75 / +783.52 ps and hold
+70.32 / +30.01 ps at the slow / fast corner, 8728 cells. A third register stage of the shift codes
(the maximum and minimum registered, then the differences), mirrored in TrimPP, gave +394 / +346 ps
after the clock tree / global routing, but its bench flow run was stopped in the detailed router
and gave no routed figure: it stands as docs/attempts/trim-shift-third-stage.patch, not landed.
