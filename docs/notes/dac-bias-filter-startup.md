# DAC: bias filters stall the bias at power-up

**What failed.** With the redesigned kniq_dac in the closed loop (benches/loop.sp, tt_0.70V_25C),
the line never toggled: REF and FB stayed high, the IP drew about 33 uA, and the bench stopped with
"no REF or no FB edge". A 1.2 ns debug run of the same deck showed VBNCP held near 0.15 V and
VBPCP at VDD after the supplies had ramped.

**Cause.** Each DAC feeds its current devices' gates from VBNCP and VBPCP through 100 kohm and
100 fF (a 10 ns filter, meant to keep the DAC's gate kicks off the shared bias lines). At power-up
the four filters' capacitors (400 fF behind 25 kohm in all on each line) took the reference's few
microamps, so VBNCP stayed low; the filter capacitor to VDD pulled VBPCP up with the supply. The
pump and the cells' bias then had no current, and the line did not start within the run.

**Fix.** 10 fF filter capacitors (1 ns; 4 GHz kicks still attenuated about 25 times). The loop
then started: the bias settled within the first 2 ns, and the loop locked at tt, ss and ff
(benches/loop.sp, with the pump's replica capacitor at 40 fins).

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
