# Trim error budget by corner: the detector at ss and ff, the three loops' quantisation and the duty sigma's owner

**What was out of date.** The datasheet's "Trim error budget" took the DACs' LSB and dither from
kniq_qdac and kniq_dac, called the both-edge shift DAC not built and took a both-edge shift to
leave the high time alone, read the line's static error from an old table (+0.35 / -4.40 / +1.58
ps), put the detector's mismatch at tt alone (10 seeds), and left out the three spacing loops'
quantisation, which piles onto the fourth spacing. It is now written from the cells as built
(kniq_qdet_pp at the sizing of commit 3bc8e54, kniq_ddac and kniq_sdac of commit 8f33fe1) at the
three corners, with the runs below. What it says: at tt and ff the duty row and spacings 0 to 2 fit (at tt only while the loop's second resting state is left out)
with 0.25 to 0.35 ps left for the items still to be filled, at ss neither does, and the fourth
spacing misses at every corner (2.2 to 3.3 ps against 2 ps).

## Runs

Transistors, schematic with estimated wire loads; bench det_pp on the sized cell (the cell of
commit 3bc8e54, unchanged to commit 5267b2a, at which the runs started); one ngspice a run
(KNIQ_PARALLEL=1, two runs side by side), on a machine shared with other simulations (load 8 to 10
on 8 cores); the figures read again from the runs' waveforms with `python3 benches/det_pp.py
--reread DIR --part P --seeds N` (or `--seed-list`) at commit 038566f, which prints each phase's
and each spacing's mean and sigma too (measurement unchanged).

| Run | Command | Seeds | Time | State |
|---|---|---|---|---|
| mismatch, ff, 2 ps step | `tclsh scripts/deck.tcl det_pp ff_0.735V_0C 1 --part mismatch --seeds 5 --settle 12 --max-step 2p` | 0 | 247 s of CPU (the job; seed 1 about 210 s) | failed: time step too small at 9.35 ns on the comparators' supply branch (design note "Bench det_pp: under mismatch at ff the 2 ps step stopped at the comparators' supply") |
| mismatch, ss | `... det_pp ss_0.665V_100C 1 --part mismatch --seeds 10 --settle 12 --max-step 3p`, stopped after seed 5 for the time | 1 to 5 | 4000 s wall (about 800 s a seed; CPU 0.85 to 0.95 of it by ps) | ran through |
| mismatch, ff | `... det_pp ff_0.735V_0C 1 --part mismatch --seeds 10 --settle 12 --max-step 1.5p`, stopped after seed 3 for the time | 1 to 3 | 3886 s wall (about 1295 s a seed) | ran through |
| groups, tt | `... det_pp tt_0.70V_25C 1 --part groups --seed-list 1,3,5,7,9 --settle 12 --max-step 3p` and, beside it, the same with `DECK_TEMP=25` (the same corner and temperature in a folder of its own, so that the two calls do not delete each other's) and `--seed-list 2,4,6,8,10`; read together with `--reread DIR --part groups --seed-list 1,...,10` | 1 to 10 (10 samples a group) | 3350 + 3355 s of CPU (57.4 min wall each, side by side) | ran through |
| quantisation (model) | `python3 scripts/trim_residual.py --seeds 200 --duty-lsb D --shift-lsb S` (D / S 0.175 / 0.360, 0.250 / 0.412, 0.170 / 0.344 ps: bench act's LSBs at tt, ss, ff; and the duty LSB doubled for the codes of a 40 or 60 % input) | 200 plants | about 10 s each | model |
| supply ripple on the ladders | a scratch DC deck (not committed): the corner's header, cells/kniq_ddac.sp and cells/kniq_sdac.sp, one copy of a cell at each of 27 duty and 23 shift codes (the shift DAC with G low and with G high), the code bits tied to VDD or ground, OUT held at vdd/2 (a source on an E-source that follows VDD; and fixed at the nominal vdd/2, which gave the same within 3 %), `.dc` of VDD over vdd - 5 mV to vdd + 5 mV | | about 70 s of CPU a corner | calculation |

## The detector at ss and ff (bench det_pp --part mismatch)

delvtrand = agauss(0, 0.020 / sqrt(nfin), 1) on all 343 device lines of the netlist copy and 47 of
the cell; the same seeds draw the same offsets at every corner (xdut's Nbot_p +5.08, +2.28, +7.01,
-3.27, +10.14 mV over seeds 1 to 5, as at tt): ss and ff repeat tt's first draws. Node resistances
36.9 to 53.9 kohm (ss) and 25.1 to 31.7 kohm (ff) over seeds and modes.

| Figure | tt (10 seeds, 40 samples; commit 3bc8e54's run) | ss (5 seeds, 20 samples) | ff (3 seeds, 12 samples) |
|---|---|---|---|
| duty, chopped, pooled: mean / sigma, abs(mean) + 3 sigma | +0.04 / 0.58, 1.78 ps | +0.29 / 0.67, 2.30 ps | -0.37 / 0.54, 1.98 ps |
| duty, each phase over its seeds | 1.51 to 2.09 ps | 1.09 to 3.23 ps (PH0 +0.90 / 0.78) | 1.17 to 2.05 ps |
| XOR, chopped | -0.01 / 0.16 ps | +0.07 / 0.24 ps | +0.04 / 0.13 ps |
| spacings 0 to 2 at rest (three loops) | 0.91 to 1.58 ps a spacing | pooled +0.15 / 0.61, 1.99 ps (a spacing: 1.44 to 2.33) | pooled +0.18 / 0.48, 1.62 ps (0.80 to 1.59) |
| the fourth spacing | -0.24 / 0.55, 1.89 ps | -0.44 / 0.76, 2.72 ps | -0.55 / 0.38, 1.70 ps |
| SEL 0 / SEL 1 trips, mean (sigma) | +0.70 (1.58) / -0.62 (0.76) ps | +1.05 (1.62) / -0.46 (0.98) ps | -1.19 (1.42) / +0.46 (0.43) ps |
| SEL 2 / SEL 3 trips, mean (sigma) | +7.19 (1.05) / -7.20 (1.03) ps | +7.97 (1.46) / -7.82 (1.31) ps | +6.22 (1.00) / -6.15 (0.85) ps |
| gains SEL 0 / 1 / 2 / 3 | | +4.49 / -4.57 / +7.66 / -7.60 mV/ps | +4.94 / -5.07 / +8.49 / -8.59 mV/ps |
| comparator residual after the chop, duty / spacing | 0.0038 / 0.0025 ps a mV | 0.0064 / 0.0032 | 0.0047 / 0.0021 |

What this says:
- ss is the hard corner: the duty spread is 15 % above tt's and its mean +0.29 ps (the nominal
  systematic there is +0.18 to +0.25 ps), and the XOR's own spread is half as large again as tt's
  (0.24 against 0.16 ps). With 20 samples the sigmas are good to about 15 %; the per-phase and
  per-spacing figures over 5 and 3 seeds are not (a sigma from three values), and the budget uses
  the pooled ones there.
- ff sits with tt (duty 0.54 ps, XOR 0.13 ps), its mean at the nominal -0.37 ps.
- The fourth spacing's mean is negative at every corner (-0.24 / -0.44 / -0.55 ps) and spacing 0's
  positive: with the same draws at every corner that is those seeds' draw (about sigma / sqrt(n),
  0.17 to 0.34 ps) as much as a systematic; no run without mismatch puts one there (the nominal
  spacing trips are within -0.04 to +0.08 ps and the duty trips equal over the slices).
- The comparator's residual after the chop stays under 0.0064 ps a mV: at the header's 6 mV sigma
  it is 0.02 to 0.04 ps, nothing in a root-sum-square.

## The three loops' quantisation (model)

scripts/trim_residual.py (new): TrimPP against the plants of scripts/trim_time.py (200 fixed-seed
plants: high times 10 ps short, 3 ps sigma; spacings 3 ps sigma; chop-cancelled slice offsets 0.8
/ 0.45 ps sigma) with linear DACs and ideal slices, to its frozen codes, then each phase's high time
and each spacing there. Every plant settled at every corner's LSBs.

| | tt (0.175 / 0.360 ps) | ss (0.250 / 0.412 ps) | ff (0.170 / 0.344 ps) |
|---|---|---|---|
| duty, each phase: mean / sigma | 0.00 / 0.07 ps | +0.01 / 0.10 ps | 0.00 / 0.07 ps |
| duty with the LSB doubled (a 40 or 60 % input's codes) | 0.14 ps sigma | 0.19 ps | 0.14 ps |
| spacings 0 to 2 | +0.05 / 0.16 to 0.17 ps | +0.03 to +0.06 / 0.22 ps | +0.03 to +0.04 / 0.17 ps |
| the fourth spacing | -0.15 / 0.34 ps, 1.19 ps | -0.16 / 0.45 ps, 1.50 ps | -0.12 / 0.34 ps, 1.14 ps |

- A spacing loop leaves more than its own LSB (0.16 ps sigma at a 0.36 ps LSB, the largest
  0.47 ps): the XOR reads half the difference of the two phases' duty residuals too.
- The fourth spacing carries minus the sum of the three loops' residuals: twice their sigma, and
  three times the mean that each loop's floor of its two searches' mean leaves (+0.05 ps each).
- Halving the shift LSB (tt, 0.18 ps) gives spacings 0 to 2 at 0.09 to 0.10 ps sigma and the fourth
  -0.05 / 0.18 ps (0.60 ps), but 3 of 200 plants then saturated on the 7-bit range: an eighth bit.
- The combination rule (RSS of the detector's and the quantisation's sigmas) holds in the model:
  with the slices' chopped trips drawn at tt's sigmas (`--duty-trip-sigma 0.58
  --spacing-trip-sigma 0.16`) the spacings come out at 0.44 to 0.47 ps sigma (rule: 0.47), the
  fourth at 0.55 ps (rule: 0.60), the duties at 0.54 to 0.63 ps (rule: 0.58).
- The model's DACs are linear at the mean LSB; kniq_ddac's steps are smaller about the middle
  code and up to 2.7 to 5.3 times the mean at the ends, kniq_sdac's up to 3.5 to 5.3 times the
  mean (bench act, which does not say where): the frozen codes of a large correction sit where the
  duty DAC's steps are larger. That is why the duty row is also given at
  twice the LSB; the shift DAC's, to be read again on its near-linear version.

## Supply ripple on the ladders (calculation)

The ladders, the gate dividers and the code drivers of both cells hang from VDD, so their gate
drives are fractions of VDD, and the devices sit near threshold. The scratch DC run gives each
DAC's current at each code for VDD +- 5 mV (the specification's 10 mV pp); times bench act's edge
move per uA (its moves at the end codes over the DC current there, the same corner), the change of
the edge moves:

| Corner | kniq_ddac: ripple of high time at code 256 / 320 / 384 / 448 / 64 (move there) | kniq_sdac: rising-edge ripple at codes 48 / 80 / 96 / 112 against code 64 |
|---|---|---|
| tt | 0.13 / 0.58 / 1.36 / 2.34 / 1.75 ps pp (0, +4.2, +14.4, +31.5, -14.6 ps) | 0.12 / 0.21 / 0.63 / 1.18 ps pp |
| ss | 0.37 / 1.05 / 2.02 / 3.18 / 2.49 ps pp (0, +8.6, +24.1, +46.6, -25.0 ps) | 0.28 / 0.32 / 0.80 / 1.33 ps pp |
| ff | 0.10 / 0.53 / 1.30 / 2.25 / 1.58 ps pp (0, +3.9, +14.0, +31.4, -14.4 ps) | 0.12 / 0.16 / 0.52 / 0.97 ps pp |

An edge move ripples by about 8 to 10 % pp of itself: the DAC current's relative sensitivity is
some 6 to 7 times VDD's (1.43 % pp). What the row reads of it: the duty row's and the quadrature
row's benches have a clean supply, so the budget reports it and does not add it; under the
specification's ripple a phase at a 40 % input's duty code (about +32 ps) would ripple by about
2.3 ps pp of high time and its rising edge by about half of that, and a spacing by about 9 % of its
own correction (neighbours at like codes cancel). Bench djit's row (4 ps pp; 1.89 ps at tt with
the present DACs at code 0) would carry the rising edges' share once the cells are in the IP. A
calculation, quasi-static: the ladder's 0.6 ns and the dividers' filters let about 0.8 of the
ripple through at 200 MHz (an estimate), the tap stage's own drive rises with VDD too (which
takes back some of the move's ripple, as the move goes as C / I^2 of that drive), and no transient
with ripple was run.

## Who owns the duty sigma (bench det_pp --part groups on the sized cell)

Each slice carries mismatch on one device group only, rotated over the slices with the seed; the
bench's drivers, kniq_bias and the other groups carry none. Sigma of the chopped trips over 10
samples a group (tt_0.70V_25C, the sized cell; transistors), against the groups run of commit
46244ec's cell (design note "Per-phase detector: the complement inverters carried the duty floor,
and the phase's edge limits their sizing"):

| Group (devices) | Duty, chopped: sigma (mean) | Duty, half difference SEL 0 - SEL 1 | XOR, chopped | Cell of 46244ec: duty / XOR |
|---|---|---|---|---|
| complement inverters (xinv_a to xinv_d: 8 devices, 12n/12p and 6n/6p lvt) | **0.31 ps** (+0.16) | 0.11 ps | 0.14 ps | 0.66 / 0.32 ps |
| select gates, dummies and decode (32 devices, 9 kit cells) | 0.01 ps (+0.08) | 0.03 ps | 0.06 ps | 0.02 / 0.06 ps |
| pair and tail (Nbot_p/n 4 fins, four Ntop, Ntail 14 fins at 80 nm) | **0.43 ps** (-0.06) | 1.25 ps | 0.09 ps | 0.33 / 0.13 ps |
| comparator (11 devices; no slice device: the bench's own floor) | 0.01 ps (+0.08) | 0.02 ps | 0.03 ps | 0.02 / 0.03 ps |

The four in root-sum-square give 0.53 ps of duty against the 0.58 ps with every device
mismatched (kniq_bias and the bench's drivers, and ten samples a group, the rest). So:

- **The complements no longer own the duty sigma: the pair and tail own the larger share** (0.43
  ps, about 55 % of the variance; the complements 0.31 ps, about 28 %). Sizing took the
  complements from 0.66 to 0.31 ps (the scratch estimate was 0.37 ps); the pair and tail's share
  rose from 0.33 to 0.43 ps (ten samples each: sigmas good to about 25 %), though the bottom pair
  doubled its fins and the tail went to 14 fins at 80 nm.
- The complement group's chopped duty trip follows its xinv_a NMOS (the group's probe) at -0.057
  ps a mV, correlation -0.98: one device, 5.8 mV sigma at 12 fins, carries nearly all of it; the
  first complement's threshold over PA's edge, as the header says.
- The pair and tail's chopped duty trip follows the spacing modes' top-pair lag ((SEL 2 - SEL 3) /
  2, 1.19 ps sigma over these samples) at +0.31 ps a ps, correlation +0.86, and not the bottom
  pair's NMOS (the probe, -0.28): as in the first cell, a common-mode property of the stack that
  both duty states see, and that the chop takes out only in part (the half difference it removes,
  1.25 ps, is three times what it leaves).
- The spacing modes' XOR spread (0.16 ps with everything) is the complements' (0.14) and the
  pair's (0.09).

## Proposal: a duty chop through one complement (not built, not run)

**Where the complement's error sits.** For an inverter whose output rises a delay d_r after its
input falls and falls a delay d_f after its input rises, the output's high time is T - L - D,
L the input's high time and D = d_r - d_f. In a duty state the bottom pair compares a signal in
phase with PA (high time h + e_i) with one in antiphase (T - h + e_a) and trips where the two are
equal: h = T/2 - (e_i - e_a)/2. With X the first complement (xinv_a, PA -> pa_b) and C the second
(xinv_c, pa_b -> pa_bb):

- SEL 0, PA against X(PA): e_i = 0, e_a = -D_X: trip T/2 - D_X/2;
- SEL 1, X(PA) against C(X(PA)): e_a = -D_X, e_i = D_X - D_C: trip T/2 - D_X + D_C/2;
- chopped mean: T/2 - 3/4 D_X + 1/4 D_C (the cell header's figure), 0.83 of one first
  complement's sigma of D with C at half X's fins.

Both states put X's error on the same side, so the chop cannot take it out.

**The change.** The bottom pair compares X's input with X's output in both duty states, and what
feeds X changes with SEL: SEL 0 feeds X from PA, SEL 1 from Y(PA), Y a second complement of PA
(its own inverter on PA). Then

- SEL 0, xin = PA against X(xin): trip T/2 - D_X/2 (as now);
- SEL 1, xin = Y(PA) (antiphase, -D_Y) against X(xin) (in phase, D_Y - D_X): output of the
  opposite sign (the chop), trip T/2 - D_Y + D_X/2;
- chopped mean: T/2 - D_Y/2. X's error cancels; Y's stays at weight 1/2.

The pair sees the same order of overlap and gap in both states (the p side, X's input, rises
before the n side, X's output, falls: an overlap at the start of the p side's high interval and a
gap at its end, as commit 2271329 made SEL 1), so the pair's and tail's error still cancels as an
offset. The logic does not change: SEL 0 and SEL 1 keep their meaning and their signs.

With Y as X (12n/12p lvt), the complements' term falls from 0.83 to 0.50 of one complement's
sigma (0.6 times); with Y at twice X's fins, to 0.35 (Y then loads PA more, and the phase's edge
slows: the term is the threshold over the edge's slope, which does not fall with size, design note
"Per-phase detector: the complement inverters carried the duty floor, and the phase's edge limits
their sizing"). The four-state rotation of that note (X and Y exchanged in a second pair of
states) keeps (D_X + D_Y)/4, 0.35 of one complement's sigma at equal sizes, but needs a third
select bit, two more slots a round and Y's input switched as well.

**Devices and loads.**
- Y: 12n/12p lvt on PA (two devices, 24 gate fins on each phase in its own slice).
- X's input multiplexer: two transmission gates (PA in SEL 0, 2, 3; Y(PA) in SEL 1), four devices
  of 2 fins, as the select gates of today (that group's share of the duty sigma: 0.02 ps,
  bench det_pp --part groups on commit 46244ec's cell).
- The same always-on transmission gate in front of xinv_b on PB's side, so that the spacing
  modes see PA and PB through like paths (a path on one side only broke the spacing chop once:
  design note "Per-phase detector: a second complement on one side broke the spacing chop").
- Removed: the second complements xinv_c, xinv_d (4 devices) and SEL 1's two bottom gates (4
  devices); the bottom pair's gates become bot_p = X's input (SEL 0, 1, 2) or PB (SEL 3), bot_n =
  pa_b (SEL 0, 1, 2) or pb_b (SEL 3).
- About device-neutral in the slice; each phase carries 24 gate fins more (about 2.4 fF at the
  kit's 0.1 fF a fin) and the load on PA changes with SEL (X's gates behind an on or off gate):
  the phases' loads by SEL state, which the loads' study measures, must hold it.

**Cost against the budget.** Nothing in the logic, the round or the cold start; the phases'
edges slow by about the added 2.4 fF (against 8 fF and 4.8 fF of first complements); the
transmission gate's own rise-against-fall adds at weight 1/2 in each state (its group sat at the
bench's floor). With the groups run's split, the change
alone takes the complements' 0.31 ps to about 0.19 ps and the duty sigma from 0.58 to about 0.53
ps (the pair and tail's 0.43 ps unchanged): 0.15 ps off the duty row at 3 sigma, 0.1 ps off each
spacing. It may also take some of the pair and tail's share, which is where most of the sigma now
sits: in today's cell SEL 0's overlap and gap last xinv_a's fall and rise delays on PA's edge and
SEL 1's last xinv_c's on pa_b's, so a stack error that scales with the overlap and the gap is
weighted differently in the two states and the chop keeps the difference; with the pair always on
X's input and output, both states' overlap and gap are X's delays (equal if Y(PA)'s edge is like
PA's). That is a reading of the correlation above, not a run.

**What else the pair and tail's share asks.** The chop cancels what the stack does the same way in
both duty states; what follows the top-pair lag is not that. Candidates, none run: the equal
overlap and gap of the change above; a still larger or longer tail (its share was the largest
single device of the first cell's pair group); the top pair's held state in the duty modes (top_p
high, top_n low) taken from a level that tracks the stack rather than the rails.
## Items to be filled, and today's figures

- The comparator's offset from a mismatch run (the header's estimate, 6 mV sigma, and bench quad's
  trips of -11.2 to +20.3 mV stand in): with the chop's residual of at most 0.0064 ps a mV it is
  under 0.15 ps even at 20 mV, and a root-sum-square draw of 0.02 to 0.04 ps at 6 mV.
- The comparator's noise: not measured; a noise of vn rms is vn / g of the quantity a decision (g
  4.5 to 5.2 mV/ps in the duty modes, 7.6 to 8.5 in the spacing modes), which the searches' last
  decisions carry into the frozen codes.
- The phases' loads in each SEL state: not measured; the codes are frozen at what each slot
  measured, and each phase's load differs between SEL 0/1 and SEL 2/3.
- The closed loop's second resting state: 1.40 ps at tt (the CI run of commit f280fa4), about 0.70
  ps on spacings 1 and 2 with opposite signs; zero once mended.
- kniq_sdac made near-linear: its steps about the trimmed codes and its own change of high time.

## Not run

20 seeds at any corner (the rows ask 20; ss ran 5 and ff 3 for the time); the detector's own
noise; mismatch in the DACs' transient; the cells in the IP and every trimmed bench on them;
doubled wire loads; 2 GHz; a transient with supply ripple on the ladders.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp`, `cells/kniq_qdac.sp` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
