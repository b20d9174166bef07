# Shift DAC (current-steering): steps at the sign flip and the MSB carry

**What failed.** kniq_sdac as a sign-magnitude current-steering cell (commit 175868b; bench act
`--part nominal --dacs shift`, 22 sampled codes, 20 periods a code, transistors) is monotonic in
its shift at every corner, but its one-code steps spread by more than the factor of 2 asked:

| | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| one-code steps (ratio) | 0.137 to 0.330 ps (2.41) | 0.102 to 0.461 ps (4.54) | 0.026 to 0.221 ps (8.59) |
| step 63 to 64 (sign flip) | 0.330 ps | 0.461 ps | 0.193 ps |
| step 95 to 96 (earlier sign's MSB carry) | 0.137 ps | 0.200 ps | 0.026 ps |
| step 31 to 32 (later sign's MSB carry) | 0.213 ps | 0.102 ps | 0.221 ps |
| other one-code steps | 0.15 to 0.24 ps | 0.12 to 0.31 ps | 0.13 to 0.18 ps |

At the sign flip the falling edge steps back (code 63's falling edge 0.13 / 1.14 / 0.02 ps earlier
than code 64's at tt / ss / ff, its rising edge 0.79 / 2.06 / 0.41 ps later); at 95 to 96 the rising
edge steps back at ss and ff (by 0.007 and 0.05 ps).

**Cause (from the runs; not isolated further).** The sign flip: which bus meets each edge changes
with the sign (the source bus on the rising edge in the earlier sign, the sink bus in the later),
and an edge that meets the sink bus is slower, one that meets the source bus faster, by more than
the one LSB of current at code 63; the two buses' drains carry the same capacitance a fin (off
devices, 11 aF a fin for nmos_lvt and pmos_lvt at l=200n, a scratch ramp), so it is not the
elements' drains alone. Three earlier causes of a far larger jump were found and fixed on the way
(design notes "Shift DAC (current-steering): single-device steering switches loaded the later edges
from their start", "Shift DAC: dumps on gb pre-charged the joining bus", "Shift DAC: G drove the
steering select in the later sign"). The MSB carry: the 64-fin element gives less in the transient
than the 62 fins below it, while the DC currents step evenly there; the bus's swing kicks each
element's gate through its gate-drain capacitance (design note "Shift DAC: at l=200n the bus's swing
kicked the element gates"), and the MSB's gate, 64 fins behind the same 1-fin pass switch as the
LSB's 2 fins, recovers 32 times slower.

**Fix.** Not landed. Candidates, not run: pass switches scaled with their element (or the
element's gate held by a capacitor to its source rail), and a fixed trim of the sign flip (an
offset of the later sign's extra element).

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
