* kniq_dac: 6-bit sign-magnitude current DAC at a phase buffer's input (a tap of the line).
*
* What it does: adds a small steady current to the tap OUT while the line drives it: S = 1
* sources current into OUT (the tap's rising edges come earlier, its falling edges later: the
* phase's high time grows), S = 0 sinks it (the reverse). D4..D0 is the magnitude, D4 the MSB;
* a zero magnitude connects no current device, whatever S.
*
* Topology (34 transistors):
*   complements: six kit inverters INVxp33 (2 transistors each) make sb, d0b..d4b.
*   sign switch, shared: nmos OUT-snk_bus with gate sb (on for S = 0) and pmos OUT-src_bus with
*     gate sb (on for S = 1); one inverter serves both.
*   sink side: for bit k, a bit switch nmos (gate Dk) from snk_bus to snkK in series with one
*     current device nmos_lvt on VBNCP (snkK to VSS).
*   source side: for bit k, a bit switch pmos (gate dkb) from src_bus to srcK in series with one
*     current device pmos_lvt on VBPCP (VDD to srcK).
*
* Devices:
*   current devices: lvt l=400n, nfin 1, 2, 4, 8, 16 for bits 0 to 4 (one device a bit, binary by
*     fin count, so that the weights are exact fin multiples). The bias unit (l=40n nfin=2 on VBNCP
*     or VBPCP) carries 4 uA; one fin at l=400n carries 0.25 uA at tt, which is the LSB: the
*     line's taps move about 1 ps per uA at tt, so an LSB moves a phase edge by about 0.25 ps.
*   bit switches: lvt l=20n nfin=1 (bit 4: nfin=2), only fully on or off; their drop is a few
*     tens of mV at the largest current.
*   sign switches: lvt l=20n nfin=2 (up to 8 uA); small, since their drains load the tap always.
*   inverters: INVxp33, the smallest kit inverter: each drives one switch gate.
*
.subckt kniq_dac S D0 D1 D2 D3 D4 OUT VBNCP VBPCP VDD VSS
* complements of the sign and of the bits
xinv_s VSS VDD S sb INVxp33_ASAP7_75t_R
xinv_d0 VSS VDD D0 d0b INVxp33_ASAP7_75t_R
xinv_d1 VSS VDD D1 d1b INVxp33_ASAP7_75t_R
xinv_d2 VSS VDD D2 d2b INVxp33_ASAP7_75t_R
xinv_d3 VSS VDD D3 d3b INVxp33_ASAP7_75t_R
xinv_d4 VSS VDD D4 d4b INVxp33_ASAP7_75t_R
* shared sign switch: S = 0 puts the sink side on OUT, S = 1 the source side
Nsgn_snk OUT sb snk_bus VSS nmos_lvt l=20n nfin=2
Nsgn_src OUT sb src_bus VDD pmos_lvt l=20n nfin=2
* sink side: bit switch in series with the bit's current device
Nsw_snk0 snk_bus D0 snk0 VSS nmos_lvt l=20n nfin=1
Ncur_snk0 snk0 VBNCP VSS VSS nmos_lvt l=400n nfin=1
Nsw_snk1 snk_bus D1 snk1 VSS nmos_lvt l=20n nfin=1
Ncur_snk1 snk1 VBNCP VSS VSS nmos_lvt l=400n nfin=2
Nsw_snk2 snk_bus D2 snk2 VSS nmos_lvt l=20n nfin=1
Ncur_snk2 snk2 VBNCP VSS VSS nmos_lvt l=400n nfin=4
Nsw_snk3 snk_bus D3 snk3 VSS nmos_lvt l=20n nfin=1
Ncur_snk3 snk3 VBNCP VSS VSS nmos_lvt l=400n nfin=8
Nsw_snk4 snk_bus D4 snk4 VSS nmos_lvt l=20n nfin=2
Ncur_snk4 snk4 VBNCP VSS VSS nmos_lvt l=400n nfin=16
* source side: bit switch in series with the bit's current device
Nsw_src0 src_bus d0b src0 VDD pmos_lvt l=20n nfin=1
Ncur_src0 src0 VBPCP VDD VDD pmos_lvt l=400n nfin=1
Nsw_src1 src_bus d1b src1 VDD pmos_lvt l=20n nfin=1
Ncur_src1 src1 VBPCP VDD VDD pmos_lvt l=400n nfin=2
Nsw_src2 src_bus d2b src2 VDD pmos_lvt l=20n nfin=1
Ncur_src2 src2 VBPCP VDD VDD pmos_lvt l=400n nfin=4
Nsw_src3 src_bus d3b src3 VDD pmos_lvt l=20n nfin=1
Ncur_src3 src3 VBPCP VDD VDD pmos_lvt l=400n nfin=8
Nsw_src4 src_bus d4b src4 VDD pmos_lvt l=20n nfin=2
Ncur_src4 src4 VBPCP VDD VDD pmos_lvt l=400n nfin=16
* wire load on every local net and on the output
Cw_sb sb VSS {c_wire*wire_k}
Cw_d0b d0b VSS {c_wire*wire_k}
Cw_d1b d1b VSS {c_wire*wire_k}
Cw_d2b d2b VSS {c_wire*wire_k}
Cw_d3b d3b VSS {c_wire*wire_k}
Cw_d4b d4b VSS {c_wire*wire_k}
Cw_snk_bus snk_bus VSS {c_wire*wire_k}
Cw_src_bus src_bus VSS {c_wire*wire_k}
Cw_snk0 snk0 VSS {c_wire*wire_k}
Cw_snk1 snk1 VSS {c_wire*wire_k}
Cw_snk2 snk2 VSS {c_wire*wire_k}
Cw_snk3 snk3 VSS {c_wire*wire_k}
Cw_snk4 snk4 VSS {c_wire*wire_k}
Cw_src0 src0 VSS {c_wire*wire_k}
Cw_src1 src1 VSS {c_wire*wire_k}
Cw_src2 src2 VSS {c_wire*wire_k}
Cw_src3 src3 VSS {c_wire*wire_k}
Cw_src4 src4 VSS {c_wire*wire_k}
Cw_out OUT VSS {c_wire*wire_k}
.ends kniq_dac
