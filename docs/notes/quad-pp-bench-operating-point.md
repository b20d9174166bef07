# Bench quad on the per-phase trim: the operating point failed with gmin stepping left out

**What failed.** The first session deck of benches/ppbench.py (bench quad at tt_0.70V_25C, seeds 1
and 2, the whole kniq_ana with VCTRL held and the slices' integrating nodes held together) took
the former trim bench's solver options, `.option method=trap rshunt... klu gminsteps=0` (straight
to source stepping, which served the IP less its loop). Both sessions stopped before the first
time point: "singular matrix: check node n.xdut.xdet1.ndptg_a#di", then source stepping failed,
then "Transient op failed, timestep too small" (run build/sim/quad/tt_0.70V_25C, tree of commit
362a710 with the bench's first version, transistors).

**Cause.** The node named is the internal drain node of one of the detector slice's phase-load
dummies (kniq_qdet_pp's Ndptg_a, a device whose gate alone carries a signal, its source, drain and
bulk on VSS): with gmin stepping left out, such nodes of the four slices (and of the sdac's and
ddac's gate dividers, which the dynamic gmin run named next) have no DC path strong enough for the
first Newton steps of source stepping.

**Fix.** `.option method=trap klu rshunt=1e10` and ngspice's default gmin stepping: a scratch run
of the same deck to 0.3 ns (`ngspice -p` on a copy with `.tran 1p 0.3n 0 1p`) went through
"Starting dynamic gmin stepping ... Dynamic gmin stepping completed" and ran on; every session
since starts so. rshunt at 10 Gohm adds at most 70 pA a node, against the tens of nA that the
bench reads from the held sources.

**Still.** Some draws' operating points fail even so: in the run of commit 995a50c, seed 3 at tt
("True gmin stepping failed ... source stepping failed ... Timestep too small; initial timepoint:
trouble with node xdut.xline.xrx.xn"), and in the runs of commit 44a5e09 onward, which hold the
slices' filtered outputs together as well, seeds 3 and 4 at tt and bench duty's 40 and 60 % inputs
(no mismatch). Those sessions start again as a power-up (supplies ramped from 0 over 100 ps,
`uic`, every time of the job 5 ns later: benches/ppbench.py's POWER_UP_SHIFT), which costs some
5 ns of transient, about 7.5 core-minutes at the 1 ps step; each job prints `*_power_up`. That
the outputs' 0 V source makes the operating point harder is likely (seed 4 converged without it)
but was not tested on its own.
