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
shift DAC that moves both its edges alike. The trim's algorithm is written in the logic's Python
mirror (a chopped two-point search a loop); the RTL that runs it on these DACs is not built yet
(signoff/pending, trim-per-phase).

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
 logic (kniq_ctrl) --> B[3:0], ICP[3:0], PRESET, EN, SEL[1:0] (via kit cells); the trim codes
                       DU0..DU3, SH0..SH3 are not yet driven by the logic
```

The ports of every block, the contract between them, the register map and the start-up sequence
are in `docs/datasheet.md`.

## Results

Figures of the run `bash .ci/run` on a clean clone of commit 207ace0 beside a copy of the shared
folder (HOME an empty folder, CI=true, the machine otherwise idle): make test passed (543 tests
passed, 30 listed misses as strict xfails), and `signoff run signoff/kniq.toml` ended SIGNOFF
OPEN, every failing item on the pending list (spec: 22 of 25 items passed, 1496 s; faults: 4 of 4
caught, 1510 s; 3124 s, 52 minutes, from the start of .ci/run to its end, on 8 cores). The figures are read from each bench's log in
build/signoff/kniq/spec. Benches quad and duty are not in that run (benches/sweeps.toml): their
rows give the recorded runs named in them. "T" is from transistors (ngspice, ASAP7 BSIM-CMG,
schematics with estimated wire loads), "M" from the phase-domain model with its parameters from
transistor block runs of the same bench at the same corner, "E" an estimate (model with transistor
sensitivities and `.noise`), "STA" from the flow's static timing of the routed logic with the
kit's Liberty.

What changed since the CI run of f280fa4 (69 minutes):
- The locked rows now stand longest bench first (loop, quad, duty, djit, flow, model, line,
  logic), and the sign-off command starts each bench's runs in that order: bench loop at every
  corner starts at once, and the spec phase took 1496 s against 2343 s (section "CI's time").
- The band search runs twice at VMID, once on each PFD's EARLY (kniq_ana's new port EARLY_N,
  kniq_ctrl's early_n_i), and takes the mean of the two bands rounded up: the rising PFD's decision
  balances at a line of (1 - duty) x T, the falling one's at duty x T, and their mean at T/2
  whatever the input's duty (design note "Band search: the balance lay at the input's duty, not at
  half a period"). At 50 % the bands are the same as before; at 40 to 60 % input the model's lock
  voltages now lie within 81 mV of VMID (before: 212 mV above to 163 mV below). Bench logic now
  starts at 40, 45, 55 and 60 % input at 2 and 4 GHz at every corner: 404 checks, 0 failures, and
  12 listed misses, the cold starts whose duty the present correction DACs cannot trim (cal_fail;
  signoff/pending, startup-duty-range). The cold start at 2 GHz costs the second search: 2.38 /
  2.25 / 2.02 us (tt / ss / ff; 2.02 / 1.98 / 1.85 before), and the flow's slow setup slack fell
  to 15.47 ps (28.81 ps) with 3452 cells (3275).
- The loop's second resting state after the step is bench loop's 4 ps largest time step, not the
  circuit: bench charge (benches/charge.py, not in CI) holds VCTRL at a row of levels in the whole
  IP and takes the pumps' mean current at each; at the 4 ps step the curve has a dip that nearly
  reaches zero where bench loop rests the second time, at a 1 ps step it is a straight line with
  one zero, and bench loop's deck at tt with a 1 ps step comes back after the 40 ps step (-1.852
  -> -1.850 ps; a scratch run, not in CI). The finer step is not in bench loop yet: it costs about
  1.7 times the CPU of CI's longest bench (signoff/pending, loop-rest-memory; design note "Closed
  loop: the loop's own charge curve at a held VCTRL").
- Under study and not in the IP: the per-phase detector's phase loads made equal in every SEL
  state (kniq_qdet_pp's phase-load dummies: the high-time spread over SEL 0.117 -> 0.011 ps at tt,
  spacings under 0.001 ps; design note "Per-phase detector: the phases' loads changed with SEL"),
  the comparator's offset from a mismatch run (6.5 mV sigma at tt, 10 seeds x 4), a near-linear
  shift DAC (kniq_sdac: one-code step ratio 27 / 9.8 / 61 -> 2.42 / 302 / 3.53 at tt / ss / ff,
  against the factor of 2 aimed at: signoff/pending, sdac-linearity), the trim's algorithm with a
  clip counted as saturation and a rest in SEL 1 once settled, and the trim error budget at three
  corners from the cells as built (datasheet, section "Trim error budget": spacings 0 to 2 at most
  1.74 / 2.16 / 1.75 ps and the fourth 2.34 / 3.25 / 2.21 ps, duty 1.83 / 2.39 / 2.04 ps of high
  time pooled, against 2 and 2.5 ps).

| Row of the specification (figure) | Limit | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | Status |
|---|---|---|---|---|---|---|
| range_low (line.f_low_ghz; 0 / 100 C) | <= 2.0 GHz | 0.91 / 1.03 GHz | 0.60 / 0.67 GHz | 1.45 / 1.63 GHz | T | met |
| range_high (line.f_high_ghz; 0 / 100 C) | >= 4.0 GHz | 7.32 / 6.80 GHz | 5.59 / 5.25 GHz | 9.57 / 8.82 GHz | T | met |
| band_overlap (line.overlap_min_pct; 0 / 100 C) | >= 10 % | 66.8 / 57.5 % | 48.7 / 34.0 % | 77.0 / 70.2 % | T | met |
| quadrature_trimmed (quad.qerr_trim_ps) | <= 2 ps | 14.96 ps over 16 of 20 fixed seeds (4 seeds failed; `tclsh scripts/deck.tcl quad tt_0.70V_25C` at commit 0e74438, not in CI) | not run | not run | T | not met (pending) |
| quadrature_pretrim (reported) | | 16.24 ps over the same 16 seeds | not run | not run | T | reported |
| duty_trimmed (duty.duty_pct, 40 to 60 % input) | 49 to 51 % | 43.7 to 54.7 % (one run of bench duty at commit d47d5ec, no mismatch; not in CI) | not run | not run | T | not met (pending) |
| bandwidth_2ghz (model.bw_2ghz_mhz) | 20 to 100 MHz | 42.5 MHz | 45.0 MHz | 41.3 MHz | M | met |
| bandwidth_4ghz (model.bw_4ghz_mhz) | 20 to 100 MHz | 53.6 MHz | 35.4 MHz | 48.2 MHz | M | met |
| deterministic_jitter (djit.dj_pp_ps) | <= 4 ps | 1.89 ps | 2.03 ps | 1.44 ps | T | met |
| random_jitter (model.rj_rms_ps) | <= 0.5 ps | 0.435 ps | 0.470 ps | 0.335 ps | E | met |
| cold_start (model.cold_start_us, 2 GHz) | <= 3 us | 2.38 us | 2.25 us | 2.02 us | M | met |
| power (loop.power_mw) | <= 4 mW | 1.03 mW (ss 0.82, ff 1.40 mW, reported) | | | T | met |
| lock_typical_error / lock_error (loop.lock_error_ps) | <= 10 ps | 2.45 ps | 0.22 ps | 1.84 ps | T | met |
| lock_typical_wander / lock_wander (loop.lock_wander_ps) | <= 2 ps | 0.013 ps | 0.016 ps | 0.011 ps | T | met |
| static_phase_error (reported) | | -2.45 ps | +0.22 ps | -1.84 ps | T | reported |
| model_agreement (loop.model_error_pct) | <= 20 % | 58.3 % (model kick 0.90 ps; the transistors rest 1.40 ps off after the step, a state that bench loop's 4 ps largest time step makes: loop-rest-memory) | 17.3 % (0.32 ps) | 32.9 % (1.54 ps) | M against T | not met (pending) |
| logic_bench (logic.failures) | 0 | 0 (of 404 checks; 12 listed misses: startup-duty-range) | | | RTL around M | met |
| logic_reset (logic.reset_unknown_outputs) | 0 | 0 | | | RTL (Icarus) | met |
| flow_route (flow.route_violations) | 0 | 0 (bench flow, once) | | | STA run's router | met |
| flow_period (flow.period_ns) | <= 2.0 ns | 2.0 ns | | | STA | met |
| flow_derate (flow.derate_pct) | >= 5 % | 5 % (read from the final SDC) | | | STA | met |
| flow_setup_slow / flow_hold_slow (flow.*_slack_slow_ns) | >= 0 | 15.47 / 71.19 ps (kit SS Liberty, 0.63 V, 100 C) | | | STA | met |
| flow_setup_fast / flow_hold_fast (flow.*_slack_fast_ns) | >= 0 | 316.34 / 30.53 ps (kit FF Liberty, 0.77 V, 0 C) | | | STA | met |

Reported beside the rows (same run unless named):
- Output spacings at nominal, line.tap_skew_ps (4 GHz lock point, codes 0, 50 % input, no mismatch,
  at the buffers' outputs; `make line-skew`, T, scratch runs on the cells of commit fc829be, those of
  the CI run, with the skew deck's start mended as commit 95b1162 has it; not the CI run): 0.08 ps (tt, 25 C), 0.07 ps (ss, 100 C), 0.02 ps (ff,
  0 C), against +8.5 / -12.8 / +11.0 / -6.7 ps of the first loop (the earlier design: 0.46, 0.25,
  0.39 ps). The duties there are 47.8 (tt), 46.4 (ss) and 48.5 % (ff): a pair's common duty,
  which the duty loops do not see (signoff/pending, duty-common-mode).
- Rising-edge spacings at the buffers' outputs at the loop's own lock (bench loop, T, the CI run;
  PH0 -> PH90 / PH90 -> PH180 / PH180 -> PH270 / PH270 -> PH0 less 62.5 ps, the mean over the 19
  cycles before the step, with the integrators' codes of that run): -0.33 / +1.00 / -1.00 / +0.32
  ps at tt, +1.73 / +0.09 / -0.09 / -1.73 ps at ss, -0.22 / +0.65 / -0.65 / +0.22 ps at ff (half
  the line's static error lands on PH90 -> PH180 and PH180 -> PH270, PH180 being PH0's complement).
- Duties at the buffers' outputs at the loop's own lock (bench loop's duty_ph0_pct ..
  duty_ph270_pct, T, the CI run, 50 % input, the integrators' codes of that run; PH0 / PH90 /
  PH180 / PH270): 46.9 / 46.6 / 46.2 / 46.6 % at tt, 45.3 / 44.5 / 43.9 / 44.5 % at ss, 47.9 /
  47.7 / 47.4 / 47.7 % at ff, against the duty row's 49 to 51 %: every high pulse short by the tap
  stage's and buffer's common duty, which today's pair modes do not see (signoff/pending,
  duty-common-mode; the trim a phase is not in the IP).
- Loop starts (bench loop, T, the CI run): -17.3 ps at tt (band 2, the band search's), -3.8 ps at
  ss (band 1, the band search's), -21.7 ps at ff (band 4, the search's 5 less one): the figure asks
  20 ps or more (signoff/pending, loop-start-20ps). The band is the rule's of benches/model.py (the
  band search's band or a neighbour, the largest start from VMID with its 4 GHz lock 25 % of the
  pump's window or more inside it), from the block runs of the same run. At ff the loop's run
  stopped at a 4 ps largest time step and went again at 3 ps, as before.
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

What CI runs: make test (about half a minute), then `signoff run signoff/kniq.toml`, whose spec
phase runs every bench that a row reads (line at 6 points, model, djit and loop at 3 corners each,
logic and flow once; eight at a time, in the order of the locked rows) and whose faults' phase
reruns the row of each [[fault]] at every corner on a patched copy, the four faults side by side
with 8 // 4 = 2 cores each. The table of the CI run of 207ace0 (generated by `python3
scripts/ci_times.py build/signoff/kniq`, which .ci/run prints: wall minutes from each run's own
files, CPU minutes from the `bench_cpu_s` line that every command bench prints as it ends, the
bench and every process it waited for):

| phase | bench | corner | wall min | CPU min |
|---|---|---|---|---|
| spec | djit | ff_0.735V_0C | 17.3 | 16.0 |
| spec | djit | ss_0.665V_100C | 14.8 | 13.6 |
| spec | djit | tt_0.70V_25C | 14.1 | 13.9 |
| spec | flow | tt_0.70V_25C | 17.1 | 24.2 |
| spec | line | ff_0.735V_0C_temp_0 | 4.6 | 4.6 |
| spec | line | ff_0.735V_0C_temp_100 | 3.1 | 3.0 |
| spec | line | ss_0.665V_100C_temp_0 | 4.4 | 4.3 |
| spec | line | ss_0.665V_100C_temp_100 | 4.1 | 4.1 |
| spec | line | tt_0.70V_25C_temp_0 | 3.5 | 3.4 |
| spec | line | tt_0.70V_25C_temp_100 | 3.3 | 3.2 |
| spec | logic | tt_0.70V_25C | 1.5 | 1.8 |
| spec | loop | ff_0.735V_0C | 24.4 | 24.0 |
| spec | loop | ss_0.665V_100C | 20.4 | 19.1 |
| spec | loop | tt_0.70V_25C | 20.5 | 19.1 |
| spec | model | ff_0.735V_0C | 9.3 | 11.7 |
| spec | model | ss_0.665V_100C | 11.0 | 11.8 |
| spec | model | tt_0.70V_25C | 13.0 | 12.0 |
| fault bandsearch_compare_inverted | (whole rerun) |  | 1.6 |  |
| fault bandsearch_compare_inverted | logic | tt_0.70V_25C | 1.6 | 1.8 |
| fault flow_derate_left_out | (whole rerun) |  | 15.1 |  |
| fault flow_derate_left_out | flow | tt_0.70V_25C | 15.1 | 23.7 |
| fault lcap_short_length | (whole rerun) |  | 16.2 |  |
| fault lcap_short_length | model | ff_0.735V_0C | 8.5 | 11.5 |
| fault lcap_short_length | model | ss_0.665V_100C | 7.7 | 11.1 |
| fault lcap_short_length | model | tt_0.70V_25C | 7.8 | 12.8 |
| fault vbp_filter_to_vss | (whole rerun) |  | 25.1 |  |
| fault vbp_filter_to_vss | djit | ff_0.735V_0C | 11.7 | 14.5 |
| fault vbp_filter_to_vss | djit | ss_0.665V_100C | 13.4 | 14.4 |
| fault vbp_filter_to_vss | djit | tt_0.70V_25C | 13.4 | 14.2 |

52 minutes (spec 1496 s, faults 1510 s), against 69 in the CI run of f280fa4 (spec 2343 s, faults
1765 s), 61 in that of acef4ec and 81 in that of e7170f5, on the same kind of machine, otherwise
idle. What moved: the locked limits now list the rows longest bench first, and the sign-off
command starts each bench's runs in the order in which its rows first appear, so that bench loop
ran at every corner from the spec phase's start; bench loop at ff (24.4 min of wall, its 4 ps run
stopping and going again at 3 ps as before) now ends the spec phase at 24.9 minutes, where in the
run of f280fa4 it started 11.9 minutes in and ended at 39.0. The faults' phase still ends with the
VBP-filter fault's djit reruns at three corners on two cores (two rounds, 25.1 minutes in all). The
second band-search pass moved bench logic from 1.2 to 1.5 minutes and left bench flow at 17.1
(3452 cells against 3275). The order is the locked file's, not a change of the project's, and the
45 minutes asked are still not met: the spec phase is now bench loop at ff, the faults' phase the
djit fault's two rounds. A 1 ps largest step in bench loop, which the loop's resting state needs
(signoff/pending, loop-rest-memory), would cost it about 1.7 times its CPU time.

Attempt 3 at the 45 minutes, and what it found:
- The ff loop's stop at the 4 ps largest step has its cause (the same design note): one Newton
  point runs away at a small fast node (an unused loop-side tap output with only its wire), the
  kit's BSIM-CMG has no voltage limiting, ngspice 45 raises a transient iteration limit below 100
  to 100, and every shorter retry starts from the overflowed iterate; gate loads on the unused
  outputs moved the stop to 3.954 ns, and method gear, xmu and chgtol did not remove it. No fix
  inside the project: the 3 ps rerun stays.
- The divider behind its inverter took three dividers out of every loop deck (bench loop at tt
  1210 s of CPU against 1280 s before, one run each on a machine under similar load; in this CI
  run 20.8 CPU minutes against 21.5).
- The per-phase trim's actuators, measured in bench djit's deck (3 ns cut at tt): 94.4 s of
  transient against 112.8 s with today's DACs (68.5 s with none) and an operating point of 6 s
  against 46 s; but in the loop deck the per-phase detector's four slices and comparators are
  about a third of the time (design note "Per-phase trim in the whole IP: a first closed-loop
  run"), so that the trim a phase will not shorten CI's longest bench.
- Even packed without a gap the spec and faults phases' CPU minutes take about 40 minutes of 8
  cores; the critical path is bench loop at ff after the first model run frees its slot.
signoff/pending keeps this as bench-cpu-over-budget.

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
    make sim BENCH=charge CORNER=tt_0.70V_25C    # the loop's own charge curve at a held VCTRL (not in CI)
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
| `benches/` | the benches: plain ngspice decks and the Python scripts that write, run and measure them (`line.py`, `loop.py`, `model.py`, `djit.py`, `quad.py`, `duty.py`, `logic.py`, `flow.py`, `noise/`; `det_pp.py` for the per-phase detector and `act.py` for the trim actuators under study, `charge.py` for the loop's charge curve at a held VCTRL); `sweeps.toml`, for benches not in CI (quad, duty, det_pp, act, charge) |
| `rtl/` | the logic in SystemVerilog (`kniq_ctrl` and its blocks, `kniq_pkg.sv` with every constant, the generated pump-current table); the d_cosim wrappers |
| `model/kniq/` | the phase-domain model (`dll.py`, `plant.py`, `params.py`), the Python mirror of the logic (`logic.py`), the random-jitter estimate (`noise.py`), the benches' measurement code (`flowreport.py` for the flow's reports, `actuator.py` for bench act), and the benches' run pool (`pool.py`) |
| `scripts/` | Tcl scripts that write corner decks, build the RTL and run the logic through the OpenROAD flow (`flow.tcl`, `flow_timing.tcl`, the constraints `kniq_ctrl.sdc`); generators of the parameter files, the pump-current table and the plots (the layout's from KLayout, `layout_plot.py`); `ci_times.py`, the table of where a sign-off run's time went |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | tests of the measurement code, the model and the logic (`make test`); `tests/logic/` the cocotb bench; `tests/cases/` parameter files the project writes; `tests/faults/` the planted faults |
| `docs/` | datasheet, design notes (`docs/notes/`: each failure met, its cause and fix), plots |
