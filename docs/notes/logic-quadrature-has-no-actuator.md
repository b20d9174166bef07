# Corrections: the first quadrature integrator ran to the end of its range in every run

**What failed.** With the integrators as first written (dac_b = d_b + q, dac_d = q - d_b, q moved
by SEL 2 / SEL 3), every cold start in the Python mirror around the model's plant ended with q at
the end of its range and a failed calibration (codes (1, -29, -1, -31) at tt, 4 GHz).

**Cause.** A DAC code moves its phase's rising edge earlier and its falling edge later by the same
amount: the phase widens about its centre. kniq_qdet's quadrature mode (XOR of PH0 and PH90)
measures the rising plus the falling spacing, i.e. the spacing of the pair centres, which no code
moves: the plant's detector input for SEL 2 stayed at 3.5 ps for codes (0,10,0,10), (0,10,0,-10),
(10,0,10,0) and (10,0,-10,0). The symmetric q only widened PH90 and PH270 both (52.7 % duty at
q = 10). A second find on the way: with a noiseless one-bit comparator the chopped count
difference n2 - n3 is zero anywhere between the two trip points of SEL 2 and SEL 3 (-3.8 to
+4.1 ps at tt), so even a working actuator would have stopped anywhere in that window; a two-point
search (the code where each trips, their mean applied) was written first and is in git history.

**Fix.** The duty loops are antisymmetric per pair (dac_c = -dac_a, dac_d = -dac_b): with the
line at half a period, trimming every high time to half a period also puts the rising edges a
quarter period apart. The centre spacing gets its own actuator, a quadrature DAC on pair B
(dac_q_o, a new output), driven by a two-point search: the code where SEL 2 trips and the code
where SEL 3 trips, each found in its own slot, and their mean applied after (the detector's offset
cancels in it), frozen once settled; SEL 2 and SEL 3 then go on as a check for a lost lock or a
drift. Until the model's plant has the q-DAC, bench logic models it by a stand-in.

Removed from the tree at commit 0a14e7e: `cells/kniq_qdet.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
