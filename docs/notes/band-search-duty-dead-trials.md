# Band search: trials in which the line passes no clock

**What failed.** At 4 GHz with a 40 % or a 60 % input the band search picks a band in which the
loop does not lock, or never ends. Bench bsearch (transistors for the trials and the loop, the
shipped kniq_bandsearch in Icarus on the trials' readings) shows it at tt_0.70V_25C and
ff_0.735V_0C:

| corner, input | search path (trial bands) | search ends | loop from PRESET's release | lock_error_dNN_ps |
|---|---|---|---|---|
| tt, 40 % | 1 3 7 15 | stalls in band 15: CKL stops | (clocked: band 9) never released: REF still, no CKL | 1000 (no lock) |
| tt, 60 % | 1 3 2 1, then 1 3 7 15 | stalls in band 15: CKL stops | (clocked: band 9) never released: REF still, no CKL | 1000 (no lock) |
| ff, 40 % | 1 3 7 15, then 1 3 7 5 4 3 | band 10, fail 0 | line delay error 13.23 ps (wander 0.012 ps), VCTRL 0.618 V, above the window's top (0.553 V) | 13.23 |
| ff, 60 % | 1 3 7 5 4 3, then 1 3 7 15 | band 10, fail 0 | line delay error 13.23 ps (wander 0.013 ps), VCTRL 0.619 V, above the window's top | 13.23 |

"Clocked" is the band that the same search returns when the logic keeps a clock in every band
and the EARLY flip-flops hold their last decisions where REF stands still; bench bsearch runs the
loop there, since the search itself returns nothing. Row band_search_duty_lock (10 ps) misses at
both corners; band_search_duty_wander (2 ps) misses at tt, where no loop locks, and is met at ff,
where the loop rests steadily 13 ps off (the table of runs below). At 50 % this bench was not run.

**Cause.** kniq_bandsearch runs two passes at VMID (PRESET high holds VCTRL there), pass 0 on the
rising PFD's EARLY, which balances where the line's delay D = (1 - d) T, pass 1 on the falling
PFD's EARLY_N, balancing at D = d T, and takes their mean (design note "Band search: the balance
lay at the input's duty, not at half a period"). In the slower bands at VMID the current-starved
cells shrink the input's narrower half-cycle (the high half at 40 %, the low half at 60 %) from
cell to cell until it dies before T4: FB and FB_N stand still (FB high at 40 %, so EARLY reads 1,
"early", every cycle; at 60 % EARLY_N reads 1). The pass on that EARLY then never sees a late
trial, and its bracket climbs 1, 3, 7, 15. At tt the pulse dies before T0 itself from band 9 on:
REF stands still, and CKL, which kniq_div8 makes from REF, stops with it, so the logic's clock is
gone the moment the bracket sets band 15, and the search stalls there for good with PRESET high.
Where the clock survives (ff), the stuck pass ends beyond the slow end (band 16), and the mean of
that with the other pass's band lands 4 bands too slow at ff (band 10, 178 ps at VMID, against
band 6, 126 ps, the nearest to half a period; at tt the clocked search's band 9, 262 ps, lies 6
bands above band 3, 126 ps): the loop pulls VCTRL past the pump's window and rests 13 ps off.
The dead-band reading is not noise or a marginal decision: in every read of every deck where REF
runs, EARLY and EARLY_N each read the same value at all 32 REF decisions of the read.

## The bench

Bench bsearch (benches/bsearch.py, benches/bsearch.sp, benches/bsearch_tb.sv; the docstring of the
script lists its figures), at each corner and for a 4 GHz input at 40 % and at 60 %:

1. *Trials*: kniq_ana as it ships, EN and PRESET high from power-up through kit inverters, the
   input through 50 ohm a side with 20 ps edges (10 to 90 %), every code input from a kit INVx1,
   8 fF on each phase, CKL, EARLY, EARLY_N and DET0..DET3 into kit BUFx2 inputs. Every band 0..15
   is read: one deck a group of four bands (0-3, 4-7, 8-11, 12-15) in which the band code steps
   through its bands in time, 6 ns of bias start-up with the first band, then for each band a
   settle of 3 ns from its change and a read of 8 ns (4 CKL cycles, 32 input cycles). The search's
   own trial is 3 CKL cycles of settle and 8 of count (22 ns): the read is shorter because at a
   held VCTRL a band's EARLY sequence is steady, which the 32 decisions of each read show (every
   read of every deck here: all 32 alike); the testbench reads each band's 4 CKL samples twice in
   its 8-cycle window. VCTRL sat 3.3 mV (tt) and 3.6 mV (ff) below VMID in every read.
2. *The shipped search*: rtl/kniq_pkg.sv and rtl/kniq_bandsearch.sv as they are, in Icarus, one
   CKL cycle a clock, early_i and early_n_i each cycle from the CKL samples of the band on band_o
   (a table file, one row a band and sample, one bit a logic input, so that a third per-band
   input is one more column). A band whose read has fewer than 4 CKL edges stops the testbench's
   clock when the search shows it (a stall); a second run keeps the clock and holds the inputs
   in those bands (the "clocked" search).
3. *The loop*: bench loop's deck and image (run_loop: short schedule, SkipSearch = 1, StartBand
   the search's band, or the clocked search's where it stalls; the pump code the logic's table
   entry), the same duty, no phase step, 40 ns. Over the last 20 input cycles the line's delay
   error against half a period, the mean of the rising PFD's error (FB rising - REF rising) and
   the falling PFD's (FB_N rising - REF_N rising), whose largest |.| is loop_error_dNN_ps. A loop
   that the logic never releases (REF still, no CKL) or whose FB or FB_N lacks an edge prints
   1000 ps, which misses the rows; so does a search that stalls (PRESET is never released).

The trials' largest time step is 3 ps at tt (1.5 ps at ff): at tt 4 ps stopped with "Timestep too
small" at the input's first edges. The decisions are edge counts and sampled levels, not charge
figures. Check at tt, 40 %: bands 4 and 8, each alone in a deck (the same start-up and read as
the first band of its group), at 2 ps against 3 ps in the group decks: the same counts, EARLY and
EARLY_N samples, and REF's high time 96.74 against 96.69 ps (band 4) and 45.46 against 45.55 ps
(band 8). 2 ps itself stopped at 15.6 ns (an input falling edge's breakpoint) in every longer
deck tried, at tt and ff, and at ff 3 ps stopped at the input's first edges: ff starts at 1.5 ps,
and the retries go to 1.5 and 1 ps. One tt deck (60 %, bands 0-3) stopped at 3 ps and ran at
1.5 ps.

The history of a trial: the trial decks read each band after the band before it in its group, and
the first band of a group from power-up, where the search reaches a band from another. A deck of
the search's own path at tt, 40 % (bands 1, 3, 7, 15 in that order, `python3 benches/bsearch.py
--trial 0.4 1,3,7,15`, 3 ps) read the same as the group decks in bands 1, 3 and 7 (the same counts,
samples and high times to 0.1 ps) and in band 15 REF and CKL stood still with EARLY held at 1 and
EARLY_N at 0 (the decisions of band 7): the stall at band 15 is on the search's path, and the
clocked search's hold is what the flip-flops do. In bands that a deck starts from power-up with
REF never running (tt 12-15; the ss deck of bands 8-11) the held levels are power-up states, not
decisions; the testbench's hold never reads them (it keeps the cycle before's inputs).

## Runs

`KNIQ_JOBS=3 signoff sim signoff/kniq.toml bsearch --corner ff_0.735V_0C --out
build/signoff/bs-ff` and the same at tt_0.70V_25C (`--out build/signoff/bs-tt2`), beside one another
and beside other sessions' runs on the 8 cores (load average 5 to 8). tt ran the bench of this
note's commit. ff ran it before two changes that its run never reached: the loop's check for a
run that the logic never releases (never_released; both ff loops were released) and the retry
steps (ff starts at 1.5 ps and needed none). A first tt run on that earlier tree stopped with an
error where the loop in band 9 was never released; it is the reason for the check.

| figure | tt_0.70V_25C | ff_0.735V_0C |
|---|---|---|
| band_d40 / stalled_d40 | 15 / 1 | 10 / 0 |
| band_d60 / stalled_d60 | 15 / 1 | 10 / 0 |
| band_clocked_d40 / _d60 | 9 / 9 | 10 / 10 |
| dead_bands_d40 / _d60 | 10 / 10 | 5 / 5 |
| no_clock_bands_d40 / _d60 | 7 / 7 | 0 / 0 |
| loop_error_d40_ps, loop_wander_d40_ps | 1000, 1000 (released_d40 = 0) | 13.2258, 0.0122 |
| loop_error_d60_ps, loop_wander_d60_ps | 1000, 1000 (released_d60 = 0) | 13.2256, 0.0125 |
| vctrl_end_d40_v / _d60_v (window) | 0.32144 / 0.32144, held (0.123 to 0.517) | 0.61779 / 0.61895 (0.121 to 0.553) |
| lock_error_ps (row max 10) | 1000: missed | 13.2258: missed |
| lock_wander_ps (row max 2) | 1000: missed | 0.0125: met |
| cpu_s (ngspice and Icarus), wall | 7538 s, 62.0 min | 10635 s, 72.0 min |

ss_0.665V_100C was started with one job on that earlier tree and stopped for want of time after
two trial decks at 40 % (bands 0-3 and 8-11; the readings are in the per-band table below): no
search and no loop at ss, and the ss rows are not judged here.

**Cost in CI.** The rows put bench bsearch into `signoff run` at every corner: 7538 s (tt) and
10635 s (ff) of ngspice CPU in these runs, which with three jobs took 62 and 72 minutes of wall.
In the spec phase, where the pool starts a second run only on an idle core, the bench can run
near one deck at a time, some 2 to 3 hours at ff, past its limit of 120 minutes (signoff/pending,
bsearch-ci-time).

## Per-band readings (VCTRL held at VMID, 4 GHz)

"pass": FB and FB_N each rise once for every REF rise of the read (32); "T2P/PH90/PH270": their
rising edges in the read (32: toggling, 0: still); "high": REF's mean high time (ps; "-" REF still);
"E/EN": EARLY / EARLY_N at CKL (every sample alike; held levels where CKL is still); "CKL": CKL's
rising edges in the 8 ns read. D at VMID: the model's parameter files (tests/cases/params_CORNER.json,
BlockParams.delay_s at vmid_v), in ps.

tt_0.70V_25C, 40 % input (all 16 bands):

| band | D at VMID | pass | FB | FB_N | T2P | PH90 | PH270 | REF | high | CKL | E | EN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 74 | 1 | 32 | 32 | 32 | 32 | 33 | 32 | 99.9 | 4 | 1 | 1 |
| 1 | 90 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.8 | 4 | 1 | 1 |
| 2 | 106 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.6 | 4 | 1 | 0 |
| 3 | 126 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.2 | 4 | 1 | 0 |
| 4 | 148 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 96.7 | 4 | 1 | 0 |
| 5 | 170 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 93.4 | 4 | 1 | 0 |
| 6 | 192 | 0 | 0 | 0 | 32 | 0 | 32 | 32 | 85.9 | 4 | 1 | 0 |
| 7 | 213 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 76.7 | 4 | 1 | 0 |
| 8 | 241 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 45.5 | 4 | 1 | 0 |
| 9 | 262 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 1 | 0 |
| 10 | 283 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 1 | 0 |
| 11 | 304 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 1 | 0 |
| 12 | 324 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 1 |
| 13 | 345 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 1 |
| 14 | 366 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 1 |
| 15 | 386 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 1 |

tt_0.70V_25C, 60 % input (all 16 bands):

| band | D at VMID | pass | FB | FB_N | T2P | PH90 | PH270 | REF | high | CKL | E | EN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 74 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.2 | 4 | 1 | 1 |
| 1 | 90 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.3 | 4 | 1 | 1 |
| 2 | 106 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.8 | 4 | 0 | 1 |
| 3 | 126 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 151.5 | 4 | 0 | 1 |
| 4 | 148 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 153.8 | 4 | 0 | 1 |
| 5 | 170 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 157.2 | 4 | 0 | 1 |
| 6 | 192 | 0 | 0 | 0 | 32 | 32 | 0 | 32 | 164.3 | 4 | 0 | 1 |
| 7 | 213 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 172.9 | 4 | 0 | 1 |
| 8 | 241 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 206.7 | 4 | 0 | 1 |
| 9 | 262 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 1 |
| 10 | 283 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 1 |
| 11 | 304 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 1 |
| 12 | 324 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 |
| 13 | 345 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 |
| 14 | 366 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 |
| 15 | 386 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 0 | 0 |

ff_0.735V_0C, 40 % input (all 16 bands):

| band | D at VMID | pass | FB | FB_N | T2P | PH90 | PH270 | REF | high | CKL | E | EN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 56 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 100.0 | 4 | 1 | 1 |
| 1 | 67 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.9 | 4 | 1 | 1 |
| 2 | 78 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.7 | 4 | 1 | 1 |
| 3 | 89 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.7 | 4 | 1 | 1 |
| 4 | 102 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.7 | 4 | 1 | 0 |
| 5 | 114 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.6 | 4 | 1 | 0 |
| 6 | 126 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.3 | 4 | 1 | 0 |
| 7 | 138 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 98.6 | 4 | 1 | 0 |
| 8 | 151 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 96.9 | 4 | 1 | 0 |
| 9 | 165 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 95.3 | 4 | 0 | 0 |
| 10 | 178 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 92.6 | 4 | 1 | 0 |
| 11 | 192 | 0 | 0 | 0 | 32 | 32 | 32 | 32 | 89.0 | 4 | 1 | 0 |
| 12 | 205 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 83.3 | 4 | 1 | 0 |
| 13 | 218 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 76.6 | 4 | 1 | 0 |
| 14 | 232 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 63.1 | 4 | 1 | 0 |
| 15 | 245 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 46.8 | 4 | 1 | 0 |

ff_0.735V_0C, 60 % input (all 16 bands):

| band | D at VMID | pass | FB | FB_N | T2P | PH90 | PH270 | REF | high | CKL | E | EN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 56 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 149.9 | 4 | 1 | 1 |
| 1 | 67 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.2 | 4 | 1 | 1 |
| 2 | 78 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.3 | 4 | 1 | 1 |
| 3 | 89 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.4 | 4 | 1 | 1 |
| 4 | 102 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.6 | 4 | 0 | 1 |
| 5 | 114 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 150.8 | 4 | 0 | 1 |
| 6 | 126 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 151.3 | 4 | 0 | 1 |
| 7 | 138 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 152.0 | 4 | 0 | 1 |
| 8 | 151 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 153.8 | 4 | 0 | 1 |
| 9 | 165 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 155.4 | 4 | 0 | 0 |
| 10 | 178 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 158.0 | 4 | 0 | 1 |
| 11 | 192 | 0 | 0 | 0 | 32 | 32 | 32 | 32 | 161.4 | 4 | 0 | 1 |
| 12 | 205 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 166.6 | 4 | 0 | 1 |
| 13 | 218 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 172.8 | 4 | 0 | 1 |
| 14 | 232 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 186.3 | 4 | 0 | 1 |
| 15 | 245 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 203.5 | 4 | 0 | 1 |

ss_0.665V_100C, 40 % input (bands 0 1 2 3 8 9 10 11 only):

| band | D at VMID | pass | FB | FB_N | T2P | PH90 | PH270 | REF | high | CKL | E | EN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 101 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 100.1 | 4 | 1 | 0 |
| 1 | 119 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 99.6 | 4 | 1 | 0 |
| 2 | 138 | 1 | 32 | 32 | 32 | 32 | 32 | 32 | 96.2 | 4 | 1 | 0 |
| 3 | 177 | 0 | 0 | 0 | 32 | 32 | 32 | 32 | 89.3 | 4 | 1 | 0 |
| 8 | 341 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 1 | 1 |
| 9 | 373 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 1 | 1 |
| 10 | 406 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 0 | 1 | 1 |
| 11 | 438 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | - | 1 | 1 | 1 |

## Fix

Three parts, each against one piece of the cause.

1. **The line's activity, FBACT (kniq_ana).** FB, through its dummy inverter pair (a full-swing
   copy that nothing else loads), divided by 16 in a ripple of four kit toggle flip-flops: it
   changes once a CKL cycle while the line passes the input (eight FB edges) and stands still
   while it passes nothing. ref, ref_n and fb_n carry the same inverter pair and a dummy flip-flop,
   so the four loop-side taps keep equal loads. A scratch deck of kniq_ana at VMID (tt, 4 GHz):
   FBACT changed once a CKL cycle in band 2 at 50 % and band 3 at 40 %, and stood still in band 7
   at 40 %, where FB passed no clock and EARLY read 1 every cycle.
2. **The search reads it (kniq_bandsearch).** kniq_ctrl takes FBACT through two synchroniser
   flip-flops, like EARLY. A trial counts the window's cycles in which it differs from its value
   a cycle before (the first window cycle against the last settle cycle: eight comparisons) and is
   early only if EARLY's majority is early and that count is above half the window (5 of 8). A
   still trial reads late in both passes: at VMID a still line is a line too slow for the input.
   The rest of the search is as it was. A still line always reads as one between the two balances
   (one PFD early, the other late), which a live line there reads too, so EARLY and EARLY_N alone
   could not tell them apart.
3. **The logic's clock from the receiver (kniq_line, kniq_ana).** kniq_line gives CKD, the
   receiver's output through a kit INVx1 ahead of every banded cell, and the divider runs on it
   (before, on REF, the tap of t0 after cells s and 0). At tt REF stood still from band 9, and a
   trial there would have stopped CKL and held the logic, PRESET high, for good; the bracket's
   trial at band 15 would reach it whenever band 7 passes the clock. CKL now runs from the input's
   first edges, so bench loop's short image waits three CKL cycles before PRESET's release, not
   one.

The model's plant has the rule that the line passes the input while D(band, VCTRL) is at most a
pass ratio times min(d, 1 - d) T; the ratio a corner is the middle of the bracket of the per-band
tables above (tt 1.81, ss 1.57, ff 1.85; model/kniq/plant.py). While the line is still, FB and
FB_N rest at the input's wider half, each PFD's open UP charges the loop, and FBACT holds. With the
smallest ratio a still band lies beyond both balances for inputs of 39 to 61 %, so the search
ends at each pass's own balance there.

The mirror of the logic on the plant with still bands, 615 cases (three corners, 2 to 4 GHz in
50 MHz steps, 40 to 60 %, tests/test_logic.py): every band the mean of the two balance bands that
a line passing every band gives, within one of the band nearest half a period, and all lock inside
the pump's window; the same search blind to the still line (FBACT forced live) ends elsewhere in
280 of them, 133 with no lock in the window (on the provisional ratio 1.7 at every corner). Bench
logic (`signoff sim signoff/kniq.toml logic`, after the ratios above): 482 checks, 0 failures, 20
listed misses; its new cases (4 GHz, 40 and 60 %, each corner) end in a band within one of the
band nearest half a period, the loop locked inside the pump's window with the line within 3 ps
of half a period (the checks' bounds);
an input that no band passes ends both passes beyond the fast end, band 0 with STATUS.edge, the
loop rails at the window's top, the trim saturates and after its retry the sequencer parks
(cal_fail, 1.68 us at 4 GHz).

## Runs after the fix

Bench bsearch on the mended design (`KNIQ_JOBS=3 signoff sim signoff/kniq.toml bsearch --corner C
--out build/signoff/bs-C`, the three corners side by side beside other runs; transistors, the
shipped RTL in Icarus). The bench now reads FBACT as the logic does and measures only the bands
the search can visit, in rounds: the bracket bands 1, 3, 7 and 15, then the refine bands that the
bracket's readings leave reachable (the shipped search decides; a band it shows with no reading
would be measured in a round of its own, none was), each band read for 2 CKL cycles after a 2 ns
settle (tt, 40 %, bands 3, 5, 6 and 7 read alike at the earlier 3 ns and 4 cycles), the input as
PWL, the loop to 30 ns at a 1.5 ps step:

| corner | search path, 40 % (pass 0, pass 1) | band | still bands | lock error 40 / 60 % | wander 40 / 60 % | CPU, wall |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 1 3 7 5 6 5, 1 3 2 1 | 3 | 6, 7, 15 | 2.530 / 2.530 ps | 0.005 / 0.005 ps | 3713 s, 37 min |
| ss_0.665V_100C | 1 3 2 2, 1 0 | 1 | 3, 7, 15 | 0.525 / 0.521 ps | 0.049 / 0.051 ps | 3656 s, 37 min |
| ff_0.735V_0C | 1 3 7 15 11 9 8 8, 1 3 7 5 4 3 | 6 | 11 to 15 | 2.214 / 2.204 ps | 0.060 / 0.083 ps | 7267 s, 54 min |

At 60 % the two passes swap and the band is the same. CKL ran in every band measured, also where
REF stood still (tt band 15, ss bands 7 and 15). Every loop was released and VCTRL ended inside
the pump's window. Bands 3 (tt), 1 (ss) and 6 (ff) are the bands whose delay at VMID lies
nearest half a period (126, 119 and 126 ps). Rows band_search_duty_lock and band_search_duty_wander
are met at every corner. At ff band 9 reads both PFDs late while 8 and 10 read the rising PFD
early, which ends pass 0 at band 8 rather than 10; at tt EARLY reads early in every live band, so
pass 0 ends at the last live band (5), set by the activity test and not by EARLY's balance.

Bench loop, which now runs on the logic clocked from the receiver, rested 0.48 ps from its static
error after the 40 ps step at tt at its 2 ps step (model_error_pct 33.9 %; 33.4 % with the release
two CKL cycles earlier, 33.6 % without the dummy flip-flops) and 0.06 ps at 1.5 ps (5.1 %): the
solver's second resting state of design note "Bench loop: the largest time step by corner, and
one resting state after the step", so tt runs at 1.5 ps as ff does. At ss (2 ps) 9.7 %, at ff
8.1 % (`signoff sim signoff/kniq.toml loop --corner C`, on copies of the tree of c089fdd).

The random-jitter estimate's decks hold every signal net of the line at its transient value at
each bias point. Held too, the CKD inverter's output and its dummy pair's nets made the .noise
operating point at ss's first bias point fail (bench model at ss_0.665V_100C: source stepping,
then the transient op, failed); left to their inverters (model/kniq/noise.py, NOT_HELD_NET), the
same deck converged at every point. No phase passes through them.

Bench djit's copy of kniq_ana, which keeps every block but the PFDs, the divider, the detector
slices and the comparators and starts from an operating point, had none once the activity
divider's toggle flip-flops (D = QN) stood in it (tt: gmin and source stepping and the transient
op failed in its search deck); the copy now leaves the kit flip-flops out as it leaves the
divider out.

The bench's cost stays above what CI was aimed at (signoff/pending, bsearch-ci-time): at ff the
trials take 5429 s of its 7267 s, 14 bands at a 1.5 ps step (3 ps and 2 ps stop with "Timestep
too small").
