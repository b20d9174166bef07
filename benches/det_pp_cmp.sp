KNIQ det_pp comparator bench: kniq_cmp's trip point as the per-phase detector drives it
* Four comparators (xdut, xc1 to xc3), each fed through its own copy of the detector's output
* network (kniq_qdet_pp: the integrating node's resistance, 41 kohm fitted at tt in the duty modes
* by bench det_pp, and its 30 fF; the 40 kohm / 40 fF ripple filter), all from one differential
* ramp about the common mode vcm: from -vspan to +vspan over nramp clock cycles (2 mV a cycle),
* then back down.
* Clocked at 500 MHz (a pulse with 20 ps edges through two kit inverters, as in bench det_pp);
* each Q drives a kit inverter as the logic's input would be. With mismatch (benches/det_pp.py
* --part cmp writes delvtrand on every device and a seed before the header), the four comparators
* draw four offsets a seed. The trip of a comparator is read from its decisions (Q late in each
* cycle) against the differential at its own inputs at the clock's rising edge (vdd/2 of ck):
* the mean of the up ramp's and the down ramp's trips.
* Figures (printed by benches/det_pp.py from det_pp_cmp.dat): each comparator's trip; xdut's latch
* nodes give its integration time (the noise estimate's bandwidth, det_pp_cmp_noise.sp).

.param fck=500meg tck0=1n vcm=0.30 vspan=30m nramp=30
.param tramp={nramp/fck} tr0={tck0+4/fck} tstop={tr0+2*tramp+4/fck}
.param r_node=41k c_node=30f r_flt=40k c_flt=40f
.param tmax=5p

* ---- supplies ----
Vdd vdd 0 {vdd}
Vdcmp vdcmp 0 {vdd}
* ---- the differential ramp: up over tramp, then down over tramp ----
Vcm cm 0 {vcm}
Vdp sp cm pwl(0 {-vspan/2} {tr0} {-vspan/2} {tr0+tramp} {vspan/2} {tr0+2*tramp} {-vspan/2})
Vdn sn cm pwl(0 {vspan/2} {tr0} {vspan/2} {tr0+tramp} {-vspan/2} {tr0+2*tramp} {vspan/2})
* ---- comparator clock: 500 MHz pulse with 20 ps edges through two kit inverters ----
Vgck gck 0 pulse(0 {vdd} {tck0} 20p 20p {0.5/fck-20p} {1/fck})
xcka 0 vdd gck mck INVx1_ASAP7_75t_R
xckb 0 vdd mck ck INVx3_ASAP7_75t_R
* ---- the detector's output network, one copy a comparator and input ----
Rn0p sp i0p {r_node*r_scale}
Cn0p i0p 0 {c_node*c_scale}
Rf0p i0p dp0 {r_flt*r_scale}
Cf0p dp0 0 {c_flt*c_scale}
Rn0n sn i0n {r_node*r_scale}
Cn0n i0n 0 {c_node*c_scale}
Rf0n i0n dn0 {r_flt*r_scale}
Cf0n dn0 0 {c_flt*c_scale}
Rn1p sp i1p {r_node*r_scale}
Cn1p i1p 0 {c_node*c_scale}
Rf1p i1p dp1 {r_flt*r_scale}
Cf1p dp1 0 {c_flt*c_scale}
Rn1n sn i1n {r_node*r_scale}
Cn1n i1n 0 {c_node*c_scale}
Rf1n i1n dn1 {r_flt*r_scale}
Cf1n dn1 0 {c_flt*c_scale}
Rn2p sp i2p {r_node*r_scale}
Cn2p i2p 0 {c_node*c_scale}
Rf2p i2p dp2 {r_flt*r_scale}
Cf2p dp2 0 {c_flt*c_scale}
Rn2n sn i2n {r_node*r_scale}
Cn2n i2n 0 {c_node*c_scale}
Rf2n i2n dn2 {r_flt*r_scale}
Cf2n dn2 0 {c_flt*c_scale}
Rn3p sp i3p {r_node*r_scale}
Cn3p i3p 0 {c_node*c_scale}
Rf3p i3p dp3 {r_flt*r_scale}
Cf3p dp3 0 {c_flt*c_scale}
Rn3n sn i3n {r_node*r_scale}
Cn3n i3n 0 {c_node*c_scale}
Rf3n i3n dn3 {r_flt*r_scale}
Cf3n dn3 0 {c_flt*c_scale}

* ---- the comparators ----
xdut dp0 dn0 ck q0 vdcmp 0 kniq_cmp
xc1 dp1 dn1 ck q1 vdcmp 0 kniq_cmp
xc2 dp2 dn2 ck q2 vdcmp 0 kniq_cmp
xc3 dp3 dn3 ck q3 vdcmp 0 kniq_cmp

* ---- loads: the logic's inputs, wire between blocks ----
xql0 0 vdd q0 ql0 INVx1_ASAP7_75t_R
xql1 0 vdd q1 ql1 INVx1_ASAP7_75t_R
xql2 0 vdd q2 ql2 INVx1_ASAP7_75t_R
xql3 0 vdd q3 ql3 INVx1_ASAP7_75t_R
Cw_i0p i0p 0 {c_wire*wire_k}
Cw_i0n i0n 0 {c_wire*wire_k}
Cw_i1p i1p 0 {c_wire*wire_k}
Cw_i1n i1n 0 {c_wire*wire_k}
Cw_i2p i2p 0 {c_wire*wire_k}
Cw_i2n i2n 0 {c_wire*wire_k}
Cw_i3p i3p 0 {c_wire*wire_k}
Cw_i3n i3n 0 {c_wire*wire_k}
Cw_dp0 dp0 0 {c_wire*wire_k}
Cw_dn0 dn0 0 {c_wire*wire_k}
Cw_dp1 dp1 0 {c_wire*wire_k}
Cw_dn1 dn1 0 {c_wire*wire_k}
Cw_dp2 dp2 0 {c_wire*wire_k}
Cw_dn2 dn2 0 {c_wire*wire_k}
Cw_dp3 dp3 0 {c_wire*wire_k}
Cw_dn3 dn3 0 {c_wire*wire_k}
Cw_q0 q0 0 {c_wire*wire_k}
Cw_q1 q1 0 {c_wire*wire_k}
Cw_q2 q2 0 {c_wire*wire_k}
Cw_q3 q3 0 {c_wire*wire_k}
Cw_ck ck 0 {c_wire*wire_k}

.option method=trap
.save v(ck) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(q0) v(q1) v(q2) v(q3)
+ v(xdut.lat_n) v(xdut.lat_p) i(vdcmp)
.tran 1p {tstop} 0 {tmax}

.meas tran i_cmp avg i(vdcmp) from={tr0} to={tr0+2*tramp}

.control
set noaskquit
run
wrdata det_pp_cmp.dat v(ck) v(dp0,dn0) v(dp1,dn1) v(dp2,dn2) v(dp3,dn3) v(q0) v(q1) v(q2) v(q3) v(xdut.lat_n) v(xdut.lat_p)
quit
.endc
.end
