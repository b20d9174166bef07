# KNIQ verification: how each row of the specification is measured

For the current design only: which bench makes each row's figure, what its deck holds, its
stimulus, what it measures and how, its error budget where it has one, how it fails and what it
costs. What a figure means is set by the specification's figure definitions; the product's figures
are in the datasheet. Figures here belong to a procedure (a tolerance, a window, a budget's item, a
cost), each with the run that made it.

**Sources of a figure.** T: transistors (ngspice, ASAP7 BSIM-CMG models, schematics with estimated
wire loads). M: the phase-domain model (model/kniq), its parameters from transistor block runs of
the same bench at the same corner. E: an estimate (a calculation, or transistor sensitivities and
`.noise` combined by the model). STA: the stock OpenROAD flow's static timing of the routed logic
with the kit's Liberty.

**Corners** (signoff/kniq.limits.toml). Ideal R and C scale with the corner; every local net carries
c_wire = 0.15 fF times the wire factor of `signoff/wire_$wire.inc`.

| Corner | Process | VDD | Temperature | r_scale, c_scale |
|---|---|---|---|---|
| tt_0.70V_25C | tt | 0.70 V | 25 C | 1.0 |
| ss_0.665V_100C | ss | 0.665 V | 100 C | 1.2 |
| ff_0.735V_0C | ff | 0.735 V | 0 C | 0.8 |

**What CI runs.** `make test` (unit tests of the measurement code, the model and the logic, the
cocotb bench of kniq_trim among them), then `signoff run signoff/kniq.toml`. Its spec phase runs the
benches that a row reads at the row's corners: line (each corner at 0 and at 100 C), model, djit,
loop and bsearch (three corners each), logic and flow (once, `no_corners`). Every simulation runs with
abstol 10 pA (design note "Benches: Newton's current tolerance and the run time"). A bench prints
`name = number` lines in the row's unit; one that exits non-zero, prints no figure for a row, or
passes its wall-time limit (`minutes`) fails the row. The faults' phase reruns each planted fault's
row on a patched copy (section 13). Only SIGNOFF PASS signs off; SIGNOFF OPEN means every failed
item stands in the open-items list `signoff/pending`, which CI prints.

**What CI does not run.** benches/sweeps.toml: quad and duty (the quadrature and duty rows; `make
quad`, `make duty`), det_pp, act, charge and stall, as [[bench]] entries that scripts/deck.tcl reads
after signoff/kniq.toml, so that `make sim BENCH=... CORNER=...` gives them the sign-off's
variables. The entries of signoff/kniq.toml that no row reads (pfd, pump, div, buf, cosim_ctrl,
line_mismatch, noise) run with `make benches`; the line's spacing run with `make line-skew`; doubled
wire loads with `make wire2x`, not re-run on this design.

**CPU.** A CI figure here is from the clean-clone CI run of commit b7dc21c (each command bench's
`bench_cpu_s`, in minutes; wall minutes beside it), whose benches and circuits are today's.

## 1. Range and band overlap (range_low, range_high, band_overlap; bench line, T)

benches/line.py (CI, each corner at 0 and 100 C) writes plain decks and does every search in Python:

1. **Pump window.** Six kniq_cp on their own kniq_bias (ICP 8, 0, 15, each once sourcing with UP
   high and once sinking with DN high), one `.dc` sweep of VCTRL from 0 to VDD in 5 mV steps. A
   code's window is the unbroken range about VMID where |Iup - Idn| / max <= 10 %; the window is the
   narrowest of the three.
2. **Range.** Every band code at both window ends: one input pulse through the line from an
   operating point with the input low; delay t0p to t4p at vdd/2, rising and falling averaged; f =
   1 / (2 delay). Each tap's phase side carries kniq_buf and 8 fF, its loop side a kit INVx1.
   Largest step 4 ps; after "time step too small", 3 then 1 ps. f_low_ghz and f_high_ghz are the
   lowest and highest f over all bands; overlap_min_pct the
   least over the 15 adjacent pairs of (f_high(b+1) - f_low(b)) / min(span(b), span(b+1)) x 100,
   negative for a gap; harmonic_margin_ratio beside them.
3. **Lock points.** The bands that hold 125 and 250 ps inside the window (centre nearest), the lock
   voltage (within 0.2 ps of half a period, secant) and the gain from +-10 mV; at 4 GHz on the
   running line (a continuous input, the mean over 4 cycles after 2), at 2 GHz from one pulse.

Fails: an ngspice error, an unmeasurable waveform, a band not faster at the window's top, no band
that locks 4 or 2 GHz inside the window. CPU in CI: 2.2 to 4.0 minutes a corner and temperature.

## 2. Quadrature and duty after trim (quadrature_trimmed, its stretch, quadrature_pretrim, duty_trimmed; benches quad and duty, T)

Neither bench runs in CI (open items quad-ci, duty-ci): a job costs 12 to 20 core-minutes (design
note "Benches quad and duty: a lock deck and a phase deck a code point"), bench quad's 20 seeds at
three corners some 19 core-hours; the short CI run of bench quad that the figure definitions ask
does not exist. Both were last run on the earlier three-loop trim; neither has run on the four-loop
trim that rtl/kniq_trim.sv and its mirror TrimPP (model/kniq/logic.py) implement.

**Bench quad** (benches/quad.py): 20 fixed seeds at a 50 % input (`--seeds N`, `--seed-list`,
KNIQ_QUAD_SEEDS; fewer than 4 refused). Every device of the deck, kit cells' too, takes a delvtrand
from a normal distribution of sigma 20 mV / sqrt(nfin), drawn from the seed and the device's path
(kniq.mismatch.Unique), the same in every deck of a job; each session prints two devices' offsets
back and the job checks them (1 uV). Figures: for each rising spacing abs(mean) + 3 sigma over the
seeds (sample deviation), the worst of four: qerr_pretrim_ps (middle codes) and qerr_trim_ps, with
quad_seeds. Two seeds with the same draws fail the bench.

**Bench duty** (benches/duty.py): no mismatch, inputs of 40, 45, 50, 55 and 60 %; one lock deck a
corner, then a job an input, three at once. duty_pct is printed 20 times (each phase's high time
over its period at 8 fF, a phase and an input), each judged against 49 to 51 %.

**A job** (benches/ppbench.py). Both decks' tops are derived from cells/kniq_ana.sp's text, no cell
changed: 4 GHz through 50 ohm with 15 ps edges, 8 fF a phase, every code and control input from a
DC source through a kit INVx1.

1. **Lock deck** (largest step 1 ps: at 2 ps the charge lay some 80 nA off its line, at 1 ps within
   4 nA: design note "Closed loop: the loop's own charge curve at a held VCTRL"). The loop side
   alone (both PFDs and pumps, the bias, the PFDs' clear, the loop-side taps' loads), VCTRL held
   at the corner's start (band 2 / 1 / 4, ICP 3, 0.2528 / 0.2758 / 0.2526 V at tt / ss / ff);
   ref, fb, ref_n, fb_n from pulses through a kit INVx1 and a kniq_tap each, fb and fb_n half a
   period late for 8 cycles, then 2 ps later. The pumps' mean current over the 2
   cycles before each switch against the PFDs' measured errors gives the charge line (slope within a
   factor of 4 of 0.3 uA a ps); its zero e0 is where the loop rests. Where e0 lies far outside the
   two points, up to two more decks add points near it; then the job fails.
2. **Pre-trim point.** A phase deck (kniq_ana less pumps, loop capacitor, divider and comparators;
   largest step 2 ps; VCTRL held; each slice's integrating nodes joined by a 0 V source that carries
   its mean differential current, its outputs by another) at duty 256 and shift 64. After 8 cycles,
   the line's error at both PFDs over 2 cycles; VCTRL steps (first on -258 ps/V, then secants, 3
   cycles of settling) until the error is within 0.2 ps of e0: the loop's own lock for the job,
   static error included. VCTRL stays inside the corner's pump window (committed parameter file);
   where the line at a bound still wants more, the band steps as the band search would; at most 10
   windows. The last 8 cycles (SEL 0, 1, 2, 3, two cycles each) give the four rising spacing errors
   and the duties at the buffers' outputs, and each slice's current in each SEL state.
3. **Plant and trim.** BenchPlant: each phase's high time and rising edge at the last point, the
   duty DAC's moves (bench act's ends, refitted a phase through the measured points), the shift
   DAC's from bench act's sampled table, each slice's trips from its currents (the secant gain only
   where both currents lie within 12 ps of the trip on the nominal gain: 0.91 uA duty, 1.51 uA
   spacing; else the nominal gain, printed). TrimPP runs until it settles (512 slots at most); its
   frozen codes (end A) are the next point; where it settles on neither the measured nor the
   refitted tables, the next point is where it stopped, unless those codes repeat a measured point.
4. **Later points**: a phase deck at those codes and the lock's VCTRL, 8 cycles, one window, the
   plant rebuilt, TrimPP again, until the measured point lies within one code of end A in every DAC
   or end A's predicted point moves no high time or spacing by more than 0.15 ps; at most four
   points after the pre-trim one.
5. **Trimmed figure**: end A (measured) and end B, the dither's other end one round of decisions
   later (predicted from end A by the DACs' tables); for each phase the end with the larger error.

A job that does not converge, or stops on a repeated point, gives no trimmed figure: the bench
prints what it measured (`failed job ...`) and its summary as text (`partial, not a result ...`),
and exits non-zero. These rules have run in unit tests only (open item quad-duty-converge).

**Against the figure definitions.** End B is predicted, not simulated (open item
trim-end-b-predicted). The comparators are not in the phase deck: TrimPP makes every decision from
the held slices' currents (open item trim-decisions-in-python), so neither the comparators' offsets
(the chopped mean cancels them to 0.0064 ps a mV or less) nor the RTL's dead band is in them. The
lock zero is taken at the corner's start VCTRL, not where a job locks (quad-lock-vctrl); the
slices' linear range rests on one tt measurement (quad-linear-range).

**Costs**: a lock deck some 85 s, a phase deck some 200 s of CPU (ppbench's figures). Bench duty in
the CI run of commit 6d1f302 (three-loop trim): 4497 / 4640 / 5367 s at tt / ss / ff; bench quad,
seeds 1 to 8 at tt on tree 2a94556: 8020 s, eight at once.

### Trim error budget

What the trimmed quadrature (abs(mean) + 3 sigma <= 2 ps a spacing) and duty (within 2.5 ps of half
the 250 ps period) can spend, for the trim as built: four kniq_qdet_pp slices (phase-load dummies of
commit 0270c22), a duty loop a phase and four spacing loops with rounded means and the ring's
closure spread over the four (commit 5ffb9e4), on kniq_ddac (commit 8f33fe1) and kniq_sdac (commit
ebbb4e3). No trimmed transistor figure of this trim exists; the budget is built from block runs and
the model (design notes "Trim error budget by corner: the detector at ss and ff, the three loops'
quantisation and the duty sigma's owner" and "Per-phase trim: a fourth spacing loop and rounded
means").

Items are means and sigmas over seeds or plants, or bounds. Independent draws combine as abs(sum of
means) + 3 sqrt(sum of squared sigmas); bounds add linearly. With the spread closure each spacing
carries its slice's XOR residual less the four slices' mean and half its two phases' duty-trip
difference: sigma sqrt(3/4 sigma_x^2 + sigma_d^2 / 2).

Quadrature, ps (mean / sigma: abs(mean) + 3 sigma):

| Item | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | Source |
|---|---|---|---|---|
| Slice's chopped XOR trip, mismatch (sigma_x) | -0.07 / 0.21 | +0.07 / 0.24 | +0.04 / 0.13 | T: bench det_pp `--part mismatch --settle 12`; tt 7 seeds on the cell with the dummies (commit 07665a3); ss 5, ff 3 seeds on the cell of commit 3bc8e54 |
| Slice's chopped duty trip (sigma_d) | -0.19 / 0.63 | +0.29 / 0.67 | -0.37 / 0.54 | T: the same runs |
| Detector at rest, a spacing, by the rule | 0.00 / 0.48 | 0.00 / 0.52 | 0.00 / 0.40 | E |
| Detector at rest, spacings 0 to 2, measured a seed at a time (three loops) | 1.81 to 2.11 (pooled 1.81) | pooled 1.99 | pooled 1.62 | T: the same runs |
| Loops' quantisation, spacings 0 to 2 | 0.51 to 0.64 | 0.57 to 0.72 | 0.48 to 0.61 | M: `scripts/trim_residual.py --seeds 200` at the earlier DACs' LSBs (duty / shift 0.175 / 0.360, 0.250 / 0.412, 0.170 / 0.344 ps), commit 5ffb9e4; not rerun at the present DACs' (0.162 / 0.331, 0.212 / 0.397, 0.168 / 0.267 ps) |
| Loops' quantisation, fourth spacing | 0.00 / 0.19: 0.57 | +0.01 / 0.20: 0.60 | +0.01 / 0.18: 0.56 | M: the same |
| DACs' one-code steps (the model takes the mean LSB; a larger step at a frozen code widens that loop's residual) | kniq_sdac 0.249 to 0.589, kniq_ddac 0.028 to 0.776 | 0.224 to 1.105; 0.080 to 0.729 | 0.131 to 0.376; 0.018 to 1.623 | T: bench act on the netlists of 97d63b6, 22 sampled shift codes; not in the sums |
| Comparator offset: vos (1/g_a + 1/g_b) / 2 | 0.016 sigma (6.52 mV, 10 seeds x 4) | 0.03 (8.32 mV, 2 x 4) | 0.02 (7.74 mV, 2 x 4) | T: det_pp `--part cmp`; negligible |
| Comparator noise, a decision | 0.07 (0.62 mV rms) | 0.09 | 0.06 | E: det_pp `--part cmpnoise`; not in the sums |
| Phase loads by SEL | under 0.001 | under 0.001 | under 0.001 | T: det_pp `--part loads`, commit 0270c22 |
| Line's static error | trimmed by the spacing loops like any spacing error; spends kniq_sdac's range | | | E |
| Loop's second resting state | bound 0.70 on spacings 1 and 2 (CI run of f280fa4, bench loop at a 4 ps step) | 0 | 0 | T; at today's 2 ps step the loop returns to its static error (design note "Bench loop: the largest time step by corner, and one resting state after the step"); not refilled |
| Supply ripple on the ladders (10 mV pp, 200 MHz) | about 9 % pp of a DAC's move | about 8 % | about 9 % | E, quasi-static; not in the row (clean supply) |
| **Fourth spacing, the sum** | 0.00 / 0.52: **1.55** | 0.00 / 0.55: **1.66** | 0.00 / 0.44: **1.31** | E and M |
| The same with the slices' trips drawn in the model | fourth 1.64; spacings 0 to 2 1.47 to 1.61 | 1.62; 1.61 to 1.82 | 1.35; 1.31 to 1.45 | M: commit 5ffb9e4 |
| **Spacings 0 to 2, the measured detector item with the three loops' quantisation** | up to **2.12** (2.82 with the second state) | **2.16** | 1.75 | T and M |

Duty, each phase's high time less T/2, ps (2.5 allowed):

| Item | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | Source |
|---|---|---|---|---|
| Slice's chopped duty trip, pooled | -0.19 / 0.63: 2.06 (28 samples) | +0.29 / 0.67: 2.30 (20) | -0.37 / 0.54: 1.98 (12) | T: det_pp, the runs above |
| the same, each phase over its seeds | 1.40 to 2.89 (PH90) | 1.09 to 3.23 (PH0) | 1.17 to 2.05 | T; 3 or 5 seeds give no per-phase sigma worth the name |
| of which systematic (no mismatch) | -0.01 to -0.00 | +0.06 to +0.07 | -0.46 to -0.44 | T: det_pp `--part nominal --base-only --settle 12`, commits 0270c22, 07665a3 |
| Duty loop's quantisation, 50 % input; 40 and 60 % | 0.00 / 0.07; 0.14 | +0.01 / 0.10; 0.19 | 0.00 / 0.07; 0.14 | M: trim_residual.py (`--duty-lsb` 0.35 / 0.50 / 0.34 at 40 and 60 %) |
| Comparator offset; noise (a decision) | 0.025 sigma; 0.12 | 0.05; 0.16 | 0.04; 0.11 | T; E, not in the sums |
| Phase loads by SEL, at rest in SEL 1 | at most 0.0065 | 0.011 | 0.009 | T: det_pp `--part loads` |
| kniq_ddac's range (about +45 / -25 asked at 40 / 60 %) | +42.50 / -40.04 (short of +45) | +57.94 / -50.62 | +35.71 / -50.30 (short of +45) | T: bench act on the netlists of 97d63b6, 4 GHz (signoff/pending, dac-duty-range-4ghz) |
| kniq_sdac's own change of high time (span over its codes) | 3.9 | 9.4 | 5.3 | T: bench act on the netlists of 97d63b6; the duty loops take it back from kniq_ddac's range |
| Supply ripple on kniq_ddac's ladder | about 9 % pp of its move (2.3 pp at code 448) | about 8 % | about 9 % | E; not in the row |
| **Sum, pooled** (50 %; 40 / 60 %) | 2.08; 2.11 | **2.33; 2.39** | 2.00; 2.04 | T and M |
| **Worst phase** | **2.93** (PH90, 7 seeds) | **3.26** (PH0, 5 seeds) | 2.07 | T and M |

By this budget the fourth spacing meets 2 ps at every corner, spacings 0 to 2 miss at tt and ss on
the measured detector item, and the worst phase's duty misses at tt and ss. The ss and ff detector
items rest on 5 and 3 seeds of the cell before the dummies (sigmas good to about 15 and 20 %). Not
run: det_pp's mismatch on the cell with the dummies at ss and ff, 20 seeds at any corner, mismatch in
the DACs' transient, doubled wire loads, 2 GHz.

## 3. Bandwidth (bandwidth_2ghz, bandwidth_4ghz; bench model, M)

benches/model.py (CI, every corner) makes its own block runs (T; up to KNIQ_JOBS ngspice at once,
default 3) and reads no other bench's results:

- **pump**: kniq_cp on kniq_bias, codes 0, 8, 15, sourcing and sinking, one `.dc` sweep: VMID, the
  window, I_step (least-squares slope over the codes at VMID).
- **line**: kniq_line on kniq_bias from a held VCTRL, the link clock through 50 ohm with 15 ps edges,
  loop taps loaded by kit inverters, phase taps by kniq_buf and 8 fF; delay REF to FB_N, both edges:
  at VMID in each band that the band search's mirror (model/kniq/logic.py) tries at 4 and 2 GHz; in
  the band it picks, pairs at +-10 mV moved until their centre lies within 5 mV of the lock (Kdl).
- **lcap**: charge over a 10 mV step centred on each lock voltage and on a grid.
- **pfd**: one kniq_pfd into a kniq_cp at 4 GHz, FB offset -10, -5, 0, +5, +10 ps cycle by cycle:
  Kpfd and offset.
- **bias**: kniq_bias with the line as its load after a 10 mV VCTRL step: VBN's and VBP's normalised
  mean as a dead time and a lag, from its half and nine-tenths points.

The model (model/kniq/dll.py): two comparisons a cycle, each moving VCTRL by Icp (Kpfd e + offset) /
C, gain a = Kpfd Icp |Kdl| / C a comparison; a correction reaches the line after the reset pulse and
the bias path's dead time, then follows its lag, each edge seeing the share that reaches the cells
during its flight. bw_2ghz_mhz and bw_4ghz_mhz are the -3 dB frequencies of H = 1 / (1 + G), from a
disturbance of the line delay to the line delay (the lowest f where |H| rises to 1 / sqrt(2)), in
the band the band search picks, at the code of rtl/kniq_icp_table.svh (RATE 3 at 4 GHz, RATE 0 at 2
GHz). An unstable loop fails the bench. The line's measured flight share (section 9) is bench
loop's only; the bandwidth with it was not computed. CPU in CI: 11.6 / 12.4 / 12.4 minutes at tt /
ss / ff, sections 5 and 6 included.

## 4. Deterministic jitter (deterministic_jitter; bench djit, T)

benches/djit.py with benches/djit.sp (CI, every corner; TIE in model/kniq/tie.py). The deck holds a
copy of kniq_ana without the PFDs, the divider, the detector slices and the comparators (the phases
do not pass through them): line, bias, pump and loop capacitor, buffers with both trim DACs at their
middle codes, 8 fF a phase. The pump's UP and DN come from kit inverters tied idle and its preset
level from a bench pin, so once PRESET falls the loop capacitor alone holds VCTRL and ripple coupled
onto it counts. Clean 4 GHz input (15 ps edges, 50 ohm, the bench's own supply); largest step 1.25
ps, trap, KLU.

1. **Lock search** (clean supply, PRESET held) in the corner's band (2 / 1 / 5, the largest band
   still early at VMID; one band down where it locks above VMID): the preset level at which t0p to
   t4p (both edges, last 2 cycles) is half a period within 1 ps; a bracket of three runs 12 mV apart
   about a guess, then secants, at most 6 runs. A search run whose VCTRL moves more than 1 mV, a lock
   outside the corner's pump window, or band 0 locking above VMID fails the bench.
2. **Ripple run**: 10 mV pp of 200 MHz on the IP's VDD; PRESET falls at 0.3 ns; from 3 ns later over
   four ripple periods (80 rising edges a phase), each phase's peak-to-peak time-interval error
   against an ideal 4 GHz clock of least-squares phase. dj_pp_ps is the worst phase; dj_t0_ps and
   dj_t4_ps at the cell outputs give the line's share; a mean delay more than 5 ps off half a period
   fails the bench.

rshunt steps from 1e12 to 1e11 ohm where the operating point fails (vctrl_drift_mv shows the leak).
VCTRL's own ripple is small against the line's supply sensitivity (0.16 mV pp at tt in the run of
commit fc829be, some 0.04 ps at the line's 250 ps/V); the DAC ladders' ripple at trimmed codes is not exercised (section
2). CPU in CI: 8.3 / 8.0 / 8.7 minutes.

## 5. Random jitter (random_jitter; bench model, E)

ngspice has no periodic noise analysis and its devices are silent in transient, so model.rj_rms_ps
is an estimate, printed as one (model/kniq/noise.py, at bench model's 4 GHz lock point in the band
its band search picks, with the model's own a):

1. **Sensitivities** (T): one transient of the line and the phase path as kniq_ana has them
   (kniq_line: receiver, shaping cell, cells with their band loads, dummy cell, a tap stage on every
   output; on each buffer input a kniq_ddac and a kniq_sdac at the middle codes 256 and 64, each
   code bit through a kit INVx1; kniq_buf with 8 fF and the four detector slices at SEL 1 on the
   phases; a kit INVx1 on each PFD input; kniq_bias from the held VCTRL) with 0.1 fC triangular
   kicks of 2 ps: 20 spread over the cycle on each line node (the receiver's two stages too), 5 on
   each bias node (the figure definitions ask 20 to 50). Each kick's shift of the following
   PFD-input and phase edges over 8 lags is the node's ISF; a 10 mV VCTRL step at the end gives
   each phase's share of a correction. Symmetry supplies the N-side twins and the later cells.
2. **Device noise** (T): `.noise` at 10 bias points of a clean cycle, every signal net held; the
   Norton current into each held node, split into white and 1/f; VBN and VBP at two points, used
   frequency by frequency. Phase 0's two DACs sit on a net of their own, held at bi0's value, so
   that their current is measured apart, 1 MHz to 100 GHz at every bias point; the DACs and slices
   stay subcircuits, so their gate networks' noise reaches the buffer input.
3. **Combination** (M): each source's time-error PSD through the loop, E = H_X - c_X L(z) H_D, L(z)
   = a / (z - 1 + a), integrated from 1 MHz to 2 GHz; the worst phase. The DACs' spectrum is used
   as measured through every alias that 20 kicks a period resolve (model/kniq/noise.py,
   alias_psd): for a white spectrum the white formula, for a slow one the edge's sensitivity to a
   slow current times that current (bench model prints that sensitivity,
   rj_slow_sensitivity_<phase>_ps_per_ua). Not in it: the reference's jitter, the pump's noise on
   VCTRL, the slices' comparators (they load only the slices' outputs).

A result not finite and positive fails the bench. A check of the method (benches/noise/check.py: a
seeded white current into t1p, VCTRL held, 81 cycles, tt, the first tap structure) gave rms edge
deviations within 8 % of the prediction (design note "Random-jitter estimate: traps of the kick
transient and of .noise on the held line"); not repeated on today's cells.

## 6. Cold start (cold_start; bench model, M)

cold_start_us is model time from reset release to done at 2 GHz (band search, lock, both corrections
settled): KniqCtrl with the per-phase trim, cycle for cycle as the RTL, around the plant a phase
(model/kniq/phaseplant.py) with this run's line, pump, capacitor, PFD and bias figures and the
committed parameter file's DAC, slice, buffer-duty and tap-skew figures (from benches act, det_pp,
buf and line --skew). A nominal plant that ends without done fails the bench. Beside it, 200
fixed-seed random plants (model/kniq/coldstart.py: high times and PH90 to PH270's rising edges at 3
ps sigma, slice offsets 0.8 ps duty and 0.45 ps spacing): cold_start_p90_us, cold_start_max_us (-1
where a plant is not done in 3000 CKL cycles), cold_start_slowest_done_us, cold_start_done_seeds;
no row reads them (open item cold-start-spread). Not in the plant: the comparators' offsets, the
slices' swing limit, mismatch, any 2 GHz figure of the DACs (bench act runs at 4 GHz).

## 7. Power (power; bench loop, T)

loop.power_mw: the mean of VDD times the current from the IP's own supply source over bench loop's
lock window (the 20 input cycles before the step), the whole analog IP in lock at 4 GHz with 8 fF a
phase; drivers and loads sit on the bench's own supply. The row is at tt; ss and ff print it too.

## 8. Lock on transistors and the static phase error (lock_*, static_phase_error; bench loop, T)

Bench loop is `python3 benches/model.py --loop` (CI, every corner, 100 minutes' limit): the pump run
and the band search at 4 GHz on the measured line, then the band rule (choose_loop_band): of the
searched band and its two neighbours, the one whose delay at VMID lies farthest from half a period
with its 4 GHz lock 25 % of the pump's window or more inside it; loop_band_start_ok says whether it
starts 20 ps or more off, as the figure definitions ask (open item loop-start-20ps). Then
benches/loop.py in that band:

- **Deck** (benches/loop.sp): the whole kniq_ana as transistors, 8 fF a phase, kit-cell loads on CKL,
  EARLY, FBACT and DET0..DET3; the link clock through 50 ohm with 15 ps edges, one PWL source a side;
  supplies ramp in 100 ps; PRESET holds VCTRL near VMID until the sequencer releases it.
- **Logic**: kniq_ctrl through its d_cosim wrapper (rtl/kniq_ctrl_cosim.sv, compiled by Icarus into
  the run folder from rtl/kniq_ctrl.f) drives EN, PRESET, band, pump code (its table), SEL and every
  trim code DU0..DU3, SH0..SH3, each bit through its own kit inverter, and reads EARLY, EARLY_N,
  FBACT and DET0..DET3. The image's short schedule: no band search, lock windows of 2 CKL cycles, a
  bias wait of 3 (CKL, the receiver's output / 8, runs from the input's first edges), trim waits of 2 at every RATE, first steps of one code, the trim started where TrimPP
  settles on the corner's nominal plant (nominal_trim_start: the phases at the middle codes from
  bench loop's CI run of 6d1f302, bench act's duty LSB and shift table). Reset released at 0.5 ns;
  the logic's state at the IP's inputs goes to loop_logic.txt and is printed.
- **Stimulus**: 4 GHz, 50 %; a 40 ps phase step of the input at 24.5 ns (every later edge 40 ps
  late); stop at 40 ns, 60 cycles measured after the step.
- **Solver**: trap, KLU, largest step 1.5 ps (tt, ff) and 2 ps (ss); at 4 ps the solver's error in the
  PFDs' and pumps' net charge gave the loop a second resting state (design note "Bench loop: the
  largest time step by corner, and one resting state after the step"), and at tt 2 ps did too on
  the logic clocked from the receiver (design note "Band search: trials in which the line passes
  no clock"); after "time step too small"
  again at 1.5, 1, 0.75 ps.

**Measurement.** Phase error of a cycle: FB rising minus REF rising at the PFD's inputs, at vdd/2,
from the first REF edge after release with an FB edge within half a period. Over the 20 cycles
before the step: lock_error_ps the largest absolute value, lock_wander_ps max minus min,
static_phase_error_ps the mean. Beside them: the start error, the falling PFD's error and the line
delay's error, settling times (1 ps band), the rest after the step (the last 20 cycles against the
static error), the rising spacings and duties at the buffers' outputs over the lock window
(tap_skew_ps, the worst spacing at the loop's own lock), and the logic's codes and status at release,
step and end. The band and pump code must stay the logic's throughout. Fails: an ngspice error, a
short stop, an unmeasurable waveform or logic record. The run is some 60 CKL cycles long: the trim
moves a few codes and does not reach the spacing loops' settled codes (open item loop-tap-skew).
CPU in CI: 33.5 / 33.4 / 42.0 minutes (wall 36.8 / 36.8 / 45.5), CI's longest chain.

### The static error under mismatch (bench lock_mm, T; no row reads it)

`python3 benches/lock_mm.py` (signoff/kniq.toml; `signoff sim signoff/kniq.toml lock_mm --corner
...`; `.ci/run` ran it at every corner until the CI run of 312fff0, and no longer: CI's time). The lock deck of benches/ppbench.py
(both PFDs, both pumps, the bias, the PFDs' clear and the loop-side loads as transistors; VCTRL held
at the corner's start level; ref, fb, ref_n, fb_n through the bench's own taps, 4 GHz, 50 %; fb and
fb_n at two offsets, 1 ps largest step) gives the error at which the two pumps' net charge is zero,
found near itself (run_lock, at most two added decks). It runs with no mismatch and on seeds 1 to
20 at tt, 1 to 8 at ss and ff, each device's delvtrand drawn from sigma 20 mV / sqrt(nfin) by the
seed and the device's path (kniq.mismatch.Unique), kit cells' devices too; then, for the worst seed,
once for each device group with that group's offsets at zero (the pumps whole; their current slices
and replica; the PFDs; the bias; the pumps' matching amplifier; their dum buffer). It prints every
seed's zero, the mean, the sample sigma, the worst seed, the count beyond 5 ps, the distinct zeros
and printed offsets (the draws differ), and each group's zero. A group pattern that matches no
device, a failed deck, an unreadable wave or a zero not found fails the bench. CPU (the run of
commit 1fd576a, 3 ngspice at once): 39 / 16 / 26 minutes at tt / ss / ff.

## 9. Model agreement (model_agreement; bench loop, M against T)

After the transistor run, block runs at v0, the VCTRL where the transistors locked (the mean over
the 20 cycles before the step): the line's gain at +-10 mV (where v0 lies more than 5 mV from the bare
line's lock), the capacitor, the PFD with its pump (its charge curve at offsets -10 to +10 ps and -30
to -50 ps, and with a second PFD and pump 10 mV higher the charge's slope against VCTRL), the bias
path, and the flight share (two lines on their own biases on one clock, one VCTRL held at v0, the
other stepped 10 mV down: each comparison's FB - REF on the stepped line less the held one's).

model/kniq/stepmodel.py starts the model at rest at the transistors' lock (their VCTRL and both PFDs'
static errors: the band's delay table moved so that the line sits there, the PFD offset the one that
holds that lock), each comparison's charge from the measured curve moved so that both PFDs' charges
cancel there, plus the VCTRL slope; a change of VCTRL reaches the comparisons by the flight share;
the same step at the same cycle, codes held. model_error_pct (model/kniq/dll.py): from the cycle
after the step to ceil(5 tau) (tau the model's time constant in cycles), the largest |model -
transistors| over the transistors' largest deviation from the static error (the 20 cycles before
the step), times 100. A run with fewer than five time constants after the step prints no figure and
says why; no deviation fails. Beside it: model_kick_ps and loop_kick_ps, model_lag_error_pct (the
bias lag in place of the flight share), model_linear_error_pct, and step_compare.txt.

## 10. Logic bench and reset (logic_bench, logic_reset; bench logic, RTL around M)

benches/logic.py (CI once, `no_corners`, 15 minutes' limit) builds rtl/kniq_ctrl.f's sources with
Icarus through cocotb's runner and runs tests/logic/kniq_ctrl_tests.py, each test in its own Icarus
process from time zero, up to KNIQ_JOBS at once. The plant is PhasePlant with each corner's
committed parameter file (its pump cannot drive VCTRL out of its window). Every cycle the mirror
(KniqCtrl with TrimPP) runs on the same inputs; every port, the registered read data and the trim's
registers (by the name map of kniq_trim's header) are compared. Outputs are read at clk_i's falling
edge; the plant then advances a logic cycle and drives EARLY, EARLY_N, FBACT and DET[3:0] before
the next rising edge. The plant's line passes the input while its delay is at most the corner's pass
ratio times the input's narrower half-cycle (model/kniq/plant.py, from bench bsearch's trials).

Cases: reset (every output known; an asynchronous assertion without a clock edge, also in the trim);
cold start at 2, 3, 4 GHz at each corner; 40 to 60 % input (five duties) at 2 and 4 GHz at each
corner; a duty (PH0 60 ps long) and a skew (PH90 40 ps late) that saturate a loop (cal_fail after one
retry, codes parked, TRIM_STATUS's sat); rates no band can lock; loss of lock both ways and the
relock; hold in the trim; hold and restart in the band search's second pass; at 4 GHz with a 40
and a 60 % input at each corner, slow bands that pass no clock (the search's band within one of the
band nearest half a period, no edge flag, the loop locked inside the pump's window with the line
within 3 ps of half a period, and the same search blind to FBACT ending more than one band away);
an input that no band passes (FBACT still: band 0 with the edge flag, then cal_fail); bypass and hold over
every code (DU 0 to 511, SH 0 to 127, with read-back); refused and accepted writes (DU above 511, SH
above 127, read-only addresses, TBL_DATA at all 64 indices); DET, EARLY and EARLY_N flipped in 5 % of
cycles (fixed seeds). A cold start is checked for done within 3 us (model time, also its time-out)
and for each loop where the trim aims it (a duty loop at its slices' chopped trip, a spacing loop at
its trip less a quarter of the ring's closure) within 1.5 times its codes' largest one-code move.

logic.failures counts failed checks; logic.reset_unknown_outputs the outputs x or z after reset and
under the asynchronous reset. Known shortfalls are listed misses (KNOWN_MISSES): their checks test
for the outcome the design gives, so a listed case that starts to pass fails, and they are
counted apart. The bench exits non-zero when the RTL cannot be built or run, a test stops on an error, or results
are missing. CPU in CI: 2.7 minutes. `make test` also runs kniq_trim alone against TrimPP
(tests/logic/kniq_trim_tests.py): every port and state register every cycle over 8 cases; the
saturation's rule 3 is reached by none.

## 11. The logic's layout: route, period, derate, slacks (flow_*; bench flow, STA)

benches/flow.py (CI once, `no_corners`, 100 minutes' limit) runs scripts/flow.tcl: a design config in
the stock asap7 designs' form and `make -f $FLOW_HOME/Makefile` (OpenROAD-flow-scripts, Yosys with
read_slang) on rtl/kniq_ctrl.f's sources. Settings: synthesis at the slow Liberty (CORNER = WC);
CORNERS slow and fast for placement, clock tree and repairs; HOLD_SLACK_MARGIN 30 ps;
CORE_UTILIZATION 45 %, PLACE_DENSITY 0.55, one site of padding each side of every cell (design note
"Layout: the detailed router's time"); ADDER_MAP_FILE empty (design note "Layout: the flow's hold
repair stopped on a kit adder cell (ODB-1200)"); NUM_CORES default 4. Constraints
(scripts/kniq_ctrl.sdc): clk_i at 2000 ps (a 4 GHz input over 8); uncertainty 20 ps setup, 5 ps hold;
inputs 20 to 800 ps after the edge; outputs within 600 ps, minimum 0; a kit BUFx2 on every input, 4
fF on every output; 5 % early and late derate on cell and net delays.

scripts/flow_timing.tcl then times the routed block in openroad one corner at a time: that corner's
Liberty alone (the kit's SS tables, 0.63 V 100 C, as slow; FF, 0.77 V 0 C, as fast), 6_final.odb,
the final SDC (derate included), the parasitics extracted from the routing (6_final.spef), clocks
propagated. model/kniq/flowreport.py reads: route_violations (DRC errors plus antenna-violating
nets after detailed routing, from the router's metrics, which must agree with its DRC report);
period_ns (the clock on clk_i; both corners must agree); derate_pct (the least early or late derate
on cell and net delays in the final SDC, 0 where a combination has none); the worst setup and hold
slack at each corner, with total negative slack, violators, skew, cells and area beside them. Fails:
the flow fails, a report is missing or unreadable, a driver has no parasitics, a register is not
clocked, no clock is defined or a slack is unbounded. Not run: the flow's `make lvs` (it fails as
installed, so the layout is not compared with the netlist) and `make drc`. CPU in CI: 53.5 minutes
(wall 25.6).

## 12. Block benches that no row reads

On today's cells; each fails on an ngspice error or an unmeasurable waveform.

- **pfd** (benches/pfd.sp): REF and FB, 4 GHz pulses with 15 ps edges through two kit inverters;
  FB offset by +-60, 40, 20, 10, 5, 2, 1, 0.5 and 0 ps, 8 cycles each, widths at vdd/2 over the last
  4; load a kniq_cp at code 8 on kniq_bias; EARLY into a kit flip-flop clocked by REF; CLR high at
  the operating point, low from 20 ps. Gain (slope over |off| <= 10 ps), offset (intercept over
  |off| >= 10 ps), reset pulse, dead zone (the least |off| from which every pair's gain lies within
  20 % of the slope), early_ok at +-20 ps, clr_ok (UP and DN below vdd/10 with CLR held high).
- **pump** (benches/pump.sp): as section 1's window, each code's window and the narrowest, currents
  at VMID, the pump's supply current; kniq_lcap's charge for 10 mV steps at VMID and 150 to 500 mV;
  a seventh pump preset from 0.05 V, the time until VCTRL stays within 5 mV of VMID.
- **div** (benches/div.sp): kniq_div8 from a 20 ps-edge pulse through two kit inverters, CKO loaded
  by a kit INVx2 and a kniq_cmp; at 1.5, 2, 4, 5 GHz from state 0 over 64 cycles: ratio, duty,
  current, CKO's edges; each of the 8 start states forced at 5 GHz (start_ok_states).
- **buf** (benches/buf.sp): kniq_buf at 4 GHz from a kit INVxp33, 8 fF plus 1 fF out, a second copy
  with tap-like 40 ps input edges (`_slow`): edges, delay, duty in and out, input capacitance, power.
- **cosim_ctrl** (benches/cosim_ctrl.sp): kniq_ctrl's short-schedule image in d_cosim, open loop,
  with the closed-loop deck's vector order; CKL at 500 MHz, EARLY and EARLY_N low, DET from SEL0;
  times of PRESET's release (15 ns expected), lock (21 ns), SEL 1 and DU0's first move.
- **line_mismatch** (benches/line_mismatch.py): 20 fixed seeds, delvtrand of 20 mV / sqrt(nfin) on
  kniq_bias alone, on every other device, on all; one pulse at band 3 and VCTRL 0.39 V, no DACs: the
  delay's sigma and share of the mean, and that the seeds' delays differ.
- **line --skew** (`make line-skew`): the 4 GHz run with every tap's real load (both PFDs, the
  divider and its dummies, kniq_ddac at 256 and kniq_sdac at 64 from tie cells, kniq_buf with 8 fF;
  no detector slices), 6 cycles after 1.2 ns: spacing errors, duties, the line's delay, power. VCTRL
  is set for a delay within 0.5 ps of half a period, which leaves the static error out, as the
  figure definitions of tap skew do not allow; bench loop's tap_skew_ps is at the loop's own lock.
- **noise** (benches/noise/noise.py): section 5's estimate alone, for design and the phase-noise
  plot, at a lock it finds itself (within 0.2 ps, 6 steps) in bands 4 / 1 / 8 at tt / ss / ff, with a
  = 0.065 unless `--a` gives bench model's; each phase, each source, the open loop.
- **det_pp** (benches/det_pp.py on det_pp.sp; sweeps): four slices with their comparators and
  kniq_bias; four 4 GHz phases through kit inverters, 8 fF each, each with its own edge shift and
  high-time change, as segments of one continuous transient (a SEL code and the errors each; the
  budget's runs settle 12 periods). Each slice's settled output comes from its integrating nodes with
  the node resistance fitted a mode; a line a mode gives gain and trip, a chopped pair's mean its
  trip. Parts: nominal; mismatch (`--seeds N`, every device); groups (one device group a slice);
  loads (the phases through kniq_tap and kniq_buf, SEL held a segment each); cmp (four kniq_cmp
  through copies of the detector's output network, a -30 to +30 mV ramp at 2 mV a cycle, up and
  down); cmpnoise (`.noise` as the comparator's integration starts: an estimate). Two deck.tcl calls
  at one bench and corner must not overlap. CPU (commit 07665a3): nominal 802.5 s at ss, 1133.1 s
  at ff; mismatch at tt 3574 s for 5 seeds.
- **act** (benches/act.py; sweeps): the link clock into kniq_rx, three kniq_dcell with band switches,
  kniq_bias at a fixed VCTRL (0.26 / 0.28 / 0.28 V, bands 3 / 1 / 5), a kniq_tap on the middle cell,
  each phase side a buffer input with kniq_buf into 9 fF and one kniq_ddac and one kniq_sdac. Nominal:
  a transient a DAC through sampled codes in rising order (steps halving to each major carry), 20
  periods a code, the last 2 measured: ranges, LSB, steps, DNL, monotonicity, and act_sdac_table.csv
  for the trim's plant. Mismatch: 5 seeds, OUT at vdd/2, each code 6 ns, the current over the last 1
  ns (Gear). CPU: `--part all` 2651 / 2880 / 2984 s (commit 8f33fe1); shift DAC nominal 991 / 910 /
  1057 s and mismatch 465 / 420 / 434 s (commit ebbb4e3); every code at 20 periods, some 5900 s a
  corner, not run.
- **charge** (benches/charge.py on charge.sp; sweeps): the whole kniq_ana at 4 GHz, 50 %, band 2 / 1
  / 4, ICP 3, codes at their middles, VCTRL held at a row of levels (11 by default); at each, 8.5 ns
  after release, over 8 cycles: both PFDs' errors and the pumps' mean current into the source; zeros
  between levels, stable where the current falls as VCTRL rises. Largest step 4 ps unless `--tmax`
  (at 4 ps the solver's charge error is the size of the curve's structure near lock; at 1 ps the
  curve at tt is a straight line: design note "Closed loop: the loop's own charge curve at a held
  VCTRL").
- **stall** (benches/stall.py, model/kniq/stall.py; sweeps): the whole kniq_ana as shipped, VCTRL
  held at the band's lock level (4 GHz: bench charge's levels; 2 GHz: from the committed line table),
  PRESET low, SEL 1, pump code 3, every bit from its own kit INVx1, 8 fF a phase; 5 ns of settling,
  12 periods; a transient a code set (the four corner pairs, the middle, TrimPP's codes at a 40 and
  a 60 % input) and frequency (4, 2 GHz). A phase is ok when it toggles every period, swings within
  0.1 and 0.9 VDD and holds its buffer input 0.1 VDD or more past kniq_buf's threshold for a quarter
  period each way; stall_ok needs every phase of every run ok and every set at both frequencies.
  4.5 to 7 CPU-minutes a transient; ss and ff at 2 GHz and the trim's codes there not run (open
  item stall-corners).

## 13. Planted faults ([[fault]] entries of signoff/kniq.toml)

Each is a patch in tests/faults/ that signoff applies to a copy (patch -p1); its first lines say
what it plants; none is part of the design. The faults' phase reruns the named row's bench at each
of the row's corners on the patched copy, the four faults side by side; a fault is caught when the
row fails. The clean-clone CI run of commit b7dc21c caught all four (1654 s).

| Fault | Slip | Row that must fail (bench) | Recorded on a patched copy | CI rerun, wall min |
|---|---|---|---|---|
| lcap_short_length | kniq_lcap's device at l=20n, not l=200n: C five to six times smaller | bandwidth_4ghz (model) | commit 8e8254a, tt: C at lock 23.5 fF, bw_4ghz_mhz 260.8 (M) | 15.9 |
| vbp_filter_to_vss | 4 pF from VBP to VSS beside the bias's 0.3 pF to VDD | deterministic_jitter (djit) | commit fc829be, tt: dj_pp_ps 9.04 ps, 1.89 ps without (T) | 20.8 |
| bandsearch_compare_inverted | the band search's majority compare `>` written `<` | logic_bench (logic) | commit 75b29b4: 142 failures of 320 checks; 0 of 462 on the clean design (commit c56b92f) | 3.1 |
| flow_derate_left_out | the derate commands of scripts/kniq_ctrl.sdc commented out | flow_derate (flow) | commit 8bbdd3f: derate_pct 0, the other flow rows met (STA) | 27.5 |

## 14. The band search at a 40 and a 60 % input (band_search_duty_lock, band_search_duty_wander; bench bsearch, T and RTL)

The project's own rows (signoff/kniq.toml): the specification's input duty range (40 to 60 %)
meets its lock rows at 4 GHz, where the narrower half-cycle is shortest, from the band that the
band search itself returns. benches/bsearch.py, at each corner and for a 40 and a 60 % input:

- **Trials** (benches/bsearch.sp, T): kniq_ana as it ships, EN and PRESET high (VCTRL at VMID, as
  through the search), 4 GHz through 50 ohm a side with 20 ps edges (PWL), every code input from a
  kit INVx1, 8 fF a phase, CKL, EARLY, EARLY_N, FBACT and DET0..DET3 into kit BUFx2 inputs. A deck
  steps its band code through up to four bands: 6 ns of bias start-up, then for each band a 2 ns
  settle and a read of 2 CKL cycles. Read: EARLY, EARLY_N and FBACT at CKL's rising edges (the
  logic's samples), the rising edges of REF, FB, FB_N, T2P, PH90, PH270 and CKL, REF's high time.
  Largest step 3 ps (tt, ss), 1.5 ps (ff; 3 and 2 ps stop with "Timestep too small").
- **Rounds**: the bracket bands 1, 3, 7, 15 first; then the refine bands that either pass can reach
  on those readings; the shipped search decides, and a band it shows with no reading is measured
  in a round of its own (at most 6 rounds, more fails the bench).
- **Search** (RTL): rtl/kniq_pkg.sv and rtl/kniq_bandsearch.sv as shipped, in Icarus
  (benches/bsearch_tb.sv), fed each cycle the samples of the band on band_o; the band returned,
  fail_o and the band of every trial. A band in which CKL did not run would stop the testbench's
  clock there (a stall, as the IP would hold PRESET for good).
- **Loop** (T, the logic in d_cosim): bench loop's deck and short image (SkipSearch = 1, StartBand
  the search's band, the pump code from the table), the same duty, no phase step, to 30 ns at a
  1.5 ps step. Over the last 20 input cycles the line's delay error against half a period, each
  cycle the mean of the rising and the falling PFD's errors (either alone is (d - 1/2) T off by
  design): lock_error_ps its largest absolute value over both duties, lock_wander_ps its largest
  max minus min.
- **Fails**: a stall, a loop that the logic never releases or whose FB or FB_N lacks an edge prints
  1000 ps (the rows miss); a failed simulation or an unreadable waveform exits non-zero; a search
  that needs more than 6 rounds fails.
- **Cost** (the bench's runs for commit 19b30c8, KNIQ_JOBS=3): 3713 / 3656 / 7267 s of CPU and
  37 / 37 / 54 minutes of wall at tt / ss / ff (signoff/pending, bsearch-ci-time).
