* KNIQ bench loop: the whole analog IP closed at 4 GHz with its logic in d_cosim, started as the
* sequencer starts it, then a 40 ps phase step of the input
*
* Run by benches/loop.py (bench loop of signoff/kniq.toml, or make sim BENCH=loop; benches/model.py
* --loop calls its functions), which puts the corner's header and the leaf blocks in front of this
* body, writes the logic's section in place of the line "* LOGIC" (logic_lines), compiles the
* logic's image into the run folder, sets the run's times in the .param lines, and measures what
* wrdata writes.
* The input is the link clock CKP/CKN, pulses with 15 ps edges through 50 ohm, duty `duty`. Its
* phase steps by `step` at t_step (a rising edge of CKP): each side is the sum of three pulse
* sources in series, the clock itself and two trains that from t_step on hold every rising and
* every falling edge back by `step`, so that every edge from t_step on comes `step` later.
* benches/loop.py runs it with these six sources replaced by one PWL source a side with the same
* edges (input_pwl): the pulse trains put two more breakpoints in every flat stretch from t_step on,
* which moved the static error after the step by -0.22 ps at tt and +0.71 ps at ff (design note
* "Bench loop: the model's step response against the transistors", attempt 4).
* The logic is kniq_ctrl through its d_cosim wrapper (rtl/kniq_ctrl_cosim.sv), the short
* schedule: no band search (the run's band from reset), lock windows of 2 CKL cycles, a bias wait
* of benches/loop.py's BIAS_WAIT_CYCLES. Its clock is the IP's CKL, its reset is released at t_rst,
* and the sequencer then gives PRESET (high from reset: the pumps tie VCTRL to VMID and the PFDs
* are cleared, UP and DN low), the band and the pump code (its table at RATE 3); it reads EARLY,
* EARLY_N, FBACT and the detector slices' decisions DET0..DET3. The IP's EN is high from power-up
* (a kit inverter); CKL is the receiver's output divided by 8 and runs from the input's first
* edges; the logic's own EN is recorded. The supplies ramp up in t_ramp. The loop capacitor starts
* at vctrl0 (an initial condition near VMID), and PRESET holds VCTRL near VMID until the sequencer
* releases it (CKL edge 2 + BIAS_WAIT_CYCLES after the reset, benches/loop.py; t_release_ns prints
* when), the line running and settled by then. The band is bench model's
* (benches/model.py --loop, its band rule: the band search's band or a neighbour, whichever starts
* farthest from lock with its lock well inside the pump's window), so that at release the line is
* as far off half a period as a band with a good lock allows (design note "Closed loop: a 20 ps
* start from VMID").
* Both PFDs (ref/fb: the rising edges of the taps of t0p/t4n; ref_n/fb_n: their falling edges, as
* the taps of t0n/t4p) pump into VCTRL: the line locks at half a period whatever the input duty.
* Over the 20 cycles before the step the lock figures are taken.
* The trim codes DU0..DU3, SH0..SH3 and SEL come from the logic's per-phase trim. Each phase
* drives 8 fF.

* ---- includes (the leaf blocks come with the netlist that the runner puts in front)
.include ../cells/kniq_line.sp
.include ../cells/kniq_ana.sp

* ---- parameters
.param fin=4g duty=0.5 tedge=15p rsrc=50
.param vctrl0=0.3
* t_step is a rising edge of CKP: t_clk plus a whole number of periods (benches/loop.py checks).
* t_stop: 62 input cycles after t_step, of which the bench measures 60 (the last one has no partner
* edge); the step comparison needs ceil(5 tau) of them (model/kniq/stepmodel.py; tau in input
* cycles, the model's), 29 at tt and 41 at ss in bench loop's runs of commit aa51448 (tau 5.69 and
* 8.04 cycles) and 30 at ff at commit fa991cc (5.97). Until aa51448 t_stop was 41 ns (72 cycles
* measured): the 3 ns cut about 7 % of the run (design note "Bench loop: where the CPU time goes").
* With the logic's pump code (2 on both pumps, its table at RATE 3, against the 3 that the deck set
* before) the loop's gain is 3/4 of that and tau about 4/3 longer (some 54 cycles for 5 tau at ss).
* t_rst: the logic's reset released, between CKL edges (CKL starts once the line runs). t_step:
* 24.5 ns, 58 input cycles after the release at ss (9.85 ns) and 67 at tt (7.56 ns).
.param t_ramp=100p t_clk=1n t_rst=0.5n t_step=24.5n step=40p t_stop=40n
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
* The logic (kniq_ctrl through its d_cosim wrapper, rtl/kniq_ctrl_cosim.sv, compiled into the
* run folder) and every code that reaches the IP: benches/loop.py writes them in place of the next
* line (logic_lines), from the wrapper's ports. Its reset is released at t_rst.
* LOGIC
* ---- device under test (early_n, the falling PFD's EARLY, carries the IP's own dummy load,
* equal to EARLY's kit-cell input below; the logic reads it through an adc_bridge, which loads
* nothing). Duty codes DU0..DU3, each
* D0 first (D8 the MSB), then shift codes SH0..SH3, each D0 first (D6 the MSB).
xdut ckp ckn ph0 ph90 ph180 ph270 ckl early early_n fbact det0 det1 det2 det3
+ b0 b1 b2 b3 icp0 icp1 icp2 icp3 preset en sel0 sel1
+ du0_0 du0_1 du0_2 du0_3 du0_4 du0_5 du0_6 du0_7 du0_8
+ du1_0 du1_1 du1_2 du1_3 du1_4 du1_5 du1_6 du1_7 du1_8
+ du2_0 du2_1 du2_2 du2_3 du2_4 du2_5 du2_6 du2_7 du2_8
+ du3_0 du3_1 du3_2 du3_3 du3_4 du3_5 du3_6 du3_7 du3_8
+ sh0_0 sh0_1 sh0_2 sh0_3 sh0_4 sh0_5 sh0_6
+ sh1_0 sh1_1 sh1_2 sh1_3 sh1_4 sh1_5 sh1_6
+ sh2_0 sh2_1 sh2_2 sh2_3 sh2_4 sh2_5 sh2_6
+ sh3_0 sh3_1 sh3_2 sh3_3 sh3_4 sh3_5 sh3_6
+ vdd_ip 0 kniq_ana

* ---- loads: 8 fF on each phase; the logic's clock, EARLY, FBACT and DET0..DET3 inputs as kit-cell inputs
cph0 ph0 0 {cload}
cph90 ph90 0 {cload}
cph180 ph180 0 {cload}
cph270 ph270 0 {cload}
xlckl 0 vdd_tb ckl ckl_load INVx2_ASAP7_75t_R
xlearly 0 vdd_tb early early_load INVx1_ASAP7_75t_R
xlfbact 0 vdd_tb fbact fbact_load INVx1_ASAP7_75t_R
xldet0 0 vdd_tb det0 det0_load INVx1_ASAP7_75t_R
xldet1 0 vdd_tb det1 det1_load INVx1_ASAP7_75t_R
xldet2 0 vdd_tb det2 det2_load INVx1_ASAP7_75t_R
xldet3 0 vdd_tb det3 det3_load INVx1_ASAP7_75t_R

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
+ v(xdut.vmid) v(ph0) v(ph90) v(ph180) v(ph270)
* the logic's state at the IP's inputs (each code the weighted sum of its bits' voltages, in V:
* benches/loop.py divides by vdd) and the status bits at their kit inverters
let sel_v = v(sel0) + 2*v(sel1)
let band_v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)
let icp_v = v(icp0) + 2*v(icp1) + 4*v(icp2) + 8*v(icp3)
let du0_v = v(du0_0) + 2*v(du0_1) + 4*v(du0_2) + 8*v(du0_3) + 16*v(du0_4) + 32*v(du0_5) + 64*v(du0_6) + 128*v(du0_7) + 256*v(du0_8)
let du1_v = v(du1_0) + 2*v(du1_1) + 4*v(du1_2) + 8*v(du1_3) + 16*v(du1_4) + 32*v(du1_5) + 64*v(du1_6) + 128*v(du1_7) + 256*v(du1_8)
let du2_v = v(du2_0) + 2*v(du2_1) + 4*v(du2_2) + 8*v(du2_3) + 16*v(du2_4) + 32*v(du2_5) + 64*v(du2_6) + 128*v(du2_7) + 256*v(du2_8)
let du3_v = v(du3_0) + 2*v(du3_1) + 4*v(du3_2) + 8*v(du3_3) + 16*v(du3_4) + 32*v(du3_5) + 64*v(du3_6) + 128*v(du3_7) + 256*v(du3_8)
let sh0_v = v(sh0_0) + 2*v(sh0_1) + 4*v(sh0_2) + 8*v(sh0_3) + 16*v(sh0_4) + 32*v(sh0_5) + 64*v(sh0_6)
let sh1_v = v(sh1_0) + 2*v(sh1_1) + 4*v(sh1_2) + 8*v(sh1_3) + 16*v(sh1_4) + 32*v(sh1_5) + 64*v(sh1_6)
let sh2_v = v(sh2_0) + 2*v(sh2_1) + 4*v(sh2_2) + 8*v(sh2_3) + 16*v(sh2_4) + 32*v(sh2_5) + 64*v(sh2_6)
let sh3_v = v(sh3_0) + 2*v(sh3_1) + 4*v(sh3_2) + 8*v(sh3_3) + 16*v(sh3_4) + 32*v(sh3_5) + 64*v(sh3_6)
wrdata loop_logic.txt v(st_en) v(preset) v(st_lock) v(st_lol) v(st_cal_fail) v(st_done) sel_v band_v icp_v
+ du0_v du1_v du2_v du3_v sh0_v sh1_v sh2_v sh3_v
.endc
.end
