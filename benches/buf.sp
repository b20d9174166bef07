kniq_buf bench draft
.include ../cells/kniq_buf.sp
.param fin=4g tper={1/fin} tedge=20p c_load=8f c_det=1f c_tap=0.6f
.param tstep=0.5p tstop={12*tper}
.param t0={8*tper}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vsrc src 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
xdrv 0 vdd src tapn INVxp33_ASAP7_75t_R
Ctap tapn 0 {c_tap}
Ctapw tapn 0 {c_wire*wire_k}
Vcin tapn in 0
xdut in out vddb 0 kniq_buf
Cl out 0 {c_load}
Cd out 0 {c_det}
.meas tran s_trin trig v(in) val={0.2*vdd} rise=6 targ v(in) val={0.8*vdd} rise=6
.meas tran s_tfin trig v(in) val={0.8*vdd} fall=6 targ v(in) val={0.2*vdd} fall=6
.meas tran s_tr trig v(out) val={0.2*vdd} rise=6 targ v(out) val={0.8*vdd} rise=6
.meas tran s_tf trig v(out) val={0.8*vdd} fall=6 targ v(out) val={0.2*vdd} fall=6
.meas tran s_tpr trig v(in) val={vdd/2} rise=6 targ v(out) val={vdd/2} rise=6
.meas tran s_tpf trig v(in) val={vdd/2} fall=6 targ v(out) val={vdd/2} fall=6
.meas tran s_r6 when v(out)={vdd/2} rise=6
.meas tran s_f6 when v(out)={vdd/2} fall=7
.meas tran s_r7 when v(out)={vdd/2} rise=7
.meas tran s_ir6 when v(in)={vdd/2} rise=6
.meas tran s_if6 when v(in)={vdd/2} fall=7
.meas tran s_ir7 when v(in)={vdd/2} rise=7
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
.option method=trap
.tran {tstep} {tstop}
.control
run
quit
.endc
.end
