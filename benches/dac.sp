kniq_dac bench draft
.include ../cells/kniq_dac.sp
.include ../cells/kniq_bias.sp
.include ../cells/kniq_buf.sp
.param code=0 sweep=0 tcode=0.5n
.param vctrl=0.33
.param fin=4g tper={1/fin} tedge=20p c_load=8f c_det=1f c_tap=0.6f
.param tstop={10*tper}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vctrl vctrl 0 {vctrl}
Bcode code 0 V = 'sweep*floor(time/tcode) + (1-sweep)*code'
Bc_s cs 0 V = 'vdd*u(v(code)-31.5)'
Bmag mag 0 V = 'v(code) - 32*u(v(code)-31.5)'
Bc_d0 cd0 0 V = 'vdd*(floor((v(mag)+0.5)/1) - 2*floor((v(mag)+0.5)/2))'
Bc_d1 cd1 0 V = 'vdd*(floor((v(mag)+0.5)/2) - 2*floor((v(mag)+0.5)/4))'
Bc_d2 cd2 0 V = 'vdd*(floor((v(mag)+0.5)/4) - 2*floor((v(mag)+0.5)/8))'
Bc_d3 cd3 0 V = 'vdd*(floor((v(mag)+0.5)/8) - 2*floor((v(mag)+0.5)/16))'
Bc_d4 cd4 0 V = 'vdd*(floor((v(mag)+0.5)/16) - 2*floor((v(mag)+0.5)/32))'
xb_s 0 vdd cs s BUFx2_ASAP7_75t_R
xb_d0 0 vdd cd0 d0 BUFx2_ASAP7_75t_R
xb_d1 0 vdd cd1 d1 BUFx2_ASAP7_75t_R
xb_d2 0 vdd cd2 d2 BUFx2_ASAP7_75t_R
xb_d3 0 vdd cd3 d3 BUFx2_ASAP7_75t_R
xb_d4 0 vdd cd4 d4 BUFx2_ASAP7_75t_R
xtie 0 vdd en TIEHIx1_ASAP7_75t_R
xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias
Vout outdc 0 {vdd/2}
Vsrc src 0 pulse(0 {vdd*(1-sweep)} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
xdrv 0 vdd src tap INVxp33_ASAP7_75t_R
Ctap tap 0 {c_tap}
Ctapw tap 0 {c_wire*wire_k}
xdut s d0 d1 d2 d3 d4 outdc vbncp vbpcp vdd 0 kniq_dac
xdutb s d0 d1 d2 d3 d4 tap vbncp vbpcp vdd 0 kniq_dac
xbuf tap ph vddb 0 kniq_buf
Cl ph 0 {c_load}
Cd ph 0 {c_det}
.option method=trap
.control
* DC part: the clock stopped, OUT of xdut held at vdd/2, the code stepped every tcode
* through k = 0..63 (k < 32: S=0 with magnitude k, sinks; k >= 32: S=1 with magnitude
* k-32, sources); i(vout) is the current into OUT, read at the end of each step.
alterparam sweep = 1
reset
tran 1p 32n 0 1p
let idc = vector(64)
let k = 0
while k < 64
  let tk = (k + 0.9)*0.5e-9
  meas tran s_i find i(vout) at=$&tk
  let idc[k] = s_i
  let k = k + 1
end
let ilsb = (idc[63] - idc[31])/62
let stp_snk = idc[0,30] - idc[1,31]
let stp_src = idc[33,63] - idc[32,62]
let dnl_snk = vecmax(abs(stp_snk/ilsb - 1))
let dnl_src = vecmax(abs(stp_src/ilsb - 1))
let dnl = dnl_snk
if dnl_src > dnl_snk
  let dnl = dnl_src
end
let mono = 0
if vecmin(stp_snk) > 0 and vecmin(stp_src) > 0
  let mono = 1
end
let ilsb_ua = ilsb*1e6
let ifs_src_ua = idc[63]*1e6
let ifs_snk_ua = -idc[31]*1e6
let ileak_na = 1e9*abs(idc[0])
if abs(idc[32]) > abs(idc[0])
  let ileak_na = 1e9*abs(idc[32])
end
print idc
echo "ilsb_ua = $&ilsb_ua"
echo "ifs_src_ua = $&ifs_src_ua"
echo "ifs_snk_ua = $&ifs_snk_ua"
echo "dnl_max_lsb = $&dnl"
echo "monotonic = $&mono"
echo "ileak_code0_na = $&ileak_na"
.endc
.end
