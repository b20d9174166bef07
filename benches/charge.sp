* KNIQ bench charge: the closed loop's own charge curve, the whole analog IP at 4 GHz with VCTRL held
*
* Run by benches/charge.py (make sim BENCH=charge, or tclsh scripts/deck.tcl charge CORNER 1 ...),
* which puts the corner's header and the leaf blocks in front of this body, replaces the include of
* kniq_ana by its copy kniq_ana_charge (kniq_ana with its net vctrl brought out as a last port
* VCTRL, nothing else changed, or one stated suspect changed for a variant run), sets the point's
* held level vhold, band and pump code in the .param lines, runs one deck a point and measures what
* wrdata writes.
* What is simulated: the whole IP as bench loop instantiates it (both PFDs and both pumps acting
* into VCTRL, the loop capacitor, the bias, the line and its taps, the divider, the buffers with
* their duty and shift DACs, the four detector slices and their comparators), with VCTRL held by
* the bench's voltage source vhold
* (a bench instrument on the copy's port, never inside a cell). The current of vhold, averaged
* over whole input cycles at a fixed VCTRL, is the pumps' net current into VCTRL (the loop
* capacitor's and the bias's gate currents average to zero at a fixed voltage); the held level
* sets the line's delay, and so the phase error at both PFDs. The trim codes are held as bench
* loop holds them (every duty code 256 and shift code 64, their middles; SEL 1): they move only the
* phase-side taps (bi0..bi270), which no PFD input sees (kniq_ana's header).
* Sequence: as bench loop's start (no operating point: the whole IP's fails, as in bench loop),
* the supplies and the held level ramp up in t_ramp with EN high and PRESET high (the PFDs cleared
* while the taps are still low); the link clock from t_clk; PRESET falls at t_rel, as the first
* input edge comes, and both PFDs act from then on. PRESET is not held longer: while it is high the
* pumps' buffer ties its output to VCTRL and pulls on the held source (30 uA at tt), and at its fall
* the replica node rep starts from the buffer's level; with PRESET held to 6 ns and four cycles
* after it the curve was taken on nodes still settling (design note "Closed loop: the loop's own
* charge curve at a held VCTRL"). The script measures over eight input cycles from the first REF
* rising edge 8.5 ns after t_rel (the bias lines and the pumps' matching loops settle with time
* constants of some 1.5 to 2 ns), and prints how much the error and the current still move
* across the window.
* The input is the link clock CKP/CKN, pulses with 15 ps edges through 50 ohm, duty `duty`.

* ---- includes (the leaf blocks come with the netlist that the runner puts in front; the script
* replaces kniq_ana by its copy with VCTRL as a port)
.include ../cells/kniq_line.sp
.include ../cells/kniq_ana.sp

* ---- parameters (the script sets band, icp, vhold and t_stop for each point)
.param fin=4g duty=0.5 tedge=15p rsrc=50
.param band=2 icp=3
.param vhold=0.25
.param t_ramp=100p t_clk=1n t_rel=1n t_stop=12n
* tmax: as bench loop (62 steps a 4 GHz cycle); the script runs again at 3 ps, then 2 ps, where
* the solver stops on a time step too small
.param tstep=1p tmax=4p
.param cload=8f

* ---- sources
* The IP's supply and the bench's own (drivers, loads).
vdd_ip vdd_ip 0 pwl(0 0 {t_ramp} {vdd})
vdd_tb vdd_tb 0 pwl(0 0 {t_ramp} {vdd})
* The held control voltage: the bench's instrument on the copy's VCTRL port. i(vhold) > 0 is net
* current from the IP into VCTRL (up wins: the loop would raise VCTRL).
vhold vctrl_h 0 pwl(0 0 {t_ramp} {vhold})
* The link clock: differential, real edges, 50 ohm source impedance.
vckp ckp_s 0 pulse(0 {vdd} {t_clk} {tedge} {tedge} {duty/fin-tedge} {1/fin})
vckn ckn_s 0 pulse({vdd} 0 {t_clk} {tedge} {tedge} {duty/fin-tedge} {1/fin})
rckp ckp_s ckp {rsrc}
rckn ckn_s ckn {rsrc}
* Codes, each through a kit inverter (the source gives the complement): band, pump code, EN high,
* PRESET high until t_rel; the trim codes at their middles and SEL 1 as in bench loop (below).
vb0 b0_b 0 {vdd*(1-(floor(band/1)-2*floor(band/2)))}
vb1 b1_b 0 {vdd*(1-(floor(band/2)-2*floor(band/4)))}
vb2 b2_b 0 {vdd*(1-(floor(band/4)-2*floor(band/8)))}
vb3 b3_b 0 {vdd*(1-(floor(band/8)-2*floor(band/16)))}
vi0 i0_b 0 {vdd*(1-(floor(icp/1)-2*floor(icp/2)))}
vi1 i1_b 0 {vdd*(1-(floor(icp/2)-2*floor(icp/4)))}
vi2 i2_b 0 {vdd*(1-(floor(icp/4)-2*floor(icp/8)))}
vi3 i3_b 0 {vdd*(1-(floor(icp/8)-2*floor(icp/16)))}
ven_b en_b 0 0
vpre_b pre_b 0 pwl(0 0 {t_rel} 0 {t_rel+20p} {vdd})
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
+ vdd_ip 0 vctrl_h kniq_ana_charge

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

* ---- measures: the script reads the four loop-side taps, the held source's current and the slow
* nodes (the bias lines and both pumps' dummy, replica and source-gate nodes) from wrdata.
* KLU as bench loop; trap integration; no operating point (uic), as bench loop.
.option method=trap klu
.tran {tstep} {t_stop} 0 {tmax} uic

* ---- control
.control
run
set numdgt=15
wrdata charge_wave.txt v(xdut.ref) v(xdut.fb) v(xdut.ref_n) v(xdut.fb_n) i(vhold)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.vbncp) v(xdut.vbpcp) v(xdut.vmid)
+ v(xdut.xcp.dum) v(xdut.xcp.rep) v(xdut.xcp.vpg) v(xdut.xcpn.dum) v(xdut.xcpn.rep) v(xdut.xcpn.vpg)
+ v(xdut.up) v(xdut.dn) v(xdut.upn) v(xdut.dnn) v(early)
.endc
.end
