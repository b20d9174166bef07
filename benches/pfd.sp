* kniq_pfd bench: pulse-width difference against phase offset at 4 GHz, reset pulse, dead zone, EARLY
*
* REF and FB are pulses with 15 ps edges, each through two kit inverters, at 4 GHz; FB is delayed by
* off from REF (off > 0: FB late, the line too slow). The PFD drives a kniq_cp (code 8: its steering
* gates, the PFD's load, are the same at every code; preset off, VCTRL held at vctrl_0 by a source,
* biased by kniq_bias) on UP/UPB/DN/DNB, and EARLY drives the D input of a kit flip-flop clocked by REF.
* For each offset (+-60, 40, 20, 10, 5, 2, 1, 0.5 ps and 0) one transient of ncyc cycles is run; UP and
* DN pulse widths are taken at vdd/2 over the last nmeas cycles and averaged.
* Printed figures:
* - gain_ps_per_ps: least-squares slope of d = (mean UP width - mean DN width) against off over the
*   offsets with |off| <= 10 ps, 0 included (an ideal PFD gives 1).
* - pfd_offset_ps: the intercept of the least-squares line of d over |off| >= 10 ps (the PFD's
*   static offset; > 0: UP wider at zero offset).
* - reset_ps: the UP/DN overlap pulse at off = 0, the mean of the UP and DN widths there.
* - nonlin_ps: the largest distance of any swept point (0 included) from the line g off + b, where g
*   and b are the slope and intercept of the least-squares line of d over |off| >= 10 ps.
* - deadzone_ps: the smallest swept |off| such that at it and at every larger swept |off| the gain of
*   the pair, (d(+off) - d(-off)) / (2 off), is within 20 % of g (the static offset cancels in the
*   pair, so only a loss of gain near zero counts). 0.5 (the finest step swept) means no dead zone
*   was found down to 0.5 ps; 100 means that even +-60 ps missed the band.
* - early_ok: 1 when EARLY (averaged over the last two cycles) is above vdd/2 at off = -20 ps
*   and below vdd/2 at off = +20 ps, else 0.
* - bad_meas: count of width measures that found no pulse (0: every width was measured; a failed
*   measure is counted, never averaged in).
* - clr_up_mv, clr_dn_mv: the largest UP and DN over a last run with CLR high (through a kit
*   inverter) and off = -20 ps (a case that pulses DN when not cleared), operating point included;
*   clr_ok: 1 when both stay below vdd/10, else 0. In every other run CLR is high at the operating
*   point and falls at t_clr = 20 ps, before any input edge (FB's earliest starts at tdel + off =
*   40 ps); the measured cycles are the last nmeas of ncyc.
.include ../cells/kniq_pfd.sp
.include ../cells/kniq_cp.sp
.include ../cells/kniq_bias.sp

.param per=250p tedge=15p tdel=100p off=0 vctrl_0=0.33 clr_on=0 t_clr=20p
.param ncyc=8 nmeas=4 tstep=1p
.csparam per_c={per}
.csparam tdel_c={tdel}
.csparam ncyc_c={ncyc}
.csparam nmeas_c={nmeas}
.csparam vdd_c={vdd}
.csparam tstep_c={tstep}
vdd vdd 0 {vdd}
vref_src ref_src 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {per/2-tedge} {per})
vfb_src fb_src 0 pulse(0 {vdd} {tdel+off} {tedge} {tedge} {per/2-tedge} {per})
vctl vctrl 0 {vctrl_0}
xref1 0 vdd ref_src ref_b INVx2_ASAP7_75t_R
xref2 0 vdd ref_b ref INVx2_ASAP7_75t_R
xfb1 0 vdd fb_src fb_b INVx2_ASAP7_75t_R
xfb2 0 vdd fb_b fb INVx2_ASAP7_75t_R
* CLR (high = cleared) from a kit inverter: high at the operating point (the PFD's defined state;
* with CLR low its reset loop has more than one DC solution and the operating point fails), low
* from t_clr on, before REF's first edge; it stays high in the last run (clr_on = 1)
vclr clr_b 0 pwl(0 0 {t_clr} 0 {t_clr+10p} {vdd*(1-clr_on)})
xclr 0 vdd clr_b clr INVx1_ASAP7_75t_R
xdut ref fb up upb dn dnb early vdd 0 clr kniq_pfd
* loads: the pump (code 8 = 1000, preset off) and a kit flip-flop on EARLY
xen 0 vdd en TIEHIx1_ASAP7_75t_R
xc0 0 vdd icp0 TIELOx1_ASAP7_75t_R
xc1 0 vdd icp1 TIELOx1_ASAP7_75t_R
xc2 0 vdd icp2 TIELOx1_ASAP7_75t_R
xc3 0 vdd icp3 TIEHIx1_ASAP7_75t_R
xpr 0 vdd preset TIELOx1_ASAP7_75t_R
xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias
xcp up upb dn dnb icp0 icp1 icp2 icp3 preset vctrl vmid vbncp vbpcp vdd 0 kniq_cp
* the load flip-flop's clock has its own copy of REF, so that REF and FB carry equal loads
xrefl1 0 vdd ref_src refl_b INVx2_ASAP7_75t_R
xrefl2 0 vdd refl_b ref_load INVx2_ASAP7_75t_R
xearly_load 0 vdd ref_load early early_qn DFFHQNx1_ASAP7_75t_R
.options rshunt=1e10
.control
* results cross analyses as shell variables (each transient is a plot of its own)
compose mags values 60e-12 40e-12 20e-12 10e-12 5e-12 2e-12 1e-12 0.5e-12
set magl = ( 60e-12 40e-12 20e-12 10e-12 5e-12 2e-12 1e-12 0.5e-12 )
set nmag = 8
let vh = vdd_c / 2
let tstop = tdel_c + ncyc_c * per_c
let k0 = ncyc_c - nmeas_c
set dlist = ( )
set elist = ( )
set nbad = 0
set resv = 0
let run = 0
* runs: for each magnitude +mag then -mag, and last off = 0
while run < 2 * $nmag + 1
  if run < 2 * $nmag
    let mi = floor(run / 2)
    let o = mags[mi] * (1 - 2 * (run - 2 * mi))
  else
    let o = 0
  end
  set oval = "$&o"
  alterparam off = $oval
  reset
  tran $&tstep_c $&tstop
  let o = $oval
  let vh = vdd_c / 2
  let nb = $nbad
  let su = 0
  let sd = 0
  let k = ncyc_c - nmeas_c
  while k < ncyc_c
    let tu = tdel_c + k * per_c - 20e-12
    let td = tu + o
    let wu = -1
    meas tran wu TRIG v(up) VAL=$&vh TD=$&tu RISE=1 TARG v(up) VAL=$&vh TD=$&tu FALL=1
    let wd = -1
    meas tran wd TRIG v(dn) VAL=$&vh TD=$&td RISE=1 TARG v(dn) VAL=$&vh TD=$&td FALL=1
    if wu < 0
      let nb = nb + 1
    else
      let su = su + wu
    end
    if wd < 0
      let nb = nb + 1
    else
      let sd = sd + wd
    end
    let k = k + 1
  end
  set nbad = "$&nb"
* stored with 1 ns added, so that every entry is positive
  let wdiff = (su - sd) / nmeas_c + 1e-9
  set dlist = ( $dlist "$&wdiff" )
  let tea = tdel_c + (ncyc_c - 2) * per_c
  let early_avg = 0
  meas tran early_avg AVG v(early) FROM=$&tea TO=$&tstop
  set elist = ( $elist "$&early_avg" )
  if run = 2 * $nmag
    let rv = (su + sd) / (2 * nmeas_c) * 1e12
    set resv = "$&rv"
  end
  let run = run + 1
end
* every figure from here on is computed in the last plot
compose mags values $magl
compose dall values $dlist
compose eall values $elist
let nm = length(mags)
let dall = (dall - 1e-9) * 1e12
let magp = mags * 1e12
let dp = vector(nm)
let dn = vector(nm)
let i = 0
while i < nm
  let dp[i] = dall[2 * i]
  let dn[i] = dall[2 * i + 1]
  let i = i + 1
end
let d0 = dall[2 * nm]
* slope over |off| <= 10 ps, zero included (offsets symmetric: mean offset 0)
let num = 0
let den = 0
let sdd = d0
let i = 3
while i < nm
  let sdd = sdd + dp[i] + dn[i]
  let i = i + 1
end
let dbar = sdd / (2 * (nm - 3) + 1)
let i = 3
while i < nm
  let num = num + magp[i] * (dp[i] - dbar) - magp[i] * (dn[i] - dbar)
  let den = den + 2 * magp[i] * magp[i]
  let i = i + 1
end
let gain_ps_per_ps = num / den
* line over |off| >= 10 ps (indices 0..3)
let num = 0
let den = 0
let sdd = 0
let i = 0
while i < 4
  let sdd = sdd + dp[i] + dn[i]
  let num = num + magp[i] * (dp[i] - dn[i])
  let den = den + 2 * magp[i] * magp[i]
  let i = i + 1
end
let g_big = num / den
let pfd_offset_ps = sdd / 8
* dead zone: walk down from the largest magnitude while the gain of each +-off pair stays within 20 %
let deadzone_ps = 100
let i = 0
while i < nm
  let gp = (dp[i] - dn[i]) / (2 * magp[i])
  if abs(gp - g_big) > 0.2 * g_big
    break
  end
  let deadzone_ps = magp[i]
  let i = i + 1
end
* nonlinearity: the largest distance of any point from the line over |off| >= 10 ps
let nonlin_ps = abs(d0 - pfd_offset_ps)
let i = 0
while i < nm
  let ep = abs(dp[i] - (g_big * magp[i] + pfd_offset_ps))
  let en = abs(dn[i] - (- g_big * magp[i] + pfd_offset_ps))
  if ep > nonlin_ps
    let nonlin_ps = ep
  end
  if en > nonlin_ps
    let nonlin_ps = en
  end
  let i = i + 1
end
* EARLY at +20 ps (run 4) and -20 ps (run 5)
let vh = vdd_c / 2
let early_ok = 0
if eall[5] > vh
  if eall[4] < vh
    let early_ok = 1
  end
end
let reset_ps = $resv
let bad_meas = $nbad
* the measured points, one line each (offset, d at +offset, d at -offset, in ps)
let i = 0
while i < nm
  let x = magp[i]
  let y = dp[i]
  let z = dn[i]
  echo pfd_point off_ps $&x d_plus_ps $&y d_minus_ps $&z
  let i = i + 1
end
echo pfd_point off_ps 0 d_ps $&d0
print g_big
print gain_ps_per_ps pfd_offset_ps nonlin_ps reset_ps deadzone_ps early_ok bad_meas
* the cleared PFD: CLR high, FB 20 ps early
alterparam clr_on = 1
alterparam off = -20e-12
reset
tran $&tstep_c $&tstop
let clr_up_mv = 1000 * vecmax(v(up))
let clr_dn_mv = 1000 * vecmax(v(dn))
let clr_ok = 0
if clr_up_mv < 100 * vdd_c
  if clr_dn_mv < 100 * vdd_c
    let clr_ok = 1
  end
end
print clr_up_mv clr_dn_mv clr_ok
.endc
.end
