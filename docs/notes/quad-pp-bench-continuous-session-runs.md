# Benches quad and duty on the per-phase trim: the first procedure, one continuous session a job, and its runs

**What the procedure was.** Until commit d3dab65 a job (a seed of bench quad, an input duty of
bench duty) was one continuous ngspice session of the whole kniq_ana at a 1 ps largest step: the
lock by secant steps on the held source's current, a 12-cycle pre-trim window, and each code point
set in the same session after a wait of 1.1 ns times ln(the plant's largest edge move / 0.05 ps).
It cost some 27 to 45 core-minutes a job and reached no trimmed figure (design notes "Benches quad
and duty on the per-phase trim: the 1 ps step costs six times the CPU aimed at" and "Benches quad
and duty on the per-phase trim: the plant saturated the trim after the first point").

**Runs** (tt_0.70V_25C only; transistors, schematic with estimated wire loads; each `tclsh
scripts/deck.tcl quad|duty tt_0.70V_25C 1 --seed-list ...|--duties ...` on the tree named, with
kniq_ddac, kniq_sdac and kniq_qdet_pp put into signoff/kniq.toml's [library] list for the seconds in
which deck.tcl read it at each run's start, since commit dc8b7a1 held there; four ngspice at once on
a machine whose other four cores were busy). None is a figure of the rows.

| Run | Tree | Jobs | CPU, wall | What it gave |
|---|---|---|---|---|
| 1 | ef96c85 | quad seeds 1 to 4 | stopped by hand at some 8 ns | the operating point failed with gmin stepping left out (design note "Bench quad on the per-phase trim: the operating point failed with gmin stepping left out"); seed 1's lock search still going after 8 ns (design note "Benches quad and duty on the per-phase trim: the lock's windows read the pumps still settling"); about 89 s of CPU a nanosecond of the whole IP at the 1 ps step |
| 2 | 44a5e09 | quad seeds 1 to 4 | stopped by hand after the first code point | the first point's high times moved a quarter of the plant's move; the phases settle with about 1.1 ns after a code change (design note "Bench quad on the per-phase trim: the first trim points read the DACs too strong and too fast") |
| 3 | 2dd11d3 | quad seeds 1, 2 | 4320 s of CPU, 46.1 min (two at once) | seed 1's plant saturated TrimPP after its first code point; seed 2 ran past the deck's 40 ns stop after three points |
| 3 | 2dd11d3 | duty 40, 60 % | 3036 s, 25.8 min (two at once) | both: the plant saturated TrimPP after the first point |
| 4 | 7088dbf | quad seeds 1, 2; duty 40, 60 % | 2410 s, 20.3 min; 2400 s, 20.2 min | ended by hand before the second point; the pre-trim figures of run 3 again to the digit (duty 60 %: within 0.002 ps and 0.002 %), with the held VCTRL of each lock: 0.237199 V (seed 1), 0.257941 V (seed 2), 0.250091 V (40 %), 0.250063 V (60 %) |

**Run 3's figures**, read again from each session's wave file with benches/ppbench.py's own
functions (a scratch script on the same 12-cycle windows, after the jobs had failed; transistors):

| Job | static error, rising PFD | net current | spacing errors PH0->PH90 / PH90->PH180 / PH180->PH270 / PH270->PH0 | duties PH0 / PH90 / PH180 / PH270 |
|---|---|---|---|---|
| quad seed 1, pre-trim | +6.436 ps | -74.2 nA | -1.481 / -2.740 / +6.477 / -2.257 ps | 48.760 / 46.959 / 46.977 / 46.346 % |
| quad seed 1, point 1 (duty 268 284 285 293, shift 69 63 58 70) | +6.456 ps | -74.4 nA | +0.607 / -1.184 / +0.767 / -0.188 ps | 48.647 / 47.403 / 47.985 / 47.405 % |
| quad seed 2, pre-trim | -9.357 ps | +12.2 nA | -3.352 / +8.208 / -10.547 / +5.691 ps | 49.988 / 47.527 / 46.370 / 47.030 % |
| quad seed 2, point 3 | -9.272 ps | +16.6 nA | +1.693 / -0.921 / -0.551 / -0.338 ps | 49.950 / 49.686 / 49.704 / 49.471 % |
| duty 40 %, pre-trim / point 1 | -29.143 / -29.145 ps (the rising PFD alone balances at 0.6 T) | -5.4 / -6.0 nA | -0.425 / -25.910 / -1.980 / +28.311, then -0.054 / -13.958 / -0.176 / +14.100 ps | 35.169 / 34.510 / 56.773 / 57.421, then 41.856 / 42.086 / 55.706 / 56.146 % |
| duty 60 %, pre-trim / point 1 | +25.114 / +25.112 ps | -3.6 / -4.3 nA | -1.799 / +27.962 / -0.265 / -25.900, then -0.433 / +14.161 / +0.146 / -13.913 ps | 56.717 / 57.336 / 35.248 / 34.623, then 55.585 / 56.065 / 42.033 / 42.349 % |

Seed 2's points 1 and 2 lay between (spacings within 4.5 ps, duties 47.4 to 52.1 %). Seed 1's
codes of point 1 are those TrimPP gives on the first plant rebuilt from the same waves.

**What the runs showed.**
- The lock at the seed's own net charge differs far from seed to seed: the rising PFD's static
  error +6.4 ps (seed 1) and -9.4 ps (seed 2), where the nominal IP's is about -1.9 ps; seed 4
  started 4.5 uA (some 58 mV of VCTRL) from its lock (design note "Benches quad and duty on
  the per-phase trim: the lock's windows read the pumps still settling"). Pre-trim spacings reached 10.5 ps.
- Seed 2's points approached the trim: after three its spacings were within 1.7 ps and its duties
  within 0.6 % of 50 %, with the plant still moving; a fourth did not fit the 40 ns stop.
- The slices' held currents moved between points more than the measured quantity did (seed 1's
  slice 1: the chopped trip moved by 3 ps for 1.1 ps of high time); on the slice without mismatch
  neither the DACs' codes nor the holding were found to move it (design note "Benches quad and
  duty on the per-phase trim: a held slice trips where the free slice does, and the DACs' codes do
  not move it"). What moved seed 1's common part stayed open.

Not run with this procedure: bench quad's 20 seeds, bench duty's 45, 50 and 55 %, ss_0.665V_100C,
ff_0.735V_0C; the refit of the duty DAC's table (commit 7088dbf) in a session (checked offline on
run 3's waves only, where TrimPP then settles on the rebuilt plant).

**What replaced it.** Commit d3dab65: a lock deck at 1 ps and a phase deck a code point at 2 ps
(design note "Benches quad and duty: a lock deck and a phase deck a code point").
