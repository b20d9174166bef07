* kniq_sdac: 7-bit shift DAC at a phase buffer's input: moves both edges of its phase alike (the
* per-phase trim's spacing actuator). In the IP since commit 362a710: kniq_ana has one on each
* buffer input (xsdac0..xsdac3 on bi0, bi90, bi180, bi270, G on that buffer's output PHk), phase
* k's code on the ports SHk_0..SHk_6.
*
* What it does: a gated source and a gated sink on the buffer input OUT, gated by the phase output
* G that the buffer drives. For a phase earlier (codes above 64) it sources while G is low (the
* rising edge comes earlier) and sinks while G is high (the falling edge comes earlier); for a
* phase later (codes below 64), the reverse. Both edges move alike, so a shift leaves the high time
* (and the duty loop) nearly alone. D6..D0 is offset binary, D6 the MSB; the middle code 64 is
* about no shift. Each of the four phases carries one with its own code, so that every buffer input
* carries the same load; three of them suffice to trim the spacings (a phase's own can be held).
*
* Topology (36 transistors):
*   code drivers: two inverters a bit (slvt, 16 fins each): dKb = not DK, dKd = DK.
*   two R-2R ladders (ideal resistors, as kniq_ddac's): ladder A from dKd, va = VDD * code / 128;
*     ladder C from dKb, vc = VDD * (127 - code) / 128; a filter capacitor on each output.
*   on each ladder output two gate dividers of three resistors each (from the ladder, to VSS, to
*     VDD): each bus device's gate an affine function of the code, its own span and offset.
*   gb = not G (a slvt inverter, 6 fins each).
*   bus_hi, joined to OUT by a pmos_slvt switch with gate gb (on while G is high): an nmos_sram sink
*     and a pmos_sram source (l=40n, undegenerated) on ladder A's dividers: its net sink rises with
*     the code.
*   bus_lo, joined to OUT by an nmos_slvt switch with gate gb (on while G is low): a pmos_sram
*     source and an nmos_sram sink on ladder C's dividers: its net source rises with the code.
*
* Why it is built so:
*   - Both edges: the earlier pair-mode quadrature DAC (out of the tree since commit 0a14e7e)
*     moved rising edges only, so each code also changes the high time by the
*     rising edge's move, and the duty and spacing loops chase each other (design note "Quadrature
*     and duty: a measure a phase", section on the actuators).
*   - Monotonic by construction, as kniq_ddac: each bus's net current is a difference of two single
*     devices' currents, one rising and one falling with the ladder voltage (every divider's gate
*     rises with it), whatever their thresholds. No weighted devices have to match; the ladders do.
*   - Near-linear in time, not in current: the trim's algorithm assumes a straight line (its
*     running sums decouple the spacing loops only so). An edge's move is not linear in the bus
*     current: a sink that fights the tap stage's pull-up delays the rising edge ever more steeply
*     (hyperbola-like), a source that helps it gains ever less. With both devices conducting at
*     every code and a current linear in the code (a first cut, gates VDD - (VDD - v) / 2.8 and
*     v / 2.8, 2 fins each) the shift's steps still ran 0.18 to 0.82 ps at tt and 0.09 to 0.96 ps
*     at ff, and the rising edge moved 50 ps later at code 0 but the falling edge 21 ps (design
*     note "Shift DAC: a linear current is not a linear shift"). So each bus's "earlier" device
*     starts near cut-off at the later end and grows about as a square toward the earlier end
*     (steeper current where the edge gains less), while its "later" device is a nearly fixed
*     standing current in bus_lo (its gate spans only 0.075 VDD) and a falling one in bus_hi.
*     The gate spans were picked on that first cut's measured edge moves against its DC bus
*     currents (tt and ff), for each edge's move to be near-linear and the two edges alike.
*   - Why the old gates failed: on simple dividers (0.8 v, VDD - 0.8 (VDD - v)) both devices sat
*     near cut-off about the middle code and the steps ran 0.03 to 1.82 ps (design note "Shift DAC:
*     both bus devices near cut-off about the middle code").
*   - Balanced load: OUT sees one bus through one switch during each edge (bus_lo about the rising
*     edge, bus_hi about the falling edge), whatever the code; no net joins OUT by the code.
*   - VBNCP and VBPCP are not used (kniq_ddac's header says why the bias is not taken from them).
*   - The switches are gated by gb, each of the type that passes its bus's "later" current at every
*     level of OUT (design note "Shift DAC: switches gated by G passed the later currents only over
*     part of the swing").
*   - Noise (the random-jitter row), as kniq_ddac's: the buses' currents into OUT move the edges,
*     and nothing takes their noise out once the codes are frozen. With the first cut's ladders and
*     dividers (0.15 to 0.7 Meg on each gate, 1 fF) the gate networks' thermal noise put 0.18 to
*     0.21 uA rms into the buffer input from 1 MHz to 2 GHz at ss with G low (`.noise`, OUT held,
*     code 64), the buses' devices their own 0.06 uA: the ladders and dividers are now a twentieth
*     of those values with 40 fF on each gate (the gates' kT/C some 0.36 mV rms at 100 C, an
*     estimate, against some 1.9 mV), and every bus device, switch and the gb inverter six times
*     the first cut's, with all else on the buffer input (kniq_tap's header), so that the devices'
*     white noise moves the edge sqrt(6) times less for the same waveform (design note "Random
*     jitter: the trim DACs and the phase path's loads").
*
* Devices and values:
*   drivers: slvt, 16 fins each; ladders as kniq_ddac's (legs 25k, series 12.7344k, termination
*     25.4688k, r_scale), 5 fF (c_scale) on each output; 40 fF on each gate.
*   gate dividers (from the ladder 75k each; the first cut's values, solved with the ladder's
*     output and both dividers' loading and checked by an operating point at tt within 0.002 VDD,
*     all divided by 20 with the ladders, so every ratio stands): bus_lo on vc: pmos gate 0.55 VDD
*     at code 0 to 0.175 VDD at 127 (85k to VSS, 300k to VDD), nmos gate 0.875 to 0.80 VDD (60k
*     to VSS, 9k to VDD); bus_hi on va: nmos gate 0.525 to 0.825 VDD (200k to VSS, 55k to VDD),
*     pmos gate 0.05 to 0.375 VDD (51k to VSS, 1.4 Meg to VDD). Each gate node sees 7.5 to 35 kohm:
*     with 40 fF a code step (63 to 64, 31 to 32, 0 to 32) is within 0.2 to 0.6 % of itself
*     after 8 ns (the trim's wait) at tt and 1.4 to 2.6 % at ss, against 0.0 to 0.1 % and 0.1 to
*     0.9 % with the first cut's values (a scratch run, codes through kit inverters, OUT held at
*     0.35 V).
*   bus devices: sram, l=40n, undegenerated (about 3 times more current from ss to ff at a fixed
*     fraction of VDD, which the tap stage's sensitivity asks for: design note "Trim DACs: a bias
*     that tracks the tap stage"); six times the first cut's fins: bus_lo: pmos 24 fins, nmos 12;
*     bus_hi: nmos 30 fins (the falling edge moves less a microampere than the rising edge: about
*     0.8 times about the middle code in the first cut), pmos 12.
*   switches: slvt, l=20n, 12 fins each; the gb inverter (6 fins each) is the only load on G.
*   Supply current at code 64 (tt, OUT at 0.35 V): 198 uA with G low, 205 uA with G high, most
*     of it the buses' standing currents at six times the first cut's (25.5 / 26.7 uA in all then).
*   wire load {c_wire*wire_k} on every local net and on OUT.
*   kniq_ddac's Cbi (10.5 fF) on the same buffer input sets its edges (kniq_ddac's header).
*
* Figures (bench act `--part nominal` on the netlists of commit 97d63b6, transistors, 22 sampled
*   codes, 20 periods a code): shift at code 127 / 0 +19.91 / -22.11 ps (tt), +26.16 / -24.30 ps
*   (ss), +14.17 / -19.77 ps (ff); LSB 0.331 / 0.397 / 0.267 ps; one-code steps 0.249 to 0.589 ps
*   (tt, ratio 2.36), 0.224 to 1.105 ps (ss, 4.93), 0.131 to 0.376 ps (ff, 2.87); the shift and
*   each edge monotonic at every corner; the high time's span over the codes 3.88 / 9.38 /
*   5.25 ps. The mismatch part was not run on this cell (signoff/pending,
*   act-mismatch-present-cells).
*
* Figures of the first cut (a sixth of the devices on a 1-fin tap stage, the ladders and dividers
*   twenty times these: bench act, transistors, the cell at commit ebbb4e3, `--part nominal --dacs shift`: 22
*   sampled codes, 20 periods a code; the datasheet, section "Trim actuators (not yet in the IP)"):
*   shift at code 127 / 0 +22.53 / -27.40 ps (tt), +28.32 / -22.59 ps (ss), +16.40 / -26.95 ps
*   (ff); LSB 0.393 / 0.401 / 0.341 ps; one-code steps 0.251 to 0.607 ps (tt, ratio 2.42),
*   0.003 to 0.984 ps (ss), 0.143 to 0.505 ps (ff, 3.53). At tt and ff the smallest steps are at
*   the earlier end, where bus_hi's 2-fin pmos switch limits its sink (design note "Shift DAC: the
*   falling edge stops moving at the earlier end"); at ss the smallest is at the later end, where
*   the falling edge steps back from code 16 to 0 (design note "Shift DAC: the later end moves the
*   rising edge more than the falling edge"). The shift monotonic at every corner, each edge at tt
*   and ff (ss's falling edge not). The high time's change over the codes -3.35 to +5.52 ps (tt),
*   -24.78 to +2.44 ps (ss), -0.92 to +7.67 ps (ff). DC currents of both buses monotonic at 5 of 5
*   mismatch seeds at tt, ss and ff (`--part mismatch --dacs shift --seeds 5`).
*
.subckt kniq_sdac D0 D1 D2 D3 D4 D5 D6 OUT G VDD VSS
* code drivers: two inverters a bit, dKb = not DK (ladder C) and dKd = DK (ladder A)
Ninv0n d0b D0 VSS VSS nmos_slvt l=20n nfin=16
Ninv0p d0b D0 VDD VDD pmos_slvt l=20n nfin=16
Nbuf0n d0d d0b VSS VSS nmos_slvt l=20n nfin=16
Nbuf0p d0d d0b VDD VDD pmos_slvt l=20n nfin=16
Ninv1n d1b D1 VSS VSS nmos_slvt l=20n nfin=16
Ninv1p d1b D1 VDD VDD pmos_slvt l=20n nfin=16
Nbuf1n d1d d1b VSS VSS nmos_slvt l=20n nfin=16
Nbuf1p d1d d1b VDD VDD pmos_slvt l=20n nfin=16
Ninv2n d2b D2 VSS VSS nmos_slvt l=20n nfin=16
Ninv2p d2b D2 VDD VDD pmos_slvt l=20n nfin=16
Nbuf2n d2d d2b VSS VSS nmos_slvt l=20n nfin=16
Nbuf2p d2d d2b VDD VDD pmos_slvt l=20n nfin=16
Ninv3n d3b D3 VSS VSS nmos_slvt l=20n nfin=16
Ninv3p d3b D3 VDD VDD pmos_slvt l=20n nfin=16
Nbuf3n d3d d3b VSS VSS nmos_slvt l=20n nfin=16
Nbuf3p d3d d3b VDD VDD pmos_slvt l=20n nfin=16
Ninv4n d4b D4 VSS VSS nmos_slvt l=20n nfin=16
Ninv4p d4b D4 VDD VDD pmos_slvt l=20n nfin=16
Nbuf4n d4d d4b VSS VSS nmos_slvt l=20n nfin=16
Nbuf4p d4d d4b VDD VDD pmos_slvt l=20n nfin=16
Ninv5n d5b D5 VSS VSS nmos_slvt l=20n nfin=16
Ninv5p d5b D5 VDD VDD pmos_slvt l=20n nfin=16
Nbuf5n d5d d5b VSS VSS nmos_slvt l=20n nfin=16
Nbuf5p d5d d5b VDD VDD pmos_slvt l=20n nfin=16
Ninv6n d6b D6 VSS VSS nmos_slvt l=20n nfin=16
Ninv6p d6b D6 VDD VDD pmos_slvt l=20n nfin=16
Nbuf6n d6d d6b VSS VSS nmos_slvt l=20n nfin=16
Nbuf6p d6d d6b VDD VDD pmos_slvt l=20n nfin=16
* R-2R ladder A (va = VDD * code / 128): legs 500k, series 253.75k, termination 507.5k
Rterma a0 VSS {25.4688k*r_scale}
Rlega0 d0d a0 {25k*r_scale}
Rsera0 a0 a1 {12.7344k*r_scale}
Rlega1 d1d a1 {25k*r_scale}
Rsera1 a1 a2 {12.7344k*r_scale}
Rlega2 d2d a2 {25k*r_scale}
Rsera2 a2 a3 {12.7344k*r_scale}
Rlega3 d3d a3 {25k*r_scale}
Rsera3 a3 a4 {12.7344k*r_scale}
Rlega4 d4d a4 {25k*r_scale}
Rsera4 a4 a5 {12.7344k*r_scale}
Rlega5 d5d a5 {25k*r_scale}
Rsera5 a5 va {12.7344k*r_scale}
Rlega6 d6d va {25k*r_scale}
Cva va VSS {5f*c_scale}
* R-2R ladder C (vc = VDD * (127 - code) / 128): legs 500k, series 253.75k, termination 507.5k
Rtermc c0 VSS {25.4688k*r_scale}
Rlegc0 d0b c0 {25k*r_scale}
Rserc0 c0 c1 {12.7344k*r_scale}
Rlegc1 d1b c1 {25k*r_scale}
Rserc1 c1 c2 {12.7344k*r_scale}
Rlegc2 d2b c2 {25k*r_scale}
Rserc2 c2 c3 {12.7344k*r_scale}
Rlegc3 d3b c3 {25k*r_scale}
Rserc3 c3 c4 {12.7344k*r_scale}
Rlegc4 d4b c4 {25k*r_scale}
Rserc4 c4 c5 {12.7344k*r_scale}
Rlegc5 d5b c5 {25k*r_scale}
Rserc5 c5 vc {12.7344k*r_scale}
Rlegc6 d6b vc {25k*r_scale}
Cvc vc VSS {5f*c_scale}
* gate complement: gb = not G (slvt, 1 fin each)
Nig_n gb G VSS VSS nmos_slvt l=20n nfin=6
Nig_p gb G VDD VDD pmos_slvt l=20n nfin=6
* bus_hi, on OUT while G is high (the falling edge): net sink rises with the code. Gate dividers
* of three resistors on ladder A: nmos gate 0.525 VDD at code 0 to 0.825 VDD at 127, pmos gate
* 0.05 VDD to 0.375 VDD (its |vgs| 0.95 VDD to 0.625 VDD), with the ladder's loading
Rgnh1 va gnh {75k*r_scale}
Rgnh2 gnh VSS {200k*r_scale}
Rgnh3 gnh VDD {55k*r_scale}
Rgph1 va gph {75k*r_scale}
Rgph2 gph VSS {51k*r_scale}
Rgph3 gph VDD {1.4Meg*r_scale}
Cgnh gnh VSS {40f*c_scale}
Cgph gph VDD {40f*c_scale}
Nn_hi bus_hi gnh VSS VSS nmos_sram l=40n nfin=30
Np_hi bus_hi gph VDD VDD pmos_sram l=40n nfin=12
Ng_hi OUT gb bus_hi VDD pmos_slvt l=20n nfin=12
* bus_lo, on OUT while G is low (the rising edge): net source rises with the code (ladder C falls
* with it). pmos gate 0.55 VDD at code 0 to 0.175 VDD at 127 (|vgs| 0.45 VDD to 0.825 VDD), nmos
* gate 0.875 VDD to 0.80 VDD
Rgpl1 vc gpl {75k*r_scale}
Rgpl2 gpl VSS {85k*r_scale}
Rgpl3 gpl VDD {300k*r_scale}
Rgnl1 vc gnl {75k*r_scale}
Rgnl2 gnl VSS {60k*r_scale}
Rgnl3 gnl VDD {9k*r_scale}
Cgnl gnl VSS {40f*c_scale}
Cgpl gpl VDD {40f*c_scale}
Np_lo bus_lo gpl VDD VDD pmos_sram l=40n nfin=24
Nn_lo bus_lo gnl VSS VSS nmos_sram l=40n nfin=12
Ng_lo OUT gb bus_lo VSS nmos_slvt l=20n nfin=12
* wire load on every local net and on the output
Cw_d0b d0b VSS {c_wire*wire_k}
Cw_d1b d1b VSS {c_wire*wire_k}
Cw_d2b d2b VSS {c_wire*wire_k}
Cw_d3b d3b VSS {c_wire*wire_k}
Cw_d4b d4b VSS {c_wire*wire_k}
Cw_d5b d5b VSS {c_wire*wire_k}
Cw_d6b d6b VSS {c_wire*wire_k}
Cw_d0d d0d VSS {c_wire*wire_k}
Cw_d1d d1d VSS {c_wire*wire_k}
Cw_d2d d2d VSS {c_wire*wire_k}
Cw_d3d d3d VSS {c_wire*wire_k}
Cw_d4d d4d VSS {c_wire*wire_k}
Cw_d5d d5d VSS {c_wire*wire_k}
Cw_d6d d6d VSS {c_wire*wire_k}
Cw_a0 a0 VSS {c_wire*wire_k}
Cw_a1 a1 VSS {c_wire*wire_k}
Cw_a2 a2 VSS {c_wire*wire_k}
Cw_a3 a3 VSS {c_wire*wire_k}
Cw_a4 a4 VSS {c_wire*wire_k}
Cw_a5 a5 VSS {c_wire*wire_k}
Cw_c0 c0 VSS {c_wire*wire_k}
Cw_c1 c1 VSS {c_wire*wire_k}
Cw_c2 c2 VSS {c_wire*wire_k}
Cw_c3 c3 VSS {c_wire*wire_k}
Cw_c4 c4 VSS {c_wire*wire_k}
Cw_c5 c5 VSS {c_wire*wire_k}
Cw_va va VSS {c_wire*wire_k}
Cw_vc vc VSS {c_wire*wire_k}
Cw_bus_hi bus_hi VSS {c_wire*wire_k}
Cw_bus_lo bus_lo VSS {c_wire*wire_k}
Cw_gb gb VSS {c_wire*wire_k}
Cw_gnh gnh VSS {c_wire*wire_k}
Cw_gph gph VSS {c_wire*wire_k}
Cw_gnl gnl VSS {c_wire*wire_k}
Cw_gpl gpl VSS {c_wire*wire_k}
Cw_out OUT VSS {c_wire*wire_k}
.ends kniq_sdac
