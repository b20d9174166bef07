# KNIQ

KNIQ is a 2 to 4 GHz quadrature clock generator for the quarter-rate transmitter of a 16 Gb/s
serial link, on ASAP7 0.7 V FinFETs (predictive models, pre-layout). It takes the link clock and
gives the serializer four phases 90 degrees apart. A delay-locked loop locks a line of four
differential current-starved delay cells with cross-coupled latches (after a shaping cell) to 180
degrees on both edges of the input: one tri-state PFD compares the rising edges, a second the
falling ones, each with its current-steering pump into one MOS loop capacitor, so that the line is
half a period whatever the input's duty. A 4-bit capacitor band code sets the line's range; the
logic finds it by two binary searches at VMID, one on counts of each PFD's EARLY decision, and
takes the mean of their bands (the rising PFD's decision balances at a line of (1 - duty) x T, the
falling one's at duty x T, their mean at half a period whatever the input's duty). Every cell
output carries the same tap stage; behind the taps, the loop nodes (ref, fb, ref_n, fb_n) and the
phase buffers' inputs (bi0 to bi270) are separate, so no correction code moves the loop. The
detector, stacked source-coupled pairs with a self-biased common mode, is built as four slices on
one select, slice k reading phase k against its own complement (its duty) and the rising spacing
from phase k to phase k+1, each chopped; each slice has its own comparator, and the duty loops and
the spacing loops share them. Each phase's buffer input carries a duty DAC (its high time) and a
shift DAC that moves both its edges alike. The logic's per-phase trim (rtl/kniq_trim.sv, mirrored
cycle by cycle by model/kniq/logic.py's TrimPP) runs a duty loop a phase and four spacing loops, each
a chopped two-point search, and drives the four duty and four shift codes and SEL; kniq_ctrl holds it
with the sequencer, the band search, the lock detector and the registers.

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
 EARLY (rising-edge PFD), EARLY_N (falling-edge PFD) --> logic     v
                          kniq_bias: VBN/VBP --> cells; VBNCP/VBPCP --> pumps, detector slices;
                                     VMID --> pumps (preset level of VCTRL)
 ref --> kit INVx1 --> kniq_div8 --> CKL (input / 8): logic clock and comparator clock
       (fb, ref_n, fb_n each drive the same INVx1, loaded by another: equal loop-side loads)

 bi0   --> kniq_buf --> PH0      on each bi node, and nothing else there:
 bi90  --> kniq_buf --> PH90       kniq_ddac (duty; a 9-bit code DUk a phase)
 bi180 --> kniq_buf --> PH180      kniq_sdac (shift; a 7-bit code SHk a phase, gated by PHk)
 bi270 --> kniq_buf --> PH270    8 fF on each phase

 PHk, PHk+1 --> kniq_qdet_pp slice k (SEL[1:0], one SEL for the four) --> kniq_cmp (CKL) --> DETk
 logic (kniq_ctrl) --> B[3:0], ICP[3:0], PRESET, EN, SEL[1:0], and the trim codes DU0..DU3 and
                      SH0..SH3 from its per-phase trim (kniq_trim), each through kit cells
```

The ports of every block, the contract between them, the register map and the start-up sequence
are in `docs/datasheet.md`.

## Results

Figures of the run `bash .ci/run` on a clean clone of commit b7dc21c beside a copy of the shared
folder (HOME an empty folder, CI=true): make test passed (754 tests passed, 30 listed misses as
strict xfails), and `signoff run signoff/kniq.toml` ended SIGNOFF OPEN, every failing item on
the pending list (spec: 23 of 25 items passed, 2729 s; faults: 4 of 4 caught, 1654 s; 4501 s, 75 minutes, from the start
of .ci/run to its end, on 8 cores). Each row's figure in the run's report (the worst over its
corners) is the one of the CI run of 03270a8: between them no circuit, parameter file or code of a
bench that CI runs changed (one comment in benches/loop.py did). The figures are read from each bench's log in
build/signoff/kniq/spec. Benches quad, duty and stall are not in that run (benches/sweeps.toml):
their rows give the runs named in them. "T" is from transistors (ngspice, ASAP7 BSIM-CMG, schematics with
estimated wire loads), "M" from the phase-domain model with its parameters from transistor block
runs of the same bench at the same corner, "E" an estimate (model with transistor sensitivities
and `.noise`), "STA" from the flow's static timing of the routed logic with the kit's Liberty.

What changed since the CI run of 03270a8 (77 minutes), none of it in a circuit or in a bench that CI runs:
- Benches quad and duty (benches/sweeps.toml) fail a job that does not converge, with its reason,
  its band and what it measured, and print no trimmed figure for it; bench quad refuses fewer than
  4 seeds. Their searches go further: an unsettled trim goes on from its own codes, the lock
  search stays in the band's window and steps the band at a bound, and the lock zero is refitted
  near itself. Unit tests only; neither bench was run since (signoff/pending, quad-duty-converge).
- The trim DACs: four more attempts at their range within the stall margin (design note "Trim
  DACs: a tap stage starved from the fixed bias keeps the ratio, but the stall budget is still
  short"); the last, cells only and not in the IP, is the second design in the list below.

What changed before that, since the CI run of 6f6c379 (78 minutes):
- Bench loop runs the logic that ships: kniq_ctrl in d_cosim drives EN, PRESET, the band, the
  pump code, SEL and every trim code, DET0..DET3 go back into it, and the trim starts at the codes
  where TrimPP settles on the corner's nominal plant (datasheet, "Bench loop through kniq_ctrl").
  kniq_trim refuses a trim wait of 0 cycles at any RATE at elaboration. Not landed, kept as
  docs/attempts/trim-shift-third-stage.patch: a third register stage of the shift codes (no
  routed flow run).
- Bench stall (benches/sweeps.toml; not in CI): the whole IP at a held VCTRL with every buffer
  input's DACs at their corner codes and the trim's codes at 40 and 60 % input. The IP's trim DACs
  stop every phase at duty 0 or 511 with shift 0 (tt, ss, ff at 4 GHz; tt at 2 GHz), and at
  (511, 127) give false edges (signoff/pending, stall-dac-margin, stall-earlier-currents).
- Both trim DACs were redesigned as current-steering cells (no resistor, the stall margin kept)
  and kept out of the IP: their range is too short for the trim, and on their tables the nominal
  cold start parks at ss and ff (docs/attempts/trim-dacs-current-steering.patch; datasheet,
  "Trim DACs as current-steering cells"; signoff/pending, dac-current-steering).
- A second design puts the shift DAC on the midpoint of a four-stage tap stage starved from
  kniq_bias's fixed mirrors, gated by a quadrature tap edge: on a chain like bench act's no code pair
  stops a phase at any corner, but the logic bench fails on its tables (a step at the shift DAC's
  middle code); cells only, not in the IP (docs/attempts/trim-dacs-tap-stages.patch; datasheet,
  the same section; signoff/pending, dac-range-short).
- The changes before that run (the per-phase trim in kniq_trim, the plant a phase, model
  agreement met, the pair-mode trim out of the tree) are in the datasheet and the design notes.

| Row of the specification (figure) | Limit | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | Status |
|---|---|---|---|---|---|---|
| range_low (line.f_low_ghz; 0 / 100 C) | <= 2.0 GHz | 0.91 / 1.03 GHz | 0.60 / 0.67 GHz | 1.45 / 1.63 GHz | T | met |
| range_high (line.f_high_ghz; 0 / 100 C) | >= 4.0 GHz | 7.32 / 6.80 GHz | 5.59 / 5.25 GHz | 9.57 / 8.82 GHz | T | met |
| band_overlap (line.overlap_min_pct; 0 / 100 C) | >= 10 % | 66.8 / 57.5 % | 48.7 / 34.0 % | 77.0 / 70.2 % | T | met |
| quadrature_trimmed (quad.qerr_trim_ps) | <= 2 ps | not over 20 seeds (bench quad not in CI: quad-ci); bench quad on seeds 1 to 8 on the earlier three-loop trim (tree 2a94556): 9.47 ps over seven seeds | not run | not run | T | not met (pending) |
| quadrature_pretrim (reported) | | not over 20 seeds: 24.83 ps over the same seven seeds | not run | not run | T | reported |
| duty_trimmed (duty.duty_pct, 40 to 60 % input) | 49 to 51 % | not in this run (duty-ci); in the CI run of 6d1f302, on the earlier trim: 16 of 20 values | 16 of 20 | 16 of 20 | T | not met (pending) |
| bandwidth_2ghz (model.bw_2ghz_mhz) | 20 to 100 MHz | 42.5 MHz | 45.0 MHz | 41.3 MHz | M | met |
| bandwidth_4ghz (model.bw_4ghz_mhz) | 20 to 100 MHz | 53.6 MHz | 35.4 MHz | 48.2 MHz | M | met |
| deterministic_jitter (djit.dj_pp_ps) | <= 4 ps | 1.87 ps | 1.85 ps | 1.52 ps | T | met |
| random_jitter (model.rj_rms_ps) | <= 0.5 ps | 0.435 ps | 0.470 ps | 0.335 ps | E | met |
| cold_start (model.cold_start_us, 2 GHz) | <= 3 us | 2.084 us (p90 of 200 plants 2.624, slowest done 2.920, 199 done) | 1.908 us (2.448, 3.020, 198 done) | 1.908 us (2.676, 3.080, 197 done) | M | met (the spread: pending cold-start-spread) |
| power (loop.power_mw) | <= 4 mW | 1.22 mW (ss 0.97, ff 1.69 mW, reported) | | | T | met |
| lock_typical_error / lock_error (loop.lock_error_ps) | <= 10 ps | 2.21 ps | 0.39 ps | 2.83 ps | T | met |
| lock_typical_wander / lock_wander (loop.lock_wander_ps) | <= 2 ps | 0.036 ps | 0.130 ps | 0.028 ps | T | met |
| static_phase_error (reported) | | -2.19 ps | +0.34 ps | -2.82 ps | T | reported |
| model_agreement (loop.model_error_pct) | <= 20 % | 5.80 % (model kick 0.38 ps, transistors 0.30 ps) | 10.38 % (0.16 / 0.14 ps) | 17.06 % (0.63 / 0.56 ps) | M against T | met |
| logic_bench (logic.failures) | 0 | 0 (of 462 checks; 13 listed misses) | | | RTL around M | met |
| logic_reset (logic.reset_unknown_outputs) | 0 | 0 | | | RTL (Icarus) | met |
| flow_route (flow.route_violations) | 0 | 0 (bench flow, once) | | | STA run's router | met |
| flow_period (flow.period_ns) | <= 2.0 ns | 2.0 ns | | | STA | met |
| flow_derate (flow.derate_pct) | >= 5 % | 5 % (read from the final SDC) | | | STA | met |
| flow_setup_slow / flow_hold_slow (flow.*_slack_slow_ns) | >= 0 | 163.40 / 70.72 ps (kit SS Liberty, 0.63 V, 100 C) | | | STA | met |
| flow_setup_fast / flow_hold_fast (flow.*_slack_fast_ns) | >= 0 | 829.80 / 30.15 ps (kit FF Liberty, 0.77 V, 0 C) | | | STA | met |

Reported beside the rows (same run unless named):
- Output spacings at the loop's own lock (bench loop's tap_skew_ps, T: 4 GHz, 50 % input, no
  mismatch, the trim codes where the logic left them, near the nominal plant's start codes; PH0 ->
  PH90 / PH90 -> PH180 / PH180 -> PH270 / PH270 -> PH0 less 62.5 ps): -1.83 / +1.84 / -1.83 /
  +1.83 ps at tt, +0.09 / -0.08 / +0.11 / -0.11 ps at ss, -2.11 / +1.78 / -1.89 / +2.21 ps at ff:
  they alternate with the line's static error, PH180 being PH0's complement, and the run's 60 CKL
  cycles do not reach the spacing loops' settled codes (signoff/pending, loop-tap-skew).
- Duties at the buffers' outputs at the loop's own lock (bench loop, T, 50 % input; PH0 / PH90 /
  PH180 / PH270): 47.7 / 47.5 / 47.7 / 47.5 % at tt, 47.9 % at ss, 47.5 / 47.4 / 47.5 / 47.3 % at
  ff: the trim in the deck starts at the nominal plant's codes (which put 50 % on the plant) and
  moves 2 to 4 codes in the run (datasheet, "Bench loop through kniq_ctrl").
- Loop starts (bench loop, T): -17.65 ps at tt (band 2), -4.81 ps at ss (band 1), -43.53 ps at ff
  (band 4): the figure asks 20 ps or more, met at ff only (signoff/pending, loop-start-20ps).
- The logic bench's cold starts (RTL around the model's plant a phase, tt): 2.084 / 1.421 / 0.978
  us at 2 / 3 / 4 GHz; at 4 GHz and 40 to 60 % input 0.978 to 1.050 us; the 13 listed misses are
  in signoff/pending (startup-duty-range, trim-table-settling, trim-count-settling,
  logic-noisy-start, loss-of-lock-unseen).
- The logic's layout (bench flow, STA): 8839 cells, 1025.9 um^2 of cells (48.0 % of the core);
  the flow's own `make lvs` fails as installed and was left out, its `make drc` was not run;
  `docs/plots/logic_layout.png` is this run's routed block.
- The figures of every block, the correction's range and LSB, and the register map are in
  `docs/datasheet.md`. `docs/plots/lock_transient_tt.png` is this run's bench loop at tt
  (scripts/plots.py's lock_transient on its loop_trace.txt); the tuning curves and the noise by
  source (`docs/plots/tuning_curves_tt.png`, `docs/plots/phase_noise_tt.png`) come from benches
  line and noise at tt on commit 8c20f8a (transistors; the noise an estimate), outside CI, named
  in the datasheet; `docs/plots/charge_curve.png` is of commit bdfda1e, named in its caption.
- With every wire load doubled: recorded for the first loop only (`docs/wire2x.md`), not re-run.

### CI's time

What CI runs: make test (about three minutes), then `signoff run signoff/kniq.toml`, whose spec
phase runs every bench that a row reads (line at 6 points, model, djit and loop at 3 corners each,
logic and flow once; eight at a time, in the order of the locked rows) and whose faults' phase reruns
the row of each [[fault]] at every corner on a patched copy, the four faults side by side. The table
of the CI run of b7dc21c (generated by `python3 scripts/ci_times.py build/signoff/kniq`, which
.ci/run prints: wall minutes from each run's own files, CPU minutes from the `bench_cpu_s` line that
every command bench prints as it ends):

| phase | bench | corner | wall min | CPU min |
|---|---|---|---|---|
| spec | djit | ff_0.735V_0C | 10.1 | 8.7 |
| spec | djit | ss_0.665V_100C | 8.6 | 8.0 |
| spec | djit | tt_0.70V_25C | 9.2 | 8.3 |
| spec | flow | tt_0.70V_25C | 25.6 | 53.5 |
| spec | line | ff_0.735V_0C_temp_0 | 4.6 | 3.5 |
| spec | line | ff_0.735V_0C_temp_100 | 2.8 | 2.2 |
| spec | line | ss_0.665V_100C_temp_0 | 5.0 | 4.0 |
| spec | line | ss_0.665V_100C_temp_100 | 4.7 | 3.7 |
| spec | line | tt_0.70V_25C_temp_0 | 4.5 | 3.3 |
| spec | line | tt_0.70V_25C_temp_100 | 3.9 | 3.1 |
| spec | logic | tt_0.70V_25C | 2.2 | 2.7 |
| spec | loop | ff_0.735V_0C | 45.5 | 42.0 |
| spec | loop | ss_0.665V_100C | 36.8 | 33.4 |
| spec | loop | tt_0.70V_25C | 36.8 | 33.5 |
| spec | model | ff_0.735V_0C | 14.8 | 12.4 |
| spec | model | ss_0.665V_100C | 15.0 | 12.4 |
| spec | model | tt_0.70V_25C | 10.6 | 11.6 |
| fault bandsearch_compare_inverted | (whole rerun) |  | 3.1 |  |
| fault bandsearch_compare_inverted | logic | tt_0.70V_25C | 3.1 | 4.1 |
| fault flow_derate_left_out | (whole rerun) |  | 27.5 |  |
| fault flow_derate_left_out | flow | tt_0.70V_25C | 27.5 | 72.1 |
| fault lcap_short_length | (whole rerun) |  | 15.9 |  |
| fault lcap_short_length | model | ff_0.735V_0C | 7.6 | 12.9 |
| fault lcap_short_length | model | ss_0.665V_100C | 8.4 | 14.9 |
| fault lcap_short_length | model | tt_0.70V_25C | 8.3 | 16.0 |
| fault vbp_filter_to_vss | (whole rerun) |  | 20.8 |  |
| fault vbp_filter_to_vss | djit | ff_0.735V_0C | 10.0 | 10.6 |
| fault vbp_filter_to_vss | djit | ss_0.665V_100C | 10.7 | 11.0 |
| fault vbp_filter_to_vss | djit | tt_0.70V_25C | 11.2 | 11.1 |

75 minutes (spec 2729 s, faults 1654 s), against 77 in the CI run of 03270a8 (spec 2758 s,
faults 1714 s), on the same kind of machine and the same benches. The spec phase still ends with
bench loop at ff (45.5 minutes of wall), the faults' phase with the derate fault's rerun of bench
flow (27.5 minutes). The 60 minutes asked of this build are missed by 15, the specification's aim
of 30 by 45: signoff/pending keeps this as bench-cpu-over-budget.

## Sign-off

KNIQ needs the sign-off command `signoff`, installed on this machine (it is not part of this
project). Its configuration is `signoff/kniq.toml`, which includes the project's copy of the locked
limits, `signoff/kniq.limits.toml`. Every row that is not met yet, and every part of the
specification not built yet, stands in `signoff/pending` with its reason and best figure; CI prints
that list. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

The benches of the quadrature and duty rows (`benches/quad.py`, `benches/duty.py`, on
benches/ppbench.py: a lock deck, both PFDs and pumps with the bias at 1 ps, for the error at which
their net charge is zero, then a phase deck a code point, the line, buffers, DACs and detector
slices at 2 ps at the loop's own lock, until the logic's per-phase trim settles) cost 12 to 20
core-minutes a job. Neither is in the sign-off configuration: bench quad's 60 jobs (20 seeds a
corner) would need some 19 core-hours, and bench duty's 15 jobs (some 240 core-minutes), which CI ran
from commit d3dab65 on, would now take CI past its 120 minutes beside the per-phase logic's longer
flow. `benches/sweeps.toml` holds both, `make quad` and `make duty` run them at every corner, and
their rows stand in `signoff/pending` with the figures of their recorded runs (quad-ci, duty-ci).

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
    make duty                                     # duty after trim, 40 to 60 % input, every corner (not in CI)
    make sim BENCH=charge CORNER=tt_0.70V_25C    # the loop's own charge curve at a held VCTRL (not in CI)
    make wire2x                                   # the whole sign-off with doubled wire loads
    make plots                                    # docs/plots from fresh runs at tt
    make flow                                     # the logic through the stock OpenROAD flow, timed slow and fast
    make layout-plot                              # docs/plots/logic_layout.png from make flow's GDS

A bench starts up to `KNIQ_JOBS` ngspice (or Icarus) runs at once, default 3, each single-threaded;
a run beyond a bench's first starts only while a core stands idle (model/kniq/pool.py). What a
bench prints does not depend on it. `NUM_CORES` sets the flow's threads (default 4).

## Layout of the project

| Folder | What it holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; the parents `kniq_line.sp`, `kniq_ana.sp` |
| `benches/` | the benches: plain ngspice decks and the Python scripts that write, run and measure them (`line.py`, `loop.py`, `model.py`, `djit.py`, `quad.py`, `duty.py`, `logic.py`, `flow.py`, `noise/`; `ppbench.py` under quad and duty, `det_pp.py` for the per-phase detector and `act.py` for the trim actuators, `charge.py` for the loop's charge curve at a held VCTRL, `stall.py` for the buffer inputs at the trim DACs' corner codes); `sweeps.toml`, for benches not in CI (quad, duty, det_pp, act, charge, stall) |
| `rtl/` | the logic in SystemVerilog (`kniq_ctrl` and its blocks: `kniq_seq`, `kniq_bandsearch`, `kniq_lockdet`, `kniq_trim`, `kniq_regs`; `kniq_pkg.sv` with every constant, the generated pump-current table; `kniq_ctrl.f`, the one source list); the d_cosim wrapper |
| `model/kniq/` | the phase-domain model (`dll.py`, `plant.py`, `params.py`, `stepmodel.py`; `phaseplant.py`, the plant a phase of the logic bench and the cold start, `coldstart.py`; `trimplant.py`), the Python mirror of the logic (`logic.py`), the random-jitter estimate (`noise.py`), the benches' measurement code (`flowreport.py` for the flow's reports, `actuator.py` for bench act, `stall.py` for bench stall), and the benches' run pool (`pool.py`) |
| `scripts/` | Tcl scripts that write corner decks, build the RTL and run the logic through the OpenROAD flow (`flow.tcl`, `flow_timing.tcl`, the constraints `kniq_ctrl.sdc`); generators of the parameter files, the pump-current table and the plots (the layout's from KLayout, `layout_plot.py`); `ci_times.py`, the table of where a sign-off run's time went |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | tests of the measurement code, the model and the logic (`make test`); `tests/logic/` the cocotb bench; `tests/cases/` parameter files the project writes; `tests/faults/` the planted faults |
| `docs/` | datasheet, design notes (`docs/notes/`: each failure met, its cause and fix), plots |
