# Detector: offset from the top pair's dead zone (first sizing)

**What failed.** The first sizing of kniq_qdet had an 8 uA tail (`nmos_lvt l=40n nfin=4`), 75 k
loads and an output common mode near 0.40 V. In a scratch transient at tt_0.70V_25C (four phases
through kit inverters, 8 fF each, zero skew) OUTP-OUTN settled at -50 mV in SEL=2 and -48 mV in
SEL=3, about -6 ps at the 8 mV/ps that run showed, against -1 mV in SEL=0 (duty).

**Cause.** With full-swing gates the pairs act as switches, and the top pair's sources sat near
0.38 V. Around the top pair's gate crossing (vdd/2) neither top device conducts, so the tail
current drains the pair's source node and the tail node instead (they fell by about 0.2 V); the
side that turns on then refills them. Every transition so moves charge from the old side to the
new one, and more at the top pair's transitions than at the bottom pair's, because the top pair
also drains its own source node. In the duty modes only the bottom pair switches, and the effect
cancels between the two edges. At 8 uA one picosecond is only 8 aC, so a few tenths of a femtofarad
(0.15 fF of wire on each node among them) matter.

**Fix.** The output common mode went down to about 0.27 V (56 k loads) so that the top devices
still conduct at the crossing, and the tail went to 16 uA (`nfin=8`). The scratch run then gave
-28 mV in SEL=2 and -26 mV in SEL=3 at zero skew (about -3 ps). Because the error has the same
sign in SEL=2 and SEL=3 while the signal changes sign, the logic removes it by taking the mean of
the two trip points; benches/det.sp prints that residual as `offset_qchop_ps`. Faster gate edges
(transmission gates of 4 fins in place of 2) did not help (-30 mV), so they stayed at 2 fins.

## Runs recorded in the datasheet before it was cut

Bench det (benches/det.sp, `signoff sim signoff/kniq.toml det --corner C` at each corner on the
blocks committed then, the table first recorded at commit b3d580e, before commit 362a710;
transistors). The quadrature offset in SEL 2 and SEL 3 and their mean (offset_qchop_ps):

| Corner | Quadrature gain | Quadrature offset SEL 2 / SEL 3 / mean | Duty gain | Duty offset | Settle | Detector current |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 7.89 mV/ps | +4.12 / -3.78 / 0.17 ps | 4.42 mV/ps | 0.70 ps | 7.9 ns | 15.1 uA |
| ss_0.665V_100C | 6.61 mV/ps | +4.60 / -3.98 / 0.31 ps | 3.53 mV/ps | 1.22 ps | 9.2 ns | 11.5 uA |
| ff_0.735V_0C | 8.84 mV/ps | +3.53 / -3.42 / 0.05 ps | 5.04 mV/ps | 0.47 ps | 6.1 ns | 20.5 uA |

DET followed the sign of OUTP - OUTN at -3 and +3 ps at every corner; the comparator drew 2.0, 1.8
and 2.3 uA at 500 MHz at tt, ss and ff. Since commit 362a710 kniq_ana carries four kniq_qdet_pp
slices, each with its own kniq_cmp (design note "Quadrature and duty: a measure a phase (a detector
under study, not landed)").

Removed from the tree at commit 0a14e7e: `cells/kniq_qdet.sp`, `benches/det.sp` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
