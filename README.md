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

Figures of the run `bash .ci/run` on a clean clone of commit 6d1f302 beside a copy of the shared
folder (HOME an empty folder, CI=true): make test passed (605 tests passed, 31 listed misses as
strict xfails), and `signoff run signoff/kniq.toml` ended SIGNOFF OPEN, every failing item on the
pending list (spec: 22 of 25 items passed, 3507 s; faults: 4 of 4 caught, 1360 s; 4976 s, 83
minutes, from the start of .ci/run to its end, on 8 cores). For its first 25 minutes a run of bench
quad at tt (eight ngspice at nice 19) shared the machine, taking what CI left idle; it was stopped
then, unfinished, and gave no figure. The figures are read from each bench's log in
build/signoff/kniq/spec. Bench quad is not in that run (benches/sweeps.toml): its rows give the
scratch runs named in them. "T" is from transistors (ngspice, ASAP7 BSIM-CMG, schematics with
estimated wire loads), "M" from the phase-domain model with its parameters from transistor block
runs of the same bench at the same corner, "E" an estimate (model with transistor sensitivities
and `.noise`), "STA" from the flow's static timing of the routed logic with the kit's Liberty.

What changed since the CI run of 2e0a2b6 (62 minutes):
- Benches quad and duty run a job as a lock deck and a phase deck a code point (benches/ppbench.py,
  commit d3dab65 on), in place of one continuous ngspice session of the whole IP at the 1 ps step:
  the lock deck (both PFDs and pumps with the bias, 1 ps) gives the error at which their net charge
  is zero; the phase decks (the line, buffers, DACs and detector slices, 2 ps, VCTRL held where the
  line shows that error) measure the pre-trim point and each code point from its own operating
  point, until the logic's per-phase trim (the mirror's TrimPP) settles on a plant whose duty tables
  pass through the job's own measured points. Both decks' tops are derived from kniq_ana's own
  text; no cell changed. With mismatch a device's offset comes from the seed and its path
  (kniq.mismatch.Unique), the same in both decks (design note "Benches quad and duty: a lock deck
  and a phase deck a code point").
- The lock deck without mismatch rests at -1.885 / +0.355 / -2.298 ps at tt / ss / ff, where bench
  loop's closed loop rests at -1.871 / +0.279 / -2.115 ps.
- Bench duty is in the sign-off configuration and runs at every corner (five input duties, 15 jobs
  of 12 to 20 core-minutes); bench quad stays in benches/sweeps.toml (60 jobs, some 19 core-hours:
  signoff/pending, quad-ci). In the CI run bench duty met 49 to 51 % in 16 of 20 values at each
  corner; two searches (tt 40 %, ss 45 %) ended at their first point, where TrimPP settled on neither
  plant of that point, and four values at ff lay 0.15 to 0.37 % outside the band after four points (table).
  Bench loop's wall-time limit is 100 minutes (75), for the loaded spec phase.
- Bench quad reaches trimmed points at tt: run on seeds 1 to 8 after CI (`tclsh scripts/deck.tcl
  quad tt_0.70V_25C 1 --seed-list 1,...,8`, the CI run's code), six seeds end within 1.07 ps on
  every spacing; seed 1's search ended at its first point, as two of bench duty's did, and seed 8's
  line does not reach its lock in band 2 (datasheet, section "Benches quad and duty on the per-phase
  trim", run F). Not a figure of the row: 7 seeds, not 20.
- Every other figure of the run is that of the CI run of 2e0a2b6, to the digit.

| Row of the specification (figure) | Limit | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | Status |
|---|---|---|---|---|---|---|
| range_low (line.f_low_ghz; 0 / 100 C) | <= 2.0 GHz | 0.91 / 1.03 GHz | 0.60 / 0.67 GHz | 1.45 / 1.63 GHz | T | met |
| range_high (line.f_high_ghz; 0 / 100 C) | >= 4.0 GHz | 7.32 / 6.80 GHz | 5.59 / 5.25 GHz | 9.57 / 8.82 GHz | T | met |
| band_overlap (line.overlap_min_pct; 0 / 100 C) | >= 10 % | 66.8 / 57.5 % | 48.7 / 34.0 % | 77.0 / 70.2 % | T | met |
| quadrature_trimmed (quad.qerr_trim_ps) | <= 2 ps | not over 20 seeds (bench quad, not in CI: quad-ci); bench quad on seeds 1 to 8 after CI (tree 2a94556, the CI run's code): 9.47 ps over seven seeds (PH0 1.88, PH90 1.51, PH180 9.47, PH270 9.27 ps): seed 1's search ended at its first point, the other six within 1.07 ps at end A; seed 8 failed, its line short of the lock in band 2 | not run | not run | T | not met (pending) |
| quadrature_pretrim (reported) | | not over 20 seeds: 24.83 ps over the same seven seeds at their own locks | not run | not run | T | reported |
| duty_trimmed (duty.duty_pct, 40 to 60 % input) | 49 to 51 % | 16 of 20 values; 40 % input 41.8 to 56.3 % (its search ended at its first point: TrimPP settled on neither plant); the others 49.67 to 50.91 % | 16 of 20; 45 % input 42.1 to 51.9 % (ended at its first point, as tt's 40 %); the others 49.36 to 50.21 % | 16 of 20; 40 % PH90 48.64 %, 45 % PH0 51.37 %, 55 % PH180 / PH270 51.15 / 51.29 % (four points, not converged); the others 49.64 to 50.95 % | T | not met (pending) |
| bandwidth_2ghz (model.bw_2ghz_mhz) | 20 to 100 MHz | 42.5 MHz | 45.0 MHz | 41.3 MHz | M | met |
| bandwidth_4ghz (model.bw_4ghz_mhz) | 20 to 100 MHz | 53.6 MHz | 35.4 MHz | 48.2 MHz | M | met |
| deterministic_jitter (djit.dj_pp_ps) | <= 4 ps | 1.87 ps | 1.85 ps | 1.52 ps | T | met |
| random_jitter (model.rj_rms_ps) | <= 0.5 ps | 0.435 ps | 0.470 ps | 0.335 ps | E | met |
| cold_start (model.cold_start_us, 2 GHz) | <= 3 us | 2.38 us | 2.25 us | 2.02 us | M | met |
| power (loop.power_mw) | <= 4 mW | 1.23 mW (ss 0.98, ff 1.69 mW, reported) | | | T | met |
| lock_typical_error / lock_error (loop.lock_error_ps) | <= 10 ps | 1.88 ps | 0.29 ps | 2.13 ps | T | met |
| lock_typical_wander / lock_wander (loop.lock_wander_ps) | <= 2 ps | 0.011 ps | 0.030 ps | 0.020 ps | T | met |
| static_phase_error (reported) | | -1.87 ps | +0.28 ps | -2.11 ps | T | reported |
| model_agreement (loop.model_error_pct) | <= 20 % | 26.0 % (model kick 0.92 ps; one resting state after the step; the miss is in the first cycles after it) | 13.7 % (0.32 ps) | 32.2 % (1.53 ps) | M against T | not met (pending) |
| logic_bench (logic.failures) | 0 | 0 (of 404 checks; 12 listed misses: startup-duty-range) | | | RTL around M | met |
| logic_reset (logic.reset_unknown_outputs) | 0 | 0 | | | RTL (Icarus) | met |
| flow_route (flow.route_violations) | 0 | 0 (bench flow, once) | | | STA run's router | met |
| flow_period (flow.period_ns) | <= 2.0 ns | 2.0 ns | | | STA | met |
| flow_derate (flow.derate_pct) | >= 5 % | 5 % (read from the final SDC) | | | STA | met |
| flow_setup_slow / flow_hold_slow (flow.*_slack_slow_ns) | >= 0 | 15.47 / 71.19 ps (kit SS Liberty, 0.63 V, 100 C) | | | STA | met |
| flow_setup_fast / flow_hold_fast (flow.*_slack_fast_ns) | >= 0 | 316.34 / 30.53 ps (kit FF Liberty, 0.77 V, 0 C) | | | STA | met |

Reported beside the rows (same run unless named):
- Output spacings at the loop's own lock, line.tap_skew_ps as the figure definitions now give it
  (bench loop's tap_skew_ps, T, the CI run: 4 GHz, every trim code at its middle, 50 % input, no
  mismatch; PH0 -> PH90 / PH90 -> PH180 / PH180 -> PH270 / PH270 -> PH0 less 62.5 ps, the mean over
  the 19 cycles before the step): -0.97 / +0.97 / -0.97 / +0.97 ps at tt, +0.06 / -0.06 / +0.06 /
  -0.06 ps at ss, -1.02 / +1.02 / -1.02 / +1.02 ps at ff: half the line's static error, PH180 being
  PH0's complement (signoff/pending, loop-tap-skew). At half a period (`make line-skew`, the trim
  DACs at their middles on every buffer input; scratch runs on commit 34e01da's tree, not the CI
  run): 0.168 / 0.108 / 0.057 ps.
- Duties at the buffers' outputs at the loop's own lock (bench loop's duty_ph0_pct ..
  duty_ph270_pct, T, the CI run, 50 % input, every trim code at its middle; PH0 / PH90 / PH180 /
  PH270): 46.1 / 46.2 / 46.1 / 46.2 % at tt, 45.7 / 45.7 / 45.7 / 45.7 % at ss, 46.4 / 46.4 / 46.4 /
  46.4 % at ff: every high pulse short by the tap stage's and buffer's shortening, which the duty
  loops a phase are to trim once the logic drives them (signoff/pending, trim-per-phase).
- Loop starts (bench loop, T, the CI run): -17.6 ps at tt (band 2, the band search's), -4.9 ps at
  ss (band 1, the band search's), -21.7 ps at ff (band 4, the search's 5 less one): the figure asks
  20 ps or more (signoff/pending, loop-start-20ps). The band is the rule's of benches/model.py (the
  band search's band or a neighbour, the largest start from VMID with its 4 GHz lock 25 % of the
  pump's window or more inside it), from the block runs of the same run. No loop run stopped on a time
  step too small at its step by corner (2 / 2 / 1.5 ps).
- The logic's layout (bench flow, STA, the same run): 3452 cells, 387.03 um^2 of cells (49.6 %
  of the core), OpenSTA's worst setup skew 45.83 ps (slow) and 33.78 ps (fast); the flow's own `make
  lvs` fails as installed and was left out, its `make drc` was not run (datasheet, section "The
  logic's layout"; the routed block in `docs/plots/logic_layout.png`).
- The figures of every block, the correction's range and LSB, and the register map are in
  `docs/datasheet.md`; the lock transient at tt in `docs/plots/lock_transient_tt.png`, the tuning
  curves in `docs/plots/tuning_curves_tt.png`, the noise estimate by source in
  `docs/plots/phase_noise_tt.png`.
- With every wire load doubled: recorded for the first loop only (`docs/wire2x.md`), not re-run.

### CI's time

What CI runs: make test (about two minutes), then `signoff run signoff/kniq.toml`, whose spec
phase runs every bench that a row reads (line at 6 points, model, djit, loop and duty at 3 corners
each, logic and flow once; eight at a time, in the order of the locked rows) and whose faults' phase
reruns the row of each [[fault]] at every corner on a patched copy, the four faults side by side
with 8 // 4 = 2 cores each. The table of the CI run of 6d1f302 (generated by `python3
scripts/ci_times.py build/signoff/kniq`, which .ci/run prints: wall minutes from each run's own
files, CPU minutes from the `bench_cpu_s` line that every command bench but duty prints as it ends;
bench duty prints `cpu_s`: 4497 / 4640 / 5367 s at tt / ss / ff, 75 / 77 / 89 CPU minutes):

| phase | bench | corner | wall min | CPU min |
|---|---|---|---|---|
| spec | djit | ff_0.735V_0C | 21.0 | 11.9 |
| spec | djit | ss_0.665V_100C | 19.3 | 11.8 |
| spec | djit | tt_0.70V_25C | 19.8 | 12.2 |
| spec | duty | ff_0.735V_0C | 56.0 | not printed |
| spec | duty | ss_0.665V_100C | 54.4 | not printed |
| spec | duty | tt_0.70V_25C | 49.6 | not printed |
| spec | flow | tt_0.70V_25C | 25.7 | 23.4 |
| spec | line | ff_0.735V_0C_temp_0 | 5.2 | 5.0 |
| spec | line | ff_0.735V_0C_temp_100 | 3.2 | 3.2 |
| spec | line | ss_0.665V_100C_temp_0 | 4.6 | 4.4 |
| spec | line | ss_0.665V_100C_temp_100 | 4.0 | 3.8 |
| spec | line | tt_0.70V_25C_temp_0 | 2.9 | 2.6 |
| spec | line | tt_0.70V_25C_temp_100 | 2.9 | 2.6 |
| spec | logic | tt_0.70V_25C | 1.3 | 1.8 |
| spec | loop | ff_0.735V_0C | 57.7 | 39.4 |
| spec | loop | ss_0.665V_100C | 49.6 | 31.0 |
| spec | loop | tt_0.70V_25C | 49.8 | 30.7 |
| spec | model | ff_0.735V_0C | 8.8 | 10.7 |
| spec | model | ss_0.665V_100C | 10.4 | 9.5 |
| spec | model | tt_0.70V_25C | 11.8 | 9.6 |
| fault bandsearch_compare_inverted | (whole rerun) |  | 1.4 |  |
| fault bandsearch_compare_inverted | logic | tt_0.70V_25C | 1.4 | 1.7 |
| fault flow_derate_left_out | (whole rerun) |  | 15.3 |  |
| fault flow_derate_left_out | flow | tt_0.70V_25C | 15.3 | 23.9 |
| fault lcap_short_length | (whole rerun) |  | 16.3 |  |
| fault lcap_short_length | model | ff_0.735V_0C | 9.7 | 12.9 |
| fault lcap_short_length | model | ss_0.665V_100C | 6.7 | 10.5 |
| fault lcap_short_length | model | tt_0.70V_25C | 7.3 | 11.9 |
| fault vbp_filter_to_vss | (whole rerun) |  | 22.6 |  |
| fault vbp_filter_to_vss | djit | ff_0.735V_0C | 12.3 | 13.7 |
| fault vbp_filter_to_vss | djit | ss_0.665V_100C | 10.3 | 10.7 |
| fault vbp_filter_to_vss | djit | tt_0.70V_25C | 10.7 | 11.5 |

83 minutes (spec 3507 s, faults 1360 s), against 62 in the CI run of 2e0a2b6 (spec 2480 s, faults
1116 s), 52 in that of 207ace0 and 81 in that of e7170f5, on the same kind of machine. For the first
25 minutes a niced run of bench quad shared it (above). What moved:
- Bench duty's three corners (241 CPU minutes, three ngspice each) share the spec phase with the
  three loops from its start: bench loop at ff took 57.7 minutes of wall for its 39.4 CPU minutes
  (41.3 for 40.9 before), and every bench after them in the locked rows' order (djit, flow, model,
  line, logic) started later and ran beside them (djit 19 to 21 minutes of wall for 12 CPU minutes).
- The faults' phase took 22.6 minutes (18.6), its reruns the same benches as before.
- Bench quad is not in CI: 60 jobs of 12 to 20 core-minutes (signoff/pending, quad-ci).
The 60 minutes asked of this build are missed by 23: bench duty alone adds some 240 core-minutes
to the 310 of the rest, some 30 minutes of 8 cores. signoff/pending keeps this as
bench-cpu-over-budget.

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
| `benches/` | the benches: plain ngspice decks and the Python scripts that write, run and measure them (`line.py`, `loop.py`, `model.py`, `djit.py`, `quad.py`, `duty.py`, `logic.py`, `flow.py`, `noise/`; `ppbench.py` under quad and duty, `det_pp.py` for the per-phase detector and `act.py` for the trim actuators, `charge.py` for the loop's charge curve at a held VCTRL); `sweeps.toml`, for benches not in CI (quad, duty, det_pp, act, charge) |
| `rtl/` | the logic in SystemVerilog (`kniq_ctrl` and its blocks: `kniq_seq`, `kniq_bandsearch`, `kniq_lockdet`, `kniq_trim`, `kniq_regs`; `kniq_pkg.sv` with every constant, the generated pump-current table; `kniq_ctrl.f`, the one source list); the d_cosim wrapper |
| `model/kniq/` | the phase-domain model (`dll.py`, `plant.py`, `params.py`, `stepmodel.py`; `phaseplant.py`, the plant a phase of the logic bench and the cold start, `coldstart.py`; `trimplant.py`), the Python mirror of the logic (`logic.py`), the random-jitter estimate (`noise.py`), the benches' measurement code (`flowreport.py` for the flow's reports, `actuator.py` for bench act), and the benches' run pool (`pool.py`) |
| `scripts/` | Tcl scripts that write corner decks, build the RTL and run the logic through the OpenROAD flow (`flow.tcl`, `flow_timing.tcl`, the constraints `kniq_ctrl.sdc`); generators of the parameter files, the pump-current table and the plots (the layout's from KLayout, `layout_plot.py`); `ci_times.py`, the table of where a sign-off run's time went |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | tests of the measurement code, the model and the logic (`make test`); `tests/logic/` the cocotb bench; `tests/cases/` parameter files the project writes; `tests/faults/` the planted faults |
| `docs/` | datasheet, design notes (`docs/notes/`: each failure met, its cause and fix), plots |
