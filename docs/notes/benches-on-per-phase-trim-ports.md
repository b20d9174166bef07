# Benches on the per-phase trim's ports: what broke besides the port lists

Commit 362a710 changed kniq_ana's ports (DET0..DET3 in place of DET; duty codes DU0..DU3 of 9
bits and shift codes SH0..SH3 of 7 bits in place of the pair-mode codes A_*, B_*, C_*, D_* and
Q_*) and its leaf blocks (kniq_ddac, kniq_sdac, kniq_qdet_pp in; kniq_dac, kniq_qdac, kniq_qdet
out). Besides the instance lines, three things failed or would have.

**Bench charge's deck had lost its EARLY_N before this change.** benches/charge.sp's instance of
kniq_ana_charge passed 54 nets to 55 ports: EARLY_N, added to kniq_ana by commit 9d64525, was
never added there (the port test, tests/test_ana_instances.py, read loop.sp and djit.sp only).
ngspice refuses such an instance (`Too few parameters for subcircuit type ...`, a two-line deck
here), so the deck as committed did not run on any tree from 9d64525 on; how the later scratch
runs of bench charge were made was not checked. Fix: the instance carries every port (EARLY_N
after EARLY), and the port test reads charge.sp too, with a test that bench loop, charge and djit
hold every duty code at 256 and every shift code at 64 from kit inverters, with no code net shared
by two phases.

**Bench act would have defined both actuators twice.** benches/act.py appended cells/kniq_ddac.sp
and cells/kniq_sdac.sp to its copy of the sign-off's netlist, which did not hold them. Now that
they are leaf blocks of the library the netlist holds them, and the copy would have carried each
subcircuit twice (ngspice keeps the first and warns), and --sdac-cell's earlier cell would have
lost to the netlist's. Fix: netlist_with_cells keeps the netlist's own definition, appends only a
missing one, and takes the netlist's kniq_sdac out where --sdac-cell gives another (tests in
tests/test_act_netlist.py). Not run at a corner after the change.

**Bench line's --skew deck started the new DACs' filters at zero.** The deck starts from zero
(uic) and set the earlier DACs' bias filters (gn, gp) to the bias's operating point. kniq_ddac and
kniq_sdac have no bias line but filtered ladder and gate-divider nodes of some 0.5 ns (R times C,
an estimate), which under uic would start at 0 V and still move in the window that starts 1.2 ns
in. Fix: a small operating-point deck of one kniq_ddac at 256 and one kniq_sdac at 64 (dac_op_deck)
gives those nodes' voltages (at tt, a scratch run: the duty DAC's ladder output 0.348 V, the shift
DAC's 0.340 V and 0.363 V), and the skew deck starts every DAC's nodes there. A 0.3 ns cut of the
skew deck ran (scratch, tt), then bench line --skew at each corner (`tclsh scripts/deck.tcl line
CORNER 1 --skew`, tree 34e01da, transistors): tap_skew_ps 0.168 / 0.108 / 0.057 ps at tt /
ss / ff (rising edges; falling 0.357 / 0.303 / 0.211 ps), duties 45.4 to 45.5 / 44.8 to 44.9 /
45.9 to 46.0 %, against 0.08 / 0.07 / 0.02 ps and 47.8 / 46.4 / 48.5 % on the earlier cells
(commit fc829be's, kniq_dac at code 0 on each buffer input; README's scratch runs). CPU 195 /
290 / 311 s. At tt the four rising errors (+0.058, -0.168, +0.051, -0.130 ps) do not sum to zero
(-0.19 ps): each is taken over the edges of its own phase from the window's start, six cycles,
so a phase still moving across the window shows there; not looked into.

**Not mended: bench dac.** Its first part reads the analog IP through benches/trimbench.py's copy
of kniq_ana and steps the earlier DACs by their pair-mode codes, which the IP no longer has; its
second part is reached only after the first. It is out of signoff/kniq.toml (no row read it) and
in no configuration; its docstring says so. Bench det (the earlier shared detector, a plain deck
that includes its cells) moved to benches/sweeps.toml and runs there (`tclsh scripts/deck.tcl det
tt_0.70V_25C 1`, tree 34e01da: gain_q_mv_per_ps 8.59, offset_qchop_ps 0.19, cmp_ok_all 1; 15.2
minutes of CPU).

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp`, `cells/kniq_qdac.sp`, `cells/kniq_qdet.sp`, `benches/dac.py`, `benches/trimbench.py` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
