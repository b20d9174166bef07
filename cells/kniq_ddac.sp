* kniq_ddac: 9-bit duty DAC at a phase buffer's input: the per-phase trim's duty actuator.
* In the IP since commit 362a710: kniq_ana has one on each buffer input (xddac0..xddac3 on bi0,
* bi90, bi180, bi270), phase k's code on the ports DUk_0..DUk_8.
*
* What it does: adds a current to the buffer input OUT that rises with the code D8..D0 (offset
* binary, D8 the MSB): at high codes it sources (the rising edge earlier, the falling edge later:
* the phase's high time grows), at low codes it sinks (the reverse). Near the middle code 256 it
* carries little net current. One cell a phase, each with its own code.
*
* Topology (20 transistors):
*   code drivers: one inverter a bit (nmos_slvt / pmos_slvt, 16 fins each) gives dKb = not DK.
*   R-2R ladder (ideal resistors): each driver output through a 2R leg into the ladder; the output
*     v = VDD * (511 - code) / 512 falls with the code, a filter capacitor Cv on it.
*   gate dividers (ideal resistors): gn = about 0.8 v (to VSS), gp = about VDD - 0.875 (VDD - v)
*     (to VDD), each with a 40 fF filter capacitor.
*   the pair: one pmos_sram (gate gp, source on VDD) and one nmos_sram (gate gn, source on VSS),
*     l=40n, 18 fins each, no degeneration, drains on OUT: the pmos sources more and the nmos sinks
*     less as v falls.
*   Cbi: a fixed capacitor on OUT (below).
*
* Why it is built so (design note "Trim actuators: a duty DAC and a shift DAC a phase"):
*   - The range at every corner: a fixed current moves the buffer input's edges by about C / I^2
*     of the tap stage's drive I, so the same current moved the high time 6.6 times further at
*     ss_0.665V_100C than at ff_0.735V_0C (ideal current sources on bench act's chain, Cbi 2.5 fF;
*     4.6 times with Cbi 1.0 fF). The pair's current must therefore rise steeply from ss to ff.
*     The devices are undegenerated sram of l=40n at a gate near 0.8 VDD, where a device's current
*     at a fixed fraction of VDD rises most from ss to ff (3.0 times for the nmos, 2.8 for the pmos,
*     DC; with the first cut's 6.5 / 16 kohm degeneration about 2.0, which gave ff a third of ss's
*     range). A bias from VBNCP/VBPCP follows kniq_bias's reference current, (VDD - Vgs) / R, which
*     rises only about 2 times from ss to ff, and every diode-referenced gate tried gave 1.2 to
*     3.0 times (design note "Trim DACs: a bias that tracks the tap stage"): not used, so nothing
*     of the cell reaches the shared bias lines.
*   - Cbi 1.5 fF: less fixed load than the first cut's 2.5 fF lowers the ss-to-ff spread of the
*     edges' sensitivity (the slow corner's input no longer settles within a half period with
*     more), at the cost of more current at ff; at 1.5 fF the ff ends reach the range with the
*     input's static levels 0.25 V (code 511) and 0.48 V (code 0) from the far rail.
*   - 9 bits: the undegenerated devices' current is convex in the code (about square-law above
*     threshold), so the one-code steps near the ends are about twice the mean; with 8 bits they
*     were 1 to 2 ps of high time there (scratch runs, ff and ss), with 9 bits half of that.
*   - Monotonic by construction under threshold mismatch: the code sets one voltage through a
*     resistor ladder, and a single transistor's current is monotonic in its gate voltage whatever
*     its threshold, so no pair of weighted devices has to match. The earlier pair-mode duty DAC's
*     weighted legs (one device a bit; out of the tree since commit 0a14e7e) stepped back by up
*     to 11.7 LSB at its bit-4 carry under 20 mV / sqrt(nfin).
*     What has to match is the ladder: ideal resistors (the flow draws no resistor mismatch, so
*     the ladder's own matching is not simulated; a 9-bit R-2R needs its MSB leg to match to about
*     1/512) and the drivers' on-resistance, which the series resistors take up (below) and whose
*     mismatch the mismatch runs include.
*   - No switched net on OUT: the pair's drains sit on OUT at every code, so the load of OUT does
*     not follow the code (the earlier duty DAC needed a dummy for each bit's leg for this; design
*     note "DAC: nets that a switch joins to the tap moved the edges by several LSBs").
*   - The gate dividers keep both devices near cut-off about the middle code: with both gates on v
*     the pair's standing current pulled the input's static levels in at ss_0.665V_100C (design
*     note "Trim DACs: a pair on one gate pulls the input's levels in at the slow corner").
*   - Devices: 20, two more than the 8-bit first cut (the ninth bit's driver).
*   - Noise (the random-jitter row): the pair's current into OUT is exactly what moves the edges,
*     and no loop takes its noise out between 1 MHz and 2 GHz once the codes are frozen. Two parts:
*     (1) the gate networks' thermal noise, about kT/C on each gate in all, carried by the pair's
*     transconductance: with the first cut's 250 kohm ladder, 0.4 to 2.2 Mohm dividers and 1 to
*     2 fF, some 1.9 mV rms on each gate (100 C, an estimate), and phase 0's two DACs put 0.20 to
*     0.23 uA rms into bi0 from 1 MHz to 2 GHz at ss (`.noise`, OUT held, middle codes), against
*     an edge that moved 3.2 ps per uA there; the ladder and dividers are now a twentieth of those
*     values with
*     40 fF on each gate (0.36 mV rms, an estimate), which keeps the gates' settling at twenty
*     times the ladder's current: a code step (255 to 256, 127 to 128, 0 to 128) is within 0.1 to
*     0.3 % of itself after 8 ns, the trim's wait, at tt and 0.8 to 1.7 % at ss, against 0.3 to
*     0.4 % and 2.2 to 3.9 % with the first cut's values (a scratch run, codes through kit
*     inverters, OUT held at 0.35 V); (2) the devices' own white noise, which acts over the width of
*     the buffer input's edge: every device on the buffer input, these pair devices too, is six
*     times the 1-fin tap stage's design (kniq_tap's header), which cuts the edge's move by
*     sqrt(6) for the same waveform (design note "Random jitter: the trim DACs and the phase path's
*     loads").
*
* Devices and values:
*   drivers: slvt, 16 fins: about 0.47 kohm on (tt), against legs of 25 kohm (the ratio of the
*     first cut's 1 fin against 500 kohm). A driver's resistance in series with each leg makes each
*     stage divide by slightly less than two (design note "Trim DACs: the R-2R ladder lost almost an
*     LSB at its MSB carry to the drivers' resistance"); the series resistors are R plus half a
*     driver's resistance (12.7344k) and the termination 2R plus one (25.4688k).
*   ladder: R = 12.5 kohm (2R = 25 kohm), Cv = 5 fF (c_scale). Cv and the gates' 40 fF filter the
*     pair's gate-drain coupling of OUT's swing.
*   dividers: nmos 25 kohm and 100 kohm, pmos 15.625 kohm and 109.375 kohm (r_scale), 40 fF
*     (c_scale) on each gate: gate nodes of 27 kohm and 40 fF.
*   the pair: pmos_sram 18 fins, nmos_sram 18 fins, l=40n (six times the first cut's 3: the longer
*     channel rose slightly more from ss to ff than l=20n; a 4-fin nmos on the 1-fin design gave
*     -60.6 ps at code 0 at ff with a 1.7 ps step from code 0 to 1, bench act at commit 6ff76ca).
*     Their DC current with OUT at 0.35 V (tt, scratch run, no mismatch): +129.3 uA at code 511,
*     -78.9 uA at code 0, six times the 3-fin pair's +21.6 / -13.2 uA.
*   Cbi: 10.5 fF (c_scale) on OUT: with the four wire loads on the buffer input (OUT's here, the
*     shift DAC's, the tap stage's and kniq_ana's, 0.6 fF), six times the first cut's 1.5 fF and
*     0.6 fF, less the part that kniq_buf's input stage takes at twelve times its smallest size
*     (some 1.5 fF), so that the buffer input's fixed capacitance is six times the 1-fin design's.
*   Supply current at the middle code (tt, OUT at 0.35 V): 37.5 uA, most of it the ladder and
*     dividers (2.2 uA with the first cut's values).
*   wire load {c_wire*wire_k} on every local net and on OUT.
*
* Figures (bench act `--part nominal` on the netlists of commit 97d63b6, transistors, a buffer
*   input after a tap stage, 4 GHz): high time at code 511 / 0 +42.50 / -40.04 ps (tt), +57.94 /
*   -50.62 ps (ss), +35.71 / -50.30 ps (ff); LSB 0.162 / 0.212 / 0.168 ps; one-code steps 0.018
*   to 1.623 ps over the corners (the largest at ff); monotonic over the sampled codes at every
*   corner. The range moved from the first cut's (below) toward the sinking end: the gates no
*   longer follow OUT's swing through the pair's gate-drain capacitance. The mismatch part was not
*   run on this cell (signoff/pending, act-mismatch-present-cells).
*
* Figures of the first cut (a sixth of the devices on a 1-fin tap stage, the ladder and dividers
* twenty times these; bench act on the cells of commit 8f33fe1, transistors; the datasheet, section "Trim
*   actuators (not yet in the IP)"): high time at code 511 / 0 +53.9 / -35.5 ps (tt), +74.5 / -53.3
*   ps (ss), +53.9 / -33.1 ps (ff); LSB 0.175 / 0.250 / 0.170 ps; one-code steps 0.020 to 0.904 ps
*   over the corners (the largest at ff, code 510 to 511); monotonic over the sampled codes at every
*   corner; DC current monotonic at 5 of 5 seeds at each corner (worst step 0.08 to 0.22 LSB), at
*   codes 0 / 511 -8.7 / +13.2, -14.5 / +20.7, -26.1 / +34.2 uA at ss / tt / ff (seed 1).
*
.subckt kniq_ddac D0 D1 D2 D3 D4 D5 D6 D7 D8 OUT VDD VSS
* code drivers: one inverter a bit (dKb = not DK) drives the bit's 2R leg
Ninv0n d0b D0 VSS VSS nmos_slvt l=20n nfin=16
Ninv0p d0b D0 VDD VDD pmos_slvt l=20n nfin=16
Ninv1n d1b D1 VSS VSS nmos_slvt l=20n nfin=16
Ninv1p d1b D1 VDD VDD pmos_slvt l=20n nfin=16
Ninv2n d2b D2 VSS VSS nmos_slvt l=20n nfin=16
Ninv2p d2b D2 VDD VDD pmos_slvt l=20n nfin=16
Ninv3n d3b D3 VSS VSS nmos_slvt l=20n nfin=16
Ninv3p d3b D3 VDD VDD pmos_slvt l=20n nfin=16
Ninv4n d4b D4 VSS VSS nmos_slvt l=20n nfin=16
Ninv4p d4b D4 VDD VDD pmos_slvt l=20n nfin=16
Ninv5n d5b D5 VSS VSS nmos_slvt l=20n nfin=16
Ninv5p d5b D5 VDD VDD pmos_slvt l=20n nfin=16
Ninv6n d6b D6 VSS VSS nmos_slvt l=20n nfin=16
Ninv6p d6b D6 VDD VDD pmos_slvt l=20n nfin=16
Ninv7n d7b D7 VSS VSS nmos_slvt l=20n nfin=16
Ninv7p d7b D7 VDD VDD pmos_slvt l=20n nfin=16
Ninv8n d8b D8 VSS VSS nmos_slvt l=20n nfin=16
Ninv8p d8b D8 VDD VDD pmos_slvt l=20n nfin=16
* R-2R ladder: legs 2R = 500k from the drivers, series R = 250k plus half a driver's on-resistance
* (3.75k), termination 2R plus a driver's (507.5k); output v = VDD * (511 - code) / 512
Rterm lad0 VSS {25.4688k*r_scale}
Rleg0 d0b lad0 {25k*r_scale}
Rser0 lad0 lad1 {12.7344k*r_scale}
Rleg1 d1b lad1 {25k*r_scale}
Rser1 lad1 lad2 {12.7344k*r_scale}
Rleg2 d2b lad2 {25k*r_scale}
Rser2 lad2 lad3 {12.7344k*r_scale}
Rleg3 d3b lad3 {25k*r_scale}
Rser3 lad3 lad4 {12.7344k*r_scale}
Rleg4 d4b lad4 {25k*r_scale}
Rser4 lad4 lad5 {12.7344k*r_scale}
Rleg5 d5b lad5 {25k*r_scale}
Rser5 lad5 lad6 {12.7344k*r_scale}
Rleg6 d6b lad6 {25k*r_scale}
Rser6 lad6 lad7 {12.7344k*r_scale}
Rleg7 d7b lad7 {25k*r_scale}
Rser7 lad7 v {12.7344k*r_scale}
Rleg8 d8b v {25k*r_scale}
* filter of the ladder's output against the kicks of OUT through the pair's gate-drain capacitance
Cv v VSS {5f*c_scale}
* gate dividers: the nmos gate at about 0.8 v, the pmos gate at about VDD - 0.875 (VDD - v), so that
* near the middle code neither device conducts much (the static levels of OUT stay near the rails)
Rgn1 v gn {25k*r_scale}
Rgn2 gn VSS {100k*r_scale}
Rgp1 v gp {15.625k*r_scale}
Rgp2 gp VDD {109.375k*r_scale}
Cgn gn VSS {40f*c_scale}
Cgp gp VDD {40f*c_scale}
* the pair: an undegenerated pmos_sram source and nmos_sram sink (l=40n), drains on OUT
Np OUT gp VDD VDD pmos_sram l=40n nfin=18
Nn OUT gn VSS VSS nmos_sram l=40n nfin=18
* the buffer input's fixed load (sets its edges: see the header)
Cbi OUT VSS {10.5f*c_scale}
* wire load on every local net and on the output
Cw_d0b d0b VSS {c_wire*wire_k}
Cw_d1b d1b VSS {c_wire*wire_k}
Cw_d2b d2b VSS {c_wire*wire_k}
Cw_d3b d3b VSS {c_wire*wire_k}
Cw_d4b d4b VSS {c_wire*wire_k}
Cw_d5b d5b VSS {c_wire*wire_k}
Cw_d6b d6b VSS {c_wire*wire_k}
Cw_d7b d7b VSS {c_wire*wire_k}
Cw_d8b d8b VSS {c_wire*wire_k}
Cw_lad0 lad0 VSS {c_wire*wire_k}
Cw_lad1 lad1 VSS {c_wire*wire_k}
Cw_lad2 lad2 VSS {c_wire*wire_k}
Cw_lad3 lad3 VSS {c_wire*wire_k}
Cw_lad4 lad4 VSS {c_wire*wire_k}
Cw_lad5 lad5 VSS {c_wire*wire_k}
Cw_lad6 lad6 VSS {c_wire*wire_k}
Cw_lad7 lad7 VSS {c_wire*wire_k}
Cw_v v VSS {c_wire*wire_k}
Cw_gn gn VSS {c_wire*wire_k}
Cw_gp gp VSS {c_wire*wire_k}
Cw_out OUT VSS {c_wire*wire_k}
.ends kniq_ddac
