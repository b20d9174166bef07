# Trim DACs: a duty DAC of gated keepers alone is too weak

**What failed.** A duty DAC that acts only with the edge, never against a static level (a source
on the buffer input while the phase output G is high, which delays the falling edge, and a sink
while G is low, which delays the rising edge, their strengths moving oppositely with the code)
moved the high time by only +7.4 / -6.2 ps over all 256 codes (pmos and nmos sram of 3 fins,
6 kohm; bench act's chain without the fixed load capacitor, tt_0.70V_25C, transistors, a scratch
deck), and +13.2 / -6.9 ps with a pmos of 4 fins and 3.5 kohm and an nmos of 3 fins and 5 kohm.

**Cause.** A source from VDD carries no current while the input sits at VDD, and the gate G turns
it off one buffer delay after the input has crossed: it acts only over the start of the edge.

**Fix.** kniq_ddac drives the input with its pair at every instant (a constant source or sink, as
kniq_dac did), and the fixed load capacitor keeps the needed current well away from the static
levels' limit (design note "Trim DACs: without the present DACs' load the buffer input's edges
were four times faster"). Gated currents are what the shift DAC uses, where both edges move alike.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
