KNIQ det_pp bench: four slices of the per-phase detector kniq_qdet_pp and their comparators at 4 GHz
* Four phases at 4 GHz (pulse sources with 15 ps edges, each through two kit inverters, each phase
* loaded by 8 fF as the output buffers are), each phase with its own shift of both edges (dr<k>)
* and its own change of high time (dh<k>, the falling edge moves). Slice k of the detector takes
* PA = PH(k) and PB = PH(k+1); xdut is slice 0 (PH0, PH90), xs1 to xs3 the other three, so that
* every phase carries the load it has in the design (two slices' gates, two kit inverters). Each
* slice drives its own kniq_cmp (clocked at 500 MHz through kit inverters), which drives a kit
* inverter as the logic's input would be. The tails take their bias from kniq_bias.
* SEL steps from (sel0a, sel1a) to (sel0b, sel1b) at tsw (set tsw past tstop for a fixed mode).
* One point a run (benches/det_pp.py writes the points and reads the results):
*   y<k>      mean of OUTP-OUTN of slice k from tavg0 to tstop (V)
*   qmin<k>, qmax<k>  the range of slice k's comparator output over the same window
*   i_det, i_cmp      the four slices' and the four comparators' mean supply currents
*   (the output common mode is read from det_pp.dat)
* and det_pp.dat (wrdata): the four phases and xdut's two outputs, for the edges (edge times at
* vdd/2) and the settling after a SEL step.
.include ../cells/kniq_qdet_pp.sp
.include ../cells/kniq_cmp.sp
.include ../cells/kniq_bias.sp

.param fin=4g per={1/fin} tedge=15p tph0=100p
.param dr0=0 dr1=0 dr2=0 dr3=0
.param dh0=0 dh1=0 dh2=0 dh3=0
.param sel0a=0 sel1a=0 sel0b=0 sel1b=0 tsw=1
.param fck=500meg tck0=150p
.param vctrl_dc=0.35 c_phase=8f
.param tstep=1p tstop=11n tavg0=8.5n

* ---- supplies: the detectors and the comparators on their own sources, for their currents ----
Vdd vdd 0 {vdd}
Vddet vddet 0 {vdd}
Vdcmp vdcmp 0 {vdd}
* ---- phases: pulses with 15 ps edges through two kit inverters (both inverting) ----
Vg0 g0 0 pulse(0 {vdd} {tph0+dr0} {tedge} {tedge} {per/2-tedge+dh0} {per})
Vg90 g90 0 pulse(0 {vdd} {tph0+per/4+dr1} {tedge} {tedge} {per/2-tedge+dh1} {per})
Vg180 g180 0 pulse(0 {vdd} {tph0+per/2+dr2} {tedge} {tedge} {per/2-tedge+dh2} {per})
Vg270 g270 0 pulse(0 {vdd} {tph0+3*per/4+dr3} {tedge} {tedge} {per/2-tedge+dh3} {per})
xd0a 0 vdd g0 m0 INVx1_ASAP7_75t_R
xd0b 0 vdd m0 ph0 INVx3_ASAP7_75t_R
xd90a 0 vdd g90 m90 INVx1_ASAP7_75t_R
xd90b 0 vdd m90 ph90 INVx3_ASAP7_75t_R
xd180a 0 vdd g180 m180 INVx1_ASAP7_75t_R
xd180b 0 vdd m180 ph180 INVx3_ASAP7_75t_R
xd270a 0 vdd g270 m270 INVx1_ASAP7_75t_R
xd270b 0 vdd m270 ph270 INVx3_ASAP7_75t_R
* ---- select: levels through two kit inverters; SEL may step at tsw ----
Vsel0 gs0 0 pwl(0 {sel0a*vdd} {tsw} {sel0a*vdd} {tsw+20p} {sel0b*vdd})
Vsel1 gs1 0 pwl(0 {sel1a*vdd} {tsw} {sel1a*vdd} {tsw+20p} {sel1b*vdd})
xs0a 0 vdd gs0 ms0 INVx1_ASAP7_75t_R
xs0b 0 vdd ms0 sel0 INVx2_ASAP7_75t_R
xs1a 0 vdd gs1 ms1 INVx1_ASAP7_75t_R
xs1b 0 vdd ms1 sel1 INVx2_ASAP7_75t_R
* ---- comparator clock: 500 MHz pulse with 20 ps edges through two kit inverters ----
Vgck gck 0 pulse(0 {vdd} {tck0} 20p 20p {0.5/fck-20p} {1/fck})
xcka 0 vdd gck mck INVx1_ASAP7_75t_R
xckb 0 vdd mck ck INVx3_ASAP7_75t_R
* ---- bias: kniq_bias enabled through kit inverters; VCTRL held (it sets only VBN/VBP) ----
Vgen gen 0 {vdd}
xena 0 vdd gen men INVx1_ASAP7_75t_R
xenb 0 vdd men en INVx1_ASAP7_75t_R
Vctrl vctrl 0 {vctrl_dc}
xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias

* ---- the detector: slice 0 (the DUT) and slices 1 to 3 ----
xdut ph0 ph90 sel0 sel1 dp0 dn0 vbncp vddet 0 kniq_qdet_pp
xs1 ph90 ph180 sel0 sel1 dp1 dn1 vbncp vddet 0 kniq_qdet_pp
xs2 ph180 ph270 sel0 sel1 dp2 dn2 vbncp vddet 0 kniq_qdet_pp
xs3 ph270 ph0 sel0 sel1 dp3 dn3 vbncp vddet 0 kniq_qdet_pp

* ---- loads: 8 fF a phase, the comparators, the logic's inputs, wire between blocks ----
Cph0 ph0 0 {c_phase}
Cph90 ph90 0 {c_phase}
Cph180 ph180 0 {c_phase}
Cph270 ph270 0 {c_phase}
xcmp0 dp0 dn0 ck q0 vdcmp 0 kniq_cmp
xcmp1 dp1 dn1 ck q1 vdcmp 0 kniq_cmp
xcmp2 dp2 dn2 ck q2 vdcmp 0 kniq_cmp
xcmp3 dp3 dn3 ck q3 vdcmp 0 kniq_cmp
xql0 0 vdd q0 ql0 INVx1_ASAP7_75t_R
xql1 0 vdd q1 ql1 INVx1_ASAP7_75t_R
xql2 0 vdd q2 ql2 INVx1_ASAP7_75t_R
xql3 0 vdd q3 ql3 INVx1_ASAP7_75t_R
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
Cw_vbncp vbncp 0 {c_wire*wire_k}
Cw_sel0 sel0 0 {c_wire*wire_k}
Cw_sel1 sel1 0 {c_wire*wire_k}
Cw_ck ck 0 {c_wire*wire_k}

* ---- start each run balanced: the integrating nodes at the common mode ----
.ic v(xdut.int_p)=0.27 v(xdut.int_n)=0.27 v(dp0)=0.27 v(dn0)=0.27
.ic v(xs1.int_p)=0.27 v(xs1.int_n)=0.27 v(dp1)=0.27 v(dn1)=0.27
.ic v(xs2.int_p)=0.27 v(xs2.int_n)=0.27 v(dp2)=0.27 v(dn2)=0.27
.ic v(xs3.int_p)=0.27 v(xs3.int_n)=0.27 v(dp3)=0.27 v(dn3)=0.27
.option method=trap
.tran {tstep} {tstop}

.meas tran y0 avg v(dp0,dn0) from={tavg0} to={tstop}
.meas tran y1 avg v(dp1,dn1) from={tavg0} to={tstop}
.meas tran y2 avg v(dp2,dn2) from={tavg0} to={tstop}
.meas tran y3 avg v(dp3,dn3) from={tavg0} to={tstop}
.meas tran qmin0 min v(q0) from={tavg0} to={tstop}
.meas tran qmax0 max v(q0) from={tavg0} to={tstop}
.meas tran qmin1 min v(q1) from={tavg0} to={tstop}
.meas tran qmax1 max v(q1) from={tavg0} to={tstop}
.meas tran qmin2 min v(q2) from={tavg0} to={tstop}
.meas tran qmax2 max v(q2) from={tavg0} to={tstop}
.meas tran qmin3 min v(q3) from={tavg0} to={tstop}
.meas tran qmax3 max v(q3) from={tavg0} to={tstop}
.meas tran i_det avg i(vddet) from={tavg0} to={tstop}
.meas tran i_cmp avg i(vdcmp) from={tavg0} to={tstop}

.control
set noaskquit
run
wrdata det_pp.dat v(ph0) v(ph90) v(ph180) v(ph270) v(dp0) v(dn0)
quit
.endc
.end
