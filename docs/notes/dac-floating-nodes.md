# DAC: floating nets failed the operating point, and switched sources kicked the bias

**What failed.** (1) Dummy nets joined to the tap by a switch that is off for some codes float:
the .dc sweep of the DAC's 64 codes stopped at code 3 ("gmin stepping failed, source stepping
failed"). (2) Putting the bit switches or the sign switch at the sources of the current devices
(so that the tap sees only the current devices' drains) left those sources floating when off:
the .dc sweep stopped at code 2, a floating DAC on T0P drifted the edges by 0.25 ps over 8 ns,
and flipping the sign moved the sources of 31 fins by about 0.5 V at once, kicking VBPCP by
77 mV peak-to-peak and VBNCP by 21 mV in that cycle.

**Cause.** A net whose only connections are off transistors has no DC level except leakage, and
a current device's source that moves couples its whole gate-source capacitance into the bias.

**Fix.** Every switch is at the drain side; the current devices' sources stay on the rails. Each
dummy net has a keeper, an off nmos_rvt (gate and source at VSS), which gives it a DC level; its
leakage is 8 pA at tt and 0.1 nA at ss. A .dc sweep that steps from code to code still lost
convergence once at ff (code 57), although that code's own operating point converges: the bench
takes one operating point a code, each from scratch. At ff_0.735V_0C, where the off keepers leak
only fA, single codes still failed now and then (codes 43, 61, 63 in different versions), each
time with "trouble with node" inside a kit cell of the bench; `.option rshunt=1e12` cured one
version and not the next, and `rshunt=1e10` (10 Gohm from every node to ground, under 0.1 nA)
lets all 64 codes converge at ss and ff. A deck that asks for an operating point with DAC codes
other than 0 may need the same option.

A second operating-point failure came from the bench itself: with kniq_bias enabled by a kit tie
cell (TIEHIx1), the operating point of code 63 at ff_0.735V_0C failed ("trouble with node" inside
the tie cell) after the 63 codes before it had converged. The bench now drives EN from a source
through a kit inverter, as it does every code bit.
