KNIQ logic (kniq_ctrl, RTL in d_cosim): a short-schedule image of the closed-loop deck's kind, open loop
* What it shows: kniq_ctrl through its d_cosim wrapper (rtl/kniq_ctrl_cosim.sv), compiled by
* Icarus Verilog, runs inside ngspice (simulation="ivlng") with the vector order that the
* closed-loop deck uses (8 inputs, 80 outputs), and its short schedule reaches PRESET, release,
* lock and the trim's first slots within the times the wrapper's bench gives
* (tests/rtl/tb_kniq_ctrl_cosim.sv on the same schedule). CKL (a 500 MHz pulse with 20 ps edges
* through two kit inverters), RST_N, EARLY, EARLY_N and DET[3:0] enter through an adc_bridge; the
* 80 output bits leave through an inverting dac_bridge with 15 ps edges; the ten bits measured
* here go through one kit inverter each (INVx1_ASAP7_75t_R), whose output is the true bit, the
* others end in their next stage's input capacitance. Every delay is set: d_cosim 10 ps,
* adc_bridge 1 ps, dac_bridge 15 ps edges (the XSPICE defaults are 1 ns).
* Image: build/rtl/kniq_ctrl_cosim_short.vvp (scripts/rtl.tcl's short schedule): no band search,
* start at band 3, bias wait 4 cycles, lock windows of 2 cycles (one quiet window), trim slots of
* 2 cycles of wait and 2 of count, first steps 1 code, start codes at the middles.
* Stimulus: EARLY held low (a loop that sits just late: every window counts the same, so lock
* comes after the first two windows), EARLY_N held low (the image has no band search to read
* it), FBACT held low (read by the band search alone); DET[3:0] all four the one net SEL0 through two kit inverters (a stand-in for the four
* comparators), so the duty searches step up in SEL 0 (DET = 0) and up in SEL 1 (DET = 1): every
* duty code leaves 256 for 257 at the trim's first move.
* Expected (RTL timeline, CKL rising at 1 + 2 n ns, RST_N released at 4 ns, so edge n after the
* release at 3 + 2 n ns): EN high from the start (the wrapper's reset vector and every state:
* the logic's clock needs the bias), PRESET low at 15 ns (edge 6), lock at 21 ns
* (edge 9), SEL 1 and the first duty move at the edges that tests/rtl/tb_kniq_ctrl_cosim.sv
* checks on the same schedule; band 3.
* Vectors (most significant bit first; see rtl/kniq_ctrl_cosim.sv):
*   inputs  [fbact early_n det3 det2 det1 det0 early rst_n ckl]
*   outputs [done cal_fail lol lock en preset sel1 sel0 icp3..icp0 b3..b0 du3_8..du3_0 du2_8..du2_0
*            du1_8..du1_0 du0_8..du0_0 sh3_6..sh3_0 sh2_6..sh2_0 sh1_6..sh1_0 sh0_6..sh0_0]
* Figures: en_min_v (EN's lowest level from 1 ns on, at its kit inverter: vdd when EN never
* falls), t_preset_release_ns, t_lock_ns, t_sel1_ns (times at vdd/2 of the kit
* inverters' outputs), t_du0_move_ns (DU0's bit 0 rising: 256 to 257), band (B1 B0 at the end with
* B3 B2 from the bridge), du0_b8 and du0_b0 (DU0's bits 8 and 0 at the end), lock and done at the
* end, clk_to_out_ps (CKL rising to PRESET's fall at its kit inverter).

* ---- Includes: none; the kit cells come with the corner, the logic is the compiled image.
.subckt kniq_ctrl_dc ckl rst_n early early_n fbact det done lock en preset sel1 sel0 bb1 bb0 du0_8 du0_0 vdd vss
* DET[3:0]: the one det net into all four slices' inputs (every slice decides alike).
aadc [fbact early_n det det det det early rst_n ckl] [fbact_l early_n_l det3_l det2_l det1_l det0_l early_l rst_n_l ckl_l]
+ adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acosim [fbact_l early_n_l det3_l det2_l det1_l det0_l early_l rst_n_l ckl_l]
+ [done_l cal_fail_l lol_l lock_l en_l preset_l sel1_l sel0_l icp3_l icp2_l icp1_l icp0_l bb3_l
+ bb2_l bb1_l bb0_l du3_8_l du3_7_l du3_6_l du3_5_l du3_4_l du3_3_l du3_2_l du3_1_l du3_0_l
+ du2_8_l du2_7_l du2_6_l du2_5_l du2_4_l du2_3_l du2_2_l du2_1_l du2_0_l du1_8_l du1_7_l
+ du1_6_l du1_5_l du1_4_l du1_3_l du1_2_l du1_1_l du1_0_l du0_8_l du0_7_l du0_6_l du0_5_l
+ du0_4_l du0_3_l du0_2_l du0_1_l du0_0_l sh3_6_l sh3_5_l sh3_4_l sh3_3_l sh3_2_l sh3_1_l
+ sh3_0_l sh2_6_l sh2_5_l sh2_4_l sh2_3_l sh2_2_l sh2_1_l sh2_0_l sh1_6_l sh1_5_l sh1_4_l
+ sh1_3_l sh1_2_l sh1_1_l sh1_0_l sh0_6_l sh0_5_l sh0_4_l sh0_3_l sh0_2_l sh0_1_l sh0_0_l] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kniq_ctrl_cosim_short.vvp"]
+ delay=10p
adac [done_l cal_fail_l lol_l lock_l en_l preset_l sel1_l sel0_l icp3_l icp2_l icp1_l icp0_l bb3_l
+ bb2_l bb1_l bb0_l du3_8_l du3_7_l du3_6_l du3_5_l du3_4_l du3_3_l du3_2_l du3_1_l du3_0_l
+ du2_8_l du2_7_l du2_6_l du2_5_l du2_4_l du2_3_l du2_2_l du2_1_l du2_0_l du1_8_l du1_7_l
+ du1_6_l du1_5_l du1_4_l du1_3_l du1_2_l du1_1_l du1_0_l du0_8_l du0_7_l du0_6_l du0_5_l
+ du0_4_l du0_3_l du0_2_l du0_1_l du0_0_l sh3_6_l sh3_5_l sh3_4_l sh3_3_l sh3_2_l sh3_1_l
+ sh3_0_l sh2_6_l sh2_5_l sh2_4_l sh2_3_l sh2_2_l sh2_1_l sh2_0_l sh1_6_l sh1_5_l sh1_4_l
+ sh1_3_l sh1_2_l sh1_1_l sh1_0_l sh0_6_l sh0_5_l sh0_4_l sh0_3_l sh0_2_l sh0_1_l sh0_0_l]
+ [done_b cal_fail_b lol_b lock_b en_b preset_b sel1_b sel0_b icp3_b icp2_b icp1_b icp0_b bb3_b
+ bb2_b bb1_b bb0_b du3_8_b du3_7_b du3_6_b du3_5_b du3_4_b du3_3_b du3_2_b du3_1_b du3_0_b
+ du2_8_b du2_7_b du2_6_b du2_5_b du2_4_b du2_3_b du2_2_b du2_1_b du2_0_b du1_8_b du1_7_b
+ du1_6_b du1_5_b du1_4_b du1_3_b du1_2_b du1_1_b du1_0_b du0_8_b du0_7_b du0_6_b du0_5_b
+ du0_4_b du0_3_b du0_2_b du0_1_b du0_0_b sh3_6_b sh3_5_b sh3_4_b sh3_3_b sh3_2_b sh3_1_b
+ sh3_0_b sh2_6_b sh2_5_b sh2_4_b sh2_3_b sh2_2_b sh2_1_b sh2_0_b sh1_6_b sh1_5_b sh1_4_b
+ sh1_3_b sh1_2_b sh1_1_b sh1_0_b sh0_6_b sh0_5_b sh0_4_b sh0_3_b sh0_2_b sh0_1_b sh0_0_b] dac_inv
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
xdu0_8 vss vdd du0_8_b du0_8 INVx1_ASAP7_75t_R
xdu0_0 vss vdd du0_0_b du0_0 INVx1_ASAP7_75t_R
cdone done vss {c_wire*wire_k}
clock lock vss {c_wire*wire_k}
cen en vss {c_wire*wire_k}
cpreset preset vss {c_wire*wire_k}
csel1 sel1 vss {c_wire*wire_k}
csel0 sel0 vss {c_wire*wire_k}
cbb1 bb1 vss {c_wire*wire_k}
cbb0 bb0 vss {c_wire*wire_k}
cdu0_8 du0_8 vss {c_wire*wire_k}
cdu0_0 du0_0 vss {c_wire*wire_k}
* The other bits end in their next stage's input (one kit inverter's input capacitance).
ccal_fail cal_fail_b vss {c_next}
clol lol_b vss {c_next}
cicp3 icp3_b vss {c_next}
cicp2 icp2_b vss {c_next}
cicp1 icp1_b vss {c_next}
cicp0 icp0_b vss {c_next}
cbb3 bb3_b vss {c_next}
cbb2 bb2_b vss {c_next}
cdu3_8 du3_8_b vss {c_next}
cdu3_7 du3_7_b vss {c_next}
cdu3_6 du3_6_b vss {c_next}
cdu3_5 du3_5_b vss {c_next}
cdu3_4 du3_4_b vss {c_next}
cdu3_3 du3_3_b vss {c_next}
cdu3_2 du3_2_b vss {c_next}
cdu3_1 du3_1_b vss {c_next}
cdu3_0 du3_0_b vss {c_next}
cdu2_8 du2_8_b vss {c_next}
cdu2_7 du2_7_b vss {c_next}
cdu2_6 du2_6_b vss {c_next}
cdu2_5 du2_5_b vss {c_next}
cdu2_4 du2_4_b vss {c_next}
cdu2_3 du2_3_b vss {c_next}
cdu2_2 du2_2_b vss {c_next}
cdu2_1 du2_1_b vss {c_next}
cdu2_0 du2_0_b vss {c_next}
cdu1_8 du1_8_b vss {c_next}
cdu1_7 du1_7_b vss {c_next}
cdu1_6 du1_6_b vss {c_next}
cdu1_5 du1_5_b vss {c_next}
cdu1_4 du1_4_b vss {c_next}
cdu1_3 du1_3_b vss {c_next}
cdu1_2 du1_2_b vss {c_next}
cdu1_1 du1_1_b vss {c_next}
cdu1_0 du1_0_b vss {c_next}
cdu0_7 du0_7_b vss {c_next}
cdu0_6 du0_6_b vss {c_next}
cdu0_5 du0_5_b vss {c_next}
cdu0_4 du0_4_b vss {c_next}
cdu0_3 du0_3_b vss {c_next}
cdu0_2 du0_2_b vss {c_next}
cdu0_1 du0_1_b vss {c_next}
csh3_6 sh3_6_b vss {c_next}
csh3_5 sh3_5_b vss {c_next}
csh3_4 sh3_4_b vss {c_next}
csh3_3 sh3_3_b vss {c_next}
csh3_2 sh3_2_b vss {c_next}
csh3_1 sh3_1_b vss {c_next}
csh3_0 sh3_0_b vss {c_next}
csh2_6 sh2_6_b vss {c_next}
csh2_5 sh2_5_b vss {c_next}
csh2_4 sh2_4_b vss {c_next}
csh2_3 sh2_3_b vss {c_next}
csh2_2 sh2_2_b vss {c_next}
csh2_1 sh2_1_b vss {c_next}
csh2_0 sh2_0_b vss {c_next}
csh1_6 sh1_6_b vss {c_next}
csh1_5 sh1_5_b vss {c_next}
csh1_4 sh1_4_b vss {c_next}
csh1_3 sh1_3_b vss {c_next}
csh1_2 sh1_2_b vss {c_next}
csh1_1 sh1_1_b vss {c_next}
csh1_0 sh1_0_b vss {c_next}
csh0_6 sh0_6_b vss {c_next}
csh0_5 sh0_5_b vss {c_next}
csh0_4 sh0_4_b vss {c_next}
csh0_3 sh0_3_b vss {c_next}
csh0_2 sh0_2_b vss {c_next}
csh0_1 sh0_1_b vss {c_next}
csh0_0 sh0_0_b vss {c_next}
.ends kniq_ctrl_dc

* ---- Parameters
* c_next: the input of a kit INVx1_ASAP7_75t_R (the kit's Liberty, typical corner: 0.62 fF).
.param fckl=500meg tckl={1/fckl} tedge=20p c_next=0.62f
.param t_rst=4n
.param tstep=1p tstop=50n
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
* FBACT held low alike.
xfba 0 vdd vdd fbact INVx1_ASAP7_75t_R
cfbact fbact 0 {c_wire*wire_k}
* DET[3:0]: SEL0 through two kit inverters (the comparators' stand-in), into all four inputs.
xdt1 0 vdd sel0 det_b INVx1_ASAP7_75t_R
xdt2 0 vdd det_b det INVx1_ASAP7_75t_R
cdet_b det_b 0 {c_wire*wire_k}
cdet det 0 {c_wire*wire_k}

* ---- DUT
xdut ckl rst_n early early_n fbact det done lock en preset sel1 sel0 bb1 bb0 du0_8 du0_0 vdd 0 kniq_ctrl_dc

* ---- Loads: each measured bit's next stage, one kit inverter input (sel0 drives the DET inverters).
cl_done done 0 {c_next}
cl_lock lock 0 {c_next}
cl_en en 0 {c_next}
cl_preset preset 0 {c_next}
cl_sel1 sel1 0 {c_next}
cl_bb1 bb1 0 {c_next}
cl_bb0 bb0 0 {c_next}
cl_du0_8 du0_8 0 {c_next}
cl_du0_0 du0_0 0 {c_next}

* ---- Measures and control
.tran {tstep} {tstop} 0 {tstep}
.control
save v(vdd) v(ckl) v(done) v(lock) v(en) v(preset) v(sel1) v(sel0) v(bb1) v(bb0) v(du0_8) v(du0_0)
save v(xdut.bb3_b) v(xdut.bb2_b)
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let band = 8 * (v(xdut.bb3_b)[last] lt half) + 4 * (v(xdut.bb2_b)[last] lt half) + 2 * (v(bb1)[last] gt half) + (v(bb0)[last] gt half)
let du0_b8 = v(du0_8)[last] gt half
let du0_b0 = v(du0_0)[last] gt half
let lock_end = v(lock)[last] gt half
let done_end = v(done)[last] gt half
meas tran en_min_v min v(en) from=1n
meas tran t_preset_s when v(preset)=$&half fall=1
meas tran t_lock_s when v(lock)=$&half rise=1
meas tran t_sel1_s when v(sel0)=$&half rise=1
meas tran t_du0_s when v(du0_0)=$&half rise=1
meas tran t_ck_s when v(ckl)=$&half rise=8
let t_preset_release_ns = t_preset_s * 1e9
let t_lock_ns = t_lock_s * 1e9
let t_sel1_ns = t_sel1_s * 1e9
let t_du0_move_ns = t_du0_s * 1e9
let clk_to_out_ps = (t_preset_s - t_ck_s) * 1e12
echo en_min_v = $&en_min_v
echo t_preset_release_ns = $&t_preset_release_ns
echo t_lock_ns = $&t_lock_ns
echo t_sel1_ns = $&t_sel1_ns
echo t_du0_move_ns = $&t_du0_move_ns
echo band = $&band
echo du0_b8 = $&du0_b8
echo du0_b0 = $&du0_b0
echo lock = $&lock_end
echo done = $&done_end
echo clk_to_out_ps = $&clk_to_out_ps
quit
.endc
.end
