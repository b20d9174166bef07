# Per-phase detector: the duty chop left the pair's and tail's spread

**What failed.** In kniq_qdet_pp as first built, the duty modes' chopped trip kept 1.18 ps of
sigma over 40 samples (10 fixed seeds x 4 slices, every device with mismatch, tt, commit 4d43576)
and a systematic of +1.8 / +3.1 / +0.2 ps of high time at tt / ss / ff (no mismatch). Those two
alone put the duty row out of reach (5.6 ps of high time at abs(mean) + 3 sigma against the
2.5 ps that 49 to 51 % allow at 4 GHz) and, through the XOR, the rising spacings too.

**Where it sits.** Bench det_pp's `--part groups` (commit c28375f, tt_0.70V_25C, 10 fixed seeds,
settle 12; transistors, schematic): in each run every slice carries mismatch on one device group
only (the group rotated over the slices with the seed; bench drivers, bias and the other groups
without), 10 samples a group. Sigma of the chopped trips:

| Group (devices) | Duty, chopped | Duty, half difference SEL 0 - SEL 1 (what the chop removes) | Spacing (XOR), chopped |
|---|---|---|---|
| complement inverters (two INVx1) | 0.41 ps | 0.14 ps | 0.36 ps |
| select gates and decode (28 transmission-gate and dummy devices, 9 kit cells) | 0.11 ps | 0.14 ps | 0.29 ps |
| pair and tail (Nbot_p/n, four Ntop, Ntail) | **1.50 ps** | 0.67 ps | 0.24 ps |
| comparator (its 11 devices; no slice device) | 0.10 ps | 0.14 ps | 0.26 ps |

The comparator row is the bench's own floor: with no mismatch in the slice the four slices still
differ by 0.1 ps (duty) and 0.26 ps (spacing), their positions in the sweep (the rotation puts
each group on every slice). The select gates, which the first reading suspected, sit at that
floor. The pair and tail own the duty floor: their spread is common to SEL 0 and SEL 1 (1.89 and
1.35 ps each, 1.50 ps after the chop), and it follows the spacing modes' top-pair lag over the
seeds (correlation 0.76): a common-mode property of the stack, not its differential offset.

**Cause.** In SEL 0 the pair compares PA with pa_b = INVx1(PA), which switches a gate delay
later: at PA's rise both gates are high for a moment (both devices on, the current split), at PA's
fall both are low (the pair off, the tail node pulled down, then a surge when pa_b rises). The
two edges' effective crossings depend differently on the tail current and on the pair's mean
threshold. SEL 1 swapped the pair's inputs (pa_b on the p side, PA on the n side), which keeps
the same overlap at PA's rise and the same gap at its fall; but now the p side's high interval
starts with the gap and ends with the overlap, the reverse of SEL 0. An error tied to the
interval's two ends then keeps its sign in the trip and the chop does not take it out. The same
unequal ends carry most of the systematic (+1.9 ps at tt).

Single-device shifts (scratch runs: bench det_pp's deck through benches/det_pp.py's writer and
measure, the duty modes at +-3 ps on every phase, settle 12, tt, no other mismatch; the value
written into the cell, so all four slices carry it): Nbot_p +20 mV moved the chopped duty trip
by -0.4 ps, Ntop_pp +20 mV by 0.0 ps.

**Fix (commit 2271329).** SEL 1 now compares pa_b with a second complement pa_bb = INVx1(pa_b):
pa_b on the p side, pa_bb on the n side. At PA's rise pa_b falls first and pa_bb rises a gate
delay later (a gap), at PA's fall pa_b rises first and pa_bb falls later (an overlap): the p
side's high interval starts with an overlap and ends with a gap, as in SEL 0. An error tied to
the pair's handling of its inputs is then the same in both states and cancels like an offset,
while the output still changes sign with the duty error. What stays: the complement inverters'
own rise against fall (with equal edges the chopped trip keeps -3/4 of the first inverter's
rise-minus-fall delay and +1/4 of the second's).
PA keeps three gates' load (an off dummy in place of SEL 1's old gate).

Scratch runs of the fix (same scratch driver, tt, no mismatch; the variant run lacked pa_bb's
0.15 fF wire capacitor, which the committed cell has): chopped duty trip +0.18 to
+0.27 ps on the four slices (before: about +1.9 ps); with Nbot_p +20 mV -0.02 to -0.12 ps
(a move of -0.29 ps), with Ntop_pp +20 mV +0.17 to +0.26 ps (none), with Ntail +14 mV (two
sigma at 8 fins) -0.22 to -0.46 ps (a move of about -0.55 ps, the tail still the largest single
device). The fix's own bench figures (three corners, mismatch) are in design note "Quadrature and
duty: a measure a phase".
