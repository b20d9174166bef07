* KNIQ bench div: the TSPC divide-by-8 kniq_div8 (transistors)
*
* The divider's input CK is the tap T0P in the IP (a delay cell's output); here a pulse with 20 ps
* edges through two kit inverters INVx1 gives it a real source impedance and a cell-like edge.
* CKO is the logic clock CKL and is loaded as in the IP by its next stages: a kit INVx2 (the
* logic's clock input) and a kniq_cmp (the comparator, whose clock input is its own kit INVx2),
* with the comparator's inputs 10 mV apart at a 0.27 V common mode so that it decides cleanly.
* The divider alone is on the supply Vddd (its current); drivers and loads are on Vdd.
*
* The control section runs, in order:
*   1. At 2, 4, 1.5 and 5 GHz input, from state 0 (every stage output low), 64 input cycles: the
*      input period from its rising edges 10 to 50, CKO's period from its rising edges 3 to 6,
*      CKO's high time from rise 3 to fall 3, and the divider's mean supply current from CKO's
*      rise 3 to rise 6.
*   2. Start-up: at 5 GHz, each of the 8 states of the three stage outputs forced by .ic at the
*      operating point (input low), 40 input cycles. A forced state that is not self-consistent
*      while a stage's clock is high resolves within the first few ps and may make one short first
*      output period; a state counts when the forced outputs were seen at t = 0 and the two output
*      periods after the second rising edge of CKO (at most 24 input cycles from start) are both
*      8 input periods.
* Every measure is preset to -1 (a failed measure keeps its old value) and used only when its
* value is ordered as expected. The time step is 1 ps (200 a cycle at 5 GHz).
*
* Figures (F = 1p5g, 2g, 4g, 5g):
*   ratio_F          CKO's period over the input's (8)
*   fout_F_mhz       CKO's frequency
*   duty_F_pct       CKO's high time over its period
*   idd_F_ua         the divider's mean supply current (its output buffer's load included)
*   tr_cko_ps, tf_cko_ps   CKO's rise and fall time (20 to 80 %) into its loads, at 4 GHz input
*   start_ok_states  how many of the 8 start states divide by 8 from the second output cycle on
*   (the s_* lines are the raw measures of each run)

* ---- includes (the kit cells come with the netlist that signoff puts in front)
.include ../cells/kniq_div8.sp
.include ../cells/kniq_cmp.sp

* ---- parameters
.param fsel=0 state=0
.param f_a=2g f_b=4g f_lo=1.5g f_hi=5g
.param fin={fsel==0 ? f_a : fsel==1 ? f_b : fsel==2 ? f_lo : f_hi}
.param tper={1/fin} tedge=20p vcm=0.27 vdif=10m
.param ncyc=64
.param tstop={ncyc*tper}

* ---- sources
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
xd1 0 vdd src refb INVx1_ASAP7_75t_R
xd2 0 vdd refb ref INVx1_ASAP7_75t_R
Cref ref 0 {c_wire*wire_k}
Crefb refb 0 {c_wire*wire_k}
Vcmp cmp_n 0 {vcm}
Vcmpd cmp_p cmp_n {vdif}

* ---- device under test and its loads: the logic's clock input and the comparator
xdut ref cko vddd 0 kniq_div8
xlckl 0 vdd cko ckl_load INVx2_ASAP7_75t_R
Cckl_load ckl_load 0 {c_wire*wire_k}
xlcmp cmp_p cmp_n cko cmp_q vdd 0 kniq_cmp

* ---- initial state (start-up runs): st1_q is the MSB of `state`
.ic v(xdut.st1_q)={vdd*floor(state/4)} v(xdut.st2_q)={vdd*(floor(state/2)-2*floor(state/4))} v(xdut.st3_q)={vdd*(state-2*floor(state/2))}
* ---- control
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
  let v20 = 0.4*vh
  let v80 = 1.6*vh
  let s_tro = -1
  let s_tfo = -1
  meas tran s_tro trig v(cko) val=$&v20 rise=3 targ v(cko) val=$&v80 rise=3
  meas tran s_tfo trig v(cko) val=$&v80 fall=3 targ v(cko) val=$&v20 fall=3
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
    if s_tro > 0 and s_tfo > 0
      let tro = 1e12*s_tro
      let tfo = 1e12*s_tfo
      echo "tr_cko_ps = $&tro"
      echo "tf_cko_ps = $&tfo"
    end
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
* start-up: each of the 8 states of the three stage outputs at 5 GHz (see the top)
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
  let q1 = v(xdut.st1_q)[0]
  let q2 = v(xdut.st2_q)[0]
  let q3 = v(xdut.st3_q)[0]
  let e1 = floor(st/4)
  let e2 = floor(st/2) - 2*floor(st/4)
  let e3 = st - 2*floor(st/2)
  let seen = 1
  if abs(q1 - e1*2*vh) > 0.2*vh or abs(q2 - e2*2*vh) > 0.2*vh or abs(q3 - e3*2*vh) > 0.2*vh
    let seen = 0
  end
  if seen > 0 and s_to2 > 0 and s_to3 > s_to2 and s_to4 > s_to3 and s_ti1 > 0 and s_ti2 > s_ti1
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
