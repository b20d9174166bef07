* kniq_cp bench: up and down currents of the charge pump against VCTRL, its window, and the loop capacitor
*
* What it measures (tt, ss, ff), with the pump biased by kniq_bias (EN high) and every input from kit cells:
* - Six pumps share one .dc sweep of VCTRL (a voltage source, 0 to vdd, 5 mV steps); for each of three
*   ICP codes (lock code 8 at 4 GHz in band 3 at tt, lowest 0, highest 15) one pump has UP=1/DN=0
*   (it sources Iup into VCTRL) and one has UP=0/DN=1 (it sinks Idn from VCTRL). Ammeters of 0 V
*   put both pumps on the swept node.
* - Window: m(V) = |Iup - Idn| / max(Iup, Idn). The window of a code is the range of VCTRL around VMID
*   over which m <= 0.10 without a break; its ends are interpolated linearly between sweep points.
*   vwin_lo_v and vwin_hi_v are the narrowest over the three codes (largest low end, smallest high end);
*   vwin_lo_CODE_v and vwin_hi_CODE_v give each code's (lk = 8, lo = 0, hi = 15).
* - iup_ua and idn_ua: the lock code's currents at VCTRL = VMID (VMID as kniq_bias makes it).
*   icp_min_ua and icp_max_ua: mean of Iup and Idn at VMID for codes 0 and 15.
* - ivdd_ua: current that the lock-code pump (UP=1) draws from its own VDD at VCTRL = VMID.
* - clcap_ff: charge into kniq_lcap for a 10 mV step of its VCTRL, centred on VMID, divided by 10 mV.
*   clcap_NNNmv_ff: the same, centred on NNN mV (150 to 500 mV in 50 mV steps), each on a
*   kniq_lcap of its own in the same transient: the capacitance across the window, for the loop design.
* - preset_settle_ns: a seventh pump (lock code, UP=DN=0) on its own kniq_lcap, VCTRL started at
*   vpre0 (.ic), PRESET raised at tpre through a kit inverter: time from PRESET at vdd/2 until VCTRL
*   is within 5 mV of VMID (its value from the sweep, before PRESET) for the rest of the run
*   (999 if it is not within 5 mV at the end).
.include ../cells/kniq_cp.sp
.include ../cells/kniq_bias.sp
.include ../cells/kniq_lcap.sp
.param vc_dc=0.33 vcap0=0.33 vstep=10m tedge=20p tstep0=100p
.param tint0=50p tint1=550p vpre0=0.05 tpre=1n tstop_pre=6n
.csparam tint0_c={tint0}
.csparam tint1_c={tint1}
.csparam vstep_c={vstep}
.csparam tstop_pre_c={tstop_pre}
vdd vdd 0 {vdd}
vdd_lk vdd_lk 0 {vdd}
vctl vctrl 0 {vc_dc}
vcs vcap 0 pwl(0 {vcap0-vstep/2} {tstep0} {vcap0-vstep/2} {tstep0+tedge} {vcap0+vstep/2})
* the same step at fixed centres across the window, for the capacitance against VCTRL
vcs150 vcap150 0 pwl(0 {0.15-vstep/2} {tstep0} {0.15-vstep/2} {tstep0+tedge} {0.15+vstep/2})
vcs200 vcap200 0 pwl(0 {0.20-vstep/2} {tstep0} {0.20-vstep/2} {tstep0+tedge} {0.20+vstep/2})
vcs250 vcap250 0 pwl(0 {0.25-vstep/2} {tstep0} {0.25-vstep/2} {tstep0+tedge} {0.25+vstep/2})
vcs300 vcap300 0 pwl(0 {0.30-vstep/2} {tstep0} {0.30-vstep/2} {tstep0+tedge} {0.30+vstep/2})
vcs350 vcap350 0 pwl(0 {0.35-vstep/2} {tstep0} {0.35-vstep/2} {tstep0+tedge} {0.35+vstep/2})
vcs400 vcap400 0 pwl(0 {0.40-vstep/2} {tstep0} {0.40-vstep/2} {tstep0+tedge} {0.40+vstep/2})
vcs450 vcap450 0 pwl(0 {0.45-vstep/2} {tstep0} {0.45-vstep/2} {tstep0+tedge} {0.45+vstep/2})
vcs500 vcap500 0 pwl(0 {0.50-vstep/2} {tstep0} {0.50-vstep/2} {tstep0+tedge} {0.50+vstep/2})
* constant inputs through kit tie cells
xen 0 vdd en TIEHIx1_ASAP7_75t_R
* preset settling: PRESET from a pulse through a kit inverter
vpre_src pre_src 0 pulse({vdd} 0 {tpre} 15p 15p 100n 200n)
xpre_inv 0 vdd pre_src preset_on INVx1_ASAP7_75t_R
xc_lk0 0 vdd icp_lk0 TIELOx1_ASAP7_75t_R
xc_lk1 0 vdd icp_lk1 TIELOx1_ASAP7_75t_R
xc_lk2 0 vdd icp_lk2 TIELOx1_ASAP7_75t_R
xc_lk3 0 vdd icp_lk3 TIEHIx1_ASAP7_75t_R
xc_lo0 0 vdd icp_lo0 TIELOx1_ASAP7_75t_R
xc_lo1 0 vdd icp_lo1 TIELOx1_ASAP7_75t_R
xc_lo2 0 vdd icp_lo2 TIELOx1_ASAP7_75t_R
xc_lo3 0 vdd icp_lo3 TIELOx1_ASAP7_75t_R
xc_hi0 0 vdd icp_hi0 TIEHIx1_ASAP7_75t_R
xc_hi1 0 vdd icp_hi1 TIEHIx1_ASAP7_75t_R
xc_hi2 0 vdd icp_hi2 TIEHIx1_ASAP7_75t_R
xc_hi3 0 vdd icp_hi3 TIEHIx1_ASAP7_75t_R
xpr 0 vdd preset_off TIELOx1_ASAP7_75t_R
xupa 0 vdd up_on TIEHIx1_ASAP7_75t_R
xupb 0 vdd upb_on TIELOx1_ASAP7_75t_R
xuoa 0 vdd up_off TIELOx1_ASAP7_75t_R
xuob 0 vdd upb_off TIEHIx1_ASAP7_75t_R
* bias: kniq_bias, enabled
xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias
* 0 V ammeters from the swept VCTRL to each pump
vam_ulk vctrl vu_lk 0
vam_dlk vctrl vd_lk 0
vam_ulo vctrl vu_lo 0
vam_dlo vctrl vd_lo 0
vam_uhi vctrl vu_hi 0
vam_dhi vctrl vd_hi 0
* devices under test: the lock-code pump first (UP=1, own supply), then the others
xdut up_on upb_on up_off upb_off icp_lk0 icp_lk1 icp_lk2 icp_lk3 preset_off vu_lk vmid vbncp vbpcp vdd_lk 0 kniq_cp
xdn_lk up_off upb_off up_on upb_on icp_lk0 icp_lk1 icp_lk2 icp_lk3 preset_off vd_lk vmid vbncp vbpcp vdd 0 kniq_cp
xup_lo up_on upb_on up_off upb_off icp_lo0 icp_lo1 icp_lo2 icp_lo3 preset_off vu_lo vmid vbncp vbpcp vdd 0 kniq_cp
xdn_lo up_off upb_off up_on upb_on icp_lo0 icp_lo1 icp_lo2 icp_lo3 preset_off vd_lo vmid vbncp vbpcp vdd 0 kniq_cp
xup_hi up_on upb_on up_off upb_off icp_hi0 icp_hi1 icp_hi2 icp_hi3 preset_off vu_hi vmid vbncp vbpcp vdd 0 kniq_cp
xdn_hi up_off upb_off up_on upb_on icp_hi0 icp_hi1 icp_hi2 icp_hi3 preset_off vd_hi vmid vbncp vbpcp vdd 0 kniq_cp
* loads: the loop capacitor under test, and the preset pump's own loop capacitor
xcap vcap vdd 0 kniq_lcap
xcap150 vcap150 vdd 0 kniq_lcap
xcap200 vcap200 vdd 0 kniq_lcap
xcap250 vcap250 vdd 0 kniq_lcap
xcap300 vcap300 vdd 0 kniq_lcap
xcap350 vcap350 vdd 0 kniq_lcap
xcap400 vcap400 vdd 0 kniq_lcap
xcap450 vcap450 vdd 0 kniq_lcap
xcap500 vcap500 vdd 0 kniq_lcap
* the preset pump (lock code, UP = DN = 0)
xpre up_off upb_off up_off upb_off icp_lk0 icp_lk1 icp_lk2 icp_lk3 preset_on vc_pre vmid vbncp vbpcp vdd 0 kniq_cp
xcap_pre vc_pre vdd 0 kniq_lcap
.ic v(vc_pre)={vpre0}
.control
op
let vddv = v(vdd)
dc vctl 0 $&vddv 0.005
let vv = v(vctrl)
let vmall = v(vmid)
let vmid_v = vmall[0]
let n = length(vv)
* index below VMID
let k = 0
let im = 0
while k < n
  if vv[k] <= vmid_v
    let im = k
  end
  let k = k + 1
end
let fm = (vmid_v - vv[im]) / (vv[im+1] - vv[im])
* code lk
let iu = -i(vam_ulk)
let id = i(vam_dlk)
let mm = abs(iu - id) / ((iu + id + abs(iu - id)) / 2)
let j = im
while j > 0
  if mm[j-1] > 0.1
    break
  end
  let j = j - 1
end
let vwin_lo_lk_v = vv[0]
if j > 0
  let vwin_lo_lk_v = vv[j-1] + (0.1 - mm[j-1]) / (mm[j] - mm[j-1]) * (vv[j] - vv[j-1])
end
let j = im
while j < n - 1
  if mm[j+1] > 0.1
    break
  end
  let j = j + 1
end
let vwin_hi_lk_v = vv[n-1]
if j < n - 1
  let vwin_hi_lk_v = vv[j] + (0.1 - mm[j]) / (mm[j+1] - mm[j]) * (vv[j+1] - vv[j])
end
let iu_lk = (iu[im] + fm * (iu[im+1] - iu[im])) * 1e6
let id_lk = (id[im] + fm * (id[im+1] - id[im])) * 1e6
* code lo
let iu = -i(vam_ulo)
let id = i(vam_dlo)
let mm = abs(iu - id) / ((iu + id + abs(iu - id)) / 2)
let j = im
while j > 0
  if mm[j-1] > 0.1
    break
  end
  let j = j - 1
end
let vwin_lo_lo_v = vv[0]
if j > 0
  let vwin_lo_lo_v = vv[j-1] + (0.1 - mm[j-1]) / (mm[j] - mm[j-1]) * (vv[j] - vv[j-1])
end
let j = im
while j < n - 1
  if mm[j+1] > 0.1
    break
  end
  let j = j + 1
end
let vwin_hi_lo_v = vv[n-1]
if j < n - 1
  let vwin_hi_lo_v = vv[j] + (0.1 - mm[j]) / (mm[j+1] - mm[j]) * (vv[j+1] - vv[j])
end
let iu_lo = (iu[im] + fm * (iu[im+1] - iu[im])) * 1e6
let id_lo = (id[im] + fm * (id[im+1] - id[im])) * 1e6
* code hi
let iu = -i(vam_uhi)
let id = i(vam_dhi)
let mm = abs(iu - id) / ((iu + id + abs(iu - id)) / 2)
let j = im
while j > 0
  if mm[j-1] > 0.1
    break
  end
  let j = j - 1
end
let vwin_lo_hi_v = vv[0]
if j > 0
  let vwin_lo_hi_v = vv[j-1] + (0.1 - mm[j-1]) / (mm[j] - mm[j-1]) * (vv[j] - vv[j-1])
end
let j = im
while j < n - 1
  if mm[j+1] > 0.1
    break
  end
  let j = j + 1
end
let vwin_hi_hi_v = vv[n-1]
if j < n - 1
  let vwin_hi_hi_v = vv[j] + (0.1 - mm[j]) / (mm[j+1] - mm[j]) * (vv[j+1] - vv[j])
end
let iu_hi = (iu[im] + fm * (iu[im+1] - iu[im])) * 1e6
let id_hi = (id[im] + fm * (id[im+1] - id[im])) * 1e6
let ilk = -i(vdd_lk)
let ivdd_ua = (ilk[im] + fm * (ilk[im+1] - ilk[im])) * 1e6
let iup_ua = iu_lk
let idn_ua = id_lk
let icp_min_ua = (iu_lo + id_lo) / 2
let icp_max_ua = (iu_hi + id_hi) / 2
let vwin_lo_v = vwin_lo_lk_v
if vwin_lo_lo_v > vwin_lo_v
  let vwin_lo_v = vwin_lo_lo_v
end
if vwin_lo_hi_v > vwin_lo_v
  let vwin_lo_v = vwin_lo_hi_v
end
let vwin_hi_v = vwin_hi_lk_v
if vwin_hi_lo_v < vwin_hi_v
  let vwin_hi_v = vwin_hi_lo_v
end
if vwin_hi_hi_v < vwin_hi_v
  let vwin_hi_v = vwin_hi_hi_v
end
print vmid_v vwin_lo_v vwin_hi_v vwin_lo_lk_v vwin_hi_lk_v vwin_lo_lo_v vwin_hi_lo_v vwin_lo_hi_v vwin_hi_hi_v
print iup_ua idn_ua icp_min_ua icp_max_ua ivdd_ua
* loop capacitor: a 10 mV step centred on VMID
let vdall = v(vdd)
let vh_c = vdall[0] / 2
set vhs = "$&vh_c"
set vms = "$&vmid_v"
alterparam vcap0 = $&vmid_v
reset
tran 1p $&tstop_pre_c
meas tran qcap INTEG i(vcs) FROM=$&tint0_c TO=$&tint1_c
let clcap_ff = -qcap / vstep_c * 1e15
meas tran q150 INTEG i(vcs150) FROM=$&tint0_c TO=$&tint1_c
meas tran q200 INTEG i(vcs200) FROM=$&tint0_c TO=$&tint1_c
meas tran q250 INTEG i(vcs250) FROM=$&tint0_c TO=$&tint1_c
meas tran q300 INTEG i(vcs300) FROM=$&tint0_c TO=$&tint1_c
meas tran q350 INTEG i(vcs350) FROM=$&tint0_c TO=$&tint1_c
meas tran q400 INTEG i(vcs400) FROM=$&tint0_c TO=$&tint1_c
meas tran q450 INTEG i(vcs450) FROM=$&tint0_c TO=$&tint1_c
meas tran q500 INTEG i(vcs500) FROM=$&tint0_c TO=$&tint1_c
let clcap_150mv_ff = -q150 / vstep_c * 1e15
let clcap_200mv_ff = -q200 / vstep_c * 1e15
let clcap_250mv_ff = -q250 / vstep_c * 1e15
let clcap_300mv_ff = -q300 / vstep_c * 1e15
let clcap_350mv_ff = -q350 / vstep_c * 1e15
let clcap_400mv_ff = -q400 / vstep_c * 1e15
let clcap_450mv_ff = -q450 / vstep_c * 1e15
let clcap_500mv_ff = -q500 / vstep_c * 1e15
* settling: the last time that |VCTRL - VMID| exceeds 5 mV
let err = abs(v(vc_pre) - $vms) - 5e-3
let tt_v = time
let nt = length(tt_v)
let tlast = -1
let q = nt - 1
while q > 0
  if err[q] > 0
    let tlast = tt_v[q]
    break
  end
  let q = q - 1
end
let tpre_mid = -1
meas tran tpre_mid WHEN v(preset_on)=$vhs RISE=1
let preset_settle_ns = 999
if tlast < tt_v[nt-1] - 1e-9
  if tpre_mid > 0
    let preset_settle_ns = (tlast - tpre_mid) * 1e9
  end
end
print clcap_ff preset_settle_ns
print clcap_150mv_ff clcap_200mv_ff clcap_250mv_ff clcap_300mv_ff clcap_350mv_ff clcap_400mv_ff clcap_450mv_ff clcap_500mv_ff
.endc
.end
