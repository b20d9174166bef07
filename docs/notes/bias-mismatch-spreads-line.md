# Bias: threshold mismatch of its 2-fin mirrors spread the line's delay

**What failed.** With a threshold offset drawn for every transistor (delvtrand, sigma 20 mV /
sqrt(nfin)), 20 fixed seeds, band 3, VCTRL held at 0.39 V, no DACs, the line's delay t0p to t4p
(one input pulse, edges averaged, tt_0.70V_25C) had a sigma of 18.6 ps (14.2 %) when only
kniq_bias's 17 devices carried mismatch, and 1.4 ps (1.1 %) when every other device did (the line
with its tap stages; benches/line_mismatch.py). In lock, a 3-sigma seed moves VCTRL by about
0.23 V, most of the pump's window, and with it the loop gain; and VBNCP and VBPCP, which also bias
the pump, the DACs and the detector, moved a unit sink's current by 22 % (one sigma, DC).

**Cause.** The cells' current is mirrored from 2-fin diodes (VBP from Nrep_d, VBN from Nvbn_d
through Nvbn_m, its fixed part from VBNCP through Nrep_fix) whose offsets (14 mV each) are common to
every cell, so they do not average over the line as the cells' own offsets do; at the bias's
current density (about 7 uA a fin, l = 40 nm) a 14 mV offset moves a mirrored current by 9 to 12 %.
Shares at one sigma (DC, a cell head's and foot's current): Nref 11.6 / 10.4 %, Nrep_fix 9.2 / 8.0 %,
Nrep_d 9.1 / 8.2 %, Nvbn_m 0 / 9.1 %, Nvbn_d 0 / 12.5 %, Nrep 2.5 / 2.2 %.

**Fix.** Every current-carrying device of the bias is 16 times the first design's, in fins and in
current, with the same lengths (so the same current densities, mirror ratios and bias voltages:
VBN, VBP, VBNCP and VBPCP are the first design's to the millivolt, and a unit sink of the contract
still sinks 4.09 uA at tt). The DC shares fell by 4 (a head 4.5 %, a foot 5.6 %, a unit sink
5.8 %), and the line's delay sigma from the bias alone fell from 18.6 to 5.1 ps (4.0 %; 1.7 ps from
every other device, 5.1 ps from all; same bench, same seeds). The price is current: the bias draws
0.47 to 0.68 mA (tt, VCTRL 0.20 to 0.45 V) instead of 33 to 46 uA.

**Not reached.** The bias's share is still three times the cells' own. Another factor of 3 by size
alone would take nine times the current again (about 5 mA, over the power row), since the shares
fall only with the square root of the size; a bias whose error does not pass through a diode at
the cells' current density (a replica loop that sets VBN and VBP from a cell's own delay or current
against a reference) would be the next step, and was not tried.

## Runs recorded in the datasheet before it was cut

Bench line_mismatch (`make sim BENCH=line_mismatch CORNER=tt_0.70V_25C`, transistors, on the
earlier design's cells at half their fins; 20 fixed seeds, band 3, VCTRL 0.39 V, no DACs, one
input pulse, delay t0 to t4), sigma of the delay, the first design's bias against the bias at 16
times: kniq_bias's 17 devices alone 18.63 ps (14.2 %) against 5.14 ps (4.0 %); every other device
(303) 1.38 ps (1.1 %) against 1.65 ps (1.3 %); all 320 15.21 ps (11.9 %) against 5.12 ps (4.0 %).
Every seed drew a distinct delay in each set. The two nominal delays differ (122.7 and 126.3 ps)
because the runs used input pulses of different widths (design note "Line bench: one pulse's delay
is not the running line's"), not because of the bias. DC, tt, the block alone: one sigma of each
device's offset in turn moved a cell head's current by 17.6 %, a foot's by 22.0 % and a unit sink's
by 21.9 % with the first design (root sum of squares), 4.5, 5.6 and 5.8 % at 16 times. Not re-run on
the cells at twice their fins.
