# Per-phase detector: the complement inverters carried the duty floor, and the phase's edge limits their sizing

**What failed.** kniq_qdet_pp of commit 46244ec (complements kit INVx1, 3 + 3 rvt fins) under
mismatch at tt: chopped duty trip +0.32 ps mean, 0.79 ps sigma, 2.69 ps at abs(mean) + 3 sigma
(9 seeds x 4 slices) against the 2.5 ps of high time that 49 to 51 % allow at 4 GHz, with the DACs'
dither and the comparator still to fit; through the XOR (s + (h_B - h_A)/2) the same spread put
the rising spacings at rest at 2.06 to 2.41 ps and the fourth at 3.23 ps against 2 ps.

**Where it sits.** Bench det_pp `--part groups --seeds 10 --settle 12` at tt_0.70V_25C on that
cell (bench of commit 13aaffa; transistors, schematic with estimated wire loads; 5378 s of CPU, two
ngspice at once): each slice carries mismatch on one device group only, rotated over the slices with
the seed, 10 samples a group. Sigma of the chopped trips, read again from the run's waveforms with
the fitted node resistance (`--reread DIR --old-plan`, commit 318f2ba; in brackets as the run
printed them, with the 56 kohm estimate: design note "Bench det_pp: the settled estimate leaned with
the step before, and the mismatch plan kept it"):

| Group (devices) | Duty, chopped | Spacing (XOR), chopped |
|---|---|---|
| complement inverters (four INVx1: 8 devices) | **0.66 ps** (0.63) | **0.32 ps** (0.35) |
| select gates, dummies and decode (32 devices, 9 kit cells) | 0.02 ps (0.05) | 0.06 ps (0.21) |
| pair and tail (Nbot_p/n, four Ntop, Ntail) | 0.33 ps (0.39) | 0.13 ps (0.22) |
| comparator (11 devices; no slice device: the bench's own floor) | 0.02 ps (0.04) | 0.03 ps (0.21) |

Mean chopped duty trip 0.67 ps in the complement group against 0.40 to 0.41 ps in the others.
One device: the chopped duty trip of the complement group's slice followed the delvtrand of its
xinv_a NMOS (the group's probe) at -0.059 ps a mV, correlation -0.94 over the ten samples (-17.1
to +14.7 mV gave +1.26 to -0.24 ps; ten samples, with the other seven devices of the group drawn
too).

**Cause.** The chopped duty trip keeps -3/4 of the first complement's rise-minus-fall delay and
+1/4 of the second's (cell header). A threshold offset of the complement moves its switching point
on the phase's edge, and so its rise and fall delays in opposite directions by the offset over the
edge's slope. Scratch runs (not a bench: bench det_pp's deck body with static SEL 0 and 4 GHz pulse
phases, 2.6 ns at tt, the delays PA -> pa_b and pa_b -> pa_bb of xdut averaged over four cycles,
+10 mV of delvtrand on one device line of the cell, so on all four slices) give the
rise-minus-fall change a 10 mV offset makes, and with it an estimate of each slice's chopped duty
sigma from its complements:

| Complements (first / second) | PA's edge, 20 to 80 % | Rise - fall a 10 mV: NMOS / PMOS of the first | Estimated sigma (the groups run: 0.66 ps) |
|---|---|---|---|
| 3n/3p rvt / 3n/3p rvt (as INVx1) | 21.6 ps | +0.58 / -0.50 ps | 0.66 ps |
| 8n/8p lvt / 4n/4p lvt | 24.7 ps | +0.59 / -0.49 ps | 0.43 ps |
| 12n/12p lvt / 6n/6p lvt | 26.8 ps | +0.63 / -0.52 ps | 0.37 ps |
| 20n/20p lvt / 8n/8p lvt | 31.0 ps | +0.79 / -0.63 ps | 0.34 ps |

The sensitivity does not fall with size: it is the offset over the phase's slope, and every fin
added to the complement's input slows the phase's edge. Only the threshold's own sigma falls (as
the square root of the fins), so the floor saturates at about half of INVx1's: sizing alone cannot
take the complements' share to the 0.15 to 0.2 ps that a 1.2 ps duty floor with the pair's share
beside it would need.

**Fix (commits fe7fd92 and 3bc8e54).** Complements as hand-written lvt inverters, 12n/12p from
the phases (xinv_a, xinv_b), 6n/6p for the second complements (xinv_c, xinv_d, twins: pa_b and pb_b
keep equal loads). Each phase drives two first complements: 48 gate fins in place of 12, 36 more,
about 3.6 fF more a phase at the kit's 0.1 fF a fin (INVx1's input 0.62 fF in the kit's liberty).
12n/14p tripped the duty modes +0.70 ps at tt (commit fe7fd92, nominal base points); the scratch
runs' rise-minus-fall slope (about 0.3 ps of estimated trip a PMOS fin) set 12n/12p. The pair and
tail's share: bottom pair 4 fins (was 2), tail 14 fins at 80 nm (was 8 at 40 nm: 14.3 uA at
0.12 V drain against 14.3 uA, sigma 5.3 mV against 7.1 mV). The figures of the sized cell are in
design note "Quadrature and duty: a measure a phase".

**What sizing cannot do, and what might (not built, not run).** A second duty chop state with the
complements' roles exchanged: SEL 0 compares PA with X(PA), a state comparing Y(PA) with X(Y(PA))
has the opposite sign of X's error in its trip, so that the chopped mean keeps only Y's error at
weight 1/2; four duty states rotating X and Y would keep 1/4 of each (about 0.35 of one
complement's sigma against 0.79 now). Each costs select gates on the phases and two duty slots
more in the logic's round.
