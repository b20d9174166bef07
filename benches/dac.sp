* KNIQ bench dac: the correction DAC kniq_dac on real taps of the delay line (transistors)
*
* The line (kniq_line: receiver, delay cells 0 to 4 with their band switches, dummy cell) runs from
* a 4 GHz link clock, pulses with 15 ps edges through 50 ohm on each side, biased by kniq_bias
* from a held VCTRL. The taps T0P, T0N, T2P and T2N each drive a kniq_buf with 8 fF, as in the
* analog top. The DAC under test, xdut, sits on T2P (a delay cell's output: PH2 is its phase);
* a second one, xdut0, sits on T0P (cell 0's output: PH0). The analog top also has DACs on T0N
* and T2N; they are left out here, to keep the run short. Every code bit comes from a source
* through a kit inverter INVx1 (the source gives the complement), so the DACs see kit-cell edges.
*
* The deck holds two circuits, chosen by dc_part. The control section runs, in order:
*   1. dc_part = 1: kniq_bias and one DAC (xdut) with OUT held at vdd/2 by vout_dc; an operating
*      point for each of the 64 codes k (k < 32: S = 0 with magnitude k, sinks; k >= 32: S = 1
*      with magnitude k - 32, sources) gives the current into OUT: monotonic, DNL, the zero codes'
*      leakage and the LSB. (One operating point a code, each from scratch: a .dc sweep that
*      steps from code to code lost convergence at ff.)
*   2. dc_part = 0, lock point: a binary search of the band at VCTRL = vsearch on twice the delay
*      T0P to T2P; of the two bands where it ends, the one whose delay T0P to T4P at vsearch is
*      nearer half a period; then a secant search of VCTRL (kept in the window vwin_lo to
*      vwin_hi) for a delay T0P to T4P within 1 ps of half a period, so that the taps switch as
*      in lock at this corner. Each point is one short transient; a delay is taken from T0P's
*      third rising and falling edges to the next edges of the later tap, averaged.
*   3. One transient at that lock point through 20 code segments of tseg (three periods) each, the
*      codes changing at the segment starts (see the table at the code sources). In each segment
*      the last period is measured (its window starts 1.75 to 2 periods after the code changed,
*      midway between two phase edges): the vdd/2 crossings of PH2 (rising, falling) and of PH0,
*      the mean supply currents of xdut and of the line, and the mean and swing of VBNCP and
*      VBPCP. Segments 0, 10 and 19 hold code 0: an edge's shift is its time less the code-0
*      time interpolated linearly between the code-0 segments around it (the line settles by a
*      few tenths of a ps over the run even with every code at 0).
* The edge move of a code is (falling shift - rising shift)/2: positive when the phase's high
* time grows, i.e. half the change of high time. Sourcing (S = 1) advances rising edges and
* delays falling ones.
*
* Figures (PH2 unless named t0):
*   step_ps          the LSB at zero: (move(+1) - move(-1))/2, in ps of edge time
*   duty_step_pct    the change of PH2's duty a LSB at zero, in % of the period: 2 step / period
*   lsb_fs_pos_ps, lsb_fs_neg_ps   end-point LSB: move(+31)/31 and -move(-31)/31
*   range_pos_ps, range_neg_ps     move(+31) and move(-31)
*   rise_p31_ps, fall_p31_ps, rise_m31_ps, fall_m31_ps   the edge shifts at +31 and -31
*   monotonic        1 when the DC current rises strictly over all 63 signed codes (-31..+31) and
*                    the move rises strictly over the 15 codes of the transient
*   monotonic_rise, monotonic_fall   the same for the rising and for the falling edge alone
*   dnl_lsb          worst DC current step against its sign's end-point LSB, less 1 (LSB)
*   dnl_t_lsb        worst move step at 0 to +-1 and +-15 to +-16 against the end-point LSB, less 1
*   ilsb_ua          DC LSB current at OUT = vdd/2 (mean of the two signs' end-point LSBs)
*   ifs_src_ua, ifs_snk_ua   DC current at +31 and -31
*   ileak_code0_na   DC current at the two zero codes, the larger
*   zero_sign_ps     largest edge shift at +0 (the sign switch flipped, no magnitude)
*   repeat_ps        largest difference between the code-0 segments (the line and the shared bias
*                    settle over the run); the shifts are corrected for it
*   power_uw         supply power that the DAC adds at +31 or -31 (its own supply and the line's
*                    extra), the larger; power_zero_uw: its own supply at code 0
*   bias_shift_mv    largest change of mean VBNCP or VBPCP over the segments
*   bias_ripple_mv   largest peak-to-peak of VBNCP or VBPCP within a window
*   range_t0_pos_ps, range_t0_neg_ps   move of PH0 at +31 and -31 of xdut0 (on T0P)
*   band_used, vctrl_used_v, line_delay_ps   the lock point of the run (the delay from its search)
*   devices          the transistor count of cells/kniq_dac.sp: 32 devices and 6 kit inverters
*                    INVxp33 of 2 transistors each (a constant of the deck, not a simulation)

* ---- includes (the leaf blocks and the kit cells come with the netlist that signoff puts in front)
.include ../cells/kniq_line.sp
.include ../cells/kniq_rx.sp
.include ../cells/kniq_dcell.sp
.include ../cells/kniq_bandcap.sp
.include ../cells/kniq_bias.sp
.include ../cells/kniq_buf.sp
.include ../cells/kniq_dac.sp

* ---- parameters
.param dc_part=1
.param fin=4g tper={1/fin} tedge=15p rsrc=50 cload=8f
.param vwin_lo=0.20 vwin_hi=0.45 vsearch=0.325 dlock={tper/2}
.param t_code0=2n tseg={3*tper} nseg=20
.param t_stop={t_code0+nseg*tseg} t_search={5*tper}
.param tstep=0.5p tmax=1p
.param n_devices=44

* ---- sources
* the bias and its enable (a source through a kit inverter: a kit tie cell in its place failed
* the operating point of one code at ff), the held control voltage (set by the lock search)
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vsearch}
Ven en_b 0 0
xien 0 vdd en_b en INVx1_ASAP7_75t_R
xbias vctrl en vbn vbp vbncp vbpcp vmid vdd 0 kniq_bias
* the deck's numbers, read back by the control section
Vq_tper nq_tper 0 {tper}
Vq_tseg nq_tseg 0 {tseg}
Vq_tc0 nq_tc0 0 {t_code0}
Vq_nseg nq_nseg 0 {nseg}
Vq_tstop nq_tstop 0 {t_stop}
Vq_tsrch nq_tsrch 0 {t_search}
Vq_tstep nq_tstep 0 {tstep}
Vq_tmax nq_tmax 0 {tmax}
Vq_wlo nq_wlo 0 {vwin_lo}
Vq_whi nq_whi 0 {vwin_hi}
Vq_vs nq_vs 0 {vsearch}
Vq_dl nq_dl 0 {dlock}
Vq_ndev nq_ndev 0 {n_devices}
.if (dc_part == 1)
* DC: the code vcode (0 to 63, set by the control section) decoded into complements of the bits,
* each through a kit inverter; OUT is held at vdd/2 by vout_dc, which reads the current
Vcode code 0 0
Bc_s c_s_b 0 V = 'vdd*(1 - u(v(code) - 31.5))'
Bmag mag 0 V = 'v(code) - 32*u(v(code) - 31.5)'
Bc_d0 c_d0_b 0 V = 'vdd*(1 - (floor((v(mag)+0.5)/1) - 2*floor((v(mag)+0.5)/2)))'
Bc_d1 c_d1_b 0 V = 'vdd*(1 - (floor((v(mag)+0.5)/2) - 2*floor((v(mag)+0.5)/4)))'
Bc_d2 c_d2_b 0 V = 'vdd*(1 - (floor((v(mag)+0.5)/4) - 2*floor((v(mag)+0.5)/8)))'
Bc_d3 c_d3_b 0 V = 'vdd*(1 - (floor((v(mag)+0.5)/8) - 2*floor((v(mag)+0.5)/16)))'
Bc_d4 c_d4_b 0 V = 'vdd*(1 - (floor((v(mag)+0.5)/16) - 2*floor((v(mag)+0.5)/32)))'
xics 0 vdd c_s_b c_s INVx1_ASAP7_75t_R
xicd0 0 vdd c_d0_b c_d0 INVx1_ASAP7_75t_R
xicd1 0 vdd c_d1_b c_d1 INVx1_ASAP7_75t_R
xicd2 0 vdd c_d2_b c_d2 INVx1_ASAP7_75t_R
xicd3 0 vdd c_d3_b c_d3 INVx1_ASAP7_75t_R
xicd4 0 vdd c_d4_b c_d4 INVx1_ASAP7_75t_R
Vout_dc out_dc 0 {vdd/2}
.else
* supplies: xdut alone on vdd_dac and the line alone on vdd_line (for their power)
Vdd_dac vdd_dac 0 {vdd}
Vdd_line vdd_line 0 {vdd}
* the link clock: a pulse on each side through its source impedance
Vckp ckp_s 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
Vckn ckn_s 0 pulse({vdd} 0 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
Rckp ckp_s ckp {rsrc}
Rckn ckn_s ckn {rsrc}
* band code: sources drive kit inverters, whose outputs are the band bits (set by the search)
Vb0 b0_b 0 {vdd}
Vb1 b1_b 0 {vdd}
Vb2 b2_b 0 {vdd}
Vb3 b3_b 0 {vdd}
xib0 0 vdd b0_b b0 INVx1_ASAP7_75t_R
xib1 0 vdd b1_b b1 INVx1_ASAP7_75t_R
xib2 0 vdd b2_b b2 INVx1_ASAP7_75t_R
xib3 0 vdd b3_b b3 INVx1_ASAP7_75t_R
* the line: the taps' drivers, as in the analog top
xline ckp ckn t0p t0n t2p t2n t4p t4n b0 b1 b2 b3 vbn vbp vdd_line 0 kniq_line
* code segments (a_: xdut on T2P, b_: xdut0 on T0P); the source level is the complement of the
* bit, which its kit inverter restores: segment j (from t_code0 + j*tseg) holds
*   j:  0  1  2  3  4  5  6  7  8  9 10  11  12  13  14  15  16  17  18 19
*   a:  0 +0 +1 -1 +2 -2 +4 -4 +8 -8  0 +15 -15 +16 -16 +31 -31   0   0  0
*   b:  0  0  0  0  0  0  0  0  0  0  0   0   0   0   0   0   0 +31 -31  0
Va_s a_s_b 0 pwl(0 {vdd*1} {t_code0+1*tseg} {vdd*1} {t_code0+1*tseg+tedge} {vdd*0}
+ {t_code0+3*tseg} {vdd*0} {t_code0+3*tseg+tedge} {vdd*1}
+ {t_code0+4*tseg} {vdd*1} {t_code0+4*tseg+tedge} {vdd*0}
+ {t_code0+5*tseg} {vdd*0} {t_code0+5*tseg+tedge} {vdd*1}
+ {t_code0+6*tseg} {vdd*1} {t_code0+6*tseg+tedge} {vdd*0}
+ {t_code0+7*tseg} {vdd*0} {t_code0+7*tseg+tedge} {vdd*1}
+ {t_code0+8*tseg} {vdd*1} {t_code0+8*tseg+tedge} {vdd*0}
+ {t_code0+9*tseg} {vdd*0} {t_code0+9*tseg+tedge} {vdd*1}
+ {t_code0+11*tseg} {vdd*1} {t_code0+11*tseg+tedge} {vdd*0}
+ {t_code0+12*tseg} {vdd*0} {t_code0+12*tseg+tedge} {vdd*1}
+ {t_code0+13*tseg} {vdd*1} {t_code0+13*tseg+tedge} {vdd*0}
+ {t_code0+14*tseg} {vdd*0} {t_code0+14*tseg+tedge} {vdd*1}
+ {t_code0+15*tseg} {vdd*1} {t_code0+15*tseg+tedge} {vdd*0}
+ {t_code0+16*tseg} {vdd*0} {t_code0+16*tseg+tedge} {vdd*1})
Va_d0 a_d0_b 0 pwl(0 {vdd*1} {t_code0+2*tseg} {vdd*1} {t_code0+2*tseg+tedge} {vdd*0}
+ {t_code0+4*tseg} {vdd*0} {t_code0+4*tseg+tedge} {vdd*1}
+ {t_code0+11*tseg} {vdd*1} {t_code0+11*tseg+tedge} {vdd*0}
+ {t_code0+13*tseg} {vdd*0} {t_code0+13*tseg+tedge} {vdd*1}
+ {t_code0+15*tseg} {vdd*1} {t_code0+15*tseg+tedge} {vdd*0}
+ {t_code0+17*tseg} {vdd*0} {t_code0+17*tseg+tedge} {vdd*1})
Va_d1 a_d1_b 0 pwl(0 {vdd*1} {t_code0+4*tseg} {vdd*1} {t_code0+4*tseg+tedge} {vdd*0}
+ {t_code0+6*tseg} {vdd*0} {t_code0+6*tseg+tedge} {vdd*1}
+ {t_code0+11*tseg} {vdd*1} {t_code0+11*tseg+tedge} {vdd*0}
+ {t_code0+13*tseg} {vdd*0} {t_code0+13*tseg+tedge} {vdd*1}
+ {t_code0+15*tseg} {vdd*1} {t_code0+15*tseg+tedge} {vdd*0}
+ {t_code0+17*tseg} {vdd*0} {t_code0+17*tseg+tedge} {vdd*1})
Va_d2 a_d2_b 0 pwl(0 {vdd*1} {t_code0+6*tseg} {vdd*1} {t_code0+6*tseg+tedge} {vdd*0}
+ {t_code0+8*tseg} {vdd*0} {t_code0+8*tseg+tedge} {vdd*1}
+ {t_code0+11*tseg} {vdd*1} {t_code0+11*tseg+tedge} {vdd*0}
+ {t_code0+13*tseg} {vdd*0} {t_code0+13*tseg+tedge} {vdd*1}
+ {t_code0+15*tseg} {vdd*1} {t_code0+15*tseg+tedge} {vdd*0}
+ {t_code0+17*tseg} {vdd*0} {t_code0+17*tseg+tedge} {vdd*1})
Va_d3 a_d3_b 0 pwl(0 {vdd*1} {t_code0+8*tseg} {vdd*1} {t_code0+8*tseg+tedge} {vdd*0}
+ {t_code0+10*tseg} {vdd*0} {t_code0+10*tseg+tedge} {vdd*1}
+ {t_code0+11*tseg} {vdd*1} {t_code0+11*tseg+tedge} {vdd*0}
+ {t_code0+13*tseg} {vdd*0} {t_code0+13*tseg+tedge} {vdd*1}
+ {t_code0+15*tseg} {vdd*1} {t_code0+15*tseg+tedge} {vdd*0}
+ {t_code0+17*tseg} {vdd*0} {t_code0+17*tseg+tedge} {vdd*1})
Va_d4 a_d4_b 0 pwl(0 {vdd*1} {t_code0+13*tseg} {vdd*1} {t_code0+13*tseg+tedge} {vdd*0}
+ {t_code0+17*tseg} {vdd*0} {t_code0+17*tseg+tedge} {vdd*1})
Vb_s b_s_b 0 pwl(0 {vdd*1} {t_code0+17*tseg} {vdd*1} {t_code0+17*tseg+tedge} {vdd*0}
+ {t_code0+18*tseg} {vdd*0} {t_code0+18*tseg+tedge} {vdd*1})
Vb_d0 b_d0_b 0 pwl(0 {vdd*1} {t_code0+17*tseg} {vdd*1} {t_code0+17*tseg+tedge} {vdd*0}
+ {t_code0+19*tseg} {vdd*0} {t_code0+19*tseg+tedge} {vdd*1})
Vb_d1 b_d1_b 0 pwl(0 {vdd*1} {t_code0+17*tseg} {vdd*1} {t_code0+17*tseg+tedge} {vdd*0}
+ {t_code0+19*tseg} {vdd*0} {t_code0+19*tseg+tedge} {vdd*1})
Vb_d2 b_d2_b 0 pwl(0 {vdd*1} {t_code0+17*tseg} {vdd*1} {t_code0+17*tseg+tedge} {vdd*0}
+ {t_code0+19*tseg} {vdd*0} {t_code0+19*tseg+tedge} {vdd*1})
Vb_d3 b_d3_b 0 pwl(0 {vdd*1} {t_code0+17*tseg} {vdd*1} {t_code0+17*tseg+tedge} {vdd*0}
+ {t_code0+19*tseg} {vdd*0} {t_code0+19*tseg+tedge} {vdd*1})
Vb_d4 b_d4_b 0 pwl(0 {vdd*1} {t_code0+17*tseg} {vdd*1} {t_code0+17*tseg+tedge} {vdd*0}
+ {t_code0+19*tseg} {vdd*0} {t_code0+19*tseg+tedge} {vdd*1})
xias 0 vdd a_s_b a_s INVx1_ASAP7_75t_R
xiad0 0 vdd a_d0_b a_d0 INVx1_ASAP7_75t_R
xiad1 0 vdd a_d1_b a_d1 INVx1_ASAP7_75t_R
xiad2 0 vdd a_d2_b a_d2 INVx1_ASAP7_75t_R
xiad3 0 vdd a_d3_b a_d3 INVx1_ASAP7_75t_R
xiad4 0 vdd a_d4_b a_d4 INVx1_ASAP7_75t_R
xibs 0 vdd b_s_b b_s INVx1_ASAP7_75t_R
xibd0 0 vdd b_d0_b b_d0 INVx1_ASAP7_75t_R
xibd1 0 vdd b_d1_b b_d1 INVx1_ASAP7_75t_R
xibd2 0 vdd b_d2_b b_d2 INVx1_ASAP7_75t_R
xibd3 0 vdd b_d3_b b_d3 INVx1_ASAP7_75t_R
xibd4 0 vdd b_d4_b b_d4 INVx1_ASAP7_75t_R
.endif

* ---- device under test
.if (dc_part == 1)
xdut c_s c_d0 c_d1 c_d2 c_d3 c_d4 out_dc vbncp vbpcp vdd 0 kniq_dac
.else
* the DAC on T2P (cell 2's output) on its own supply; the same cell on T0P (cell 0's output)
xdut a_s a_d0 a_d1 a_d2 a_d3 a_d4 t2p vbncp vbpcp vdd_dac 0 kniq_dac
xdut0 b_s b_d0 b_d1 b_d2 b_d3 b_d4 t0p vbncp vbpcp vdd 0 kniq_dac
.endif

* ---- loads: each tap drives a phase buffer with its 8 fF
.if (dc_part == 0)
xbuf0p t0p ph0 vdd 0 kniq_buf
xbuf0n t0n ph0n vdd 0 kniq_buf
xbuf2p t2p ph2 vdd 0 kniq_buf
xbuf2n t2n ph2n vdd 0 kniq_buf
Cl0p ph0 0 {cload}
Cl0n ph0n 0 {cload}
Cl2p ph2 0 {cload}
Cl2n ph2n 0 {cload}
.endif

* ---- measures: all in the control section (vdd/2 crossings and window means of the vectors)
* rshunt (10 Gohm from every node to ground, under 0.1 nA) lets every code's operating point
* converge at ff_0.735V_0C (with 1 Tohm, one code still failed there)
.option method=trap rshunt=1e10

* ---- control
.control
set noaskquit
* every vector that lives across the analyses is made here, in the constants plot
let vddv = 0
let vh = 0
let tper = 0
let tseg = 0
let tcode = 0
let nseg = 0
let tstp = 0
let tsrch = 0
let tstep = 0
let tmx = 0
let wlo = 0
let whi = 0
let vs = 0
let dl = 0
let ndev = 0
let idc = vector(64)*0
let dsb = vector(16)*0 - 1
let dfl = vector(16)*0 - 1
let r2 = vector(20)*0
let f2 = vector(20)*0
let r0 = vector(20)*0
let f0 = vector(20)*0
let ida = vector(20)*0
let idl = vector(20)*0
let vbnm = vector(20)*0
let vbpm = vector(20)*0
let ripm = vector(20)*0
let nbadw = 0
let nbadp = 0
let dpt = 0
let mode = 0
let bl = 0
let bh = 15
let bcur = 0
let vcur = 0
let band = 0
let va = 0
let da = 0
let vb = 0
let db = 0
let nsec = 0
let sec_on = 0
let k = 0

* ---- 1. DC: one operating point for each code, the DAC's OUT held at vdd/2
while k lt 64
  alter vcode dc = $&k
  op
  if k eq 0
    let vddv[0] = v(vdd)
    let vh[0] = v(vdd)/2
    let tper[0] = v(nq_tper)
    let tseg[0] = v(nq_tseg)
    let tcode[0] = v(nq_tc0)
    let nseg[0] = v(nq_nseg)
    let tstp[0] = v(nq_tstop)
    let tsrch[0] = v(nq_tsrch)
    let tstep[0] = v(nq_tstep)
    let tmx[0] = v(nq_tmax)
    let wlo[0] = v(nq_wlo)
    let whi[0] = v(nq_whi)
    let vs[0] = v(nq_vs)
    let dl[0] = v(nq_dl)
    let ndev[0] = v(nq_ndev)
  end
* the current that the DAC sources into OUT (negative: it sinks)
  let idc[k] = i(vout_dc)
  destroy all
  let k = k + 1
end
set vdds = "$&vddv"

* ---- the line, the DACs on its taps and the loads
alterparam dc_part = 0
reset

* ---- 2. lock point: band by bisection at VCTRL = vsearch, then VCTRL by secant
* mode 0: bisection; 1: the two bands around its boundary, on the whole line; 2: secant of
* VCTRL; 3: done
let vcur = vs
while mode lt 3
  if mode eq 0
    let bcur = floor((bl + bh)/2)
    let vcur = vs
  end
  if mode eq 1
    let bcur = bl
    if dfl[bl] ge 0
      let bcur = bl - 1
    end
    let vcur = vs
  end
  if mode eq 2
    let bcur = band
  end
* the band bits (a source high gives a low bit through its inverter)
  let c = bcur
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
  alter vctrl dc = $&vcur
  tran $&tstep $&tsrch 0 $&tmx
* vdd/2 crossings of T0P, T2P and T4P. T0P's third rising and falling edges (counted from the
* start, a half period apart); for each, the first edge of T2P and of T4P after it. The line's
* latches may start in either state, so T4P's first edge need not answer T0P's first: taking the
* first edge after a given T0P edge reads any delay modulo the period, which holds near lock. A
* missing edge gives 1 s and marks the point too slow.
  let tt = time
  let n = length(tt)
  let nm = n - 2
  let n1 = n - 1
  let ta = tt[0,$&nm]
  let tb = tt[1,$&n1]
  let w = v(t0p)
  let wa = w[0,$&nm]
  let wb = w[1,$&n1]
  let cr0 = (wa lt vh)*(wb ge vh)
  let cf0 = (wa ge vh)*(wb lt vh)
  let tx0 = ta + (vh - wa)*(tb - ta)/((wb - wa) + ((cr0 + cf0) eq 0))
  let w = v(t2p)
  let wa = w[0,$&nm]
  let wb = w[1,$&n1]
  let cr2 = (wa lt vh)*(wb ge vh)
  let cf2 = (wa ge vh)*(wb lt vh)
  let tx2 = ta + (vh - wa)*(tb - ta)/((wb - wa) + ((cr2 + cf2) eq 0))
  let w = v(t4p)
  let wa = w[0,$&nm]
  let wb = w[1,$&n1]
  let cr4 = (wa lt vh)*(wb ge vh)
  let cf4 = (wa ge vh)*(wb lt vh)
  let tx4 = ta + (vh - wa)*(tb - ta)/((wb - wa) + ((cr4 + cf4) eq 0))
  let s = cr0
  let r01 = vecmin(s*tx0 + (1 - s))
  let s = cr0*(ta ge r01 + tper/2)
  let r02 = vecmin(s*tx0 + (1 - s))
  let s = cr0*(ta ge r02 + tper/2)
  let r03 = vecmin(s*tx0 + (1 - s))
  let s = cf0*(ta ge r03)
  let f03 = vecmin(s*tx0 + (1 - s))
  let s = cr2*(ta ge r03)
  let r23 = vecmin(s*tx2 + (1 - s))
  let s = cf2*(ta ge f03)
  let f23 = vecmin(s*tx2 + (1 - s))
  let s = cr4*(ta ge r03)
  let r43 = vecmin(s*tx4 + (1 - s))
  let s = cf4*(ta ge f03)
  let f43 = vecmin(s*tx4 + (1 - s))
* the bisection compares twice T0P to T2P (each half of the line well under a period in every
* band that switches); the choice between the two bands it ends on, and the secant, the whole
* line T0P to T4P
  if mode lt 1
    let dpt[0] = (r23 - r03) + (f23 - f03)
  else
    let dpt[0] = 0.5*((r43 - r03) + (f43 - f03))
  end
  if (f03 gt tsrch) | (f23 gt tsrch) | (f43 gt tsrch) | (r43 gt tsrch)
    let dpt[0] = 1
  end
  destroy all
  let dps = dpt*1e12
  echo lock_point band $&bcur vctrl $&vcur delay_ps $&dps
* the next point
  if mode eq 2
    let va = vb
    let da = db
    let vb = vcur
    let db = dpt
    let nsec = nsec + 1
    if db ge 1
      let nbadp = nbadp + 1
    end
    if (abs(db - dl) lt 1e-12) | (nsec ge 5) | (db ge 1)
      let mode = 3
    else
      let vn = vb + (db - dl)/200e-12
      if abs(db - da) gt 1e-15
        let vn = vb + (dl - db)*(vb - va)/(db - da)
      end
      let vcur = vn
      if vn lt wlo
        let vcur = wlo
      end
      if vn gt whi
        let vcur = whi
      end
      if abs(vcur - vb) lt 1e-4
        let mode = 3
      end
    end
  end
  if mode eq 1
    let dfl[bcur] = dpt
    if (dfl[bl] ge 0) & ((bl eq 0) | (dfl[bl-1 + (bl eq 0)] ge 0))
      let mode = 2
    end
  end
  if mode eq 0
    let dsb[bcur] = dpt
    if dpt lt dl
      let bl = bcur + 1
    else
      let bh = bcur
    end
    if bl ge bh
      let mode = 1
    end
  end
* entering the secant: the band whose estimated delay at vsearch is nearer half a period
  if (mode eq 2) & (sec_on eq 0)
    let sec_on = 1
    let band = bl
    if bl gt 0
      if abs(dfl[bl-1] - dl) lt abs(dfl[bl] - dl)
        let band = bl - 1
      end
    end
* its first point is vsearch itself, measured already; the second comes from a slope of
* -200 ps/V, the next ones from the last two points
    let vb = vs
    let db = dfl[band]
    let nsec = 1
    let vcur = vs + (db - dl)/200e-12
    if vcur lt wlo
      let vcur = wlo
    end
    if vcur gt whi
      let vcur = whi
    end
    if (abs(db - dl) lt 1e-12) | (db ge 1)
      let mode = 3
    end
  end
end
if (nbadp gt 0) | (db ge 1)
  echo Error: the line gave no third edge at the lock point (band $&band, VCTRL $&vb)
end
let vlock = vb
let dlk = db

* ---- 3. the code segments at the lock point
let c = band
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
tran $&tstep $&tstp 0 $&tmx
let tt = time
let n = length(tt)
let nm = n - 2
let n1 = n - 1
let ta = tt[0,$&nm]
let tb = tt[1,$&n1]
let dt = tb - ta
let w = v(ph0)
let wa = w[0,$&nm]
let wb = w[1,$&n1]
let cr0 = (wa lt vh)*(wb ge vh)
let cf0 = (wa ge vh)*(wb lt vh)
let tx0 = ta + (vh - wa)*(tb - ta)/((wb - wa) + ((cr0 + cf0) eq 0))
let w = v(ph2)
let wa = w[0,$&nm]
let wb = w[1,$&n1]
let cr2 = (wa lt vh)*(wb ge vh)
let cf2 = (wa ge vh)*(wb lt vh)
let tx2 = ta + (vh - wa)*(tb - ta)/((wb - wa) + ((cr2 + cf2) eq 0))
let w = i(vdd_dac)
let ima = 0.5*(w[0,$&nm] + w[1,$&n1])*dt
let w = i(vdd_line)
let iml = 0.5*(w[0,$&nm] + w[1,$&n1])*dt
let w = v(vbncp)
let vna = 0.5*(w[0,$&nm] + w[1,$&n1])*dt
let vns = w[0,$&nm]
let w = v(vbpcp)
let vpa = 0.5*(w[0,$&nm] + w[1,$&n1])*dt
let vps = w[0,$&nm]
* the phase of the windows: PH0's first rising edge after t_code0 - tper; the phase edges
* (PH0, PH2, both ways) come every quarter period, and each window starts midway between two
let qp = tper/4
let s = cr0*(ta ge tcode - tper)
let e = vecmin(s*tx0 + (1 - s))
let off = e - tcode + qp/2
let off = off - qp*floor(off/qp)
let j = 0
while j lt nseg
  let wa0 = tcode + j*tseg + tseg - tper - qp + off
  let wm = (ta ge wa0)*(ta lt wa0 + tper)
  let s = cr2*wm
  if abs(mean(s)*n1 - 1) gt 0.1
    let nbadw = nbadw + 1
  else
    let r2[j] = mean(s*tx2)/mean(s) - j*tseg
  end
  let s = cf2*wm
  if abs(mean(s)*n1 - 1) gt 0.1
    let nbadw = nbadw + 1
  else
    let f2[j] = mean(s*tx2)/mean(s) - j*tseg
  end
  let s = cr0*wm
  if abs(mean(s)*n1 - 1) gt 0.1
    let nbadw = nbadw + 1
  else
    let r0[j] = mean(s*tx0)/mean(s) - j*tseg
  end
  let s = cf0*wm
  if abs(mean(s)*n1 - 1) gt 0.1
    let nbadw = nbadw + 1
  else
    let f0[j] = mean(s*tx0)/mean(s) - j*tseg
  end
  let span = mean(dt*wm)*n1
  let ida[j] = mean(ima*wm)*n1/span
  let idl[j] = mean(iml*wm)*n1/span
  let vbnm[j] = mean(vna*wm)*n1/span
  let vbpm[j] = mean(vpa*wm)*n1/span
  let x = vecmax(vns*wm - (1 - wm)) - vecmin(vns*wm + (1 - wm))
  let y = vecmax(vps*wm - (1 - wm)) - vecmin(vps*wm + (1 - wm))
  let ripm[j] = x
  if y gt x
    let ripm[j] = y
  end
  let j = j + 1
end
destroy all
if nbadw gt 0
  echo Error: $&nbadw segment windows did not hold one crossing of a phase
end

* ---- figures
* the code-0 reference of each segment, linear between the code-0 segments 0, 10 and 19
let wz = vector(20)
let j = 0
while j lt 20
  let wz[j] = j/10
  if j gt 10
    let wz[j] = (j - 10)/9
  end
  let j = j + 1
end
let lo = vector(20)
let j = 0
while j lt 20
  let lo[j] = (j gt 10)
  let j = j + 1
end
let zr2 = (1 - lo)*((1 - wz)*r2[0] + wz*r2[10]) + lo*((1 - wz)*r2[10] + wz*r2[19])
let zf2 = (1 - lo)*((1 - wz)*f2[0] + wz*f2[10]) + lo*((1 - wz)*f2[10] + wz*f2[19])
let zr0 = (1 - lo)*((1 - wz)*r0[0] + wz*r0[10]) + lo*((1 - wz)*r0[10] + wz*r0[19])
let zf0 = (1 - lo)*((1 - wz)*f0[0] + wz*f0[10]) + lo*((1 - wz)*f0[10] + wz*f0[19])
let dr = (r2 - zr2)*1e12
let df = (f2 - zf2)*1e12
let mv = (df - dr)/2
let dr0 = (r0 - zr0)*1e12
let df0 = (f0 - zf0)*1e12
let rp = vector(8)
let rp[0] = abs(r2[10] - r2[0])
let rp[1] = abs(r2[19] - r2[0])
let rp[2] = abs(f2[10] - f2[0])
let rp[3] = abs(f2[19] - f2[0])
let rp[4] = abs(r0[10] - r0[0])
let rp[5] = abs(r0[19] - r0[0])
let rp[6] = abs(f0[10] - f0[0])
let rp[7] = abs(f0[19] - f0[0])
let repeat_ps = vecmax(rp)*1e12
* segment indexes: 0:0 1:+0 2:+1 3:-1 4:+2 5:-2 6:+4 7:-4 8:+8 9:-8 10:0 11:+15 12:-15 13:+16
* 14:-16 15:+31 16:-31 17:t0 +31 18:t0 -31 19:0
let step_ps = (mv[2] - mv[3])/2
let duty_step_pct = 2*step_ps*1e-12/tper*100
let lsb_fs_pos_ps = mv[15]/31
let lsb_fs_neg_ps = -mv[16]/31
let range_pos_ps = mv[15]
let range_neg_ps = mv[16]
let rise_p31_ps = dr[15]
let fall_p31_ps = df[15]
let rise_m31_ps = dr[16]
let fall_m31_ps = df[16]
let range_t0_pos_ps = (df0[17] - dr0[17])/2
let range_t0_neg_ps = (df0[18] - dr0[18])/2
let zero_sign_ps = abs(dr[1])
if abs(df[1]) gt zero_sign_ps
  let zero_sign_ps = abs(df[1])
end
* monotonic in time: the 15 codes in signed order -31 ... +31
let ord = vector(15)
let ord[0] = 16
let ord[1] = 14
let ord[2] = 12
let ord[3] = 9
let ord[4] = 7
let ord[5] = 5
let ord[6] = 3
let ord[7] = 0
let ord[8] = 2
let ord[9] = 4
let ord[10] = 6
let ord[11] = 8
let ord[12] = 11
let ord[13] = 13
let ord[14] = 15
let mono_mv = 1
let monotonic_rise = 1
let monotonic_fall = 1
let k = 1
while k lt 15
  let ia = ord[k-1]
  let ib = ord[k]
  if mv[ib] le mv[ia]
    let mono_mv = 0
  end
  if dr[ib] ge dr[ia]
    let monotonic_rise = 0
  end
  if df[ib] le df[ia]
    let monotonic_fall = 0
  end
  let k = k + 1
end
* move DNL at 0 to +-1 and +-15 to +-16, against each sign's end-point LSB
let dnl_t_lsb = abs(mv[2]/lsb_fs_pos_ps - 1)
let x = abs(-mv[3]/lsb_fs_neg_ps - 1)
if x gt dnl_t_lsb
  let dnl_t_lsb = x
end
let x = abs((mv[13] - mv[11])/lsb_fs_pos_ps - 1)
if x gt dnl_t_lsb
  let dnl_t_lsb = x
end
let x = abs((mv[12] - mv[14])/lsb_fs_neg_ps - 1)
if x gt dnl_t_lsb
  let dnl_t_lsb = x
end
* DC: signed code order -31 ... +31: k = 31 ... 1 (S = 0), then 0, then 33 ... 63 (S = 1)
let isg = vector(63)
let k = 0
while k lt 31
  let isg[k] = idc[31 - k]
  let k = k + 1
end
let isg[31] = idc[0]
let k = 1
while k lt 32
  let isg[31 + k] = idc[32 + k]
  let k = k + 1
end
let ilsb_src = (idc[63] - idc[32])/31
let ilsb_snk = (idc[0] - idc[31])/31
let ilsb_ua = (ilsb_src + ilsb_snk)/2*1e6
let ifs_src_ua = idc[63]*1e6
let ifs_snk_ua = -idc[31]*1e6
let ileak_code0_na = abs(idc[0])*1e9
if abs(idc[32]) gt abs(idc[0])
  let ileak_code0_na = abs(idc[32])*1e9
end
let mono_dc = 1
let dnl_lsb = 0
let k = 1
while k lt 63
  let st = isg[k] - isg[k-1]
  if st le 0
    let mono_dc = 0
  end
  let x = abs(st/ilsb_snk - 1)
  if k gt 31
    let x = abs(st/ilsb_src - 1)
  end
  if x gt dnl_lsb
    let dnl_lsb = x
  end
  let k = k + 1
end
let monotonic = mono_mv*mono_dc
* power: the supply currents are negative where a source delivers
let p_p31 = -vddv*((ida[15] - ida[0]) + (idl[15] - idl[0]))
let p_m31 = -vddv*((ida[16] - ida[0]) + (idl[16] - idl[0]))
let power_uw = p_p31*1e6
if p_m31 gt p_p31
  let power_uw = p_m31*1e6
end
let power_zero_uw = -vddv*ida[0]*1e6
let bias_shift_mv = 0
let j = 1
while j lt 20
  let x = abs(vbnm[j] - vbnm[0])*1e3
  if x gt bias_shift_mv
    let bias_shift_mv = x
  end
  let x = abs(vbpm[j] - vbpm[0])*1e3
  if x gt bias_shift_mv
    let bias_shift_mv = x
  end
  let j = j + 1
end
let bias_ripple_mv = vecmax(ripm)*1e3
let band_used = band
let vctrl_used_v = vlock
let line_delay_ps = dlk*1e12
* the edge shifts of every segment (ps), and the DC current of every code (uA), for the datasheet
let j = 0
while j lt 20
  let a = dr[j]
  let b = df[j]
  let m = mv[j]
  let a0 = dr0[j]
  let b0 = df0[j]
  let vn = (vbnm[j] - vbnm[0])*1e3
  let vp = (vbpm[j] - vbpm[0])*1e3
  echo segment $&j rise_ps $&a fall_ps $&b move_ps $&m rise_t0_ps $&a0 fall_t0_ps $&b0 dvbncp_mv $&vn dvbpcp_mv $&vp
  let j = j + 1
end
let k = 0
while k lt 64
  let x = idc[k]*1e6
  echo dc_code $&k iout_ua $&x
  let k = k + 1
end
echo "step_ps = $&step_ps"
echo "duty_step_pct = $&duty_step_pct"
echo "lsb_fs_pos_ps = $&lsb_fs_pos_ps"
echo "lsb_fs_neg_ps = $&lsb_fs_neg_ps"
echo "range_pos_ps = $&range_pos_ps"
echo "range_neg_ps = $&range_neg_ps"
echo "rise_p31_ps = $&rise_p31_ps"
echo "fall_p31_ps = $&fall_p31_ps"
echo "rise_m31_ps = $&rise_m31_ps"
echo "fall_m31_ps = $&fall_m31_ps"
echo "monotonic = $&monotonic"
echo "monotonic_rise = $&monotonic_rise"
echo "monotonic_fall = $&monotonic_fall"
echo "dnl_lsb = $&dnl_lsb"
echo "dnl_t_lsb = $&dnl_t_lsb"
echo "ilsb_ua = $&ilsb_ua"
echo "ifs_src_ua = $&ifs_src_ua"
echo "ifs_snk_ua = $&ifs_snk_ua"
echo "ileak_code0_na = $&ileak_code0_na"
echo "zero_sign_ps = $&zero_sign_ps"
echo "repeat_ps = $&repeat_ps"
echo "power_uw = $&power_uw"
echo "power_zero_uw = $&power_zero_uw"
echo "bias_shift_mv = $&bias_shift_mv"
echo "bias_ripple_mv = $&bias_ripple_mv"
echo "range_t0_pos_ps = $&range_t0_pos_ps"
echo "range_t0_neg_ps = $&range_t0_neg_ps"
echo "band_used = $&band_used"
echo "vctrl_used_v = $&vctrl_used_v"
echo "line_delay_ps = $&line_delay_ps"
echo "devices = $&ndev"
.endc
.end
