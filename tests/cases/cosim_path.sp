* Test deck (tests/test_cosim_path.py): d_cosim reaches a compiled RTL image by a lowercase name
*
* ngspice lowercases the deck, the file names in d_cosim's sim_args too, so an image reached by a
* path with a capital letter is not found and the run goes on without the logic. The test runs
* this deck in a folder whose name has capitals, with a link named rtl_image.vvp (lowercase) in
* that folder to the correction integrators' short-schedule image (build/rtl/
* kniq_integ_cosim_short.vvp: 2 cycles of wait, 4 of count, a first step of 5 codes). No
* transistors: ideal sources drive the logic's inputs through adc_bridge, and dac_bridge gives
* its outputs back. With DET held high the first decision of the duty slot (SEL = 0) moves DAC A
* by its first step; the test reads the code bits at the end.

* ---- parameters
.param vdd=0.7 tck=2n

* ---- sources: hold low, DET high, EN high, reset released after two clocks, the logic clock
vhold hold 0 0
vdet det 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 {2*tck} 0 {2*tck+20p} {vdd})
vck ckl 0 pulse(0 {vdd} {tck/2} 20p 20p {tck/2-20p} {tck})

* ---- the logic through d_cosim
aadc [hold det en rst_n ckl] [hold_l det_l en_l rst_n_l ckl_l] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acosim [hold_l det_l en_l rst_n_l ckl_l]
+ [settled_l sel1_l sel0_l d_s_l d_d4_l d_d3_l d_d2_l d_d1_l d_d0_l
+ c_s_l c_d4_l c_d3_l c_d2_l c_d1_l c_d0_l b_s_l b_d4_l b_d3_l
+ b_d2_l b_d1_l b_d0_l a_s_l a_d4_l a_d3_l a_d2_l a_d1_l a_d0_l] integ
.model integ d_cosim simulation="ivlng" sim_args=["rtl_image.vvp"] delay=10p
adac [a_s_l a_d4_l a_d3_l a_d2_l a_d1_l a_d0_l] [a_s a_d4 a_d3 a_d2 a_d1 a_d0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
ra_s a_s 0 1meg
ra_d4 a_d4 0 1meg
ra_d3 a_d3 0 1meg
ra_d2 a_d2 0 1meg
ra_d1 a_d1 0 1meg
ra_d0 a_d0 0 1meg

* ---- control
.tran 10p 40n
.control
run
set numdgt=12
wrdata cosim_path.txt v(a_s) v(a_d4) v(a_d3) v(a_d2) v(a_d1) v(a_d0)
.endc
.end
