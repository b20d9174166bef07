# Quadrature: the duty DAC cannot trim the quadrature error

**What failed.** The first quadrature bench (bench quad, tt_0.70V_25C, 2 seeds, on the line
before the tap stages) ran the integrators of the time (dac_b = d_b + q, dac_d = q - d_b): the
quadrature integrator q ran to the end of its range (code 31 on DAC D) at both seeds, and the
trimmed spacing errors stayed at several ps (worst -6.0 and +9.3 ps at seed 1).

**Cause.** kniq_dac moves its phase's rising edge earlier and its falling edge later by about the
same amount: the phase's centre, the mean of its two edges, does not move. The detector's
quadrature modes (SEL 2 and 3) switch at the crossings of PH0/PH180 and PH90/PH270, so they
measure the spacing of the pairs' centres, which no combination of the four duty codes changes
(q widens PH90 and PH270 alike, which neither the duty mode nor the quadrature mode sees). The
logic found the same on the model's plant (its note of 04:43 in the shared decisions).

**Fix.** A quadrature actuator that moves one edge only: kniq_qdac, a current DAC that sources
into a buffer input only while that buffer's output is still low (the rising edge). The duty
loops (antisymmetric within a pair) then re-trim the high time, and the phase shifts as a whole
by half the rising edge's move. One code q for the four cells: Q_S = 1 acts on pair B (centre
earlier), Q_S = 0 on pair A.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp`, `cells/kniq_qdac.sp` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
