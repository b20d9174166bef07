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

Figures of the run `bash .ci/run` on a clean clone of commit 49a4df2 beside a copy of the shared
folder (HOME an empty folder): make test passed (249 tests), and `signoff run signoff/kniq.toml`
ended SIGNOFF OPEN, every failing item on the pending list (spec: 15 of 25 items passed, 2699 s;
faults: 3 of 3 caught, 2089 s; 4815 s, 80 minutes, from the start of .ci/run to its end, on 8
cores). The figures are read from each bench's log in build/signoff/kniq/spec; the commits after 49a4df2 change documents and the pending list's text (the
reason of model_agreement, two of the project's own keys), and one of them (18185d5) the step
model's ChargeCurve, which now takes dll's table check and interpolation: make test passed after
it (249 tests), and the step comparison evaluated again on the CI run's own loop files at the
three corners gave the printed model_error_pct to the digit; the whole CI was not run again. Benches quad and duty are not in that run (benches/sweeps.toml): their rows give
the recorded runs named in them. "T" is from transistors (ngspice, ASAP7 BSIM-CMG, schematics with
estimated wire loads), "M" from the phase-domain model with its parameters from transistor block
runs of the same bench at the same corner, "E" an estimate (model with transistor sensitivities and
`.noise`).

The design of this run has the random-jitter cells (the delay cells, band capacitors and receiver
at twice their fins, a fixed 0.65 fF on each cell output, filter capacitors on the bias; design note
"Random jitter, attempt 3: a fixed capacitor for the load that did not grow", section Landed), and
its model takes the bias path as a dead time and a lag and the PFD and pump's charge curve (design
note "Bench loop: the model's step response against the transistors", attempts 4 and 6). The CI
run of fcc9acb, on the earlier design, gave: range 0.92 / 1.04, 0.61 / 0.68, 1.46 / 1.64 to 7.09 /
6.58, 5.59 / 5.24, 8.98 / 8.30 GHz, overlap 70.5 / 62.3, 52.8 / 39.5, 80.7 / 73.9 %, bandwidths
44.8 / 55.5, 39.3 / 39.4, 42.9 / 47.8 MHz, djit 2.14, 2.85, 1.50 ps, random jitter 0.70, 0.71,
0.52 ps, cold start 2.02, 1.98, 1.85 us, power 0.93 mW, lock error 5.06, 4.41, 6.07 ps, wander
0.12, 0.02, 0.04 ps, static error -4.97, -4.40, -6.05 ps, model_error_pct 40.6, 16.1, 33.3 %.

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
| flow rows (flow.*) | | not built | | | | pending |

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
- The figures of every block, the correction's range and LSB, and the register map are in
  `docs/datasheet.md`; the lock transient at tt in `docs/plots/lock_transient_tt.png`, the tuning
  curves in `docs/plots/tuning_curves_tt.png`, the noise estimate by source in
  `docs/plots/phase_noise_tt.png`.
- With every wire load doubled: recorded for the first loop only (`docs/wire2x.md`), not re-run.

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

## Layout of the project

| Folder | What it holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; the parents `kniq_line.sp`, `kniq_ana.sp` |
| `benches/` | the benches: plain ngspice decks and the Python scripts that write, run and measure them (`line.py`, `loop.py`, `model.py`, `djit.py`, `quad.py`, `duty.py`, `logic.py`, `noise/`); `sweeps.toml`, for benches not in CI (quad, duty, det_pp) |
| `rtl/` | the logic in SystemVerilog (`kniq_ctrl` and its blocks, `kniq_pkg.sv` with every constant, the generated pump-current table); the d_cosim wrappers |
| `model/kniq/` | the phase-domain model (`dll.py`, `plant.py`, `params.py`), the Python mirror of the logic (`logic.py`), the random-jitter estimate (`noise.py`), and the benches' measurement code |
| `scripts/` | Tcl scripts that write corner decks and build the RTL; generators of the parameter files, the pump-current table and the plots |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | tests of the measurement code, the model and the logic (`make test`); `tests/logic/` the cocotb bench; `tests/cases/` parameter files the project writes; `tests/faults/` the planted faults |
| `docs/` | datasheet, design notes (`docs/notes/`: each failure met, its cause and fix), plots |
