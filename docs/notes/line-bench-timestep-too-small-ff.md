# Line bench: "time step too small" at ff, 0 C

**What failed.** At ff_0.735V_0C, 0 C, ngspice stopped on `Timestep too small` (time step 5e-24 s,
"trouble with node ckp") in 18 of the line bench's 65 decks, each at the input pulse's edge, with
the bench's 4 ps time step; the run, and with it the range rows, was void. tt and ss never did.

**Cause.** Not isolated: a convergence failure of the transient at the source's edge through
50 ohm into the receiver, with the fast corner's models. Gear integration at 4 ps and trap at 5 ps
failed the same way; trap at 3 ps and at 2 ps passed every deck that had failed (four tried).

**Fix.** The bench keeps 4 ps (its CPU time) and runs a deck that stops on a time step too small
once more at 3 ps, then at 1 ps, saying so in its output (`note: ... run again with a smaller
step`); any other failure, or a third one, voids the run as before.
