# Bench loop: "time step too small" at ff with the 4 ps largest step

**What failed.** At ff_0.735V_0C, 0 C, the transistor loop of bench loop (benches/loop.sp as
benches/loop.py writes it, largest time step 4 ps) stops with `Timestep too small; time =
1.55213e-09, timestep = 5e-24: cause unrecorded` (commits aa51448 and fa991cc, band 4), while the
bias is still starting up and the line gives its first edges. benches/loop.py then runs the whole
deck again at 3 ps, which passes, and ff costs about a third more than tt (15730 time points at
3 ps against 12129 at tt, commit aa51448). tt and ss pass at 4 ps.

**Cause, as far as the runs show.** Not found. A rejected step is cut down to 5e-24 s without a
converged Newton solve at any size, so the state itself, not the step, fails. What was tried on
copies of the ff deck (scratch runs of the written loop_run.sp to 1.6 to 3 ns, transistors; each
stopped where named):
- KLU in place of Sparse 1.3; `itl4=40`; `rshunt=1e12`; `gmin=1e-10` or `1e-11`: each at the same
  instant, 1.55213 ns.
- `abstol=1e-10`: at 1.785 ns. A largest step of 3.8 ps: at 1.868 ns; 3.6 ps: at 3.302 ns;
  3.5 ps: at 2.48 ns (KLU, runs to 3 or 6 ns); 3 ps passes the whole run.
- 5 fF or 20 fF on CKP and CKN (the input node is stiff behind 50 ohm, and trapezoidal integration
  rings on it: 0.03 to 0.3 mV alternating step by step in the 4 ps run): at 1.728 ns, both.
- The logic and its bridges replaced by fixed codes (all zero, the codes the logic gives until
  its first decision at 14.4 ns): at 1.537 ns, "trouble with node ckp"; with 20 fF on CKP and CKN
  as well, at 1.756 ns, the same node. CKP comes early in the deck's node order and the convergence test
  names the first node that fails; it is not shown to be the cause.
The waveforms at the stops show nothing out of the ordinary (at 1.552 ns the line's taps
switching, CKL and DET steady, no bridge output changing; at the 1.728 ns stop of the 20 fF copy
REF falling, VBN at 0.377 V and still rising). The stop moved with abstol, the largest step, a load
on CKP/CKN and the logic's removal, and stayed at 1.55213 ns with the other options; it lies in
the start-up window of 1.2 to 3.3 ns in every case seen.

**A clue.** With KLU, the rejected retries report a singular matrix (`Warning: singular matrix:
check node n.xdut.xcpn.ngn3_tp#t` nine times, `xdut.dnn` four times and `xdut.xpfdn.rst` once in
a copy run with ngspice's debug output on, `set ngdebug`; six such warnings in the plain KLU runs,
none printed with Sparse 1.3). These are the falling-edge PFD's DN output and reset and an
internal node of the second pump's ICP3 transmission gate (its PMOS, off, between VBNCP and gn3),
all quiet at the last accepted point (DN at 0.06 mV, the reset at VDD, the gate's nodes at VBNCP
and 0.09 mV: PRESET high, the PFDs cleared). `rshunt=1e12` did not lift it. So the singular rows
may be where a non-finite value from some device shows up in the elimination rather than where it
starts; not confirmed.

**Fix.** None yet: the retry ladder of benches/loop.py stays (4 ps, then 3 ps, then 2 ps), and
the stopped attempt's log is now kept beside the run's (`loop_run_tmax4ps.log`) for the next look.
Next steps: which device's evaluation at the first failed iteration is not finite (the
failed iterate's node voltages, from a copy that writes them), and whether the OSDI device state
is restored after a rejected step.
