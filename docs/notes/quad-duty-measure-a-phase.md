# Quadrature and duty: a measure a phase (a detector under study, not landed)

**State.** A per-phase detector, `cells/kniq_qdet_pp.sp` (one slice; four slices make the
detector), and its bench det_pp (`benches/det_pp.sp`, a plain deck of one point, and
`benches/det_pp.py`, which runs it in segments; in benches/sweeps.toml, `tclsh scripts/deck.tcl
det_pp CORNER 1 --part nominal|mismatch|groups`). The cell as it stands (commit 3bc8e54) takes the
duty modes' chop on a second complement (section "The floor's owner and the second complement")
and has sized complements, pair and tail; its figures are in section "Figures with the sized
complements", those of commit 46244ec in section "Figures with the second complement". Nothing in CI and no parent uses the cell: it cannot
drop in under the present ports and modes (four DET bits instead of one, and codes a phase; below),
and kniq_ana, the logic, the model and benches quad, duty and trimbench are unchanged. The
quadrature and duty rows stay unmet (signoff/pending, trim-per-phase).

## Why the present trim cannot meet the two rows

Figures of the trim benches (design note "Trim benches of the pair-mode trim (benches quad and duty
on benches/trimbench.py): their runs"; transistors, bench quad at tt, 16
of 20 fixed seeds, commit 0e74438): before trim the four spacing errors have means of about 0 and
sigmas of 3.8 to 5.3 ps; after trim the means alternate by about +-2.7 ps and the sigmas are 3.3
to 4.1 ps, against a limit of |mean| + 3 sigma <= 2 ps. Bench duty (tt, no mismatch) leaves every
phase at 43.7 to 54.7 % against 49 to 51 %.

Let phase k (PH0, PH90, PH180, PH270) have its rising edge at r_k and its high time h_k. The two
rows ask for seven quantities: the four rising spacings at T/4 (three independent: they sum to
T) and the four high times at T/2. The present detector (kniq_qdet) switches only at the
crossings of a phase with its pair partner (PH0 with PH180, PH90 with PH270):

- SEL 0 and 1 measure h0 - h180 and h90 - h270, a pair's differential duty;
- SEL 2 and 3 measure the offset of pair B's crossings against pair A's.

That is three quantities. What they cannot see:

- **A pair's skew.** With each phase at 50 % duty, let dA = r180 - r0 - T/2 and dB = r270 - r90 -
  T/2. PH0 rises at r0 while PH180 falls at r0 + dA, so the pair's crossings lie at r0 + dA/2 and
  r0 + T/2 + dA/2: a skew moves both crossings of its pair alike, and no mode sees it. After the
  quadrature null (pair B's crossings T/4 after pair A's), the rising spacings are

      PH0 -> PH90:   T/4 - (dB - dA)/2        PH90 -> PH180:  T/4 + (dA + dB)/2
      PH180 -> PH270: T/4 + (dB - dA)/2       PH270 -> PH0:   T/4 - (dA + dB)/2

  The two phases of a pair come from separate tap stages and buffers (1- and 2-fin devices), whose
  mismatch sets dA and dB. That the trim barely lowers the sigma (3.8 to 5.3 ps before, 3.3 to
  4.1 ps after) is what one expects if these skews carry most of it; bench quad does not print dA
  and dB, so their share was not measured.
- **A pair's common duty.** Both high times of a pair growing alike leave h0 - h180 unchanged
  (design note "Duty: the loops trim a pair's difference, not each phase's duty"): the tap stage's
  and buffer's shortening of every high pulse, about -4 % a phase at tt, stays.
- **The quadrature DAC's own duty change.** kniq_qdac moves the rising edges of one pair only, by
  m, which lengthens both high times of that pair by m. The pair modes do not see it (the change is
  common to the pair), and the quadrature mode nulls the crossings, which moved by m/2: the rising
  edges are then off by about m/2, with alternating signs round the four spacings. The trimmed
  means alternate by about +-2.7 ps, what a mean move of about 5.4 ps over the seeds (some 12
  codes of 0.47 ps of rising edge) would give; bench quad's codes were not examined for it here.

So each phase needs its own measure of its duty and of its spacing to the next phase, and its own
actuators.

## The design: four slices, each phase against its own complement

Slice k (kniq_qdet_pp with PA = PHk, PB = PHk+1; PH270's slice has PB = PH0) keeps kniq_qdet's
core: one tail on VBNCP, a bottom pair and two top pairs stacked (a Gilbert stack), resistor loads
to VDD that set the common mode, integrating capacitors and an RC ripple filter, with kniq_qdet's
sizes (about its settling and common mode, the top pair out of its dead zone). What changes is
what drives the gates: each phase and its own local complement, from a kit inverter (INVx1) inside
the slice, so that both gates of the bottom pair swing rail to rail and the pair's common source
sits alike in both halves of the period (against a DC vdd/2 it followed the phase, and the modes
tripped 16 to 18 ps of high time short: design note "Duty: a loop a phase against vdd/2").

| SEL | bottom pair | top pair | OUTP - OUTN > 0 when |
|---|---|---|---|
| 0 | PA / PA_b | held (VDD / VSS) | h(PA) > T/2 |
| 1 | PA_b / PA_bb (PA_bb = INVx1(PA_b); until commit 2271329: PA_b / PA) | held | h(PA) < T/2 |
| 2 | PA / PA_b | PB_b / PB | XOR(PA, PB) high > T/2 |
| 3 | PB / PB_b (swapped) | PA / PA_b | XOR(PA, PB) high < T/2 |

XOR(PA, PB) is high for 2 s + h_B - h_A, s the rising spacing PA -> PB: SEL 2 and 3 measure
s - T/4 + (h_B - h_A)/2, the mean of the rising and the falling spacings, which is the rising
spacing when the two phases' duties are equal (not necessarily 50 %). Each mode has a chopped
partner: in SEL 1 the bottom pair compares PA_b with a second complement PA_bb (the output
changes sign; the pair's, the loads' and the comparator's offsets do not, and the pair's p side
sees an overlap at the start of its high interval and a gap at its end in both states: section
"The floor's owner and the second complement" below; the first cell swapped PA and PA_b, which
reversed that order), in SEL 3 bottom and top are swapped and the output
inverted (the top pair's switching lag against the bottom pair's, which gave kniq_qdet's +4.1 /
-3.8 ps, changes its sign in x; the loads' and the comparator's offsets do not). The mean of the
two trip points cancels both kinds, as the present SEL 2/3 two-point search does.

Select width: two bits, shared by the four slices (SEL 0..3 as above), each slice with its own
kniq_cmp and DET bit. One detector holding all sixteen modes (each phase's duty and each spacing,
each chopped) would need four select bits and a sixteen-slot round (below, the cold start).

Loads: every phase drives two kit inverters (its own slice's complement and the previous slice's)
and transmission gates in two slices. In a slice, PA and PA_b see three gates each (PA one of them
an off dummy since SEL 1 takes PA_bb; PA_b also drives the second complement's input, PA_bb one
gate) and PB and PB_b two and an off dummy gate each; with the four slices in
one mode every phase carries the same load. The complement inverter's rise and fall delays shift
the two crossings of PA and PA_b by different amounts: half their difference (weighted by the
edges) is a systematic trip of the duty modes that the chop does not cancel (figures below); in
the spacing modes both slices' crossings shift alike.

## The floor's owner and the second complement

Which devices carry the duty modes' spread was found before the cell was changed (design note
"Per-phase detector: the duty chop left the pair's and tail's spread", which gives the runs):
bench det_pp's `--part groups` (commit c28375f, the first cell, tt_0.70V_25C, 10 fixed seeds,
settle 12; transistors) puts mismatch on one device group of each slice, the group rotated over
the slices with the seed, and nothing else in the deck; 10 samples a group. Sigma of the chopped
trips:

| Group | Duty, chopped | Spacing (XOR), chopped |
|---|---|---|
| complement inverters | 0.41 ps | 0.36 ps |
| select gates and decode | 0.11 ps | 0.29 ps |
| pair and tail | 1.50 ps | 0.24 ps |
| comparator (no slice device: the bench's own floor) | 0.10 ps | 0.26 ps |

So the floor's owner is the pair and tail, not the select gates: a spread common to SEL 0 and
SEL 1 that follows the stack's common mode (the tail current, the pair's mean threshold: it
tracks the spacing modes' top-pair lag over the seeds), which the chop did not cancel because the
first cell's SEL 1 reversed which end of the p side's high interval was an overlap of the two
gates and which a gap. The cell now takes SEL 1 on PA_b against PA_bb = INVx1(PA_b) (commit
2271329): both states see the same order, and what the pair does with it cancels as an offset.
Sizing was the other choice: the pair's share would have fallen only with the square root of its
fins, and the tail, the largest single device after the change, sets the current.

## The phases as they arrive

The bench's phases pass through its own kit inverters, which carry mismatch in `--part mismatch`.
Every trip here is taken against the phases as they arrive at the detector: the fit's x is each
segment's high time or spacing measured from the vdd/2 crossings of the phase nodes that the
slices' inputs sit on (benches/det_pp.py, phase_figures on v(ph0) to v(ph270)), never the
stimulus's dr and dh. The XOR trips are in the mean of the measured rising and falling spacings,
and the rising spacing at rest subtracts half the difference of the two phases' measured duty
trips. In `--part groups` the drivers carry no mismatch at all.

## Figures of the first cell (SEL 1 on PA_b / PA; commit 4d43576)

Bench det_pp (transistors: the four slices, four kniq_cmp, kniq_bias, the bench's kit inverters;
schematic with estimated wire loads; 4 GHz phases from pulse sources with 15 ps edges through two
kit inverters, 8 fF a phase). Trip points are in ps of the quantity the mode measures: h(PA) - T/2
for SEL 0/1, the rising spacing PA -> PB less T/4 for SEL 2/3, the others at their ideal values;
gains in mV of OUTP - OUTN a ps. The detector's output is estimated from each segment's window of
its integrating nodes (trimbench's settled estimate). The comparator's own offset is not in the
trips (below).

**A fault of the bench's first runs: the settled estimate leans with the step before it.** With
2 periods of settling a segment, points swept in rising order of x tripped about 0.6 ps lower
than the same points swept in falling order (tt: slice 0 and slice 1 see one sweep of PH90 with
opposite signs: chopped spacing trips -0.49 and +0.78 ps; the slices that the sweep does not move,
about 0), the gains read 10 to 20 % high (11.3 against 8.9 mV/ps), and the four slices at one
error read up to 12 mV apart in the first segment after a mode change. The estimate's RC
correction assumes that the steering current does not depend on the integrating nodes' voltage;
it does (the top devices' drains), so the estimate approaches its value with the node (about
3 ns here), not at once. With 16 periods (4 ns) of settling the lean fell to about 0.24 ps and the
slices at one error agree within 0.15 ps; the mismatch run takes each mode's chopped pair in
opposite orders, so that the lean cancels in the chopped mean. Runs with 2 periods are named so
below; their trips carry the lean, their cross-terms (differences of two sweeps in one order)
much less.

tt_0.70V_25C, no mismatch, 16 periods of settling (`tclsh scripts/deck.tcl det_pp tt_0.70V_25C 1
--part nominal --base-only --settle 16`, the cell and bench of commit 4d43576; 734 s of CPU):

| Mode | Gain | Trip (slice 0) | Trip, the other slices at zero error |
|---|---|---|---|
| SEL 0, h(PH0) | +5.22 mV/ps | +1.77 ps | +1.96 / +1.95 / +1.92 ps |
| SEL 1, h(PH0), swapped | -5.36 mV/ps | +1.85 ps | +1.92 / +2.02 / +2.07 ps |
| duty, chopped mean | | +1.81 ps | +1.94 / +1.98 / +2.00 ps |
| SEL 2, PH0 -> PH90 | +8.95 mV/ps | +3.41 ps (slice 1: +3.81) | +3.61 / +3.65 ps (slices 2, 3) |
| SEL 3, swapped | -8.88 mV/ps | -3.95 ps (slice 1: -3.40) | -3.68 / -3.60 ps |
| spacing, chopped mean | | -0.27 ps (slice 1: +0.21; the two orders' mean -0.03) | -0.03 / +0.02 ps |

(Slices 1 to 3 at zero error: one point each, read with slice 0's gain.) Fit residuals 0.3 to
1.4 mV over -4 to +4 ps.

- The spacing modes' own offsets (+3.6 / -3.6 ps, the top pair's lag, as kniq_qdet's +4.1 /
  -3.8 ps) cancel in the chopped mean to within 0.05 ps.
- The duty modes trip about +1.9 ps (chopped) of high time, the same on all four slices: a
  systematic that the chop does not take out, as expected from the complement's unequal rise and
  fall delays (above). A loop on it trims every phase to T/2 + 1.9 ps, 50.8 % at 4 GHz, inside the
  duty row's 49 to 51 % with 0.2 % left; the rising spacings do not see it (equal on all phases).
  A complement with equal delays at its load (sized devices in place of INVx1) should remove it:
  not built, not run.

tt_0.70V_25C, no mismatch, 2 periods of settling (the cell of commit 4d43576, bench det_pp's first
version, a scratch state before that commit, which differs in the mismatch plan and the settling
option only; 1260 s of CPU), the cross-terms, as the change of slice 0's chopped trip from its
base sweep (same order):

| Error on a neighbour | Duty modes, chopped | Spacing modes, chopped (rising spacing) | Expected for the spacing |
|---|---|---|---|
| none (base) | +1.52 ps | -0.49 ps | |
| h(PH90) -2 ps | -0.03 ps | +1.10 ps | +1 ps |
| h(PH90) +2 ps | +0.09 ps | -0.62 ps | -1 ps |
| h(PH0) -2 ps | | -0.80 ps | -1 ps |
| h(PH0) +2 ps | | +1.42 ps | +1 ps |

A neighbour's duty does not enter the duty modes (within 0.1 ps). The spacing modes measure the
mean of the rising and falling spacings, s + (h_B - h_A)/2: 0.56 ps of trip a ps of h(PH0) and
-0.43 ps a ps of h(PH90) against +-0.5 expected (each from two two-point sweeps; the lean above
scatters them by some 0.2 to 0.4 ps). The rising spacing is right when the duty loops have made
the two phases' high times equal, not only each near T/2.

Settling (same run; SEL 0 -> 2 at a spacing of -6 ps, a continuous 12 ns after the step, the
one-period mean of OUTP - OUTN within 10 % of the step): 7.97 ns (kniq_qdet: 7.9 ns). Output
common mode 0.302 V (kniq_qdet: 0.28 V).

Corners, no mismatch, 16 periods of settling, base points only (the same command at each corner;
ss at commit 4d43576, 735 s of CPU; ff at commit 1b2a1a8 with `--max-step 3p`, since a bench
driver's edge stopped the 4 ps run there with a time step too small):

| Corner | Duty gain SEL 0 / 1 | Duty trips SEL 0 / 1, chopped (slice 0; slices 1 to 3 chopped) | Spacing gain SEL 2 / 3 | Spacing trips SEL 2 / 3, chopped (slice 0; slice 1; slices 2, 3) |
|---|---|---|---|---|
| tt_0.70V_25C | +5.22 / -5.36 mV/ps | +1.77 / +1.85, +1.81 ps (+1.94, +1.98, +2.00) | +8.95 / -8.88 mV/ps | +3.41 / -3.95, -0.27 ps; +0.21; -0.03, +0.02 ps |
| ss_0.665V_100C | +4.99 / -5.35 mV/ps | +3.02 / +3.16, +3.09 ps (+3.17, +3.22, +3.25) | +8.84 / -8.80 mV/ps | +3.52 / -4.14, -0.31 ps; +0.32; -0.02, +0.05 ps |
| ff_0.735V_0C | +5.32 / -5.28 mV/ps | +0.17 / +0.17, +0.17 ps (+0.29, +0.30, +0.31) | +8.84 / -8.90 mV/ps | +3.19 / -3.50, -0.15 ps; +0.11; +0.02, +0.03 ps |

ff: 850 s of CPU.

The duty modes' systematic trip moves with the corner, +0.2 to +0.3 ps at ff (0 C), +1.8 to
+2.0 ps at tt, +3.1 to +3.25 ps at ss (100 C), as the complement inverter's rise against fall
would: a loop on it would trim each phase to 51.3 % at ss, outside the duty row by itself. The spacing modes stay within 0.05 ps
after the chop (and within 0.03 ps for the mean of the two sweep orders).

Mismatch, tt_0.70V_25C (`tclsh scripts/deck.tcl det_pp tt_0.70V_25C 1 --part mismatch --seeds 10
--settle 12`, commit 4d43576; 4747 s of CPU, two ngspice at once): delvtrand = agauss(0, 0.020 /
sqrt(nfin), 1) on every transistor of the deck (the four slices and their kit cells, the four
comparators, kniq_bias and the bench's own kit inverters: 35 device lines in the slice, 343 in the
netlist copy), `.option seed=N` (N = 1 to 10) before the header's include. The draws differ: the
delvtrand of xdut's Nbot_p reads -4.6, +6.5, -2.7, -14.9, -10.3, +11.8, -7.7, +27.1, +18.8 and
-8.1 mV over the ten seeds (xs1's Ntop_pp and xcmp0's Nin_p printed too; ten distinct draws).
Four slices a seed: 40 samples of each trip (the spacing trips in the mean of the rising and
falling spacings, which the bench's own mismatched inverters make differ by a few tenths of a ps):

| Trip | Mean | Sigma | Worst | abs(mean) + 3 sigma |
|---|---|---|---|---|
| SEL 0 (duty) | +1.70 ps | 1.39 ps | | |
| SEL 1 (duty, swapped) | +2.36 ps | 1.47 ps | | |
| duty, chopped mean | +2.03 ps | 1.18 ps | 4.09 ps | 5.57 ps (2.2 % of 250 ps) |
| SEL 2 (XOR) | +3.81 ps | 1.02 ps | | |
| SEL 3 (XOR, swapped) | -3.31 ps | 0.95 ps | | |
| spacing (XOR), chopped mean | +0.25 ps | 0.42 ps | 1.16 ps | 1.51 ps |
| rising spacing at rest: XOR chopped trip - (duty trip of PH(k+1) - duty trip of PHk)/2 | +0.25 ps | 0.89 ps | 1.87 ps | 2.93 ps |

Gains 5.18 / -5.28 (duty) and 9.52 / -9.94 mV/ps (spacing), means over the samples. A
comparator offset vos moves the chopped mean by vos (1/g_a + 1/g_b)/2: at most 0.016 ps a mV
(duty) and 0.008 ps a mV (spacing) over the samples, 0.10 and 0.05 ps at the comparator's 6 mV
sigma (its header's estimate).

What this says:
- The chop takes the spacing modes' spread from about 1.0 to 0.42 ps: what is left of the
  detector itself on a spacing is well inside the quadrature row.
- The duty modes' spread is mostly common to SEL 0 and SEL 1 (1.4 ps each, 1.18 ps after the
  chop): it follows the phase's signal, not the pair or the loads. The complement's rise and fall
  delays (its switching threshold against the phase's edge, and the transmission gates, which
  differ between SEL 0 and SEL 1) are where such an error lives; a first estimate from the
  inverter's 3-fin devices (about 8 mV of switching threshold, 0.3 ps) is smaller than what was
  measured. A scratch run (bench det_pp's mismatch deck of commit 1b2a1a8, tt, seeds 1 and 2,
  with delvtrand only on the four slices' own devices and on renamed copies of their kit cells,
  INVx1 and NAND2xp5; comparators, bias and the bench's inverters without mismatch; 8 samples)
  gave a chopped duty sigma of 1.46 ps (the full run's same seeds: 1.24 ps) and a chopped
  spacing sigma of 0.39 ps (0.52 ps): the spread is the slices' own. Which of their devices
  carries it (the complements, the transmission gates, which differ between SEL 0 and SEL 1,
  or the pair's switching against the complement's edge) was not separated.
- Through the XOR the duty errors reach the rising spacings (half the difference of two phases'
  duty trips): 0.89 ps of sigma at rest, 2.93 ps with its mean, against the quadrature row's 2 ps.
  With this detector as it is, neither row is within reach: its floor alone (duty 5.6 ps of high
  time against 2.5 ps, rising spacing 2.9 ps against 2 ps) exceeds both, before the DACs' LSB,
  their dither and the comparators.
- The same ten seeds with 2 periods of settling and the pairs in one order (the bench's first
  version, a scratch state before commit 4d43576, 2627 s of CPU) gave a duty sigma of 1.08 ps and
  a spacing sigma of 0.75 ps: the lean of the settled estimate, opposite for slices swept the other
  way, had added about +-0.65 ps to the spacing trips.

## Figures with the second complement (commit 46244ec)

Bench det_pp as above (transistors, schematic with estimated wire loads), the cell of commit
46244ec (SEL 1 on pa_b / pa_bb, a twin complement on pb_b: design notes "Per-phase detector: the
duty chop left the pair's and tail's spread" and "Per-phase detector: a second complement on one
side broke the spacing chop"). No mismatch, base points, 12 periods of settling (`tclsh
scripts/deck.tcl det_pp CORNER 1 --part nominal --base-only --settle 12`, ff with `--max-step 3p`;
739, 739 and 845 s of CPU at tt, ss, ff):

| Corner | Duty gain SEL 0 / 1 | Duty trip, chopped: slice 0; slices 1 to 3 (one point each) | Spacing gain SEL 2 / 3 | Spacing trip, chopped: slice 0; slice 1 (swept the other way); slices 2, 3 |
|---|---|---|---|---|
| tt_0.70V_25C | +5.26 / -5.37 mV/ps | +0.06 ps; +0.28, +0.34, +0.35 ps | +9.14 / -9.01 mV/ps | -0.40; +0.33; -0.07, -0.01 ps |
| ss_0.665V_100C | +4.98 / -5.24 mV/ps | +0.85 ps; +1.03, +1.09, +1.12 ps | +8.82 / -8.92 mV/ps | -0.39; +0.39; -0.02, +0.05 ps |
| ff_0.735V_0C | +5.37 / -5.58 mV/ps | -0.28 ps; -0.09, -0.06, -0.05 ps | +8.96 / -8.80 mV/ps | -0.27; +0.21; -0.05, -0.04 ps |

(The first cell, same bench with 16 periods: duty +1.8 to +2.0 / +3.1 to +3.25 / +0.17 to +0.31
ps.) The duty modes' systematic fell from 1.8 to 0.1 to 0.35 ps at tt and from 3.1 to 0.85 to
1.1 ps at ss; what is left moves with the corner as the complement inverters' rise against fall
would (with equal edges the chopped trip keeps -3/4 of the first inverter's rise-minus-fall
delay and +1/4 of the second's), and ss alone uses
0.85 to 1.1 ps of the duty row's 2.5 ps. The spacing modes still cancel their own offsets: the
two swept slices' +-0.3 to 0.4 ps is the settled estimate's lean with 12 periods (their mean,
-0.04 / +0.00 / -0.03 ps), the unswept slices sit within 0.07 ps.

Mismatch, tt_0.70V_25C, commit 46244ec (`--part mismatch --seeds 10 --settle 12`, three ngspice at
once; delvtrand on all 343 device lines of the netlist copy and 39 of the cell): the run lost its
folder after its ninth seed (design note "Bench det_pp: a second deck.tcl call at the same corner
deleted a running bench's folder"). Seeds 1 to 6 had been read from their waveforms by
det_pp.py's own measure and trips_by (to 0.01 ps); seeds 7 to 9 were run again by det_pp.py's
mismatch() in a folder of their own (same commit and deck; draws of xdut's Nbot_p -23.2, +29.3,
-3.6 mV); seed 10 was not. 9 seeds x 4 slices, 36 samples:

| Trip | Mean | Sigma | abs(mean) + 3 sigma |
|---|---|---|---|
| duty, chopped (all slices) | +0.32 ps | 0.79 ps | 2.69 ps (first cell: 5.57) |
| duty, each phase over the 9 seeds | +0.09 to +0.84 ps | 0.59 to 0.94 ps | 1.89 to 3.41 ps |
| spacing (XOR), chopped | +0.25 ps | 0.44 ps | 1.56 ps |
| rising spacing at rest, spacings 0 to 2 (three loops) | +0.12 to +0.42 ps | 0.57 to 0.67 ps | 2.06 to 2.41 ps |
| the fourth spacing, their remainder | -0.95 ps | 0.76 ps | 3.23 ps |

Comparator residual after the chop (seeds 7 to 9): 0.013 ps a mV (duty), 0.007 ps a mV (spacing).
The XOR's mean of +0.25 ps is mostly the bench's: without any slice mismatch the same plan gives
+0.23 ps (`--part groups --seeds 2`, commit 46244ec, the comparator group) and +0.28 ps (10
seeds, the first cell), where the nominal plan's two sweep orders average -0.04 to 0.00 ps: the
mismatch plan's opposite orders do not cancel the settled estimate's lean for the spacing modes.
Three loops put three times that bias on the fourth spacing; less the +0.23 ps the four spacings
read 2.18, 1.91, 2.05 and 2.54 ps.

Where the rest sits (`--part groups --seeds 2`, commit 46244ec, two samples a group, a first look
only): the pair and tail's duty spread fell to about 0.27 ps; the complement inverters' group read
+1.2 ps against the bench's +0.28 in both samples. The duty floor now sits mostly in the
complements (three inverters on the duty path since the second complement): sizing them (more
fins, lvt, equal rise and fall at their load) is the next step, not built or run. So the detector
alone still misses both rows at tt (duty 2.7 ps pooled against 2.5, the worst spacing 3.2 ps
against 2), though the duty floor halved.

## Figures with the sized complements (commit 3bc8e54)

The groups run on the cell of commit 46244ec (design note "Per-phase detector: the complement
inverters carried the duty floor, and the phase's edge limits their sizing", which gives its
table) put 0.66 ps of the duty modes' 0.79 ps in the complement inverters and 0.33 ps in the pair
and tail. The cell now has hand-written lvt complements (12n/12p from the phases, 6n/6p the
second), a 4-fin bottom pair and a 14-fin, 80 nm tail (cell header). Each phase drives 48 gate
fins of first complements in place of 12: about 3.6 fF more a phase at the kit's 0.1 fF a fin.
The bench measures with the node resistance fitted a mode and the mismatch plan with lead-ins
(design note "Bench det_pp: the settled estimate leaned with the step before, and the mismatch
plan kept it"); its gains read about 8 % lower than the runs above, which took the 56 kohm load.

Runs (transistors, schematic with estimated wire loads; two ngspice at once; the phases' figures
from the vdd/2 crossings at the slices' inputs):

| Run | Commit | Command | CPU |
|---|---|---|---|
| groups, cell of 46244ec, tt | 13aaffa | `tclsh scripts/deck.tcl det_pp tt_0.70V_25C 1 --part groups --seeds 10 --settle 12`; read again at 318f2ba with `python3 benches/det_pp.py --reread DIR --old-plan --part groups --seeds 10 --settle 12` | 5378 s |
| nominal, 12n/14p complements, tt | fe7fd92 | `... det_pp tt_0.70V_25C 1 --part nominal --base-only --settle 12 --max-step 3p` (with the default 4 ps step ngspice stopped at 7.51 ns, time step too small at a bench driver's node xd0a.n_m0_d) | 806 s |
| mismatch, tt | 3bc8e54 | `... det_pp tt_0.70V_25C 1 --part mismatch --seeds 10 --settle 12 --max-step 3p` | 6870 s |
| nominal, tt | 3bc8e54 | `... det_pp tt_0.70V_25C 1 --part nominal --base-only --settle 12 --max-step 3p` | 887 s |
| nominal, ss | 3bc8e54 | the same at ss_0.665V_100C | 784 s |
| nominal, ff | 3bc8e54 | the same at ff_0.735V_0C with `--max-step 2p` (with 3 ps ngspice stopped at 1.19 ns, time step too small at the same bench driver's node) | 1146 s |

No mismatch, base points, 12 periods of settling (slices 1 to 3 read at zero error with slice 0's
gain; slices 0 and 1 see the spacing sweep in opposite orders):

| Corner | Duty gain SEL 0 / 1 | Duty trips SEL 0 / 1, chopped: slice 0; slices 1 to 3 | Spacing gain SEL 2 / 3 | Spacing trips SEL 2 / 3 (slice 0), chopped: slices 0, 1; slices 2, 3 | Node resistance, duty / spacing modes |
|---|---|---|---|---|---|
| tt_0.70V_25C | +5.19 / -5.14 mV/ps | +0.58 / -0.70; -0.06; -0.06, -0.05, -0.05 ps | +8.58 / -8.49 mV/ps | +7.26 / -7.30; -0.02, +0.01; -0.04, -0.04 ps | 41.0, 42.4 / 35.1, 35.2 kohm |
| ss_0.665V_100C | +4.68 / -4.78 mV/ps | +0.92 / -0.57; +0.18; +0.24, +0.24, +0.25 ps | +7.85 / -7.85 mV/ps | +7.82 / -7.81; +0.01, +0.08; +0.05, +0.04 ps | 48.2, 49.5 / 41.4, 41.4 kohm |
| ff_0.735V_0C | +5.39 / -5.30 mV/ps | -0.90 / +0.18; -0.36; -0.37, -0.37, -0.37 ps | +9.09 / -9.07 mV/ps | +6.30 / -6.31; -0.01, -0.00; -0.02, -0.02 ps | 30.7, 32.4 / 26.9, 27.0 kohm |

The top pair's lag in SEL 2 / 3 doubled against the first cells' (+-7.3 against +-3.6 ps at
tt); the chop cancels it as before. It came with the 4-fin bottom pair and the 80 nm tail (the
pair's gates, driven through the transmission gates, carry twice the capacitance); which of the
two moved it was not separated.

Mismatch, tt_0.70V_25C (delvtrand on all 343 device lines of the netlist copy and 47 of the cell;
`.option seed=N`, N = 1 to 10, before the header's include; xdut's Nbot_p drew +5.1, +2.3, +7.0,
-3.3, +10.1, -2.2, -16.4, +20.7, -2.6, -3.6 mV: ten distinct draws; node resistances 31.0 to
45.6 kohm over the seeds and modes). 10 seeds x 4 slices, 40 samples:

| Trip | Mean | Sigma | abs(mean) + 3 sigma | Cell of 46244ec (9 seeds, the 56 kohm estimate and old plan) |
|---|---|---|---|---|
| duty, chopped (all slices) | +0.04 ps | 0.58 ps | 1.78 ps | 2.69 ps |
| duty, each phase over the 10 seeds | -0.14 to +0.40 ps | 0.49 to 0.68 ps | 1.51 to 2.09 ps | 1.89 to 3.41 ps |
| spacing (XOR), chopped | -0.01 ps | 0.16 ps | 0.49 ps | 1.56 ps |
| rising spacing at rest, spacings 0 to 2 (three loops) | -0.03 to +0.26 ps | 0.30 to 0.52 ps | 0.91 to 1.58 ps | 2.06 to 2.41 ps |
| the fourth spacing, their remainder | -0.24 ps | 0.55 ps | 1.89 ps | 3.23 ps |

SEL 0 / 1 trips +0.70 / -0.62 ps mean, 1.58 / 0.76 ps sigma; SEL 2 / 3 +7.19 / -7.20 ps, 1.05 /
1.03 ps. Comparator residual after the chop at most 0.0038 ps a mV (duty) and 0.0025 ps a mV
(spacing): 0.02 ps at kniq_cmp's 6 mV, 0.08 ps at 20 mV.

What this says:
- The XOR's own spread fell from 0.44 to 0.16 ps and its mean from +0.25 to -0.01 ps: the
  bench's bias is gone (the estimate's lean), and the complements' share fell with their size.
- The duty spread fell from 0.79 to 0.58 ps, less than the complements' estimate promised (0.37
  ps from them, about 0.25 from the pair and tail: 0.45 ps); 40 samples put the sigma within
  about 15 %. The duty floor (1.78 ps pooled, 2.09 ps for the worst phase) is under the duty row's
  2.5 ps at tt but above the 1.2 ps that leaves the DAC's dither and the comparator room; through
  the XOR it still sets the rising spacings at rest (0.91 to 1.89 ps against the aim of 1.0 ps;
  the fourth, three XOR residuals and two phases' duty trips, 1.89 ps, is under the quadrature
  row's 2 ps by the detector alone).
- Without mismatch the duty modes' systematic is -0.37 to +0.25 ps over the corners (the cell of
  commit 46244ec: -0.28 to +1.12 ps); the spacing modes' chop leaves -0.04 to +0.08 ps.
- Sizing cannot go much further (the phase's edge limits it: design note "Per-phase detector: the
  complement inverters carried the duty floor, and the phase's edge limits their sizing"); what
  could is a chop of the complements' own error (same note, not built).

## What would follow for the actuators, the logic and the cold start (not built)

- **Duty: a code a phase.** kniq_dac stays, one a phase, each phase with its own code (the logic
  now drives a pair antisymmetrically). Its range is short already (signoff/pending,
  dac-range-short).
- **Quadrature: a code a phase, a shift of both edges.** Three codes suffice (a common shift of
  the four phases does nothing): PH0 is the reference, and the spacing loops of slices 0, 1 and 2
  drive increments c0, c1, c2 with the shifts of PH90, PH180, PH270 their running sums (c0,
  c0 + c1, c0 + c1 + c2), so that spacing k depends on c_k alone and the three loops do not chase
  each other; slice 3 (PH270 -> PH0) is the check, as SEL 2/3 are now once settled. The present
  kniq_qdac moves rising edges only, so every code also lengthens its phase's high time by the
  rising edge's move (up to 14.5 ps at 31, bench dac, tt): with a duty measure a phase the duty
  loop now sees and removes that, but spends its own short range on it, and the two loops are
  coupled (the XOR reads s + (h_B - h_A)/2). A both-edge shift decouples them: the same gated
  current source with a gated sink beside it (for a phase earlier: source while its output is
  low, sink while it is high; for later, the reverse), so that both edges of bi move alike and
  the high time stays. That is the change the measure a phase asks of kniq_qdac.
- **Schedule.** The round stays four slots (SEL 0, 1, 2, 3, CorrWaitCycles + CorrMeasCycles = 12
  cycles each, 48 a round), each slot giving four decisions at once (one a slice): four duty
  loops and three spacing loops, each a two-point search as the present quadrature loop (one
  integrator for each mode's trip, the mean applied in the other slots), fourteen integrators in
  all. kniq_integ, its wrapper, kniq_ana's ports (DET[3:0], codes for four duty DACs and three or
  four shift DACs) and the model's plant would change.
- **Cold start.** kniq_seq's budget is 467 cycles (1.87 us at 2 GHz) when every loop settles in
  seven rounds; the model gives 2.02 us at tt (2 GHz), against the row's 3 us (750 cycles): 245
  cycles, five rounds of 48, of margin. With four slices the round is 48 cycles as now, so the
  cold start stays about 2.0 us if the loops settle in the same seven rounds; the spacing loops
  read the duties (h_B - h_A) and may need more rounds while the duty loops still search: run in
  parallel, the bang-bang takes the rest (48 cycles a round); held back until the duty loops'
  successive approximation has ended (five rounds), the cold start would be 467 + 240 = 707
  cycles, 2.83 us, too close to 3 us. One multiplexed detector: the next section. These are
  counts, not runs of the model.

## One multiplexed detector or four slices

The specification's architecture has one detector shared by the two loops. One detector
multiplexed over the four phases (each phase, and each phase with the next, switched onto one
slice's PA and PB inputs) makes the slice's own errors common to all four phases; only the
multiplexer's paths and the phases' loads differ between them. Four slices give each phase its own
slice, so every error of a slice is a difference between phases.

**The floor each leaves** (a calculation on the runs of this note: the groups run of commit
c28375f and the mismatch runs of commits 4d43576 and 46244ec; no multiplexed cell was built or
run). Let sigma_d be a phase's chopped duty trip, sigma_x the chopped XOR trip of a spacing, p the
multiplexer's own per-path share. With three spacing loops (spacings 0 to 2 nulled, the fourth
their remainder):

| Figure | Four slices | One multiplexed detector |
|---|---|---|
| each phase's duty | sigma_d (each slice's own) | sigma_d (common to the four, still counted in each phase's duty) with p beside it |
| spacings 0 to 2 at rest | sqrt(sigma_x^2 + sigma_d^2 / 2) (the XOR reads (h_B - h_A)/2 of two slices' duty trips) | sqrt(sigma_x^2 + p^2) (a common duty trip cancels in h_B - h_A) |
| the fourth spacing | sqrt(3 sigma_x^2 + sigma_d^2 / 2) | 3 sigma_x (the common XOR residual, three times) with p beside it |

A common duty offset still counts in the duty row (each phase's high time is judged), so the
multiplexer does not lower the duty floor at all; it lowers the first three spacings' floor but
raises the fourth's (its chop residual counts three times there). With the first cell's figures
(sigma_d 1.18 ps, sigma_x 0.42 ps: 40 samples, commit 4d43576) the worst spacing is 1.11 ps with four
slices against 1.26 ps multiplexed; with the second complement (sigma_d 0.79 ps, sigma_x 0.44 ps:
commit 46244ec, 36 samples) 0.94 ps against 1.31 ps. The multiplexer's paths (p) were not run;
the select gates' group (two 2-fin transmission gates in each path, like a multiplexer's) sat at
the bench's own floor (0.11 ps duty, 0.29 ps spacing).

**The cold start each gives** (counts from kniq_seq's budget: reset to Bias 1, Bias 8, the band
search 89, the lock 32, the output register 1, 131 cycles; the correction rounds x slots x (wait +
count); CKL is the input divided by eight, 250 MHz at 2 GHz, 4 ns a cycle; the row's 3 us is 750
cycles). The
detector settles in about 8 ns, two cycles at 2 GHz: a wait of 2 cycles (today 4, set for 4 GHz's
500 MHz), the count of 8 decisions unchanged (CorrMeasCycles, the loops' dead band is on it).
Each loop takes seven decisions (five of the successive approximation, two calm) as today.

| Detector | Loops (integrators) | Slots a round | Correction, wait 4 / 2 | Cold start, wait 4 / 2 |
|---|---|---|---|---|
| today's kniq_qdet (for reference) | 4 | 4 | 336 / 280 cycles | 467 / 411 cycles, 1.87 / 1.64 us |
| four slices (each slot four decisions) | 14 (4 duty and 3 spacing loops, each a two-point search) | 4 | 336 / 280 | 467 / 411 cycles, 1.87 / 1.64 us |
| one multiplexed detector, every loop chopped | 14 | 14 | 1176 / 980 | 1307 / 1111 cycles, 5.23 / 4.44 us |
| one multiplexed detector, its common offsets chopped once (the duty on one phase, the spacing on one spacing) | 9 (4 + 1 duty, 3 + 1 spacing) | 9 | 756 / 630 | 887 / 761 cycles, 3.55 / 3.04 us |

Bench logic's cold start took one round more than seven at tt (518 cycles, kniq_seq's header): an
eighth round adds 90 cycles to the leanest multiplexed schedule (3.40 us). Only a shorter count (4
decisions a slot: 9 x 6 x 7 = 378, 509 cycles, 2.04 us) would bring one detector under 3 us, and
the count carries the loops' dead band against the comparator's noise: not studied.

**Which is better.** Four slices: the same duty floor, a fourth spacing no worse (better on these
figures), and a cold start of 1.6 to 1.9 us against 3.0 to 5.2 us for one detector at 2 GHz, where
the leanest multiplexed schedule misses the 3 us row by the count. The multiplexed detector is not
built: the runs do not favour it. What four slices cost against the specification's wording is one
slice and one comparator a phase (four DET bits): a departure from the text to be agreed, not a reading
of it.

## Not run

- The detector in the IP: the four slices in kniq_ana, DET[3:0], duty codes a phase, shift codes
  a phase, the both-edge DAC, the logic's per-phase loops and the model's plant are not built, so
  there is no trimmed quadrature or duty figure of this design (benches quad and duty not run on
  it). The floors above are the detector's alone.
- The comparator's own trip under mismatch: the comparators carry mismatch in the transient as
  the slices' loads, but the trips are of the detector's settled output; a comparator offset
  cancels in the chopped mean but for the two modes' gain difference (the bound printed above).
- The cross-terms, the settling time and the output common mode of the sized cell (base points
  only at tt, ss, ff); mismatch at ss and ff on any cell; more than 10 seeds (the rows ask for 20);
  a groups run on the sized cell (which group now carries the 0.58 ps of duty sigma is estimated,
  not measured); the mismatch plan's lead-ins against the old order under the fitted node
  resistance on transistors (the order's effect is shown on the plant of the tests and, for the
  old order, on the groups run's waveforms).
- A chop of the complements' own error (design note "Per-phase detector: the complement inverters
  carried the duty floor, and the phase's edge limits their sizing"): not built.
- A multiplexed detector: not built (section "One multiplexed detector or four slices").
- Doubled wire loads; the four slices' supply current (the segmented decks print none; each
  slice's tail draws about kniq_qdet's 14 uA).
- The model's cold start with per-phase loops: the figures above are cycle counts.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp`, `cells/kniq_qdac.sp`, `cells/kniq_qdet.sp`, `benches/dac.py`, `benches/trimbench.py` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
