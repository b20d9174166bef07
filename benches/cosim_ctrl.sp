KNIQ logic (kniq_ctrl, RTL in d_cosim): the closed-loop deck's short-schedule image, open loop
* What it shows: kniq_ctrl through its d_cosim wrapper (rtl/kniq_ctrl_cosim.sv), compiled by
* Icarus Verilog, runs inside ngspice (simulation="ivlng") with the vector order that the
* closed-loop deck uses, and its short schedule reaches PRESET, release, lock and the first
* correction within the times the wrapper's header gives. CKL (a 500 MHz pulse with 20 ps edges
* through two kit inverters), RST_N, EARLY, EARLY_N and DET enter through an adc_bridge; the 46
* output bits leave through an inverting dac_bridge with 15 ps edges; the ten bits measured here
* go through one kit inverter each (INVx1_ASAP7_75t_R), whose output is the true bit, the others
* end in their next stage's input capacitance. Every delay is set: d_cosim 10 ps, adc_bridge 1 ps,
* dac_bridge 15 ps edges (the XSPICE defaults are 1 ns).
* Image: build/rtl/kniq_ctrl_cosim_loop_b3.vvp (scripts/rtl.tcl): no band search, start at band 3,
* bias wait 4 cycles, lock windows of 2 cycles (one quiet window), corrections with 2 cycles of
* wait and 4 of count, first step 1 code.
* Stimulus: EARLY held low (a loop that sits just late: every window counts the same, so lock
* comes after the first two windows), EARLY_N held low (the image has no band search to read it); DET is SEL0 through two kit inverters (a stand-in for the
* comparator), so the first duty decision (SEL 0, DET = 0) steps code A up by one.
* Expected (RTL timeline, CKL rising at 1 + 2 n ns, RST_N released at 4 ns): EN high at 7 ns,
* PRESET low at 15 ns, lock at 21 ns, SEL = 1 and code A = +1 at 39 ns; band 3.
* Vectors (most significant bit first; see rtl/kniq_ctrl_cosim.sv):
*   inputs  [early_n det early rst_n ckl]
*   outputs [done cal_fail lol lock en preset sel1 sel0 icp3..icp0 b3..b0 q_s q_d4..q_d0
*            d_s d_d4..d_d0 c_s c_d4..c_d0 b_s b_d4..b_d0 a_s a_d4..a_d0]
* Figures: t_en_ns, t_preset_release_ns, t_lock_ns, t_sel1_ns (times at vdd/2 of the kit
* inverters' outputs), band (B1 B0 at the end with B3 B2 from the bridge), code_a (A's sign and
* D0 at the end: +1 expected), lock and done at the end, clk_to_out_ps (CKL rising to PRESET's
* fall at its kit inverter).

* ---- Includes: none; the kit cells come with the corner, the logic is the compiled image.
.subckt kniq_ctrl_dc ckl rst_n early early_n det done lock en preset sel1 sel0 bb1 bb0 a_s a_d0
+ vdd vss
aadc [early_n det early rst_n ckl] [early_n_l det_l early_l rst_n_l ckl_l] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acosim [early_n_l det_l early_l rst_n_l ckl_l]
+ [done_l cal_fail_l lol_l lock_l en_l preset_l sel1_l sel0_l icp3_l icp2_l icp1_l icp0_l
+ bb3_l bb2_l bb1_l bb0_l q_s_l q_d4_l q_d3_l q_d2_l q_d1_l q_d0_l
+ d_s_l d_d4_l d_d3_l d_d2_l d_d1_l d_d0_l c_s_l c_d4_l c_d3_l c_d2_l
+ c_d1_l c_d0_l b_s_l b_d4_l b_d3_l b_d2_l b_d1_l b_d0_l a_s_l a_d4_l a_d3_l a_d2_l a_d1_l
+ a_d0_l] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kniq_ctrl_cosim_loop_b3.vvp"]
+ delay=10p
adac [done_l cal_fail_l lol_l lock_l en_l preset_l sel1_l sel0_l icp3_l icp2_l icp1_l icp0_l
+ bb3_l bb2_l bb1_l bb0_l q_s_l q_d4_l q_d3_l q_d2_l q_d1_l q_d0_l
+ d_s_l d_d4_l d_d3_l d_d2_l d_d1_l d_d0_l c_s_l c_d4_l c_d3_l c_d2_l
+ c_d1_l c_d0_l b_s_l b_d4_l b_d3_l b_d2_l b_d1_l b_d0_l a_s_l a_d4_l a_d3_l a_d2_l a_d1_l
+ a_d0_l]
+ [done_b cal_fail_b lol_b lock_b en_b preset_b sel1_b sel0_b icp3_b icp2_b icp1_b icp0_b
+ bb3_b bb2_b bb1_b bb0_b q_s_b q_d4_b q_d3_b q_d2_b q_d1_b q_d0_b
+ d_s_b d_d4_b d_d3_b d_d2_b d_d1_b d_d0_b c_s_b c_d4_b c_d3_b c_d2_b
+ c_d1_b c_d0_b b_s_b b_d4_b b_d3_b b_d2_b b_d1_b b_d0_b a_s_b a_d4_b a_d3_b a_d2_b a_d1_b
+ a_d0_b] dac_inv
.model dac_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=15p t_fall=15p
* The ten measured bits: one kit inverter each (its input is the complement from the bridge).
xdone vss vdd done_b done INVx1_ASAP7_75t_R
xlock vss vdd lock_b lock INVx1_ASAP7_75t_R
xen vss vdd en_b en INVx1_ASAP7_75t_R
xpreset vss vdd preset_b preset INVx1_ASAP7_75t_R
xsel1 vss vdd sel1_b sel1 INVx1_ASAP7_75t_R
xsel0 vss vdd sel0_b sel0 INVx1_ASAP7_75t_R
xbb1 vss vdd bb1_b bb1 INVx1_ASAP7_75t_R
xbb0 vss vdd bb0_b bb0 INVx1_ASAP7_75t_R
xa_s vss vdd a_s_b a_s INVx1_ASAP7_75t_R
xa_d0 vss vdd a_d0_b a_d0 INVx1_ASAP7_75t_R
cdone done vss {c_wire*wire_k}
clock lock vss {c_wire*wire_k}
cen en vss {c_wire*wire_k}
cpreset preset vss {c_wire*wire_k}
csel1 sel1 vss {c_wire*wire_k}
csel0 sel0 vss {c_wire*wire_k}
cbb1 bb1 vss {c_wire*wire_k}
cbb0 bb0 vss {c_wire*wire_k}
ca_s a_s vss {c_wire*wire_k}
ca_d0 a_d0 vss {c_wire*wire_k}
* The other bits end in their next stage's input (one kit inverter's input capacitance).
ccal_fail cal_fail_b vss {c_next}
clol lol_b vss {c_next}
cicp3 icp3_b vss {c_next}
cicp2 icp2_b vss {c_next}
cicp1 icp1_b vss {c_next}
cicp0 icp0_b vss {c_next}
cbb3 bb3_b vss {c_next}
cbb2 bb2_b vss {c_next}
cq_s q_s_b vss {c_next}
cq_d4 q_d4_b vss {c_next}
cq_d3 q_d3_b vss {c_next}
cq_d2 q_d2_b vss {c_next}
cq_d1 q_d1_b vss {c_next}
cq_d0 q_d0_b vss {c_next}
cd_s d_s_b vss {c_next}
cd_d4 d_d4_b vss {c_next}
cd_d3 d_d3_b vss {c_next}
cd_d2 d_d2_b vss {c_next}
cd_d1 d_d1_b vss {c_next}
cd_d0 d_d0_b vss {c_next}
cc_s c_s_b vss {c_next}
cc_d4 c_d4_b vss {c_next}
cc_d3 c_d3_b vss {c_next}
cc_d2 c_d2_b vss {c_next}
cc_d1 c_d1_b vss {c_next}
cc_d0 c_d0_b vss {c_next}
cb_s b_s_b vss {c_next}
cb_d4 b_d4_b vss {c_next}
cb_d3 b_d3_b vss {c_next}
cb_d2 b_d2_b vss {c_next}
cb_d1 b_d1_b vss {c_next}
cb_d0 b_d0_b vss {c_next}
ca_d4 a_d4_b vss {c_next}
ca_d3 a_d3_b vss {c_next}
ca_d2 a_d2_b vss {c_next}
ca_d1 a_d1_b vss {c_next}
.ends kniq_ctrl_dc

* ---- Parameters
* c_next: the input of a kit INVx1_ASAP7_75t_R (the kit's Liberty, typical corner: 0.62 fF).
.param fckl=500meg tckl={1/fckl} tedge=20p c_next=0.62f
.param t_rst=4n
.param tstep=1p tstop=46n
.option method=trap

* ---- Sources
Vdd vdd 0 {vdd}
Vckl ckl_src 0 pulse(0 {vdd} {tckl/2} {tedge} {tedge} {tckl/2-tedge} {tckl})
xck1 0 vdd ckl_src ckl_b INVx1_ASAP7_75t_R
xck2 0 vdd ckl_b ckl INVx1_ASAP7_75t_R
cckl_b ckl_b 0 {c_wire*wire_k}
cckl ckl 0 {c_wire*wire_k}
* Reset released between CKL edges.
Vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+tedge} {vdd})
* EARLY held low from a kit inverter with its input at VDD.
xea 0 vdd vdd early INVx1_ASAP7_75t_R
cearly early 0 {c_wire*wire_k}
* EARLY_N held low alike.
xean 0 vdd vdd early_n INVx1_ASAP7_75t_R
cearly_n early_n 0 {c_wire*wire_k}
* DET: SEL0 through two kit inverters (the comparator's stand-in).
xdt1 0 vdd sel0 det_b INVx1_ASAP7_75t_R
xdt2 0 vdd det_b det INVx1_ASAP7_75t_R
cdet_b det_b 0 {c_wire*wire_k}
cdet det 0 {c_wire*wire_k}

* ---- DUT
xdut ckl rst_n early early_n det done lock en preset sel1 sel0 bb1 bb0 a_s a_d0 vdd 0 kniq_ctrl_dc

* ---- Loads: each measured bit's next stage, one kit inverter input (sel0 drives the DET inverters).
cl_done done 0 {c_next}
cl_lock lock 0 {c_next}
cl_en en 0 {c_next}
cl_preset preset 0 {c_next}
cl_sel1 sel1 0 {c_next}
cl_bb1 bb1 0 {c_next}
cl_bb0 bb0 0 {c_next}
cl_a_s a_s 0 {c_next}
cl_a_d0 a_d0 0 {c_next}

* ---- Measures and control
.tran {tstep} {tstop} 0 {tstep}
.control
save v(vdd) v(ckl) v(done) v(lock) v(en) v(preset) v(sel1) v(sel0) v(bb1) v(bb0) v(a_s) v(a_d0)
save v(xdut.bb3_b) v(xdut.bb2_b)
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let band = 8 * (v(xdut.bb3_b)[last] lt half) + 4 * (v(xdut.bb2_b)[last] lt half) + 2 * (v(bb1)[last] gt half) + (v(bb0)[last] gt half)
let code_a = 2 * (v(a_s)[last] gt half) * (v(a_d0)[last] gt half) - (v(a_d0)[last] gt half)
let lock_end = v(lock)[last] gt half
let done_end = v(done)[last] gt half
meas tran t_en_s when v(en)=$&half rise=1
meas tran t_preset_s when v(preset)=$&half fall=1
meas tran t_lock_s when v(lock)=$&half rise=1
meas tran t_sel1_s when v(sel0)=$&half rise=1
meas tran t_ck_s when v(ckl)=$&half rise=8
let t_en_ns = t_en_s * 1e9
let t_preset_release_ns = t_preset_s * 1e9
let t_lock_ns = t_lock_s * 1e9
let t_sel1_ns = t_sel1_s * 1e9
let clk_to_out_ps = (t_preset_s - t_ck_s) * 1e12
echo t_en_ns = $&t_en_ns
echo t_preset_release_ns = $&t_preset_release_ns
echo t_lock_ns = $&t_lock_ns
echo t_sel1_ns = $&t_sel1_ns
echo band = $&band
echo code_a = $&code_a
echo lock = $&lock_end
echo done = $&done_end
echo clk_to_out_ps = $&clk_to_out_ps
quit
.endc
.end
