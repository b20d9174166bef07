# Bench loop: building the logic's image in the sign-off command's run folder

**What failed.** Bench loop built its image of kniq_ctrl_cosim through scripts/rtl.tcl's image
builder (`tclsh scripts/rtl.tcl image kniq_ctrl_loop . Param=Value ...`, run in the run folder):
the builder refused the folder, "OUTDIR has a capital letter, which d_cosim's sim_args cannot
reach" (`signoff sim signoff/kniq.toml loop`, every corner: the run folders are named for the
corner, tt_0.70V_25C), and the bench stopped before the transient.

**Cause.** The builder guards against an image that d_cosim cannot open, by the folder's absolute
path. The deck names the image relative to the run folder (ngspice's working directory), by a
lowercase file name, which d_cosim opens whatever the folder's path.

**Fix.** benches/loop.py compiles the image itself with iverilog from the one source list
(rtl/kniq_ctrl.f: kniq_pkg.sv, then the wrapper with its `timescale, then the rest), with the
same -P overrides, and checks the file name (lowercase, no folder) where it writes the deck.

**Also seen (not mended here).** A logic-only scratch deck of the deck's logic section (bench
CKL, EARLY and DET from sources, every code bit through its bridge and kit inverter with 0.5 fF on
it; tt header) on an earlier per-phase wrapper than the one that landed: the duty codes came out
at the trim's start codes (312, 310, 312, 310) and band, pump code and status right, but the shift
codes' dac_bridge outputs ran away from about 1.5 ns on (+-300 V by 8 ns, all six low bits of SH0
on one value), and the 80 ns run took 668 s. Not run again on the landed wrapper (whose shift codes
come from register stages) before bench loop's runs on it. Bench loop on the landed per-phase
wrapper (the branch merged with the per-phase logic, `signoff sim signoff/kniq.toml loop` at each
corner) then met the same: at tt the shift codes' weighted sums read 811 to 1517 codes' worth of
volts from 5 ns on (a 7-bit code reads 127 at most) while DU0..DU3 read the trim's start codes
(313, 309, 313, 309), and the run stopped at 7.551 ns, PRESET's release, on "Timestep too small"
at its 2 ps largest step; the retry at 1.5 ps and the ss and ff runs were ended unfinished.
A deck of the logic alone (the same image, d_cosim and bridges, no transistors; ngspice's eprint
on the digital nets) shows why: SH0_0 is unknown (Us) from the first CKL edge after the reset's
release (1.52 ns) until 5.52 ns, while DU0_0 is 1 from 1.52 ns; the dac_bridge's output then runs
away (to 187 V on SH0_0's bridge, 1796 V on SH3_6's, in 40 ns, whether the outputs go through one
bridge or two). So the shift codes leave kniq_ctrl_cosim unknown after reset (the register stages
that carry them, by the look of it, are not reset; the reset test of the logic should see it),
and the deck on the per-phase wrapper cannot run until they are known from reset on.

The deck with the logic that these runs used landed in commit fb65a4e, with the trim's wait at 2 cycles at every RATE (design note "Bench loop: the short image's trim wait was one number for a per-RATE field").
