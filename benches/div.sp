kniq_div8 bench draft
.include ../cells/kniq_div8.sp
.param fsel=0 state=0
.param f_a=2g f_b=4g f_lo=1.5g f_hi=5g
.param fin={fsel==0 ? f_a : fsel==1 ? f_b : fsel==2 ? f_lo : f_hi}
.param tper={1/fin} tedge=20p c_load=3f
.param ncyc=64
.param tstop={ncyc*tper}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
xd1 0 vdd src refb INVx1_ASAP7_75t_R
xd2 0 vdd refb ref INVx1_ASAP7_75t_R
Cref ref 0 {c_wire*wire_k}
Crefb refb 0 {c_wire*wire_k}
xdut ref cko vddd 0 kniq_div8
Cl cko 0 {c_load}
.ic v(xdut.st1_q)={vdd*floor(state/4)} v(xdut.st2_q)={vdd*(floor(state/2)-2*floor(state/4))} v(xdut.st3_q)={vdd*(state-2*floor(state/2))}
.option method=trap
.tran 1p {tstop} 0 1p
.control
let nok = 0
let st = 0
* ratio, frequency, duty and current at each input frequency, from state 0
let f = 0
while f < 4
  alterparam fsel = $&f
  alterparam state = 0
  alterparam ncyc = 64
  reset
  run
  let vh = v(vdd)[0]/2
  let s_ti1 = -1
  let s_ti2 = -1
  let s_to1 = -1
  let s_to2 = -1
  let s_tf1 = -1
  let s_iavg = 1
  meas tran s_ti1 when v(ref)=$&vh rise=10
  meas tran s_ti2 when v(ref)=$&vh rise=50
  meas tran s_to1 when v(cko)=$&vh rise=3
  meas tran s_to2 when v(cko)=$&vh rise=6
  meas tran s_tf1 when v(cko)=$&vh fall=3
  if s_to1 > 0 and s_to2 > s_to1 and s_ti1 > 0 and s_ti2 > s_ti1 and s_tf1 > s_to1
    meas tran s_iavg avg i(vddd) from=$&s_to1 to=$&s_to2
    let tin = (s_ti2-s_ti1)/40
    let tout = (s_to2-s_to1)/3
    let ratio = tout/tin
    let fout = 1e-6/tout
    let duty = 100*(s_tf1-s_to1)/tout
    let idd = -1e6*s_iavg
  else
    let ratio = 0
    let fout = 0
    let duty = 0
    let idd = 0
  end
  if f = 0
    echo "ratio_2g = $&ratio"
    echo "fout_2g_mhz = $&fout"
    echo "duty_2g_pct = $&duty"
    echo "idd_2g_ua = $&idd"
  end
  if f = 1
    echo "ratio_4g = $&ratio"
    echo "fout_4g_mhz = $&fout"
    echo "duty_4g_pct = $&duty"
    echo "idd_4g_ua = $&idd"
  end
  if f = 2
    echo "ratio_1p5g = $&ratio"
    echo "fout_1p5g_mhz = $&fout"
    echo "duty_1p5g_pct = $&duty"
    echo "idd_1p5g_ua = $&idd"
  end
  if f = 3
    echo "ratio_5g = $&ratio"
    echo "fout_5g_mhz = $&fout"
    echo "duty_5g_pct = $&duty"
    echo "idd_5g_ua = $&idd"
  end
  let f = f + 1
end
* start-up: each of the 8 states of the three stage outputs, at the highest input frequency.
* A forced state that is not self-consistent while a stage's clock is high resolves within
* the first few ps and may make one short first output period; the check is that the two
* output periods after the second rising edge of CKO (at most 24 input cycles from start)
* are both 8 input periods.
while st < 8
  alterparam fsel = 3
  alterparam state = $&st
  alterparam ncyc = 40
  reset
  run
  let vh = v(vdd)[0]/2
  let s_ti1 = -1
  let s_ti2 = -1
  let s_to2 = -1
  let s_to3 = -1
  let s_to4 = -1
  meas tran s_ti1 when v(ref)=$&vh rise=2
  meas tran s_ti2 when v(ref)=$&vh rise=22
  meas tran s_to2 when v(cko)=$&vh rise=2
  meas tran s_to3 when v(cko)=$&vh rise=3
  meas tran s_to4 when v(cko)=$&vh rise=4
  if s_to2 > 0 and s_to3 > s_to2 and s_to4 > s_to3 and s_ti1 > 0 and s_ti2 > s_ti1
    let tin = (s_ti2-s_ti1)/20
    let r1 = (s_to3-s_to2)/tin
    let r2 = (s_to4-s_to3)/tin
    if abs(r1-8) < 0.1 and abs(r2-8) < 0.1
      let nok = nok + 1
    end
  end
  let st = st + 1
end
echo "start_ok_states = $&nok"
.endc
.end
