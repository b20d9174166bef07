.subckt kniq_dac S D0 D1 D2 D3 D4 OUT VBNCP VBPCP VDD VSS
* complements of the code bits (kit inverters)
xinv_s VSS VDD S sb INVxp33_ASAP7_75t_R
xinv_d0 VSS VDD D0 d0b INVxp33_ASAP7_75t_R
xinv_d1 VSS VDD D1 d1b INVxp33_ASAP7_75t_R
xinv_d2 VSS VDD D2 d2b INVxp33_ASAP7_75t_R
xinv_d3 VSS VDD D3 d3b INVxp33_ASAP7_75t_R
xinv_d4 VSS VDD D4 d4b INVxp33_ASAP7_75t_R
* sign switches: S=0 puts the sink bus on OUT, S=1 the source bus
Nsgn_snk_out OUT sb snk_bus VSS nmos_lvt l=20n nfin=2
Nsgn_snk_dump VDD S snk_bus VSS nmos_lvt l=20n nfin=2
Nsgn_src_out OUT sb src_bus VDD pmos_lvt l=20n nfin=2
Nsgn_src_dump VSS S src_bus VDD pmos_lvt l=20n nfin=2
* slice 0: weight 1, stacks of 8 devices of 1 fins
Nsnk0_on snk_bus D0 snk0_tail VSS nmos_lvt l=20n nfin=1
Nsnk0_dump VDD d0b snk0_tail VSS nmos_lvt l=20n nfin=1
Nsnk0_m1 snk0_tail VBNCP snk0_s1 VSS nmos_lvt l=40n nfin=1
Nsnk0_m2 snk0_s1 VBNCP snk0_s2 VSS nmos_lvt l=40n nfin=1
Nsnk0_m3 snk0_s2 VBNCP snk0_s3 VSS nmos_lvt l=40n nfin=1
Nsnk0_m4 snk0_s3 VBNCP snk0_s4 VSS nmos_lvt l=40n nfin=1
Nsnk0_m5 snk0_s4 VBNCP snk0_s5 VSS nmos_lvt l=40n nfin=1
Nsnk0_m6 snk0_s5 VBNCP snk0_s6 VSS nmos_lvt l=40n nfin=1
Nsnk0_m7 snk0_s6 VBNCP snk0_s7 VSS nmos_lvt l=40n nfin=1
Nsnk0_m8 snk0_s7 VBNCP VSS VSS nmos_lvt l=40n nfin=1
Nsrc0_on src_bus d0b src0_tail VDD pmos_lvt l=20n nfin=1
Nsrc0_dump VSS D0 src0_tail VDD pmos_lvt l=20n nfin=1
Nsrc0_m1 src0_tail VBPCP src0_s1 VDD pmos_lvt l=40n nfin=1
Nsrc0_m2 src0_s1 VBPCP src0_s2 VDD pmos_lvt l=40n nfin=1
Nsrc0_m3 src0_s2 VBPCP src0_s3 VDD pmos_lvt l=40n nfin=1
Nsrc0_m4 src0_s3 VBPCP src0_s4 VDD pmos_lvt l=40n nfin=1
Nsrc0_m5 src0_s4 VBPCP src0_s5 VDD pmos_lvt l=40n nfin=1
Nsrc0_m6 src0_s5 VBPCP src0_s6 VDD pmos_lvt l=40n nfin=1
Nsrc0_m7 src0_s6 VBPCP src0_s7 VDD pmos_lvt l=40n nfin=1
Nsrc0_m8 src0_s7 VBPCP VDD VDD pmos_lvt l=40n nfin=1
* slice 1: weight 2, stacks of 8 devices of 2 fins
Nsnk1_on snk_bus D1 snk1_tail VSS nmos_lvt l=20n nfin=1
Nsnk1_dump VDD d1b snk1_tail VSS nmos_lvt l=20n nfin=1
Nsnk1_m1 snk1_tail VBNCP snk1_s1 VSS nmos_lvt l=40n nfin=2
Nsnk1_m2 snk1_s1 VBNCP snk1_s2 VSS nmos_lvt l=40n nfin=2
Nsnk1_m3 snk1_s2 VBNCP snk1_s3 VSS nmos_lvt l=40n nfin=2
Nsnk1_m4 snk1_s3 VBNCP snk1_s4 VSS nmos_lvt l=40n nfin=2
Nsnk1_m5 snk1_s4 VBNCP snk1_s5 VSS nmos_lvt l=40n nfin=2
Nsnk1_m6 snk1_s5 VBNCP snk1_s6 VSS nmos_lvt l=40n nfin=2
Nsnk1_m7 snk1_s6 VBNCP snk1_s7 VSS nmos_lvt l=40n nfin=2
Nsnk1_m8 snk1_s7 VBNCP VSS VSS nmos_lvt l=40n nfin=2
Nsrc1_on src_bus d1b src1_tail VDD pmos_lvt l=20n nfin=1
Nsrc1_dump VSS D1 src1_tail VDD pmos_lvt l=20n nfin=1
Nsrc1_m1 src1_tail VBPCP src1_s1 VDD pmos_lvt l=40n nfin=2
Nsrc1_m2 src1_s1 VBPCP src1_s2 VDD pmos_lvt l=40n nfin=2
Nsrc1_m3 src1_s2 VBPCP src1_s3 VDD pmos_lvt l=40n nfin=2
Nsrc1_m4 src1_s3 VBPCP src1_s4 VDD pmos_lvt l=40n nfin=2
Nsrc1_m5 src1_s4 VBPCP src1_s5 VDD pmos_lvt l=40n nfin=2
Nsrc1_m6 src1_s5 VBPCP src1_s6 VDD pmos_lvt l=40n nfin=2
Nsrc1_m7 src1_s6 VBPCP src1_s7 VDD pmos_lvt l=40n nfin=2
Nsrc1_m8 src1_s7 VBPCP VDD VDD pmos_lvt l=40n nfin=2
* slice 2: weight 4, stacks of 8 devices of 4 fins
Nsnk2_on snk_bus D2 snk2_tail VSS nmos_lvt l=20n nfin=1
Nsnk2_dump VDD d2b snk2_tail VSS nmos_lvt l=20n nfin=1
Nsnk2_m1 snk2_tail VBNCP snk2_s1 VSS nmos_lvt l=40n nfin=4
Nsnk2_m2 snk2_s1 VBNCP snk2_s2 VSS nmos_lvt l=40n nfin=4
Nsnk2_m3 snk2_s2 VBNCP snk2_s3 VSS nmos_lvt l=40n nfin=4
Nsnk2_m4 snk2_s3 VBNCP snk2_s4 VSS nmos_lvt l=40n nfin=4
Nsnk2_m5 snk2_s4 VBNCP snk2_s5 VSS nmos_lvt l=40n nfin=4
Nsnk2_m6 snk2_s5 VBNCP snk2_s6 VSS nmos_lvt l=40n nfin=4
Nsnk2_m7 snk2_s6 VBNCP snk2_s7 VSS nmos_lvt l=40n nfin=4
Nsnk2_m8 snk2_s7 VBNCP VSS VSS nmos_lvt l=40n nfin=4
Nsrc2_on src_bus d2b src2_tail VDD pmos_lvt l=20n nfin=1
Nsrc2_dump VSS D2 src2_tail VDD pmos_lvt l=20n nfin=1
Nsrc2_m1 src2_tail VBPCP src2_s1 VDD pmos_lvt l=40n nfin=4
Nsrc2_m2 src2_s1 VBPCP src2_s2 VDD pmos_lvt l=40n nfin=4
Nsrc2_m3 src2_s2 VBPCP src2_s3 VDD pmos_lvt l=40n nfin=4
Nsrc2_m4 src2_s3 VBPCP src2_s4 VDD pmos_lvt l=40n nfin=4
Nsrc2_m5 src2_s4 VBPCP src2_s5 VDD pmos_lvt l=40n nfin=4
Nsrc2_m6 src2_s5 VBPCP src2_s6 VDD pmos_lvt l=40n nfin=4
Nsrc2_m7 src2_s6 VBPCP src2_s7 VDD pmos_lvt l=40n nfin=4
Nsrc2_m8 src2_s7 VBPCP VDD VDD pmos_lvt l=40n nfin=4
* slice 3: weight 8, stacks of 8 devices of 8 fins
Nsnk3_on snk_bus D3 snk3_tail VSS nmos_lvt l=20n nfin=2
Nsnk3_dump VDD d3b snk3_tail VSS nmos_lvt l=20n nfin=2
Nsnk3_m1 snk3_tail VBNCP snk3_s1 VSS nmos_lvt l=40n nfin=8
Nsnk3_m2 snk3_s1 VBNCP snk3_s2 VSS nmos_lvt l=40n nfin=8
Nsnk3_m3 snk3_s2 VBNCP snk3_s3 VSS nmos_lvt l=40n nfin=8
Nsnk3_m4 snk3_s3 VBNCP snk3_s4 VSS nmos_lvt l=40n nfin=8
Nsnk3_m5 snk3_s4 VBNCP snk3_s5 VSS nmos_lvt l=40n nfin=8
Nsnk3_m6 snk3_s5 VBNCP snk3_s6 VSS nmos_lvt l=40n nfin=8
Nsnk3_m7 snk3_s6 VBNCP snk3_s7 VSS nmos_lvt l=40n nfin=8
Nsnk3_m8 snk3_s7 VBNCP VSS VSS nmos_lvt l=40n nfin=8
Nsrc3_on src_bus d3b src3_tail VDD pmos_lvt l=20n nfin=2
Nsrc3_dump VSS D3 src3_tail VDD pmos_lvt l=20n nfin=2
Nsrc3_m1 src3_tail VBPCP src3_s1 VDD pmos_lvt l=40n nfin=8
Nsrc3_m2 src3_s1 VBPCP src3_s2 VDD pmos_lvt l=40n nfin=8
Nsrc3_m3 src3_s2 VBPCP src3_s3 VDD pmos_lvt l=40n nfin=8
Nsrc3_m4 src3_s3 VBPCP src3_s4 VDD pmos_lvt l=40n nfin=8
Nsrc3_m5 src3_s4 VBPCP src3_s5 VDD pmos_lvt l=40n nfin=8
Nsrc3_m6 src3_s5 VBPCP src3_s6 VDD pmos_lvt l=40n nfin=8
Nsrc3_m7 src3_s6 VBPCP src3_s7 VDD pmos_lvt l=40n nfin=8
Nsrc3_m8 src3_s7 VBPCP VDD VDD pmos_lvt l=40n nfin=8
* slice 4: weight 16, stacks of 8 devices of 16 fins
Nsnk4_on snk_bus D4 snk4_tail VSS nmos_lvt l=20n nfin=2
Nsnk4_dump VDD d4b snk4_tail VSS nmos_lvt l=20n nfin=2
Nsnk4_m1 snk4_tail VBNCP snk4_s1 VSS nmos_lvt l=40n nfin=16
Nsnk4_m2 snk4_s1 VBNCP snk4_s2 VSS nmos_lvt l=40n nfin=16
Nsnk4_m3 snk4_s2 VBNCP snk4_s3 VSS nmos_lvt l=40n nfin=16
Nsnk4_m4 snk4_s3 VBNCP snk4_s4 VSS nmos_lvt l=40n nfin=16
Nsnk4_m5 snk4_s4 VBNCP snk4_s5 VSS nmos_lvt l=40n nfin=16
Nsnk4_m6 snk4_s5 VBNCP snk4_s6 VSS nmos_lvt l=40n nfin=16
Nsnk4_m7 snk4_s6 VBNCP snk4_s7 VSS nmos_lvt l=40n nfin=16
Nsnk4_m8 snk4_s7 VBNCP VSS VSS nmos_lvt l=40n nfin=16
Nsrc4_on src_bus d4b src4_tail VDD pmos_lvt l=20n nfin=2
Nsrc4_dump VSS D4 src4_tail VDD pmos_lvt l=20n nfin=2
Nsrc4_m1 src4_tail VBPCP src4_s1 VDD pmos_lvt l=40n nfin=16
Nsrc4_m2 src4_s1 VBPCP src4_s2 VDD pmos_lvt l=40n nfin=16
Nsrc4_m3 src4_s2 VBPCP src4_s3 VDD pmos_lvt l=40n nfin=16
Nsrc4_m4 src4_s3 VBPCP src4_s4 VDD pmos_lvt l=40n nfin=16
Nsrc4_m5 src4_s4 VBPCP src4_s5 VDD pmos_lvt l=40n nfin=16
Nsrc4_m6 src4_s5 VBPCP src4_s6 VDD pmos_lvt l=40n nfin=16
Nsrc4_m7 src4_s6 VBPCP src4_s7 VDD pmos_lvt l=40n nfin=16
Nsrc4_m8 src4_s7 VBPCP VDD VDD pmos_lvt l=40n nfin=16
* wire load on every local net and on the output
Cw_sb sb VSS {c_wire*wire_k}
Cw_d0b d0b VSS {c_wire*wire_k}
Cw_d1b d1b VSS {c_wire*wire_k}
Cw_d2b d2b VSS {c_wire*wire_k}
Cw_d3b d3b VSS {c_wire*wire_k}
Cw_d4b d4b VSS {c_wire*wire_k}
Cw_snk_bus snk_bus VSS {c_wire*wire_k}
Cw_src_bus src_bus VSS {c_wire*wire_k}
Cw_snk0_tail snk0_tail VSS {c_wire*wire_k}
Cw_snk0_s1 snk0_s1 VSS {c_wire*wire_k}
Cw_snk0_s2 snk0_s2 VSS {c_wire*wire_k}
Cw_snk0_s3 snk0_s3 VSS {c_wire*wire_k}
Cw_snk0_s4 snk0_s4 VSS {c_wire*wire_k}
Cw_snk0_s5 snk0_s5 VSS {c_wire*wire_k}
Cw_snk0_s6 snk0_s6 VSS {c_wire*wire_k}
Cw_snk0_s7 snk0_s7 VSS {c_wire*wire_k}
Cw_src0_tail src0_tail VSS {c_wire*wire_k}
Cw_src0_s1 src0_s1 VSS {c_wire*wire_k}
Cw_src0_s2 src0_s2 VSS {c_wire*wire_k}
Cw_src0_s3 src0_s3 VSS {c_wire*wire_k}
Cw_src0_s4 src0_s4 VSS {c_wire*wire_k}
Cw_src0_s5 src0_s5 VSS {c_wire*wire_k}
Cw_src0_s6 src0_s6 VSS {c_wire*wire_k}
Cw_src0_s7 src0_s7 VSS {c_wire*wire_k}
Cw_snk1_tail snk1_tail VSS {c_wire*wire_k}
Cw_snk1_s1 snk1_s1 VSS {c_wire*wire_k}
Cw_snk1_s2 snk1_s2 VSS {c_wire*wire_k}
Cw_snk1_s3 snk1_s3 VSS {c_wire*wire_k}
Cw_snk1_s4 snk1_s4 VSS {c_wire*wire_k}
Cw_snk1_s5 snk1_s5 VSS {c_wire*wire_k}
Cw_snk1_s6 snk1_s6 VSS {c_wire*wire_k}
Cw_snk1_s7 snk1_s7 VSS {c_wire*wire_k}
Cw_src1_tail src1_tail VSS {c_wire*wire_k}
Cw_src1_s1 src1_s1 VSS {c_wire*wire_k}
Cw_src1_s2 src1_s2 VSS {c_wire*wire_k}
Cw_src1_s3 src1_s3 VSS {c_wire*wire_k}
Cw_src1_s4 src1_s4 VSS {c_wire*wire_k}
Cw_src1_s5 src1_s5 VSS {c_wire*wire_k}
Cw_src1_s6 src1_s6 VSS {c_wire*wire_k}
Cw_src1_s7 src1_s7 VSS {c_wire*wire_k}
Cw_snk2_tail snk2_tail VSS {c_wire*wire_k}
Cw_snk2_s1 snk2_s1 VSS {c_wire*wire_k}
Cw_snk2_s2 snk2_s2 VSS {c_wire*wire_k}
Cw_snk2_s3 snk2_s3 VSS {c_wire*wire_k}
Cw_snk2_s4 snk2_s4 VSS {c_wire*wire_k}
Cw_snk2_s5 snk2_s5 VSS {c_wire*wire_k}
Cw_snk2_s6 snk2_s6 VSS {c_wire*wire_k}
Cw_snk2_s7 snk2_s7 VSS {c_wire*wire_k}
Cw_src2_tail src2_tail VSS {c_wire*wire_k}
Cw_src2_s1 src2_s1 VSS {c_wire*wire_k}
Cw_src2_s2 src2_s2 VSS {c_wire*wire_k}
Cw_src2_s3 src2_s3 VSS {c_wire*wire_k}
Cw_src2_s4 src2_s4 VSS {c_wire*wire_k}
Cw_src2_s5 src2_s5 VSS {c_wire*wire_k}
Cw_src2_s6 src2_s6 VSS {c_wire*wire_k}
Cw_src2_s7 src2_s7 VSS {c_wire*wire_k}
Cw_snk3_tail snk3_tail VSS {c_wire*wire_k}
Cw_snk3_s1 snk3_s1 VSS {c_wire*wire_k}
Cw_snk3_s2 snk3_s2 VSS {c_wire*wire_k}
Cw_snk3_s3 snk3_s3 VSS {c_wire*wire_k}
Cw_snk3_s4 snk3_s4 VSS {c_wire*wire_k}
Cw_snk3_s5 snk3_s5 VSS {c_wire*wire_k}
Cw_snk3_s6 snk3_s6 VSS {c_wire*wire_k}
Cw_snk3_s7 snk3_s7 VSS {c_wire*wire_k}
Cw_src3_tail src3_tail VSS {c_wire*wire_k}
Cw_src3_s1 src3_s1 VSS {c_wire*wire_k}
Cw_src3_s2 src3_s2 VSS {c_wire*wire_k}
Cw_src3_s3 src3_s3 VSS {c_wire*wire_k}
Cw_src3_s4 src3_s4 VSS {c_wire*wire_k}
Cw_src3_s5 src3_s5 VSS {c_wire*wire_k}
Cw_src3_s6 src3_s6 VSS {c_wire*wire_k}
Cw_src3_s7 src3_s7 VSS {c_wire*wire_k}
Cw_snk4_tail snk4_tail VSS {c_wire*wire_k}
Cw_snk4_s1 snk4_s1 VSS {c_wire*wire_k}
Cw_snk4_s2 snk4_s2 VSS {c_wire*wire_k}
Cw_snk4_s3 snk4_s3 VSS {c_wire*wire_k}
Cw_snk4_s4 snk4_s4 VSS {c_wire*wire_k}
Cw_snk4_s5 snk4_s5 VSS {c_wire*wire_k}
Cw_snk4_s6 snk4_s6 VSS {c_wire*wire_k}
Cw_snk4_s7 snk4_s7 VSS {c_wire*wire_k}
Cw_src4_tail src4_tail VSS {c_wire*wire_k}
Cw_src4_s1 src4_s1 VSS {c_wire*wire_k}
Cw_src4_s2 src4_s2 VSS {c_wire*wire_k}
Cw_src4_s3 src4_s3 VSS {c_wire*wire_k}
Cw_src4_s4 src4_s4 VSS {c_wire*wire_k}
Cw_src4_s5 src4_s5 VSS {c_wire*wire_k}
Cw_src4_s6 src4_s6 VSS {c_wire*wire_k}
Cw_src4_s7 src4_s7 VSS {c_wire*wire_k}
Cw_OUT OUT VSS {c_wire*wire_k}
.ends kniq_dac
