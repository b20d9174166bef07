# Per-phase detector: a second complement on one side broke the spacing chop

**What failed.** Commit 2271329 gave kniq_qdet_pp a second complement (pa_bb = INVx1(pa_b)) for
the duty modes' chop. Bench det_pp at that commit (`tclsh scripts/deck.tcl det_pp CORNER 1 --part
nominal --base-only --settle 12`, transistors, no mismatch) then showed the spacing modes' chop no
longer cancelling: SEL 2 / SEL 3 trips +4.43 / -2.28 ps on slice 0 at tt_0.70V_25C, chopped
+1.08 ps (slice 1 +1.71 ps; the unswept slices, read at zero error, +1.32 and +1.38 ps), where
the first cell gave -0.27, +0.21 and -0.03 / +0.02 ps. At ss_0.665V_100C: +1.68 and +2.42 ps.

**Cause.** The new inverter's input loads pa_b only. The XOR modes read PA's crossings with pa_b
and PB's with pb_b; with pa_b the slower of the two complements, PA's crossings lag PB's by half
the difference in both chop states (SEL 2 and 3 swap bottom and top, not the two phases'
complements), so the chop keeps it as a spacing error.

**Fix (commit 46244ec).** A twin inverter on pb_b (pb_bb, loaded by an off dummy gate and a wire
as pa_bb is), so that the two complements carry equal loads again. Its figures: design note
"Quadrature and duty: a measure a phase".
