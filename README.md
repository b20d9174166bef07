# KNIQ

KNIQ is a 2 to 4 GHz quadrature clock generator for the quarter-rate transmitter of a 16 Gb/s
serial link, on ASAP7 0.7 V FinFETs (predictive models, pre-layout). It takes the link clock and
gives the serializer four phases 90 degrees apart. A delay-locked loop locks a line of four
differential current-starved delay cells with cross-coupled latches (after a shaping cell) to 180
degrees on both edges of the input: one tri-state PFD compares the rising edges, a second the
falling ones, each with its current-steering pump into one MOS loop capacitor, so that the line is
half a period whatever the input's duty. A 4-bit capacitor band code sets the line's range; the
logic finds it by a binary search on counts of the rising-edge PFD's EARLY decision. Every cell
output carries the same tap stage; behind the taps, the loop nodes (ref, fb, ref_n, fb_n) and the
phase buffers' inputs (bi0 to bi270) are separate, so no correction code moves the loop. One
detector, stacked source-coupled pairs with a self-biased common mode, serves the duty loops and
the quadrature loop; the logic integrates its decisions into current-steering DACs at the buffer
inputs: a duty DAC on each phase and a quadrature DAC that moves only the rising edge (so a pair's
centre) of each phase.

The circuits are hand-written SPICE on the kit's devices and cells (`cells/`), the logic is
SystemVerilog (`rtl/`), the benches are plain ngspice decks written and measured by Python scripts
(`benches/`), and the phase-domain model and the measurement code are Python (`model/kniq/`).

## Block diagram

```
 CKP/CKN (link clock, through its source impedance)
   |
 kniq_line: kniq_rx -> cell s -> cell 0 -> cell 1 -> cell 2 -> cell 3 -> cell 4 -> dummy cell
            (each cell a kniq_dcell with its kniq_bandcap on B[3:0]; a kniq_tap on each of the
             12 cell outputs; the line t0 -> t4 locked to half a period)
   |  loop side of the taps:  ref (t0p)   ref_n (t0n)   fb (t4n)    fb_n (t4p)
   |  phase side of the taps: bi0 (t0p)   bi90 (t2p)    bi180 (t0n) bi270 (t2n)
   |
 ref,   fb   --> kniq_pfd (rising edges)  -- UP/DN --> kniq_cp --+
 ref_n, fb_n --> kniq_pfd (falling edges) -- UP/DN --> kniq_cp --+--> VCTRL, kniq_lcap
                 CLR of both PFDs = PRESET or not EN (kit cells)  |
 EARLY of the rising-edge PFD --> logic                            v
                          kniq_bias: VBN/VBP --> cells; VBNCP/VBPCP --> pumps, DACs, detector;
                                     VMID --> pumps (preset level of VCTRL)
 ref --> kniq_div8 --> CKL (input / 8): logic clock and comparator clock

 bi0   --> kniq_buf --> PH0      on each bi node, and nothing else there:
 bi90  --> kniq_buf --> PH90       kniq_dac  (duty; codes A, B, C, D)
 bi180 --> kniq_buf --> PH180      kniq_qdac (quadrature; one code Q, gated by its phase output)
 bi270 --> kniq_buf --> PH270    8 fF on each phase

 PH0..PH270 --> kniq_qdet (SEL[1:0]) --> kniq_cmp (clocked by CKL) --> DET --> logic
 logic (kniq_ctrl) --> B[3:0], ICP[3:0], PRESET, EN, SEL[1:0], codes A..D and Q (via kit cells)
```

The ports of every block, the contract between them, the register map and the start-up sequence
are in `docs/datasheet.md`.

## Results

Figures of the run `bash .ci/run` on a clean clone of commit e7170f5 beside a copy of the shared
folder (HOME an empty folder, CI=true): make test passed (375 tests), and `signoff run
signoff/kniq.toml` ended SIGNOFF OPEN, every failing item on the pending list (spec: 22 of 25 items
passed, 2479 s; faults: 4 of 4 caught, 2353 s; 4876 s, 81 minutes, from the start of .ci/run to its end, on 8 cores). The
figures are read from each bench's log in build/signoff/kniq/spec. Benches quad and duty are not in
that run (benches/sweeps.toml): their rows give the recorded runs named in them. "T" is from
transistors (ngspice, ASAP7 BSIM-CMG, schematics with estimated wire loads), "M" from the
phase-domain model with its parameters from transistor block runs of the same bench at the same
corner, "E" an estimate (model with transistor sensitivities and `.noise`), "STA" from the flow's
static timing of the routed logic with the kit's Liberty.

The circuits of this run are those of the CI run of 49a4df2; what changed are the benches' costs
(no circuit, and no figure beyond 1e-4 ps: design notes "Bench loop: where the CPU time
goes" and "Benches model, djit and logic: their wall time, and what was cut"), the integrators'
RTL (the next state built for both values of DET, the same cycle for cycle: design note "Layout:
the comparator's bit through the whole integrator decision"), and the logic's layout, new. Every
figure of the rows below came out as in that run to the printed digit, but dj_pp_ps, which moved
by 1e-4 ps with the KLU solver (1.8904 / 2.0445 / 1.4454 ps against 1.8902 / 2.0446 / 1.4453 ps).

| Row of the specification (figure) | Limit | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | Status |
|---|---|---|---|---|---|---|
| range_low (line.f_low_ghz; 0 / 100 C) | <= 2.0 GHz | 0.91 / 1.03 GHz | 0.60 / 0.67 GHz | 1.45 / 1.63 GHz | T | met |
| range_high (line.f_high_ghz; 0 / 100 C) | >= 4.0 GHz | 7.32 / 6.80 GHz | 5.59 / 5.25 GHz | 9.57 / 8.82 GHz | T | met |
| band_overlap (line.overlap_min_pct; 0 / 100 C) | >= 10 % | 66.8 / 57.5 % | 48.7 / 34.0 % | 77.0 / 70.2 % | T | met |
| quadrature_trimmed (quad.qerr_trim_ps) | <= 2 ps | 14.96 ps over 16 of 20 fixed seeds (4 seeds failed; `tclsh scripts/deck.tcl quad tt_0.70V_25C` at commit 0e74438, not in CI) | not run | not run | T | not met (pending) |
| quadrature_pretrim (reported) | | 16.24 ps over the same 16 seeds | not run | not run | T | reported |
| duty_trimmed (duty.duty_pct, 40 to 60 % input) | 49 to 51 % | 43.7 to 54.7 % (one run of bench duty at commit d47d5ec, no mismatch; not in CI) | not run | not run | T | not met (pending) |
| bandwidth_2ghz (model.bw_2ghz_mhz) | 20 to 100 MHz | 42.4 MHz | 44.9 MHz | 41.0 MHz | M | met |
| bandwidth_4ghz (model.bw_4ghz_mhz) | 20 to 100 MHz | 53.5 MHz | 35.4 MHz | 48.0 MHz | M | met |
| deterministic_jitter (djit.dj_pp_ps) | <= 4 ps | 1.89 ps | 2.04 ps | 1.45 ps | T | met |
| random_jitter (model.rj_rms_ps) | <= 0.5 ps | 0.435 ps | 0.470 ps | 0.335 ps | E | met |
| cold_start (model.cold_start_us, 2 GHz) | <= 3 us | 2.02 us | 1.98 us | 1.85 us | M | met |
| power (loop.power_mw) | <= 4 mW | 1.04 mW (ss 0.82, ff 1.41 mW, reported) | | | T | met |
| lock_typical_error / lock_error (loop.lock_error_ps) | <= 10 ps | 7.30 ps | 4.08 ps | 6.38 ps | T | met |
| lock_typical_wander / lock_wander (loop.lock_wander_ps) | <= 2 ps | 0.017 ps | 0.025 ps | 0.025 ps | T | met |
| static_phase_error (reported) | | -7.30 ps | -4.06 ps | -6.37 ps | T | reported |
| model_agreement (loop.model_error_pct) | <= 20 % | 94.9 % (model kick 0.80 ps against 0.45 ps; the loop rests 2.26 ps off after the step) | 38.8 % (0.18 against 0.13 ps) | 27.2 % (1.36 against 0.85 ps) | M against T | not met (pending) |
| logic_bench (logic.failures) | 0 | 0 (of 177 checks) | | | RTL around M | met |
| logic_reset (logic.reset_unknown_outputs) | 0 | 0 | | | RTL (Icarus) | met |
| flow_route (flow.route_violations) | 0 | 0 (bench flow, once) | | | STA run's router | met |
| flow_period (flow.period_ns) | <= 2.0 ns | 2.0 ns | | | STA | met |
| flow_derate (flow.derate_pct) | >= 5 % | 5 % (read from the final SDC) | | | STA | met |
| flow_setup_slow / flow_hold_slow (flow.*_slack_slow_ns) | >= 0 | 25.74 / 71.18 ps (kit SS Liberty, 0.63 V, 100 C) | | | STA | met |
| flow_setup_fast / flow_hold_fast (flow.*_slack_fast_ns) | >= 0 | 316.38 / 30.42 ps (kit FF Liberty, 0.77 V, 0 C) | | | STA | met |

Reported beside the rows (same run unless named):
- Output spacings at nominal, line.tap_skew_ps (4 GHz lock point, codes 0, 50 % input, no mismatch,
  at the buffers' outputs; `make line-skew`, T, scratch runs on the cells of commit fc829be, those of
  the CI run, with the skew deck's start mended as commit 95b1162 has it; not the CI run): 0.08 ps (tt, 25 C), 0.07 ps (ss, 100 C), 0.02 ps (ff,
  0 C), against +8.5 / -12.8 / +11.0 / -6.7 ps of the first loop (the earlier design: 0.46, 0.25,
  0.39 ps). The duties there are 47.8 (tt), 46.4 (ss) and 48.5 % (ff): a pair's common duty,
  which the duty loops do not see (signoff/pending, duty-common-mode).
- Loop starts (bench loop, T, the CI run): -17.3 ps at tt (band 2, the band search's), -3.8 ps at
  ss (band 1, the band search's), -21.7 ps at ff (band 4, the search's 5 less one): the figure asks
  20 ps or more (signoff/pending, loop-start-20ps). The band is the rule's of benches/model.py (the
  band search's band or a neighbour, the largest start from VMID with its 4 GHz lock 25 % of the
  pump's window or more inside it), from the block runs of the same run. At ff the loop's run
  stopped at a 4 ps largest time step and went again at 3 ps, as before.
- The logic's layout (bench flow, STA, the same run): 5571 cells, 635.11 um^2 of cells in a core
  of 1295.35 um^2 (49.0 %), OpenSTA's worst setup skew 44.47 ps (slow) and 34.41 ps (fast); the flow's own `make
  lvs` fails as installed and was left out, its `make drc` was not run (datasheet, section "The
  logic's layout"; the routed block in `docs/plots/logic_layout.png`).
- The figures of every block, the correction's range and LSB, and the register map are in
  `docs/datasheet.md`; the lock transient at tt in `docs/plots/lock_transient_tt.png`, the tuning
  curves in `docs/plots/tuning_curves_tt.png`, the noise estimate by source in
  `docs/plots/phase_noise_tt.png`.
- With every wire load doubled: recorded for the first loop only (`docs/wire2x.md`), not re-run.

### CI's time

What CI runs: make test (about half a minute), then `signoff run signoff/kniq.toml`, whose spec
phase runs every bench that a row reads (line at 6 points, model, djit and loop at 3 corners each,
logic and flow once; eight at a time, in the order of the locked rows) and whose faults' phase
reruns the row of each [[fault]] at every corner on a patched copy, the four faults side by side
with 8 // 4 = 2 cores each. The table of this run (generated by `python3 scripts/ci_times.py
build/signoff/kniq`, which .ci/run prints: wall minutes from each run's own files, CPU minutes from
the `bench_cpu_s` line that every command bench prints as it ends, the bench and every process it
waited for):

| phase | bench | corner | wall min | CPU min |
|---|---|---|---|---|
| spec | djit | ff_0.735V_0C | 26.8 | 25.0 |
| spec | djit | ss_0.665V_100C | 24.3 | 22.4 |
| spec | djit | tt_0.70V_25C | 25.9 | 24.2 |
| spec | flow | tt_0.70V_25C | 24.1 | 37.4 |
| spec | line | ff_0.735V_0C_temp_0 | 6.0 | 5.6 |
| spec | line | ff_0.735V_0C_temp_100 | 3.7 | 3.5 |
| spec | line | ss_0.665V_100C_temp_0 | 5.2 | 5.0 |
| spec | line | ss_0.665V_100C_temp_100 | 4.9 | 4.7 |
| spec | line | tt_0.70V_25C_temp_0 | 4.1 | 3.9 |
| spec | line | tt_0.70V_25C_temp_100 | 3.9 | 3.7 |
| spec | logic | tt_0.70V_25C | 1.7 | 1.1 |
| spec | loop | ff_0.735V_0C | 26.8 | 25.3 |
| spec | loop | ss_0.665V_100C | 23.7 | 21.8 |
| spec | loop | tt_0.70V_25C | 24.6 | 22.0 |
| spec | model | ff_0.735V_0C | 15.3 | 13.1 |
| spec | model | ss_0.665V_100C | 14.0 | 13.1 |
| spec | model | tt_0.70V_25C | 15.6 | 14.8 |
| fault bandsearch_compare_inverted | (whole rerun) |  | 1.3 |  |
| fault bandsearch_compare_inverted | logic | tt_0.70V_25C | 1.3 | 1.0 |
| fault flow_derate_left_out | (whole rerun) |  | 25.8 |  |
| fault flow_derate_left_out | flow | tt_0.70V_25C | 25.8 | 39.9 |
| fault lcap_short_length | (whole rerun) |  | 18.4 |  |
| fault lcap_short_length | model | ff_0.735V_0C | 8.4 | 11.1 |
| fault lcap_short_length | model | ss_0.665V_100C | 10.3 | 12.1 |
| fault lcap_short_length | model | tt_0.70V_25C | 10.0 | 13.3 |
| fault vbp_filter_to_vss | (whole rerun) |  | 39.2 |  |
| fault vbp_filter_to_vss | djit | ff_0.735V_0C | 18.3 | 21.4 |
| fault vbp_filter_to_vss | djit | ss_0.665V_100C | 20.9 | 20.6 |
| fault vbp_filter_to_vss | djit | tt_0.70V_25C | 21.8 | 22.3 |

Before this change, the run of e916c68 made here (`signoff run signoff/kniq.toml -j 4` on a clean
clone, on a machine that this session's other simulations shared, load average 6 to 12; the
benches printed no CPU time then, and a run stopped at its limit shows the time of its last
output): spec 5790 s, with bench model at tt and bench djit at all three corners stopped at their
wall-time limits of 20 and 30 minutes (the benches ran their ngspice decks one at a time); line 4.0
to 11.2 min a run, model 10.7 and 11.6 min at ff and ss, loop 47.2 / 38.0 / 41.2 min (tt / ss /
ff), logic 1.4 min; faults 3352 s with one core each (the loop-capacitor fault's three model runs
24.5 / 12.5 / 22.8 min one after another, the VBP-filter fault's three djit runs 36.9 / 18.4 / 37.4
min, the logic fault 1.6 min); 9143 s in all. The CI run of 49a4df2 before it, on 8 cores alone:
spec 2699 s, faults 2089 s, 4815 s in all (80 minutes).

What changed: bench loop's transient with KLU and 3 ns shorter (22 % less CPU at every corner, no
figure moved); the block runs of benches model and loop, djit's search and its ripple run, and
bench logic's cocotb tests side by side in a small pool (model/kniq/pool.py: up to three runs a
bench, a run beyond the first only while a core stands idle, so that in the spec phase they take
nothing from the closed loop); bench djit with KLU; the wall-time limits sized for a loaded
machine. What was added: bench flow (24 min of wall, 37 of CPU, in the spec phase) and its fault
(the same again in the faults' phase).

Where the time goes now, and why it is 81 minutes and not the 45 minutes aimed at: the spec phase
ends with bench loop at ff (26.8 min), which starts only about 14 minutes in, after the line,
model and djit runs that the rows ahead of it name; the faults' phase ends with the VBP-filter
fault's djit reruns, three corners on two cores (two rounds of one ripple transient, 18 to 22 min
each), while the flow's fault reruns the whole flow (25.8 min). The ripple transient is what
the row defines (four ripple periods after settling, 200 steps a cycle) and the flow's time is its
detailed router on 5571 cells (design note "Layout: the detailed router's time"). signoff/pending
keeps this as bench-cpu-over-budget with the next steps.

## Sign-off

KNIQ needs the sign-off command `signoff`, installed on this machine (it is not part of this
project). Its configuration is `signoff/kniq.toml`, which includes the project's copy of the locked
limits, `signoff/kniq.limits.toml`. Every row that is not met yet, and every part of the
specification not built yet, stands in `signoff/pending` with its reason and best figure; CI prints
that list. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

The benches of the quadrature and duty rows (`benches/quad.py`, `benches/duty.py`, on
benches/trimbench.py: one continuous transient a mismatch seed or input duty, driven through
ngspice's pipe) are not in the sign-off configuration: bench quad costs about 5.8 core-minutes a
seed at tt (6915 s of CPU for 20 seeds, commit 0e74438), some 115 a corner, more than CI's 120
minutes have room for at three corners. `benches/sweeps.toml` holds both, `make quad` and `make
duty` run them at every corner, and both rows stand in `signoff/pending` with the figures of their
recorded runs (quad-duty-ci).

## Set-up and use

On a fresh machine of this kind (ngspice with OSDI and d_cosim, Icarus Verilog, the ASAP7 kit
under `$PDK_ROOT`, `signoff`), two commands do all the set-up and run everything:

    make signoff     # installs what the project uses, builds the RTL, runs the whole sign-off
    make test        # installs what the project uses, builds the RTL, runs the tests

`.ci/run` installs the Debian and Python packages (NumPy, SciPy, Matplotlib, pytest, cocotb),
calls `make test`, runs `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

While designing:

    make sim BENCH=line CORNER=tt_0.70V_25C      # one bench at one corner; decks written by Tcl
    make sim BENCH=loop CORNER=tt_0.70V_25C      # the closed loop and the model's step comparison
    make sim BENCH=model CORNER=ss_0.665V_100C   # block runs, the model's rows, the noise estimate
    make benches                                  # every block bench at every corner (not in CI)
    make line-skew                                # the output spacings at nominal, every corner
    make quad                                     # quadrature with mismatch, 20 seeds, every corner
    make duty                                     # duty after trim, 40 to 60 % input, every corner
    make wire2x                                   # the whole sign-off with doubled wire loads
    make plots                                    # docs/plots from fresh runs at tt
    make flow                                     # the logic through the stock OpenROAD flow, timed slow and fast
    make layout-plot                              # docs/plots/logic_layout.png from make flow's GDS

A bench starts up to `KNIQ_JOBS` ngspice (or Icarus) runs at once, default 3, each single-threaded;
a run beyond a bench's first starts only while a core stands idle (model/kniq/pool.py). What a
bench prints does not depend on it. `NUM_CORES` sets the flow's threads (default 2).

## Layout of the project

| Folder | What it holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; the parents `kniq_line.sp`, `kniq_ana.sp` |
| `benches/` | the benches: plain ngspice decks and the Python scripts that write, run and measure them (`line.py`, `loop.py`, `model.py`, `djit.py`, `quad.py`, `duty.py`, `logic.py`, `noise/`); `sweeps.toml`, for benches not in CI (quad, duty, det_pp) |
| `rtl/` | the logic in SystemVerilog (`kniq_ctrl` and its blocks, `kniq_pkg.sv` with every constant, the generated pump-current table); the d_cosim wrappers |
| `model/kniq/` | the phase-domain model (`dll.py`, `plant.py`, `params.py`), the Python mirror of the logic (`logic.py`), the random-jitter estimate (`noise.py`), the benches' measurement code (`flowreport.py` for the flow's reports), and the benches' run pool (`pool.py`) |
| `scripts/` | Tcl scripts that write corner decks, build the RTL and run the logic through the OpenROAD flow (`flow.tcl`, `flow_timing.tcl`, the constraints `kniq_ctrl.sdc`); generators of the parameter files, the pump-current table and the plots (the layout's from KLayout, `layout_plot.py`); `ci_times.py`, the table of where a sign-off run's time went |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | tests of the measurement code, the model and the logic (`make test`); `tests/logic/` the cocotb bench; `tests/cases/` parameter files the project writes; `tests/faults/` the planted faults |
| `docs/` | datasheet, design notes (`docs/notes/`: each failure met, its cause and fix), plots |
