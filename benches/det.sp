KNIQ det bench: the shared detector kniq_qdet and its comparator kniq_cmp at 4 GHz
* Four phases at 4 GHz (pulse sources with 15 ps edges, each through two kit inverters, each phase
* loaded by 8 fF as the output buffers are), a programmable skew of PH90/PH270 against PH0/PH180 and
* a programmable high time of PH0 (PH180 is its complement). The detector takes its tail bias from
* kniq_bias; the comparator (its load) is clocked at 500 MHz through kit inverters and drives a kit
* inverter, as the logic's input would be.
* Printed: gain_q_mv_per_ps, offset_q_ps (SEL=2), gain_q3_mv_per_ps, offset_q3_ps (SEL=3),
* offset_qchop_ps (mean of the two zero crossings: what is left after the logic measures both),
* gain_d_mv_per_ps, offset_d_ps (SEL=0, per ps of PH0's high time), settle_ns (SEL 0 -> 2),
* cmp_ok (DET follows the sign of OUTP-OUTN at -3 and +3 ps), cmp_ok_all (the same at every
* point where |OUTP-OUTN| > 2 mV, in all three sweeps), i_det_ua (the detector's supply
* current), i_cmp_ua (the comparator's), vcm_out_v (the outputs' common mode).
.include ../cells/kniq_qdet.sp
.include ../cells/kniq_cmp.sp
.include ../cells/kniq_bias.sp

.param fin=4g per={1/fin} tedge=15p tph0=100p
.param skew=0 dh=0
.param sel0a=0 sel1a=1 sel0b=0 sel1b=1 tsw=1
.param fck=500meg tck0=150p
.param vctrl_dc=0.35 c_phase=8f
.param tstep=1p tstop=11n tavg0=8.5n
.param tset_sw=7n tset_stop=19n

* ---- supplies: the detector and the comparator on their own sources, for their currents ----
Vdd vdd 0 {vdd}
Vddet vddet 0 {vdd}
Vdcmp vdcmp 0 {vdd}
* ---- phases: pulses with 15 ps edges through two kit inverters ----
Vg0 g0 0 pulse(0 {vdd} {tph0} {tedge} {tedge} {per/2-tedge+dh} {per})
Vg180 g180 0 pulse({vdd} 0 {tph0} {tedge} {tedge} {per/2-tedge+dh} {per})
Vg90 g90 0 pulse(0 {vdd} {tph0+per/4+skew} {tedge} {tedge} {per/2-tedge} {per})
Vg270 g270 0 pulse({vdd} 0 {tph0+per/4+skew} {tedge} {tedge} {per/2-tedge} {per})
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
xs0b 0 vdd ms0 sel0 INVx1_ASAP7_75t_R
xs1a 0 vdd gs1 ms1 INVx1_ASAP7_75t_R
xs1b 0 vdd ms1 sel1 INVx1_ASAP7_75t_R
* ---- comparator clock: 500 MHz pulse with 20 ps edges through two kit inverters ----
Vgck gck 0 pulse(0 {vdd} {tck0} 20p 20p {0.5/fck-20p} {1/fck})
xcka 0 vdd gck mck INVx1_ASAP7_75t_R
xckb 0 vdd mck ck INVx2_ASAP7_75t_R
* ---- bias: kniq_bias enabled through kit inverters; VCTRL held (it sets only VBN/VBP) ----
Vgen gen 0 {vdd}
xena 0 vdd gen men INVx1_ASAP7_75t_R
xenb 0 vdd men en INVx1_ASAP7_75t_R
Vctrl vctrl 0 {vctrl_dc}
xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias

* ---- the detector ----
xdut ph0 ph90 ph180 ph270 sel0 sel1 detp detn vbncp vddet 0 kniq_qdet

* ---- loads: 8 fF a phase, the comparator, the logic's input on DET, wire between blocks ----
Cph0 ph0 0 {c_phase}
Cph90 ph90 0 {c_phase}
Cph180 ph180 0 {c_phase}
Cph270 ph270 0 {c_phase}
xcmp detp detn ck det vdcmp 0 kniq_cmp
xdetload 0 vdd det detl INVx1_ASAP7_75t_R
Cw_detp detp 0 {c_wire*wire_k}
Cw_detn detn 0 {c_wire*wire_k}
Cw_det det 0 {c_wire*wire_k}
Cw_vbncp vbncp 0 {c_wire*wire_k}

* ---- start each run balanced: the integrating nodes at the common mode ----
.ic v(xdut.int_p)=0.27 v(xdut.int_n)=0.27 v(detp)=0.27 v(detn)=0.27
.option method=trap
* stimulus numbers for the control section
.csparam tstep={tstep} tstop={tstop} tavg0={tavg0} vhalf={vdd/2}
.csparam tset_sw={tset_sw} tset_stop={tset_stop}


.control
set noaskquit
* Results are kept in shell lists: each tran makes a new plot, so vectors do not carry over.
* compose reads "a -b" as a difference, so the lists hold values offset by +1000.
* ===== quadrature SEL=2 and SEL=3, and duty SEL=0: one settled run a point =====
set xq2 = ( )
set yq2 = ( )
set xq3 = ( )
set yq3 = ( )
set xd0 = ( )
set yd0 = ( )
set okall = 0
set nall = 0
set oks = ( )
foreach mode 2 3 0
  if $mode eq 2
    set pts = ( -6p -3p -1p 0 1p 3p 6p )
  end
  if $mode eq 3
    set pts = ( -3p 0 3p )
  end
  if $mode eq 0
    set pts = ( -6p -3p 0 3p 6p )
  end
  foreach pt $pts
    if $mode eq 0
      alterparam skew = 0
      alterparam dh = $pt
      alterparam sel0a = 0
      alterparam sel1a = 0
      alterparam sel0b = 0
      alterparam sel1b = 0
    else
      alterparam skew = $pt
      alterparam dh = 0
      set s0v = 0
      if $mode eq 3
        set s0v = 1
      end
      alterparam sel0a = $s0v
      alterparam sel1a = 1
      alterparam sel0b = $s0v
      alterparam sel1b = 1
    end
    reset
    tran $&tstep $&tstop
    let vdiff = v(detp) - v(detn)
    meas tran yv avg vdiff from=$&tavg0 to=$&tstop
    meas tran r0a when v(ph0)=$&vhalf rise=30
    meas tran r0b when v(ph0)=$&vhalf rise=31
    meas tran f0a when v(ph0)=$&vhalf fall=30
    meas tran r90a when v(ph90)=$&vhalf rise=30
    meas tran qmin min v(det) from=$&tavg0 to=$&tstop
    meas tran qmax max v(det) from=$&tavg0 to=$&tstop
    let tper = r0b - r0a
*   DET against the sign of OUTP-OUTN, at every point with |OUTP-OUTN| > 2 mV
    let isok = 0
    if yv > 0
      if qmin > vhalf
        let isok = 1
      end
    else
      if qmax < vhalf
        let isok = 1
      end
    end
    if abs(yv) > 2m
      let okt = $okall + isok
      set okall = "$&okt"
      let nkt = $nall + 1
      set nall = "$&nkt"
    end
    let yv_mv = yv*1e3
    let yv_k = yv_mv + 1000
    if $mode eq 0
*     x: PH0's high time minus half the period, at vdd/2
      let fa = f0a
      if f0a < r0a
        let fa = f0a + tper
      end
      let xv_ps = (fa - r0a - tper/2)*1e12
      let xv_k = xv_ps + 1000
      set xd0 = ( $xd0 "$&xv_k" )
      set yd0 = ( $yd0 "$&yv_k" )
    else
*     x: spacing PH0 -> PH90 minus a quarter period, at vdd/2
      let xv_ps = (r90a - r0a - tper/4)*1e12
      let xv_k = xv_ps + 1000
      if $mode eq 2
        set xq2 = ( $xq2 "$&xv_k" )
        set yq2 = ( $yq2 "$&yv_k" )
*       DET must follow the sign of OUTP-OUTN at -3 and +3 ps (every decision in the window)
        if $pt eq -3p
          set oks = ( $oks "$&isok" )
        end
        if $pt eq 3p
          set oks = ( $oks "$&isok" )
        end
      else
        set xq3 = ( $xq3 "$&xv_k" )
        set yq3 = ( $yq3 "$&yv_k" )
      end
    end
    echo "point mode=$mode x_ps=$&xv_ps y_mv=$&yv_mv det_min=$&qmin det_max=$&qmax"
  end
end
* ===== settling after a SEL change: SEL=0 (duty 50 %) to SEL=2 at -6 ps, at tset_sw =====
alterparam skew = -6p
alterparam dh = 0
alterparam sel0a = 0
alterparam sel1a = 0
alterparam sel0b = 0
alterparam sel1b = 1
alterparam tsw = $&tset_sw
reset
tran $&tstep $&tset_stop
let vdiff = v(detp) - v(detn)
let tfin0 = tset_stop - 1.5n
let tini0 = tset_sw - 1.5n
meas tran yinit avg vdiff from=$&tini0 to=$&tset_sw
meas tran yfin avg vdiff from=$&tfin0 to=$&tset_stop
let lvl = yfin + 0.1*(yinit - yfin)
meas tran tlast when vdiff=$&lvl cross=last
let settle = (tlast - tset_sw)*1e9
meas tran idet avg i(vddet) from=$&tset_sw to=$&tset_stop
meas tran icmp avg i(vdcmp) from=$&tset_sw to=$&tset_stop
let vcmo = (v(detp) + v(detn))/2
meas tran vcm avg vcmo from=$&tfin0 to=$&tset_stop
* ===== fits: least squares, y = g*(x - x0) =====
compose xa values $xq2
compose ya values $yq2
let xa = xa - 1000
let ya = ya - 1000
let mx = mean(xa)
let my = mean(ya)
let gq = mean((xa-mx)*(ya-my))/mean((xa-mx)*(xa-mx))
let oq = mx - my/gq
compose xb values $xq3
compose yb values $yq3
let xb = xb - 1000
let yb = yb - 1000
let mx3 = mean(xb)
let my3 = mean(yb)
let gq3 = mean((xb-mx3)*(yb-my3))/mean((xb-mx3)*(xb-mx3))
let oq3 = mx3 - my3/gq3
let ochop = (oq + oq3)/2
compose xc values $xd0
compose yc values $yd0
let xc = xc - 1000
let yc = yc - 1000
let mxd = mean(xc)
let myd = mean(yc)
let gd = mean((xc-mxd)*(yc-myd))/mean((xc-mxd)*(xc-mxd))
let od = mxd - myd/gd
compose okv values $oks
let cmpok = 0
if length(okv) = 2
  if okv[0] + okv[1] = 2
    let cmpok = 1
  end
end
let idet_ua = -idet*1e6
let icmp_ua = -icmp*1e6
let yinit_mv = yinit*1e3
let yfin_mv = yfin*1e3
echo "settle step: from $&yinit_mv mV to $&yfin_mv mV"
echo "gain_q_mv_per_ps = $&gq"
echo "offset_q_ps = $&oq"
echo "gain_q3_mv_per_ps = $&gq3"
echo "offset_q3_ps = $&oq3"
echo "offset_qchop_ps = $&ochop"
echo "gain_d_mv_per_ps = $&gd"
echo "offset_d_ps = $&od"
echo "settle_ns = $&settle"
echo "cmp_ok = $&cmpok"
let cmpall = 0
if $okall = $nall
  let cmpall = 1
end
echo "cmp_points_agreeing = $okall of $nall"
echo "cmp_ok_all = $&cmpall"
echo "i_det_ua = $&idet_ua"
echo "i_cmp_ua = $&icmp_ua"
echo "vcm_out_v = $&vcm"
quit
.endc
.end
