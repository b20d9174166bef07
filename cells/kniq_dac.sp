* kniq_dac: 6-bit sign-magnitude current DAC at a phase buffer's input (a tap of the line).
* Not in the IP since commit 362a710: kniq_ana's per-phase trim put a kniq_ddac and a kniq_sdac on
* each buffer input and four kniq_qdet_pp slices, each with its own kniq_cmp, in place of kniq_dac,
* kniq_qdac and kniq_qdet. The cell is kept because the logic's present pair-mode plant
* (model/kniq/plant.py) and bench cosim_integ still model the pair-mode trim that drove it, until
* the per-phase logic is built; no bench of the sign-off configuration uses it.
*
* What it does: adds a small current to the tap OUT while the line drives it. S = 1 sources
* current into OUT (the tap's rising edges come earlier and its falling edges later: the phase's
* high time grows); S = 0 sinks it (the reverse). D4..D0 is the magnitude, D4 the MSB; a zero
* magnitude joins no current device to OUT, whatever S.
*
* Topology (44 transistors: 32 devices and 6 kit inverters of 2):
*   complements: kit inverters INVxp33 make sb (for the sink sign switch) and d0b..d4b (for the
*     dummies).
*   bias filters: VBNCP -> 100k -> gn (10 fF to VSS) and VBPCP -> 100k -> gp (10 fF to VDD)
*     feed the current devices' gates.
*   sign switch, shared: nmos OUT-snk_bus (gate sb, on for S = 0) and nmos OUT-src_bus (gate S,
*     on for S = 1).
*   bit k, both sides: a bit switch nmos (gate Dk) from the side's bus to its leg net, in series
*     with one current device: nmos_rvt on gn to VSS (sink leg), pmos_sram on gp from VDD (source
*     leg). The current devices' sources stay on the rails.
*   dummy k: nmos (gate dkb) from OUT to a net dumK, with a keeper nmos_rvt (gate and source on
*     VSS) that gives dumK its DC level.
*
* Why it is built so (each point a failure met on the line's taps; docs/notes/dac-*.md):
*   - The taps are weak nodes (edges of about 60 ps): a net of 0.15 fF of wire that a switch joins
*     to OUT moves an edge by about 1 ps, four LSBs. So every switched net is balanced: both sign
*     switches are nmos, so that the sink bus (S = 0) and the source bus (S = 1) join OUT over the
*     same part of the swing; and each bit's leg, when off, is replaced by its dummy, so that OUT
*     always carries the same number of joined nets. Without these, flipping S at zero moved the
*     edges by 1.1 ps, and the edge move fell from code 15 to 16.
*   - The current devices are short and high-Vt rather than lvt l=400n: far less channel charge,
*     which the swinging leg nets push into the gates, so a code change settles within a period.
*   - The RC filters keep each DAC's own gate kicks (tens of mV at full code on an unfiltered line)
*     off the shared VBNCP/VBPCP, which also bias the pump and, through kniq_bias, the cells.
*   - All switches are on the drain side: switches at the current devices' sources left those
*     sources floating and kicked the bias lines when the sign changed.
*
* Devices:
*   current devices: nmos_rvt l=66n and pmos_sram l=42n, nfin 1, 2, 4, 8 and 17 for bits 0 to 4
*     (one device a bit, weighted by fin count). On the contract's bias, with the drain at vdd/2,
*     a fin carries 0.243 / 0.247 / 0.308 uA (nmos) and 0.298 / 0.339 / 0.354 uA (pmos) at
*     tt / ss / ff. The source side is about 20 % stronger because its current passes nmos
*     switches, which stop conducting near 0.55 V on OUT, so its move flattens at high codes: with
*     equal 0.26 uA LSBs the move at +31 was 5.8 ps at tt. Bit 4 has 17 fins, not 16: each leg's
*     net adds a small fixed share to its edge besides its current, and the carry from 15 to 16
*     swaps four legs for one; with 16 fins the move from -15 to -16 was 0.02 ps for an LSB of
*     0.30 ps (benches/dac.sp, tt), with 17 fins 0.30 ps. The DC current's step at that carry is
*     then two LSBs (dnl_lsb 0.94).
*   switches: nmos_slvt l=20n (the low Vt lets them pass source current with OUT up to about
*     0.55 V); sign nfin 4; bits and dummies nfin 1, 1, 1, 2, 4.
*   keepers: nmos_rvt l=20n nfin=1, off (8 pA at tt, 0.1 nA at ss).
*   inverters: INVxp33, the smallest kit inverter; each drives one or two gates.
*   filters: 100k and 10 fF (1 ns), scaled by r_scale and c_scale: the DAC's 4 GHz kicks reach
*     the shared lines attenuated about 25 times. With 100 fF (10 ns) the four DACs' filters
*     (400 fF behind 25k in all) held VBNCP near 0.15 V and VBPCP at VDD for tens of ns after
*     power-up, and in the closed loop the line did not start (design note "DAC: bias filters
*     stall the bias at power-up"); at 10 fF the loop started and locked (benches/loop.sp, tt).
*
* On the tap structure (the DAC on a buffer input bi*, driven by the tap stage's 1-fin lvt
* inverter) the moves are about twice those below and not symmetric: +8 on all four DACs moved the
* rising edges by -7.2 to -9.5 ps and the falling edges by +2.2 to +3.3 ps, -8 by +4.3 to +7.9 and
* -6.3 to -7.5 ps (bench quad, tt_0.70V_25C, seed 1 with mismatch, band 3 at 0.26 V,
* transistors). On bi*, benches/dac.py (a command bench with its sweeps in Python, which replaces
* benches/dac.sp) was run at tt only: +11.82 / -12.75 ps at +-31 (the datasheet's correction table
* names the run); it was not run at ss or ff.
* The table below is from the earlier design, on the old cell taps.
*
* Figures (benches/dac.sp, retired: the DAC on T2P of the transistor line at 4 GHz, held at its lock point
* by band and VCTRL, the tap driving kniq_buf and 8 fF; move = half the change of PH2's high time,
* positive for S = 1; step = the LSB at zero; range = move at +31 / -31; edge shifts in ps,
* positive = later):
*   corner          lock point        step   duty/LSB  range           rise +31/-31    fall +31/-31
*   tt_0.70V_25C    band 3, 0.325 V   0.326  0.26 %    +7.98 /  -9.48  -10.57 / +6.34  +5.39 /-12.62
*   ss_0.665V_100C  band 1, 0.261 V   0.519  0.42 %   +11.60 / -13.07  -16.19 / +9.31  +7.01 /-16.83
*   ff_0.735V_0C    band 5, 0.297 V   0.300  0.24 %    +7.62 /  -9.33  -10.09 / +5.95  +5.15 /-12.71
*   At every corner the DC current (OUT at vdd/2) rises over all 63 codes (LSB 0.277 / 0.298 /
*   0.339 uA; dnl_lsb 0.94 / 0.96 / 0.93, at the MSB carry) and the move rises over the 15 codes
*   of the transient (dnl_t_lsb 0.32 / 1.07 / 0.18). The falling edge alone does not: at the MSB
*   carry it steps back by 0.55 / 0.74 / 0.34 ps from -15 to -16; the rising edge alone rises at
*   ss and ff and steps back by 0.06 ps at tt. Zero codes: 10.5 / 55 / 6.8 nA; flipping S at zero
*   moves the edges by 0.08 / 0.26 / 0.05 ps. Shared bias lines: mean moves by up to 0.6 mV with
*   the code, ripple 2.4 to 3.0 mV. Power added at +-31: 3.6 / 3.1 / 5.0 uW. The same cell on T0P
*   moves PH0 by +6.76 / -8.24 ps at +-31 (tt).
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
Ncur_snk4 snk4 gn VSS VSS nmos_rvt l=66n nfin=17
Nbit_src4 src_bus D4 src4 VSS nmos_slvt l=20n nfin=4
Ncur_src4 src4 gp VDD VDD pmos_sram l=42n nfin=17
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
