* KNIQ line bench: band coverage, overlap, tuning curves and line gain of kniq_line (transistors)
*
* The receiver, four delay cells with their band switches and the dummy cell (kniq_line), biased
* by kniq_bias from a held VCTRL. Each tap (T0, T2, T4, both sides) drives a kniq_buf with 8 fF,
* its next stage. The link clock comes from a pulse with 15 ps edges through 50 ohm on each side.
* The band code is driven through kit inverters. For every band code and every VCTRL point,
* the operating point is solved with the input low, then one input pulse is sent: the line delay
* is T0P to T4P at vdd/2, the rising and the falling edge averaged; f = 1 / (2 x delay).
* The first band's stop time is generous; each next band's stop time is set from the slowest
* delay of the band before it (a larger code is slower).
* At tt (r_scale = c_scale = 1) every band gets npts_tt points across the window (its ends
* included), written to line_tuning.dat in the run folder (columns: VCTRL in V, band, VCTRL
* again, delay in ps);
* at the other corners only the window's two ends are simulated.
* Window: the pump's control-voltage window at this corner and temperature, where its up and down
* currents match within 10 %, found in this deck by the search of benches/pump.sp: six kniq_cp
* (codes 8, the lock code at 4 GHz, 0 and 15, each once sourcing with UP=1 and once sinking with
* DN=1) on their own kniq_bias, one .dc sweep of their VCTRL from 0 to vdd in 5 mV steps; a code's
* window is the unbroken range around VMID where |Iup - Idn| / max(Iup, Idn) <= 0.10, its ends
* interpolated between sweep points; the window is the narrowest over the three codes. The pumps
* stand in place of the line (.if / .else on the parameter find_win) for the first op and the sweep,
* which use ngspice's gmin stepping; then alterparam find_win = 0 and reset bring in the line alone,
* whose operating points use source stepping only (option gminsteps=0), so the pumps cost the line's
* transients nothing. If VMID is not inside every code's window, or if any point's edges are not all
* found (the line does not switch at a window end), the deck prints an error line, which voids the
* run, and none of the frequency figures.
* Figures: f_lo_bK, f_hi_bK (GHz, at the window's low and high end), delay_lo_ps_bK,
* delay_hi_ps_bK, f_low_ghz, f_high_ghz, overlap_min_pct (figures' definition),
* harmonic_margin_ratio (least 3 x delay_min / delay_max of a band: above 1, no harmonic lock),
* bad_points (points whose edges were not all found; any such point voids the run), vwin_lo_v,
* vwin_hi_v (the window found here),
* band_4g (the band whose window centre is nearest 125 ps), vlock_v (its VCTRL of 125 ps, linear
* between points) and kdl_ps_per_v (d delay / d VCTRL of the segment that holds 125 ps: from
* npts_tt points at tt, from the two window ends elsewhere), and the average supply power and
* current of the line and of the bias at 4 GHz in band_4g at vlock_v.

.include ../cells/kniq_line.sp
.include ../cells/kniq_rx.sp
.include ../cells/kniq_dcell.sp
.include ../cells/kniq_bandcap.sp
.include ../cells/kniq_tap.sp
.include ../cells/kniq_bias.sp
.include ../cells/kniq_buf.sp
.include ../cells/kniq_cp.sp

* find_win = 1: the window search's pumps stand in the deck in place of the line (the .dc); 0: the
* line (the transients)
.param find_win=1
.param t_edge=15p r_src=50 t_lead=20p t_high=300p per=2n
.param c_load=8f
.param vctrl_0=0.3

* supplies: the line alone on vddl and the bias alone on vddb (for their power), all else on vdd
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddb vddb 0 {vdd}
* link clock: a pulse on each side through its source impedance
Vsrcp srcp 0 pulse(0 {vdd} {t_lead} {t_edge} {t_edge} {t_high-t_edge} {per})
Vsrcn srcn 0 pulse({vdd} 0 {t_lead} {t_edge} {t_edge} {t_high-t_edge} {per})
Rsrcp srcp ckp {r_src}
Rsrcn srcn ckn {r_src}
* held control voltage and bias enable
Vctrl vctrl 0 {vctrl_0}
Ven en 0 {vdd}
* band code: sources drive kit inverters, whose outputs are the code bits (source high = bit 0)
Vb0 b0n 0 {vdd}
Vb1 b1n 0 {vdd}
Vb2 b2n 0 {vdd}
Vb3 b3n 0 {vdd}
xib0 0 vdd b0n b0 INVx1_ASAP7_75t_R
xib1 0 vdd b1n b1 INVx1_ASAP7_75t_R
xib2 0 vdd b2n b2 INVx1_ASAP7_75t_R
xib3 0 vdd b3n b3 INVx1_ASAP7_75t_R
* the corner's values, read back by the control section
Vcs ncs 0 {c_scale}
Vrs nrs 0 {r_scale}

* the line with its loads while find_win = 0; the window search's pumps in their place while 1
.if (find_win == 0)
xbias vctrl en vbn vbp vbncp vbpcp vmid vddb 0 kniq_bias
xdut ckp ckn ref ref_n fb fb_n bi0 bi90 bi180 bi270 b0 b1 b2 b3 vbn vbp vddl 0 kniq_line

* loads: each phase-side tap output drives a phase buffer with its 8 fF; each loop-side one a
* PFD input gate (kit INVx1)
xbuf0 bi0 ph0 vdd 0 kniq_buf
xbuf90 bi90 ph90 vdd 0 kniq_buf
xbuf180 bi180 ph180 vdd 0 kniq_buf
xbuf270 bi270 ph270 vdd 0 kniq_buf
Cl0 ph0 0 {c_load}
Cl90 ph90 0 {c_load}
Cl180 ph180 0 {c_load}
Cl270 ph270 0 {c_load}
xpref 0 vdd ref pref INVx1_ASAP7_75t_R
xpren 0 vdd ref_n pren INVx1_ASAP7_75t_R
xpfb 0 vdd fb pfb INVx1_ASAP7_75t_R
xpfbn 0 vdd fb_n pfbn INVx1_ASAP7_75t_R
.else
* window search (as benches/pump.sp): its own bias, the swept VCTRL vwin, 0 V ammeters to six pumps
Vddw vddw 0 {vdd}
Vwin vwin 0 {vctrl_0}
xw_en 0 vddw w_en TIEHIx1_ASAP7_75t_R
xw_pr 0 vddw w_preset TIELOx1_ASAP7_75t_R
xw_hi 0 vddw w_hi TIEHIx1_ASAP7_75t_R
xw_lo 0 vddw w_lo TIELOx1_ASAP7_75t_R
xw_bias vwin w_en w_vbn w_vbp w_vbncp w_vbpcp w_vmid vddw 0 kniq_bias
Vam_ulk vwin w_ulk 0
Vam_dlk vwin w_dlk 0
Vam_ulo vwin w_ulo 0
Vam_dlo vwin w_dlo 0
Vam_uhi vwin w_uhi 0
Vam_dhi vwin w_dhi 0
* ports: UP UPB DN DNB ICP0..ICP3 PRESET VCTRL VMID VBNCP VBPCP VDD VSS; code 8 (lk), 0 (lo), 15 (hi)
xw_cp_ulk w_hi w_lo w_lo w_hi w_lo w_lo w_lo w_hi w_preset w_ulk w_vmid w_vbncp w_vbpcp vddw 0 kniq_cp
xw_cp_dlk w_lo w_hi w_hi w_lo w_lo w_lo w_lo w_hi w_preset w_dlk w_vmid w_vbncp w_vbpcp vddw 0 kniq_cp
xw_cp_ulo w_hi w_lo w_lo w_hi w_lo w_lo w_lo w_lo w_preset w_ulo w_vmid w_vbncp w_vbpcp vddw 0 kniq_cp
xw_cp_dlo w_lo w_hi w_hi w_lo w_lo w_lo w_lo w_lo w_preset w_dlo w_vmid w_vbncp w_vbpcp vddw 0 kniq_cp
xw_cp_uhi w_hi w_lo w_lo w_hi w_hi w_hi w_hi w_hi w_preset w_uhi w_vmid w_vbncp w_vbpcp vddw 0 kniq_cp
xw_cp_dhi w_lo w_hi w_hi w_lo w_hi w_hi w_hi w_hi w_preset w_dhi w_vmid w_vbncp w_vbpcp vddw 0 kniq_cp
.endif


.control
set noaskquit
* every vector that lives across the analyses is made here, in the constants plot
let npts_tt = 5
let d_first = 600e-12
let t_lat = 80e-12
let vddv = 0
let vhv = 0
let vlo = 0
let vhi = 0
let is_tt = 0
let npv = 2
let flo = vector(16)*0
let fhi = vector(16)*0
let dlo = vector(16)*0
let dhi = vector(16)*0
let tv = vector(16*npts_tt)*0
let td = vector(16*npts_tt)*0
let tb = vector(16*npts_tt)*0
let tm = vector(4)*0
let dmax_prev = d_first
let dmax_b = 0
let code = 0
let k = 0
let nbad = 0
let d = 0
* the window search's results: low end, high end, 1 while VMID is inside every code's matched range
let wres = vector(3)*0
op
let vddv[0] = v(vdd)
let vhv[0] = v(vdd)/2
let is_tt[0] = (abs(v(ncs)-1) lt 1e-6) & (abs(v(nrs)-1) lt 1e-6)
destroy all
* the pump's window: one .dc sweep of the six pumps' VCTRL (dynamic gmin stepping for the pumps)
dc vwin 0 $&vddv 0.005
let vv = v(vwin)
let vmall = v(w_vmid)
let vmid_w = vmall[0]
let n = length(vv)
let im = 0
let k = 0
while k lt n
  if vv[k] le vmid_w
    let im = k
  end
  let k = k + 1
end
let wres[1] = vddv
let wres[2] = 1
if (im lt 1) | (im gt n - 3)
  let wres[2] = 0
  let im = 1
end
foreach cw lk lo hi
  let iu = -i(vam_u$cw)
  let id = i(vam_d$cw)
  let mm = abs(iu - id)/((iu + id + abs(iu - id))/2)
* VMID itself must be inside: both sweep points around it matched
  if (mm[im] gt 0.1) | (mm[im+1] gt 0.1)
    let wres[2] = 0
  end
  let j = im
  while j gt 0
    if mm[j-1] gt 0.1
      break
    end
    let j = j - 1
  end
  let wl = vv[0]
  if j gt 0
    let wl = vv[j-1] + (0.1 - mm[j-1])/(mm[j] - mm[j-1])*(vv[j] - vv[j-1])
  end
  let j = im
  while j lt n - 1
    if mm[j+1] gt 0.1
      break
    end
    let j = j + 1
  end
  let wh = vv[n-1]
  if j lt n - 1
    let wh = vv[j] + (0.1 - mm[j])/(mm[j+1] - mm[j])*(vv[j+1] - vv[j])
  end
  echo window_code $cw vwin_lo $&wl vwin_hi $&wh
  if wl gt wres[0]
    let wres[0] = wl
  end
  if wh lt wres[1]
    let wres[1] = wh
  end
end
destroy all
let vlo = wres[0]
let vhi = wres[1]
if wres[2] eq 0
  echo Error: the window search found VMID outside the matched range of a pump code
end
* the pumps out of the deck for the line's transients
alterparam find_win = 0
reset
* the line's operating points by source stepping alone (the pumps' search above keeps gmin stepping)
option gminsteps=0
set vdds = "$&vddv"
set vh = "$&vhv"
if is_tt
  let npv = npts_tt
end
let nrows = 16*npv
while code lt 16
  let c = code
  let bit3 = floor(c/8)
  let c = c - 8*bit3
  let bit2 = floor(c/4)
  let c = c - 4*bit2
  let bit1 = floor(c/2)
  let bit0 = c - 2*bit1
* a source high gives a low bit through its inverter
  if bit0
    alter vb0 dc = 0
  else
    alter vb0 dc = $vdds
  end
  if bit1
    alter vb1 dc = 0
  else
    alter vb1 dc = $vdds
  end
  if bit2
    alter vb2 dc = 0
  else
    alter vb2 dc = $vdds
  end
  if bit3
    alter vb3 dc = 0
  else
    alter vb3 dc = $vdds
  end
* this band's pulse width and stop time, from the slowest delay of the band before
  let th = 0.75*dmax_prev + 120e-12
  let tstop = 20e-12 + th + 1.3*dmax_prev + t_lat
  let pr = 2*tstop
  let thl = th - 15e-12
  alter @vsrcp[pulse] = [ 0 $&vddv 20e-12 15e-12 15e-12 $&thl $&pr ]
  alter @vsrcn[pulse] = [ $&vddv 0 20e-12 15e-12 15e-12 $&thl $&pr ]
  let dmax_b = 0
  let k = 0
  while k lt npv
    let vc = vlo + k*(vhi-vlo)/(npv-1)
    alter vctrl dc = $&vc
    tran 1p $&tstop
    let t0r = -1
    let t4r = -1
    let t0f = -1
    let t4f = -1
    meas tran t0r when v(xdut.t0p)=$vh rise=1 > /dev/null
    meas tran t4r when v(xdut.t4p)=$vh rise=1 > /dev/null
    meas tran t0f when v(xdut.t0p)=$vh fall=1 > /dev/null
    meas tran t4f when v(xdut.t4p)=$vh fall=1 > /dev/null
    let tm[0] = t0r
    let tm[1] = t4r
    let tm[2] = t0f
    let tm[3] = t4f
    destroy all
    let ok = (tm[0] gt 0) & (tm[1] gt tm[0]) & (tm[2] gt tm[0]) & (tm[3] gt tm[2]) & (tm[3] gt tm[1])
    if ok
      let d = 0.5*(tm[1] - tm[0] + tm[3] - tm[2])
    else
      let d = 0
      let nbad = nbad + 1
    end
    let dps = d*1e12
    echo delay_point code $&code vctrl $&vc delay_ps $&dps
    let idx = code*npv + k
    let tb[idx] = code
    let tv[idx] = vc
    let td[idx] = dps
    if k eq 0
      let dlo[code] = d
    end
    if k eq npv - 1
      let dhi[code] = d
    end
    if d gt dmax_b
      let dmax_b = d
    end
    let k = k + 1
  end
  let dmax_prev = dmax_b
  let code = code + 1
end
* tuning curves for the plot, in a plot of their own with VCTRL as its scale; the columns of
* line_tuning.dat: VCTRL (V), band, VCTRL (V), delay (ps)
setplot new
let vctrl_v = const.tv[0,nrows-1]
let band = const.tb[0,nrows-1]
let delay_ps = const.td[0,nrows-1]
setscale vctrl_v
wrdata line_tuning.dat band delay_ps
setplot const
* figures: only when every point was found; a point whose edges were not all found voids the run
if nbad gt 0
  echo Error: at $&nbad points the line gave no edges, so it does not switch at a window end, and no frequency figure is printed
else
  let flo = 1e-9/(2*dlo)
  let fhi = 1e-9/(2*dhi)
  let code = 0
  while code lt 16
    let x = flo[code]
    let y = fhi[code]
    let dl = dlo[code]*1e12
    let dh = dhi[code]*1e12
    echo f_lo_b$&code = $&x
    echo f_hi_b$&code = $&y
    echo delay_lo_ps_b$&code = $&dl
    echo delay_hi_ps_b$&code = $&dh
    let code = code + 1
  end
  let f_low = vecmin(flo)
  let f_high = vecmax(fhi)
  let ov = vector(15)
  let k = 0
  while k lt 15
    let sa = fhi[k] - flo[k]
    let sb = fhi[k+1] - flo[k+1]
    let sm = sa
    if sb lt sa
      let sm = sb
    end
    let ov[k] = (fhi[k+1] - flo[k])/sm*100
    let k = k + 1
  end
  let ovmin = vecmin(ov)
* harmonic-lock margin: the least of 3 x delay_min(b) / delay_max(b) over the bands
  let hr = vecmin(3*dhi/dlo)
  echo f_low_ghz = $&f_low
  echo f_high_ghz = $&f_high
  echo overlap_min_pct = $&ovmin
  echo harmonic_margin_ratio = $&hr
end
echo vwin_lo_v = $&vlo
echo vwin_hi_v = $&vhi
echo bad_points = $&nbad
* the band that locks 4 GHz (125 ps): the one whose window centre is nearest 125 ps
let dt = 125e-12
let best = -1
let bestd = 1
let code = 0
while code lt 16
  let a = dhi[code]
  let b = dlo[code]
  if (a le dt) & (b ge dt)
    let mid = abs(0.5*(a+b) - dt)
    if mid lt bestd
      let bestd = mid
      let best = code
    end
  end
  let code = code + 1
end
echo band_4g = $&best
* VCTRL of 125 ps and the slope of the tuning curve there, from this band's points
let vlock = -1
let kdl = 0
if best ge 0
  let k = 0
  while k lt npv - 1
    let i0 = best*npv + k
    let da = td[i0]
    let db = td[i0+1]
    if (da ge 125) & (db le 125)
      let va = tv[i0]
      let vb = tv[i0+1]
      let kdl = (db - da)/(vb - va)
      let vlock = va + (125 - da)/kdl
    end
    let k = k + 1
  end
end
echo vlock_v = $&vlock
echo kdl_ps_per_v = $&kdl
* power at 4 GHz: band_4g at vlock_v, a 4 GHz input with 50 % duty, averaged over 4 cycles
* after 2 cycles of settling
if best ge 0
  let c = best
  let bit3 = floor(c/8)
  let c = c - 8*bit3
  let bit2 = floor(c/4)
  let c = c - 4*bit2
  let bit1 = floor(c/2)
  let bit0 = c - 2*bit1
  if bit0
    alter vb0 dc = 0
  else
    alter vb0 dc = $vdds
  end
  if bit1
    alter vb1 dc = 0
  else
    alter vb1 dc = $vdds
  end
  if bit2
    alter vb2 dc = 0
  else
    alter vb2 dc = $vdds
  end
  if bit3
    alter vb3 dc = 0
  else
    alter vb3 dc = $vdds
  end
  alter vctrl dc = $&vlock
  alter @vsrcp[pulse] = [ 0 $&vddv 20e-12 15e-12 15e-12 110e-12 250e-12 ]
  alter @vsrcn[pulse] = [ $&vddv 0 20e-12 15e-12 15e-12 110e-12 250e-12 ]
  tran 1p 1.52n
  meas tran i_line avg i(vddl) from=0.52n to=1.52n > /dev/null
  meas tran i_bias avg i(vddb) from=0.52n to=1.52n > /dev/null
  let p_line = -i_line*vddv*1e6
  let p_bias = -i_bias*vddv*1e6
  let i_l = -i_line*1e6
  let i_b = -i_bias*1e6
  echo p_line_4g_uw = $&p_line
  echo i_line_4g_ua = $&i_l
  echo p_bias_4g_uw = $&p_bias
  echo i_bias_4g_ua = $&i_b
end
quit
.endc
.end
