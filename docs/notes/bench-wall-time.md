# Benches model, djit and logic: their wall time, and what was cut

**What failed.** CI's clean-clone run of 49a4df2 took 80 minutes on 8 cores, 35 of them (2089 s)
in the three planted faults, which rerun bench model (loop-capacitor fault), bench djit
(VBP-filter fault) and bench logic (band-search fault) after the spec phase. Each bench ran its
simulator runs one at a time. On this machine, with other sessions' simulations running beside
these (load average 10 to 12 on 8 cores through every run below), the sequential benches of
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
PFD, divider, detector and comparator): 1280 s of CPU at tt in the datasheet's run of fc829be,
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
- the lock search starts with a bracket of three runs side by side: the first guess and 12 mV
  either side (BRACKET_V, some 3 ps of delay); the guess is taken where it lies within the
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
definition), so bench djit's wall time is one ripple transient, some 21 CPU minutes a corner.

Bench logic (benches/logic.py): the RTL built once, then each cocotb test in its own Icarus
process (each test resets the design first and owns its plant), in its own folder, the longest
first, KNIQ_JOBS at once; the checks gathered in the order of the tests, as one process gives
them. Every case and check is kept; no cycle count was changed.

Not done: bench model's own plant still takes BlockParams' defaults for the DAC, detector, buffer
and release figures (open find "model-plant-tt-figures"): the bench measures none of them, and
measuring them costs runs; left as it was.

## Before and after
