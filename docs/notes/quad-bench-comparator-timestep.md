# Bench quad: the comparator deck's time step collapses

**What failed.** The comparator alone on a slow ramp (clock through kit INVx1 and INVx2, inputs
through 40 kohm and 40 fF) stopped with "Timestep too small ... trouble with node
xcmp.xck_b.n_m0_d" at 14.3 ns with a largest step of 5 ps (uic and from an operating point
alike), and at 2.3 ns with gear integration.

**Cause.** Not found; the node is the drain of the kit inverter that makes the comparator's ckb.

**Fix.** A largest step of 4 ps (what the other decks use; 62 points a 4 GHz cycle) runs; where
a collapse happens anyway, the bench reruns the deck once with half the largest step.
