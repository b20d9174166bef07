# Bench loop on the per-phase trim: "time step too small" at tt with the 4 ps largest step

**What failed.** With the per-phase trim in kniq_ana (commit 362a710: a kniq_ddac and a kniq_sdac
on each buffer input, four kniq_qdet_pp slices with a kniq_cmp each; bench loop holding every
duty code at 256, every shift code at 64, SEL at 1), bench loop's transistor loop at tt_0.70V_25C
stops at 4 ps largest step with `Timestep too small; time = 2.327e-09, timestep = 5e-24: trouble
with node "ckp"`, after six `singular matrix: check node n.xdut.xdet0.ndpbg#di` warnings (the
internal drain of the slice's phase-load dummy Ndpbg, a 4-fin gate with drain, source and bulk on
VSS). benches/loop.py then ran the whole deck again at 3 ps, which passed (`signoff sim
signoff/kniq.toml loop --corner tt_0.70V_25C`, tree c2cac3b, transistors). Before the change tt
and ss passed at 4 ps and only ff needed 3 ps (design note 'Bench loop: "time step too small" at
ff with the 4 ps largest step'). At ff the 4 ps run now stops at 1.484 ns, with the same warnings
on n.xdut.xdet1.ndpbg#di (tree 99ee8c1), and goes on at 3 ps as before. ss passes at 4 ps.

**Cause (partly shown).** The same failure as the ff note's: one time point's Newton iteration
diverges while the bias is still starting up, and no shorter step recovers from the overflowed
iterate; the node that a singular-matrix warning names is the column the solver meets first in
that matrix, not a floating node. Short scratch runs of the same deck at tt to 2.6 ns (the
sign-off's header and netlist, one ngspice, 35 to 43 s each):

| Run (largest step 4 ps unless named) | Result |
|---|---|
| the deck as bench loop writes it | stops at 2.327 ns, the same warnings |
| Ndpbg left out of kniq_qdet_pp | reaches 2.6 ns |
| Ndpbg as two 2-fin devices (the same gate load) | reaches 2.6 ns |
| the deck unchanged, largest step 3.9 ps | reaches 2.6 ns |

A change of the step by 2.5 % mends it as well as a change of the dummy, so the runs do not show
that the dummy is the cause: they show a divergence that any small change of circuit or step
moves. Not tried: the run past 2.6 ns for each variant, other corners, and the Newton trace at
2.327 ns.

**Fix.** None in the cells. The bench's ladder (4 ps, then 3 ps, then 2 ps) keeps bench loop
running at every corner; the price is the 3 ps run at tt, and at tt and ff the CPU the stopped 4
ps attempt spent before it stopped. bench_cpu_s of bench loop (transistors, one ngspice at a time,
KNIQ_JOBS=1, on a machine shared with other simulations): 1348 s at tt (tree 99ee8c1; the first
run of c2cac3b gave the same figures), 1217 s at ss (4 ps throughout), 1450 s at ff, against the
CI run of 207ace0 with the earlier trim cells and the co-simulated integrators: 19.1, 19.1 and
24.0 CPU minutes (1146, 1146 and 1440 s), where tt ran at 4 ps. A largest step that passes at
every corner on the first attempt would take the retry out; none was tried here.

**What the 3 ps step changes besides the cost.** Bench loop at tt now runs at 3 ps, where the
earlier runs at tt used 4 ps: the lock figures at tt are not those of the same time step as
before (static phase error -1.909 ps against the CI run's -2.45 ps, the second resting state that
the 4 ps step makes: design note "Closed loop: the loop's own charge curve at a held VCTRL"), so
the change of the IP and the change of the step are not separated at tt.
