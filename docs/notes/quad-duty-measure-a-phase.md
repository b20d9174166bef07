# Quadrature and duty: a measure a phase (a detector under study, not landed)

**State.** A per-phase detector, `cells/kniq_qdet_pp.sp` (one slice; four slices make the
detector), and its bench det_pp (`benches/det_pp.sp`, a plain deck of one point, and
`benches/det_pp.py`, which runs it in segments; in benches/sweeps.toml, `tclsh scripts/deck.tcl
det_pp CORNER 1 --part nominal|mismatch`). Nothing in CI and no parent uses the cell: it cannot
drop in under the present ports and modes (four DET bits instead of one, and codes a phase; below),
and kniq_ana, the logic, the model and benches quad, duty and trimbench are unchanged. The
quadrature and duty rows stay unmet (signoff/pending, trim-per-phase).

## Why the present trim cannot meet the two rows

Figures of the trim benches (datasheet, section "Trim benches"; transistors, bench quad at tt, 16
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
| 1 | PA_b / PA (swapped) | held | h(PA) < T/2 |
| 2 | PA / PA_b | PB_b / PB | XOR(PA, PB) high > T/2 |
| 3 | PB / PB_b (swapped) | PA / PA_b | XOR(PA, PB) high < T/2 |

XOR(PA, PB) is high for 2 s + h_B - h_A, s the rising spacing PA -> PB: SEL 2 and 3 measure
s - T/4 + (h_B - h_A)/2, the mean of the rising and the falling spacings, which is the rising
spacing when the two phases' duties are equal (not necessarily 50 %). Each mode has a chopped
partner: in SEL 1 the bottom pair's inputs are swapped (the output changes sign; the pair's, the
loads' and the comparator's offsets do not), in SEL 3 bottom and top are swapped and the output
inverted (the top pair's switching lag against the bottom pair's, which gave kniq_qdet's +4.1 /
-3.8 ps, changes its sign in x; the loads' and the comparator's offsets do not). The mean of the
two trip points cancels both kinds, as the present SEL 2/3 two-point search does.

Select width: two bits, shared by the four slices (SEL 0..3 as above), each slice with its own
kniq_cmp and DET bit. One detector holding all sixteen modes (each phase's duty and each spacing,
each chopped) would need four select bits and a sixteen-slot round (below, the cold start).

Loads: every phase drives two kit inverters (its own slice's complement and the previous slice's)
and transmission gates in two slices. In a slice, PA and PA_b see three gates each and PB and PB_b
two and an off dummy gate each, so the two complements carry equal loads; with the four slices in
one mode every phase carries the same load. The complement inverter's rise and fall delays shift
the two crossings of PA and PA_b by different amounts: half their difference (weighted by the
edges) is a systematic trip of the duty modes that the chop does not cancel (figures below); in
the spacing modes both slices' crossings shift alike.

## Figures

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
  cycles, 2.83 us, too close to 3 us. One detector with sixteen modes would need sixteen slots
  a round (192 cycles): seven rounds are 1344 cycles, 5.4 us, before the band search and the
  lock: the row would be lost. These are counts, not runs of the model.

## Not run

- The detector in the IP: the four slices in kniq_ana, DET[3:0], duty codes a phase, shift codes
  a phase, the both-edge DAC, the logic's per-phase loops and the model's plant are not built, so
  there is no trimmed quadrature or duty figure of this design (benches quad and duty not run on
  it). The floors above are the detector's alone.
- The comparator's own trip under mismatch: the comparators carry mismatch in the transient as
  the slices' loads, but the trips are of the detector's settled output; a comparator offset
  cancels in the chopped mean but for the two modes' gain difference (the bound printed above).
- The cross-terms and the settling time with 16 periods of settling, and at ss and ff; mismatch
  at ss and ff; more than 10 seeds; which of the slice's devices carries the duty modes' spread
  (the scratch run above shows only that it is the slices' own).
- A complement with equal rise and fall delays at its load (the duty modes' systematic trip).
- Doubled wire loads; the four slices' supply current (the segmented decks print none; each
  slice's tail is kniq_qdet's).
- The model's cold start with per-phase loops: the figures above are cycle counts.
