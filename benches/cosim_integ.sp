KNIQ correction integrators (RTL in d_cosim): CKL and DET in through bridges, codes out to kit inverters
* What it shows: kniq_integ, compiled by Icarus Verilog, runs inside ngspice through the d_cosim
* code model (simulation="ivlng"). CKL (a pulse with 20 ps edges through two kit inverters), DET,
* EN, RST_N and HOLD enter through an adc_bridge; the 27 output bits leave through a dac_bridge
* with 15 ps edges into one kit inverter each (INVx1_ASAP7_75t_R), so that the codes reach the
* next stage from kit cells with real edges. The dac_bridge is inverting (out_low = vdd,
* out_high = 0): each kit inverter's output is the true bit. Every delay is set: d_cosim 10 ps,
* adc_bridge 1 ps, dac_bridge 15 ps edges (the XSPICE defaults are 1 ns).
* The image is build/rtl/kniq_integ_cosim_short.vvp (scripts/rtl.tcl): kniq_integ with a short
* schedule, WaitCycles = 2, MeasCycles = 4, StepInit = 5, so that two whole rounds fit in 110 ns
* at CKL = 500 MHz (a slot is 6 cycles, a round 24). The default image, kniq_integ_cosim.vvp, has
* the same ports.
* DET is SEL0 through two kit inverters (a stand-in for the comparator). In each round: SEL 0 sees
* DET = 0 (duty of PH0 short: d_a steps up), SEL 1 sees DET = 1 (d_b steps down), SEL 2 counts no
* ones and SEL 3 counts 4 (the quadrature check disagrees; it moves no code). The step starts at 5
* and halves after every decision (successive approximation): after two rounds code_a = +5 + 2 =
* +7, code_c = -7, code_b = d_b = -7, code_d = -d_b = +7, SEL = 0, settled = 0.
* Vectors (most significant bit first; see rtl/kniq_integ_cosim.sv):
*   inputs  [hold det en rst_n ckl]
*   outputs [settled sel1 sel0 d_s d_d4..d_d0 c_s c_d4..c_d0 b_s b_d4..b_d0 a_s a_d4..a_d0]
* Figures: code_a..code_d (signed, read at the end), sel and settled (at the end), slot_cycles
* (CKL cycles a slot, from SEL0's edges), clk_to_code_ps (CKL rising at the logic's clock net to
* the first change of a code bit at its kit inverter's output, both at vdd/2), code_rise_ps
* (20-80 % rise of that bit). The meas lines also print their raw times, in seconds (*_s).

* ---- Includes: none; the kit cells come with the corner, the logic is the compiled image.
* The integrators as the analog blocks see them: bridges, d_cosim, kit inverters.
.subckt kniq_integ_dc ckl det en rst_n hold settled sel1 sel0 d_s d_d4 d_d3
+ d_d2 d_d1 d_d0 c_s c_d4 c_d3 c_d2 c_d1 c_d0
+ b_s b_d4 b_d3 b_d2 b_d1 b_d0 a_s a_d4 a_d3
+ a_d2 a_d1 a_d0
+ vdd vss
aadc [hold det en rst_n ckl] [hold_l det_l en_l rst_n_l ckl_l] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acosim [hold_l det_l en_l rst_n_l ckl_l]
+ [settled_l sel1_l sel0_l d_s_l d_d4_l d_d3_l d_d2_l d_d1_l d_d0_l
+ c_s_l c_d4_l c_d3_l c_d2_l c_d1_l c_d0_l b_s_l b_d4_l b_d3_l
+ b_d2_l b_d1_l b_d0_l a_s_l a_d4_l a_d3_l a_d2_l a_d1_l a_d0_l] integ
.model integ d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kniq_integ_cosim_short.vvp"]
+ delay=10p
adac [settled_l sel1_l sel0_l d_s_l d_d4_l d_d3_l d_d2_l d_d1_l d_d0_l
+ c_s_l c_d4_l c_d3_l c_d2_l c_d1_l c_d0_l b_s_l b_d4_l b_d3_l
+ b_d2_l b_d1_l b_d0_l a_s_l a_d4_l a_d3_l a_d2_l a_d1_l a_d0_l]
+ [settled_b sel1_b sel0_b d_s_b d_d4_b d_d3_b d_d2_b d_d1_b d_d0_b
+ c_s_b c_d4_b c_d3_b c_d2_b c_d1_b c_d0_b b_s_b b_d4_b b_d3_b
+ b_d2_b b_d1_b b_d0_b a_s_b a_d4_b a_d3_b a_d2_b a_d1_b a_d0_b] dac_inv
.model dac_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=15p t_fall=15p
* One kit inverter a bit (its input is the complement from the bridge), wire load on its output.
xsettled vss vdd settled_b settled INVx1_ASAP7_75t_R
csettled settled vss {c_wire*wire_k}
xsel1 vss vdd sel1_b sel1 INVx1_ASAP7_75t_R
csel1 sel1 vss {c_wire*wire_k}
xsel0 vss vdd sel0_b sel0 INVx1_ASAP7_75t_R
csel0 sel0 vss {c_wire*wire_k}
xd_s vss vdd d_s_b d_s INVx1_ASAP7_75t_R
cd_s d_s vss {c_wire*wire_k}
xd_d4 vss vdd d_d4_b d_d4 INVx1_ASAP7_75t_R
cd_d4 d_d4 vss {c_wire*wire_k}
xd_d3 vss vdd d_d3_b d_d3 INVx1_ASAP7_75t_R
cd_d3 d_d3 vss {c_wire*wire_k}
xd_d2 vss vdd d_d2_b d_d2 INVx1_ASAP7_75t_R
cd_d2 d_d2 vss {c_wire*wire_k}
xd_d1 vss vdd d_d1_b d_d1 INVx1_ASAP7_75t_R
cd_d1 d_d1 vss {c_wire*wire_k}
xd_d0 vss vdd d_d0_b d_d0 INVx1_ASAP7_75t_R
cd_d0 d_d0 vss {c_wire*wire_k}
xc_s vss vdd c_s_b c_s INVx1_ASAP7_75t_R
cc_s c_s vss {c_wire*wire_k}
xc_d4 vss vdd c_d4_b c_d4 INVx1_ASAP7_75t_R
cc_d4 c_d4 vss {c_wire*wire_k}
xc_d3 vss vdd c_d3_b c_d3 INVx1_ASAP7_75t_R
cc_d3 c_d3 vss {c_wire*wire_k}
xc_d2 vss vdd c_d2_b c_d2 INVx1_ASAP7_75t_R
cc_d2 c_d2 vss {c_wire*wire_k}
xc_d1 vss vdd c_d1_b c_d1 INVx1_ASAP7_75t_R
cc_d1 c_d1 vss {c_wire*wire_k}
xc_d0 vss vdd c_d0_b c_d0 INVx1_ASAP7_75t_R
cc_d0 c_d0 vss {c_wire*wire_k}
xb_s vss vdd b_s_b b_s INVx1_ASAP7_75t_R
cb_s b_s vss {c_wire*wire_k}
xb_d4 vss vdd b_d4_b b_d4 INVx1_ASAP7_75t_R
cb_d4 b_d4 vss {c_wire*wire_k}
xb_d3 vss vdd b_d3_b b_d3 INVx1_ASAP7_75t_R
cb_d3 b_d3 vss {c_wire*wire_k}
xb_d2 vss vdd b_d2_b b_d2 INVx1_ASAP7_75t_R
cb_d2 b_d2 vss {c_wire*wire_k}
xb_d1 vss vdd b_d1_b b_d1 INVx1_ASAP7_75t_R
cb_d1 b_d1 vss {c_wire*wire_k}
xb_d0 vss vdd b_d0_b b_d0 INVx1_ASAP7_75t_R
cb_d0 b_d0 vss {c_wire*wire_k}
xa_s vss vdd a_s_b a_s INVx1_ASAP7_75t_R
ca_s a_s vss {c_wire*wire_k}
xa_d4 vss vdd a_d4_b a_d4 INVx1_ASAP7_75t_R
ca_d4 a_d4 vss {c_wire*wire_k}
xa_d3 vss vdd a_d3_b a_d3 INVx1_ASAP7_75t_R
ca_d3 a_d3 vss {c_wire*wire_k}
xa_d2 vss vdd a_d2_b a_d2 INVx1_ASAP7_75t_R
ca_d2 a_d2 vss {c_wire*wire_k}
xa_d1 vss vdd a_d1_b a_d1 INVx1_ASAP7_75t_R
ca_d1 a_d1 vss {c_wire*wire_k}
xa_d0 vss vdd a_d0_b a_d0 INVx1_ASAP7_75t_R
ca_d0 a_d0 vss {c_wire*wire_k}
.ends kniq_integ_dc

* ---- Parameters
* c_next: the input of a kit INVx1_ASAP7_75t_R (the kit's Liberty, typical corner: 0.62 fF), the
* load that each code bit sees in its next stage.
.param fckl=500meg tckl={1/fckl} tedge=20p c_next=0.62f
.param t_rst=4n t_en=6n
.param tstep=1p tstop=110n
.option method=trap

* ---- Sources
Vdd vdd 0 {vdd}
Vckl ckl_src 0 pulse(0 {vdd} {tckl/2} {tedge} {tedge} {tckl/2-tedge} {tckl})
xck1 0 vdd ckl_src ckl_b INVx1_ASAP7_75t_R
xck2 0 vdd ckl_b ckl INVx1_ASAP7_75t_R
cckl_b ckl_b 0 {c_wire*wire_k}
cckl ckl 0 {c_wire*wire_k}
* Reset released between CKL edges, enable two CKL cycles later.
Vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+tedge} {vdd})
Ven en 0 pwl(0 0 {t_en} 0 {t_en+tedge} {vdd})
Vhold hold 0 0
* DET: SEL0 through two kit inverters (the comparator's stand-in).
xdt1 0 vdd sel0 det_b INVx1_ASAP7_75t_R
xdt2 0 vdd det_b det INVx1_ASAP7_75t_R
cdet_b det_b 0 {c_wire*wire_k}
cdet det 0 {c_wire*wire_k}

* ---- DUT
xdut ckl det en rst_n hold
+ settled sel1 sel0 d_s d_d4 d_d3 d_d2 d_d1 d_d0
+ c_s c_d4 c_d3 c_d2 c_d1 c_d0 b_s b_d4 b_d3
+ b_d2 b_d1 b_d0 a_s a_d4 a_d3 a_d2 a_d1 a_d0
+ vdd 0 kniq_integ_dc

* ---- Loads: each code bit's next stage, one kit inverter input (sel0 drives the DET inverters).
cl_settled settled 0 {c_next}
cl_sel1 sel1 0 {c_next}
cl_d_s d_s 0 {c_next}
cl_d_d4 d_d4 0 {c_next}
cl_d_d3 d_d3 0 {c_next}
cl_d_d2 d_d2 0 {c_next}
cl_d_d1 d_d1 0 {c_next}
cl_d_d0 d_d0 0 {c_next}
cl_c_s c_s 0 {c_next}
cl_c_d4 c_d4 0 {c_next}
cl_c_d3 c_d3 0 {c_next}
cl_c_d2 c_d2 0 {c_next}
cl_c_d1 c_d1 0 {c_next}
cl_c_d0 c_d0 0 {c_next}
cl_b_s b_s 0 {c_next}
cl_b_d4 b_d4 0 {c_next}
cl_b_d3 b_d3 0 {c_next}
cl_b_d2 b_d2 0 {c_next}
cl_b_d1 b_d1 0 {c_next}
cl_b_d0 b_d0 0 {c_next}
cl_a_s a_s 0 {c_next}
cl_a_d4 a_d4 0 {c_next}
cl_a_d3 a_d3 0 {c_next}
cl_a_d2 a_d2 0 {c_next}
cl_a_d1 a_d1 0 {c_next}
cl_a_d0 a_d0 0 {c_next}

* ---- Measures and control
.tran {tstep} {tstop} 0 {tstep}
.control
save v(vdd) v(ckl) v(settled) v(sel1) v(sel0) v(d_s) v(d_d4) v(d_d3) v(d_d2) v(d_d1)
save v(d_d0) v(c_s) v(c_d4) v(c_d3) v(c_d2) v(c_d1) v(c_d0) v(b_s) v(b_d4) v(b_d3)
save v(b_d2) v(b_d1) v(b_d0) v(a_s) v(a_d4) v(a_d3) v(a_d2) v(a_d1) v(a_d0)
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let lo = 0.2 * v(vdd)[last]
let hi = 0.8 * v(vdd)[last]
let mag_a = 1 * (v(a_d0)[last] gt half) + 2 * (v(a_d1)[last] gt half) + 4 * (v(a_d2)[last] gt half) + 8 * (v(a_d3)[last] gt half) + 16 * (v(a_d4)[last] gt half)
let code_a = 2 * (v(a_s)[last] gt half) * mag_a - mag_a
let mag_b = 1 * (v(b_d0)[last] gt half) + 2 * (v(b_d1)[last] gt half) + 4 * (v(b_d2)[last] gt half) + 8 * (v(b_d3)[last] gt half) + 16 * (v(b_d4)[last] gt half)
let code_b = 2 * (v(b_s)[last] gt half) * mag_b - mag_b
let mag_c = 1 * (v(c_d0)[last] gt half) + 2 * (v(c_d1)[last] gt half) + 4 * (v(c_d2)[last] gt half) + 8 * (v(c_d3)[last] gt half) + 16 * (v(c_d4)[last] gt half)
let code_c = 2 * (v(c_s)[last] gt half) * mag_c - mag_c
let mag_d = 1 * (v(d_d0)[last] gt half) + 2 * (v(d_d1)[last] gt half) + 4 * (v(d_d2)[last] gt half) + 8 * (v(d_d3)[last] gt half) + 16 * (v(d_d4)[last] gt half)
let code_d = 2 * (v(d_s)[last] gt half) * mag_d - mag_d
let sel = 2 * (v(sel1)[last] gt half) + (v(sel0)[last] gt half)
let settled = v(settled)[last] gt half
meas tran t_ck1_s when v(ckl)=$&half rise=1
meas tran t_ck2_s when v(ckl)=$&half rise=2
meas tran t_sel1_s when v(sel0)=$&half rise=1
meas tran t_sel3_s when v(sel0)=$&half rise=2
meas tran t_code_s when v(a_d2)=$&half rise=1
meas tran t_code_rise_s trig v(a_d2) val=$&lo rise=1 targ v(a_d2) val=$&hi rise=1
let tckl_meas = t_ck2_s - t_ck1_s
let slot_cycles = (t_sel3_s - t_sel1_s) / (2 * tckl_meas)
let since = t_code_s - t_ck1_s
let clk_to_code_ps = (since - floor(since / tckl_meas) * tckl_meas) * 1e12
let code_rise_ps = t_code_rise_s * 1e12
echo code_a = $&code_a
echo code_b = $&code_b
echo code_c = $&code_c
echo code_d = $&code_d
echo sel = $&sel
echo settled = $&settled
echo slot_cycles = $&slot_cycles
echo clk_to_code_ps = $&clk_to_code_ps
echo code_rise_ps = $&code_rise_ps
quit
.endc
.end
