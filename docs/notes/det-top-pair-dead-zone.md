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

Removed from the tree at commit 0a14e7e: `cells/kniq_qdet.sp`, `benches/det.sp` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
