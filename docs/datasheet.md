# KNIQ datasheet

2 to 4 GHz quadrature clock generator for the quarter-rate transmitter of a 16 Gb/s serial link,
ASAP7 0.7 V FinFET (predictive models, pre-layout). This page describes the product as it is in
this tree. How each figure is measured is in `docs/verification.md`; what was tried and why it
failed is in the design notes (`docs/notes/`), cited by title; open items are in
`signoff/pending`, cited by key.

Sources of figures: **T** transistors (ngspice, ASAP7 BSIM-CMG, schematics with estimated wire
loads), **M** the model with parameters from transistor block runs, **E** an estimate (model with
transistor sensitivities and `.noise`), **STA** the flow's static timing with the kit's Liberty.

## 1. Overview and features

KNIQ takes the link clock and gives the serializer four phases, PH0, PH90, PH180 and PH270, 90
degrees apart at the input frequency.

- Delay-locked loop: four differential current-starved delay cells with cross-coupled latches,
  locked to half a period on both input edges by two tri-state PFDs, each with its own
  current-steering charge pump into one MOS loop capacitor: T/2 whatever the input's duty.
- Four phases from taps every two cells; loop-side and phase-side tap outputs are separate nodes.
- 4-bit capacitor band code found by two binary searches at VMID, one on each PFD's decision; a
  trial in which the line passes no clock (FBACT still) reads late.
- Pump current from a table indexed by band and rate, for about 45 MHz of loop bandwidth (model:
  bench model's block-figure loop; not compared with the transistor loop (model_agreement is bench loop's step model)).
- Per-phase trim: a 9-bit duty DAC and a 7-bit shift DAC on each buffer input; a four-slice chopped
  detector (stacked source-coupled pairs, self-biased common mode) and a comparator a slice.
- Logic in SystemVerilog (kniq_ctrl): sequencer, band search, lock and loss of lock, the trim,
  registers with normal, hold and bypass modes, status flags, refused-write errors.
- A phase-domain model and a cycle-accurate mirror of the logic in Python. 2.20 mW at 4 GHz, tt.

## 2. Block diagram

```
 CKP/CKN (link clock, through its source impedance)
   |
 kniq_line: kniq_rx -> cell s -> cell 0 -> cell 1 -> cell 2 -> cell 3 -> cell 4 -> dummy cell
            (each cell a kniq_dcell with its kniq_bandcap on B[3:0]; a kniq_tap on each of the
             12 cell outputs; the line t0 -> t4 locked to half a period)
   |  loop side of the taps:  ref (t0p)   ref_n (t0n)   fb (t4n)    fb_n (t4p)
   |  phase side of the taps: bi0 (t0p)   bi90 (t2p)    bi180 (t0n) bi270 (t2n)
   |
 ref,   fb   --> kniq_pfd (rising edges)  -- UP/DN --> kniq_cp --+
 ref_n, fb_n --> kniq_pfd (falling edges) -- UP/DN --> kniq_cp --+--> VCTRL, kniq_lcap
                 CLR of both PFDs = PRESET or not EN (kit cells)  |
 EARLY (rising-edge PFD), EARLY_N (falling-edge PFD) --> logic     v
 fb --> 2 INVx1 --> 4 kit toggle flip-flops --> FBACT (FB / 16, the line's activity) --> logic
                          kniq_bias: VBN/VBP --> cells; VBNCP/VBPCP --> pumps, detector slices;
                                     VMID --> pumps (preset level of VCTRL)
 receiver --> kit INVx1 (CKD) --> kniq_div8 --> CKL (input / 8, in every band): logic, comparators
 ref, fb, ref_n, fb_n each drive a kit INVx1 pair and a flip-flop (equal loop-side loads)

 bi0   --> kniq_buf --> PH0      on each bi node, and nothing else there:
 bi90  --> kniq_buf --> PH90       kniq_ddac (duty; a 9-bit code DUk a phase)
 bi180 --> kniq_buf --> PH180      kniq_sdac (shift; a 7-bit code SHk a phase, gated by PHk)
 bi270 --> kniq_buf --> PH270    8 fF on each phase

 PHk, PHk+1 --> kniq_qdet_pp slice k (SEL[1:0], one SEL for the four) --> kniq_cmp (CKL) --> DETk
 kniq_ctrl --> B[3:0], ICP[3:0], PRESET, EN, SEL[1:0], DU0..DU3, SH0..SH3 (each through kit cells)
```

## 3. Pins

### kniq_ana (the analog IP; cells/kniq_ana.sp)

| Pin | Dir | Domain | Function |
|---|---|---|---|
| CKP, CKN | in | input clock | 2 to 4 GHz, differential, through its source impedance |
| PH0, PH90, PH180, PH270 | out | phases | full-swing CMOS into 8 fF each; PH180 is PH0's complement |
| CKL | out | CKL | input / 8 from the receiver, in every band: clock of kniq_ctrl and of the comparators |
| EARLY, EARLY_N | out | CKL (resynchronised) | rising- and falling-edge PFDs' decisions (1: FB before REF) |
| FBACT | out | CKL (resynchronised) | FB / 16: toggles once a CKL cycle while the line passes the input, still when it passes none |
| DET0..DET3 | out | CKL | slice k's comparator bit |
| B0..B3 | in | static | band code, B3 the MSB, a larger code slower |
| ICP0..ICP3 | in | static | both pumps' code: Icp = (1 + code) x I_step |
| PRESET | in | CKL | 1: VCTRL to VMID, both PFDs cleared |
| EN | in | static | 1: bias on |
| SEL0, SEL1 | in | CKL | the slices' mode (section 7.11) |
| DUk_0..DUk_8, SHk_0..SHk_6 | in | CKL | duty (256 middle) and shift (64 middle) codes of PHk, offset binary |
| VDD, VSS | supply | | 0.7 V +- 5 % |

Code and control inputs are driven by kit cells. Inside: the loop nodes `ref`, `fb`, `ref_n`,
`fb_n` and the buffer inputs `bi0` to `bi270`, each seen only by its buffer and its two DACs.

### kniq_ctrl (the logic; rtl/kniq_ctrl.sv, source list rtl/kniq_ctrl.f)

| Port | Dir | Width | What |
|---|---|---|---|
| clk_i | in | 1 | CKL |
| rst_ni | in | 1 | reset, active low |
| early_i | in | 1 | EARLY from the rising-edge PFD (1: FB before REF, the line too fast for its balance, (1 - duty) x T); two flip-flops resynchronise it |
| early_n_i | in | 1 | EARLY_N from the falling-edge PFD (1: FB_N before REF_N, the line too fast for its balance, duty x T); two flip-flops resynchronise it; read by the band search only |
| fbact_i | in | 1 | FBACT; two flip-flops resynchronise it; read by the band search only |
| det_i | in | 4 | DET[3:0], slice k's comparator bit (clocked by CKL), used as it is by the trim |
| band_o | out | 4 | band code B[3:0] |
| icp_o | out | 4 | pump current code ICP[3:0] |
| preset_o | out | 1 | PRESET (VCTRL to VMID, PFDs cleared) |
| en_o | out | 1 | EN (bias on) |
| sel_o | out | 2 | SEL[1:0] of the four detector slices |
| du_o | out | 36 | {DU3, DU2, DU1, DU0}: the duty codes of PH0 (bits 8:0) .. PH270 (bits 35:27), 9 bits each, offset binary, 256 the middle, a larger code a longer high time |
| sh_o | out | 28 | {SH3, SH2, SH1, SH0}: the shift codes of PH0 (bits 6:0) .. PH270, 7 bits each, 64 the middle, a larger code both edges earlier |
| lock_o, lol_o, cal_fail_o, done_o | out | 1 each | lock; loss of lock (sticky); failed calibration (codes parked); calibration done |
| reg_addr_i, reg_wdata_i, reg_we_i, reg_rdata_o | in, in, in, out | 6, 8, 1, 8 | register port (below); the read data registered, one cycle after its address |

Every constant (waits, windows, steps, lock counts, the register map, the pump table, the trim's
constants) is in `rtl/kniq_pkg.sv`; `model/kniq/rtlparams.py` reads it for the Python mirror.

### How they connect

kniq_ctrl's band_o, icp_o, preset_o, en_o, sel_o, du_o and sh_o drive kniq_ana's B, ICP, PRESET,
EN, SEL, DUk and SHk through kit cells (one kit inverter a bit in the benches); kniq_ana's CKL is
clk_i, EARLY, EARLY_N and FBACT are early_i, early_n_i and fbact_i, DET0..DET3 are det_i[3:0]. rst_ni and the
register port come from the parent's logic on CKL. CKL is the receiver's output divided by 8: it
runs while the input runs, in every band. kniq_ctrl holds EN high from reset (no power-down).

## 4. Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 0.665 | 0.70 | 0.735 | V |
| Temperature | 0 | 25 | 100 | C |
| Input frequency | 2.0 | | 4.0 | GHz |
| Input duty | 40 | 50 | 60 | % |
| Load on each phase | | 8 | | fF |
| Logic clock CKL (input / 8) | 250 | | 500 | MHz |

Corners run: tt_0.70V_25C, ss_0.665V_100C, ff_0.735V_0C (process, supply, temperature); bench line
also runs each corner at 0 and 100 C. Mismatch: each device's threshold offset drawn with sigma
20 mV / sqrt(nfin) (the kit has no mismatch models; fixed seeds). Ideal R and C carry a 20 %
spread (`r_scale`, `c_scale`), every local net 0.15 fF (`c_wire`).

## 5. Electrical characteristics

Runs: **CI**, the clean-clone `bash .ci/run` on commit 312fff0 (spec 25 of 27, faults 4 of 4;
then bench lock_mm); **quad F**, bench quad at tt on seeds 1 to 8 (tree 2a94556; seed 8 failed) and **duty E**,
bench duty in the CI run of 6d1f302, both on the earlier trim and phase path. Limits are the
specification's.

| Figure (row) | Limit | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | Src | Run | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency, any band (range_low), 0 / 100 C | <= 2.0 GHz | 0.91 / 1.02 GHz | 0.60 / 0.67 GHz | 1.43 / 1.62 GHz | T | CI | met |
| Highest frequency, any band (range_high), 0 / 100 C | >= 4.0 GHz | 7.26 / 6.72 GHz | 5.63 / 5.27 GHz | 9.35 / 8.64 GHz | T | CI | met |
| Least overlap of adjacent bands (band_overlap), 0 / 100 C | >= 10 % | 67.2 / 58.0 % | 48.3 / 33.7 % | 77.8 / 71.3 % | T | CI | met |
| Quadrature error after trim, 3 sigma (quadrature_trimmed) | <= 2 ps | 9.47 ps (7 seeds) | not run | not run | T | quad F | not met: quadrature_trimmed |
| Quadrature error before trim (reported) | | 24.83 ps (7 seeds) | not run | not run | T | quad F | reported |
| Duty after trim, 40 to 60 % input (duty_trimmed) | 49 to 51 % | 16 of 20 values | 16 of 20 | 16 of 20 | T | duty E | not met: duty_trimmed |
| Loop bandwidth at 2 GHz (bandwidth_2ghz) | 20 to 100 MHz | 43.3 MHz | 45.7 MHz | 40.7 MHz | M | CI | met |
| Loop bandwidth at 4 GHz (bandwidth_4ghz) | 20 to 100 MHz | 53.3 MHz | 36.3 MHz | 47.0 MHz | M | CI | met |
| Deterministic jitter, 10 mV pp at 200 MHz on VDD (deterministic_jitter) | <= 4 ps pp | 1.59 ps | 1.34 ps | 1.26 ps | T | CI | met |
| Added random jitter, 1 MHz to 2 GHz (random_jitter) | <= 0.5 ps rms | 0.419 ps | 0.468 ps | 0.337 ps | E | CI | met |
| Cold start at 2 GHz, nominal plant (cold_start) | <= 3 us | 1.876 us | 1.868 us | 1.476 us | M | CI | met |
| Cold start over 200 plants: p90 / slowest done / done | | 2.300 / 2.516 us / 196 | 2.232 / 2.596 us / 191 | 2.312 / 2.588 us / 190 | M | CI | cold-start-spread |
| Power at 4 GHz (power) | <= 4 mW at tt | 2.20 mW | 1.71 mW | 3.11 mW | T | CI | met |
| Lock error, last 20 cycles (lock_error) | <= 10 ps | 2.02 ps | 0.25 ps | 2.19 ps | T | CI | met |
| Lock wander, last 20 cycles (lock_wander) | <= 2 ps | 0.188 ps | 0.118 ps | 0.138 ps | T | CI | met |
| Band search's band, 4 GHz, 40 and 60 % input: lock error (band_search_duty_lock, project row) | <= 10 ps | 2.53 ps (band 3) | 0.53 ps (band 1) | 2.21 ps (band 6) | T, RTL | CI (bench bsearch) | met |
| The same: lock wander (band_search_duty_wander, project row) | <= 2 ps | 0.005 ps | 0.051 ps | 0.083 ps | T, RTL | CI (bench bsearch) | met |
| Static phase error at lock (reported) | | -1.89 ps | +0.21 ps | -2.07 ps | T | CI | loop-static-error-1ps |
| Model against transistors, 40 ps step (model_agreement) | <= 20 % | 5.08 % | 9.71 % | 8.09 % | M, T | CI | met |
| Logic bench failures (logic_bench) | 0 | 0 of 482 checks, 20 listed misses | | | RTL, M | CI | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL | CI | met |
| Router violations (flow_route) | 0 | 0 | | | STA | CI | met |
| Clock period (flow_period) | <= 2.0 ns | 2.0 ns | | | STA | CI | met |
| Derate (flow_derate) | >= 5 % | 5 % | | | STA | CI | met |
| Setup / hold slack, slow Liberty SS 0.63 V 100 C | >= 0 | 187.15 / 66.15 ps | | | STA | CI | met |
| Setup / hold slack, fast Liberty FF 0.77 V 0 C | >= 0 | 818.29 / 30.16 ps | | | STA | CI | met |
| Spacing errors at the loop's lock, PH0->90 / 90->180 / 180->270 / 270->0 (reported) | | -1.63 / +1.63 / -1.62 / +1.62 ps | +0.04 / -0.04 / +0.04 / -0.04 ps | -1.51 / +1.51 / -1.51 / +1.51 ps | T | CI (bench loop) | loop-tap-skew |
| Duties at the loop's lock, PH0 / 90 / 180 / 270, 50 % input (reported) | | 48.6 / 48.5 / 48.6 / 48.5 % | 48.6 % each | 48.6 / 48.5 / 48.6 / 48.5 % | T | CI (bench loop) | |
| Worst spacing error with the line set to half a period, no loop (reported) | | 0.14 ps | 0.07 ps | 0.07 ps | T | line --skew, 97d63b6 | |
| Loop start from VMID (reported; the figure asks >= 20 ps) | | -16.72 ps | -5.41 ps | -19.77 ps | T | CI (bench loop) | loop-start-20ps |
| Logic cold start at 2 / 3 / 4 GHz, 50 % input | | 1.876 / 1.219 / 0.826 us | 1.868 / 1.272 / 0.954 us | 1.476 / 1.661 / 0.914 us | RTL, M | CI (bench logic) | trim-count-settling |

Random jitter at ss by source (bench model, CI): delay cells 0.304, taps 0.193, shaping cell 0.173,
trim DACs 0.167, bias 0.078 / 0.104 (VBN / VBP), buffers 0.094, receiver 0.071 ps.

Loop bandwidth rows (bandwidth_2ghz, bandwidth_4ghz): bench model's block-figure loop; not compared with the transistor loop (model_agreement is bench loop's step model).

Stretch row (quadrature error after trim <= 1 ps): not met (the row above).

## 6. Typical performance

![Tuning curves of the 16 bands at tt, 25 C, seven VCTRL points a band across the pump's window (bench line on the netlists of commit 312fff0, `tclsh scripts/deck.tcl line tt_0.70V_25C 1 --points 7`, transistors; scripts/plots.py)](plots/tuning_curves_tt.png)

![Lock transient at tt, 4 GHz: the phase error at both PFDs from PRESET's release, kniq_ctrl in d_cosim, and the 40 ps input step (bench loop in the CI run of 312fff0, transistors; scripts/plots.py on its loop_trace.txt)](plots/lock_transient_tt.png)

![Phase noise by source at tt, the worst phase (bench noise on the netlists of commit 97d63b6, band 2 at VCTRL 0.249 V, a = 0.065: transistor sensitivities and .noise, the combination an estimate; scripts/phase_noise_plot.py)](plots/phase_noise_tt.png)

![The routed kniq_ctrl (bench flow's GDS, CI run of 312fff0: cells, M1 to M6; scripts/layout_plot.py)](plots/logic_layout.png)

The noise plot is bench noise's, at its fixed a = 0.065 (0.414 ps rms); the row, bench model's.

## 7. Blocks

One leaf block a file, `cells/NAME.sp`; parents `kniq_line` and `kniq_ana`. Each header gives the
topology, the reasons for the sizes and the measured figures. A higher VCTRL makes the line faster;
UP sources into VCTRL, DN sinks.

### 7.1 Line (kniq_rx, kniq_dcell, kniq_bandcap, kniq_line; bench line)

kniq_rx: two two-inverter chains (lvt 4 then 12 fins) with weak cross-coupled pairs. kniq_dcell:
two starved inverters (lvt 12-fin inputs, l=40n 16-fin heads on VBP and feet on VBN) and a
cross-coupled latch. kniq_bandcap: (B3..B0) x 1.24 fF switched onto each output, plus 0.46 fF
fixed. kniq_line: receiver, a shaping cell, cells 0 to 4 (t0 to t4), a dummy cell on t4, a band
switch on each, a kniq_tap on every cell output and CKD (the receiver's output through a kit INVx1). Bench line (CI, T): the pump's window by its
own DC search; f = 1 / (2 x delay t0 to t4); harmonic margin 3 x delay(top) / delay(bottom):

| Corner | Temp | Window | Range | Least overlap | Harmonic margin | 4 GHz: band, lock, gain | 2 GHz: band, lock, gain |
|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 0 C | 0.115 to 0.522 V | 0.91 to 7.26 GHz | 67.2 % | 1.72 | 2, 0.260 V, -267 ps/V | 7, 0.283 V, -532 ps/V |
| tt_0.70V_25C | 100 C | 0.148 to 0.502 V | 1.02 to 6.72 GHz | 58.0 % | 1.99 | 2, 0.205 V, -183 ps/V | 8, 0.303 V, -376 ps/V |
| ss_0.665V_100C | 0 C | 0.111 to 0.489 V | 0.60 to 5.63 GHz | 48.3 % | 1.81 | 1, 0.308 V, -247 ps/V | 4, 0.298 V, -516 ps/V |
| ss_0.665V_100C | 100 C | 0.144 to 0.468 V | 0.67 to 5.27 GHz | 33.7 % | 2.06 | 1, 0.270 V, -185 ps/V | 4, 0.258 V, -381 ps/V |
| ff_0.735V_0C | 0 C | 0.121 to 0.553 V | 1.43 to 9.35 GHz | 77.8 % | 1.67 | 4, 0.254 V, -257 ps/V | 13, 0.286 V, -518 ps/V |
| ff_0.735V_0C | 100 C | 0.155 to 0.534 V | 1.62 to 8.64 GHz | 71.3 % | 1.96 | 4, 0.195 V, -174 ps/V | 15, 0.300 V, -375 ps/V |

Output spacings with every tap's real load at the 4 GHz lock point, no loop: section 5 (`make
line-skew`).

### 7.2 Tap stage (kniq_tap)

Two independent two-inverter paths from each cell output: the loop side (slvt 1/1, lvt 3/3) to a
PFD input and a divider, edges of 11.1 / 9.1 ps; the phase side (slvt 3/3, lvt 6/6) to a buffer
input bi, the slow node that the trim DACs move, with everything on it six times the 1-fin design's
(design note "Random jitter: the trim DACs and the phase path's loads"). A cell sees 2 + 6 slvt
fins. What hangs on bi reaches the loop only through the two inverters' gate-drain capacitance.

### 7.3 Bias (kniq_bias)

A resistor reference (Rref x r_scale) into 16 unit diodes makes VBNCP (NMOS sinks) and, through 16
mirrored units, VBPCP (PMOS sources): a unit (`nmos_lvt` or `pmos_lvt` l=40n nfin=2) carries
I_U = 4 uA at tt. VMID = 0.47 VDD from a 112k / 100k divider. VBN and VBP, the cells' starving
biases, come from VCTRL through a degenerated replica. Filters 0.5 pF (VBNCP to VSS), 0.3 pF (VBP
to VDD), 0.2 pF (VBN to VSS). EN low turns every current off. DC at tt (block alone, T): VBNCP
0.312 V, VBPCP 0.362 V, VMID 0.325 V; a unit sinks 4.09 uA, sources 4.12 uA; 471 / 570 / 677 uA at
VCTRL 0.20 / 0.325 / 0.45 V. Bias path delay with the line as load (bench model, CI): dead time 42
/ 69 / 24 ps and time constant 193 / 323 / 108 ps at tt / ss / ff.

### 7.4 PFD (kniq_pfd; bench pfd, 4 GHz, the pump as its load)

Two dynamic edge cells (precharged up_pre, fired by the buffered REF or FB through an 8 + 8-fin
stack and an 8-fin pull-up, cleared by rst) with weak keepers; UP/UPB and DN/DNB through two
stages each (a 2-fin always-on transmission gate aligns UP with UPB), 8-fin output inverters for
the pump's 24-fin steering gates. Reset: rst = AND(up_i, dn_i) OR CLR through two kit NAND2xp5 in
parallel with swapped inputs (equal loads on up_i and dn_i) and an lvt NAND of its own with CLR.
EARLY: a kit DFFHQNx1 samples FB on REF, with dummy inverters for equal loads. Run: `signoff sim
signoff/kniq.toml pfd --corner C` on commit 25125da's cell, T.

| Corner | Gain near zero | Slope beyond 10 ps | Width offset (UP wider) | Bow | Reset pulse | Dead zone | EARLY, CLR |
|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 1.030 | 1.005 | 0.84 ps | 0.39 ps | 26.7 ps | none down to 0.5 ps | correct; UP, DN <= 0.16 mV |
| ss_0.665V_100C | 1.035 | 1.007 | 1.33 ps | 0.56 ps | 35.3 ps | none down to 0.5 ps | correct; 0.15 mV |
| ff_0.735V_0C | 1.030 | 1.006 | 0.56 ps | 0.35 ps | 21.6 ps | none down to 0.5 ps | correct; 0.20 mV |

The reset pulse turns the pumps' up-to-down mismatch into phase. The width offset is not the
loop's static error: the loop integrates charge (section 5).

### 7.5 Charge pump (kniq_cp; bench pump)

Current-steering: sink slices (nmos_lvt l=40n, 2 units always on and 2, 4, 8, 16 units on
ICP0..ICP3, gates switched to VBNCP or VSS) and the same source slices in pmos_lvt on vpg;
transmission-gate steering (24 + 24 fins) to VCTRL on UP/DN or to a dummy node dum held at VCTRL
by a unity-gain buffer. A replica of one code step (2 units each side) and a PMOS-pair matching
amplifier set vpg so that up and down currents are equal at VCTRL. PRESET drives VCTRL to VMID
through the buffer. Two pumps in kniq_ana, one a PFD, at the same code. Run: `signoff sim
signoff/kniq.toml pump --corner C` on the committed pump, T. Window: the range of VCTRL around
VMID where |Iup - Idn| / max <= 10 %, the narrowest of codes 0, 8, 15.

| Corner | VMID | Window | I_step | Code 8 up / down at VMID | Code 15 | Supply (code 8, UP) | Preset from 0.05 V |
|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 0.325 V | 0.123 to 0.517 V | 8.07 uA | 72.67 / 72.58 uA | 128.4 uA | 123.8 uA | 3.31 ns |
| ss_0.665V_100C | 0.307 V | 0.144 to 0.469 V | 6.2 uA | 56.15 / 55.87 uA | 98.8 uA | 95.9 uA | 2.81 ns |
| ff_0.735V_0C | 0.341 V | 0.121 to 0.553 V | 11.0 uA | 98.81 / 98.67 uA | 174.6 uA | 168.4 uA | 3.30 ns |

Under mismatch the pumps' current mismatch sets the loop's static error (section 7.7 and
signoff/pending, loop-static-mismatch).

### 7.6 Loop capacitor (kniq_lcap)

One nmos_slvt l=200n nfin=500, gate on VCTRL, the rest on VSS. Capacitance (bench pump, charge over
10 mV, T), fF:

| Corner | 0.15 V | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 35 | 83 | 129 | 158 | 177 | 191 | 202 | 209 |
| ss_0.665V_100C | 42 | 75 | 103 | 122 | 134 | 143 | 150 | 156 |
| ff_0.735V_0C | 38 | 102 | 168 | 213 | 243 | 265 | 281 | 293 |

### 7.7 The loop (kniq_ana; benches loop and model)

Each input cycle has two comparisons half a period apart; each moves VCTRL by Icp (Kpfd e) / C, so
the gain a comparison is a = Kpfd Icp |Kdl| / C. Bench model's figures at the band its search
picks (CI; M from T block runs): its block-figure loop, which gives section 5's bandwidths; not
compared with the transistor loop (model_agreement is bench loop's step model).

| | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| 4 GHz: band, ICP code; Kdl, C; a; time constant | 2, 2; -243 ps/V, 126 fF; 0.047; 2.29 ns | 1, 2; -181 ps/V, 109 fF; 0.032; 3.35 ns | 5, 2; -255 ps/V, 216 fF; 0.040; 2.91 ns |
| 2 GHz: band, ICP code; Kdl, C; a; time constant | 8, 2; -492 ps/V, 161 fF; 0.076; 2.86 ns | 5, 3; -388 ps/V, 119 fF; 0.084; 2.30 ns | 15, 2; -479 ps/V, 235 fF; 0.069; 3.31 ns |
| Kpfd; width offset | 1.030; 0.17 ps | 1.033; 0.42 ps | 1.029; 0.18 ps |

Bench loop (CI, T): the whole kniq_ana with kniq_ctrl in d_cosim on a short schedule, 4 GHz,
50 % input, the pump code from the logic's table, the trim from the codes where it settles on the
corner's nominal plant. The spacings alternate with the static error, since PH180 is PH0's
complement.

Under threshold mismatch (bench lock_mm in CI, T: the lock deck's zero, both PFDs, both pumps and
the bias with each seed's offsets, 20 seeds at tt, 8 at ss and ff):

| | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| no mismatch; mean; sigma | -1.92; -2.98; 6.91 ps | +0.21; +1.28; 2.97 ps | -2.30; -2.04; 1.68 ps |
| worst seed; seeds beyond 5 ps | 15: -25.05 ps; 4 | 3: +5.71 ps; 2 | 5: -4.57 ps; 0 |
| worst seed without the pumps' / slices' / amplifier's / PFDs' offsets | -1.33 / -12.09 / -6.39 / -25.75 ps | +2.06 / -2.99 / +13.36 / +3.21 ps | -2.63 / -1.53 / -4.01 / -4.24 ps |

The pumps' current mismatch, through the PFD's reset pulse, sets the spread (design note "Pump:
current sources sized for matching").

### 7.8 Divider (kniq_div8; bench div)

Three TSPC toggle stages (lvt, 2 fins) on CKD and a kit BUFx2 on CKO; starts from any of its 8 states.
Run: `signoff sim signoff/kniq.toml div --corner C`, T.

| Corner | Ratio at 1.5 / 2 / 4 / 5 GHz | Duty at 4 GHz | Current at 2 / 4 GHz | CKO rise / fall |
|---|---|---|---|---|
| tt_0.70V_25C | 8 / 8 / 8 / 8 | 49.83 % | 3.85 / 7.68 uA | 12.0 / 9.9 ps |
| ss_0.665V_100C | 8 / 8 / 8 / 8 | 49.76 % | 3.52 / 6.96 uA | 17.4 / 14.1 ps |
| ff_0.735V_0C | 8 / 8 / 8 / 8 | 49.87 % | 4.41 / 8.78 uA | 9.2 / 7.9 ps |

### 7.9 Output buffer (kniq_buf; bench buf, 4 GHz, 8 fF + 1 fF)

Two slvt inverters, 24/24 then 10 N / 12 P fins, non-inverting. Bench buf (`signoff sim
signoff/kniq.toml buf --corner C`, T) on this buffer, from its kit INVxp33 source: rise / fall
12.41 / 11.81, 18.51 / 16.34, 9.23 / 9.19 ps, input load 1.93 / 1.22 / 2.77 fF, 64 / 62 / 77 uW at
tt / ss / ff; that source no longer gives it a fair input (43.2 / 35.8 / 46.1 % duty), so the
buffer's own duty offset is not measured (signoff/pending, buf-duty-offset-earlier-stage).

### 7.10 Trim actuators (kniq_ddac, kniq_sdac; bench act)

kniq_ddac (duty; 20 transistors): an R-2R ladder (12.5 / 25 kohm, 16-fin drivers) into gate
dividers with 40 fF on each gate (the random-jitter row sets them), a pmos_sram source and an
nmos_sram sink (18 fins) on bi, 10.5 fF fixed there; 37.5 uA at the middle code (tt). kniq_sdac
(shift; 36 transistors): two ladders into two buses of sram devices, switched onto bi by PHk; 198
to 205 uA. Runs: bench act `--part nominal` on the netlists of 97d63b6, 4 GHz, T; moves against
the middle code.

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Duty: high time at 511 / 0 | +42.50 / -40.04 ps | +57.94 / -50.62 ps | +35.71 / -50.30 ps |
| Duty: LSB; one-code steps | 0.162 ps; 0.028 to 0.776 ps | 0.212 ps; 0.080 to 0.729 ps | 0.168 ps; 0.018 to 1.623 ps |
| Duty: monotonic (high time, both edges) | yes | yes | yes |
| Shift: at 127 / 0 (earlier positive) | +19.91 / -22.11 ps | +26.16 / -24.30 ps | +14.17 / -19.77 ps |
| Shift: LSB; one-code steps (largest / smallest) | 0.331 ps; 0.249 to 0.589 ps (2.36) | 0.397 ps; 0.224 to 1.105 ps (4.93) | 0.267 ps; 0.131 to 0.376 ps (2.87) |
| Shift: monotonic (shift; rising; falling) | yes; yes; yes | yes; yes; yes | yes; yes; yes |
| Shift: span of the high time over the codes | 3.88 ps | 9.38 ps | 5.25 ps |

DC monotonicity under mismatch (`--part mismatch`, 5 seeds) is not measured on these DACs
(signoff/pending, act-mismatch-present-cells).

Bench stall ran on an earlier phase path only (section 14).

### 7.11 Per-phase detector and comparator (kniq_qdet_pp, kniq_cmp; bench det_pp)

kniq_qdet_pp, slice k on PHk and PHk+1: stacked source-coupled pairs with a self-biased common
mode, each phase against its own local complement, a tail on VBNCP, phase-load dummies (equal loads
in every SEL state), a 40 kohm / 40 fF output filter. SEL 0 / 1: PHk's high time against half a
period and its chop; SEL 2 / 3: the rising spacing (plus half the high times' difference) against a
quarter period and its chop. kniq_cmp: a StrongARM latch (32-fin pmos_slvt pair) and a kit NOR SR
latch on CKL. Runs: bench det_pp, T, no mismatch unless stated.

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Gains SEL 0 / 1 / 2 / 3 (mV/ps) | +5.09 / -5.00 / +8.58 / -8.47 | +4.71 / -4.79 / +7.84 / -7.85 | +5.37 / -5.25 / +9.10 / -9.08 |
| Slice 0's trips SEL 0 / 1, SEL 2 / 3 | +0.67 / -0.67, +7.28 / -7.32 ps | +0.90 / -0.78, +7.84 / -7.82 ps | -0.92 / +0.04, +6.29 / -6.31 ps |
| Chopped trips under mismatch (duty; spacing), sigma | 0.58 ps; 0.16 ps (10 seeds x 4 slices) | not run on this cell | not run on this cell |
| Time constants: node (duty / spacing), filter | 1.251 / 1.054 ns, 1.600 ns | 1.764 / 1.490 ns, 2.304 ns | 0.750 / 0.647 ns, 1.024 ns |
| Comparator offset sigma (mismatch); in ps after the chop | 6.52 mV; 0.006 / 0.004 ps | 8.32 mV; 0.019 / 0.000 ps | 7.74 mV; 0.012 / 0.001 ps |
| Comparator noise (estimate, `.noise`) | 0.62 mV rms | 0.74 mV rms | 0.58 mV rms |

Gains and trips: tt commit 0270c22, ss and ff 07665a3; mismatch at tt on commit 3bc8e54; the
comparator at commit d5d96fd (tt 10 seeds, ss and ff 2, four comparators a seed).

### 7.12 Phase-domain model (model/kniq; bench model)

`dll.py`: block parameters and the sampled loop (two comparisons a cycle, the bias path's
dead time and lag); `plant.py`: every edge through the line and both PFDs, FBACT, and which bands
pass the input (a pass ratio a corner from bench bsearch); `phaseplant.py`: the four phases, both
DACs a phase, four slices and their comparators; `stepmodel.py`: bench loop's step prediction. Bench model measures the blocks at its corner and gives the bandwidths, the cold
start (the logic's mirror around the plant) and the random-jitter estimate; the per-phase figures
of `tests/cases/params_<corner>.json` (scripts/params.py, which names their runs) come from
benches act, det_pp, buf and line.

### 7.13 Pump-current table (rtl/kniq_icp_table.svh)

Generated by `python3 scripts/icp_table.py` from the parameter files: for every band that the band
search picks at each rate field's ends and middle at each corner, the code whose worst model
bandwidth lies nearest 45 MHz. Entries: code 2 everywhere except code 3 in bands 4 and 5 of rate
field 0 and code 1 in bands 0 to 2 of rate field 1; model bandwidths at those codes 31.1 to 63.6
MHz over 36 cases (M: bench model's block-figure loop; not compared with the transistor loop (model_agreement is bench loop's step model)).

## 8. Start-up sequence and timing

kniq_seq, on CKL (cycles at 2 GHz: 4 ns each):

| State | What happens | Cycles |
|---|---|---|
| Idle | PRESET high, EN high; left when CTRL.RUN is 1 (its reset value) | 1 |
| Bias | EN and PRESET high: VCTRL to VMID (3.31 / 2.81 / 3.30 ns at tt / ss / ff, bench pump), both PFDs cleared | 8 |
| Search | PRESET held; kniq_bandsearch: pass 0 on EARLY, pass 1 on EARLY_N, each bracketing from the fast end (bands 1, 3, 7, 15) then binary, 3 settle + 8 count cycles a trial, early only if FBACT changed in more than 4 of the 8; the band is the two passes' mean rounded up | at most 1 + 16 x 11 = 177 |
| Lock | PRESET low; kniq_lockdet counts EARLY in windows of 8; lock after the first window and 3 quiet windows; no lock within 32 windows: Park | 32 |
| Corr | kniq_trim runs (section 9); settled: Done; saturated: Search again once (CalRetries), then Park; a loss of lock: Search again | the trim's (cold start below) |
| Done | done_o; codes frozen at the trim's means, SEL at TrimRestSel (1) | |
| Park | cal_fail_o; every code parked (band 8, ICP 0, duty 256, shift 64), PRESET and EN high | |

Before the trim: 219 cycles, 0.88 us at 2 GHz, leaving 531 cycles within the specification's 3 us.
Cold start, reset release to done, at 2 GHz and 50 % input: 1.876 / 1.868 / 1.476 us at tt / ss / ff
(M, bench model in CI); at 2 / 3 / 4 GHz in section 5 (bench logic). CTRL.RUN low stops the
sequence in Idle; CLEAR bit 2 restarts it from Bias.

## 9. Per-phase trim: the algorithm (kniq_trim; mirrored by TrimPP in model/kniq/logic.py)

- **Loops.** A duty loop a phase (slice k, SEL 0 / 1) and a spacing loop a spacing (slice k, SEL
  2 / 3, PHk -> PHk+1), each a chopped two-point search: one search a chop state, its code applied
  in its own slot; elsewhere, and once settled, the two searches' mean (a tie to the even code),
  in which a slice offset of one sign in both states cancels.
- **Searches.** Successive approximation from the middle (first step 128 duty or 32 shift codes),
  then one LSB a decision; a decision counts DET over 2 cycles (a one and a zero move nothing).
- **The ring.** The shift codes are running sums of the four spacing steps, centred on 64; in a
  spacing slot one spacing takes the remainder (A: spacing 3, B: spacing 1); elsewhere the ring's
  closure error is spread over the four.
- **Schedule.** Slots of a wait (3, 3, 4, 4 cycles by RATE: at least 8 ns) and a 2-cycle count;
  duty slots alone until the duty searches are down to 4 LSBs, then rounds of SEL 0, 1, 2, 3 (A),
  2, 3 (B).
- **End.** Settled when every search's last decision was calm: codes frozen, SEL 1, no drift judged.
  Saturated when, two decisions in a row, a search is cut short by its range (rule 1), a chop
  state's own shift codes were clipped (rule 2) or the means need a code out of range (rule 3).
- **Error budget.** The trimmed rows' budget item by item: `docs/verification.md`, section "Trim
  error budget".

## 10. Register map

Writes take effect at the CKL edge while reg_we_i is high. Reads are registered: at each CKL edge
reg_rdata_o takes the register at reg_addr_i as it stood before that edge (a write's own address
reads the value before the write), so the data for an address presented in cycle n is on
reg_rdata_o in cycle n + 1; a read has no side effect. A write is **refused** when its address is
read-only or unmapped, or when its value does not fit the field (any bit set above the field, or
MODE = 3): no register changes, nothing is clipped, and STATUS.err is set (sticky, cleared by CLEAR
bit 0). The map (kniq_pkg's Addr*; 6 address bits):

| Addr | Name | Access | Bits | Reset | Field | A refused write |
|---|---|---|---|---|---|---|
| 0 | CTRL | rw | [1:0] | 0 | MODE: 0 normal, 1 hold (every code and the sequence frozen), 2 bypass (codes from BYP_*), 3 refused | MODE 3 or any of [7:3] set |
| | | | [2] | 1 | RUN: 1 runs the sequence from reset, 0 stops it (Idle: PRESET high; EN stays high) | |
| 1 | RATE | rw | [1:0] | 3 | rate field of the pump table (and of the trim's wait): 0 = 2.0-2.5, 1 = 2.5-3.0, 2 = 3.0-3.5, 3 = 3.5-4.0 GHz | a value above 3 |
| 2 | STATUS | ro | [0] lock, [1] lol (sticky), [2] done, [3] cal_fail, [4] err (sticky), [5] edge | 0 | | every write |
| 3 | CLEAR | wo (reads 0) | [0] clear err, [1] clear lol, [2] restart the calibration, [3] clear TRIM_STATUS's saturation record | 0 | | any of [7:4] set |
| 4 | BYP_BAND | rw | [3:0] | 8 | band code in bypass | a value above 15 |
| 5 | BYP_ICP | rw | [3:0] | 0 | pump code in bypass | a value above 15 |
| 6 | BYP_SEL | rw | [1:0] | 0 | SEL in bypass | a value above 3 |
| 7 | BAND | ro | [3:0] | 8 | band code at the outputs | every write |
| 8 | ICP | ro | [3:0] | 0 | pump code at the outputs | every write |
| 9 | TBL_IDX | rw | [5:0] | 0 | pump-table index {rate[1:0], band[3:0]} | a value above 63 |
| 10 | TBL_DATA | ro | [3:0] | fixed | the pump-table entry at TBL_IDX: the table is fixed in the RTL (section 7.13) | every write |
| 11 | STATE | ro | [2:0] | 0 | sequencer state: 0 idle, 1 bias, 2 search, 3 lock, 4 corr (the trim), 5 done, 6 park | every write |
| 12 | TRIM_STATUS | ro | [0] settled (the trim's, live); [1] sat (sticky: a saturation of the trim since the record was last cleared); [3:2] sat_rule (the rule of the last saturation: 1 a search cut short by its range, 2 a chop state's own codes clipped, 3 the means' codes clipped; 0 none) | 0 | | every write |
| 13 | DET | ro | [3:0] | | DET[3:0] as the logic sees it (det_i at the edge) | every write |
| 14 | SEL | ro | [1:0] | 0 | SEL at the outputs | every write |
| 16 + 2k | BYP_DUk_LO | rw | [7:0] | 0 | k = 0..3 (PH0..PH270): bits 7:0 of DUk in bypass; a write waits in DUk's own staging register and moves nothing | never |
| 17 + 2k | BYP_DUk_HI | rw | [0] | 1 | bit 8 of DUk in bypass; a write commits the 9-bit code {HI[0], the staged low byte} at once | any of [7:1] set (a code above 511) |
| 24 + k | BYP_SHk | rw | [6:0] | 64 | SHk in bypass | a value above 127 |
| 32 + 2k | DUk_LO | ro | [7:0] | 0 | bits 7:0 of DUk at the outputs | every write |
| 33 + 2k | DUk_HI | ro | [0] | 1 | bit 8 of DUk at the outputs | every write |
| 40 + k | SHk | ro | [6:0] | 64 | SHk at the outputs | every write |
| 15, 28-31, 44-63 | | | | | reads 0 | every write |

A bypass duty code reaches the outputs whole at its high byte's write (section 12).

## 11. Digital integration

- **Modes.** Normal; hold (MODE 1: codes and sequence frozen); bypass (MODE 2: codes from BYP_*,
  PRESET low, EN high, the sequencer idle until bypass is left).
- **Reset.** rst_ni asserts asynchronously, releases synchronously; every output is a register with
  asynchronous reset (bench logic: no unknown output after reset in Icarus).
- **Clocks.** One clock, clk_i = CKL (250 to 500 MHz). EARLY, EARLY_N and FBACT pass two flip-flops;
  det_i is used as it arrives (up to 40 % into the cycle by the constraints).
- **Constraints** (scripts/kniq_ctrl.sdc, ps and fF): CKL 2000 ps, uncertainty 20 ps setup, 5 ps
  hold; inputs arrive 20 to 800 ps after the clock edge; outputs settle within 600 ps; a kit BUFx2
  drives every input, 4 fF loads every output; 5 % early and late derate.
- **Layout** (bench flow, CI, STA): the stock OpenROAD flow (scripts/flow.tcl), synthesis at the
  slow Liberty, repairs at slow and fast; 8642 cells, 696 registers, 48.2 % of a 2091.95 um^2 core.
  The flow's `make lvs` fails as installed and is not run; its `make drc` is not run.
- **Co-simulation images** (d_cosim, Icarus; `scripts/rtl.tcl image NAME OUTDIR Param=Value`):
  lowercase paths (ngspice lowercases them); ports of at most 28 bits (d_cosim stalls beyond 32);
  the vector order is in rtl/kniq_ctrl_cosim.sv.

## 12. Application notes

- Write RATE once reset is released, before the sequencer reaches Lock (RATE holds 3, 3.5 to 4.0
  GHz, through reset); the pump code follows it at once. RATE selects the pump-table entry and the
  trim's wait.
- Wait for STATUS.done (about 1.9 us at 2 GHz, 1.0 us at 4 GHz, model); watch STATUS.lol and
  STATUS.cal_fail. After a frequency change write CLEAR bit 2 (restart): once settled the trim
  judges no drift, and a step that leaves EARLY steady is not seen (section 14).
- Read the duty codes' two bytes in hold or once done; write a bypass duty code low byte first,
  then the high byte (the commit).
- Drive every code input of kniq_ana through kit cells; keep the four phase loads equal (8 fF).
- PH180 is PH0's complement and PH270 PH90's: the loop's static error lands half on each spacing,
  and the shift DACs carry it.

## 13. Status flags and fault conditions

| Condition | Flag | When | What the logic does |
|---|---|---|---|
| Failed calibration | cal_fail_o, STATUS.cal_fail; TRIM_STATUS.sat, sat_rule | the trim saturated again after one more band search; or no lock within 32 windows | parks every code (band 8, ICP 0, duty 256, shift 64, SEL 1, PRESET and EN high) until restart, RUN low or reset |
| Loss of lock | lol_o, STATUS.lol (sticky; CLEAR bit 1) | in lock, a window's EARLY count differs from the lock window's by more than 3, twice in a row | lock_o falls; the band search runs again |
| End band | STATUS.edge | the two search passes' mean lies outside 0 to 15 (also when no band passes the clock: every trial late) | the end band is tried; a rate no band reaches fails through the trim |
| Refused write | STATUS.err (sticky; CLEAR bit 0) | a write to a read-only or unmapped address, or a value that does not fit its field | no register changes |

Not seen by the lock detector: a loss of lock that leaves EARLY at its value in lock, and a loop
railed at its window's end; during the trim the latter saturates it, once settled neither is seen
(signoff/pending, loss-of-lock-unseen).
Missing clock: CKL comes from the input through the receiver, so with no input the logic does
not run; the parent's logic must time out on STATUS.done. An input that no band passes: every
trial reads late, STATUS.edge, then cal_fail (bench logic).

## 14. Errata and known limitations

Each item is a row of `signoff/pending` (its key), with its figure and attempts.

| Key | Limitation |
|---|---|
| quadrature_trimmed, quad-ci | not measured over 20 seeds (bench quad not in CI); 9.47 ps at tt over 7 seeds |
| duty_trimmed, duty-ci | 16 of 20 values within 49 to 51 % at each corner; bench duty not in CI |
| quad-duty-converge, trim-end-b-predicted, trim-decisions-in-python, quad-lock-* , quad-linear-range | benches quad and duty: the plant decides; end B predicted |
| loop-static-error-1ps, loop-tap-skew | static error up to 2.1 ps; spacings at lock up to 1.6 ps |
| loop-static-mismatch | under mismatch the static error spreads by 1.7 to 6.9 ps sigma |
| loop-start-20ps | from VMID the loop starts under 20 ps from lock at every corner |
| cold-start-spread, trim-timeout, trim-*-settling, logic-noisy-start | some plants never settle; no trim time-out |
| startup-duty-range, dac-range-short, dac-duty-range-4ghz, shift-range-ff | 40 and 60 % input at 2 GHz end in cal_fail; thin duty and shift reach at ff |
| stall-dac-margin, stall-earlier-currents, stall-corners | duty 0 or 511 with shift 0 stops a phase |
| dac-current-steering, sdac-linearity | the DACs are ladders of ideal resistors; shift steps spread past 2x |
| act-mismatch-present-cells, buf-duty-offset-earlier-stage | DACs under mismatch, buffer duty offset: not run |
| loss-of-lock-unseen, logic-power-down | a step that keeps EARLY steady is not seen once settled; no power-down |
| bias-mismatch-share, bias-slow-start | the bias's mismatch spreads the line 5.1 ps sigma |
| wire2x-lock | doubled wire loads recorded on the first loop only |
| bench-cpu-over-budget, bsearch-ci-time | CI took 129 minutes (with bench lock_mm, since left out) against the 30 aimed at and 120 allowed |
