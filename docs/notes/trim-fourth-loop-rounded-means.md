# Per-phase trim: a fourth spacing loop and rounded means

**What changed.** Two changes of the per-phase trim's algorithm (TrimPP, model/kniq/logic.py) and
its first RTL, rtl/kniq_trim.sv, which runs it cycle for cycle:

1. The fourth spacing, PH270 -> PH0, was the remainder of three spacing loops and carried their
   summed residuals. Slice 3's XOR, read in the same SEL 2/3 slots, is now a fourth spacing loop,
   and the ring's closure error (the four loops' means must sum to zero round the ring; E, their
   sum, need not) is spread over the four spacings: phase k sits at sum(m_0 .. m_k-1) - k E / 4,
   rounded, so each spacing keeps -E/4 (least squares) in place of one spacing taking -E.
2. Each loop's frozen value is the rounded mean of its two chop searches, not the floor of half
   the sum (which left -0.12 to -0.16 ps on the fourth spacing). Ties (an odd sum) round to the
   even value: round_half(-s) = -round_half(s) (symmetric), and over values of both parities the
   ties cancel (no lean). The closure's quarter codes round the same way (round_quarter).

**How a fourth loop is read.** In one chop state every slice's trip carries the chop's offset
(about 7.3 ps, the same sign on every slice): the four own-state trips sum to some 29 ps, so the
ring cannot put all four spacings at their own-state trips at once. Three loops can: in a spacing
slot one spacing takes the remainder (the ring's break). Two configurations: A, the remainder on
spacing 3, loops 0 to 2 decide; B, the remainder on spacing 1, loop 3 alone decides (loops 2 and 0
drive their steps there too but do not decide). A round is SEL 0, 1, 2A, 3A, 2B, 3B: six slots in
place of four. Each search decides in one configuration only. Rotating the break over all four
spacings (each loop deciding in three of four rounds, four slots a round) settled on straight-line
DACs but not on bench act's measured shift DAC (design note "Per-phase trim: a rotating ring break
and faster walks did not settle").

**Saturation by clip, per configuration.** The own slot's clip (rule 2) counts a chop state's
decisions in one configuration taken on clipped codes: clip_own has four counters, [2 cfg +
state]. With one counter a state, A's clipped decisions and B's unclipped ones alternated, the
count never reached two, and the misled searches ran into their range (rule 1) instead: the four
plants of tests/test_trim_pp.py's own-clip test. The means' clip (rule 3) is kept as the mirror's
rule, but with two configurations a means' clip comes with an own-slot clip: a sampled search
(200000 random pairs of own-state values, -64 to 63 and -40 to 40) found none without one chop
state clipping in both configurations. On 3000 random plants (spacings within +-14 ps, chop
offsets within +-8 ps, straight-line DACs; a scratch run) the trim settled on 1000 and saturated
by rule 1 on 1953 and by rule 2 on 47, never by rule 3; no bench case reaches it.

**Where the trim leaves the phases** (model: `python3 scripts/trim_residual.py --seeds 200
--duty-lsb D --shift-lsb S` with bench act's LSBs, D / S 0.175 / 0.360 tt, 0.250 / 0.412 ss,
0.170 / 0.344 ff; ideal slices; before: commit 31244ed's tree, after: this change with the
constants below; mean / sigma: abs(mean) + 3 sigma, ps):

| Corner | Spacings 0 to 2, before | The fourth, before | Spacings 0 to 2, after | The fourth, after |
|---|---|---|---|---|
| tt_0.70V_25C | +0.05 / 0.16 to 0.17: 0.54 to 0.58 | -0.15 / 0.34: 1.19 | -0.01 to +0.01 / 0.17 to 0.21: 0.51 to 0.64 | 0.00 / 0.19: 0.57 |
| ss_0.665V_100C | +0.03 to +0.06 / 0.22: 0.70 to 0.73 | -0.16 / 0.45: 1.50 | -0.01 to +0.01 / 0.19 to 0.24: 0.57 to 0.72 | +0.01 / 0.20: 0.60 |
| ff_0.735V_0C | +0.03 to +0.04 / 0.17: 0.55 to 0.56 | -0.12 / 0.34: 1.14 | -0.02 to +0.02 / 0.15 to 0.20: 0.48 to 0.61 | +0.01 / 0.18: 0.56 |

The same with the slices' chopped trips drawn at the measured sigmas (`--duty-trip-sigma 0.63
--spacing-trip-sigma 0.21` tt, 0.67 / 0.24 ss, 0.54 / 0.13 ff; the Trim error budget's
detector items, the means not drawn):

| Corner | Spacings 0 to 2, before | The fourth, before | Spacings 0 to 2, after | The fourth, after |
|---|---|---|---|---|
| tt_0.70V_25C | 1.48 to 1.57 | -0.01 / 0.58: 1.75 | 1.47 to 1.61 | +0.04 / 0.53: 1.64 |
| ss_0.665V_100C | 1.59 to 1.77 | -0.11 / 0.71: 2.26 | 1.61 to 1.82 | +0.01 / 0.54: 1.62 |
| ff_0.735V_0C | 1.23 to 1.33 | -0.08 / 0.52: 1.65 | 1.31 to 1.45 | +0.04 / 0.44: 1.35 |

The fourth spacing falls to the others' level. Spacings 0 to 2 gain little or lose up to 0.1 ps:
the duty trips' half differences, which the XOR reads, telescope round the ring and are not
spread, and the closure's rounding to whole codes adds about 0.15 ps of sigma a spacing
(sqrt(2/12) LSB). An arithmetic estimate made before the change (1.5 / 1.7 / 1.3 ps for the fourth spacing) agrees
with the model's 1.64 / 1.62 / 1.35 ps to 0.15 ps. By the budget's rule (a spacing after the
spread: sqrt(3/4 sigma_x^2 + sigma_d^2 / 2) from the detector, in RSS with the quantisation):
0.48 / 0.52 / 0.40 ps from the detector and 1.55 / 1.66 / 1.31 ps with the quantisation, on every
spacing, means taken as equal on the four slices (to be read again from det_pp's trips a seed).

**Cold start.** Run: `python3 scripts/trim_time.py --corners` (200 fixed-seed plants a case,
bench act's measured kniq_sdac tables filled in linearly, the chop's +-7.3 ps, the corner's duty
LSB; RATE 0, times at 2 GHz, CKL 250 MHz). Each step of the change, the worse of the two chops a
corner, slowest plant in CKL cycles (and us at 2 GHz):

| Algorithm | tt | ss | ff |
|---|---|---|---|
| Before (three loops, wait 4, count 4, two calm decisions; 8-cycle slots) | 609 (2.44) | 641 (2.56) | 785 (3.14) |
| Four loops in A and B, wait 3 at RATE 0, count 4, two calm | 788 (3.15) | 882 (3.53) | 996 (3.98) |
| the same, count 2 | 568 (2.27) | 636 (2.54) | 718 (2.87) |
| the same, one calm decision | 537 (2.15) | 605 (2.42) | 687 (2.75) |
| the same, the shift codes in two register stages (as landed: two more wait cycles a round) | 556 (2.22) | 627 (2.51) | 711 (2.84) |

As landed, median / p90 / slowest: tt 322 / 386 / 556 cycles (1.29 / 1.54 / 2.22 us), ss 327 /
499 / 627 (1.31 / 2.00 / 2.51 us), ff 354 / 573 / 711 (1.42 / 2.29 / 2.84 us); in slots of 5
cycles 64.4 / 77.2 / 111.2, 65.4 / 99.8 / 125.4, 70.8 / 114.6 / 142.2. Before, median / p90 /
slowest in 8-cycle slots: tt 48.1 / 61.1 / 76.1, ss 48.1 / 69.1 / 80.1, ff 53.1 / 79.1 / 98.1.
At RATE 3 (4 GHz) a slot is 6 cycles.

- The wait by RATE: the slices settle in about 8 ns (kniq_qdet_pp's header: 7.97 ns); the wait
  (counted from the codes' change, the comparator's decision at the wait's last edge) is the
  cycles that cover 8 ns at the highest input of each RATE band: 3 at RATE 0 and 1 (9.6 and 8.0 ns
  at 2.5 and 3.0 GHz), 4 at RATE 2 and 3 (9.1 and 8.0 ns). At 2 GHz 3 cycles are 12 ns. The SEL 0
  slot after the spacing slots waits two cycles more: the spread means' shift codes take the SEL
  3 decision two cycles late (the codes' two register stages, from the searches' registers).
- The count, 4 -> 2 cycles: two ones or two zeros decide, one of each is a dead-band (calm)
  decision. The comparator's noise (an estimate, 0.07 ps a decision in the spacing modes, 0.12
  ps in the duty modes) is under an LSB, so the longer vote only mattered within about 0.2 ps of
  a trip, where a one-LSB dither lies anyway. Not run on transistors.
- One calm decision (TrimSettleDecisions 2 -> 1): a search is calm after one reversal at one LSB
  or one dead-band decision; the residuals above are with it.

The median cold start is about 218 + 354 = 572 cycles (2.3 us at 2 GHz, a calculation with the
pre-trim budget's 218 cycles), within 3 us. The slowest plants are not: 218 + 711 = 929 cycles,
3.7 us at ff, 3.4 us at ss, 3.1 us at tt: the specification's 3 us is missed by the slowest plant
at every corner, and the aim of 2.7 us with it. The p90 in all is 2.4 / 2.9 / 3.2 us (tt / ss /
ff): within 3 us at tt and ss, within 2.7 us at tt only. The tail is
plants whose searches end their successive approximation short of a trip that lies in the shift
DAC's compressed end (at ff bench act's table spans +16.4 / -27.0 ps): they walk one LSB a round.
The fourth loop's two extra slots a round cost about 20 % at the median against three loops on
the same constants. What was tried to shorten the tail and did not settle is in the design note
"Per-phase trim: a rotating ring break and faster walks did not settle".

**The RTL.** rtl/kniq_trim.sv: ports of the interface contract; WaitCyclesP is four 4-bit waits
(one a RATE), the other parameters as the contract. The searches' next values are made ready for
both values of their slice's bit and chosen by it; the shift codes are a register, the duty codes
combinational from the registers (an add and a mux); the shift codes come from the searches'
registers in two register stages (the phases' relative codes, then their centring and clip), so
no path runs from DET into the ring's arithmetic; the flags are judged three cycles after a
decision, and settled rises two cycles into the rest, when the shift codes hold the means.
Scratch syntheses and floorplans (the flow's slow Liberty, wire-load estimate, 2.0 ns clock,
kniq_ctrl's constraints): the first version, one stage fed from the next state, -2.18 ns at the
clip flag's register, the worst path from clr_i (800 ps of input delay) through the spread and the
centring; with no path from DET and the flags judged from registers, still one stage fed through
clr_i's choice of the starts, -2.25 ns (again from clr_i); in two stages from the registers alone
-0.64 ns at the second stage (the centring); with the centring's maximum and minimum as a tree
and the middle code added by a bit flip -0.22 ns at the first stage; with the means' spread in
balanced sums (as landed) -0.17 ns at floorplan (rst_ni's recovery at the set and reset pins,
the data paths less), -28.7 ps after placement, +13.6 ps after the clock tree and the setup
repair. The flow's hold repair then stopped on a tool error (ODB-1200: a buffer inserted before
a load pin of a kit adder cell, HAxp5's SN; the same with the hold margin at 0). With the
platform's adder map left out of synthesis (ADDER_MAP_FILE empty: the adders built of the kit's
plain gates) the flow went on: +253.8 ps after placement, +233.9 ps after the clock tree, +155.1
ps after global routing, no hold violation; routed with no router violation, and timed by
scripts/flow_timing.tcl on the routed block with its extracted parasitics: setup +230.5 ps, hold
+71.2 ps at the slow corner; setup +808.7 ps, hold +30.8 ps at the fast corner; 424 registers,
all clocked. kniq_ctrl's flow, with kniq_trim inside, may meet the same tool error where the
adder map is in. Bench: tests/logic/kniq_trim_tests.py (cocotb 2.1 on Icarus 13, -g2012), run by
tests/test_trim_rtl.py: every port and every state register compared every cycle against TrimPP
on eight cases (straight-line plants at RATE 0 and 3 with a clear, holds and en low; bench act's
measured table at tt with the chop's offset; three random DET streams of fixed seeds with holds,
clears and en low, one at the rails; an own-slot clip, rule 2; an asynchronous reset in a run):
8 of 8 pass, 21,252 cycles compared, none differs (40 to 80 s). By hand, once, on a copy of the tree with round_half's
tie sent to the odd value: 5 of 8 cases failed with cycles differing (9 of 1121, 103 of 467, 2 of
282, 3544 of 6004, 3328 of 6004 cycles). Yosys (`read_slang`, `synth -top kniq_trim`): no latch,
5466 generic cells (Yosys's own gates) of which 420 flip-flops as landed (the first, one-stage
version: 7029 and 356 with a 12-bit internal width, 7161 with 14 bits).
