# Duty DAC: not monotonic under mismatch; its edges step back at the MSB carry

**What failed.** benches/dac.py (tt_0.70V_25C, transistors): the DC current into OUT (held at
vdd/2) over the 63 signed codes, with 20 mV / sqrt(nfin) on every transistor, fell back at the
bit-3 and bit-4 carries at all three seeds (worst step 11.7 LSB against the mean LSB, seed 2;
for example -8.31 uA at -24 and -10.34 uA at -23, seed 1). Without mismatch, on the buffer inputs,
the falling edge steps back 0.99 ps and the rising edge 0.28 ps at the MSB carry (the move, half
the change of high time, still rises by 0.16 ps).

**Cause.** One current device a bit (1, 2, 4, 8, 17 fins of l = 66 nm rvt / 42 nm sram at a low
overdrive): at 20 mV / sqrt(nfin) the unit's current spreads by several percent and an 8-fin
device against the 7 fins below it by more than an LSB; the carry swaps whole legs with their
switched nets.

**Fix (not landed; recorded).** Unary (thermometer) segments for the upper bits, or larger
devices (longer, higher overdrive) so that sigma(I)/I falls well below one LSB over the MSB; the
logic's bang-bang loop tolerates a non-monotonic step only if it dithers across it, which here
could trap it a few LSB off.

Removed from the tree at commit 0a14e7e: `benches/dac.py` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
