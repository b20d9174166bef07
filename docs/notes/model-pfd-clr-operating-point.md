# Bench model: the PFD deck's operating point failed at ff once the PFD had its clear port

**What failed.** On the merged tree (kniq_pfd with CLR), bench model at ff_0.735V_0C stopped at its
PFD deck: "Transient op failed, timestep too small", "The operating point could not be simulated
successfully". The deck held CLR low (not cleared) from the start; tt and ss had passed so.

**Cause.** With CLR low, the PFD's reset loop has more than one DC solution (the PFD bench's header
says the same), and at ff the operating point did not converge to any.

**Fix.** As the PFD bench does: CLR high at the operating point (the PFD's defined state), driven
by a kit inverter from a PWL source, falling at 20 to 30 ps, before REF's first edge at 100 ps.
The PFD deck alone at ff then ran (Kpfd 1.017, offset 0.23 ps, 29 s of CPU); the whole bench at ff
was not rerun after the fix.
