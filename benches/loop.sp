* KNIQ bench loop: the whole analog IP closed at 4 GHz, started as the sequencer starts it, then a
* 40 ps phase step of the input with every trim code held at its middle
*
* Run by benches/loop.py (bench loop of signoff/kniq.toml, or make sim BENCH=loop; benches/model.py
* --loop calls its functions), which puts the corner's header and the leaf blocks in front of this
* body, sets the run's band, pump code and times in the .param lines, and measures what wrdata
* writes.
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
* the taps of t0n/t4p) pump into VCTRL: the line locks at half a period whatever the input duty.
* Over the 20 cycles before the step the lock figures are taken.
* The trim codes are held for the whole run: every duty code DUk at its middle 256, every shift
* code SHk at its middle 64, SEL at 1 (the logic's rest state, TrimRestSel), each from kit
* inverters. The logic's per-phase trim loops are not built yet, so no logic acts in this deck
* (the correction integrators that drove the earlier DACs' codes are gone from it with those
* DACs); the four detector slices and their comparators run on CKL, their decisions DET0..DET3
* loaded as kit-cell inputs and read by nothing. Each phase drives 8 fF.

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
.param t_ramp=100p t_clk=1n t_rel=7.5n t_step=22.5n step=40p t_stop=38n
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
* The trim codes, held: each DAC has its own two kit inverters, one giving 1 and one giving 0 to its
* bits (duty DAC k: DUk_8 = 1, DUk_7..0 = 0, code 256; shift DAC k: SHk_6 = 1, SHk_5..0 = 0, code
* 64), so that no code net joins two phases; SEL = 1 (SEL0 = 1, SEL1 = 0) from two more.
vcode_hi_b code_hi_b 0 0
vcode_lo_b code_lo_b 0 {vdd}
xdu0_hi 0 vdd_tb code_hi_b du0_hi INVx1_ASAP7_75t_R
xdu0_lo 0 vdd_tb code_lo_b du0_lo INVx1_ASAP7_75t_R
xsh0_hi 0 vdd_tb code_hi_b sh0_hi INVx1_ASAP7_75t_R
xsh0_lo 0 vdd_tb code_lo_b sh0_lo INVx1_ASAP7_75t_R
xdu1_hi 0 vdd_tb code_hi_b du1_hi INVx1_ASAP7_75t_R
xdu1_lo 0 vdd_tb code_lo_b du1_lo INVx1_ASAP7_75t_R
xsh1_hi 0 vdd_tb code_hi_b sh1_hi INVx1_ASAP7_75t_R
xsh1_lo 0 vdd_tb code_lo_b sh1_lo INVx1_ASAP7_75t_R
xdu2_hi 0 vdd_tb code_hi_b du2_hi INVx1_ASAP7_75t_R
xdu2_lo 0 vdd_tb code_lo_b du2_lo INVx1_ASAP7_75t_R
xsh2_hi 0 vdd_tb code_hi_b sh2_hi INVx1_ASAP7_75t_R
xsh2_lo 0 vdd_tb code_lo_b sh2_lo INVx1_ASAP7_75t_R
xdu3_hi 0 vdd_tb code_hi_b du3_hi INVx1_ASAP7_75t_R
xdu3_lo 0 vdd_tb code_lo_b du3_lo INVx1_ASAP7_75t_R
xsh3_hi 0 vdd_tb code_hi_b sh3_hi INVx1_ASAP7_75t_R
xsh3_lo 0 vdd_tb code_lo_b sh3_lo INVx1_ASAP7_75t_R
xdsel0 0 vdd_tb code_hi_b sel0 INVx1_ASAP7_75t_R
xdsel1 0 vdd_tb code_lo_b sel1 INVx1_ASAP7_75t_R

* ---- device under test (early_n, the falling PFD's EARLY, carries the IP's own dummy load,
* equal to EARLY's kit-cell input below; nothing in this deck reads it). Duty codes DU0..DU3, each
* D0 first (D8 the MSB), then shift codes SH0..SH3, each D0 first (D6 the MSB).
xdut ckp ckn ph0 ph90 ph180 ph270 ckl early early_n det0 det1 det2 det3
+ b0 b1 b2 b3 icp0 icp1 icp2 icp3 preset en sel0 sel1
+ du0_lo du0_lo du0_lo du0_lo du0_lo du0_lo du0_lo du0_lo du0_hi
+ du1_lo du1_lo du1_lo du1_lo du1_lo du1_lo du1_lo du1_lo du1_hi
+ du2_lo du2_lo du2_lo du2_lo du2_lo du2_lo du2_lo du2_lo du2_hi
+ du3_lo du3_lo du3_lo du3_lo du3_lo du3_lo du3_lo du3_lo du3_hi
+ sh0_lo sh0_lo sh0_lo sh0_lo sh0_lo sh0_lo sh0_hi
+ sh1_lo sh1_lo sh1_lo sh1_lo sh1_lo sh1_lo sh1_hi
+ sh2_lo sh2_lo sh2_lo sh2_lo sh2_lo sh2_lo sh2_hi
+ sh3_lo sh3_lo sh3_lo sh3_lo sh3_lo sh3_lo sh3_hi
+ vdd_ip 0 kniq_ana

* ---- loads: 8 fF on each phase; the logic's clock, EARLY and DET0..DET3 inputs as kit-cell inputs
cph0 ph0 0 {cload}
cph90 ph90 0 {cload}
cph180 ph180 0 {cload}
cph270 ph270 0 {cload}
xlckl 0 vdd_tb ckl ckl_load INVx2_ASAP7_75t_R
xlearly 0 vdd_tb early early_load INVx1_ASAP7_75t_R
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
.endc
.end
