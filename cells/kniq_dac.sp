* kniq_dac: 6-bit sign-magnitude current DAC at a phase buffer's input (a tap of the line).
*
* What it does: adds a small current to the tap OUT while the line drives it. S = 1 sources
* current into OUT (the tap's rising edges come earlier and its falling edges later: the phase's
* high time grows); S = 0 sinks it (the reverse). D4..D0 is the magnitude, D4 the MSB; a zero
* magnitude connects no current device to OUT, whatever S.
*
* Topology (44 transistors: 32 devices and 6 kit inverters of 2):
*   complements: kit inverters INVxp33 make sb (for the sink sign switch) and d0b..d4b (for the
*     dummies).
*   bias filters: VBNCP -> 100k -> gn (10 fF to VSS) and VBPCP -> 100k -> gp (10 fF to VDD)
*     feed the current devices' gates.
*   sign switch, shared: nmos OUT-snk_bus (gate sb, on for S = 0), nmos OUT-src_bus (gate S, on
*     for S = 1).
*   bit k, both sides: a bit switch nmos (gate Dk) from the side's bus to its leg node, in series
*     with one current device: nmos_rvt on gn to VSS (sink leg), pmos_sram on gp from VDD (source
*     leg). The current devices' sources stay on the rails.
*   dummy k: nmos (gate dkb) from OUT to a node dumK, with a keeper nmos_rvt (gate and source at
*     VSS) that gives dumK its DC level.
*
* Why it is built so (each point a failure met on the line's taps, see docs/notes/dac-*.md):
*   - The taps are weak nodes (edges of about 60 ps): a net of 0.15 fF of wire that a switch joins
*     to OUT moves an edge by about 1 ps, four LSBs. So every switched net is balanced: the sign
*     switches are both nmos, so that the sink bus (S = 0) and the source bus (S = 1) join OUT over
*     the same part of the swing; and each bit's leg, when off, is replaced by its dummy, so that
*     OUT always carries the same number of joined nets. Without these, flipping S at zero moved
*     the edges by 1.1 ps and the move fell at the MSB carry (15 to 16).
*   - The current devices are short and high-Vt (rvt l=60n, sram l=50n) rather than lvt l=400n:
*     their channel charge, which the swinging leg nodes push into the gates, is far smaller, and
*     each code change settles within a period.
*   - The RC filters keep each DAC's own gate kicks (tens of mV at full code on an unfiltered
*     line) off the shared VBNCP/VBPCP, which also bias the pump and, through kniq_bias, the cells.
*
* Devices:
*   current devices: nmos_rvt l=60n and pmos_sram l=50n, nfin 1, 2, 4, 8, 16 for bits 0 to 4 (one
*     device a bit, binary by fin count). On the bias of the contract one fin carries 0.26 uA at
*     tt (0.27 ss, 0.33 ff; pmos 0.26, 0.29, 0.31): the LSB. The taps move about 1 ps per uA at tt.
*   switches: nmos_slvt l=20n (the low Vt lets the nmos source current up to about 0.55 V on OUT);
*     sign nfin 4; bits and dummies nfin 1, 1, 1, 2, 4.
*   keepers: nmos_rvt l=20n nfin=1, off (8 pA at tt, 0.1 nA at ss).
*   inverters: INVxp33, the smallest kit inverter; each drives one or two gates.
*   filters: 100k and 10 fF (1 ns): 4 GHz kicks are attenuated about 25 times on the shared line.
*     With 100 fF (10 ns) the four DACs' filters (400 fF behind 25k in all) held VBNCP near
*     0.15 V and VBPCP at VDD for tens of ns after power-up, and in the closed loop the line did
*     not start (design note "DAC: bias filters stall the bias at power-up"); at 10 fF the loop
*     started and locked (benches/loop.sp, tt).
*
.subckt kniq_dac S D0 D1 D2 D3 D4 OUT VBNCP VBPCP VDD VSS
* complements of the sign and of the bits (kit inverters)
xinv_s VSS VDD S sb INVxp33_ASAP7_75t_R
xinv_d0 VSS VDD D0 d0b INVxp33_ASAP7_75t_R
xinv_d1 VSS VDD D1 d1b INVxp33_ASAP7_75t_R
xinv_d2 VSS VDD D2 d2b INVxp33_ASAP7_75t_R
xinv_d3 VSS VDD D3 d3b INVxp33_ASAP7_75t_R
xinv_d4 VSS VDD D4 d4b INVxp33_ASAP7_75t_R
* bias filters: the shared lines feed the current devices' gates through an RC low-pass
Rfn VBNCP gn {100k*r_scale}
Cfn gn VSS {10f*c_scale}
Rfp VBPCP gp {100k*r_scale}
Cfp gp VDD {10f*c_scale}
* shared sign switch: S = 0 puts the sink bus on OUT, S = 1 the source bus (both nmos)
Nsgn_snk OUT sb snk_bus VSS nmos_slvt l=20n nfin=4
Nsgn_src OUT S src_bus VSS nmos_slvt l=20n nfin=4
* bit 0: weight 1; sink leg, source leg, and the dummy that replaces their attach when D0 = 0
Nbit_snk0 snk_bus D0 snk0 VSS nmos_slvt l=20n nfin=1
Ncur_snk0 snk0 gn VSS VSS nmos_rvt l=66n nfin=1
Nbit_src0 src_bus D0 src0 VSS nmos_slvt l=20n nfin=1
Ncur_src0 src0 gp VDD VDD pmos_sram l=42n nfin=1
Ndum0 OUT d0b dum0 VSS nmos_slvt l=20n nfin=1
Nkeep0 dum0 VSS VSS VSS nmos_rvt l=20n nfin=1
* bit 1: weight 2; sink leg, source leg, and the dummy that replaces their attach when D1 = 0
Nbit_snk1 snk_bus D1 snk1 VSS nmos_slvt l=20n nfin=1
Ncur_snk1 snk1 gn VSS VSS nmos_rvt l=66n nfin=2
Nbit_src1 src_bus D1 src1 VSS nmos_slvt l=20n nfin=1
Ncur_src1 src1 gp VDD VDD pmos_sram l=42n nfin=2
Ndum1 OUT d1b dum1 VSS nmos_slvt l=20n nfin=1
Nkeep1 dum1 VSS VSS VSS nmos_rvt l=20n nfin=1
* bit 2: weight 4; sink leg, source leg, and the dummy that replaces their attach when D2 = 0
Nbit_snk2 snk_bus D2 snk2 VSS nmos_slvt l=20n nfin=1
Ncur_snk2 snk2 gn VSS VSS nmos_rvt l=66n nfin=4
Nbit_src2 src_bus D2 src2 VSS nmos_slvt l=20n nfin=1
Ncur_src2 src2 gp VDD VDD pmos_sram l=42n nfin=4
Ndum2 OUT d2b dum2 VSS nmos_slvt l=20n nfin=1
Nkeep2 dum2 VSS VSS VSS nmos_rvt l=20n nfin=1
* bit 3: weight 8; sink leg, source leg, and the dummy that replaces their attach when D3 = 0
Nbit_snk3 snk_bus D3 snk3 VSS nmos_slvt l=20n nfin=2
Ncur_snk3 snk3 gn VSS VSS nmos_rvt l=66n nfin=8
Nbit_src3 src_bus D3 src3 VSS nmos_slvt l=20n nfin=2
Ncur_src3 src3 gp VDD VDD pmos_sram l=42n nfin=8
Ndum3 OUT d3b dum3 VSS nmos_slvt l=20n nfin=2
Nkeep3 dum3 VSS VSS VSS nmos_rvt l=20n nfin=1
* bit 4: weight 16; sink leg, source leg, and the dummy that replaces their attach when D4 = 0
Nbit_snk4 snk_bus D4 snk4 VSS nmos_slvt l=20n nfin=4
Ncur_snk4 snk4 gn VSS VSS nmos_rvt l=66n nfin=16
Nbit_src4 src_bus D4 src4 VSS nmos_slvt l=20n nfin=4
Ncur_src4 src4 gp VDD VDD pmos_sram l=42n nfin=16
Ndum4 OUT d4b dum4 VSS nmos_slvt l=20n nfin=4
Nkeep4 dum4 VSS VSS VSS nmos_rvt l=20n nfin=1
* wire load on every local net and on the output
Cw_sb sb VSS {c_wire*wire_k}
Cw_gn gn VSS {c_wire*wire_k}
Cw_gp gp VSS {c_wire*wire_k}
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
Cw_dum0 dum0 VSS {c_wire*wire_k}
Cw_dum1 dum1 VSS {c_wire*wire_k}
Cw_dum2 dum2 VSS {c_wire*wire_k}
Cw_dum3 dum3 VSS {c_wire*wire_k}
Cw_dum4 dum4 VSS {c_wire*wire_k}
Cw_out OUT VSS {c_wire*wire_k}
.ends kniq_dac
