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

Figures of the run `bash .ci/run` on a clean clone of commit 6f6c379 beside a copy of the shared
folder (HOME an empty folder, CI=true): make test passed (669 tests passed, 30 listed misses as
strict xfails), and `signoff run signoff/kniq.toml` ended SIGNOFF OPEN, every failing item on
the pending list (spec: 23 of 25 items passed, 2878 s; faults: 4 of 4 caught, 1629 s; 4668 s, 78 minutes, from the start
of .ci/run to its end, on 8 cores). The figures are read from each bench's log in
build/signoff/kniq/spec. Benches quad and duty are not in that run (benches/sweeps.toml): their rows
give the runs named in them. "T" is from transistors (ngspice, ASAP7 BSIM-CMG, schematics with
estimated wire loads), "M" from the phase-domain model with its parameters from transistor block
runs of the same bench at the same corner, "E" an estimate (model with transistor sensitivities
and `.noise`), "STA" from the flow's static timing of the routed logic with the kit's Liberty.

What changed since the CI run of 6d1f302 (83 minutes):
- The logic runs the per-phase trim (rtl/kniq_trim.sv, mirrored cycle by cycle by TrimPP in
  model/kniq/logic.py): a duty loop a phase and four spacing loops (slice 3's XOR read too, the
  ring's closure error spread over the four spacings), each loop frozen at the rounded mean of its
  two chop searches; the slot's wait by RATE (3, 3, 4, 4 CKL cycles), a count of two cycles, one
  calm decision; the shift codes in two register stages. kniq_ctrl drives DU0..DU3, SH0..SH3 and
  SEL from it (det_i[3:0], du_o, sh_o); park and reset put the codes at their middles; EN is high
  from reset (CKL comes through the biased line). Registers: a 6-bit address, bypass and read-back
  of every duty code (two bytes, committed at the high byte) and shift code, TRIM_STATUS, DET and
  SEL read-back, read data one cycle after the address (datasheet, register map).
- Out of the tree with the pair-mode trim: kniq_integ and its images, kniq_dac, kniq_qdac,
  kniq_qdet, benches dac, det and cosim_integ, benches/trimbench.py (benches/ from 10.9k to 9.3k
  lines). One RTL source list, rtl/kniq_ctrl.f, for scripts/rtl.tcl, benches/logic.py and
  scripts/flow.tcl.
- The model's plant a phase (model/kniq/phaseplant.py: the loop of AnalogPlant, the phases' high
  times and edges, the DACs' measured moves, four slices with their trips, gains and settling) for
  the logic bench and bench model's cold start, which also prints the p90 and the slowest of 200
  fixed-seed plants (model/kniq/coldstart.py).
- Model agreement met: the step comparison takes the line's measured flight share (REF moves with
  VCTRL too, through the shaping cell and cell 0) in place of the bias path's lag, measured in the
  same run by a new block deck (design note "Bench loop: the model's step response against the
  transistors", attempt 7).
- Bench flow: ADDER_MAP_FILE empty (the kit's adder cells stopped the hold repair, ODB-1200, and
  were slower), 4 threads by default, a 100-minute limit; the logic is 8839 cells (3452 before).
- Bench duty left CI for benches/sweeps.toml (duty-ci): its 240 core-minutes beside the longer
  flow would take CI past 120 minutes. Its row and bench quad's give the runs of the earlier
  three-loop trim; neither was rerun on the four-loop trim.
- Bench stall (benches/sweeps.toml; not in CI): the whole IP at a held VCTRL with every buffer
  input's DACs at their corner codes and the trim's codes at 40 and 60 % input. The IP's trim DACs
  stop every phase at duty 0 or 511 with shift 0 (tt, ss, ff at 4 GHz; tt at 2 GHz), and at
  (511, 127) give false edges (signoff/pending, stall-dac-margin, stall-earlier-currents).
- Both trim DACs were redesigned as current-steering cells (no resistor, the stall margin kept)
  and kept out of the IP: their range is too short for the trim, and on their tables the nominal
  cold start parks at ss and ff (docs/attempts/trim-dacs-current-steering.patch; datasheet,
  "Trim DACs as current-steering cells"; signoff/pending, dac-current-steering).
- Bench loop runs the logic that ships: kniq_ctrl in d_cosim drives EN, PRESET, the band, the
  pump code, SEL and every trim code, DET0..DET3 go back into it, and the trim starts at the codes
  where TrimPP settles on the corner's nominal plant (datasheet, "Bench loop through kniq_ctrl").
  kniq_trim refuses a trim wait of 0 cycles at any RATE at elaboration. Not landed, kept as
  docs/attempts/trim-shift-third-stage.patch: a third register stage of the shift codes (no
  routed flow run).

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
| power (loop.power_mw) | <= 4 mW | 1.23 mW (ss 0.98, ff 1.69 mW, reported) | | | T | met |
| lock_typical_error / lock_error (loop.lock_error_ps) | <= 10 ps | 1.88 ps | 0.29 ps | 2.13 ps | T | met |
| lock_typical_wander / lock_wander (loop.lock_wander_ps) | <= 2 ps | 0.011 ps | 0.030 ps | 0.020 ps | T | met |
| static_phase_error (reported) | | -1.87 ps | +0.28 ps | -2.11 ps | T | reported |
| model_agreement (loop.model_error_pct) | <= 20 % | 9.34 % (model kick 0.50 ps, transistors 0.41 ps) | 6.45 % (0.21 / 0.15 ps) | 4.06 % (0.85 / 0.84 ps) | M against T | met |
| logic_bench (logic.failures) | 0 | 0 (of 462 checks; 13 listed misses) | | | RTL around M | met |
| logic_reset (logic.reset_unknown_outputs) | 0 | 0 | | | RTL (Icarus) | met |
| flow_route (flow.route_violations) | 0 | 0 (bench flow, once) | | | STA run's router | met |
| flow_period (flow.period_ns) | <= 2.0 ns | 2.0 ns | | | STA | met |
| flow_derate (flow.derate_pct) | >= 5 % | 5 % (read from the final SDC) | | | STA | met |
| flow_setup_slow / flow_hold_slow (flow.*_slack_slow_ns) | >= 0 | 163.40 / 70.72 ps (kit SS Liberty, 0.63 V, 100 C) | | | STA | met |
| flow_setup_fast / flow_hold_fast (flow.*_slack_fast_ns) | >= 0 | 829.80 / 30.15 ps (kit FF Liberty, 0.77 V, 0 C) | | | STA | met |

Reported beside the rows (same run unless named):
- Output spacings at the loop's own lock (bench loop's tap_skew_ps, T: 4 GHz, every trim code at
  its middle, 50 % input, no mismatch; PH0 -> PH90 / PH90 -> PH180 / PH180 -> PH270 / PH270 -> PH0
  less 62.5 ps): -0.97 / +0.97 / -0.97 / +0.97 ps at tt, +0.06 / -0.06 / +0.06 / -0.06 ps at ss,
  -1.02 / +1.02 / -1.02 / +1.02 ps at ff: half the line's static error, PH180 being PH0's
  complement (signoff/pending, loop-tap-skew).
- Duties at the buffers' outputs at the loop's own lock (bench loop, T, codes at their middles, 50 %
  input; PH0 / PH90 / PH180 / PH270): 46.1 / 46.2 / 46.1 / 46.2 % at tt, 45.7 % at ss, 46.4 % at ff:
  the trim in the deck starts at the nominal plant's codes and moves a few codes in the run's 60
  CKL cycles (datasheet, "Bench loop through kniq_ctrl").
- Loop starts (bench loop, T): -17.6 ps at tt (band 2), -4.9 ps at ss (band 1), -21.7 ps at ff
  (band 4): the figure asks 20 ps or more (signoff/pending, loop-start-20ps).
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
  source (`docs/plots/tuning_curves_tt.png`, `docs/plots/phase_noise_tt.png`) come from runs of
  an earlier commit, named in the datasheet, and were not made again.
- With every wire load doubled: recorded for the first loop only (`docs/wire2x.md`), not re-run.

### CI's time

What CI runs: make test (about three minutes), then `signoff run signoff/kniq.toml`, whose spec
phase runs every bench that a row reads (line at 6 points, model, djit and loop at 3 corners each,
logic and flow once; eight at a time, in the order of the locked rows) and whose faults' phase reruns
the row of each [[fault]] at every corner on a patched copy, the four faults side by side. The table
of the CI run of 6f6c379 (generated by `python3 scripts/ci_times.py build/signoff/kniq`, which
.ci/run prints: wall minutes from each run's own files, CPU minutes from the `bench_cpu_s` line that
every command bench prints as it ends):

| phase | bench | corner | wall min | CPU min |
|---|---|---|---|---|
| spec | djit | ff_0.735V_0C | 15.2 | 11.3 |
| spec | djit | ss_0.665V_100C | 14.8 | 10.6 |
| spec | djit | tt_0.70V_25C | 14.6 | 11.5 |
| spec | flow | tt_0.70V_25C | 30.2 | 55.7 |
| spec | line | ff_0.735V_0C_temp_0 | 5.3 | 4.4 |
| spec | line | ff_0.735V_0C_temp_100 | 3.4 | 2.8 |
| spec | line | ss_0.665V_100C_temp_0 | 5.0 | 3.9 |
| spec | line | ss_0.665V_100C_temp_100 | 4.6 | 3.7 |
| spec | line | tt_0.70V_25C_temp_0 | 3.9 | 2.9 |
| spec | line | tt_0.70V_25C_temp_100 | 3.6 | 2.9 |
| spec | logic | tt_0.70V_25C | 2.4 | 4.3 |
| spec | loop | ff_0.735V_0C | 47.9 | 41.7 |
| spec | loop | ss_0.665V_100C | 38.8 | 32.7 |
| spec | loop | tt_0.70V_25C | 40.1 | 34.1 |
| spec | model | ff_0.735V_0C | 15.7 | 14.1 |
| spec | model | ss_0.665V_100C | 15.2 | 13.8 |
| spec | model | tt_0.70V_25C | 18.4 | 15.1 |
| fault bandsearch_compare_inverted | (whole rerun) |  | 2.0 |  |
| fault bandsearch_compare_inverted | logic | tt_0.70V_25C | 2.0 | 3.8 |
| fault flow_derate_left_out | (whole rerun) |  | 27.1 |  |
| fault flow_derate_left_out | flow | tt_0.70V_25C | 27.1 | 73.6 |
| fault lcap_short_length | (whole rerun) |  | 16.9 |  |
| fault lcap_short_length | model | ff_0.735V_0C | 8.2 | 14.5 |
| fault lcap_short_length | model | ss_0.665V_100C | 8.6 | 16.1 |
| fault lcap_short_length | model | tt_0.70V_25C | 8.8 | 16.8 |
| fault vbp_filter_to_vss | (whole rerun) |  | 22.0 |  |
| fault vbp_filter_to_vss | djit | ff_0.735V_0C | 10.9 | 11.8 |
| fault vbp_filter_to_vss | djit | ss_0.665V_100C | 11.1 | 11.2 |
| fault vbp_filter_to_vss | djit | tt_0.70V_25C | 11.4 | 11.6 |

78 minutes (spec 2878 s, faults 1629 s), against 83 in the CI run of 6d1f302 (spec 3507 s, faults
1360 s), on the same kind of machine. What moved:
- Bench duty left CI (some 240 CPU minutes; duty-ci), so the spec phase ends with bench loop at ff
  (47.9 minutes of wall), no longer with bench duty.
- Bench flow on the per-phase logic (8839 cells against 3452) takes 30.2 minutes of wall at 4 threads
  in the spec phase (55.7 CPU minutes) and 27.1 in the faults' phase (73.6), where its rerun of the
  planted derate fault now ends the phase.
- Bench model's 200 cold-start plants and its flight-share deck add some 4 to 5 CPU minutes a
  corner.
The 60 minutes asked of this build are missed by 18, the specification's aim of 30 by 48: signoff/
pending keeps this as bench-cpu-over-budget.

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
