# Benches model, djit and logic: their wall time, and what was cut

**What failed.** CI's clean-clone run of 49a4df2 took 80 minutes on 8 cores, 35 of them (2089 s)
in the three planted faults, which rerun bench model (loop-capacitor fault), bench djit
(VBP-filter fault) and bench logic (band-search fault) after the spec phase. Each bench ran its
simulator runs one at a time. On this machine, with other sessions' simulations running beside
these (load average 4 to 12 on 8 cores through the runs below), the sequential benches of
commit e916c68 did not even finish inside their configured time: bench model at ss and at ff
stopped at its 20 minutes during the noise estimate, and bench djit at tt stopped at its 30 minutes
during the ripple run.

**Cause.** Wall time, not CPU time: most runs of a bench do not read each other's results, and
none of them was started before the one ahead of it had ended.

## What a run of each bench costs (tt_0.70V_25C, commit e916c68, one run at a time)

Bench model, `signoff sim signoff/kniq.toml model --corner tt_0.70V_25C`: 18 min 15 s wall,
938 s CPU (user and system of the bench and its children). Its runs, CPU s of ngspice (wall s on
this loaded machine):

| chain | runs | CPU s |
|---|---|---|
| pump | pump | 8.7 |
| 4 GHz band search (each band follows from the one before) | line_vmid_b1, b3, b2 | 15.2, 11.3, 9.8 |
| 4 GHz lock point (each pair follows from the one before) | line_lock_4g_b2_0, _1 | 30.7, 31.0 |
| 2 GHz band search | line_vmid_b7, b15, b11, b9, b8 | 17.8, 20.2, 18.9, 18.2, 17.7 |
| 2 GHz lock point | line_lock_2g_b8_0, _1 | 54.3, 53.1 |
| window's-end points, loop capacitor | line_ends, lcap | 35.7, 0.3 |
| PFD, bias path | pfd, bias | 35.6, 52.1 |
| noise estimate | kick transient, then one .noise deck | (not printed; 491 s and 83 s of wall) |

The kick transient (142 cycles of the line at 4 GHz with its charge kicks) is 45 % of the wall
time, and it can start only at the 4 GHz lock point.

Bench djit at tt: two search runs of 1.1 ns (about 100 s of CPU each, the whole IP's operating
point and the pump buffer's settling), then the ripple run (25.55 ns of the whole IP less the
PFD, divider, detector and comparator): 1280 s of CPU at tt in the run of fc829be (design note "Bench djit: the start of the run (bias
settling, operating point, preset level)", its last part),
more than 26 minutes of wall here before the time-out. The ripple run is 85 % of the bench.

Bench logic, `signoff sim signoff/kniq.toml logic`: 67.6 s wall, 61.6 s CPU; the eight cocotb
tests in one Icarus process: cold start 22.8 s, out of range 16.5, loss of lock 7.2, bypass 4.8,
noisy cold start 4.5, registers 3.3, hold 2.6, reset 1.9.

## What was cut

A small pool (model/kniq/pool.py): at most $KNIQ_JOBS simulator processes at once (default 3;
the spec phase runs eight benches at once already), each ngspice single-threaded as signoff's
start-up file sets it, results handed back in the order asked for, never in the order of
completion; a failed run stops the batch (runs not yet started are refused, the pool's own running
processes are ended by their process id) and fails the bench; one run can be cancelled; a lower
priority number gets the next free slot. The figures do not depend on the pool's size: the same
decks run whatever it is (bench model at ss and ff below ran with KNIQ_JOBS=2).

Bench model (benches/model.py): every deck exactly as before (the same points, clocks, lengths and
names), started as soon as what it reads is known, the figures printed in the same order:
- the 4 GHz band search as before (sequential by nature);
- then its lock point beside the 2 GHz band search (which reads only the VMID delays of the 4 GHz
  search; VMID measurements stay one at a time, in the order asked, since each one's clock and
  length follow from those before it);
- at the 4 GHz lock point, at once: the noise estimate's kick transient (first in the queue: the
  longest chain), the PFD and the bias path;
- the 2 GHz lock point (its first estimate takes the 4 GHz point's exponent) beside the
  window's-end points; then the loop capacitor;
- the .noise runs in three decks of bias points (0 to 3, 4 to 6, 7 to 9; model/kniq/noise.py,
  NOISE_DECK_POINTS, fixed, not taken from the pool's size), side by side after the kick
  transient. This is the one change that is not the same deck: each deck's first point solves its
  operating point from scratch, not from the point before. On the tt decks of e916c68 (all nets
  held), 102 of the 104 spectra came out identical to the digit and two (points 4 and 7, port tsp,
  the first analysis of a deck) differed by 5e-10 of their value; rj_rms_ps from analyse on both
  sets differed by 4e-12 of its value, far below its printed four decimals.
Bench loop (`benches/model.py --loop`) shares these block runs; its runs at the transistors' lock
point (the pair at VCTRL +-10 mV where needed, the PFD, the neighbour band at VMID, the bias path)
now run side by side too. Bench loop itself was not run here (its transistor loop is another
helper's).

Bench djit (benches/djit.py):
- the lock search starts with a bracket of three runs: the first guess and 12 mV either side
  (BRACKET_V, some 3 ps of delay), the guess's run first and the sides beside it as far as the
  pool has free slots for them (the others once the guess is found not to be the lock, so that a
  side never takes the slot the guess's run leaves); the guess is taken where it lies within the
  tolerance (1 ps, SEARCH_TOL_S, as before), else the bracket's point nearest to half a period
  where one does, else refinement runs one at a time (linear between the two points that straddle
  half a period, else a secant), at most six runs in all as before; the delay must fall with VCTRL
  between every two points, as before;
- the first guesses (GUESS_V) are the preset levels that the sequential search of e916c68 took as
  lock at each corner (tt 0.226575 V, ss 0.255280 V, ff 0.290607 V, from its decks), so that the
  bracket's centre is the very deck that search ended on;
- the ripple run at the first guess starts beside the search, and is kept only where it is the
  deck the bench runs after its search: the search took the guess itself in the corner's band, and
  the run ended on an rshunt at or past the one the search leaves (at ff the operating point needs
  1e11 ohm: the started run fails its operating point at 1e12 and repeats at 1e11, as the run after
  the search would). Anywhere else (a fault that moves the lock, another band) it is ended at once
  and the ripple run is made at the lock found. So the ripple run, 85 % of the bench, no longer
  waits for the search.
- each run in its own subfolder (its deck, log and waveform beside it as before).
Not cut: the ripple run itself. Its settling (5 ns after PRESET's release) and its four ripple
periods are what the figure needs (design note "Bench djit: the start of the run", and the row's
definition), so bench djit's wall time is one ripple transient, 16 to 22 CPU minutes a corner
(this note's runs and the datasheet's).

Bench logic (benches/logic.py): the RTL built once, then each cocotb test in its own Icarus
process (each test resets the design first and owns its plant), in its own folder, the longest
first, KNIQ_JOBS at once; the checks gathered in the order of the tests, as one process gives
them. Every case and check is kept; no cycle count was changed.

Not done: bench model's own plant still takes BlockParams' defaults for the DAC, detector, buffer
and release figures (open find "model-plant-tt-figures"): the bench measures none of them, and
measuring them costs runs; left as it was.

## Before and after

Every run below was made on this machine with other sessions' simulations beside it (load average
4 to 12 on 8 cores, printed with each), so wall times carry some minutes of noise; CPU times do
not. "Before" is commit e916c68 (the benches one run at a time), "after" the commit named with
each run. All figures are from the transistor block runs of the bench and the model on them
(bench model: "M" rows, rj_rms_ps an estimate "E"), from transistors (bench djit), or from the RTL
around the model (bench logic).

### Bench model

| corner | before: wall, CPU | after: wall, CPU (KNIQ_JOBS, most runs at once) |
|---|---|---|
| tt_0.70V_25C | 18 min 15 s, 938 s (load 10 to 12) | 11 min 1 s, 929 s (3, 3; commit f5ccbfb; load 11) |
| ss_0.665V_100C | stopped by signoff at its 20 minutes, in the noise estimate (load 11) | 11 min 9 s, 790 s (2, 2; f5ccbfb; load 10) |
| ff_0.735V_0C | stopped by signoff at its 20 minutes, in the noise estimate (load 11) | 9 min 48 s, 677 s (2, 2; f5ccbfb; load 8) |

`signoff sim signoff/kniq.toml model --corner C` for each; CPU is the bench's and its children's
user and system time. After, at tt: the pump 10 s, the 4 GHz band search to 54 s, its lock point
to 2 min 7 s, then the kick transient (8 min 15 s of wall beside the other runs) and the three
.noise decks (34 s); the rest of the runs (the 2 GHz search and lock point, the ends, the PFD, the
bias path, the capacitor) ended by 5 min 43 s, beside the kick transient. The kick transient is
now three quarters of the bench's wall time. At ss and ff the sequential bench did not finish
here, so its noise estimate has no "before" of this machine; CI's run of 49a4df2 (the same benches
and cells as e916c68 for these benches) gave rj_rms_ps 0.470 and 0.335 ps there.

Each printed figure, before and after ("same": identical to the last printed digit; params.json,
the block parameters the model takes, compared as files: identical at each corner):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vmid_v | 0.32472 | same | 0.30721 | same | 0.34131 | same |
| vwin_lo_v | 0.12298 | same | 0.14416 | same | 0.12092 | same |
| vwin_hi_v | 0.51725 | same | 0.46780 | same | 0.55326 | same |
| i_step_ua | 8.0250 | same | 6.2323 | same | 10.9112 | same |
| band_4ghz | 2 | same | 1 | same | 5 | same |
| band_search_fail_4ghz | 0 | same | 0 | same | 0 | same |
| band_trials_4ghz | 3 | same | 4 | same | 6 | same |
| vlock_4ghz_v | 0.24252 | same | 0.26781 | same | 0.29667 | same |
| kdl_4ghz_ps_per_v | -241.63 | same | -180.43 | same | -257.04 | same |
| band_2ghz | 8 | same | 5 | same | 15 | same |
| band_search_fail_2ghz | 0 | same | 0 | same | 1 | same |
| band_trials_2ghz | 7 | same | 6 | same | 4 | same |
| vlock_2ghz_v | 0.30491 | same | 0.29353 | same | 0.33115 | same |
| kdl_2ghz_ps_per_v | -485.62 | same | -387.72 | same | -484.85 | same |
| c_2ghz_ff | 160.28 | same | 119.47 | same | 232.92 | same |
| c_4ghz_ff | 122.85 | same | 110.26 | same | 210.30 | same |
| kpfd | 1.0141 | same | 1.0154 | same | 1.0170 | same |
| pfd_offset_ps | 0.221 | same | 0.478 | same | 0.217 | same |
| bias_delay_ps | 42.236 | same | 68.741 | same | 24.167 | same |
| bias_tau_ps | 193.914 | same | 321.766 | same | 109.251 | same |
| icp_code_2ghz | 2 | same | 3 | same | 2 | same |
| icp_2ghz_ua | 24.138 | same | 25.119 | same | 32.882 | same |
| a_2ghz | 0.07417 | same | 0.08277 | same | 0.06961 | same |
| tau_2ghz_ns | 2.9319 | same | 2.3619 | same | 3.2758 | same |
| bw_2ghz_mhz | 42.384 | same | 44.920 | same | 41.015 | same |
| icp_code_4ghz | 2 | same | 2 | same | 2 | same |
| icp_4ghz_ua | 23.632 | same | 18.707 | same | 32.556 | same |
| a_4ghz | 0.04713 | same | 0.03108 | same | 0.04047 | same |
| tau_4ghz_ns | 2.2764 | same | 3.4733 | same | 2.8403 | same |
| bw_4ghz_mhz | 53.473 | same | 35.393 | same | 47.965 | same |
| cold_start_us | 2.0240 | same | 1.9840 | same | 1.8480 | same |
| rj_rms_ps | 0.4345 | same | (stopped) | 0.4703 | (stopped) | 0.3352 |

### Bench djit

| corner | before: wall, CPU | after: wall, CPU (KNIQ_JOBS; how it ran) |
|---|---|---|
| tt_0.70V_25C | stopped by signoff at its 30 minutes, in the ripple run (2 search runs, 106 and 115 s of wall, then the ripple run for 26 minutes; load 10 to 12) | 21 min 33 s, 1307 s (3; f5ccbfb; the ripple run 1291 s of wall, 1097 s of CPU, started at once; the guess's run accepted after 150 s; load 10) |
| tt_0.70V_25C, again | | 15 min 34 s, 1112 s (3; 5c4e1f1, through `signoff sim`; the ripple run 932 s of wall, 930 s of CPU, kept; the same figures to the digit; load 5) |
| ss_0.665V_100C | not run to its end here (its search, 2 runs, to read the lock it takes) | 18 min 17 s, 987 s (1: the guess's run, then the ripple run, one at a time; f5ccbfb; load 8) |
| ff_0.735V_0C | not run to its end here (its search, 2 runs, to read the lock it takes) | 19 min 21 s, 1253 s (2; f5ccbfb; the ripple run started at once and repeated at 1e11 ohm, kept; load 8) |

The after runs of f5ccbfb at tt, ss and ff ran benches/djit.py as signoff runs a command bench (the same
variables, the header and netlist that `signoff sim` had written for the before runs of the same
cells), not through `signoff sim`, so that its 30-minute limit could not stop them on this loaded
machine. CPU is the bench's and its children's user and system time (the runs that were ended
included). In the runs of f5ccbfb a bracket side could take a free slot ahead of the guess's run
(at ff it delayed the guess by one run); since 7cb2af3 the guess's run takes a slot first and a
side starts beside it only where a slot is free for it.

What the before runs would have printed: the decks are the same. The before runs wrote their last
search deck and their ripple deck before they were stopped; below their title and the include
lines (other copies of the same files), the after runs' decks are identical to them: the guess's
search deck with the last search deck of before (tt search1, ss search1, ff search1) and the kept
ripple deck with before's ripple deck (rshunt 1e11 at ff in both), at each corner. ngspice runs one
thread and no seed enters these decks, so the same deck gives the same waveform. The figures match
CI's run of 49a4df2 (dj_pp_ps 1.89 / 2.04 / 1.45 ps) and the fc829be table of design note "Bench djit: the start of the run (bias settling, operating
point, preset level)" (each phase, t0p, t4p, VCTRL at lock and its pp, to their printed digits):

| figure | tt after | ss after | ff after |
|---|---|---|---|
| band | 2 | 1 | 5 |
| vpre_v (the guess, taken as lock) | 0.22657 | 0.25528 | 0.29061 |
| vlock_v | 0.24345 | 0.26807 | 0.29744 |
| delay_lock_ps (the last search run of before: the same) | 124.373 | 125.718 | 124.709 |
| search_runs | 1 | 1 | 1 |
| delay_ripple_ps | 125.406 | 126.834 | 124.902 |
| dj_ph0_ps | 1.2586 | 1.5082 | 0.9402 |
| dj_ph90_ps | 1.8302 | 1.9554 | 1.4298 |
| dj_ph180_ps | 1.2730 | 1.5748 | 0.9594 |
| dj_ph270_ps | 1.8902 | 2.0446 | 1.4453 |
| dj_t0_ps | 0.8202 | 0.7298 | 0.6897 |
| dj_t4_ps | 2.1797 | 1.9128 | 1.7205 |
| vctrl_pp_mv | 0.1642 | 0.1865 | 0.1184 |
| vctrl_drift_mv | -0.0095 | -0.0270 | -0.0188 |
| worst_phase | 270 | 270 | 270 |
| rshunt_ohm | 1e+12 | 1e+12 | 1e+11 |
| dj_pp_ps | 1.8902 | 2.0446 | 1.4453 |

search_runs moves: it counts the search runs whose results the search read, 2 before at each
corner (the old guess, then the lock), 1 now (the guess is the old search's lock). The search's
tolerance (1 ps of T0 to T4) is the same.

### Bench logic

`signoff sim signoff/kniq.toml logic` (no corners):

| run | wall | CPU | load |
|---|---|---|---|
| before (e916c68), first run | 67.6 s | 61.6 s | 10 |
| before (e916c68), second run | 56.5 s | 56.4 s | 7 |
| after (5c4e1f1), KNIQ_JOBS=2 | 34.1 s | 64.7 s | 7 |
| after (5c4e1f1), KNIQ_JOBS=3 | 27.4 s | 72.0 s | 5 |

One Icarus process a test costs some 8 s of CPU more in all (each process starts Python and cocotb
and imports the model): `python3 benches/logic.py` of f5ccbfb with KNIQ_JOBS=1 took 58.0 s and
60.8 s of CPU, against 50.3 s and 49.5 s for e916c68 at the same load. The longest test, the cold
start at three corners and three rates (22.8 s in one process), bounds the bench from below.

Every printed line is the same before and after: checks = 177, failures = 0,
reset_unknown_outputs = 0, cold start (us) tt 2.072 / 1.323 / 0.948, ss 1.984 / 1.232 / 0.948,
ff 1.848 / 1.349 / 0.968 at 2 / 3 / 4 GHz; the results document (every check with its case and
detail, in order) is identical as a file's content, compared as JSON.

## The planted faults, after the change

Each patch applied with `patch -p1` to a copy of commit 7cb2af3, its bench run once there:

| fault | bench, corner, how | figure | row's limit | caught |
|---|---|---|---|---|
| loop capacitor at a tenth of its length (tests/faults/lcap_short_length.patch) | model, tt, `signoff sim`, KNIQ_JOBS=3: 7 min 36 s, 768 s CPU (load 6) | bw_4ghz_mhz = 206.534 (bw_2ghz_mhz 180.031; c_4ghz_ff 22.97) | bandwidth_4ghz 20 to 100 MHz | yes: missed |
| VBP filter to VSS (tests/faults/vbp_filter_to_vss.patch) | djit, tt, `signoff sim`, KNIQ_JOBS=1 (the guess's run, then the ripple run): 20 min 1 s, 1100 s CPU (load 8) | dj_pp_ps = 9.0439 (PH270; the guess's run 124.436 ps, within the tolerance) | deterministic_jitter <= 4 ps | yes: missed |
| band search's compare inverted (tests/faults/bandsearch_compare_inverted.patch) | logic, `signoff sim`, KNIQ_JOBS=2: 41.4 s | failures = 32 of 99 checks | logic_bench 0 | yes: missed |

The logic fault's results are the same before and after: `python3 benches/logic.py` of e916c68
on the same patch gave the same results document (32 failures of 99 checks, each check alike).
The fault's comment in signoff/kniq.toml (33 of 92 checks, from 52d04c2) is older than both.

## Runs recorded in the datasheet before it was cut

The planted faults' checks on earlier trees (each patch on a copy of the commit named, one bench
run; transistors for models and djit, the model plant for logic): lcap_short_length, bench model
at tt on commit 8e8254a: C at lock 23.5 fF, bw_4ghz_mhz 260.8, bw_2ghz_mhz 221.1 (without the
patch, commit 2233236: 55.5 and 44.8 MHz); on the random-jitter design (commit 87b99a0): 23.0 fF,
221.6 and 191.3 MHz. vbp_filter_to_vss, bench djit at tt: 9.63 ps on the design before the random
jitter's (2.07 ps without), 9.04 ps on a copy of commit fc829be, the random-jitter design (1.89 ps without).
bandsearch_compare_inverted, bench logic: 29 failures on commit b2e3efd (0 without), 32 on commit
87b99a0, 32 failures of 103 checks on commit ee84a30 (0 of 181 without). flow_derate_left_out,
bench flow on commit 8bbdd3f: derate_pct 0, the other flow rows met (setup_slack_slow_ns 0.02632,
hold_slack_fast_ns 0.03114). In the clean-clone CI run of commit fcc9acb the first three were
caught (faults: 3 of 3 items passed, 2224 s); flow_derate_left_out came later.

## What it means for CI's fault phase

Measured here under load, each bench at one corner: model 18 to more than 20 minutes before, 10 to
11 after (7.5 at a lighter load); djit more than 26 before (search then ripple run), one ripple
run after (15.5 to 21 minutes, with the load); logic about one minute before, half a minute
after. Where signoff runs a fault's corners
side by side, the fault phase is about the sum of the three benches' slowest corners: some 30
minutes after against more than 45 before on this machine. It is bounded below by bench djit's
ripple run (16 to 18 CPU minutes a corner here, 18 to 22 in the datasheet's runs): no change to
the bench takes that below its settling and its four ripple periods. Not run here: the whole
`signoff run` or `.ci/run`, and bench loop.

## Bench djit with KLU (after the pool)

The ripple transient is 85 % of bench djit and the longest rerun of the faults' phase (bench djit
at three corners, two at a time). With `.option klu` in benches/djit.sp (as bench loop and the
noise estimate's kick transient have it; KLU breaks only `.noise` here), scratch runs at commit
bd139a9 (`signoff sim signoff/kniq.toml djit --corner C`, KNIQ_JOBS=1, transistors) printed
dj_pp_ps 1.8903 (tt), 2.0445 (ss) and 1.4454 ps (ff), against 1.8902, 2.0446 and 1.4453 ps with
Sparse 1.3 (the runs above); the lock voltages and rshunt the same (ff again needs 1e11 ohm).
The bench's ngspice CPU: 1259.7 s at tt (two search runs and the ripple run, on a machine with
other simulations running), 1007.6 s at ss, 1079.7 s at ff (searches and ripple, machine nearly
idle), against 1280 s for the ripple run alone at tt in the run of fc829be (design note "Bench djit: the
start of the run (bias settling, operating point, preset level)").
