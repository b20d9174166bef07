# Bench loop: "time step too small" at ff with the 4 ps largest step

**What failed.** At ff_0.735V_0C, 0 C, the transistor loop of bench loop (benches/loop.sp as
benches/loop.py writes it, largest time step 4 ps) stops with `Timestep too small; time =
1.55213e-09, timestep = 5e-24: cause unrecorded` (commits aa51448, fa991cc and 13aaffa, band 4),
while the bias is still starting up and the line gives its first edges. benches/loop.py then runs
the whole deck again at 3 ps, which passes, and ff costs about a third more than tt. tt and ss
pass at 4 ps.

**Cause.** Not a floating node and not a singular circuit: one time point's Newton iteration
diverges, and the simulator cannot come back from it.
1. At the last accepted point (1.552128 ns) the shaping cell's n output (tsn) is falling through
   the tap stage xdut.xline.xtapsn: its input at 0.187 V, midl at 0.432 V, its loop-side output
   (dls_n) at 0.363 V, both inverters in their high-gain region. dls_n has no user: it carries its
   0.15 fF wire, next to about 0.1 fF of gate-drain capacitance of its own 3-fin output stage.
2. The attempt at 1.556128 ns (a 4 ps step): the first Newton update moves tsn by -55 mV and midl
   by +0.10 V, and the linearized output stage throws dls_n to -0.62 V, 0.62 V below ground. There
   the output stage's channel is open at its drain, and its gate-drain charge couples the
   excursion back into midl: midl 0.95 V (above VDD), dls_n +0.86 V, then midl 0.53 / dls_n -1.00
   V, 2.68 / 4.67 V, 13.1 / 49.8 V, and on to 7e37 V at the 26th iteration, where the matrix
   holds non-finite entries and KLU stops (`KLU Matrix is SINGULAR`, numerical rank 849 of 10747).
   The kit's BSIM-CMG (Verilog-A through OSDI) has no voltage limiting (no `$limit` in its
   source): nothing bounds an iteration's step in gate or drain voltage, as ngspice's own MOS
   models do. And ngspice 45 gives every transient point at least 100 iterations (its Newton loop
   raises any limit under 100 to 100), so a diverging attempt goes on until it overflows: itl4
   (default 10, and 40 in the earlier trial) has no effect.
3. Every retry (0.5 ps, 62.5 fs, ... 5e-24 s) starts from that overflowed iterate: an OSDI device
   is evaluated at the last iterate (ngspice's built-in devices extrapolate their own voltages from
   the accepted points at a new time point; the OSDI interface does not). Each retry's first
   matrix is singular at once, so no step size recovers, and `cause unrecorded` follows (no node
   failed the convergence test: the factorization did).

The singular-matrix warnings of the earlier runs (n.xdut.xcpn.ngn3_tp#t, xdut.dnn,
xdut.xpfdn.rst) and of these (n.xdut.xpfdn.xearly_ff.nm12#t, n.xdut.xcpn.nsnk_3#di) name whichever
column KLU meets first in the overflowed matrix: they change from run to run and are not the
cause. None of those nodes floats: `#t` is a BSIM-CMG instance's thermal terminal (its optional
fifth port, left open, which ngspice makes an internal node and the model holds at zero with
shmod = 0) and `#di` its internal drain; kniq_cp's gn3 is tied to VSS by Ngn3_off whenever ICP3 is
low (code 3 here), with both devices of its transmission gate off; DN is driven by the PFD's 8-fin
output inverter at all times (low during CLR); the PFD's rst is the kit NAND2x1's output, held high
through its PMOS while CLR is high. A `show all` after the stop gives every device at that
iterate: node potentials up to 7e37 V and NaN derivatives in some devices (xdut.xqdac90.ncur1).

**How it was traced.** Scratch copies of the deck that bench loop wrote at ff (run `ffbase`
below), cut at 1.6 to 8 ns, run with `ngspice -b` and the start-up file signoff writes
(transistors). The trace comes from a probe model: the kit's BSIM-CMG source (the Verilog-A
shipped with the kit) compiled with OpenVAF with one `$strobe` added at the end of its analog
block (time, instance, V(d), V(g), V(s), V(e), the internal drain, source and gate, Temp(t), ids),
printing every evaluation after 1.5521 ns; a second probe prints only the evaluations with a
terminal potential outside -0.4 to 1.2 V. A fresh compile is not bit-identical to the kit's binary,
so a stop can move (at 3.8 ps 1.784 ns with the probe against 1.868 ns with the kit's model); at
4 ps and 3.6 ps the probe stopped at the kit model's instants (1.55213 and 3.30193 ns).

Where each traced divergence began (its first attempt's first iterate off the rails; probe model):

| run | stop | first node off the rails |
|---|---|---|
| 4 ps | 1.55213 ns | xtapsn dls_n (ts's n tap, unused loop side) |
| 3.8 ps | 1.78448 ns | xtap2p dl2_p (unused loop side) |
| 3.6 ps | 3.30193 ns | xtapsn dls_n |
| 4 ps, `method=gear` | 1.80794 ns | xtapsn dls_n |
| 3.8 ps, a kit INVx1 on each unused loop side | 2.23921 ns | that INVx1's own output on dl1_n (no load) |

Newton overshoots of this kind happen all through the run and mostly come back: in a 3.5 ps probe
run to 2.6 ns, 1254 evaluations had a terminal outside -0.4 to 1.2 V (pumps, PFDs, DACs, line), in
iterations that went on to converge.

**Ruled out, with each run** (scratch copies, kit model, 0 to 3.5 ns unless said; the earlier
trials of KLU, itl4 = 40, rshunt = 1e12, gmin, abstol = 1e-10, 3.5 to 3.8 ps, loads on CKP/CKN
and fixed codes each moved the stop or left it, as before):
- `method=gear` (a test only): stopped at 1.808 ns, the same start at dls_n.
- `xmu=0.45` (trapezoid damped): stopped at 1.536 ns, "trouble with node ckp".
- `chgtol=1e-15`: stopped at 3.190 ns. `chgtol=1e-16` passed to 5 ns but took 6172 time points
  there (against about 1500 at the default): the default 1e-14 C is above the full-swing charge of
  every small node of the IP, so the truncation-error control never acts on them; tightening it
  cuts the step at every edge and costs far more than the 3 ps run. Not taken.
- itl4: without effect below 100 (item 2 above).
- Gate loads on the eight unused loop-side tap outputs (dls, dl1, dl2, dl3, both sides; per output
  one nmos_lvt fin with drain, source and bulk on VSS and one pmos_lvt fin on VDD, about 0.1 fF):
  0 to 3.5 ns passed at 4, 3.8 and 3.6 ps, where the deck without them stopped at 1.552, 1.868 and
  3.302 ns; with 4 fins each as well. The whole bench at ff (`signoff sim signoff/kniq.toml loop
  --corner ff_0.735V_0C --out build/signoff/fffix`, the tree of 13aaffa with these loads in
  cells/kniq_line.sp) then stopped at 4 ps at 3.95405 ns (1209 time points, 10332 iterations);
  its 3 ps run was stopped unfinished. A scratch copy with the unused loop-side output stages
  removed altogether (midl loaded by gate-only devices of the stage's fins, dls_n and the rest
  gone) stopped at the same 3.95405 ns, "trouble with node xdut.xline.xtap4p.midl": a used tap
  (FB_N's, loaded by a PFD input and a divider), so the hazard is the tap stage itself, not only
  its unused outputs. A kit INVx1 on each unused loop side: 3.8 ps stopped at 2.417 ns (at that
  inverter's own output), 3.6 ps passed to 3.5 ns. None of these was kept: the loads would change
  kniq_line, which seven benches of the configuration simulate (line, line_mismatch, model, loop,
  djit, noise through model/kniq/noise.py, dac through benches/trimbench.py's decks), for a run
  that still stops. The same loads at tt (`--corner tt_0.70V_25C --out build/signoff/ttfix`, the
  same tree, transistors; 4 ps passed) left every figure of bench loop at the printed digits of
  the CI run of acef4ec (1.93, 0.023, -1.92 ps, 1.03 mW, -0.02 / +0.70 / -0.70 / +0.02 ps,
  27.2 %): lock error 1.9311 ps, wander 0.0231 ps, static error -1.9217 ps, power 1.03328 mW,
  spacings -0.0154 / +0.6956 / -0.6958 / +0.0156 ps, model_error_pct 27.165 % (the model against
  the transistors), 22.1 min of wall time, 21.9 min of user CPU.
- With those gate loads, the probe model at other steps (0 to 8 ns): 3.9 ps stopped at 3.066 ns,
  the divergence beginning at the series node of the first stage's n3a/n3b stack in the dummy
  divider on FB_N (xdut.xdum_div_fn); 3.8 ps at 7.773 ns, just after PRESET's release, beginning
  at the series node of the falling-edge PFD's reset NAND2x1 (xdut.xpfdn.xrst_clr, at -0.58 V);
  3.7 ps passed; 3.6 ps stopped at 7.773 ns, beginning at the same NAND2x1. So a divergence can
  begin at any small node between stacked or output devices (tap stages, the dividers' stacks, a
  kit NAND's stack), and also after the bias has started: a change at one node moves the stop to
  the next.

**Fix.** None taken. The retry ladder of benches/loop.py stays (4 ps, then 3 ps, then 2 ps). What
would remove the cause lies outside the project's files: a device model with voltage limiting
(the kit's BSIM-CMG source with `$limit` on its gate and drain voltages, which ngspice's OSDI
interface supports; a change of the kit's model, outside this project), or an ngspice whose retry after a
failed time point starts from the last accepted solution for OSDI devices. Not run: ss, and the
other benches with the gate loads (the loads were not kept).

**Cost, the run of today** (`ffbase`: `KNIQ_JOBS=1 signoff sim signoff/kniq.toml loop --corner
ff_0.735V_0C --out build/signoff/ffbase`, commit 13aaffa, transistors, machine shared with other
simulations): the 4 ps attempt stopped at 1.55213 ns after 45 s (461 time points, 2954
iterations); the 3 ps run took 1344.9 s (14574 points, 65079 iterations); the whole bench 29.6 min
of wall time (the block runs one at a time) and 28.5 min of user CPU. Its figures, equal to CI's
of acef4ec to the printed digit: static error -1.6979 ps, lock error 2.0807 ps, wander 0.5211 ps,
power 1.40257 mW, spacings -0.1312 / +0.5735 / -0.5620 / +0.1316 ps, model_error_pct 25.505 %.

Removed from the tree at commit 0a14e7e: `benches/trimbench.py` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
