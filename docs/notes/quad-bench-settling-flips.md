# Bench quad: the settling point moves after its ends are measured

**What failed.** With the lock deck's edge moves (all duty DACs at +-8, the quadrature DAC at
+-16) as the model, the settling of the logic's emulation (settle_codes) landed on codes that the
8-cycle windows at the dither's ends then contradicted: seed 1 at tt_0.70V_25C went through three
rounds of 8-cycle ends, moving one code a round, without settling (15 ns of session, 364 s of
CPU). Once the search ran in one-cycle windows first, seed 2 still flipped: its 8-cycle ends at
q = 5 sent the settling to q = 6, and the 8-cycle ends at q = 6 sent it back to q = 5.

**Cause.** The model adds each DAC's move on its own (a duty DAC's shift plus the quadrature DAC's
shift, each piecewise linear in its code); the settled codes (for seed 1: -6, -13 and q = -2) lie
well away from the codes whose moves were measured, and the two DACs' currents on one buffer
input do not add exactly. Seed 2 sits on the edge of the quadrature loop's decision: the
one-cycle and the 8-cycle windows at the same codes differ by a few hundredths of a ps, which is
enough to move q by one.

**Fix.** The search over codes runs in one-cycle windows of edge places (a quarter of the cost of
an 8-cycle window with its margin), each window put into the model, until the settling lands on
ends already tried; only then the two ends get their 8-cycle windows. The search stops where the
settling lands on two ends that both have 8-cycle windows (the logic's decision changes sign
between them, as the figure definitions allow), at most three rounds; a seed that does not stop
fails the bench. Seed 1 then settled after three one-cycle rounds and one 8-cycle round; seed 2
after two 8-cycle rounds (q = 5 and q = 6 both measured; the settling lands on q = 5).

**Record (bench quad, tt_0.70V_25C, 20 seeds, commit 0e74438).** 16 seeds stopped: 9 after one
round of 8-cycle ends, 5 after two, 2 after three. Seeds 6, 7 and 17 had not stopped after three
rounds (the quadrature code moved by one to three between rounds, the duty codes by one) and
failed the bench. Open: a criterion on the measured decisions alone (each loop's decision
changing sign between its two ends, and the quadrature loop's two-point search judged on its
own) would not depend on the model between measured codes; not built.
