# Logic bench on the plant a phase: a slot's count reads a slice still settling

**What failed.** With the per-phase trim of commit 5ffb9e4 (waits of 3, 3, 4, 4 cycles by RATE, a
count window of 2 cycles, settled after one calm decision; first seen before it landed) the logic's mirror around the model's
plant a phase settles at ss with a duty loop up to 1 ps (three to four duty codes) from its slices'
chopped trip, where a search at its trip leaves a loop within one code of it. Scratch runs of bench
logic (the trim's and the logic's RTL before they landed, the plant a phase; model): at ss, 4 GHz,
40 to 60 % input, PH90's duty loop ended +0.48 to +0.97 ps from the chopped trip against a
one-code step of 0.21 to 0.29 ps. (At ff, 2 GHz, 45 % two spacing loops end about 1.1 ps from
their trips against 0.8 to 1.0 ps allowed; there the slices settle well within the wait, 0.75 and
1.02 ns against 12 ns, and that case's cause was not isolated.) On the trim as it landed (its
shift codes in register stages; `signoff sim signoff/kniq.toml logic --corner tt_0.70V_25C`) the
40, 45 and 55 % cases at ss and 4 GHz settle within the check, 60 % does not: PH90's duty loop
+0.46 ps against a step of 0.21 ps; ff at 2 GHz and 45 % as before.

A trace of one case (ss, 4 GHz, 40 %, slice 1, the mirror and the plant alone): the SEL 0 slot
starts with the slice's output at -184 mV, left by the SEL 3 slot before it, in which slice 1's
spacing is the one that takes the ring's remainder (its reading about 23 ps from the trip); the
settled output in SEL 0 is +7.5 mV. After the 5 cycles of wait (4 and the SEL 0 slot's one more,
10 ns) the output is +2.6 mV and the count's two cycles read 1, 1: right. In the SEL 1 slot after
it the output starts at +4.6 mV and settles towards -0.3 mV (the search 0.06 ps past its trip):
through the 4 cycles of wait it reads +4.55, +2.54, +1.16 and +0.41 mV, and in the count's two
cycles +0.04 and -0.13 mV, bits 1 and 0: a count of half the window, which decides nothing and
counts as calm, where the settled output would have read 0 twice.

**Cause.** The slices' two time constants (the integrating node, 1.76 ns in the duty modes at ss,
and the ripple filter, 2.30 ns; bench det_pp's fitted node resistance and kniq_qdet_pp's filter,
times the corner's r_scale and c_scale) put the slice's output within 1 % of a step only after
about 13 ns. A slot that follows the ring's remainder starts from a reading far from the trip, and
a search close to its trip needs its output to settle to a fraction of a millivolt. With a count
of two cycles, one cycle read before the output crosses zero already gives a calm decision.

**Fix.** Not made here: the wait and the count window are the trim's (kniq_pkg's TrimWaitRate0..3,
TrimMeasCycles, TrimSettleDecisions). Bench logic keeps its check (each loop within 1.5 of its own
code's step of its slices' chopped trip, the spacing loops with half the two phases' duty steps
added) and lists the cases where it misses. Candidates: a longer wait after a SEL 3 slot, a count
window of 4 (the earlier 4 cycles), or two calm decisions to settle.
