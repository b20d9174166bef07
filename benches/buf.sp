* KNIQ bench buf: the output buffer kniq_buf at 4 GHz into 8 fF (transistors)
*
* A 4 GHz pulse with 20 ps edges drives a kit inverter INVxp33 (the real source impedance and a
* cell-like edge), whose output is the buffer's input `in`. The loads are ideal capacitors: on the
* input c_tap (0.6 fF, the tap's wire and what sits beside the buffer) and {c_wire*wire_k}; on the
* output c_load, the phase load of the specification (8 fF), and c_det (1 fF, standing for the
* detector's input on the phase). The trim's DACs on the buffer input and the detector slices on
* its output are not instantiated here: bench act has the DACs on a buffer input, benches quad and
* duty the whole phase path. A zero-volt source Vcin in series gives the buffer's input current.
* The buffer has its own supply (Vddb) for its power.
* A second copy, xdut_slow, runs beside it from the same pulse through a second INVxp33 loaded by
* c_tap_slow, so that its input has edges like a delay cell's tap in the line (40 ps or more,
* 20 to 80 %); its figures carry `_slow`.
* Edges are taken at 20 % and 80 % of vdd, delays and duty at vdd/2, from the sixth cycle on
* (cycles 1 to 5 let the drivers settle). The time step is 0.5 ps (500 a cycle).
*
* Figures:
*   tr_ps, tf_ps     output rise and fall time, 20 to 80 %, at 8 fF
*   tpd_ps           input to output delay at vdd/2, mean of the rising and falling edges
*   duty_pct         output high time over the period; duty_in_pct the same of the input
*   cin_ff           input capacitance: the charge into IN over one rising edge of IN, over vdd
*   power_uw         mean power from the buffer's supply over four cycles
*   tr_in_ps, tf_in_ps   the input edges (20 to 80 %)
*   tpd_slow_ps, duty_slow_pct, duty_in_slow_pct, tr_in_slow_ps, power_slow_uw   the same for the
*                    copy with tap-like input edges

* ---- includes (the kit cells come with the netlist that signoff puts in front)
.include ../cells/kniq_buf.sp

* ---- parameters
.param fin=4g tper={1/fin} tedge=20p c_load=8f c_det=1f c_tap=0.6f c_tap_slow=1.7f
.param tstep=0.5p tmax=0.5p tstop={12*tper}
.param t0={8*tper}

* ---- sources
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddbs vddbs 0 {vdd}
Vsrc src 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
xdrv 0 vdd src tapn INVxp33_ASAP7_75t_R
Ctap tapn 0 {c_tap}
Ctapw tapn 0 {c_wire*wire_k}
Vcin tapn in 0
xdrvs 0 vdd src in_s INVxp33_ASAP7_75t_R
Ctaps in_s 0 {c_tap_slow}
Ctapsw in_s 0 {c_wire*wire_k}

* ---- device under test (and the copy with tap-like input edges) with their loads
xdut in out vddb 0 kniq_buf
Cl out 0 {c_load}
Cd out 0 {c_det}
xdut_slow in_s out_s vddbs 0 kniq_buf
Cls out_s 0 {c_load}
Cds out_s 0 {c_det}

* ---- measures
.meas tran s_trin trig v(in) val={0.2*vdd} rise=6 targ v(in) val={0.8*vdd} rise=6
.meas tran s_tfin trig v(in) val={0.8*vdd} fall=6 targ v(in) val={0.2*vdd} fall=6
.meas tran s_tr trig v(out) val={0.2*vdd} rise=6 targ v(out) val={0.8*vdd} rise=6
.meas tran s_tf trig v(out) val={0.8*vdd} fall=6 targ v(out) val={0.2*vdd} fall=6
.meas tran s_tpr trig v(in) val={vdd/2} rise=6 targ v(out) val={vdd/2} rise=6
.meas tran s_tpf trig v(in) val={vdd/2} fall=6 targ v(out) val={vdd/2} fall=6
* IN and OUT start high (the driver's input starts low): fall 7 follows rise 6
.meas tran s_r6 when v(out)={vdd/2} rise=6
.meas tran s_f6 when v(out)={vdd/2} fall=7
.meas tran s_r7 when v(out)={vdd/2} rise=7
.meas tran s_ir6 when v(in)={vdd/2} rise=6
.meas tran s_if6 when v(in)={vdd/2} fall=7
.meas tran s_ir7 when v(in)={vdd/2} rise=7
* IN rises at about 8.75 periods and falls at about 9.25: the window holds one rising edge only
.meas tran s_qin integ i(vcin) from={t0+0.55*tper} to={t0+1.2*tper}
.meas tran s_eavg avg i(vddb) from={t0} to={t0+4*tper}
.meas tran tr_in_ps param='s_trin*1e12'
.meas tran tf_in_ps param='s_tfin*1e12'
.meas tran tr_ps param='s_tr*1e12'
.meas tran tf_ps param='s_tf*1e12'
.meas tran tpd_ps param='(s_tpr+s_tpf)*0.5e12'
.meas tran duty_pct param='100*(s_f6-s_r6)/(s_r7-s_r6)'
.meas tran duty_in_pct param='100*(s_if6-s_ir6)/(s_ir7-s_ir6)'
.meas tran cin_ff param='s_qin/vdd*1e15'
.meas tran power_uw param='-s_eavg*vdd*1e6'
* the copy with tap-like input edges
.meas tran s_trins trig v(in_s) val={0.2*vdd} rise=6 targ v(in_s) val={0.8*vdd} rise=6
.meas tran s_tprs trig v(in_s) val={vdd/2} rise=6 targ v(out_s) val={vdd/2} rise=6
.meas tran s_tpfs trig v(in_s) val={vdd/2} fall=6 targ v(out_s) val={vdd/2} fall=6
.meas tran s_r6s when v(out_s)={vdd/2} rise=6
.meas tran s_f6s when v(out_s)={vdd/2} fall=7
.meas tran s_r7s when v(out_s)={vdd/2} rise=7
.meas tran s_ir6s when v(in_s)={vdd/2} rise=6
.meas tran s_if6s when v(in_s)={vdd/2} fall=7
.meas tran s_ir7s when v(in_s)={vdd/2} rise=7
.meas tran s_eavgs avg i(vddbs) from={t0} to={t0+4*tper}
.meas tran tr_in_slow_ps param='s_trins*1e12'
.meas tran tpd_slow_ps param='(s_tprs+s_tpfs)*0.5e12'
.meas tran duty_slow_pct param='100*(s_f6s-s_r6s)/(s_r7s-s_r6s)'
.meas tran duty_in_slow_pct param='100*(s_if6s-s_ir6s)/(s_ir7s-s_ir6s)'
.meas tran power_slow_uw param='-s_eavgs*vdd*1e6'

* ---- control
.option method=trap
.tran {tstep} {tstop} 0 {tmax}
.control
run
quit
.endc
.end
