* Test deck (tests/test_cosim_path.py): d_cosim reaches a compiled RTL image by a lowercase name
*
* ngspice lowercases the deck, the file names in d_cosim's sim_args too, so an image reached by a
* path with a capital letter is not found and the run goes on without the logic. The test runs
* this deck in a folder whose name has capitals, with a link named rtl_image.vvp (lowercase) in
* that folder to a short-schedule image of kniq_ctrl's d_cosim wrapper (build/rtl/
* kniq_ctrl_cosim_short.vvp: no band search, start at band 3). No transistors: ideal sources
* drive the logic's inputs through adc_bridge, and dac_bridge gives its outputs back. While
* RST_N is low the wrapper forces the reset vector (band 8, EN high, PRESET high); from the first
* CKL edge after the release the band is the image's start band 3, EN stays high and PRESET falls
* at the sixth: the test reads the band bits, EN and PRESET at the start and at the end.

* ---- parameters
.param vdd=0.7 tck=2n

* ---- sources: EARLY, EARLY_N, FBACT and DET low, reset released after two clocks, the logic clock
vearly early 0 0
vearlyn early_n 0 0
vfbact fbact 0 0
vdet det 0 0
vrst rst_n 0 pwl(0 0 {2*tck} 0 {2*tck+20p} {vdd})
vck ckl 0 pulse(0 {vdd} {tck/2} 20p 20p {tck/2-20p} {tck})

* ---- the logic through d_cosim (inputs [fbact early_n det3 det2 det1 det0 early rst_n ckl])
aadc [fbact early_n det det det det early rst_n ckl] [fbact_l early_n_l det3_l det2_l det1_l det0_l early_l rst_n_l ckl_l] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acosim [fbact_l early_n_l det3_l det2_l det1_l det0_l early_l rst_n_l ckl_l]
+ [done_l cal_fail_l lol_l lock_l en_l preset_l sel1_l sel0_l icp3_l icp2_l icp1_l icp0_l bb3_l
+ bb2_l bb1_l bb0_l du3_8_l du3_7_l du3_6_l du3_5_l du3_4_l du3_3_l du3_2_l du3_1_l du3_0_l
+ du2_8_l du2_7_l du2_6_l du2_5_l du2_4_l du2_3_l du2_2_l du2_1_l du2_0_l du1_8_l du1_7_l
+ du1_6_l du1_5_l du1_4_l du1_3_l du1_2_l du1_1_l du1_0_l du0_8_l du0_7_l du0_6_l du0_5_l
+ du0_4_l du0_3_l du0_2_l du0_1_l du0_0_l sh3_6_l sh3_5_l sh3_4_l sh3_3_l sh3_2_l sh3_1_l
+ sh3_0_l sh2_6_l sh2_5_l sh2_4_l sh2_3_l sh2_2_l sh2_1_l sh2_0_l sh1_6_l sh1_5_l sh1_4_l
+ sh1_3_l sh1_2_l sh1_1_l sh1_0_l sh0_6_l sh0_5_l sh0_4_l sh0_3_l sh0_2_l sh0_1_l sh0_0_l] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["rtl_image.vvp"] delay=10p
adac [bb3_l bb2_l bb1_l bb0_l en_l preset_l] [bb3 bb2 bb1 bb0 en preset] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
rbb3 bb3 0 1meg
rbb2 bb2 0 1meg
rbb1 bb1 0 1meg
rbb0 bb0 0 1meg
ren en 0 1meg
rpreset preset 0 1meg

* ---- control
.tran 10p 20n
.control
run
set numdgt=12
wrdata cosim_path.txt v(bb3) v(bb2) v(bb1) v(bb0) v(en) v(preset)
.endc
.end
