* KNIQ bench djit: deterministic jitter of the four phases from 10 mV pp of 200 MHz ripple on VDD
*
* Run by benches/djit.py (bench djit of signoff/kniq.toml, or make sim BENCH=djit), which puts the
* corner's header and the leaf blocks in front of this body, replaces the include of kniq_ana by
* its copy with the pump idle, sets the parameters below for each run and measures what wrdata
* writes. The deck itself only simulates and writes waveforms; the searches live in the script.
*
* What is simulated: the script's copy of the analog IP, kniq_ana_djit, made from kniq_ana with
* the blocks that the figure names (the line, the bias, the pump and loop capacitor, the buffers
* with the trim's duty and shift DACs at their middle codes on their inputs, and every other
* instance of kniq_ana except the PFDs, the divider, the four detector slices and their
* comparators, which the phases do not pass through),
* with the pump idle: its UP/UPB/DN/DNB inputs come from kit inverters tied idle (UP and DN low)
* inside the copy, in place of the PFD's outputs, and its VMID input (the preset level) comes from
* the copy's last pin VPRE in place of the bias's VMID. So VCTRL is held by the loop capacitor
* alone once PRESET falls, and whatever the ripple couples onto it counts.
* Sequence: the operating point is solved with the supplies at vdd, the input static and PRESET
* high, so the bias starts settled and the pump's buffer holds VCTRL near vpre (15 mV above it at
* vpre = 0.24 V at tt and at ss, in this bench's runs); the link clock starts at t_clk; PRESET
* falls at t_rel and the pump is idle from then on; the script measures from 3 ns after t_rel,
* over four ripple periods. The ripple, vrip
* pp at frip, is on the IP's VDD from t = 0 (vrip = 0 for the script's lock-voltage search runs,
* which hold PRESET to the end: t_rel > t_stop).
* The input is clean: pulses with 15 ps edges through 50 ohm on each side, from the bench's own
* clean supply. Each phase drives 8 fF.
* Time step: at most tmax = 1.25 ps (200 a 4 GHz cycle), trap integration. The solver is KLU in
* place of Sparse 1.3: the same figures (dj_pp_ps 1.8903 / 2.0445 / 1.4454 ps at tt / ss / ff
* against 1.8902 / 2.0446 / 1.4453 with Sparse, commit bd139a9) for about a sixth less CPU (design
* note "Benches model, djit and logic: their wall time, and what was cut").

* ---- includes (the leaf blocks come with the netlist that the runner puts in front; the script
* replaces kniq_ana by its copy with the pump idle)
.include ../cells/kniq_line.sp
.include ../cells/kniq_ana.sp

* ---- parameters (the script sets band, vpre, vrip, t_rel and t_stop for each run)
.param fin=4g tedge=15p rsrc=50
.param band=3 icp=6
.param vpre=0.36
.param vrip=10m frip=200meg
.param t_clk=100p t_rel=300p t_stop=25.55n
.param tstep=1p tmax=1.25p
.param cload=8f

* ---- sources
* The IP's supply: the corner's vdd with the ripple in series.
vdd_dc vdd_dc 0 {vdd}
vrip vdd_ip vdd_dc sin(0 {vrip/2} {frip} 0)
* The bench's own clean supply (input drivers, code drivers).
vdd_tb vdd_tb 0 {vdd}
* The link clock: differential, real edges, 50 ohm source impedance.
vckp ckp_s 0 pulse(0 {vdd} {t_clk} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vckn ckn_s 0 pulse({vdd} 0 {t_clk} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rckp ckp_s ckp {rsrc}
rckn ckn_s ckn {rsrc}
* The preset level of VCTRL, into the pump's VMID input (a gate) through 10 kohm.
vvpre vpre_s 0 {vpre}
rvpre vpre_s vpre 10k
* Codes, each through a kit inverter (the source gives the complement): band, pump current, enable
* high, PRESET high until t_rel; the trim codes at their middles (below).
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
vzero_b zero_b 0 {vdd}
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
* The trim codes, held at their middles: each DAC has its own two kit inverters, one giving 1 and
* one giving 0 to its bits (duty DAC k: DUk_8 = 1, DUk_7..0 = 0, code 256; shift DAC k: SHk_6 = 1,
* SHk_5..0 = 0, code 64), so that no code net joins two phases; SEL (read by the detector slices,
* which the copy leaves out) at 0 from one more.
vone_b one_b 0 0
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
xdzero 0 vdd_tb zero_b zero INVx1_ASAP7_75t_R

* ---- device under test
* Duty codes DU0..DU3, each D0 first (D8 the MSB), then shift codes SH0..SH3, each D0 first (D6 the MSB)
xdut ckp ckn ph0 ph90 ph180 ph270 ckl early early_n fbact det0 det1 det2 det3
+ b0 b1 b2 b3 icp0 icp1 icp2 icp3 preset en zero zero
+ du0_lo du0_lo du0_lo du0_lo du0_lo du0_lo du0_lo du0_lo du0_hi
+ du1_lo du1_lo du1_lo du1_lo du1_lo du1_lo du1_lo du1_lo du1_hi
+ du2_lo du2_lo du2_lo du2_lo du2_lo du2_lo du2_lo du2_lo du2_hi
+ du3_lo du3_lo du3_lo du3_lo du3_lo du3_lo du3_lo du3_lo du3_hi
+ sh0_lo sh0_lo sh0_lo sh0_lo sh0_lo sh0_lo sh0_hi
+ sh1_lo sh1_lo sh1_lo sh1_lo sh1_lo sh1_lo sh1_hi
+ sh2_lo sh2_lo sh2_lo sh2_lo sh2_lo sh2_lo sh2_hi
+ sh3_lo sh3_lo sh3_lo sh3_lo sh3_lo sh3_lo sh3_hi
+ vdd_ip 0 vpre kniq_ana_djit

* ---- loads: 8 fF on each phase (CKL, EARLY, FBACT and DET0..DET3 have no driver in the copy, and
* EARLY_N no load here)
cph0 ph0 0 {cload}
cph90 ph90 0 {cload}
cph180 ph180 0 {cload}
cph270 ph270 0 {cload}

* ---- measures: the script reads the taps, the phases, VCTRL and the IP's supply from wrdata
* rshunt: 1e12 ohm from every node to ground, without which the operating point fails at some vpre
* (the pump's MOS capacitors leave nodes that its Newton iteration finds singular); 0.25 pA at
* 0.25 V, which moves VCTRL by 0.05 uV over the run. Where it still fails (ff), the script
* repeats the run with 1e11 ohm (its table RSHUNT_OHM).
.option method=trap rshunt=1e12 klu
.tran {tstep} {t_stop} 0 {tmax}

* ---- control
.control
run
wrdata djit_wave.txt v(xdut.xline.t0p) v(xdut.xline.t4p) v(ph0) v(ph90) v(ph180) v(ph270) v(xdut.vctrl) v(vdd_ip) v(xdut.vmid)
.endc
.end
