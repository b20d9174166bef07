# KNIQ

KNIQ is a 2 to 4 GHz quadrature clock generator for the quarter-rate transmitter of a 16 Gb/s
serial link, on ASAP7 0.7 V FinFETs (predictive models, pre-layout). A delay-locked loop locks a
line of four current-starved delay cells to half a period on both input edges; taps every two
cells give four phases 90 degrees apart, which a per-phase duty and spacing trim corrects at the
buffers. The circuits are hand-written SPICE (`cells/`), the logic SystemVerilog (`rtl/`), the
benches ngspice decks written and measured by Python (`benches/`), the phase-domain model Python
(`model/kniq/`).

```
 CKP/CKN -> kniq_line (receiver, cells s, 0..4, dummy; band switch B[3:0]; a tap stage a cell output)
   loop side:  ref, fb --> kniq_pfd (rising)  --> kniq_cp --+--> VCTRL (kniq_lcap) --> kniq_bias
               ref_n, fb_n --> kniq_pfd (falling) --> kniq_cp --+         VBN/VBP --> the cells
   phase side: bi0, bi90, bi180, bi270 --> kniq_buf --> PH0..PH270 (8 fF each)
               on each bi: kniq_ddac (duty, DUk) and kniq_sdac (shift, SHk)
   PHk, PHk+1 --> kniq_qdet_pp slice k (SEL) --> kniq_cmp --> DETk
   receiver --> kniq_div8 --> CKL --> kniq_ctrl (sequencer, band search, lock detector, trim, registers)
   fb --> four toggle flip-flops --> FBACT (FB / 16: the line passes the input) --> kniq_ctrl
```

## Commands

    make signoff     # the main job: installs what the project uses, builds the RTL, runs the sign-off
    make test        # installs what the project uses, builds the RTL, runs the tests

`.ci/run` installs the Debian and Python packages, calls `make test`, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.
While designing: `make sim BENCH=line CORNER=tt_0.70V_25C` (one bench at one corner; decks written
by Tcl), `make benches`, `make quad`, `make duty`, `make line-skew`, `make flow`, `make plots`,
`make layout-plot`, `make wire2x` (the Makefile's head lists them). `KNIQ_JOBS` sets how many
single-threaded ngspice runs a bench starts at once (default 3).

## Sign-off

KNIQ needs the sign-off command `signoff`, installed on this machine (it is not part of this
project); its configuration is `signoff/kniq.toml`, which includes the project's copy of the
locked limits. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), which
is not a sign-off.

## Results

Run: the clean-clone `bash .ci/run` on commit 312fff0 (make test: 887 passed, 30 listed misses;
`signoff run`: SIGNOFF OPEN, spec 25 of 27 items, faults 4 of 4). Quadrature and duty: benches
quad and duty, not in CI (`benches/sweeps.toml`), on the earlier three-loop trim and phase path
(quad: tt, seeds 1 to 8, tree 2a94556; duty: the CI run of 6d1f302). T transistors, M model, E
estimate, STA static timing. Worst over 0 and 100 C where bench line runs both.

| Row | Limit | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | Status |
|---|---|---|---|---|---|---|
| range_low | <= 2.0 GHz | 1.02 GHz | 0.67 GHz | 1.62 GHz | T | met |
| range_high | >= 4.0 GHz | 6.72 GHz | 5.27 GHz | 8.64 GHz | T | met |
| band_overlap | >= 10 % | 58.0 % | 33.7 % | 71.3 % | T | met |
| quadrature_trimmed | <= 2 ps | 9.47 ps (7 seeds) | not run | not run | T | pending: quadrature_trimmed |
| quadrature_pretrim | reported | 24.83 ps (7 seeds) | not run | not run | T | reported |
| duty_trimmed | 49 to 51 % | 16 of 20 | 16 of 20 | 16 of 20 | T | pending: duty_trimmed |
| bandwidth_2ghz | 20 to 100 MHz | 43.3 MHz | 45.7 MHz | 40.7 MHz | M | met |
| bandwidth_4ghz | 20 to 100 MHz | 53.3 MHz | 36.3 MHz | 47.0 MHz | M | met |
| deterministic_jitter | <= 4 ps | 1.59 ps | 1.34 ps | 1.26 ps | T | met |
| random_jitter | <= 0.5 ps | 0.419 ps | 0.468 ps | 0.337 ps | E | met |
| cold_start | <= 3 us | 1.876 us | 1.868 us | 1.476 us | M | met |
| power | <= 4 mW | 2.20 mW | 1.71 mW | 3.11 mW | T | met |
| lock_error | <= 10 ps | 2.02 ps | 0.25 ps | 2.19 ps | T | met |
| lock_wander | <= 2 ps | 0.188 ps | 0.118 ps | 0.138 ps | T | met |
| band_search_duty_lock (project) | <= 10 ps | 2.53 ps | 0.53 ps | 2.21 ps | T, RTL | met |
| band_search_duty_wander (project) | <= 2 ps | 0.005 ps | 0.051 ps | 0.083 ps | T, RTL | met |
| static_phase_error | reported | -1.89 ps | +0.21 ps | -2.07 ps | T | reported |
| model_agreement | <= 20 % | 5.08 % | 9.71 % | 8.09 % | M | met |
| logic_bench | 0 | 0 | | | RTL | met |
| logic_reset | 0 | 0 | | | RTL | met |
| flow_route | 0 | 0 | | | STA | met |
| flow_period | <= 2.0 ns | 2.0 ns | | | STA | met |
| flow_derate | >= 5 % | 5 % | | | STA | met |
| flow_setup_slow / hold_slow | >= 0 | 187.15 / 66.15 ps | | | STA | met |
| flow_setup_fast / hold_fast | >= 0 | 818.29 / 30.16 ps | | | STA | met |

The bandwidth rows are bench model's block-figure loop; not compared with the transistor loop
(model_agreement is bench loop's step model).

The band_search rows are the project's own (signoff/kniq.toml): at 4 GHz with a 40 and a 60 %
input, the band search's own band on transistor trials, and the loop locked from it.

The random-jitter estimate holds the line and the phase path as kniq_ana has them: the trim DACs on
every buffer input with their code drivers, the buffers, the detector slices and the receiver.

Every figure per corner and temperature, the reported figures and the blocks' own figures are in
the datasheet.

## CI's time

The clean-clone CI run of 312fff0 took 7727 s (129 minutes) on 8 cores, past CI's 120: make test
about 2 minutes, the spec phase 5151 s (its last run bench bsearch at ff, 63.8 minutes of wall;
bench loop at ff 27.8, model at tt 22.0), the faults' phase 1809 s (the loop capacitor fault's
rerun of bench model at every corner, 30.1 minutes), bench lock_mm 11.0 minutes (tt). Since then
`.ci/run` no longer runs bench lock_mm and bench bsearch takes six runs at once on idle cores; CI
has not been run on that tree. `python3 scripts/ci_times.py build/signoff/kniq`, which `.ci/run`
prints, gives every bench run's wall and CPU minutes. The specification aims at 30 minutes
(signoff/pending, bench-cpu-over-budget, bsearch-ci-time).

## Documents

- `docs/datasheet.md`: the product: features, pins, operating conditions, electrical
  characteristics, plots, blocks, start-up, registers, integration, errata.
- `docs/verification.md`: how each row is measured and what each bench runs.
- `docs/notes/`: the design notes, each a failure met, its cause and its fix; `docs/attempts/`
  holds the patches of attempts that did not land, each cited by its note.
- `docs/wire2x.md`: the record of doubled wire loads.
- `signoff/pending`: every row not met and every part not built, with its figure and attempts.
