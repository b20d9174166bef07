* KNIQ bench loop: the whole analog IP closed at 4 GHz, started as the sequencer starts it, then a
* 40 ps phase step of the input with the correction codes held
*
* Run by benches/loop.py (bench loop of signoff/kniq.toml, or make sim BENCH=loop; benches/model.py
* --loop calls its functions), which puts the corner's header and the leaf blocks in front of this
* body, sets the run's band, pump code and times in the .param lines, links the compiled RTL into
* the run folder under a lowercase name, and measures what wrdata writes.
* The input is the link clock CKP/CKN, pulses with 15 ps edges through 50 ohm, duty `duty`. Its
* phase steps by `step` at t_step (a rising edge of CKP): each side is the sum of three pulse
* sources in series, the clock itself and two trains that from t_step on hold every rising and
* every falling edge back by `step`, so that every edge from t_step on comes `step` later.
* benches/loop.py runs it with these six sources replaced by one PWL source a side with the same
* edges (input_pwl): the pulse trains put two more breakpoints in every flat stretch from t_step on,
* which moved the static error after the step by -0.22 ps at tt and +0.71 ps at ff (design note
* "Bench loop: the model's step response against the transistors", attempt 4).
* The start is the sequencer's: the supplies ramp up in t_ramp with EN high (the bias starts),
* PRESET is high from power-up (the pumps tie VCTRL to VMID and the PFDs are cleared, UP and DN
* low) and is released at t_rel. The loop capacitor starts at vctrl0 (an initial condition near
* VMID); the bias's mirrors take some 4 ns to settle in the whole IP (VBPCP, the pumps' buffer
* tails, is near VDD until then, and VCTRL sags to about 0.12 V at tt), and PRESET has brought
* VCTRL back to VMID by t_rel. The band is bench model's (benches/model.py --loop, its band rule:
* the band search's band or a neighbour, whichever starts farthest from lock with its lock well
* inside the pump's window), so that at release the line is as far off half a period as a band
* with a good lock allows (design note "Closed loop: a 20 ps start from VMID").
* Both PFDs (ref/fb: the rising edges of the taps of t0p/t4n; ref_n/fb_n: their falling edges, as
* the taps of t0n/t4p) pump into VCTRL: the line locks at half a period whatever the input duty. Over the 20 cycles before the step the lock figures are
* taken; from t_hold on, the logic's hold input freezes every correction code.
* The correction integrators (rtl/kniq_integ.sv, built by scripts/rtl.tcl) act until t_hold,
* through d_cosim, clocked by CKL from the TSPC divider, choosing SEL and driving the four DACs,
* with the detector and comparator in the loop. Each phase drives 8 fF.

* ---- includes (the leaf blocks come with the netlist that the runner puts in front)
.include ../cells/kniq_line.sp
.include ../cells/kniq_ana.sp

* ---- parameters
.param fin=4g duty=0.5 tedge=15p rsrc=50
* band, icp: set by benches/loop.py for the run (band: bench model's band rule; icp: the pump
* code, the same on both pumps: 2 x (1 + icp) x I_step in all, see kniq_cp's loop design).
.param band=4 icp=3
.param vctrl0=0.3
* t_step is a rising edge of CKP: t_clk plus a whole number of periods (benches/loop.py checks).
* t_stop: 62 input cycles after t_step, of which the bench measures 60 (the last one has no partner
* edge); the step comparison needs ceil(5 tau) of them (model/kniq/stepmodel.py; tau in input
* cycles, the model's), 29 at tt and 41 at ss in bench loop's runs of commit aa51448 (tau 5.69 and
* 8.04 cycles) and 30 at ff at commit fa991cc (5.97). Until aa51448 t_stop was 41 ns (72 cycles
* measured): the 3 ns cut about 7 % of the run (design note "Bench loop: where the CPU time goes").
.param t_ramp=100p t_rst=1n t_clk=1n t_rel=7.5n t_hold=17n t_step=22.5n step=40p t_stop=38n
* tmax: the largest time step, which sets the run's cost. benches/loop.py sets it by corner
* (TMAX_S: 2 ps at tt and ss, 125 steps a cycle at 4 GHz; 1.5 ps at ff): at 4 ps the solver's error in
* the PFDs' and pumps' net charge gave the loop a second resting state (design notes "Closed loop:
* the loop's own charge curve at a held VCTRL" and "Bench loop: the largest time step by corner, and
* one resting state after the step"). 2 ps costs about 1.8 times the time points and 1.5 times the
* Newton iterations of 4 ps at tt. After a time step too small (at ff with 4 ps, while the bias
* starts up) benches/loop.py runs again at each shorter step of TMAX_RETRY_S.
.param tstep=1p tmax=2p
.param cload=8f

* ---- sources
* The IP's supply (its current is the power figure) and the bench's own (drivers, loads).
vdd_ip vdd_ip 0 pwl(0 0 {t_ramp} {vdd})
vdd_tb vdd_tb 0 pwl(0 0 {t_ramp} {vdd})
* The link clock: differential, real edges, 50 ohm source impedance; the phase step by two edge
* trains in series (each a pulse per period from t_step on: the rising edge held back, the falling
* edge held back).
vckp ckp_s ckp_r pulse(0 {vdd} {t_clk} {tedge} {tedge} {duty/fin-tedge} {1/fin})
vckp_r ckp_r ckp_f pulse(0 {-vdd} {t_step} {tedge} {tedge} {step-tedge} {1/fin})
vckp_f ckp_f 0 pulse(0 {vdd} {t_step+duty/fin} {tedge} {tedge} {step-tedge} {1/fin})
vckn ckn_s ckn_r pulse({vdd} 0 {t_clk} {tedge} {tedge} {duty/fin-tedge} {1/fin})
vckn_r ckn_r ckn_f pulse(0 {vdd} {t_step} {tedge} {tedge} {step-tedge} {1/fin})
vckn_f ckn_f 0 pulse(0 {-vdd} {t_step+duty/fin} {tedge} {tedge} {step-tedge} {1/fin})
rckp ckp_s ckp {rsrc}
rckn ckn_s ckn {rsrc}
* Codes, each through a kit inverter (the source gives the complement), so that it reaches the IP
* from a kit cell: band, pump code, EN high from power-up, PRESET high from power-up until t_rel.
vb0 b0_b 0 {vdd*(1-(floor(band/1)-2*floor(band/2)))}
vb1 b1_b 0 {vdd*(1-(floor(band/2)-2*floor(band/4)))}
vb2 b2_b 0 {vdd*(1-(floor(band/4)-2*floor(band/8)))}
vb3 b3_b 0 {vdd*(1-(floor(band/8)-2*floor(band/16)))}
vi0 i0_b 0 {vdd*(1-(floor(icp/1)-2*floor(icp/2)))}
vi1 i1_b 0 {vdd*(1-(floor(icp/2)-2*floor(icp/4)))}
vi2 i2_b 0 {vdd*(1-(floor(icp/4)-2*floor(icp/8)))}
vi3 i3_b 0 {vdd*(1-(floor(icp/8)-2*floor(icp/16)))}
ven_b en_b 0 0
vpre pre_b 0 pwl(0 0 {t_rel} 0 {t_rel+20p} {vdd})
xdb0 0 vdd_tb b0_b b0 INVx1_ASAP7_75t_R
xdb1 0 vdd_tb b1_b b1 INVx1_ASAP7_75t_R
xdb2 0 vdd_tb b2_b b2 INVx1_ASAP7_75t_R
xdb3 0 vdd_tb b3_b b3 INVx1_ASAP7_75t_R
xdi0 0 vdd_tb i0_b icp0 INVx1_ASAP7_75t_R
xdi1 0 vdd_tb i1_b icp1 INVx1_ASAP7_75t_R
xdi2 0 vdd_tb i2_b icp2 INVx1_ASAP7_75t_R
xdi3 0 vdd_tb i3_b icp3 INVx1_ASAP7_75t_R
xden 0 vdd_tb en_b en INVx1_ASAP7_75t_R
xdpre 0 vdd_tb pre_b preset INVx1_ASAP7_75t_R
* The quadrature DACs' code Q (kniq_integ has none): held at 0, each bit from a kit inverter
vq q_b 0 {vdd}
xdqs 0 vdd_tb q_b q_s INVx1_ASAP7_75t_R
xdq0 0 vdd_tb q_b q_d0 INVx1_ASAP7_75t_R
xdq1 0 vdd_tb q_b q_d1 INVx1_ASAP7_75t_R
xdq2 0 vdd_tb q_b q_d2 INVx1_ASAP7_75t_R
xdq3 0 vdd_tb q_b q_d3 INVx1_ASAP7_75t_R
xdq4 0 vdd_tb q_b q_d4 INVx1_ASAP7_75t_R
* The logic's enable and reset (its reset is released after a few CKL cycles).
ven en_s 0 {vdd}
vrst rst_s 0 pwl(0 0 {t_rst} 0 {t_rst+20p} {vdd})

* The correction integrators in the logic, co-simulated through d_cosim (rtl/kniq_integ_cosim.sv
* gives the vector order: the first net of a vector is its most significant bit):
*   in  = {hold, det, en, rst_n, clk}
*   out = {settled, sel[1:0], dac_d, dac_c, dac_b, dac_a}, each code {S, D4..D0}.
* The image is reached through rtl_loop.vvp, a link that benches/loop.py makes in the run folder
* (ngspice lowercases sim_args: a path with a capital letter would not be found). It is the short
* schedule (2 cycles of wait, 4 of count a slot, a first step of one
* code), so that the integrators make their first decision within this run. The inverting
* dac_bridge drives one kit inverter a bit, whose output is the true bit: the codes reach the IP
* through kit cells with real edges.
vhold hold_s 0 pwl(0 0 {t_hold} 0 {t_hold+20p} {vdd})
abr_in [hold_s det en_s rst_s ckl] [hold_l det_l en_l rst_l ckl_l] bridge_in
aint [hold_l det_l en_l rst_l ckl_l] [settled_l sel1_l sel0_l
+ dds_l dd4_l dd3_l dd2_l dd1_l dd0_l dcs_l dc4_l dc3_l dc2_l dc1_l dc0_l
+ dbs_l db4_l db3_l db2_l db1_l db0_l das_l da4_l da3_l da2_l da1_l da0_l] integ
abr_out [sel1_l sel0_l dds_l dd4_l dd3_l dd2_l dd1_l dd0_l dcs_l dc4_l dc3_l dc2_l dc1_l dc0_l
+ dbs_l db4_l db3_l db2_l db1_l db0_l das_l da4_l da3_l da2_l da1_l da0_l]
+ [sel1_b sel0_b dds_b dd4_b dd3_b dd2_b dd1_b dd0_b dcs_b dc4_b dc3_b dc2_b dc1_b dc0_b
+ dbs_b db4_b db3_b db2_b db1_b db0_b das_b da4_b da3_b da2_b da1_b da0_b] bridge_out
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=15p t_fall=15p)
.model integ d_cosim simulation="ivlng" sim_args=["rtl_loop.vvp"] delay=10p
xds1 0 vdd_tb sel1_b sel1 INVx1_ASAP7_75t_R
xds0 0 vdd_tb sel0_b sel0 INVx1_ASAP7_75t_R
xdas 0 vdd_tb das_b a_s INVx1_ASAP7_75t_R
xda4 0 vdd_tb da4_b a_d4 INVx1_ASAP7_75t_R
xda3 0 vdd_tb da3_b a_d3 INVx1_ASAP7_75t_R
xda2 0 vdd_tb da2_b a_d2 INVx1_ASAP7_75t_R
xda1 0 vdd_tb da1_b a_d1 INVx1_ASAP7_75t_R
xda0 0 vdd_tb da0_b a_d0 INVx1_ASAP7_75t_R
xdbs 0 vdd_tb dbs_b b_s INVx1_ASAP7_75t_R
xdb4c 0 vdd_tb db4_b b_d4 INVx1_ASAP7_75t_R
xdb3c 0 vdd_tb db3_b b_d3 INVx1_ASAP7_75t_R
xdb2c 0 vdd_tb db2_b b_d2 INVx1_ASAP7_75t_R
xdb1c 0 vdd_tb db1_b b_d1 INVx1_ASAP7_75t_R
xdb0c 0 vdd_tb db0_b b_d0 INVx1_ASAP7_75t_R
xdcs 0 vdd_tb dcs_b c_s INVx1_ASAP7_75t_R
xdc4 0 vdd_tb dc4_b c_d4 INVx1_ASAP7_75t_R
xdc3 0 vdd_tb dc3_b c_d3 INVx1_ASAP7_75t_R
xdc2 0 vdd_tb dc2_b c_d2 INVx1_ASAP7_75t_R
xdc1 0 vdd_tb dc1_b c_d1 INVx1_ASAP7_75t_R
xdc0 0 vdd_tb dc0_b c_d0 INVx1_ASAP7_75t_R
xdds 0 vdd_tb dds_b d_s INVx1_ASAP7_75t_R
xdd4 0 vdd_tb dd4_b d_d4 INVx1_ASAP7_75t_R
xdd3 0 vdd_tb dd3_b d_d3 INVx1_ASAP7_75t_R
xdd2 0 vdd_tb dd2_b d_d2 INVx1_ASAP7_75t_R
xdd1 0 vdd_tb dd1_b d_d1 INVx1_ASAP7_75t_R
xdd0 0 vdd_tb dd0_b d_d0 INVx1_ASAP7_75t_R

* ---- device under test (early_n, the falling PFD's EARLY, carries the IP's own dummy load,
* equal to EARLY's kit-cell input below; the integrators' logic here does not read it)
xdut ckp ckn ph0 ph90 ph180 ph270 ckl early early_n det b0 b1 b2 b3 icp0 icp1 icp2 icp3 preset en
+ sel0 sel1
+ a_s a_d0 a_d1 a_d2 a_d3 a_d4 b_s b_d0 b_d1 b_d2 b_d3 b_d4 c_s c_d0 c_d1 c_d2 c_d3 c_d4
+ d_s d_d0 d_d1 d_d2 d_d3 d_d4 q_s q_d0 q_d1 q_d2 q_d3 q_d4 vdd_ip 0 kniq_ana

* ---- loads: 8 fF on each phase; the logic's clock, EARLY and DET inputs as kit-cell inputs
cph0 ph0 0 {cload}
cph90 ph90 0 {cload}
cph180 ph180 0 {cload}
cph270 ph270 0 {cload}
xlckl 0 vdd_tb ckl ckl_load INVx2_ASAP7_75t_R
xlearly 0 vdd_tb early early_load INVx1_ASAP7_75t_R
xldet 0 vdd_tb det det_load INVx1_ASAP7_75t_R

* ---- measures: the runner reads REF, FB, VCTRL and the IP's supply current, and the four phases
* at the buffers' outputs (their spacings in lock)
* KLU in place of ngspice's default Sparse 1.3: the same solution (edges within 2e-4 ps over the
* first 5 ns at tt), the factor and solve time less than half (they were a quarter of the run).
* KLU breaks only .noise, which this deck does not run.
.option method=trap klu
.ic v(xdut.vctrl)={vctrl0}
.tran {tstep} {t_stop} 0 {tmax} uic

* ---- control
.control
run
* the run's statistics in the log (time points, rejected steps, load and solve time), for its CPU cost
rusage all
set numdgt=15
wrdata loop_wave.txt v(xdut.ref) v(xdut.fb) v(xdut.ref_n) v(xdut.fb_n) v(xdut.vctrl) i(vdd_ip)
+ v(xdut.vmid) v(sel1) v(sel0)
+ v(a_s) v(a_d4) v(a_d3) v(a_d2) v(a_d1) v(a_d0) v(b_s) v(b_d4) v(b_d3) v(b_d2) v(b_d1) v(b_d0)
+ v(ph0) v(ph90) v(ph180) v(ph270)
.endc
.end
