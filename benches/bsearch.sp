* KNIQ bench bsearch, trial deck: the analog IP in the band search's trials (PRESET high, VCTRL at
* VMID), its band code stepping through up to four bands in time, at a 4 GHz input of duty `duty`
*
* Run by benches/bsearch.py (bench bsearch of signoff/kniq.toml), which puts the corner's header
* and the leaf blocks in front of this body, sets the parameters below, writes the band and pump
* codes in place of the line "* CODES" (one PWL source a bit, each through a kit inverter; the
* band's steps at the times of its schedule, the pump code the logic's table entry of each band at
* RATE 3), writes the input's two pulse sources as one PWL source a side with the same edges
* (input_pwl) and measures what wrdata writes. The deck itself only simulates.
* What is simulated: kniq_ana as it ships (the line, both PFDs and pumps, the loop capacitor, the
* bias, the divider, the buffers with their trim DACs at the middle codes, the detector slices and
* their comparators), EN and PRESET high from power-up through kit inverters: the pumps' preset
* holds VCTRL at VMID and the PFDs are cleared, as in the search; the EARLY flip-flops run. The
* supplies ramp up in t_ramp; the loop capacitor starts at vctrl0 (an initial condition near
* VMID) and the bias starts up before the first band's read (t_band0).
* The input is the link clock CKP/CKN, pulses with 20 ps edges (10 to 90 %: a 25 ps ramp) through
* 50 ohm a side, high for duty/fin (in the run, the same edges as a PWL source a side). Each phase
* drives 8 fF; CKL, EARLY, EARLY_N, FBACT and DET0..DET3 each drive a kit BUFx2 input.

* ---- includes (the leaf blocks come with the netlist that the script puts in front)
.include ../cells/kniq_line.sp
.include ../cells/kniq_ana.sp

* ---- parameters (the script sets duty, t_stop and tmax for each deck)
.param fin=4g duty=0.4 tramp10=25p rsrc=50
.param vctrl0=0.3
.param t_ramp=100p t_clk=0.5n t_stop=50n
.param tstep=1p tmax=2p
.param cload=8f

* ---- sources
* The IP's supply and the bench's own (drivers, loads).
vdd_ip vdd_ip 0 pwl(0 0 {t_ramp} {vdd})
vdd_tb vdd_tb 0 pwl(0 0 {t_ramp} {vdd})
* The link clock: differential, 25 ps ramps (20 ps 10 to 90 %), 50 ohm source impedance.
vckp ckp_s 0 pulse(0 {vdd} {t_clk} {tramp10} {tramp10} {duty/fin-tramp10} {1/fin})
vckn ckn_s 0 pulse({vdd} 0 {t_clk} {tramp10} {tramp10} {duty/fin-tramp10} {1/fin})
rckp ckp_s ckp {rsrc}
rckn ckn_s ckn {rsrc}
* EN and PRESET high from power-up, SEL at 0, each through a kit inverter (the source gives the
* complement); the trim codes at their middles, each DAC with its own two kit inverters, one
* giving 1 and one giving 0 to its bits (duty DAC k: DUk_8 = 1, DUk_7..0 = 0, code 256; shift DAC
* k: SHk_6 = 1, SHk_5..0 = 0, code 64), so that no code net joins two phases.
ven_b en_b 0 0
vpre_b pre_b 0 0
vone_b one_b 0 0
vzero_b zero_b 0 {vdd}
xden 0 vdd_tb en_b en INVx1_ASAP7_75t_R
xdpre 0 vdd_tb pre_b preset INVx1_ASAP7_75t_R
xdsel0 0 vdd_tb zero_b sel0 INVx1_ASAP7_75t_R
xdsel1 0 vdd_tb zero_b sel1 INVx1_ASAP7_75t_R
xdu0_hi 0 vdd_tb one_b du0_hi INVx1_ASAP7_75t_R
xdu0_lo 0 vdd_tb zero_b du0_lo INVx1_ASAP7_75t_R
xsh0_hi 0 vdd_tb one_b sh0_hi INVx1_ASAP7_75t_R
xsh0_lo 0 vdd_tb zero_b sh0_lo INVx1_ASAP7_75t_R
xdu1_hi 0 vdd_tb one_b du1_hi INVx1_ASAP7_75t_R
xdu1_lo 0 vdd_tb zero_b du1_lo INVx1_ASAP7_75t_R
xsh1_hi 0 vdd_tb one_b sh1_hi INVx1_ASAP7_75t_R
xsh1_lo 0 vdd_tb zero_b sh1_lo INVx1_ASAP7_75t_R
xdu2_hi 0 vdd_tb one_b du2_hi INVx1_ASAP7_75t_R
xdu2_lo 0 vdd_tb zero_b du2_lo INVx1_ASAP7_75t_R
xsh2_hi 0 vdd_tb one_b sh2_hi INVx1_ASAP7_75t_R
xsh2_lo 0 vdd_tb zero_b sh2_lo INVx1_ASAP7_75t_R
xdu3_hi 0 vdd_tb one_b du3_hi INVx1_ASAP7_75t_R
xdu3_lo 0 vdd_tb zero_b du3_lo INVx1_ASAP7_75t_R
xsh3_hi 0 vdd_tb one_b sh3_hi INVx1_ASAP7_75t_R
xsh3_lo 0 vdd_tb zero_b sh3_lo INVx1_ASAP7_75t_R
* The band code B0..B3 and the pump code ICP0..ICP3: benches/bsearch.py writes them in place of
* the next line (trial_codes).
* CODES

* ---- device under test
* Duty codes DU0..DU3, each D0 first (D8 the MSB), then shift codes SH0..SH3, each D0 first (D6 the MSB)
xdut ckp ckn ph0 ph90 ph180 ph270 ckl early early_n fbact det0 det1 det2 det3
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

* ---- loads: 8 fF on each phase; CKL, EARLY, EARLY_N, FBACT and DET0..DET3 each into a kit BUFx2
cph0 ph0 0 {cload}
cph90 ph90 0 {cload}
cph180 ph180 0 {cload}
cph270 ph270 0 {cload}
xlckl 0 vdd_tb ckl ckl_load BUFx2_ASAP7_75t_R
xlearly 0 vdd_tb early early_load BUFx2_ASAP7_75t_R
xlearly_n 0 vdd_tb early_n early_n_load BUFx2_ASAP7_75t_R
xlfbact 0 vdd_tb fbact fbact_load BUFx2_ASAP7_75t_R
xldet0 0 vdd_tb det0 det0_load BUFx2_ASAP7_75t_R
xldet1 0 vdd_tb det1 det1_load BUFx2_ASAP7_75t_R
xldet2 0 vdd_tb det2 det2_load BUFx2_ASAP7_75t_R
xldet3 0 vdd_tb det3 det3_load BUFx2_ASAP7_75t_R

* ---- measures: the script reads the loop-side taps, T2P, PH90, PH270, CKL, both EARLYs, FBACT,
* VCTRL, VMID and the band code from wrdata
* KLU in place of Sparse 1.3, as in bench loop's deck (no .noise here).
.option method=trap klu
.ic v(xdut.vctrl)={vctrl0}
.tran {tstep} {t_stop} 0 {tmax} uic

* ---- control
.control
run
rusage all
set numdgt=12
let band_v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)
wrdata bsearch_wave.txt v(xdut.ref) v(xdut.fb) v(xdut.ref_n) v(xdut.fb_n) v(xdut.xline.t2p) v(ph90) v(ph270)
+ v(ckl) v(early) v(early_n) v(fbact) v(xdut.vctrl) v(xdut.vmid) band_v
.endc
.end
