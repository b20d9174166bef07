# KNIQ

KNIQ is a 2 to 4 GHz quadrature clock generator for the quarter-rate transmitter of a 16 Gb/s
serial link, on ASAP7 0.7 V FinFETs (predictive models, pre-layout). It takes the link clock and
gives the serializer four phases 90 degrees apart. A delay-locked loop locks four differential
current-starved delay cells with cross-coupled latches to 180 degrees; taps every two cells give
the four phases. A 4-bit capacitor band code sets the line's range; a tri-state PFD with a reset
delay drives a current-steering charge pump into a MOS loop capacitor. One detector, stacked
source-coupled pairs with a self-biased common mode, serves a duty-cycle loop and a quadrature
loop, whose integrators in the logic drive current-steering DACs at the output buffers.

The circuits are hand-written SPICE on the kit's devices and cells (`cells/`), the logic is
SystemVerilog (`rtl/`), the benches are plain ngspice decks (`benches/`), and the measurement code
is Python (`model/kniq/`).

## Block diagram

```
 CKP/CKN --[kniq_rx]--T0--[dcell]--[dcell]--T2--[dcell]--[dcell]--T4   (kniq_line; each cell loaded
 (link clock,          |                                          |     by kniq_bandcap, B[3:0])
  50 ohm, 15 ps edges) +--REF---------->[kniq_pfd]<------FB = T4N--+
                       |                  | UP/UPB, DN/DNB   EARLY --------------> logic
                       |              [kniq_cp] <-- ICP[3:0], PRESET
                       |                  |
                       |               VCTRL == [kniq_lcap]
                       |                  |
                       |              [kniq_bias] -- VBN/VBP --> cells; VBNCP/VBPCP --> pump, DACs,
                       |                                          detector; VMID --> pump (preset)
                       +--[kniq_div8]-- CKL (f/8) --> logic clock, comparator clock
 T0P, T2P, T0N, T2N --[kniq_buf] x4--> PH0, PH90, PH180, PH270 (8 fF each)
                   ^ kniq_dac at each buffer input <-- codes from the correction integrators
 PH0..PH270 --[kniq_qdet](SEL)-- OUTP/OUTN --[kniq_cmp](CKL)-- DET --> logic (rtl/kniq_integ.sv)
```

The ports of every block and the contract between them are in `docs/datasheet.md`.

## Results

Figures of the first closed loop, all from transistors (ngspice, ASAP7 BSIM-CMG, schematics with
estimated wire loads), 4 GHz input, band 3 at tt (1 at ss, 5 at ff), ICP code 6, 8 fF on each
phase, the correction integrators (rtl/kniq_integ.sv) acting through d_cosim. All were made by
the CI run (`bash .ci/run` on a clean clone beside a copy of the shared folder, `signoff run
signoff/kniq.toml`, report in build/signoff/kniq/report.json) of commit 3b4f0d9, the last commit
that changed a device line or a bench deck (later commits changed comments, documents, the CI
script's set-up and where benches/loop.py takes its window length from);
`tclsh scripts/deck.tcl loop CORNER 1` (what `make sim` calls) gave the same figures on the same
netlists.

| Row of the specification | Limit | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | Status |
|---|---|---|---|---|---|
| lock_typical_error (loop.lock_error_ps) | <= 10 ps | 3.09 ps | | | met |
| lock_typical_wander (loop.lock_wander_ps) | <= 2 ps | 0.28 ps | | | met |
| lock_error (every corner) | <= 10 ps | 3.09 ps | 5.65 ps | 1.38 ps | met |
| lock_wander (every corner) | <= 2 ps | 0.28 ps | 1.47 ps | 0.10 ps | met |
| static_phase_error (reported) | | +2.97 ps | +4.76 ps | +1.32 ps | reported |
| power (loop.power_mw, tt) | <= 4 mW | 0.396 mW | | | met |

Start of each run: 52.7 ps (tt), 61.1 ps (ss), 20.2 ps (ff) of phase error at the first measured
cycle; within 1 ps of the static error 11.7 ns (tt), 11.7 ns (ss) and 2.5 ns (ff) later (the
deck.tcl runs named above).
The lock transient at tt is in `docs/plots/lock_transient_tt.png`.

Range rows (bench line, transistors, both ends of the pump's window that the bench finds, at each
corner at 0 and 100 C; the same CI run):

| Row | Limit | Worst over corners and temperatures | Status |
|---|---|---|---|
| range_low (line.f_low_ghz) | <= 2.0 GHz | 1.68 GHz (ff, 100 C) | met |
| range_high (line.f_high_ghz) | >= 4.0 GHz | 5.55 GHz (ss, 100 C) | met |
| band_overlap (line.overlap_min_pct) | >= 10 % | 38.0 % (ss, 100 C) | met |

Not built yet, and listed in `signoff/pending`: the quadrature and duty benches with mismatch, the
deterministic-jitter bench, the phase-domain model (bandwidth, random jitter, cold start, its
agreement with the transistors), the rest of the logic (sequencer, band search, lock detection,
registers), the OpenROAD flow and the faults. With every wire load doubled (`make wire2x`,
recorded in `docs/wire2x.md`) the range rows still hold but the loop misses lock at tt and ss
with the fixed preset bands. The tuning curves
of every band at tt are in `docs/plots/tuning_curves_tt.png`; the figures of every block are in
`docs/datasheet.md`.

## Sign-off

KNIQ needs the sign-off command `signoff`, installed on this machine (it is not part of this
project). Its configuration is `signoff/kniq.toml`, which includes the project's copy of the locked
limits, `signoff/kniq.limits.toml`. Every row that is not met yet, and every part of the
specification not built yet, stands in `signoff/pending` with its reason; CI prints that list. The
last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is not a sign-off.

## Set-up and use

On a fresh machine of this kind (ngspice with OSDI and d_cosim, Icarus Verilog, the ASAP7 kit
under `$PDK_ROOT`, `signoff`), two commands do all the set-up and run everything:

    make signoff     # installs what the project uses, builds the RTL, runs the whole sign-off
    make test        # installs what the project uses, builds the RTL, runs the tests

`.ci/run` installs the Debian and Python packages, calls `make test`, runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`.

While designing:

    make sim BENCH=line CORNER=tt_0.70V_25C      # one bench at one corner; decks written by Tcl
    make sim BENCH=loop CORNER=tt_0.70V_25C      # the closed loop (about 7 minutes on one core)
    make benches                                  # every block bench at every corner (not in CI)
    make wire2x                                   # the whole sign-off with doubled wire loads
    make plots                                    # docs/plots from fresh runs at tt

## Layout of the project

| Folder | What it holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; the parents `kniq_line.sp`, `kniq_ana.sp` |
| `benches/` | ngspice decks, one a block, and the closed loop (`loop.sp`, run by `loop.py`); behavioural stand-ins used while closing the loop (`standins/`) |
| `rtl/` | the logic in SystemVerilog; `kniq_integ_cosim.sv` is the d_cosim wrapper |
| `model/kniq/` | measurement code of the benches (edge times, phase error, windows, power) |
| `scripts/` | Tcl scripts that write corner decks and build the RTL; the plots' generator |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | tests of the measurement code and the logic (`make test`) |
| `docs/` | datasheet, design notes (`docs/notes/`: each failure met, its cause and fix), plots |
