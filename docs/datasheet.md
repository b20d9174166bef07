# KNIQ datasheet

KNIQ is a 2 to 4 GHz quadrature clock generator for the quarter-rate transmitter of a 16 Gb/s serial
link, on ASAP7 0.7 V FinFETs (predictive models, pre-layout). This page gives the blocks, their
ports and the electrical contract between them, the figures of every block and of the closed loop,
the model, the logic and its registers. Figures name the run that made them (bench, corner, commit)
and say whether they come from transistors (ngspice, schematic with estimated wire loads) or the
model. A figure marked "earlier design" is from a circuit that has since changed; it is kept for
reference.

## Block diagram

```
 CKP/CKN (link clock, through its source impedance)
   |
 kniq_line: kniq_rx -> cell s -> cell 0 -> cell 1 -> cell 2 -> cell 3 -> cell 4 -> dummy cell
            (each cell: kniq_dcell with its kniq_bandcap on B[3:0]; a kniq_tap on each of the
             12 cell outputs; cell outputs t0 to t4, the line t0 -> t4 locked to half a period)
   |  loop side of the taps:  ref (t0p)   ref_n (t0n)   fb (t4n)    fb_n (t4p)
   |  phase side of the taps: bi0 (t0p)   bi90 (t2p)    bi180 (t0n) bi270 (t2n)
   |
 ref,   fb   --> kniq_pfd (rising edges)  -- UP/DN --> kniq_cp --+
 ref_n, fb_n --> kniq_pfd (falling edges) -- UP/DN --> kniq_cp --+--> VCTRL, kniq_lcap
                 CLR of both PFDs = PRESET or not EN (kit cells)  |
 EARLY (rising-edge PFD), EARLY_N (falling-edge PFD) --> logic     v
                          kniq_bias: VBN/VBP --> cells; VBNCP/VBPCP --> pumps, detector slices;
                                     VMID --> pumps (preset level of VCTRL)
 ref --> kit INVx1 --> kniq_div8 --> CKL (input / 8): logic clock and comparator clock
 fb, ref_n, fb_n --> the same kit INVx1 each, loaded by another (the four loop nodes carry equal
                     loads; a TSPC clock input follows the divider's state and is kept off the taps)

 bi0   --> kniq_buf --> PH0      on each bi node, and nothing else there:
 bi90  --> kniq_buf --> PH90       kniq_ddac (duty; a 9-bit code DUk a phase)
 bi180 --> kniq_buf --> PH180      kniq_sdac (shift; a 7-bit code SHk a phase, gated by PHk)
 bi270 --> kniq_buf --> PH270    8 fF on each phase

 PHk, PHk+1 --> kniq_qdet_pp slice k (SEL[1:0], one SEL for the four) --> kniq_cmp (CKL) --> DETk
                (k = 0..3; PH270's next is PH0; every phase drives two slices and its shift DAC's gate)
 logic (kniq_ctrl) --> B[3:0], ICP[3:0], PRESET, EN, SEL[1:0], codes DU0..DU3, SH0..SH3 (via kit cells)
```

## Blocks and ports

One leaf block a file, `cells/NAME.sp`, one `.subckt NAME` with these ports in this order. Parents
(`kniq_line`, `kniq_ana`) are files of their own that benches `.include`.

| Block | Ports, in order | What it is |
|---|---|---|
| kniq_rx | INP INN OUTP OUTN VDD VSS | Input receiver: the differential link clock, through its source impedance, to full-swing complementary outputs that drive the line's shaping cell. |
| kniq_dcell | INP INN OUTP OUTN VBN VBP VDD VSS | Differential current-starved delay cell, cross-coupled inverter latch between OUTP and OUTN; OUTP follows INP (non-inverting). 31 to 63 ps a cell in lock (45 degrees). |
| kniq_bandcap | OUTP OUTN B0 B1 B2 B3 VDD VSS | 4-bit capacitor-load band switch on one cell's outputs; B3 is the MSB; a larger code is slower. |
| kniq_tap | IN OUTL OUTB VDD VSS | Tap stage, one on every delay-cell output: two separate two-inverter paths from IN, to the loop side OUTL (a PFD input; the divider's clock) and to the phase side OUTB (a phase buffer's input, where the DACs sit). Non-inverting. |
| kniq_pfd | REF FB UP UPB DN DNB EARLY VDD VSS CLR | Tri-state PFD with a reset delay, complementary outputs for the pump's switches; EARLY is FB sampled on REF's rising edge (1: FB before REF); CLR high clears it (UP and DN low). Two in kniq_ana: rising edges (REF = ref, FB = fb; its EARLY is kniq_ana's EARLY) and falling edges (REF = ref_n, FB = fb_n; its EARLY is kniq_ana's EARLY_N, which also drives a dummy load inside kniq_ana). The logic's band search reads both, its lock detector EARLY. |
| kniq_cp | UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 PRESET VCTRL VMID VBNCP VBPCP VDD VSS | Current-steering charge pump, current set by ICP[3:0]; PRESET ties VCTRL to VMID. Two in kniq_ana, one a PFD, at the same code. |
| kniq_lcap | VCTRL VDD VSS | MOS loop capacitor. |
| kniq_bias | VCTRL EN VBN VBP VBNCP VBPCP VMID VDD VSS | Current-mirror bias from a resistor reference: the cells' starving biases from VCTRL, fixed mirrors for pumps, DACs and detector, and VMID. EN low powers it down. |
| kniq_div8 | CK CKO VDD VSS | TSPC divide-by-8 of ref (the loop side of t0p's tap) through a kit INVx1 in kniq_ana; CKO is the logic clock CKL. |
| kniq_buf | IN OUT VDD VSS | CMOS inverter buffer, non-inverting, one a phase (its input the phase side of a tap stage), driving 8 fF. |
| kniq_ddac | D0 D1 D2 D3 D4 D5 D6 D7 D8 OUT VDD VSS | Duty DAC at a buffer input bi*, one a phase: an R-2R ladder voltage from the 9-bit code (offset binary, D8 the MSB, middle 256) into one PMOS source and one NMOS sink on OUT; a larger code sources more (the phase's high time longer). No bias line. |
| kniq_sdac | D0 D1 D2 D3 D4 D5 D6 OUT G VDD VSS | Shift DAC at a buffer input bi*, one a phase: a gated source and a gated sink, switched by G (that buffer's phase output), so that both edges move alike; 7-bit offset-binary code, middle 64; a larger code moves the phase earlier. No bias line. |
| kniq_qdet_pp | PA PB SEL0 SEL1 OUTP OUTN VBNCP VDD VSS | One slice of the per-phase detector: stacked source-coupled pairs with a self-biased common mode, PA and PB each against its own local complement. SEL 0 / 1: PA's high time against half a period (and its chop); SEL 2 / 3: the rising spacing PA -> PB against a quarter period (and its chop). Four in kniq_ana, slice k on PHk and PHk+1. |
| kniq_cmp | INP INN CK Q VDD VSS | Clocked comparator: one bit a logic cycle from a detector slice's output; four in kniq_ana, one a slice. |
| kniq_line (parent) | INP INN REF REF_N FB FB_N BI0 BI90 BI180 BI270 B0 B1 B2 B3 VBN VBP VDD VSS | Receiver, a shaping cell (cell s), cells 0 to 4 (cell outputs t0 to t4) and a dummy cell on t4, each with its band switch, and a kniq_tap on every cell output (12). REF, REF_N, FB, FB_N: loop sides of the taps of t0p, t0n, t4n, t4p; BI0, BI90, BI180, BI270: phase sides of the taps of t0p, t2p, t0n, t2n. Cell outputs are internal (xline.t0p .. xline.t4n). |
| kniq_ana (parent) | CKP CKN PH0 PH90 PH180 PH270 CKL EARLY EARLY_N DET0 DET1 DET2 DET3 B0 B1 B2 B3 ICP0 ICP1 ICP2 ICP3 PRESET EN SEL0 SEL1 DU0_0..DU0_8 DU1_0..DU1_8 DU2_0..DU2_8 DU3_0..DU3_8 SH0_0..SH0_6 SH1_0..SH1_6 SH2_0..SH2_6 SH3_0..SH3_6 VDD VSS | The whole analog IP. EARLY, EARLY_N: the rising-edge and falling-edge PFDs' EARLY (net early_n inside; its dummy load, equal to EARLY's kit-cell load at the logic, stays). DETk: slice k's comparator. DUk (bit 8 the MSB): the duty code of phase k (PH0, PH90, PH180, PH270); SHk (bit 6 the MSB): its shift code. |

Nodes inside kniq_ana: `ref` (loop side of t0p's tap: the rising-edge PFD's REF and the divider's
clock), `fb` (t4n's: its FB), `ref_n` (t0n's) and `fb_n` (t4p's): the falling-edge PFD's inputs;
`bi0`, `bi90`, `bi180`, `bi270` (phase sides of the taps of t0p, t2p, t0n, t2n): the buffers'
inputs, each seen only by its buffer, its kniq_ddac and its kniq_sdac, so that no code moves ref, fb,
ref_n, fb_n, CKL or a cell's input. Phases: PH0 from t0p, PH90 from t2p, PH180 from t0n, PH270 from
t2n. fb, ref_n and fb_n each carry a dummy divider, so that the four loop nodes carry the same load
(a PFD input and a divider clock input each). Benches probe `xdut.ref`, `xdut.fb`, `xdut.ref_n`,
`xdut.fb_n` and the cell outputs `xdut.xline.t0p` .. `xdut.xline.t4n`.

## Electrical contract between blocks

These are the conventions every block and bench keeps.

- Supplies: VDD at `{vdd}`, VSS at 0. Every digital signal and code is full-swing CMOS. Code inputs
  of analog blocks are driven by kit cells (`*_ASAP7_75t_R`), never straight from a source or bridge.
- Parameters every netlist uses: `{c_wire*wire_k}` on every local net of a block (each internal
  net and each output it drives; inputs get theirs from their driver), `{R*r_scale}` for every ideal
  resistor and `{C*c_scale}` for every ideal capacitor. `vdd`, `r_scale`, `c_scale` and `c_wire` come
  from the corner; `wire_k` (1, or 2 for doubled wire loads) from `signoff/wire_$wire.inc`.
- Polarity of the loop: a higher VCTRL makes the line faster (shorter delay). UP is high while REF
  leads FB (the line is too slow); UP makes the pump source current into VCTRL. DN is high while FB
  leads REF; DN sinks. EARLY is 1 when FB's rising edge came before REF's (the line is too fast, so
  the band search raises the band code).
- Lock point: the rising-edge PFD compares fb (t4n's tap) against ref (t0p's tap), the falling-edge
  PFD fb_n (t4p's tap) against ref_n (t0n's tap), each with its own pump into VCTRL. With the line
  delay t0 to t4 at half a period, t4n rises with the next rising edge of t0p and t4p with the next
  rising edge of t0n. With one PFD an input duty d would lock the line at (1 - d) T; with both the
  line locks at T / 2 (the two errors are then (d - 1/2) T and (1/2 - d) T, and their charges
  cancel).
- PFD clear: both PFDs' CLR is high while PRESET is high or EN low (kit cells in kniq_ana): UP and
  DN low, both pumps' currents steered into their dummy nodes, so VCTRL is held at VMID by the
  preset from power-up. Both PFDs' EARLY flip-flops keep working while CLR is high (the band search
  counts them with PRESET high).
- Bias (kniq_bias), fixed mirrors from the resistor reference:
  - VBNCP: the gate of NMOS current sinks. A unit sink, `nmos_lvt l=40n nfin=2` with its gate at VBNCP,
    its source at VSS and its drain at 0.1 V or more, sinks I_U = 4 uA at tt.
  - VBPCP: the gate of PMOS current sources. A unit source, `pmos_lvt l=40n nfin=2` with its gate at
    VBPCP, its source at VDD and its drain at VDD - 0.1 V or less, sources I_U = 4 uA at tt.
  - VMID: the preset level of VCTRL, near the middle of the pump's control-voltage window, from a
    high-impedance divider; only the pumps' preset inputs load it.
  - VBN and VBP: the cells' starving biases, derived from VCTRL (the line's design).
  - EN low: every bias current off, VBN and VBNCP at VSS, VBP and VBPCP at VDD.
- Control-voltage window: the pump's up and down currents match within 10 % over it; the target is
  at least 0.20 to 0.45 V at every corner. The line's bands must cover 2 to 4 GHz inside it.
- Duty codes DUk (k = 0..3 for PH0, PH90, PH180, PH270): 9 bits, offset binary, `DUk_8..DUk_0`;
  256 is the middle (the trim's zero), a larger code a longer high time of phase k.
- Shift codes SHk: 7 bits, offset binary, `SHk_6..SHk_0`; 64 is the middle (the trim's zero), a
  larger code moves both edges of phase k earlier.
- Detector select SEL[1:0], one for the four slices: 0 = phase k's high time against half a period,
  1 = the same with the opposite sign (its chop), 2 = the rising spacing PHk -> PHk+1 (through an
  XOR) against a quarter period, 3 = its chop. DETk = 1 means slice k's OUTP > OUTN when CKL rose.
  The logic takes the mean of each pair of chopped searches, so that an offset that keeps its sign
  in both states cancels (section "Per-phase trim: the algorithm").

## Figures by block

Every figure in this part comes from transistors (ngspice, ASAP7 BSIM-CMG models, schematics with
estimated wire loads), from the named bench at the named corner, run with `signoff sim
signoff/kniq.toml BENCH --corner CORNER` or `make sim BENCH=... CORNER=...`. `signoff run` runs the
benches that a row of the specification uses (line, loop, model, djit, logic; not quad and duty, whose CPU time does not fit CI); the
other benches (pfd, pump, div, buf, cosim_ctrl, line_mismatch, noise) run
with `make benches`, every bench at every corner; the line's 4 GHz spacing run with `make
line-skew`; the trim bench quad with `make quad` (benches/sweeps.toml); bench duty is in the
sign-off configuration (CI runs it at every corner) and `make duty` runs it too.

### Line (kniq_line: receiver, shaping cell, cells 0 to 4, dummy cell, band switches, tap stages; bench line)

Runs on the present design (the cells, band capacitors and receiver at twice their fins, a fixed
0.65 fF a cell output, the bias filters), commit fc829be: `tclsh scripts/deck.tcl line CORNER`
with DECK_TEMP=0 or 100 for the temperature that is not the corner's own (the same bench and
variables as `signoff sim signoff/kniq.toml line --corner CORNER`), transistors; the corner's own
temperature from its --skew run below (ss at 100 C, ff at 0 C). The bench (benches/line.py) finds the
pump's control-voltage window (up and down currents within 10 %, the narrowest over ICP codes 0, 8
and 15), measures the delay t0 to t4 (cell outputs) of every band at both ends of it by one input
pulse (rising and falling edges averaged; f = 1 / (2 x delay)), then finds, in the band whose window
centre is nearest half a period, the lock voltage of 4 GHz (on the running line, a continuous 4 GHz
input) and of 2 GHz (one pulse), and the local gain there from two points at +-10 mV.

| Corner | Temp | Window | Range | Least overlap | Harmonic margin | 4 GHz: band, lock, gain | 2 GHz: band, lock, gain |
|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 0 C | 0.115 to 0.522 V | 0.91 to 7.32 GHz | 66.8 % | 1.72 | 2, 0.257 V, -265 ps/V | 7, 0.280 V, -533 ps/V |
| tt_0.70V_25C | 100 C | 0.148 to 0.502 V | 1.03 to 6.80 GHz | 57.5 % | 1.99 | 2, 0.199 V, -178 ps/V | 8, 0.299 V, -380 ps/V |
| ss_0.665V_100C | 0 C | 0.111 to 0.489 V | 0.60 to 5.59 GHz | 48.7 % | 1.81 | 1, 0.312 V, -245 ps/V | 4, 0.299 V, -516 ps/V |
| ss_0.665V_100C | 100 C | 0.144 to 0.468 V | 0.67 to 5.25 GHz | 34.0 % | 2.06 | 1, 0.273 V, -184 ps/V | 4, 0.258 V, -381 ps/V |
| ff_0.735V_0C | 0 C | 0.121 to 0.553 V | 1.45 to 9.57 GHz | 77.0 % | 1.67 | 4, 0.245 V, -252 ps/V | 13, 0.282 V, -520 ps/V |
| ff_0.735V_0C | 100 C | 0.155 to 0.534 V | 1.63 to 8.82 GHz | 70.2 % | 1.96 | 5, 0.254 V, -195 ps/V | 15, 0.295 V, -379 ps/V |

The earlier design (cells at half their fins, no bias filters; commit 569758a): 0.92 / 1.04 to
7.09 / 6.58 GHz, overlap 70.5 / 62.3 % (tt, 0 / 100 C); 0.61 / 0.68 to 5.59 / 5.24 GHz, 52.8 /
39.5 % (ss); 1.46 / 1.64 to 9.02 / 8.30 GHz, 80.8 / 73.9 % (ff). The doubled line spans more at
the fast end and overlaps less; the least overlap, ss at 100 C, is 34.0 % against the row's 10 %.

The harmonic margin is the least 3 x delay(window top) / delay(window bottom) of a band: above 1,
every band's longest line is below 1.5 periods of its fastest input. The tuning curves of every
band at tt, 25 C (seven points a band) are in `docs/plots/tuning_curves_tt.png`, made at commit
8c20f8a (`tclsh scripts/deck.tcl line tt_0.70V_25C 1 --points 7`, transistors; scripts/plots.py):
that run gave the window, range and overlap below to the digits shown.
At tt, 25 C (the --skew run of the same bench below): window 0.123 to 0.517 V, 0.93 to 7.18 GHz,
overlap 65.0 %, 4 GHz in band 2 at 0.244 V (-243 ps/V), 2 GHz in band 7 at 0.270 V (-496 ps/V).
The tuning-curve plot is of the earlier design (not re-made).

Output spacings at nominal (`make line-skew`: the same bench with `--skew`, at each corner's own
temperature, transistors): at the 4 GHz lock point (running line within 0.5 ps of 125 ps), codes 0,
50 % input, no mismatch, each tap output with its real load (two PFDs, the divider and three dummy
dividers, four DACs at code 0, four buffers with 8 fF). Spacing error k: PH_k's rising (falling)
edge to the next phase's, minus 62.5 ps, mean over 6 cycles; the tap skew is the worst absolute
value of the rising edges' (line.tap_skew_ps).

| Corner | Band, VCTRL | Line delay | Rising: PH0->90, 90->180, 180->270, 270->0 | Falling | Duty PH0 / 90 / 180 / 270 | Tap skew |
|---|---|---|---|---|---|---|
| tt_0.70V_25C (25 C) | 2, 0.244 V | 125.25 ps | +0.08, -0.08, +0.08, -0.08 ps | +0.19, -0.20, +0.19, -0.19 ps | 47.82 / 47.86 / 47.82 / 47.86 % | 0.08 ps |
| ss_0.665V_100C (100 C) | 1, 0.278 V | 124.97 ps | -0.07, +0.05, -0.05, +0.03 ps | -0.02, -0.01, -0.03, +0.01 ps | 46.42 / 46.43 / 46.42 / 46.42 % | 0.07 ps |
| ff_0.735V_0C (0 C) | 4, 0.245 V | 124.94 ps | -0.02, +0.02, -0.02, +0.02 ps | +0.09, -0.09, +0.09, -0.09 ps | 48.54 / 48.58 / 48.54 / 48.58 % | 0.02 ps |

Runs: `tclsh scripts/deck.tcl line CORNER 1 --skew` at commit fc829be with the deck's start mended
(design note "Line bench: the --skew deck wired the PFDs without their clear port, and ramped the
supplies past the bias filters"); ss took a second run at a corrected VCTRL. The earlier design
(cells at half their fins, no bias filters): tap skew 0.46 (tt), 0.25 (ss), 0.39 ps (ff), duties
47.8, 46.4 and 48.5 %.

Before the tap stages (closed loop, tt, 4 GHz) the rising spacings were off by +8.5, -12.8, +11.0
and -6.7 ps (design note "Line: the output phases were not in quadrature, from unequal tap loads").
The duties below 50 % with a 50 % input come from the receiver, the line, the tap stages and the
buffers together (not separated here); the duty correction must trim them with the input's (the
pair-mode duty loops, out of the IP since commit 362a710, saw only a pair's difference: section
"Trim benches of the pair-mode trim"; the per-phase trim has a duty loop a phase).

Power at 4 GHz (the --skew runs, mean over the 6 cycles; the line's supply carries the receiver,
the cells and the tap stages, not the loads): the line 293.7 uW and the bias 352.1 uW at tt (25 C),
224.0 and 278.0 uW at ss (100 C), 413.4 and 501.0 uW at ff (0 C) (the earlier design's line 179.9,
139.4 and 249.5 uW).

Mismatch (benches/line_mismatch.py, `make sim BENCH=line_mismatch CORNER=tt_0.70V_25C`,
transistors, on the earlier design's cells at half their fins; not re-run): delvtrand on every transistor of a set, sigma 20 mV / sqrt(nfin), 20 fixed seeds,
band 3, VCTRL 0.39 V, no DACs, one input pulse, delay t0 to t4:

| Set with mismatch | Bias of the first design (2-fin mirrors) | Bias now (16 times) |
|---|---|---|
| kniq_bias's 17 devices alone | sigma 18.63 ps (14.2 %) | 5.14 ps (4.0 %) |
| every other device (303) | 1.38 ps (1.1 %) | 1.65 ps (1.3 %) |
| all (320) | 15.21 ps (11.9 %) | 5.12 ps (4.0 %) |

Every seed drew a distinct delay in each set. The two columns' nominal delays differ (122.7 and
126.3 ps) because the runs used input pulses of different widths (design note "Line bench: one
pulse's delay is not the running line's"), not because of the bias.

### Tap stage (kniq_tap)

One on every cell output of the line (12). Its input is two 1-fin slvt inverters (about the load of
a phase buffer's input, 0.25 fF at tt); the loop side (lvt 3/3) gives ref and fb edges of 11.1 ps
rising and 9.1 ps falling into a PFD input and a divider; the phase side (lvt 1/1) gives bi edges
of 46.4 ps rising and 43.4 ps falling into a kniq_buf and the pair-mode duty DAC kniq_dac at code 0
(out of the IP since commit 362a710; 10 to 90 %, tt,
band 3, VCTRL 0.40 V, a scratch 4 GHz run with the loads of the --skew run, the earlier design's
cells at half their fins), set by the stage and
not by band or VCTRL: the node the trim DACs move.

A code moves only its own phase (a scratch run of the --skew deck at tt, 25 C, band 2, 0.251 V,
kniq_dac, then in the IP, as DAC A on bi0 at +31 and at -31 against code 0, shifts of the mean edge
time over 6 cycles): ref, fb, ref_n, fb_n, t0p (cell 0's output) and t1p moved by at most 0.002 ps
at +31 and 0.083 ps at -31; PH90 by at most 0.002 / 0.093 ps. bi0 itself moved by -0.07 ps
(rising) and -5.47 ps (falling) at +31, +7.18 and -10.05 ps at -31; PH0 by +0.28 / -1.90 ps at +31
and +9.46 / -10.7 ps at -31. Before the tap stages, one code of DAC A (then on T0P, which was also
REF) kicked the loop's phase error by about 1.5 ps.

### Bias (kniq_bias)

DC, tt, 25 C, the block on its own (transistors): VBN = 0.373 / 0.393 / 0.412 V and VBP = 0.282 /
0.253 / 0.223 V at VCTRL = 0.20 / 0.325 / 0.45 V; VBNCP = 0.312 V, VBPCP = 0.362 V, VMID = 0.325 V;
a unit sink (nmos_lvt l=40n nfin=2, drain at 0.35 V) sinks 4.09 uA, a unit source 4.12 uA. It
draws 471 / 570 / 677 uA at those VCTRL (16 times the first design's devices; the first design
drew 33 to 46 uA). One sigma of each device's offset in turn moves a cell head's current by 4.5 %,
a foot's by 5.6 % and a unit sink's by 5.8 % (root sum of squares; the first design 17.6, 22.0 and
21.9 %).

Filter capacitors (for the random jitter; design note "Random jitter, attempt 1: filter capacitors
on the bias (VBNCP, VBP, VBN)"): 0.5 pF from VBNCP to VSS, 0.3 pF from VBP to VDD and 0.2 pF from
VBN to VSS, times c_scale, each on the rail its mirror's sources sit on. They change no DC figure
above. An AC run of the bias with the line (tt, VCTRL 0.2513 V, the cells of the earlier design)
put the VCTRL-to-VBP pole at 0.93 GHz and VCTRL-to-VBN at 0.66 GHz (with 0.3 pF on each), more
than ten times the loop's bandwidth; bench model's bias path delay (VBN and VBP after a 10 mV VCTRL
step, with the line as the load) is 175 ps at tt, 273 ps at ss and 100 ps at ff (commit fc829be;
12 ps at tt without the filters), which the model's loop carries.

### PFD (kniq_pfd; bench pfd, 4 GHz, with the pump as its load)

Runs: `signoff sim signoff/kniq.toml pfd --corner ...`, transistors. The first table: the PFD with
CLR (a kit NAND2x1 in the reset in place of an INVx1) and one NAND2xp5 in the reset, run at tt
only; its ss and ff rows are the earlier design before CLR. The present PFD (the reset NAND of
equal loads) was run at every corner: the second table.

| Corner | Design | Gain near zero | Offset (UP wider) | Reset pulse | Dead zone | EARLY |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | with CLR | 1.016 | 0.90 ps (d at zero 1.12 ps) | 47.7 ps | none down to 0.5 ps | correct |
| ss_0.665V_100C | earlier design, before CLR | 1.037 | 1.36 ps | 54.5 ps | none down to 0.5 ps | correct |
| ff_0.735V_0C | earlier design, before CLR | 1.044 | 0.60 ps | 31.4 ps | none down to 0.5 ps | correct |

Earlier design at tt (before CLR): gain 1.036, offset 0.90 ps, reset pulse 40.0 ps. With CLR high
UP and DN stay at 0.11 mV or less (clr_ok, tt).

With the reset NAND of equal loads (two kit NAND2xp5 with swapped inputs; commit 9f3be68's tree,
`signoff sim signoff/kniq.toml pfd --corner C -j 1`, transistors), against the single NAND2xp5 at
tt (commit c32f610, the same command):

| Corner | Gain near zero | Offset (UP wider) | Bow | Reset pulse | Dead zone | EARLY | CLR |
|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 1.017 (1.015) | 1.37 ps (0.92 ps) | 0.35 ps (0.30 ps) | 44.4 ps (47.6 ps) | none down to 0.5 ps | correct | UP, DN 0.11 mV |
| ss_0.665V_100C | 1.018 | 2.08 ps | 0.60 ps | 60.6 ps | none down to 0.5 ps | correct | UP, DN 0.11 mV |
| ff_0.735V_0C | 1.023 | 0.94 ps | 0.32 ps | 34.8 ps | none down to 0.5 ps | correct | UP, DN 0.13 mV |

The width offset at vdd/2 grew while the charge that the pump puts on VCTRL at zero offset fell
from +0.216 to +0.024 fC at tt (block decks at VCTRL 0.2747 V; design note "Closed loop: the
static phase error is the reset NAND's unequal load on the PFD's two sides"): the loop's static
error follows the charge (-7.30 to -1.92 ps at tt in bench loop), not the widths.

CLR high clears the PFD (UP and DN low); the bench holds it high at the operating point, where
the PFD with CLR low has more than one DC solution. EARLY is FB sampled on REF's rising edge. The
offset comes from the pump's unequal load on UP and DN (with 2 fF loads in place of the pump the
width difference at zero is -0.15 ps); it is left, since the loop integrates charge, not widths at
vdd/2: the closed loop's static phase error is the figure that counts.

### Charge pump (kniq_cp; bench pump)

Runs: `signoff sim signoff/kniq.toml pump --corner ...` at each corner on the committed pump,
transistors.

Icp = (1 + code) x I_step, code = ICP[3:0]. Window: the range of VCTRL around VMID where
|Iup - Idn| / max(Iup, Idn) <= 10 %, the narrowest of codes 0, 8 and 15.

| Corner | VMID | Window | I_step | Code 8 up / down | Code 15 | Supply (code 8, UP) |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 0.325 V | 0.123 to 0.517 V | 8.07 uA | 72.67 / 72.58 uA | 128.4 uA | 123.8 uA |
| ss_0.665V_100C | 0.307 V | 0.144 to 0.469 V | 6.2 uA | 56.15 / 55.87 uA | 98.8 uA | 95.9 uA |
| ff_0.735V_0C | 0.341 V | 0.121 to 0.553 V | 11.0 uA | 98.81 / 98.67 uA | 174.6 uA | 168.4 uA |

PRESET high drives VCTRL to VMID (from 0.05 V, within 5 mV in 3.31 / 2.81 / 3.30 ns at
tt / ss / ff).

### Loop capacitor (kniq_lcap; bench pump), capacitance in fF

Runs: the pump bench's runs above, transistors.

| Corner | 0.15 V | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 35 | 83 | 129 | 158 | 177 | 191 | 202 | 209 |
| ss_0.665V_100C | 42 | 75 | 103 | 122 | 134 | 143 | 150 | 156 |
| ff_0.735V_0C | 38 | 102 | 168 | 213 | 243 | 265 | 281 | 293 |

### Loop design (a calculation; 4 GHz, band 3, tt_0.70V_25C)

A calculation in kniq_cp's header from transistor figures of the earlier line (before the tap
stages): line gain -200 ps/V at 0.357 V, C = 179 fF there, PFD gain 1.036 (before CLR).

Both-edge lock, as built: two PFDs (rising edges ref/fb, falling edges ref_n/fb_n), each with its
own kniq_cp at the same ICP code into the one VCTRL. In lock at 50 % duty both see the error, so
a = Kpfd x 2 Icp x |Kdl| / C per input cycle. Both pumps at code 3 give 2 x 4 I_step = 64.6 uA at
tt, a = 0.075, 48 MHz, 3.3 ns by the same figures (code 2: 6 I_step, 36 MHz). A second pump rather
than a second steering pair on one pump's current slices: during acquisition the two PFDs' pulses
overlap, and a shared source would split between the pairs. The closed-loop runs below use code 3
on both pumps; the logic's pump-current table (from the model) holds code 2 in most entries. The
specification's bandwidth rows are the model's (bench model).

Earlier design: one PFD and one pump at ICP code 6 (56.5 uA): a = 0.065 per input cycle, bandwidth
a x f / (2 pi) = 42 MHz, time constant 3.8 ns. Code 8 (72.6 uA, a = 0.084, 53 MHz) was tried first
and rang in the closed loop through a second pole of the pump, since removed (design note "Closed
loop: a second pole makes the lock ring").

### Divider (kniq_div8; bench div, CKO loaded by a kit INVx2 and a kniq_cmp)

Runs: `signoff sim signoff/kniq.toml div --corner ...` at each corner on the committed circuit,
transistors.

Three TSPC toggle stages (lvt, 2 fins) and a kit BUFx2 on CKO; CKO rises on every eighth rising
edge of CK (ref, the loop side of t0p's tap).

| Corner | Ratio at 1.5 / 2 / 4 / 5 GHz | Duty at 4 GHz | Current at 2 / 4 GHz | CKO rise / fall | Starts from all 8 states |
|---|---|---|---|---|---|
| tt_0.70V_25C | 8 / 8 / 8 / 8 | 49.83 % | 3.85 / 7.68 uA | 12.0 / 9.9 ps | yes |
| ss_0.665V_100C | 8 / 8 / 8 / 8 | 49.76 % | 3.52 / 6.96 uA | 17.4 / 14.1 ps | yes |
| ff_0.735V_0C | 8 / 8 / 8 / 8 | 49.87 % | 4.41 / 8.78 uA | 9.2 / 7.9 ps | yes |

### Output buffer (kniq_buf; bench buf, 4 GHz, 8 fF plus 1 fF for the detector)

Runs: `signoff sim signoff/kniq.toml buf --corner ...` at each corner on the committed circuit,
transistors.

Two CMOS inverters (slvt, 2/2 then 10 N / 12 P fins), non-inverting. With a kit-inverter input
edge (first row of each corner) and with an edge of about 41 ps (20 to 80 %, `_slow`, near a
delay cell's):

| Corner | Rise / fall | Delay | Duty in to out | Input load | Power | Delay, slow edge |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 11.87 / 11.85 ps | 21.88 ps | 49.07 to 49.75 % | 0.247 fF | 23.2 uW | 25.19 ps |
| ss_0.665V_100C | 17.07 / 16.14 ps | 29.41 ps | 48.33 to 49.03 % | 0.212 fF | 20.9 uW | 34.10 ps |
| ff_0.735V_0C | 9.01 / 9.30 ps | 17.33 ps | 49.44 to 50.05 % | 0.292 fF | 26.4 uW | 19.74 ps |

The buffer adds +0.6 to +1.1 % to the input duty (its rising path is faster); the duty correction
trims it. In the IP its input is the phase side of a tap stage (bi0 to bi270: edges of about 46 ps
rising and 43 ps falling, 10 to 90 %, at tt), closer to the slow-edge rows.

### Correction DACs (kniq_dac, kniq_qdac; bench dac): out of the IP since commit 362a710

History. Since commit 362a710 kniq_ana carries the per-phase trim's kniq_ddac and kniq_sdac in
place of these (section "Trim actuators"); the two cells and bench dac were removed from the tree
at commit 0a14e7e. This section keeps their recorded figures for the earlier runs that name them.

The pair-mode correction had two kinds of actuator on each buffer input bi0, bi90, bi180, bi270
(nodes that only their buffer sees, behind the line's tap stages):

- kniq_dac, the duty DAC, one a phase: 6-bit sign-magnitude {S, D4..D0}; S = 1 sources into bi
  (rising edge earlier, falling edge later: the high time grows), S = 0 sinks. The logic drives
  each pair antisymmetrically (dac_a = +d_a, dac_c = -d_a; dac_b = +d_b, dac_d = -d_b).
- kniq_qdac, the quadrature DAC, one a buffer input, one code q {Q_S, Q_D4..Q_D0} for all four:
  it sources into bi only while that buffer's output is still low, so only the rising edge
  moves (earlier); Q_S = 1 acts on pair B (PH90, PH270: centre earlier against pair A), Q_S = 0 on
  pair A. With the duty loops re-trimming the high time, a phase shifts as a whole by half its
  rising edge's move. Why it exists: the duty DAC moves a phase's two edges by nearly opposite
  amounts and cannot move the pair centres that the detector's quadrature modes measure (design
  note "Quadrature: the duty DAC cannot trim the quadrature error"). It enables at its bit
  switches, so that every buffer input carries the same load whatever the sign.

Bench dac (benches/dac.py, a command bench, removed at commit 0a14e7e; benches/dac.sp, with 833 lines
of deck control code, retired before it): the four duty DACs and the quadrature DAC on the analog top less its reference loop at the
corner's 4 GHz both-edge lock, through codes +-1, +-15, +-16, +-31 in one transient, and the duty
DAC's DC current over all 63 codes under mismatch (3 fixed seeds). Run at tt only
(`tclsh scripts/deck.tcl dac tt_0.70V_25C`, transistors, no mismatch in the transient, band 3 at
0.330 V); ss and ff not run on the buffer inputs.

Range and LSB by corner (moves at +-31 against code 0; "centre" is pair B's centre against pair
A's):

| Actuator, figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Duty DAC on bi*: move at +31 / -31 | +11.82 / -12.75 ps | not run | not run |
| Duty DAC on bi*: step at zero (LSB), smallest to largest of the four | 0.35 to 0.51 ps | not run | not run |
| Duty DAC on bi*: MSB carry | the falling edge steps back 1.02 ps | not run | not run |
| Quadrature DAC: centre move at q = +31 / -31 | -6.87 / +7.37 ps | not run | not run |
| Quadrature DAC: centre LSB | 0.23 ps a code | not run | not run |
| Quadrature DAC: rising edges at q = +31 (PH90 / PH270), at -31 (PH0 / PH180) | -14.5 / -13.4 ps, -14.7 / -14.0 ps (falling edges within 1.1 ps) | not run | not run |
| Earlier design: duty DAC on the old cell taps (T2P, benches/dac.sp), move at +31 / -31 | +7.98 / -9.48 ps | +11.60 / -13.07 ps | +7.62 / -9.33 ps |
| Earlier design: same, step at zero | 0.326 ps | 0.519 ps | 0.300 ps |

Run of the tt column: bench dac recorded at commit 3db3d72 (the quadrature DAC as it is, enabling at
its bit switches; 591 s of CPU). At +-1 the centre reads +0.29 / -0.01 ps. The code-0 reference of
these moves is the transient's first segment; the shifts of phases that a code does not drive (up
to about 1 ps, for example PH270's rising edge at q = +-1) show how far the line still drifts after
it, so figures at +-1 code are uncertain by that much. The earlier design's falling edge stepped
back by 0.55 / 0.74 / 0.34 ps at the MSB carry (-15 to -16) at tt / ss / ff.

What the range must cover: a 40 or 60 % input needs 12.5 ps a edge at 4 GHz; the line, tap stages
and buffers give duties of 47.81 to 47.86 % (tt) and 46.42 to 46.43 % (ss) with a 50 % input (the
--skew runs of the line bench, above), about 2.7 to 4.5 ps a edge more; with mismatch the design
target is at least about +-18 ps at the weakest corner. The duty DAC's +11.82 / -12.75 ps at tt is
short of it.

Duty DAC under mismatch (bench dac's earlier run at tt, recorded at commit 11e58dc, 403 s of CPU):
the DC current over the 63 codes is not monotonic at any of 3 seeds: worst step 11.7 LSB against
the mean LSB (seed 2), 4.9 and 1.3 LSB at seeds 1 and 3; the steps back sit at the bit-3 and bit-4
carries. The same run, with the quadrature DAC's earlier design (its enable a switch on the shared
bus), gave a 1.7 ps jump of the pair centres from q = -1 to +1 (pair A loaded by the bus at code 0,
pair B not): the reason for the enable at the bit switches.

Edge moves of the duty DAC with mismatch (bench quad, tt_0.70V_25C, seed 1, band 3 at 0.26 V,
transistors; a first look, not a corner table): codes +8 on all four DACs moved the rising edges
by -7.2 to -9.5 ps and the falling edges by +2.2 to +3.3 ps; -8 by +4.3 to +7.9 and -6.3 to
-7.5 ps: about 0.66 ps of high time change a code per edge, twice the move on the old cell taps,
and not symmetric (sourcing moves the rising edge about three times as far as the falling one), so
a duty code also moves a phase's centre. Earlier design of kniq_qdac (twice the fins, 2 to 34): in
the same run q = +16 moved PH90's and PH270's rising edges by -16.1 and -11.2 ps.

### Trim actuators (kniq_ddac, kniq_sdac; bench act)

The per-phase trim's two actuators (design note "Trim actuators: a duty DAC and a shift DAC a
phase"), a kniq_ddac and a kniq_sdac on each buffer input of kniq_ana since commit 362a710 (before
it, cells under study; the figures below are bench act's runs on a buffer input, not in the whole
IP; the logic does not drive their codes yet):

- kniq_ddac, a duty DAC, one a phase: 9 bits offset binary (D8..D0; 256 about no current), an R-2R
  ladder (ideal resistors, local slvt drivers) into an undegenerated pmos_sram source and
  nmos_sram sink (l=40n, 3 fins each) behind gate dividers, drains on the buffer input at every
  code, a fixed 1.5 fF on the input. 20 transistors.
- kniq_sdac, a shift DAC, one a phase: 7 bits offset binary (64 about no shift; higher codes
  earlier), two ladders, a bus joined to the input while the phase output is high (its net sink
  moves the falling edge) and one while it is low (its net source moves the rising edge);
  undegenerated sram bus devices of l=40n on three-resistor gate dividers that keep both devices
  of a bus conducting and shape each edge's move (since commit ebbb4e3: bus_lo pmos 4 fins, nmos
  2; bus_hi nmos 5, pmos 2; before it the gates sat near cut-off about the middle code, 5 fins
  earlier and 4 later). 36 transistors.
- Neither uses VBNCP or VBPCP. Four of each would be 224 transistors (three shift DACs: 188),
  against the 340 of the pair-mode DACs that they replaced.

Bench act (benches/act.py, benches/sweeps.toml; transistors, schematic with estimated wire loads):
the cells on a buffer input driven by a tap stage on a line cell (kniq_rx, three kniq_dcell with
their band switches, kniq_bias at the corner's preset VCTRL, kniq_tap, kniq_buf into 9 fF), one
transient a DAC through codes in rising order (20 periods a code), dense near each major carry and
at both ends; and under mismatch (5 fixed seeds, 20 mV / sqrt(nfin) on every transistor) the DC
current into the input held at vdd/2 over every code. Moves against the middle code; high = the
high time's change; shift = the mean of the two edges' moves, positive earlier.

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Duty DAC: high time at 511 / 0 | +53.87 / -35.50 ps | +74.53 / -53.26 ps | +53.85 / -33.05 ps |
| Duty DAC: LSB (of high time, over 511 codes) | 0.175 ps | 0.250 ps | 0.170 ps |
| Duty DAC: one-code steps, smallest to largest | 0.026 to 0.621 ps | 0.042 to 0.667 ps | 0.020 to 0.904 ps |
| Duty DAC: DNL | -0.85 to +2.55 | -0.83 to +1.67 | -0.88 to +4.32 |
| Duty DAC: monotonic over the sampled codes (high time; rising edge; falling edge) | yes; yes; yes | yes; yes; yes | yes; yes; yes |
| Duty DAC: rising / falling edge at 511 (later positive) | -24.00 / +29.88 ps | -36.77 / +37.76 ps | -18.59 / +35.26 ps |
| Duty DAC: rising / falling edge at 0 | +18.58 / -16.92 ps | +28.18 / -25.07 ps | +18.85 / -14.20 ps |
| Duty DAC: the chain's high time at code 256 | 126.33 ps | 127.11 ps | 127.04 ps |
| Shift DAC (the cell of commit 8f33fe1; after: the next table) | | | |
| Shift DAC: shift at 127 / 0 | +22.59 / -23.12 ps | +28.09 / -24.25 ps | +18.11 / -25.56 ps |
| Shift DAC: rising edge at 127 / 0 (earlier positive) | +23.56 / -26.80 ps | +29.80 / -34.01 ps | +18.77 / -30.91 ps |
| Shift DAC: falling edge at 127 / 0 | +21.62 / -19.44 ps | +26.38 / -14.50 ps | +17.46 / -20.20 ps |
| Shift DAC: LSB | 0.360 ps | 0.412 ps | 0.344 ps |
| Shift DAC: one-code steps, smallest to largest | 0.052 to 1.421 ps | 0.148 to 1.454 ps | 0.030 to 1.820 ps |
| Shift DAC: DNL | -0.85 to +2.95 | -0.64 to +2.53 | -0.91 to +4.29 |
| Shift DAC: monotonic (shift; rising; falling) | yes; yes; yes | yes; yes; no | yes; yes; yes |
| Shift DAC: high time's span over the codes (at 0 / at 127) | 11.87 ps (-7.36 / +1.93) | 26.48 ps (-19.51 / +3.42) | 13.08 ps (-10.71 / +1.31) |
| Mismatch, DC: duty DAC monotonic seeds, worst step, largest DNL | 5 of 5, 0.093 LSB, 1.34 | 5 of 5, 0.217 LSB, 1.18 | 5 of 5, 0.079 LSB, 1.23 |
| Mismatch, DC: shift DAC bus_lo (G low) | 5 of 5, 0.065 LSB, 1.61 | 5 of 5, 0.198 LSB, 1.35 | 5 of 5, 0.051 LSB, 1.59 |
| Mismatch, DC: shift DAC bus_hi (G high) | 5 of 5, 0.064 LSB, 1.59 | 5 of 5, 0.190 LSB, 1.41 | 5 of 5, 0.053 LSB, 1.48 |
| Mismatch, DC: LSB of seed 1, duty / bus_lo / bus_hi | 0.069 / 0.305 / 0.281 uA | 0.043 / 0.194 / 0.187 uA | 0.118 / 0.502 / 0.439 uA |
| CPU of the run (two ngspice at once) | 2651 s | 2880 s | 2984 s |

The shift DAC before and after (bench act, transistors, the same chain; after: commit ebbb4e3's
cell, `tclsh scripts/deck.tcl act CORNER 1 --part nominal --dacs shift` (the same 22 sampled codes,
20 periods a code; the table of the measured codes in the run folder, act_sdac_table.csv, kept in
tests/cases/act_sdac_sampled_CORNER.csv) and `--part mismatch --dacs shift --seeds 5`):

| Figure (before at 8f33fe1 -> after at ebbb4e3) | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| shift at 127 / 0 | +22.59 / -23.12 -> +22.53 / -27.40 ps | +28.09 / -24.25 -> +28.32 / -22.59 ps | +18.11 / -25.56 -> +16.40 / -26.95 ps |
| LSB | 0.360 -> 0.393 ps | 0.412 -> 0.401 ps | 0.344 -> 0.341 ps |
| one-code steps, smallest to largest (ratio) | 0.052 to 1.421 (27) -> 0.251 to 0.607 ps (2.42) | 0.148 to 1.454 (9.8) -> 0.003 to 0.984 ps (302): the step from 0 to 1 is 0.003 ps | 0.030 to 1.820 (61) -> 0.143 to 0.505 ps (3.53) |
| DNL | -0.85 to +2.95 -> -0.36 to +0.54 | -0.64 to +2.53 -> -0.99 to +1.45 | -0.91 to +4.29 -> -0.58 to +0.48 |
| rising / falling edge at 0 (later) | +26.80 / +19.44 -> +29.07 / +25.72 ps | +34.01 / +14.50 -> +34.97 / +10.20 ps (the falling edge at 16: +14.03 ps) | +30.91 / +20.20 -> +27.41 / +26.49 ps |
| rising / falling edge at 127 (earlier) | 23.56 / 21.62 -> 25.28 / 19.77 ps | 29.80 / 26.38 -> 29.54 / 27.10 ps | 18.77 / 17.46 -> 20.23 / 12.57 ps |
| high time at 0 / 127; its span over the codes | -7.36 / +1.93; 11.87 -> -3.35 / +5.52; 8.87 ps | -19.51 / +3.42; 26.48 -> -24.78 / +2.44; 27.22 ps | -10.71 / +1.31; 13.08 -> -0.92 / +7.67; 8.82 ps |
| monotonic (shift; rising; falling) | yes; yes; yes -> yes; yes; yes | yes; yes; no -> yes; yes; no (the falling edge steps back from 16 to 0) | yes; yes; yes -> yes; yes; yes |
| mismatch, DC (5 seeds): monotonic seeds, bus_lo / bus_hi | 5 / 5 -> 5 / 5 | 5 / 5 -> 5 / 5 | 5 / 5 -> 5 / 5 |
| mismatch, DC: worst step, bus_lo / bus_hi (the current is shaped, not linear: bus_hi's flat top is its switch) | 0.065 / 0.064 -> 0.321 / 0.057 LSB | 0.198 / 0.190 -> 0.419 / 0.123 LSB | 0.051 / 0.053 -> 0.279 / 0.045 LSB |
| CPU, after: nominal (one ngspice); mismatch (one ngspice) | 991 s; 465 s | 910 s; 420 s | 1057 s; 434 s |

What the after-cell meets and what not: the shift monotonic at every corner, and the DC currents
under mismatch at every corner (5 of 5 seeds on both buses); ranges of +-15 ps or more at every corner (ff's
earlier end +16.4 ps the smallest); LSBs 0.34 to 0.40 ps. Not met: adjacent steps within a factor
of 2 (2.42 at tt, 3.53 at ff, 302 at ss): at tt and ff the falling edge stops moving above about
code 100, because bus_hi's pmos switch limits its sink (design note "Shift DAC: the falling edge
stops moving at the earlier end"; with that switch at 6 fins, an attempt not landed, tt's steps
were 0.445 to 0.669 ps, ratio 1.50, but the high time's span 20.6 ps, and ff stepped back at code
127), and there the high time grows (+5.5 / +7.7 ps at code 127); at
ss the later end is the old cell's fault again, larger: the rising edge 35.0 ps later at code 0,
the falling edge 10.2 ps, stepping back from +14.0 ps at code 16 (design note "Shift DAC: the
later end moves the rising edge more than the falling edge"), the high time 24.8 ps shorter there
and the shift's step from 0 to 1 only 0.003 ps. The bound on the shift DAC's own change of high
time is its span over the codes: 8.9 ps (tt), 27.2 ps (ss), 8.8 ps (ff); over codes 16 to 127
ss's span is 15.0 ps (-12.60 to +2.44; which codes the loops used on the 200 plants was not
counted). The duty loops trim against it (each phase's duty loop
takes it back; it spends that much of the duty DAC's range and enters the XOR's reading as half the
difference of two phases' high times: section "Trim error budget", row "The shift DAC's own change
of high time"). Every code was not measured: an every-code sweep at 6 periods a code read behind
its codes and stopped on its own check (design note "Bench act: six periods a code read the shift
DAC behind its codes"); at 20 periods it would cost some 5900 s of CPU a corner and was not run.
Not run for the after-cell: the edge moves under mismatch (the mismatch part is the DC staircase),
its power: both devices of a
bus now conduct at the middle codes: a standing current (scratch operating points of the cell
at tt, OUT held at vdd/2: 25.4 / 26.7 uA from VDD at code 64 with G low / high, 3.6 to 36.7 uA at
codes 0 and 127, part of it into or out of OUT's source; the power in the chain not run). Earlier steps of the fix: design
notes "Shift DAC: both bus devices near cut-off about the middle code" and "Shift DAC: a linear
current is not a linear shift".

Runs: bench act on the cells of commit 8f33fe1, `tclsh scripts/deck.tcl act CORNER 1 --part all`
(two ngspice at once): tt 2651 s of CPU, ss 2880 s, ff 2984 s; the figures are from the
transistors. The first cut (8 bits, degenerated pair, 2.5 fF; tt and ff at commit 14dbb21, ss at
0905a50) reached +24.0 / -14.7 ps of high time at tt and +15.8 / -9.7 ps at ff, its shift DAC
+10.3 / -8.1 and +7.8 / -5.8 ps (design note "Trim DACs: a bias that tracks the tap stage").

Met by the cells of commit 8f33fe1: both ranges at every corner, the duty DAC's LSB and largest
step, the shift DAC's LSB, the DC current's monotonicity under mismatch. Not met: the shift DAC's
two edges at its "later" end
(at code 0 the high time 7.4 to 19.5 ps shorter; at ss the falling edge alone steps back from
code 1 to 0). The devices are 20 + 36 against the first cut's 18 + 36. Not run: the cells in the
IP and every bench of the IP on them, the edge moves under mismatch, 2 GHz, supply ripple (the
ladders follow VDD), doubled wire loads, power, the ladders' resistor matching (the flow draws
none).

### Detector and comparator (kniq_qdet, kniq_cmp; bench det): kniq_qdet out of the IP since commit 362a710

History. Since commit 362a710 kniq_ana carries four kniq_qdet_pp slices, each with its own kniq_cmp,
in place of kniq_qdet (design note "Quadrature and duty: a measure a phase"); kniq_qdet and bench
det were removed from the tree at commit 0a14e7e. This section keeps their recorded figures for the
earlier runs and the logic's pair-mode plant that name them; the per-phase detector and the
comparator as it drives the slices are in the next section.

Runs: `signoff sim signoff/kniq.toml det --corner ...` at each corner on the blocks committed then
(before commit 362a710), transistors.

| Corner | Quadrature gain | Quadrature offset SEL=2 / SEL=3 / mean | Duty gain | Duty offset | Settle | Detector current |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 7.89 mV/ps | +4.12 / -3.78 / 0.17 ps | 4.42 mV/ps | 0.70 ps | 7.9 ns | 15.1 uA |
| ss_0.665V_100C | 6.61 mV/ps | +4.60 / -3.98 / 0.31 ps | 3.53 mV/ps | 1.22 ps | 9.2 ns | 11.5 uA |
| ff_0.735V_0C | 8.84 mV/ps | +3.53 / -3.42 / 0.05 ps | 5.04 mV/ps | 0.47 ps | 6.1 ns | 20.5 uA |

DET followed the sign of OUTP - OUTN at -3 and +3 ps at every corner (the comparator draws 2.0,
1.8 and 2.3 uA at 500 MHz at tt, ss and ff).

### Per-phase detector and comparator (kniq_qdet_pp, kniq_cmp; bench det_pp)

The per-phase detector, four slices in kniq_ana since commit 362a710 and a variant under study
before it, when the first runs below were made (cells/kniq_qdet_pp.sp: each phase against its own
complement, its duty and its spacing to the next phase, each mode chopped, the duty chop on a
second complement; bench det_pp in benches/sweeps.toml): design note "Quadrature and duty: a
measure a phase", which gives its figures and what it asked of the DACs, the logic and the cold
start. Bench det_pp on the cell of commit 3bc8e54 (sized complements, pair and
tail; transistors, four slices, no mismatch, base points, 12 periods of settling, the settled output
with the node resistance fitted a mode):

| Corner | Duty gain SEL 0 / 1 | Duty trip, chopped (slice 0; slices 1 to 3) | Spacing gain SEL 2 / 3 | Spacing trip, chopped (swept slices 0, 1; unswept slices 2, 3) |
|---|---|---|---|---|
| tt_0.70V_25C | +5.19 / -5.14 mV/ps | -0.06; -0.06 to -0.05 ps | +8.58 / -8.49 mV/ps | -0.02, +0.01; -0.04, -0.04 ps |
| ss_0.665V_100C | +4.68 / -4.78 mV/ps | +0.18; +0.24 to +0.25 ps | +7.85 / -7.85 mV/ps | +0.01, +0.08; +0.05, +0.04 ps |
| ff_0.735V_0C | +5.39 / -5.30 mV/ps | -0.36; -0.37 ps | +9.09 / -9.07 mV/ps | -0.01, -0.00; -0.02, -0.02 ps |

Under mismatch (tt, commit 3bc8e54, 10 fixed seeds x 4 slices; design note "Quadrature and duty: a
measure a phase"): chopped duty trip +0.04 ps mean, 0.58 ps sigma (the cell of commit 46244ec:
+0.32, 0.79 ps); chopped spacing trip -0.01 ps, 0.16 ps (+0.25, 0.44 ps); the rising spacings at
rest with three spacing loops 0.91 to 1.58 ps at abs(mean) + 3 sigma and the fourth, their
remainder, 1.89 ps (2.06 to 2.41 and 3.23 ps). Section "Trim error budget" below.

The phases' loads by SEL state (bench det_pp `--part loads --max-step 3p`, `2p` at ff;
transistors, schematic with estimated wire loads, no mismatch; each phase from a kit inverter
through kniq_tap and kniq_buf into its 8 fF and the four slices, 1.5 fF on each buffer input for
the trim DACs; SEL held 2 ns a state, the round read twice; edges at vdd/2 at the buffers'
outputs; design note "Per-phase detector: the phases' loads changed with SEL"). Without the
phase-load dummies (the cell of commit 3cfa57c) each phase drove 1 / 0 / 2 / 2 pair-input nodes
in SEL 0 / 1 / 2 / 3; with them (commit 0270c22) one bottom-pair and one top-pair node in every
state. Worst of the four phases (they agree within 0.003 ps):

| Corner | Cell | Spread over SEL: high time; rising / falling delay | Duty chop, SEL 0 - SEL 1: high time; rising / falling delay | At rest, high time less the duty chop's mean: SEL 0 / 1 / 2 / 3 | Rising spacings, spread over SEL |
|---|---|---|---|---|---|
| tt_0.70V_25C | 3cfa57c | 0.117; 0.62 / 0.74 ps | +0.052; +0.32 / +0.37 ps | +0.026 / -0.026 / +0.090 / +0.091 ps | 0.0001 ps |
| tt_0.70V_25C | 0270c22 | 0.011; 0.049 / 0.060 ps | -0.010; -0.018 / -0.028 ps | -0.005 / +0.005 / -0.007 / -0.005 ps | 0.0001 ps |
| ss_0.665V_100C | 3cfa57c | 0.099; 0.80 / 0.90 ps | +0.040; +0.41 / +0.45 ps | +0.020 / -0.020 / +0.073 / +0.079 ps | 0.0000 ps |
| ss_0.665V_100C | 0270c22 | 0.014; 0.066 / 0.065 ps | -0.006; -0.026 / -0.032 ps | -0.003 / +0.003 / +0.005 / +0.011 ps | 0.0001 ps |
| ff_0.735V_0C | 3cfa57c | 0.149; 0.52 / 0.67 ps | +0.061; +0.27 / +0.33 ps | +0.031 / -0.031 / +0.118 / +0.118 ps | 0.0000 ps |
| ff_0.735V_0C | 0270c22 | 0.013; 0.045 / 0.058 ps | -0.009; -0.018 / -0.027 ps | -0.005 / +0.005 / -0.009 / -0.008 ps | 0.0001 ps |

The rest state SEL 1 is the one to keep after settling (the least error at rest with SEL 0, and no
phase on a pair gate). Bench det_pp `--part nominal --base-only --settle 12 --max-step 3p` at tt on
the cell with the dummies: chopped duty trips -0.00 ps (slice 0), -0.01 to -0.00 ps (slices 1 to
3), moved +0.05 to +0.06 ps from the cell of commit 3bc8e54; chopped spacing trips -0.02, +0.01,
-0.05, -0.04 ps, within 0.01 ps of it; gains +5.09 / -5.00 and +8.58 / -8.47 mV/ps (ss, ff and
mismatch not run on this cell).

The comparator as the detector drives it (bench det_pp `--part cmp --max-step 2p`, commit
d5d96fd's bench on the committed kniq_cmp; transistors: four kniq_cmp, each through its own copy
of the detector's output network (41 kohm and 30 fF, the 40 kohm / 40 fF filter) from one
differential ramp of -30 to +30 mV, 2 mV a cycle at 500 MHz, up and down, about the detector's
output common mode from bench det_pp --part loads; the trip is the mean of the two ramps'
changes of decision, read to 1 mV; mismatch on every device of the deck, kit cells included,
four draws a seed). In ps through the detector's gains of bench det_pp (the cell of commit
3bc8e54): a mode alone is vos / g; the chopped mean keeps vos (1/g_a + 1/g_b) / 2.

| Corner | Common mode | Trip without mismatch | Mismatch: seeds x comparators | Mean | Sigma | Worst | Sigma in ps: duty mode alone / spacing mode alone | Sigma in ps after the chop (nominal gains): duty / spacing | Integration time |
|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 0.272 V | -0.000 mV (up +0.45, down -0.45: the 2 mV step) | 10 x 4 | +0.08 mV | 6.52 mV | 18.0 mV | 1.26 / 0.76 ps | 0.006 / 0.004 ps | 18.6 ps |
| ss_0.665V_100C | 0.270 V | -0.006 mV | 2 x 4 | +3.06 mV | 8.32 mV (the same 8 draws at tt: 7.47 mV) | 20.6 mV | 1.78 / 1.06 ps | 0.019 / 0.000 ps | 25.7 ps |
| ff_0.735V_0C | 0.267 V | 0.000 mV | 2 x 4 | +2.51 mV | 7.74 mV (the same 8 draws at tt: 7.47 mV) | 18.1 mV | 1.44 / 0.85 ps | 0.012 / 0.001 ps | 14.1 ps |

At ss and ff two seeds (8 comparators) were run, not 10, for time; against the same 8 draws at
tt the sigma reads 11 % larger at ss and 4 % at ff. The chopped figures take the nominal gains,
whose asymmetry is small; under mismatch the slices' gains differ more (bench det_pp's mismatch
run, the cell of commit 3bc8e54: up to 0.0038 ps a mV in the duty modes, 0.0025 in the spacing
modes), 0.025 / 0.016 ps at tt's 6.5 mV sigma and 0.08 / 0.05 ps at the worst 20.6 mV.
kniq_cmp's header estimate was 6.0 mV of sigma (one-device shifts summed); the mismatch run gives
6.5 mV at tt. Its noise, an estimate and not a simulation (ngspice's devices are silent in
transient; bench det_pp `--part cmpnoise`: `.noise` with CK high and the input pair's drains held
at VSS, as the integration starts, the input-referred white density over a noise bandwidth of
1 / (2 t_int)):

| Corner | White density (1 GHz) | At 1 MHz | Input pair gm | Noise, rms (estimate) | In ps a decision: duty / spacing mode |
|---|---|---|---|---|---|
| tt_0.70V_25C | 3.76 nV/sqrt(Hz) | 4.65 nV/sqrt(Hz) | 1.34 mS | 0.62 mV | 0.12 / 0.07 ps |
| ss_0.665V_100C | 5.31 nV/sqrt(Hz) | 6.33 nV/sqrt(Hz) | 0.81 mS | 0.74 mV | 0.16 / 0.09 ps |
| ff_0.735V_0C | 3.05 nV/sqrt(Hz) | 3.77 nV/sqrt(Hz) | 2.00 mS | 0.58 mV | 0.11 / 0.06 ps |

The latch's noise during regeneration and the detector's own output noise (its filter's kT/C,
0.32 mV rms on each 40 fF, 0.45 mV differential, a calculation) are not in these figures; noise
moves single decisions, which the logic's integrators average, and no chop removes it.

### Buffer inputs that stop: bench stall (the IP's trim DACs at their corner codes)

Bench stall (benches/stall.py, benches/sweeps.toml, `tclsh scripts/deck.tcl stall CORNER 1
[--freqs F] [--sets ...]`; transistors, schematic with estimated wire loads; measurement code in
model/kniq/stall.py): the whole kniq_ana as shipped, VCTRL held at the corner's lock level in its
band (4 GHz: bench loop's; 2 GHz: the band and level where the committed line table gives half a
period), PRESET low, EN high, every code bit from its own kit inverter, 8 fF a phase; one
transient a code set on all four phases (duty, shift) and frequency, 5 ns of settling, then 12
periods. It counts each phase's rising edges against the input's and takes each buffer input's
margin to kniq_buf's switching threshold VM (0.332 / 0.318 / 0.348 V at tt / ss / ff, a DC run in
the same bench) from the levels it holds for a quarter period; the margin asked is 0.1 VDD. Runs on
the IP's DACs (the cells of commit fb65a4e; design notes "Trim DACs: duty 0 or 511 with shift 0
stops every phase (bench stall, in transient)" and "Trim DACs: at shift 127 the DACs pull a buffer
input back to VM after its edge"; margins in V, the least of the four phases):

| Corner, input | (0, 0) | (511, 0) | (0, 127) | (511, 127) | (256, 64) | the trim's codes at 40 / 60 % |
|---|---|---|---|---|---|---|
| tt, 4 GHz | no rising edge, -0.115 | no falling edge, -0.134 | +0.036 | +0.030 | +0.213 | +0.140 / +0.140 |
| tt, 2 GHz | stopped, -0.091 | stopped, -0.112 | +0.021 | 20 to 21 rising edges in 12 periods, -0.013 | +0.305 | +0.123 / +0.123 (the trim saturated) |
| ss, 4 GHz | stopped, -0.112 | stopped, -0.113 | +0.068 | +0.077 | +0.150 | not run |
| ff, 4 GHz | stopped, -0.148 | stopped, -0.176 | +0.006 | 24 rising edges in 12 periods, -0.043 | not run | not run |

So the IP's trim DACs stop every phase at duty 0 or 511 with shift 0 at every corner run, and at
(511, 127) both DACs' earlier currents pull the input back over VM after its edge (false edges).
Not run: ss and ff at 2 GHz, the trim's codes at ss and ff, ff's middle set (signoff/pending,
stall-dac-margin, stall-earlier-currents, stall-corners). A transient costs 4.5 to 7 CPU-minutes.

### Trim DACs as current-steering cells (designed, not in the IP)

Both trim DACs were redesigned as the specification describes them, current-steering DACs at the
buffer inputs, and kept out of the IP: they keep the stall margin but their range is too short
for the trim. They stand as docs/attempts/trim-dacs-current-steering.patch (applies to commit
0126722), with their design notes (ddac-*, sdac-cs-* and "Bench act: the shift DAC's DC
staircase loses its time step at G edges").

- kniq_ddac (40 transistors, no resistor): a feed on VBNCP into the cell's own pmos diode; eight
  binary-weighted pmos_lvt units (2 to 256 fins, l=100n) and a half unit, each steered by its bit
  to one of two diodes; sign-magnitude (D8 dumps the idle side), a mirrored source and a mirrored
  sink on the input, no current through it at the middle code; Cbi 1.5 fF kept.
- kniq_sdac (88 transistors, no resistor): four local mirrors (a 2-fin feed on VBNCP or VBPCP each
  into the cell's own diode, separate ones for the earlier and the later currents), a sink and a
  source array of binary lvt elements (2 fins an LSB) switched at their gates, each array's bus
  reaching the input through a transmission gate selected by D6 xor G, the bus switched away on a
  static dump.
- Both take VBNCP and VBPCP as ports (kniq_ana wires them); the codes' meaning does not change.

Bench act (transistors, no mismatch in the transients; `--part all --dacs duty` on the duty DAC of
commit d427055, `--part nominal --dacs shift` on the shift DAC of commit 175868b with the ladder
duty DAC on the input; the mismatch part at 5 seeds a corner):

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| duty DAC: high time at 511 / 0 | +20.9 / -25.7 ps | +39.5 / -43.9 ps | +14.7 / -18.8 ps |
| duty DAC: LSB, one-code step ratio | 0.091 ps, 3.32 | 0.163 ps, 5.28 | 0.066 ps, 4.02 |
| duty DAC: largest current over the tap stage's drive, nominal / worst seed | 0.250 / 0.306 | 0.323 / 0.375 | 0.239 / 0.296 |
| duty DAC: monotonic seeds under mismatch, worst step | 0 of 5, -5.74 LSB | 1 of 5, -4.23 LSB | 0 of 5, -6.37 LSB |
| duty DAC: static current from VDD at codes 0 / 256 / 511 | 15.5 / 15.7 / 30.4 uA | 12.4 / 12.7 / 24.7 uA | 21.4 / 21.8 / 42.2 uA |
| shift DAC: shift at 127 / 0 | +14.27 / -10.11 ps | +17.15 / -8.73 ps | +10.46 / -8.84 ps |
| shift DAC: one-code steps (ratio) | 0.137 to 0.330 ps (2.41) | 0.102 to 0.461 ps (4.54) | 0.026 to 0.221 ps (8.59) |
| shift DAC: later sink / source at code 0 over the tap's drive | 0.130 / 0.197 | 0.157 / 0.233 | 0.123 / 0.184 |
| shift DAC: monotonic seeds under mismatch (completed seeds) | 0 of 2 | 0 of 2 | 0 of 5 |

What keeps them out of the IP (model runs on their tables, no transistors): with both cells'
tables in the parameter files, bench model's cold start on the nominal plant a phase at 2 GHz
(kniq.coldstart on the committed parameters) ends done in 2.684 us at tt but parks (cal_fail) at
ss and ff, which breaks the cold-start row; scripts/trim_time.py over 200 plants settles 25 / 31
at tt, 54 / 59 at ss and none at ff (the two chops), most of the rest saturating; with the duty DAC
alone, the logic bench has 13 failures beyond its listed misses (40 and 60 % input at 4 GHz and 45
and 55 % at 2 GHz saturate at tt and ff). The cause is the range within the stall margin: an
edge's crossing time at the input is about t0 / (1 +- r), r the DAC's current over the tap stage's
drive, and t0 = C VDD / (2 I_tap) spreads about 3.4 times from ff to ss, while a current from
kniq_bias's reference rises 1.76 times from ss to ff against the tap stage's 2.26: with the later
currents held to 0.6 of the drive at the worst corner, ff is left some +-15 ps of duty and +-10 ps
of shift (design notes "Duty DAC as a current-steering cell: range short within the stall margin"
and "Shift DAC: the stall budget leaves about 9 ps of later shift"). The IP keeps the ladder DACs
of the section above, with the stall that bench stall shows (signoff/pending, dac-range-short,
stall-dac-margin).

A fourth attempt at the range within the stall margin (scratch decks of bench act's chain at the
lock points, transistors, no mismatch, an ideal-share mirror device in place of a DAC; design note
"Trim DACs: a tap stage starved from the fixed bias keeps the ratio, but the stall budget is still
short"): the tap stage's phase-side output starved from VBNCP / VBPCP and MOS gate capacitance in
place of the fixed 1.5 fF. A DAC's share of the drive is then a ratio of fins at every corner, and
at half the drive the high time moves -45.4 / +47.1 ps at tt, -51.9 / +53.1 ps at ss and -41.3 /
+43.7 ps at ff (a 1.26 times spread from ss to ff; today's tap with the fixed load spreads 3.6 times at bench act's held VCTRL). The slow corner
settles up to 0.69 of the drive on one edge with the asked 0.07 V over vdd/2; the trim needs about
0.73 to 0.78 at ff (the duty DAC's +-28 ps and the shift DAC's +13.7 / -10 ps together), so the
cells were not redesigned on it. Model runs on the committed parameter files show what sets the
shift's need: the slices' chopped spacing trips of +-6.3 ps, which each spacing loop walks to; with
them halved, the nominal cold start ends done on 0.3 of today's shift span at every corner, but
the logic bench on those tables still had 18 failures beyond its listed misses.

Attempts 5 to 7 of the same note move the shift DAC one stage earlier, onto the midpoint of a
four-stage starved tap stage, and gate it by the loop side of the tap two cells later (a
quadrature edge that no trim code moves), so that its later current no longer adds to the duty
DAC's on the buffer input. Cells of docs/attempts/trim-dacs-tap-stages.patch on a chain like bench act's
(scratch decks at the 4 GHz lock points, transistors, no mismatch; not in the IP: kniq_line and
kniq_ana do not carry the tap bias, the midpoints or the gates):

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| nine code pairs (middle, corners, each DAC at an end): phase stops | none | none | none |
| duty DAC, high time at 0 / 511 | -53.4 / +49.5 ps | -61.3 / +56.6 ps | -48.1 / +44.8 ps |
| shift DAC, shift at 127 / 0 | +12.1 / -18.7 ps | +13.6 / -20.0 ps | +10.7 / -17.2 ps |
| shift DAC, step from code 63 to 64 (others 0.11 to 0.42 ps) | 0.79 ps | 0.16 ps | 1.11 ps |

On these tables the model's nominal cold start at 2 GHz ends done at every corner (2.064 / 1.956 /
1.820 us), but the logic bench has 33 failures beyond its listed misses: two spacing loops stop
about 2 ps off their trips across the shift DAC's middle step. Mismatch, the random-jitter
estimate, power and the whole IP were not run on them.

### Trim benches of the pair-mode trim (benches quad and duty on benches/trimbench.py): out of the IP since commit 362a710

History. This section is of the pair-mode detector kniq_qdet and the DACs kniq_dac and kniq_qdac,
out of the IP since commit 362a710, and of the procedure written for them (benches/trimbench.py),
removed from the tree with those cells and bench dac at commit 0a14e7e (bench act, which used a few of
its helpers, holds its own copy of them). Benches quad and duty on the IP as it stands: section
"Benches quad and duty on the per-phase trim".

Benches quad and duty (benches/quad.py, benches/duty.py, procedure in benches/trimbench.py) ran the
analog top less its reference loop (line, taps, buffers, DACs, detector, comparator, bias as
transistors) at held VCTRL, one continuous transient a seed or input duty, driven through
ngspice's pipe (one operating point; the transient stops at the end of each window, and VCTRL, the
band and the code sources are altered before it resumes). VCTRL is found by secant steps for the
both-edge lock (mean of the rising and falling delays t0p -> t4p, cell outputs, = T/2 within
0.5 ps, checked on the 8-cycle pre-trim window at codes 0); the DACs' edge moves and a search over
codes are one-cycle windows; the two ends of the final dither are 8-cycle windows. The detector's
and comparator's trip points are measured on their own (the detector on replayed phases, two
points for each mode the logic uses, its settled output estimated from its integrating nodes; the
comparator on a slow ramp through copies of the detector's output filter), with the same mismatch
draws as the seed's session; the logic's integrators (kniq.logic.Integ, the mirror of
rtl/kniq_integ.sv) run on decisions from a model of the phases' edges (every window put into it)
against those trip points until settled. Neither bench was then in the sign-off configuration:
benches/sweeps.toml held them, and `make quad` and `make duty` ran them at every corner (bench
quad cost about 5.8 core-minutes a seed at tt, some 115 a corner: three corners did not fit CI).

The first runs below (at tt only, before the continuous transient) cost 13 core-minutes a mismatch
seed (quad) and about an hour a corner (duty). The duty run's cells (commit d47d5ec) have the
quadrature DAC's earlier design (its enable a switch on the shared bus, changed at commit 11e58dc);
the quad run was recorded at commit c47914e, after that change, without naming the commit of its
cells.

Bench duty, first run (`tclsh scripts/deck.tcl duty tt_0.70V_25C`, on the benches and cells of
commit d47d5ec; transistors, no mismatch, band 3; 3472 s of CPU, 33 min wall with two ngspice at
once). Duties of PH0 / PH90 / PH180 / PH270 in %, at the end of the dither farther
from 50 %; codes d_a, d_b (their dither) and q:

| Input duty | VCTRL at lock | Duty, codes 0 | Duty after trim | Spacing errors after trim (ps) | d_a, d_b, q | Settled |
|---|---|---|---|---|---|---|
| 40 % | 0.324 V | 34.8 / 34.1 / 57.3 / 59.4 | 43.7 / 43.9 / 49.1 / 54.7 | -2.7 / -2.5 / -10.7 / +15.8 | 31..31, 31..31, 17 | no (saturated) |
| 45 % | 0.328 V | 40.3 / 40.4 / 51.5 / 53.2 | 46.7 / 46.4 / 46.6 / 46.5 | +1.1 / +1.6 / +1.5 / -4.2 | 20..21, 23..24, -6 | yes |
| 50 % | 0.330 V | 45.7 / 46.4 / 46.1 / 47.3 | 45.8 / 46.7 / 45.7 / 46.5 | -1.6 / +2.0 / -1.5 / +2.1 | 0..1, 1..2, -1 | yes |
| 55 % | 0.329 V | 51.1 / 52.3 / 40.7 / 41.3 | 46.4 / 47.2 / 46.6 / 46.6 | -1.6 / -1.3 / -0.5 / +3.4 | -19..-18, -19..-18, 7 | yes |
| 60 % | 0.327 V | 56.9 / 58.5 / 35.1 / 35.1 | 48.1 / 52.8 / 44.7 / 45.3 | -9.2 / +11.4 / -3.2 / +2.9 | -31..-31, -31..-31, 15 | no (saturated) |

Every trimmed duty misses 49 to 51 %: the common duty of each pair (about -4 % a phase at 50 %
input) is neither measured nor moved (design note "Duty: the loops trim a pair's difference, not
each phase's duty"), and at 40 and 60 % the duty codes reach +-31.

Bench quad, first run on the tap structure (`tclsh scripts/deck.tcl quad tt_0.70V_25C 1 --seeds 2`,
transistors, 20 mV / sqrt(nfin) on all 332 devices, 2 seeds only, one ngspice at a time; 1520 s
of CPU): spacing errors PH0->PH90, PH90->PH180, PH180->PH270, PH270->PH0 in ps.

| Seed | Band, VCTRL | Codes 0 | After trim (end of the dither with the larger error) | Duties after trim (%) | Detector trips SEL 0/1/2/3 (ps), comparator (mV) |
|---|---|---|---|---|---|
| 1 | 4, 0.318 V | +0.6 / +6.4 / -3.5 / -3.4 | +4.6 / -3.1 / -1.0 / -3.4 | 47.1 / 46.1 / 48.7 / 46.6 | -2.0 / -0.9 / -0.5 / -0.8, -12.5 |
| 2 | 3, 0.274 V | -8.4 / +4.3 / -3.5 / +7.7 | -4.4 / +3.1 / -4.1 / +6.3 | 44.2 / 47.9 / 45.2 / 49.1 | -0.7 / -0.6 / +2.9 / -3.4, -1.6 |

Bench quad, continuous transient (`tclsh scripts/deck.tcl quad tt_0.70V_25C`, commit 0e74438, the
cells of this design; transistors, 20 fixed seeds, 20 mV / sqrt(nfin) on every device; three
ngspice at once; 6915 s of CPU, 43.7 min wall): 16 seeds ran through, 4 failed (seeds 6, 7 and 17:
the settling still moved after three rounds of 8-cycle ends, the quadrature code by one to three;
seed 16: the comparator's trip lay beyond its +-24 mV ramp, since widened to +-40 mV, not re-run).
Over the 16 seeds (band 3 for all, VCTRL 0.298 to 0.393 V, sessions of 14.3 to 28.6 ns), spacing
errors PH0->PH90, PH90->PH180, PH180->PH270, PH270->PH0, abs(mean) + 3 sigma (mean, sigma) in ps:

| | PH0->PH90 | PH90->PH180 | PH180->PH270 | PH270->PH0 | Figure |
|---|---|---|---|---|---|
| Codes 0 (qerr_pretrim_ps) | 11.62 (+0.18, 3.81) | 13.90 (-0.30, 4.53) | 14.68 (+0.47, 4.73) | 16.24 (-0.36, 5.29) | 16.24 |
| After trim (qerr_trim_ps) | 12.76 (-2.80, 3.32) | 14.96 (+2.78, 4.06) | 13.68 (-2.14, 3.85) | 14.37 (+2.61, 3.92) | 14.96 |

Single spacing errors spread from -10.0 to +10.0 ps at codes 0 and from -10.7 to +11.0 ps after
trim; trimmed duties 43.5 to 51.4 %; comparator trips -11.2 to +20.3 mV; detector trips in SEL 2
and 3 from -5.1 to +4.1 ps. After trim the means alternate by about +-2.7 ps round the four
intervals and the sigmas shrink little (not studied; the quadrature loop nulls
(s0 + s2 + g0 + g2) / 4, rising and falling edges, with a DAC that moves rising edges only). The
row asks 2 ps: not met. Not run at ss and ff (the CPU time).

Two seeds give no 3-sigma figure worth the name (the bench printed qerr_trim_ps = 22.2 and
qerr_pretrim_ps = 25.7 from them); what they show: after trim the spacing errors stay at 3 to
6 ps, the duties at 44 to 49 % (the common duty of each pair is not trimmed), seed 2's
quadrature search did not settle (a loop at its limit), and seed 1's SEL 2 and SEL 3 trip points
lie on the same side of zero (-0.5 and -0.8 ps). The lock voltage moved from 0.274 to 0.318 V and
the band from 3 to 4 between the two seeds.

## Trim error budget

What the trimmed quadrature error (each rising spacing, abs(mean) + 3 sigma <= 2 ps over 20 or
more seeds at every corner, 4 GHz) and the trimmed duty (every phase 49 to 51 % at 40 to 60 %
input, that is within 2.5 ps of half the 250 ps period) can spend, item by item and corner by
corner, for the design under study as its cells are built: four slices of the per-phase detector
kniq_qdet_pp (the sizing of commit 3bc8e54 with the phase-load dummies of commit 0270c22: table
"The detector with its phase-load dummies" below gives what moved), a duty loop a phase and three spacing loops
(spacings PH0 -> PH90, PH90 -> PH180, PH180 -> PH270 nulled, PH270 -> PH0 their remainder; the
algorithm before commit 5ffb9e4; table "After the fourth spacing loop"
below the quadrature table gives the items that the algorithm of section "Per-phase trim: the algorithm" moves, with four
spacing loops and the ring's closure spread over them) on kniq_ddac (9 bits) and kniq_sdac
(7 bits, both edges) a phase, the cells of commit 8f33fe1 (kniq_sdac: commit ebbb4e3). The cells
are in kniq_ana since commit 362a710, but the logic that trims them (TrimPP) runs in the logic's
Python mirror only, so no trimmed figure of this design exists: the budget is built from each block's own runs and the
model (design note "Trim error budget by corner: the detector at ss and ff, the three loops'
quantisation and the duty sigma's owner", which gives every run, and design note "Bench det_pp
on the cell with its phase-load dummies" for the runs on that cell). The pair-mode DACs (kniq_dac,
kniq_qdac) and detector (kniq_qdet), out of the IP since commit 362a710, are not in it. Items marked "to be filled" wait
for a run named there; their entry is today's best figure and its source.

**How the items combine.** Each item is a mean (or a bound) and a sigma over mismatch seeds or
plants. Items that are independent draws (the detector's mismatch, the loops' quantisation, the
comparator's offset) add their sigmas in root-sum-square and their means linearly; the figure is
abs(sum of the means) + 3 sqrt(sum of the sigmas squared). The model checks that rule on the
detector and the quantisation together: scripts/trim_residual.py with the slices' chopped trips
drawn at tt's sigmas (0.58 ps duty, 0.16 ps XOR) gives spacings 0 to 2 at 0.44 to 0.47 ps sigma
and the fourth at 0.55 ps, against 0.47 and 0.60 ps by the rule. Bounds that are not draws (an
estimate not yet measured, a second resting state, a ripple) add linearly to the figure. Through
the three loops' sums the fourth spacing carries minus the sum of the other three: three XOR
residuals and half the difference of two phases' duty trips (det_pp computes that a seed), and
the three loops' quantisation (the model computes it a plant); a bound that lands on spacings 1
and 2 with opposite signs cancels in the fourth.

**The detector with its phase-load dummies** (the cell of commit 0270c22, its device lines unchanged
to commit 07665a3; bench det_pp, transistors, schematic with estimated wire loads, 12 periods of
settling; design note "Bench det_pp on the cell with its phase-load dummies"). The tables below
give the detector's items at tt from these runs; at ss and ff their mismatch items are still the
cell's before the dummies (commit 3bc8e54), not rerun.

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Chopped duty trip, no mismatch (slice 0; slices 1 to 3) | -0.00; -0.01 to -0.00 ps (before: -0.06; -0.06 to -0.05) | +0.06; +0.06 to +0.07 ps (before: +0.18; +0.24 to +0.25) | -0.44; -0.46 ps (before: -0.36; -0.37) |
| Chopped XOR trip, no mismatch (slices 0, 1; 2, 3) | -0.02, +0.01; -0.05, -0.04 ps (before: -0.02, +0.01; -0.04, -0.04) | +0.01, +0.07; +0.05, +0.05 ps (before: +0.01, +0.08; +0.05, +0.04) | -0.01, -0.00; -0.02, -0.02 ps (before: the same) |
| Run, no mismatch | `--part nominal --base-only --settle 12 --max-step 3p`, commit 0270c22, 975 s of CPU | the same, commit 07665a3, 802.5 s of CPU, 13 min 27 s wall | the same with `--max-step 2p`, commit 07665a3, 1133.1 s of CPU, 19 min 2 s wall |
| Duty, chopped, under mismatch, pooled: mean / sigma, abs(mean) + 3 sigma | -0.19 / 0.63, 2.06 ps (7 seeds, 28 samples; before, 10 seeds: +0.04 / 0.58, 1.78) | not rerun (before, 5 seeds: +0.29 / 0.67, 2.30) | not rerun (before, 3 seeds: -0.37 / 0.54, 1.98) |
| Duty, each phase over its seeds | 1.40 to 2.89 ps (PH90 -0.42 / 0.83; before: 1.51 to 2.09) | not rerun | not rerun |
| XOR, chopped, under mismatch: mean / sigma | -0.07 / 0.21 ps (before: -0.01 / 0.16) | not rerun (+0.07 / 0.24) | not rerun (+0.04 / 0.13) |
| Spacings 0 to 2 at rest (three loops) | 1.81 to 2.11 ps a spacing, pooled -0.02 / 0.60: 1.81 (before: 0.91 to 1.58) | not rerun | not rerun |
| The fourth spacing | +0.05 / 0.50, 1.55 ps (before: -0.24 / 0.55, 1.89) | not rerun | not rerun |
| Run, mismatch | `--part mismatch --seeds 10 --settle 12 --max-step 3p`, stopped after seed 5 for the time (3574 s of CPU, 60 min wall); seeds 6 and 7 with `DECK_TEMP=25` (the same corner in a folder of its own) and `--seed-list 6,7` (1397 s of CPU, 23 min 21 s wall); read together with `python3 benches/det_pp.py --reread DIR --part mismatch --seed-list 1,...,7 --settle 12`; commit 07665a3 | not run | not run |

Quadrature, the rising spacings at rest after trim (ps; mean, sigma, abs(mean) + 3 sigma):

| Item | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | Combines | State |
|---|---|---|---|---|---|---|
| Detector at rest, spacings 0 to 2: each slice's chopped XOR trip less half the difference of its two phases' chopped duty trips (the XOR reads s + (h_B - h_A)/2), with every device of the deck mismatched (the paths that differ between phases: the four slices, their comparators, the bench's drivers) | -0.25 to +0.29 / 0.51 to 0.62: 1.81 to 2.11 a spacing, pooled -0.02 / 0.60: 1.81 (7 seeds on the cell with the dummies; before them, 10 seeds: -0.03 to +0.26 / 0.30 to 0.52: 0.91 to 1.58) | pooled +0.15 / 0.61: 1.99 (a spacing over its 5 seeds: 1.44 to 2.33) | pooled +0.18 / 0.48: 1.62 (a spacing over its 3 seeds: 0.80 to 1.59) | bench det_pp `--part mismatch --settle 12`: tt seeds 1 to 7 on the cell with the dummies (`--max-step 3p`, commit 07665a3; before: 10 seeds on the cell of commit 3bc8e54), ss seeds 1 to 5 (`3p`) and ff seeds 1 to 3 (`1.5p`) on the cell of commit 3bc8e54 (not rerun) | draw: RSS | measured (ss, ff: fewer seeds than the rows' 20; design note) |
| of which the chopped XOR trip | -0.07 / 0.21 (before: -0.01 / 0.16) | +0.07 / 0.24 | +0.04 / 0.13 | same runs, 28 / 20 / 12 samples (before the dummies at tt: 40) | | measured |
| of which the duty trips' half difference (sigma_d / sqrt 2) | 0.44 (before: 0.41) | 0.47 | 0.38 | same runs (sigma_d 0.63 / 0.67 / 0.54; before the dummies at tt 0.58) | | measured |
| Detector at rest, the fourth spacing (minus the sum of the three: three XOR residuals and half the difference of PH270's and PH0's duty trips) | +0.05 / 0.50: 1.55 (before: -0.24 / 0.55: 1.89) | -0.44 / 0.76: 2.72 | -0.55 / 0.38: 1.70 (from the pooled sigmas, sqrt(3 sigma_x^2 + sigma_d^2 / 2) = 0.44: 1.87) | same runs, a seed each | draw: RSS | measured |
| The three loops' quantisation, spacings 0 to 2 (each loop frozen at the floor of its two searches' mean, and half the two phases' duty quantisation through the XOR) | +0.05 / 0.16 to 0.17 | +0.03 to +0.06 / 0.22 | +0.03 to +0.04 / 0.17 | model: `python3 scripts/trim_residual.py --seeds 200 --duty-lsb D --shift-lsb S` with bench act's LSBs (D / S: 0.175 / 0.360, 0.250 / 0.412, 0.170 / 0.344 ps), linear DACs, ideal slices | draw: RSS | model |
| The three loops' quantisation, the fourth spacing (their sum) | -0.15 / 0.34: 1.19 | -0.16 / 0.45: 1.50 | -0.12 / 0.34: 1.14 | same | draw: RSS | model |
| The DACs' steps about the trimmed codes (the model takes the mean LSB) | kniq_sdac (commit ebbb4e3, made near-linear): one-code steps 0.251 to 0.607 ps (ratio 2.42, DNL -0.36 to +0.54); kniq_ddac 0.026 to 0.621 ps (its smallest about the middle code, its largest at the ends) | kniq_sdac 0.003 to 0.984 ps (ratio 302: its falling edge steps back at the later end; DNL -0.99 to +1.45); kniq_ddac 0.042 to 0.667 ps | kniq_sdac 0.143 to 0.505 ps (ratio 3.53, DNL -0.58 to +0.48); kniq_ddac 0.020 to 0.904 ps | bench act: kniq_sdac `--part nominal --dacs shift`, 22 sampled codes, 20 periods a code, commit ebbb4e3's cell; kniq_ddac commit 8f33fe1 (transistors) | a step larger than the mean LSB at the frozen code widens that loop's residual to the step; TrimPP on the sampled kniq_sdac tables settles 200 / 198, 195 / 189, 192 / 196 of 200 plants (chop +7.3 / -7.3 ps; section "Per-phase trim: the algorithm") | measured on sampled codes (every code not measured) |
| Comparator offset: the chop leaves vos (1/g_a + 1/g_b) / 2 | kniq_cmp as the detector drives it: +0.08 mV mean, 6.52 mV sigma (10 seeds x 4 comparators; worst 18.0 mV); at most 0.0025 ps a mV (spacing modes): 0.016 ps sigma, 0.05 ps at the worst draw | +3.06 / 8.32 mV (2 seeds x 4): 0.0032 ps a mV, 0.03 ps | +2.51 / 7.74 mV (2 seeds x 4): 0.0021 ps a mV, 0.02 ps | bench det_pp `--part cmp` (transistors, mismatch on every device, commit 0270c22's tree); gains from det_pp's mismatch runs | draw: RSS (negligible) | measured (ss, ff on 2 seeds) |
| Comparator noise | an estimate, not a simulation: 0.62 / 0.74 / 0.58 mV rms at the input (tt / ss / ff), that is 0.07 / 0.09 / 0.06 ps a decision in the spacing modes (g = 8.5 / 7.6 / 8.5 mV/ps); the searches' last decisions carry it into the frozen codes | 0.09 ps | 0.06 ps | bench det_pp `--part cmpnoise`: `.noise` on kniq_cmp as its integration starts, over 1 / (2 t_int), t_int 18.6 / 25.7 / 14.1 ps from `--part cmp`; leaves out the latch's own noise and the detector filter's kT/C (0.45 mV, a calculation) | draw: RSS; not in the sums (in RSS it adds under 0.02 ps to a sum's 3 sigma) | estimate |
| Phase loads by SEL (kniq_qdet_pp with its phase-load dummies, commit 0270c22) | rising spacings move under 0.001 ps between SEL states (before the dummies too); the trim rests in SEL 1 (TrimRestSel) | under 0.001 ps | under 0.001 ps | bench det_pp `--part loads` (tap stage, buffer, 8 fF and the four slices; no mismatch; transistors) | bound, linear (negligible) | measured |
| The line's static error | -2.45 ps (spacings at lock -0.33 / +1.00 / -1.00 / +0.32) | +0.22 ps (+1.73 / +0.09 / -0.09 / -1.73) | -1.84 ps (-0.22 / +0.65 / -0.65 / +0.22) | bench loop, the CI run of commit f280fa4 (section "Closed loop") | trimmed by the spacing loops as any spacing error: nothing left beyond the rows above; it spends up to 1.7 ps of kniq_sdac's +22.6 / -23.1 ps (tt) | calculation |
| The loop's second resting state (codes frozen, the line moves after the trim) | the loop rested 1.40 ps off its static error after the 40 ps step (-1.06 against -2.45 ps): at most half, 0.70 ps, on spacings 1 and 2 with opposite signs (at lock they carried 0.41 of the static error, +-1.00 of -2.45 ps), none on the fourth | 0 (came back, +0.003 ps) | 0 (came back, +0.001 ps) | bench loop, the CI run of commit f280fa4 | bound, linear (spacings 1, 2) | to be filled: the closed loop's second state (zero once mended) |
| Supply ripple on the ladders (10 mV pp at 200 MHz) | a DAC's edge move ripples by about 8 to 10 % pp of the move: a spacing by about 9 % of its own correction (0.1 ps pp at 1 ps, 0.36 ps pp at 4 ps, 1.1 ps pp at 12 ps) | about 8 % | about 9 % | calculation: a scratch DC run of kniq_ddac and kniq_sdac at VDD +-5 mV (design note), with bench act's ps per uA at the end codes | not in the row (its bench has a clean supply): reported | calculation, quasi-static |
| **Spacings 0 to 2, the sum** | 1.94 / 1.94 / 2.12 (spacings 0 / 1 / 2: the detector's 1.81 to 2.11 with the quantisation in RSS; pooled +0.03 / 0.62: 1.89); with the second state on spacings 1 and 2: up to 2.82 (before the dummies: 1.11 to 1.74, up to 2.44) | +0.20 / 0.65: **2.16** | +0.22 / 0.51: 1.75 | | | |
| **The fourth spacing, the sum** | -0.10 / 0.60: **1.90** (before the dummies: -0.39 / 0.65: 2.34) | -0.60 / 0.88: **3.25** | -0.67 / 0.51: **2.21** (2.33 with the pooled sigmas) | | | |

**After the fourth spacing loop** (the algorithm of commit 5ffb9e4: four spacing loops, the
means rounded half to even, the ring's closure error spread over the four spacings; design note
"Per-phase trim: a fourth spacing loop and rounded means"). The detector's items above were
measured a seed at a time for three loops; with the spread each spacing carries its slice's XOR
residual less the four slices' mean and half its two phases' duty-trip difference (those
telescope round the ring and are not spread), sigma sqrt(3/4 sigma_x^2 + sigma_d^2 / 2), the
same on all four spacings. Quadrature, ps (mean / sigma: abs(mean) + 3 sigma):

| Item | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | State |
|---|---|---|---|---|---|
| The loops' quantisation, spacings 0 to 2 | -0.01 to +0.01 / 0.17 to 0.21: 0.51 to 0.64 (three loops: 0.54 to 0.58) | -0.01 to +0.01 / 0.19 to 0.24: 0.57 to 0.72 (0.70 to 0.73) | -0.02 to +0.02 / 0.15 to 0.20: 0.48 to 0.61 (0.55 to 0.56) | model: `python3 scripts/trim_residual.py --seeds 200 --duty-lsb D --shift-lsb S` as above, commit 5ffb9e4 | model |
| The loops' quantisation, the fourth spacing | 0.00 / 0.19: 0.57 (three loops: -0.15 / 0.34: 1.19) | +0.01 / 0.20: 0.60 (-0.16 / 0.45: 1.50) | +0.01 / 0.18: 0.56 (-0.12 / 0.34: 1.14) | same | model |
| The detector at rest, a spacing, by the rule (sigma_x / sigma_d: 0.21 / 0.63, 0.24 / 0.67, 0.13 / 0.54 ps; the slices' means taken equal) | 0.00 / 0.48 | 0.00 / 0.52 | 0.00 / 0.40 | calculation from the measured sigmas above | calculation; to be read again from det_pp's trips a seed |
| **The fourth spacing, the sum** (the detector and the quantisation in RSS) | 0.00 / 0.52: **1.55** (three loops: 1.90) | 0.00 / 0.55: **1.66** (3.25) | 0.00 / 0.44: **1.31** (2.21) | | calculation and model |
| The same, the model with the slices' chopped trips drawn (`--duty-trip-sigma`, `--spacing-trip-sigma` at the sigmas above) | +0.04 / 0.53: 1.64 (three loops: 1.75); spacings 0 to 2: 1.47 to 1.61 (1.48 to 1.57) | +0.01 / 0.54: 1.62 (2.26); 1.61 to 1.82 (1.59 to 1.77) | +0.04 / 0.44: 1.35 (1.65); 1.31 to 1.45 (1.23 to 1.33) | model, commit 5ffb9e4 against commit 31244ed's tree | model |

With the fourth loop the fourth spacing would meet the 2 ps row at every corner by this
calculation (it missed at ss and ff with three loops); spacings 0 to 2 keep their items above
(their detector item measured 1.81 to 2.11 ps at tt against the rule's 1.55: the measured spread
is larger than the rule's), so the quadrature row is still missed on them at tt and ss. Not run:
any trimmed transistor bench with the four loops, det_pp's per-seed trips through the spread.

Duty, each phase's high time less T/2 after trim (ps; the row allows 2.5):

| Item | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | From | Combines | State |
|---|---|---|---|---|---|---|
| Detector at rest: a slice's chopped duty trip (pooled over the slices and seeds) | -0.19 / 0.63: 2.06 (28 samples; before the dummies: +0.04 / 0.58: 1.78, 40 samples) | +0.29 / 0.67: 2.30 (20 samples) | -0.37 / 0.54: 1.98 (12 samples) | bench det_pp `--part mismatch`, the runs of the quadrature table | draw: RSS | measured |
| the same, each phase over its seeds | 1.40 to 2.89 (PH90 -0.42 / 0.83) (7 seeds; before: 1.51 to 2.09, 10 seeds) | 1.09 to 3.23 (5 seeds; PH0 +0.90 / 0.78) | 1.17 to 2.05 (3 seeds) | same | | measured; 3 and 5 seeds give no sigma a phase worth the name |
| of which the systematic (no mismatch: the complements' rise against fall), on the cell with the phase-load dummies | -0.01 to -0.00 (before the dummies -0.06 to -0.05) | +0.06 to +0.07 (before: +0.18 to +0.25) | -0.46 to -0.44 (before: -0.37 to -0.36) | bench det_pp `--part nominal --base-only --settle 12 --max-step 3p` (ff `--max-step 2p`) on the cell of commit 0270c22: tt at commit 0270c22, ss and ff at commit 07665a3; before: the same on the cell of commit 3bc8e54 | in the mean above at tt; at ss and ff the mean above is the cell's before the dummies, with the systematic of then (not rerun) | measured |
| The duty loop's quantisation, 50 % input (the frozen code the floor of its two searches' mean) | 0.00 / 0.07 | +0.01 / 0.10 | 0.00 / 0.07 | model, scripts/trim_residual.py as in the quadrature table | draw: RSS | model |
| the same at 40 and 60 % input (the frozen codes where kniq_ddac's steps are about twice its mean LSB: `--duty-lsb` 0.35 / 0.50 / 0.34) | 0.14 | 0.19 | 0.14 | same | draw: RSS | model; to be read again on the cell's steps at those codes |
| Comparator offset (chopped: vos (1/g_a + 1/g_b) / 2) | 6.52 mV sigma (10 seeds x 4): at most 0.0038 ps a mV, 0.025 ps sigma, 0.08 ps at the worst draw | 8.32 mV (2 seeds x 4): 0.0064 ps a mV, 0.05 ps | 7.74 mV (2 seeds x 4): 0.0047 ps a mV, 0.04 ps | bench det_pp `--part cmp`, as in the quadrature table | draw: RSS (negligible) | measured (ss, ff on 2 seeds) |
| Comparator noise | an estimate: 0.62 mV rms, 0.12 ps a decision in the duty modes (g = 5.2 mV/ps) | 0.74 mV: 0.16 ps | 0.58 mV: 0.11 ps | bench det_pp `--part cmpnoise`, as in the quadrature table | draw: RSS; not in the sums (in RSS it adds at most 0.07 ps to a sum's 3 sigma) | estimate |
| Phase loads by SEL (with the dummies, commit 0270c22) | high-time error at rest in SEL 1 at most 0.0065 ps (0.011 ps in any SEL; 0.03 ps in SEL 0/1 and 0.12 ps in SEL 2/3 before the dummies); the chop's residue -0.010 ps (+0.052 before) | at most 0.011 ps (chop residue -0.006) | at most 0.009 ps (chop residue -0.009) | bench det_pp `--part loads`, no mismatch, transistors | bound, linear (negligible) | measured |
| kniq_ddac's range at 40 and 60 % input | +53.87 / -35.50 ps of high time, against about +45 / -25 ps asked | +74.53 / -53.26 | +53.85 / -33.05 | bench act, commit 8f33fe1 | none left (in range) | measured on one buffer input |
| kniq_sdac's own change of high time (commit ebbb4e3) | its span over every code 8.9 ps | 27.2 ps over every code, 15.0 ps over codes 16 to 127 (the falling edge steps back at the later end) | 8.8 ps | bench act `--part nominal --dacs shift`, 22 sampled codes (transistors) | none left (the duty loops measure at the frozen shift codes, and take it back out of kniq_ddac's range) | measured on sampled codes |
| The line's static error and second state | a move of the line's delay moves both edges of a phase alike: none to first order | | | | | not measured |
| Supply ripple on kniq_ddac's ladder (10 mV pp at 200 MHz) | about 9 % pp of the DAC's move: 0.13 ps pp at the middle code, 0.6 ps pp at +4 ps (code 320), 1.4 ps pp at +14 ps (code 384), 2.3 ps pp at +32 ps (code 448, about a 40 % input's code), 1.7 ps pp at -15 ps (code 64, about a 60 % input's) | about 8 %: 2.0 ps pp at +24 ps (code 384) | about 9 %: 1.3 ps pp at +14 ps (code 384) | calculation (design note) | not in the row (its bench has a clean supply): reported | calculation, quasi-static |
| **The sum, pooled** | 50 %: -0.19 / 0.63: 2.08; 40 / 60 %: 2.11 (before the dummies: 1.79; 1.83) | 50 %: +0.30 / 0.68: **2.33**; 40 / 60 %: 2.39 | 50 %: -0.37 / 0.55: 2.00; 40 / 60 %: 2.04 | | | |
| **The worst phase** | at most 2.90 (50 %), **2.93** (40 / 60 %), PH90 over 7 seeds (before the dummies: 2.11, 2.15) | **3.26** (PH0 over 5 seeds) | 2.07 (PH180 over 3 seeds) | | | |

**What the budget as built meets, corner by corner** (the items measured or modelled above; the
ones to be filled are not in the sums, and each takes from what is left):

| Row | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Quadrature, spacings 0 to 2 (2 ps) | missed on spacing 2: 1.94 / 1.94 / 2.12 ps (the detector alone 2.11), pooled 1.89 ps; with the second resting state 2.82 ps (before the dummies, 10 seeds: met at 1.74 ps) | missed: 2.16 ps (the detector alone 1.99) | met: 1.75 ps, 0.25 ps left |
| Quadrature, the fourth spacing (2 ps) | met: 1.90 ps (the detector 1.55, the quantisation 1.19), 0.10 ps left (before the dummies: missed at 2.34 ps) | missed: 3.25 ps (2.72, 1.50) | missed: 2.21 to 2.33 ps (1.70 to 1.87, 1.14) |
| Duty, 40 to 60 % input (2.5 ps) | met pooled: 2.11 ps, 0.39 ps left; the worst phase missed: PH90 2.93 ps over its 7 seeds (before the dummies: 1.83 and 2.15 ps) | missed or at the edge: 2.39 ps pooled, PH0 3.26 ps over its 5 seeds | met: 2.04 ps pooled, 2.07 ps the worst phase over 3 seeds |

Which items must shrink:
- **The detector's duty spread** (0.58 / 0.67 / 0.54 ps sigma): it sets the duty row and, through
  the XOR (sigma_d / sqrt 2 on every spacing), most of each spacing's: at ss the duty row and
  spacings 0 to 2 fail on it alone. Bench det_pp's groups run on this cell (tt, 10 seeds) puts 0.43 ps
  of it in the pair and tail (following the top pair's lag) and 0.31 ps in the complements (their
  first complement's NMOS): the pair and tail now own the larger share. The chop of the
  complements proposed in the design note (the pair on one complement's input and output in both
  duty states, no change to the logic) would take the duty sigma to about 0.53 ps by the
  complements alone; the pair and tail's share needs its own remedy.
- **The fourth spacing's quantisation**: with three loops their residuals added (0.34 to 0.45 ps
  sigma) and the floor of each mean left -0.12 to -0.16 ps on the fourth; the fourth loop and the
  rounded means (commit 5ffb9e4) take it to 0.18 to 0.20 ps sigma and no mean (table "After the
  fourth spacing loop"). Halving the shift DAC's LSB (an eighth bit) would halve the
  quantisation of every spacing; the detector's spread must still fall.
- **The second resting state** at tt (0.70 ps on spacings 1 and 2), or it stays in the sum.
- **At ss the XOR's own spread** (0.24 against 0.16 ps at tt) and the larger duty mean (+0.29 ps).
- **The ladders' supply sensitivity**, outside the rows: under the specification's 10 mV pp
  ripple a phase's high time at a 40 % input's duty code ripples by about 2 ps pp, a rising edge by
  about 1 ps pp (about half of it), which would land in bench djit's row (4 ps pp; 1.89 ps at tt
  with the present DACs at code 0) once the cells are in the IP.

The detector's ss and ff figures are from 5 and 3 seeds (20 and 12 slice samples) on the cell
before the dummies: their sigmas are good to about 15 and 20 %, and their means carry about sigma /
sqrt(n) of the draws (the same seeds draw the same offsets at every corner, so ss and ff repeat
tt's first draws of that cell). tt's are from 7 seeds (28 samples) on the cell with the dummies,
whose seeds draw other offsets than the same seeds on the cell before (the dummies' devices take
draws too: xdut's Nbot_p +8.86, -9.80 mV at seeds 1 and 2, against +5.08 and +2.28 mV), so the
before and after at tt are two draws of 28 and 40 samples, not one draw on two cells. At ss and ff
the mismatch means above still carry the systematic of the cell before the dummies, which moved
-0.12 to -0.18 ps (ss) and -0.08 to -0.09 ps (ff) since: if the means moved with it, ss's duty
would sit about 0.15 ps lower and ff's about 0.09 ps further from zero (a reading, not a run).
Not run: on the cell with the dummies, det_pp's mismatch at ss and ff, its groups part, and 10
seeds at tt (7 ran, for the time); 20 seeds at any corner; mismatch in the DACs' transient (their
DC currents only); every trimmed bench on the cells in the IP (the logic that trims them is in
the Python mirror only); the comparator's noise (an estimate above); doubled wire loads; 2 GHz.

## Per-phase trim: the algorithm (kniq_trim, and its mirror TrimPP)

The per-phase trim (four slices of kniq_qdet_pp, a duty DAC and a shift DAC a phase) runs in
rtl/kniq_trim.sv, and cycle for cycle in its Python mirror, model/kniq/logic.py (class TrimPP,
with run_trim); its constants are in rtl/kniq_pkg.sv (Trim*, read through
model/kniq/rtlparams.py). kniq_ctrl does not instance kniq_trim yet; benches quad and duty run
TrimPP on a plant built from their sessions' measured trips and DAC moves (section "Benches quad
and duty on the per-phase trim"), and bench loop holds every trim code at its middle. Its plant
from block figures is model/kniq/trimplant.py (each phase's high time and rising edge, the DACs'
moves over every code, each slice's four trip points).

- **Inputs and outputs.** SEL[1:0] to all four slices; DET[3:0], one comparator bit a slice and a
  CKL cycle. Slice k reads PHk and PHk+1 (slice 3: PH270 and PH0). Out: a duty code a phase (9
  bits, offset binary, 256 the middle, a larger code a longer high time: kniq_ddac's width) and a
  shift code a phase (7 bits, 64 the middle, a larger code both edges earlier); settled, sat and
  the saturation rule; in: clr, en, hold and RATE.
- **Modes.** SEL 0: DET[k] = 1 when PHk's high time exceeds half the period; SEL 1: the same
  quantity with the opposite sign (the chop); SEL 2: DET[k] = 1 when the XOR of PHk and PHk+1 is
  high for more than half the period, that is when the rising spacing PHk -> PHk+1 plus half the
  difference of the two high times exceeds a quarter period; SEL 3: its chop.
- **Loops.** Eight: a duty loop a phase (slice k's SEL 0 and SEL 1) and a spacing loop a spacing
  (slice k's SEL 2 and SEL 3, spacing PHk -> PHk+1; loop 3 the spacing PH270 -> PH0). Each loop is
  a chopped two-point search: one search in each chop state, each finding the code where its
  state trips; in its own slot a search's code is applied, in every other slot and after settling
  the mean of the loop's two searches, in which a slice's offset that keeps its sign in both states
  cancels. The mean is the two searches' sum halved and rounded to the nearest code, a tie (an odd
  sum) to the even code: symmetric in sign and, over values of both parities, with no lean (the
  floor of half the sum, before commit 5ffb9e4, leaned every mean a quarter LSB low: -0.12 to
  -0.16 ps on the fourth spacing).
- **Searches.** Successive approximation from the start (the middle code unless kniq_trim's
  DutyStartP and SpaceStartP say otherwise): a first step of 128 codes (duty) or 32 (spacing),
  halving at every decision down to one LSB, then one LSB a decision. A decision counts each DET
  bit over 2 cycles: two ones move one way, two zeros the other, one of each moves nothing (dead
  band 0 of the count's half; 4 cycles before commit 5ffb9e4).
- **The spacing codes and the ring.** A spacing loop's value is the code step from phase k to
  phase k+1, the shift codes the running sums of the steps, centred together on the middle code
  (a shift common to the four phases moves no spacing and no high time). The four steps sum to
  zero round the ring; the four trips need not, and in one chop state every slice's chop offset
  adds up (about 29 ps at 7.3 ps a slice). So in a spacing slot one spacing takes the remainder:
  configuration A puts it on spacing 3 and loops 0 to 2 decide, B puts it on spacing 1 and loop 3
  alone decides. Elsewhere the codes are the means with the ring's closure error E (the means'
  sum) spread over the four spacings: phase k at sum(m_0 .. m_k-1) - k E / 4, rounded half to
  even, so that each spacing keeps -E/4 in place of one spacing taking -E (before commit 5ffb9e4
  three loops ran and the fourth spacing carried their summed residuals). Design note
  "Per-phase trim: a fourth spacing loop and rounded means".
- **Schedule.** Slots of a wait and a 2-cycle count. The wait is chosen by RATE: the slices settle
  in about 8 ns, so 3 cycles at RATE 0 and 1 and 4 at RATE 2 and 3 (at least 8 ns at the highest
  input of each band: 9.6, 8.0, 9.1, 8.0 ns; 12 ns at 2 GHz), counted from the codes' change; a
  SEL 0 slot after the spacing slots waits two cycles more (the shift codes' two stages take the
  SEL 3 decision into the spread means two cycles late). SEL 0 and 1 alone until every duty
  search has come down to 4 LSBs (five decisions), then rounds of SEL 0, 1, 2 and 3 in A, 2 and 3
  in B (six slots): while the duty searches still take large steps, the XOR reads half of each
  step as a spacing error and would mislead the spacing searches.
- **End.** Settled when all sixteen searches' last decision was calm (a dead-band decision, or a
  reversal at one LSB; one calm decision, two before commit 5ffb9e4) and no clip stands; the codes
  are then frozen at the means and the trim rests in SEL TrimRestSel (kniq_pkg; 1: with the
  phase-load dummies SEL 0 and 1 leave the least high-time error at rest, and SEL 1 puts no phase
  on a pair gate; section "Detector and comparator"), with no slot counting, until EN falls or
  CLR (design note "Per-phase trim: SEL went on cycling after the trim had settled"). Saturated
  (sat, the calibration's failure, cal_fail; it stands until CLR or EN low and the schedule stops
  in the rest) when, two decisions in a row: a search has been cut short by its code range (rule
  1); a spacing chop state's decisions in one configuration were taken on codes that had to be
  clipped to the shift DAC's 0 to 127, once its four searches are down to one LSB (rule 2; design
  note "Per-phase trim: a clip in a search's own slot did not count as a saturation"); or the
  spacing means' codes need a code outside the range two rounds in a row (rule 3; with the two
  configurations a means' clip comes with an own-slot clip, and no model run has reached rule 3
  first). The rule that fired is an output. No drift is judged at
  frozen codes: there a slice tells only whether the error exceeds its own offset, which may be
  less than an LSB; the trim runs again when the sequencer restarts it.

**The RTL** (rtl/kniq_trim.sv; lowRISC style). Each search's next value is made ready for both
values of its slice's bit and chosen by that bit (a 2:1 multiplexer after DET, which arrives up to
40 % into the cycle); the shift codes come from the searches' registers in two register stages
(the phases' relative codes, asked for the next slot in a slot's last two count cycles; then
their centring and clip), so no path runs from DET into the ring's arithmetic; the duty codes are
combinational from the registers (an add and a multiplexer); the clip, saturation and settled
flags are judged from the registers three cycles after a decision (the means' clip through the
same two stages), inside the wait, and settled rises two cycles after the rest begins, when the
shift codes hold the means. Timing (scratch runs of the stock OpenROAD flow on kniq_trim alone
with scripts/flow.tcl's design settings and kniq_ctrl's constraints for kniq_trim's ports, the
slow Liberty, 2.0 ns clock, 5 % derate; not a routed figure): after placement -28.7 ps (the worst
paths rst_ni's recovery at the asynchronous set and reset pins, then the shift codes' second
stage), after the clock tree and the flow's setup repair +13.6 ps; the flow's hold repair then
stopped on a tool error (ODB-1200, a buffer inserted before a load pin of a kit adder cell). With
the platform's adder map left out of synthesis (the adders built of the kit's plain gates): +233.9
ps after the clock tree, +155.1 ps after global routing (the flow's estimate from the global
routes), no hold violation for the flow's hold repair; routed (no router violation) and timed by
scripts/flow_timing.tcl with the extracted parasitics: setup +230.5 ps and hold +71.2 ps at the
slow corner, setup +808.7 ps and hold +30.8 ps at the fast corner, 424 registers all clocked, no
violator (kniq_trim alone; kniq_ctrl's own run with kniq_trim inside is its flow's). Design note "Per-phase trim: a
fourth spacing loop and rounded means" gives each version's figure. No multiplier: shifts and adds. Yosys
(`read_slang rtl/kniq_pkg.sv rtl/kniq_trim.sv; synth -top kniq_trim`): no latch, 5466 generic cells (Yosys's own gates, before any mapping to the kit), of which 420 flip-flops.
Icarus 13 with -g2012 compiles it (its "sorry" notes on constant selects in always_comb and on
unique are the ones scripts/rtl.tcl counts). The self-checking bench (tests/logic/kniq_trim_tests.py,
cocotb 2.1 on Icarus, run by tests/test_trim_rtl.py) compares every port and every state register
with TrimPP every cycle: 8 of 8 cases pass, 21,252 cycles, none differs (plants of straight-line
DACs at RATE 0 and 3 to settled, in the rest, cleared, with holds and en low; bench act's measured
table at tt with the chop's offset; three random DET streams of fixed seeds with holds, clears and
en low, one at the rails, which saturates by range; an own-slot clip, rule 2; an asynchronous
reset in a run). Rule 3 is reached by no case. A copy of the RTL with the mean's tie sent to the
odd code failed 5 of the 8 cases (a run by hand, not committed).

Settling time (model: `python3 scripts/trim_time.py` at commit 7b9ace6, 200 fixed-seed plants at 4
GHz with high times 10 ps short of half the period, 3 ps sigma each, spacings 3 ps sigma, slice
offsets 0.8 ps (duty) and 0.45 ps (spacing) sigma, linear DACs of 0.3 ps (duty, of high time) and
0.25 ps (shift) a code; the trim at RATE 0, 5-cycle slots, the time at 2 GHz, CKL = the input
over 8):

| DAC LSBs (duty / shift) | Seeds settled | Slots to settled (median / p90 / largest) | CKL cycles | At 2 GHz (us) |
|---|---|---|---|---|
| 0.30 / 0.25 ps | 200 of 200 | 64.4 / 77.2 / 96.4 | 322 / 386 / 482 | 1.29 / 1.54 / 1.93 |
| 0.175 / 0.36 ps (the cells at tt, bench act at commit 8f33fe1) | 200 of 200 | 60.0 / 69.8 / 76.2 | 300 / 349 / 381 | 1.20 / 1.40 / 1.52 |

Before commit 5ffb9e4 (three spacing loops, 8-cycle slots): 47.1 / 55.1 / 68.1 and 44.1 / 48.1 /
55.1 slots, 1.51 / 1.76 / 2.18 and 1.41 / 1.54 / 1.76 us. At RATE 3 (6-cycle slots) the first row
takes 382 / 458 / 572 cycles, 1.14 us at 4 GHz for the largest.

On the shift DAC's measured tables (model: `python3 scripts/trim_time.py --corners` at commit
7b9ace6, the shift codes' two stages; later commits change no decision): bench act's tables of kniq_sdac at commit ebbb4e3 (transistors; 22 codes measured at 20
periods a code, the codes between filled in linearly, the same table for the four phases, each
phase's rising edge and high time moved as measured), the XOR chop's offset of +-7.3 ps on every
slice (bench det_pp's top-pair lag in SEL 2 / 3 at tt, design note "Quadrature and duty: a
measure a phase"; the Trim error budget's chopped residual, 0.16 ps sigma, is not the in-state
offset), slice residuals 0.45 ps sigma, the duty DAC linear at bench act's LSB of the corner
(0.175 ps tt, 0.250 ss, 0.170 ff); the same 200 plants as above; RATE 0, times at 2 GHz:

| Shift DAC table | Chop offset | Settled | Saturated (cal_fail) | Neither (listed misses) | Trim (median / p90 / slowest): CKL cycles; us at 2 GHz |
|---|---|---|---|---|---|
| kniq_sdac at tt_0.70V_25C (+22.5 / -27.4 ps) | +7.3 ps | 198 | 0 | 2 (seeds 33, 177) | 322 / 386 / 531; 1.29 / 1.54 / 2.12 |
| kniq_sdac at tt_0.70V_25C | -7.3 ps | 194 | 0 | 6 (44, 53, 77, 79, 160, 195) | 322 / 386 / 556; 1.29 / 1.54 / 2.22 |
| kniq_sdac at ss_0.665V_100C (+28.3 / -22.6 ps) | +7.3 ps | 195 | 0 | 5 (6, 82, 122, 173, 185) | 327 / 499 / 615; 1.31 / 2.00 / 2.46 |
| kniq_sdac at ss_0.665V_100C | -7.3 ps | 196 | 0 | 4 (3, 49, 137, 138) | 327 / 482 / 627; 1.31 / 1.93 / 2.51 |
| kniq_sdac at ff_0.735V_0C (+16.4 / -27.0 ps) | +7.3 ps | 192 | 0 | 8 (37, 96, 100, 102, 125, 131, 143, 195) | 354 / 568 / 632; 1.42 / 2.27 / 2.53 |
| kniq_sdac at ff_0.735V_0C | -7.3 ps | 195 | 0 | 5 (31, 36, 166, 187, 196) | 354 / 573 / 711; 1.42 / 2.29 / 2.84 |

Before commit 5ffb9e4 the same plants settled 200 / 198 (tt), 195 / 189 (ss), 192 / 196 (ff),
the slowest in 76.1, 80.1 and 98.1 slots of 8 cycles (2.44, 2.56, 3.14 us). The plants that do
neither stay in the script's output and in tests/test_trim_time.py as listed misses (design note
"Per-phase trim: plants that do not settle on the measured shift DAC": the table's bend couples
the loops). The slowest plants walk one LSB a round after their successive approximation ended
short of a trip in the table's compressed end; what was tried against it is in design note
"Per-phase trim: a rotating ring break and faster walks did not settle".

What it means for the cold start (a calculation, not a run of the logic's mirror in kniq_ctrl):
before the trim the sequence takes about 218 CKL cycles (the two-pass band search, the bias wait
and the lock; 0.87 us at 2 GHz). With the trim's cycles above, the median plant of the measured
tables ends at 218 + 322 to 354 cycles, 2.2 to 2.3 us at 2 GHz, within the specification's 3 us;
the p90 at 2.4 / 2.9 / 3.2 us (tt / ss / ff) meets it at tt and ss, the slowest at 3.1 / 3.4 /
3.7 us at no corner. The logic's mirror with the per-phase trim in kniq_ctrl, and the cold start from it, are not
built.

## Benches quad and duty on the per-phase trim

Bench duty (benches/duty.py, a [[bench]] of signoff/kniq.toml: CI runs it at every corner) and
bench quad (benches/quad.py, a [[bench]] of benches/sweeps.toml: `make quad` at every corner; its
60 jobs of three corners do not fit CI, signoff/pending quad-ci) measure the duty and quadrature
rows on the IP as it stands; the procedure is benches/ppbench.py's. Transistors, schematic with
estimated wire loads, 4 GHz through 50 ohm with 15 ps edges, 8 fF on each phase, every code and
control input from a kit INVx1. Bench duty: 40, 45, 50, 55 and 60 % input, no mismatch. Bench
quad: 20 fixed seeds at 50 %, each device's delvtrand drawn from a normal distribution of sigma
20 mV / sqrt(nfin) from the seed and the device's own path (kniq.mismatch.Unique), kit cells'
devices too, the same device the same offset in every deck of the job.

A job (an input or a seed) is a lock deck and a phase deck a code point, both tops derived from
kniq_ana's own text (no cell changed):

1. **The lock deck** (1 ps largest step): the loop side alone (both PFDs and pumps, the bias, the
   PFDs' clear, the loop-side taps' loads and their wire) at VCTRL held at the corner's start
   level; ref, fb, ref_n and fb_n through four kniq_tap of the bench's own, each from a pulse
   through a kit INVx1; fb and fb_n half a period after ref and ref_n, then 2 ps later. Two
   two-cycle windows of the pumps' mean current against the PFDs' measured input errors give the
   charge line; its zero is the error at which the loop rests. Where that zero lies outside its
   two windows' errors by more than their spacing, one more lock deck with the drivers at that
   zero's delta adds a point, and the zero is that of the line through the two points nearest it
   (at most two more decks; then the job fails). Bench duty runs it once a corner.
2. **The pre-trim point**: a phase deck (kniq_ana less its pumps, loop capacitor, divider and
   comparators; 2 ps largest step; VCTRL held; each slice's integrating nodes and its outputs held
   together by 0 V sources, the first carrying the slice's mean differential current) at the
   middle codes (duty 256, shift 64). After 8 cycles from its operating point, the line's error
   (the mean at both PFDs' inputs) over 2 cycles; VCTRL steps until that error is within 0.2 ps of
   the lock deck's zero: the loop's own lock. Each step is the whole distance left over the line's
   gain (the secant within a band), held to the corner's pump window (from the committed block
   parameters, 0.123 to 0.517 V at tt); where the line at a bound still wants VCTRL beyond it, the
   band steps as the logic's band search would (a larger code slower) and the search starts again
   there; at most 10 windows, then the job fails naming every band, VCTRL and error. Later points
   run in that band; each job prints `_band` and `_bands_tried`. Its last 8-cycle window (SEL 0, 1, 2, 3, two cycles
   each, the second read) gives the four rising spacing errors and the duties at the buffers'
   outputs and each slice's current in each SEL state.
3. **The plant** (BenchPlant): each phase's high time and rising edge at the latest point, the
   duty DAC's moves through the job's own measured points (bench act's table, refitted, outside
   them), the shift DAC's from bench act's sampled table, and each slice's four trips from its
   currents. TrimPP (the logic's mirror) runs on it until it settles; its frozen codes are the next
   point. A trip takes the secant of two points as its gain only where both currents lie within
   12 ps of the trip on the nominal gain (0.91 uA in the duty modes, 1.51 uA in the spacing modes);
   else the nominal gain, and the job prints which. Where TrimPP settles on neither plant of a
   point, the next point is at the codes where it stopped; the search fails where those codes
   repeat a measured point, or after four points. These rules and those of steps 1, 2 and 4 are
   unit-tested only: no run of either bench since (design note "Benches quad and duty: their
   searches stopped short").
4. **Each later point**: a phase deck at those codes and the lock's VCTRL, from its own operating
   point (the DACs' ladders take their DC state at the new codes; no settling wait), 8 cycles, one
   window as in 2; the plant is rebuilt and TrimPP run again, until the freeze on the plant
   rebuilt from the last point lies within one code of it or moves no high time or spacing by more
   than 0.15 ps (at most four points after the pre-trim one). A job that does not get there, or
   whose TrimPP settles on neither plant of a point, fails: the bench prints why, its band and what
   it measured (`failed job` lines); its summary over the jobs that ran through is printed as text,
   not as a figure, and the bench exits non-zero. Bench quad refuses fewer than 4 seeds and prints
   its seed count (`quad_seeds`). These rules were added after the runs below (unit tests only,
   design note "Benches quad and duty: an unconverged job was judged, and some of their tests could
   not fail"): under them runs E and F below would fail their benches.
5. **Trimmed**: end A, the last point (measured), and end B, the dither's other end one round of
   decisions later, which the plant predicts from end A by the DACs' tables (not simulated); for
   each phase the end farther from its target.

Not in the decisions: the comparators' offsets (their inputs would sit at zero difference with the
slices' nodes held; a chopped pair's mean cancels them to 0.0064 ps a mV or less, section "Trim
error budget"), and the RTL's dead band (TrimPP's own). Design notes "Benches quad and duty: a
lock deck and a phase deck a code point" (this procedure, its checks and costs) and "Benches quad
and duty on the per-phase trim: the 1 ps step costs six times the CPU aimed at" (the one continuous
session before it).

### Runs of this procedure (transistors; schematic with estimated wire loads)

Scratch runs of benches/ppbench.py's run_lock and run_job (a script under build/ that gives them
the header and netlist of `tclsh scripts/deck.tcl duty CORNER`; not committed), and two runs of
bench duty itself through deck.tcl, on the trees named; up to eight ngspice at once. The procedure
changed between them (noted in the table); the figures are those of the jobs' last measured
points.

| Run | Tree | Jobs | CPU a job | Pre-trim | Last point |
|---|---|---|---|---|---|
| A | d3dab65 less its last edits (2 warm-up cycles, two points) | duty 50 %, tt | 732 s | spacings -0.98 / +0.95 / -1.10 / +1.12 ps, duties 46.0 to 46.2 % | not settled: the window drifted 1.46 ps (two warm-up cycles: WARM_CYCLES is 8 since) |
| B | d3dab65 less its last edits (8 warm-up cycles, two points) | duty 40 %, tt | 596 s | duties 35.1 / 34.4 / 56.8 / 57.5 % | 49.21 / 50.26 / 49.85 / 48.96 % |
| B | the same | quad seed 2, tt | 750 s | spacings -7.06 / +4.04 / +10.86 / -7.84 ps, duties 40.4 to 50.6 % | spacings -0.60 / +0.85 / -1.39 / +1.13 ps, duties 48.4 to 50.4 % |
| C | d3dab65 (four points) | quad seeds 3, 4, tt | 1729, 1281 s | seed 4: spacings -6.91 / -3.21 / +2.88 / +7.24 ps, duties 42.7 to 50.9 % | seed 3: spacings +0.57 / +0.28 / -0.40 / -0.42 ps, duties 49.95 to 50.67 %; seed 4: +0.38 / +0.14 / +0.57 / -1.07 ps, 49.71 to 49.97 % |
| C | d3dab65, bench duty (deck.tcl) | duty 40 to 60 %, ss | 5285 s the bench | | every value 49.19 to 50.44 % (worst 0.82 % from 50) |
| C | d3dab65, bench duty (deck.tcl) | duty 40 to 60 %, ff | 5407 s the bench | | 40 %: PH90 48.39 %; 60 %: PH270 48.86 %; 55 %: ended, TrimPP did not settle on its plant; 45 and 50 %: 49.75 to 50.37 % |
| D | 957319f (each phase's duty tables through its measured points) | duty 40 %, tt; 60 %, ss; 40 %, ff | 1089, 1103, 1238 s | | tt 50.01 to 50.49 %; ss 49.03 to 50.15 %; ff 48.69 to 50.26 % |
| D | the same | duty 60 %, ff | 815 s | | ended after two points (48.59 / 49.16 / 48.17 / 50.88 %): TrimPP did not settle on the plant of the measured tables (the refitted tables stand in there since cbd26a4) |
| D | the same | quad seeds 7, 8, tt | | | seed 7 stopped by the offsets' check, which took ngspice's six printed digits for a second draw (1 uV tolerance since cbd26a4); seed 8's lock search ran out of its three steps: its line started 19 ps from the lock deck's error (six steps of 30 mV at most, on 2-cycle windows, since cbd26a4) |
| D | the same | quad seeds 5, 6, tt | 1157, 1382 s | seed 6: spacings up to 4.68 ps, duties 44.7 to 50.4 % | seed 5: spacings +0.52 / +0.01 / -0.43 / -0.09 ps, duties 49.58 to 50.04 %; seed 6: -0.65 / -0.78 / -0.09 / +1.51 ps, 49.78 to 50.19 % |
| E | 6d1f302, the clean-clone CI run (bench duty in signoff/kniq.toml) | duty 40 to 60 %, every corner | 4497 / 4640 / 5367 s the bench at tt / ss / ff | | 16 of 20 values within 49 to 51 % at each corner. tt: 40 % ended at its first point (41.84 / 42.08 / 55.77 / 56.30 %; TrimPP settled on neither plant of that point, and the search stops there), the others 49.67 to 50.91 %. ss: 45 % ended so (42.58 / 42.06 / 51.44 / 51.90 %), the others 49.36 to 50.21 %. ff: after four points 40 % PH90 48.64 %, 45 % PH0 51.37 %, 55 % PH180 51.15 % and PH270 51.29 %, the others 49.64 to 50.95 %. Converged 0 / 3 / 1 of five jobs; the lock deck at -1.886 / +0.355 / -2.300 ps |
| F | 2a94556 (the CI run's code), bench quad through deck.tcl, after CI | quad seeds 1 to 8, tt | 8020 s the bench (eight at once) | qerr_pretrim_ps 24.83 ps over seeds 1 to 7 | qerr_trim_ps 9.47 ps over seeds 1 to 7 (PH0 / PH90 / PH180 / PH270: 1.88 / 1.51 / 9.47 / 9.27 ps; means +0.44 / -0.09 / -0.94 / +0.65 ps). Seed 1's search ended at its first point (TrimPP settled on neither plant: -7.34 / +6.80 ps at PH180 / PH270); seeds 2 to 7 at end A within 1.07 ps on every spacing (end B, predicted, within 1.43 ps); converged 2 of 7. Seed 8 failed: its line stayed 1.7 ps short of the lock deck's +4.03 ps with VCTRL stepped down to 0.096 V in band 2, which the bench holds (the loop's band search would pick another). The lock's static error over the seven: mean -1.27 ps, sigma 5.44 ps |

The lock deck without mismatch rests at -1.885 ps at tt (bench loop's closed loop: -1.871 ps, CI
run of 2e0a2b6), +0.355 ps at ss (+0.279) and -2.298 ps at ff (-2.115). Where a search ends short
of 50 % at ff, it does so at the duty DAC's top end (codes 466 to 488 of 511 for PH0 and PH90 at a
40 % input): nine codes there moved PH0's high time by 8.3 % (20.8 ps), some 2.3 ps a code, where
the row leaves 2.5 ps (signoff/pending, dac-range-short).

### The first procedure: one continuous session a job

Until commit d3dab65 a job was one continuous ngspice session of the whole kniq_ana at a 1 ps
largest step: the lock by secant steps on the held source's current, a 12-cycle pre-trim window,
and each code point set in the same session after a wait of 1.1 ns times ln(the plant's largest
edge move / 0.05 ps). It cost some 27 to 45 core-minutes a job and reached no trimmed figure (runs
below; design notes "Benches quad and duty on the per-phase trim: the 1 ps step costs six times the
CPU aimed at" and "... the plant saturated the trim after the first point").

#### Its runs (tt_0.70V_25C only; transistors; schematic with estimated wire loads)

Every run below is `tclsh scripts/deck.tcl quad|duty tt_0.70V_25C 1 --seed-list ...|--duties ...`
on the tree named, with kniq_ddac, kniq_sdac and kniq_qdet_pp put into signoff/kniq.toml's
[library] list for the few seconds in which deck.tcl read it at each run's start (that tree's list
did not hold them yet; since commit dc8b7a1 it does), four ngspice at once on a machine whose other
four cores were busy. No run reached a trimmed figure; none is a figure of the rows.

| Run | Tree | Jobs | CPU, wall | What it gave |
|---|---|---|---|---|
| 1 | ef96c85 | quad seeds 1 to 4 | stopped by hand at some 8 ns | the operating point failed with gmin stepping left out (design note "Bench quad on the per-phase trim: the operating point failed with gmin stepping left out"); then seed 1's lock search still going after 8 ns (design note "... the lock's windows read the pumps still settling"); the cost: about 89 s of CPU a nanosecond of the whole IP at the 1 ps step (design note "... the 1 ps step costs six times the CPU aimed at") |
| 2 | 44a5e09 | quad seeds 1 to 4 | stopped by hand after the first code point | the first code point's high times moved a quarter of the plant's move, and the phases settle with about 1.1 ns after a code change (design note "... the first trim points read the DACs too strong and too fast") |
| 3 | 2dd11d3 | quad seeds 1, 2 | 4320 s of CPU, 46.1 min wall (two at once) | both failed: seed 1's plant saturated TrimPP after its first code point ("the trim saturates on the plant"); seed 2 ran past the deck's 40 ns stop after three code points |
| 3 | 2dd11d3 | duty 40, 60 % | 3036 s, 25.8 min (two at once) | both failed: the plant saturated TrimPP after the first code point |
| 4 | 7088dbf | quad seeds 1, 2; duty 40, 60 % | 2410 s, 20.3 min; 2400 s, 20.2 min | ended by hand before the second code point (the time to report); the pre-trim figures again, with the lock's VCTRL |

Figures of run 3, read again from each session's wave file with benches/ppbench.py's own
functions (a scratch script on the same 12-cycle windows, after the jobs had failed; the failing
bench printed none, which it now does: `failed job ...` lines), transistors:

| Job | static error, rising PFD (ps) | net current (nA) | spacing errors PH0->PH90 / PH90->PH180 / PH180->PH270 / PH270->PH0 (ps) | duties PH0 / PH90 / PH180 / PH270 (%) |
|---|---|---|---|---|
| quad seed 1, pre-trim | +6.436 | -74.2 | -1.481 / -2.740 / +6.477 / -2.257 | 48.760 / 46.959 / 46.977 / 46.346 |
| quad seed 1, point 1 (duty 268 284 285 293, shift 69 63 58 70) | +6.456 | -74.4 | +0.607 / -1.184 / +0.767 / -0.188 | 48.647 / 47.403 / 47.985 / 47.405 |
| quad seed 2, pre-trim | -9.357 | +12.2 | -3.352 / +8.208 / -10.547 / +5.691 | 49.988 / 47.527 / 46.370 / 47.030 |
| quad seed 2, point 1 | -9.290 | +14.5 | +2.987 / +0.796 / +0.750 / -4.541 | 49.890 / 47.996 / 47.378 / 47.895 |
| quad seed 2, point 2 | -9.277 | +16.2 | -3.329 / +0.610 / -0.645 / +3.348 | 49.943 / 52.085 / 51.335 / 52.077 |
| quad seed 2, point 3 | -9.272 | +16.6 | +1.693 / -0.921 / -0.551 / -0.338 | 49.950 / 49.686 / 49.704 / 49.471 |
| duty 40 %, pre-trim | -29.143 (the rising PFD alone: at 40 % input it balances at 0.6 T) | -5.4 | -0.425 / -25.910 / -1.980 / +28.311 | 35.169 / 34.510 / 56.773 / 57.421 |
| duty 40 %, point 1 | -29.145 | -6.0 | -0.054 / -13.958 / -0.176 / +14.100 | 41.856 / 42.086 / 55.706 / 56.146 |
| duty 60 %, pre-trim | +25.114 | -3.6 | -1.799 / +27.962 / -0.265 / -25.900 | 56.717 / 57.336 / 35.248 / 34.623 |
| duty 60 %, point 1 | +25.112 | -4.3 | -0.433 / +14.161 / +0.146 / -13.913 | 55.585 / 56.065 / 42.033 / 42.349 |

(Seed 1's codes of point 1 are those TrimPP gives on the first plant rebuilt from the same waves.)
Run 4 (commit 7088dbf, the same four jobs, ended by hand at 20 minutes, 2410 + 2400 s of CPU,
before any second point) printed the same pre-trim figures through the bench's `failed job`
lines, to the digit (duty 60 %: within 0.002 ps and 0.002 %), with the held VCTRL of each lock:
0.237199 V (seed 1), 0.257941 V (seed 2), 0.250091 V (40 %), 0.250063 V (60 %).

What the runs show:
- The lock at the seed's own net charge differs far from seed to seed: the rising PFD's static
  error +6.4 ps (seed 1) and -9.4 ps (seed 2), where the nominal IP's is about -1.9 ps; seed 4
  started 4.5 uA (some 58 mV of VCTRL on the nominal slope) from its lock. The pre-trim spacings
  of two seeds reach 10.5 ps.
- Seed 2's points approach the trim: after three points its spacings are within 1.7 ps and its
  duties within 0.6 % of 50 %, with the plant still moving; a fourth point did not fit the 40 ns
  stop.
- The slices' held currents are not a function of the measured quantity alone: seed 1's slice 1
  read -478 / +430 nA in SEL 0 / 1 at a high time of 117.4 ps (pre-trim) and -732 / -422 nA at
  118.5 ps (point 1), a part common to both chop states that moved by some 550 nA between the
  points while the high time moved by 1.1 ps; the chopped trip taken from them moved by 3 ps. That
  the DACs' codes change what a slice reads at a given vdd/2 high time (the edges' shapes at the
  slices' complements), or that the held nodes are not the integrating node's behaviour, was not
  told apart. Until it is, a plant built from held currents can move its trips from point to point
  by more than the rows' 2 ps.
- Told apart since on the slice without mismatch, neither (design note "Benches quad and duty on
  the per-phase trim: a held slice trips where the free slice does, and the DACs' codes do not move
  it"; a scratch deck on det_pp's buffered phases with a kniq_ddac and a kniq_sdac on PH90's buffer
  input, tree d4bf7e4, tt_0.70V_25C, transistors, no mismatch, 1 ps step): the chopped trip of
  slice 1 at PH90's high time is 124.64 / 124.59 / 124.61 ps free (det_pp's settled estimate) and
  124.72 / 124.75 / 124.77 ps held (ppbench's joined nodes) at codes (duty, shift) (256, 64),
  (256, 127), (352, 64), the same high times from other edges; the common part at 117.4 ps moves
  by 4.4 nA between the codes (gain 61 nA/ps). Holding moves each state's trip (SEL 0 +0.5 ps,
  SEL 1 -0.2 to -0.35 ps) but not their mean. What moved seed 1's common part is still open.

Not run: bench quad's 20 seeds, bench duty's 45, 50 and 55 %, ss_0.665V_100C, ff_0.735V_0C; the
refit of the duty DAC's table (commit 7088dbf) in a session (checked only offline on run 3's
waves, where TrimPP then settles on the rebuilt plant).

## Closed loop (kniq_ana; bench loop)

### Bench loop through kniq_ctrl (the logic that ships, in d_cosim)

Since commit fb65a4e bench loop runs the logic that ships: kniq_ctrl through its d_cosim wrapper
(rtl/kniq_ctrl_cosim.sv, compiled into the run folder from rtl/kniq_ctrl.f) drives EN, PRESET,
the band, the pump code, SEL and every trim code DU0..DU3 and SH0..SH3, each bit through a kit
inverter of its own; DET0..DET3 from the four kniq_cmp go back into it. A whole trim does not fit a
transistor deck: the image's trim starts at the codes where TrimPP settles on the corner's nominal
plant (benches/loop.py, nominal_trim_start: the phases at the middle codes as this bench measured
them, bench act's duty LSB and shift table of the corner), with a short schedule (no band search,
the run's band from the start, lock windows of 2 cycles, a trim wait of 2 cycles at every RATE,
first steps of one code), and the sequencer, the lock detector and the trim act for the whole
run. Runs: `signoff sim signoff/kniq.toml loop --corner C`, one corner a run, on commit fb65a4e
(transistors; not CI). Their benches stopped at the logic record's EN check, which still asked EN
to rise after the reset's release while EN is high from reset (fixed in commit e6cd941); the
figures below are that fixed measurement applied to each run's own records. The clean-clone CI
run of commit 03270a8 (`signoff run`, transistors) gave the same figures to the digits shown, and
model_error_pct 5.80 / 10.38 / 17.06 % at tt / ss / ff (model kick 0.38 / 0.16 / 0.63 ps against
the transistors' 0.30 / 0.14 / 0.56 ps), met; with the codes held at their middles it had been
9.34 / 6.45 / 4.06 %.

| Corner | Band | Start codes DU0..DU3 / SH0..SH3 | Codes at the end | Trim code changes | Start | Lock error | Wander | Static error | Spacings | Duties | Power |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | 313 309 313 309 / 63 65 63 65 | 313 310 314 309 / 63 65 64 66 | 2 | -17.65 ps | 2.211 ps | 0.036 ps | -2.186 ps | -1.83 / +1.84 / -1.83 / +1.83 ps | 47.7 / 47.5 / 47.7 / 47.5 % | 1.219 mW |
| ss_0.665V_100C | 1 | 299 299 299 299 / 64 64 64 64 | 299 299 300 299 / 64 64 65 65 | 2 | -4.81 ps | 0.387 ps | 0.130 ps | +0.338 ps | +0.09 / -0.08 / +0.11 / -0.11 ps | 47.9 % each | 0.965 mW |
| ff_0.735V_0C | 4 | 310 308 310 308 / 63 65 63 65 | 310 309 311 308 / 64 65 64 65 | 4 | -43.53 ps | 2.832 ps | 0.028 ps | -2.821 ps | -2.11 / +1.78 / -1.89 / +2.21 ps | 47.5 / 47.4 / 47.5 / 47.3 % | 1.691 mW |

The trim moves in the deck (code changes 2 to 4 over the run), but the run is some 60 CKL cycles
long and the codes stay near their start: the duties at the buffers' outputs sit at 47.3 to 47.9 %
where the nominal plant put 50 %, so the plant's duty table (a straight line of bench act's LSB)
and the line's duty in the deck disagree by some 2.5 % at these codes; that difference is not
resolved here. The spacings alternate as before with half the loop's static error (PH180 is PH0's
complement; loop-tap-skew, loop-static-error-1ps).

### Bench loop before the logic drove the trim (the per-phase trim at its middle codes, the largest step by corner)

From commit 362a710 to fb65a4e kniq_ana carried the per-phase trim with no logic driving its codes, so bench
loop held every duty code at 256, every shift code at 64 and SEL at 1 from kit cells for the
whole run (before it the correction integrators' image acted in the deck until 17 ns). Since
commit ab62b61 the run's largest time step is set by corner, 2 ps at tt and ss and 1.5 ps at ff
(4 ps before, ff rerun at 3 ps): at 4 ps the solver's error in the PFDs' and pumps' net charge gave
the loop a second resting state after the step (design note "Bench loop: the largest time step by
corner, and one resting state after the step"). The clean-clone CI run of commit 2e0a2b6
(`signoff run`, transistors; the model's columns M against T); rest after the step: the mean error
over the run's last 20 cycles less the static error; spacings at the buffers' outputs PH0 -> PH90
/ PH90 -> PH180 / PH180 -> PH270 / PH270 -> PH0 less 62.5 ps over the 19 cycles before the step:

| Corner | Band | Start | Lock error | Wander | Static error | Rest after the step | Spacings | Duties | Power | Model kick | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | -17.56 ps | 1.876 ps | 0.011 ps | -1.871 ps | +0.002 ps | -0.97 / +0.97 / -0.97 / +0.97 ps | 46.1 / 46.2 / 46.1 / 46.2 % | 1.229 mW | 0.92 ps | 26.0 % | 31.3 min |
| ss_0.665V_100C | 1 | -4.92 ps | 0.289 ps | 0.030 ps | +0.279 ps | +0.011 ps | +0.06 / -0.06 / +0.06 / -0.06 ps | 45.7 % each | 0.975 mW | 0.32 ps | 13.7 % | 31.5 min |
| ff_0.735V_0C | 4 | -21.74 ps | 2.125 ps | 0.020 ps | -2.115 ps | +0.001 ps | -1.02 / +1.02 / -1.02 / +1.02 ps | 46.4 % each | 1.693 mW | 1.53 ps | 32.2 % | 40.9 min |

The spacings alternate, half the loop's static error (PH180 is PH0's complement): tap_skew_ps 0.97
/ 0.06 / 1.02 ps against the 0.5 ps aimed at (signoff/pending, loop-tap-skew). The model agrees from
the eighth cycle after the step within 0.1 ps; the miss of model_agreement at tt and ff is in the
first cycles, the model's kick (signoff/pending, model_agreement). Since commit fcb305e the model
takes the line's measured flight share (model section; design note "Bench loop: the model's step
response against the transistors", attempt 7); bench loop on that tree (`signoff sim
signoff/kniq.toml loop --corner C`, one corner a run, not CI; transistors, the model against them)
gave model_error_pct 9.34 / 6.45 / 4.06 % at tt / ss / ff (with the bias path's lag in its place, the same runs:
26.02 / 13.70 / 32.15 %), model kick 0.50 / 0.21 / 0.85 ps against the transistors' 0.41 / 0.15 / 0.84 ps; the lock figures of
those runs are the CI run's above within 0.001 ps. The tables below are of earlier designs and
benches, kept for the runs that name them.

Runs: `make sim BENCH=loop CORNER=...` (benches/loop.py through scripts/deck.tcl, the same variables
as the sign-off's) on the circuit of commit 3913336 (the tap stages and both PFDs; later commits
with the same circuit), transistors, every leaf block, the correction integrators in d_cosim. 4 GHz,
50 % input, both PFDs with their pumps at ICP code 3. The start is the sequencer's: EN high from
power-up, PRESET high (VCTRL at VMID, PFDs cleared) until 7.5 ns, then released; the lock figures
over the 20 input cycles before a 40 ps phase step of the input at 22.5 ns, with the codes held from
17 ns; the run ends 74 cycles after the step. The run band is benches/loop.py's RUN_BAND (tt 4, ss
1, ff 8), chosen from bench model's block runs so that the start from VMID is about 20 ps off with
the lock inside the pump's window (at ss no band gives both); at 4 GHz the band search picks bands
2, 1 and 5 at tt, ss and ff (bench model). The quadrature DACs (kniq_qdac), merged after these runs,
were not in them (only a 60 ps parse run of the deck with them was made; the deck ties Q_S,
Q_D0..Q_D4 low through kit inverters).

| Corner | Band | VCTRL at release / VMID | Start error | Lock error | Wander | Static error | Falling PFD's static error | Line delay - T/2 | Power | VCTRL at the end | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 4 | 0.3217 / 0.3247 V | +25.83 ps | 1.15 ps | 1.69 ps | +0.37 ps | +0.32 ps | +0.35 ps | 1.048 mW | 0.491 V | 19.6 min |
| ss_0.665V_100C | 1 | 0.3054 / 0.3072 V | -5.98 ps | 4.41 ps | 0.02 ps | -4.40 ps | -4.40 ps | -4.40 ps | 0.734 mW | 0.297 V | 17.5 min |
| ff_0.735V_0C | 8 | 0.3381 / 0.3413 V | +33.31 ps | 2.54 ps | 1.66 ps | +1.60 ps | +1.56 ps | +1.58 ps | 1.470 mW | 0.560 V | 31.5 min (a first try at tmax 4 ps stopped on a time step too small at 1.27 ns; rerun at 2 ps) |

CPU: user time of the whole bench on a machine with seven other simulations running. Power is the
specification's power row (the whole analog IP in lock at 4 GHz, 8 fF a phase): 1.048 mW at tt,
limit 4 mW.

At ff band 8 ends at 0.560 V, past the window's top (0.553 V), and creeps like tt.
At tt band 4 locks near the top of the pump's window (0.46 V at the step, 0.49 V at the end), where
the line's gain is low: the error crossed zero about 1.5 ns before the step and kept creeping
(-0.5 ps at the step, -2.4 ps 10 ns later, VCTRL still rising), so the step's response there is a
slow drift with a small kick (VCTRL fell 4.2 mV in the step cycle, the error moved by +0.3 ps).
At ss band 1 started only 6 ps off (bench model's block runs predicted 12.9 ps) and locked in
1.6 ns; its static error of -4.4 ps is the same at both PFDs (the line 4.4 ps short of half a
period), within the row's 10 ps. In the step cycle the rising PFD sees the step itself (-40.8 ps
at tt, -44.4 ps at ss); the falling PFD half a cycle later sees REF_N and FB_N both shifted.

With a 45 % input (tt, band 3, a scratch run of the same deck through `run_loop(..., duty=0.45)`,
transistors): start -11.13 ps, VCTRL at lock 0.337 V; over the 20 cycles before the step the
rising PFD's error is -14.46 ps and the falling PFD's +11.84 ps (a single rising-edge PFD would
have locked the line at (1 - d) T, 12.5 ps long); the line delay is 1.31 ps short of half a
period (1.0 %), wander 0.05 ps, power 0.975 mW. That is the loop's static error with these
unequal pulses (the PFDs' offset and gain with the two pumps' up and down currents), not the
duty: a 1 ps target is missed by 0.31 ps. The step there settled within 1 ps in 0.75 ns
(peak deviation 1.42 ps): band 3 locks mid-window.

Bench loop as the sign-off runs it (`python3 benches/model.py --loop`: the transistor loop above,
then the model's block runs at its band and lock point and the model's step response) was run once
at tt (scratch, `make sim BENCH=loop`, band 4, ICP code 3): lock error 1.16 ps, wander 1.67 ps,
static error 0.38 ps, power 1.048 mW, step_peak 3.10 ps (the drift after the step; the kick itself
is about +0.34 ps), as the run above to within 0.02 ps. It made no model comparison: band 4 locks at
0.455 V near the window's top (Kdl -103 ps/V, C 202 fF, a = 0.017 a comparison), a model time
constant of 28.7 cycles, and the deck gives 72 cycles after the step, fewer than five of them
(design note "Bench loop: the model's step comparison does not pass on the first transistor run").
Since commit 0206b8e the bench prints the lock figures of such a run and no model_error_pct.

### Bench loop with its band rule and the model from the transistors' lock

The table above is of the earlier band table. Bench loop now picks its band by a rule on the band
search of its own block runs (benches/model.py, `choose_loop_band`: the searched band or a
neighbour, the largest start from VMID with the 4 GHz lock 25 % of the pump's window or more
inside it), and compares the model started at rest at the transistors' lock (design note "Bench
loop: the model's step response against the transistors"). Runs: `signoff sim signoff/kniq.toml
loop --corner C --out build/signoff/RUN`, same deck and times as above, transistors (T) and model (M).

| Corner | Run (commit) | Band (searched) | Start | Lock error | Wander | Static error | Power | VCTRL in lock | Model kick / T kick | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | tt2 (f4339d9) | 2 (2) | -15.54 ps | 5.06 ps | 0.12 ps | -4.97 ps | 0.927 mW | 0.273 V | 2.07 / 1.64 ps | 40.6 % | 26.2 min |
| ss_0.665V_100C | ss4 (d73559b) | 1 (1) | -5.94 ps | 4.41 ps | 0.02 ps | -4.40 ps | 0.737 mW | 0.297 V | 1.36 / 1.29 ps | 16.1 % | 25.9 min |
| ff_0.735V_0C | ff3 (75fe1eb) | 4 (5) | -18.16 ps | 6.07 ps | 0.04 ps | -6.05 ps | 1.262 mW | 0.284 V | 2.12 / 2.10 ps | 33.3 % | 34.3 min (4 ps stopped at 1.4 ns; rerun at 3 ps) |

With the input as one PWL source a side (the same edges and breakpoints before and after the step)
and the model's charge from the PFD run's charge curve (design note "Bench loop: the model's step
response against the transistors", attempt 4; same command, `--out build/loop_C_pwl`, commit
e89fc18, ss at 2dee94a; T and M):

| Corner | Band | Lock error | Wander | Static error | Power | VCTRL in lock | Model kick / T kick | model_error_pct (linear charge) | Shift after the step |
|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | 5.13 ps | 0.20 ps | -4.98 ps | 0.927 mW | 0.273 V | 1.88 / 1.84 ps | 27.8 % (30.9 %) | +0.02 ps |
| ss_0.665V_100C | 1 | 4.41 ps | 0.02 ps | -4.40 ps | 0.737 mW | 0.297 V | 1.24 / 1.21 ps | 13.3 % (11.6 %) | +0.01 ps |
| ff_0.735V_0C | 4 (4 ps stopped; rerun at 3 ps) | 6.07 ps | 0.05 ps | -6.05 ps | 1.262 mW | 0.284 V | 1.94 / 1.98 ps | 23.1 % (23.1 %) | -0.01 ps |

The figure misses at tt and ff on the decay after the kick, not on the kick.

On the present design (the cells, band capacitors and receiver at twice their fins, a fixed
0.65 fF a cell output, the bias filters), commit fc829be, the same command with `--out
build/signoff/loop-CORNER` (wall time on a machine shared with other simulations):

| Corner | Band (searched) | Start | Lock error | Wander | Static error | Power | VCTRL at the end | Model kick / T kick | model_error_pct | Wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 (2) | -17.27 ps | 7.30 ps | 0.017 ps | -7.30 ps | 1.040 mW | 0.267 V | 0.62 / 0.45 ps | 97.3 % | 28.4 min |
| ss_0.665V_100C | 1 (1) | -3.80 ps | 4.08 ps | 0.025 ps | -4.06 ps | 0.824 mW | 0.301 V | 0.00 / 0.09 ps | 37.3 % | 27.6 min |
| ff_0.735V_0C | 4 (5) | -21.71 ps | 6.38 ps | 0.025 ps | -6.37 ps | 1.411 mW | 0.268 V | 1.99 / 0.99 ps | 47.4 % | 35.4 min (4 ps stopped; rerun at 3 ps) |

Every lock row holds at every corner (lock error at most 10 ps, wander at most 2 ps, power 1.04 mW
at tt against 4 mW). The static error is 2.3 ps larger at tt than on the earlier design (-4.97 ps).
The model's columns of this table are those of the runs at fc829be (the bias path a delay, a linear
charge). In the CI run of commit 49a4df2 (the same circuits; the lock figures the same to the
digits above) the model takes the bias path as a dead time and a lag (41 / 66 / 25 ps and
187 / 308 / 112 ps at tt / ss / ff) and the PFD run's charge curve: model kick against the
transistors' 0.80 / 0.45 ps (tt), 0.18 / 0.13 ps (ss), 1.36 / 0.85 ps (ff); model_error_pct 94.9,
38.8 and 27.2 %. At tt the transistor loop rests 2.26 ps from its earlier static error after the
step (-7.30 to -5.04 ps, VCTRL 8.6 mV lower, for the rest of the run), which the model, returning
to its static error, cannot follow (design note "Bench loop: the model's step response against the
transistors", attempt 6; signoff/pending, loop-rest-memory).

With the PFD's reset NAND of equal loads (two kit NAND2xp5 with swapped inputs; design note
"Closed loop: the static phase error is the reset NAND's unequal load on the PFD's two sides"):
bench loop on the tree of commit 9f3be68, `signoff sim signoff/kniq.toml loop --corner C -j 1
--out build/signoff/lock-loop-C` with KNIQ_JOBS=1, the three corners side by side; transistors (T)
and the model (M). Spacings: the rising-edge spacing errors at the buffers' outputs PH0 -> PH90,
PH90 -> PH180, PH180 -> PH270, PH270 -> PH0, each the mean over the 19 cycles from the lock
window's first REF edge (spacing_ph0_ps ... spacing_ph270_ps, bench loop since 9f3be68), with the
correction integrators' DAC codes as they stood at the hold (DAC A at code 1 at every corner).
Rest after the step: the mean error over the last 20 cycles of the run against the 20 before the
step (loop_trace.txt).

| Corner | Band | Start | Lock error | Wander | Static error (before: CI run of e7170f5) | Falling PFD | Power | VCTRL in lock | Spacings | Rest after the step | Model kick / T kick | model_error_pct (before: CI run of 49a4df2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | -17.27 ps | 1.93 ps | 0.023 ps | -1.92 ps (-7.30) | -1.92 ps | 1.032 mW | 0.2526 V | -0.02 / +0.70 / -0.70 / +0.02 ps | -0.002 ps, +0.01 mV | 0.92 / 0.49 ps | 27.2 % (94.9) |
| ss_0.665V_100C | 1 | -3.80 ps | 0.64 ps | 0.186 ps | +0.57 ps (-4.06) | +0.57 ps | 0.819 mW | 0.2758 V | +1.89 / -0.07 / +0.08 / -1.89 ps | +0.074 ps, -0.30 mV | 0.32 / 0.16 ps | 20.1 % (38.8) |
| ff_0.735V_0C | 4 (4 ps stopped; rerun at 3 ps) | -21.71 ps | 2.08 ps | 0.521 ps | -1.70 ps (-6.37) | -1.68 ps | 1.403 mW | 0.2516 V | -0.13 / +0.57 / -0.56 / +0.13 ps | +0.121 ps, -0.34 mV | 1.54 / 0.99 ps | 25.5 % (27.2) |

Every lock row holds at every corner (lock error at most 10 ps, wander at most 2 ps, power 1.40 mW
at ff against 4 mW). The static error is under 1 ps at ss only: at tt and ff it is -1.92 and
-1.70 ps against the quadrature row's 1 ps. The loop now comes back to its static error after the
40 ps step at every corner (at tt it had rested 2.26 ps off it, design note "Closed loop: two
resting states after the input step, against the PFD and pump alone"). The wander at ff grew from
0.025 to 0.52 ps, within its row. Bench loop's own PFD run at the transistors' lock puts the
block's zero of charge at -2.06 ps (tt) and -2.45 ps (ff) (model_charge_zero_ps): the lock
VCTRL fell by 22 mV at tt with the static error, and the pump's charge at zero offset rises as
VCTRL falls (-1.81 fC/V at tt), which takes back about 1.3 ps of the block decks' -0.73 ps at the
old lock voltage.

With the divider clocked through a kit INVx1 and the dummy dividers replaced by INVx1 pairs
(design note "Closed loop: a period-2 phase error from the divider's clock load"): the CI run of
commit f280fa4 (bench loop as the sign-off runs it; transistors T, model M; the same columns as
above):

| Corner | Band | Start | Lock error | Wander | Static error | Power | Spacings | Duties PH0 / PH90 / PH180 / PH270 | Rest after the step | Model kick | model_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | -17.28 ps | 2.45 ps | 0.013 ps | -2.45 ps | 1.031 mW | -0.33 / +1.00 / -1.00 / +0.32 ps | 46.9 / 46.6 / 46.2 / 46.6 % | at -1.06 ps (+1.40 ps off) | 0.90 ps | 58.3 % |
| ss_0.665V_100C | 1 | -3.80 ps | 0.22 ps | 0.016 ps | +0.22 ps | 0.818 mW | +1.73 / +0.09 / -0.09 / -1.73 ps | 45.3 / 44.5 / 43.9 / 44.5 % | back (+0.003 ps) | 0.32 ps | 17.3 % |
| ff_0.735V_0C | 4 (4 ps stopped; rerun at 3 ps) | -21.69 ps | 1.84 ps | 0.011 ps | -1.84 ps | 1.400 mW | -0.22 / +0.65 / -0.65 / +0.22 ps | 47.9 / 47.7 / 47.4 / 47.7 % | back (+0.001 ps) | 1.54 ps | 32.9 % |

The wander at ss and ff fell from 0.186 and 0.521 ps to 0.016 and 0.011 ps: the divider's toggling
clock load, which the dummies had matched only when their states came up in step with the real
divider's. The static error moved by -0.53 / -0.35 / -0.14 ps. At tt the loop came to rest at a
second state after the step (design note "Closed loop: a second resting state after the step,
which moves with the static error"; signoff/pending, loop-rest-memory), which is most of the
model's 58.3 % there.

At ff a run at commit f4339d9 (rerun at 2 ps) gave lock error 6.37 ps, wander 0.06 ps and
model_error_pct 24.8 % in 41.1 min. With the rule's first margin (15 %) ss ran band 2 (+15.7 ps
start, lock error 0.89 ps, wander 1.28 ps), which locked at 0.41 V near the window's top and crept
(model time constant 34 cycles, no model_error_pct). CPU: user time of the whole bench, on a
machine shared with other simulations.

With every wire load doubled: earlier design only (the first loop, one PFD, fixed preset bands;
`docs/wire2x.md`); not re-run on this circuit.

### The loop's own charge curve (bench charge, transistors)

Bench charge (`tclsh scripts/deck.tcl charge CORNER 1`, benches/charge.py on benches/charge.sp;
design note "Closed loop: the loop's own charge curve at a held VCTRL"): the whole IP as bench
loop instantiates it, 4 GHz, 50 % input, bench loop's band and ICP code 3, the correction codes 0,
VCTRL held by the bench's source at a row of levels; at each, the phase error at both PFDs and
the pumps' mean current into the source over 8 input cycles, 8.5 ns after PRESET's release. Same
solver settings as bench loop (trap, largest step 4 ps, at ff 3 ps after the 4 ps run stopped,
reltol 1e-3). Runs on the tree of commit 6866155 (tt) and f839f09 (ff), today's cells;
docs/plots/charge_curve.png (scripts/charge_plot.py), made at commit bdfda1e, before the per-phase
trim entered the IP (commit 362a710), and not made again since.

| Corner | Band | Levels | Zero of the current (stable) | Dip | Hump between | Bench loop's rest (CI run of f280fa4) |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | 0.2482 to 0.2562 V, 11 | -2.453 ps (0.25518 V) | +6.3 nA at -1.10 ps | +106 nA at -1.98 ps | -2.450 ps before the step, -1.055 ps after it |
| ff_0.735V_0C | 4 | 0.2432 to 0.2528 V, 7 | -1.858 ps (0.25260 V) | +262 nA at -0.34 ps | +499 nA at -1.09 ps | -1.838 ps |

ss_0.665V_100C was not run. The curve is S-shaped at both corners: one zero, where bench loop
rests, and a dip that at tt comes within 6 nA of zero, where bench loop rested after the 40 ps step
(VCTRL moves there by about 0.003 ps of error a cycle), with a stretch between them where the
current grows as the error moves away from the dip. Each PFD and pump carries half of it (the
falling PFD's pump idle); without the EARLY flip-flops it stays (their share changes with the
error near lock, by +200 to -46 nA at tt). The PFD and pump alone (a scratch block deck, tt)
give a jagged curve at bench loop's kind of time step and a straight line (130 nA a ps, zero at
-2.00 ps) at a fine one (largest step 0.5 ps, reltol 1e-4): the solver's error in a PFD's net
charge, 20 to 30 nA at the coarse step, is the size of the stretch.

The whole IP at a finer step (tt, largest step 1 ps; scratch runs of the same bench; transistors):
+233.2 / +109.5 / -17.2 / -138.0 / -258.5 nA at 0.2498 / 0.2514 / 0.2530 / 0.2546 / 0.2562 V
(errors -1.199 / -1.595 / -1.985 / -2.372 / -2.777 ps), against +6.3 / +55.3 / +106.2 / +62.1 /
-173.7 nA at the 4 ps step: a straight line, one zero at -1.93 ps (0.25278 V). At 0.2498 V: 4 ps
+6.3 nA, 2 ps +154.9 nA, 1 ps +233.3 nA, 0.5 ps +237.0 nA (reltol 1e-4 at 4 ps: +6.25 nA, no
change). So the dip, the hump and the loop's two
resting states at tt come from bench loop's 4 ps largest step, not from the circuit, and the
figures of this section's bench loop tables (static error, model_error_pct) carry that step's
error. Bench loop's deck at tt with a 1 ps largest step (scratch run of run_loop, band 2, the 40 ps
step; transistors; no model comparison): static error -1.852 ps before the step and -1.850 ps over
the last 20 cycles (back), lock error 1.86 ps, wander 0.015 ps, power 1.027 mW, worst spacing
0.84 ps. ss and ff, and the +20 / -20 ps steps, were not run at the 1 ps step.

## Deterministic jitter (bench djit, transistors)

Bench djit (benches/djit.py with benches/djit.sp; measurement in model/kniq/tie.py): the analog IP
as transistors less the PFDs, dividers, detector and comparator (the phases do not pass through
them), the pumps idle (UP and DN low from kit inverters) and VCTRL held by the loop capacitor
after PRESET preset it; the trim DACs at their middle codes on the buffer inputs, 8 fF on each phase, a clean 4 GHz
input. VDD of the IP carries 10 mV pp at 200 MHz. The script first finds, with a clean supply,
the preset level at which the line's delay t0p to t4p is half a period (within 1 ps) in the band
the band search would pick (the largest band early at VMID), then runs the ripple: PRESET falls at
0.3 ns, and from 3 ns later, over four ripple periods (80 rising edges a phase), the
peak-to-peak time-interval error of each phase against an ideal 4 GHz clock of least-squares phase.
Time step at most 1.25 ps, trap integration.

| corner | band | VCTRL at lock | PH0 | PH90 | PH180 | PH270 | dj_pp_ps | t0p | t4p | VCTRL pp | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | 0.252 V | 1.42 | 2.05 | 1.45 | 2.07 | **2.07** | 0.87 | 2.17 | 0.10 mV | 656 s |
| ss_0.665V_100C | 1 | 0.263 V | 1.96 | 2.70 | 2.01 | 2.78 | **2.78** | 1.01 | 2.54 | 0.13 mV | 589 s |
| ff_0.735V_0C | 5 | 0.304 V | 0.98 | 1.46 | 0.99 | 1.47 | **1.47** | 0.71 | 1.71 | 0.08 mV | 742 s |

Figures in ps pp; t0p and t4p are the line's cell outputs (inside kniq_line, before the tap
stages). Runs: `make sim BENCH=djit CORNER=...` at commit f8d09b4 (the tap-stage line and the
resized bias; one pump: the second pump and the quadrature DACs were merged after these runs, and
since commit 0206b8e the bench also ties the Q code low; not re-run since).

With the per-phase trim (since commit 362a710: a kniq_ddac at 256 and a kniq_sdac at 64 on each
buffer input; the detector slices and their comparators left out of the bench's copy, as the phases
do not pass through them), the clean-clone CI run of commit 2e0a2b6: dj_pp_ps 1.870 / 1.849 /
1.516 ps at tt / ss / ff, 706 / 675 / 735 s of CPU.
Before it, in the CI run of commit acef4ec (bench djit, transistors, the window 3 ns after
PRESET's fall, abstol 10 pA): dj_pp_ps 1.8869 / 2.0329 / 1.4426 ps at tt / ss / ff, PH270 the worst
at each; the VBP-filter fault's copy gave 9.1603 / 7.0434 / 7.9642 ps (caught).
On the design of that time (the cells, band capacitors and receiver at twice their fins, a fixed
0.65 fF a cell output, the bias filters), commit fc829be, `tclsh scripts/deck.tcl djit CORNER`
(the bench as above, with the second pump and the quadrature DACs; CPU of ngspice):

| corner | band | VCTRL at lock | PH0 | PH90 | PH180 | PH270 | dj_pp_ps | t0p | t4p | VCTRL pp | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | 0.2435 V | 1.26 | 1.83 | 1.27 | 1.89 | **1.89** | 0.82 | 2.18 | 0.16 mV | 1280 s |
| ss_0.665V_100C | 1 | 0.2681 V | 1.51 | 1.96 | 1.57 | 2.04 | **2.04** | 0.73 | 1.91 | 0.19 mV | 1083 s |
| ff_0.735V_0C | 5 | 0.2974 V | 0.94 | 1.43 | 0.96 | 1.45 | **1.45** | 0.69 | 1.72 | 0.12 mV | 1310 s |

The limit is 4 ps. Where it comes from: VCTRL moves by 0.1 mV pp, which at the line's gain (about
250 ps/V) is some 0.03 ps, so the coupling onto VCTRL does not count; the error is the line's own
supply sensitivity, growing along it (t0p to t4p), plus the tap stage and buffer of each phase
(PH0 against t0p). PH90 and PH270 come from the middle of the line and carry more than PH0 and
PH180. The ff run needed rshunt = 1e11 ohm for its operating point (design note "Bench djit: the
start of the run").

## Random jitter (an estimate; bench noise, model/kniq/noise.py)

ngspice has no periodic noise analysis and its devices are silent in a transient, so the added
random jitter is an estimate, never a simulated jitter: impulse sensitivity functions from 0.1 fC
charge kicks in one transient of the line (20 phases a line node, 5 a bias node), device noise from
`.noise` at 10 bias points of the cycle (the Norton noise current into each held node), combined
with the DLL's noise transfer (the line's own noise high-passed, a = 0.065 per cycle here; bench
model uses its own a) and integrated from 1 MHz to 2 GHz. Circuit: kniq_line (receiver, shaping
cell, five cells with band loads, the dummy cell, a tap stage on every cell output), biased by
kniq_bias from VCTRL held at the band's 4 GHz lock point, phase buffers with 8 fF, a kit INVx1 on
each PFD input. Not included: the reference's jitter (it passes a DLL; it is not added jitter), the
pump's noise on VCTRL (by a calculation for the earlier design's single pump at code 6, not a run:
4kT gm of its sources during the PFD's 40 ps reset pulse, through the loop's low pass, some 0.07 ps
at tt), the DACs on the buffers' inputs, and the receiver (0.011 ps at tt in a run with it). Runs:
`make sim BENCH=noise CORNER=...` (benches/noise/noise.py finds its own lock point in the loop
bench's band), commit 6f8231b (with the tap stages of commit f9e8734: the bias sized for matching),
transistors for the sensitivities and the noise, the combination a model. CPU: the estimate alone
(kick transient and .noise runs); the lock search of bench noise adds some 2 minutes (bench model
passes its own lock point).

| Corner | Band | VCTRL | rms PH0 / PH90 / PH180 / PH270 | Without loop (worst) | Line gain (10 mV step) | CPU |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 4 | 0.456 V | 0.32 / 0.42 / 0.34 / 0.46 ps | 0.45 ps | -93 ps/V | 284 s |
| ss_0.665V_100C | 1 | 0.270 V | 0.49 / 0.65 / 0.53 / 0.69 ps | 0.68 ps | -186 ps/V | 339 s |
| ff_0.735V_0C | 8 | 0.543 V | 0.22 / 0.31 / 0.25 / 0.33 ps | 0.33 ps | -46 ps/V | 313 s |

Parts of the worst phase (PH270), rms with the loop:

| Corner | Delay cells | Bias VBP | Shaping cell | Tap stages | Bias VBN | Phase buffers |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 0.30 | 0.23 | 0.17 | 0.16 | 0.10 | 0.07 ps |
| ss_0.665V_100C | 0.42 | 0.37 | 0.24 | 0.27 | 0.15 | 0.11 ps |
| ff_0.735V_0C | 0.23 | 0.16 | 0.13 | 0.09 | 0.07 | 0.05 ps |

**The present design** (the cells, band capacitors and receiver at twice their fins, a fixed
0.65 fF on each cell output, the bias filters; design note "Random jitter, attempt 3: a fixed
capacitor for the load that did not grow", section Landed). The row's figure, bench model's
estimate in the band its band search picks at 4 GHz with the model's own a (`signoff sim
signoff/kniq.toml model --corner tt_0.70V_25C` and `tclsh scripts/deck.tcl model CORNER` at
commit fc829be; transistors for the sensitivities and the noise, the combination a model), and
its parts for the worst phase (PH270), from each run's noise folder through the module's analysis:

| Corner | Band, VCTRL | rj_rms_ps (PH0 / PH90 / PH180 / PH270) | Delay cells | Tap stages | Bias VBP | Shaping cell | Bias VBN | Phase buffers | Taps' loop side |
|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2, 0.2425 V | **0.434** (0.323 / 0.430 / 0.325 / 0.434) | 0.285 | 0.195 | 0.169 | 0.160 | 0.091 | 0.073 | 0.039 ps |
| ss_0.665V_100C | 1, 0.2678 V | **0.470** (0.383 / 0.466 / 0.384 / 0.470) | 0.299 | 0.268 | 0.109 | 0.172 | 0.075 | 0.108 | 0.034 ps |
| ff_0.735V_0C | 5, 0.2967 V | **0.335** (0.227 / 0.332 / 0.228 / 0.335) | 0.220 | 0.088 | 0.175 | 0.120 | 0.088 | 0.049 | 0.027 ps |

The limit is 0.5 ps. The tap stages (their 1-fin first inverters see the cells' slow edges) are
now the second source, at ss as large as the five delay cells. The other tables and figures of this section are of
the earlier design (cells at half these fins, no bias filters).

The noise is mostly white in the band: the flicker corners (where F / f = W) of the cells' and the
bias's ports are 0.3 to 1.6 MHz, of the tap stages' up to 5 MHz, of the phase buffers' 3.5 to 16 MHz
(the three runs above), so the loop (about 40 MHz) takes little of it: with the loop and without
differ by 1 to 2 %. In these bands (the loop bench's, with a = 0.065) the estimate is below 0.5 ps
at tt and ff and 0.69 ps at ss, where the delay cells (0.42 ps) and VBP (0.37 ps) lead. The
specification's row reads bench model's estimate instead (below, "Phase-domain model"), made in the
band the band search picks with the model's own a: 0.70 ps at tt (commit 2233236) and 0.71 ps at ss
(commit 8e8254a), above the 0.5 ps limit; ff not run on that tree. Earlier design: on the first tap
structure (commit 80a25f3, bias of 2-fin mirrors, band 3) the same bench gave 0.96 (tt), 1.06 (ss)
and 0.96 ps (ff), 0.78 to 0.83 ps of it from VBP alone: the bias sized for matching (16 times the
current and fins) took the bias part down about four times. A check of the method on transistors (a
seeded white current into t1p, VCTRL held, 81 cycles, tt, first tap structure) gave the rms edge
deviations that the kick ISF predicts within 8 % (PH90 1.08, PH270 0.97 of the prediction; design
note "Random-jitter estimate: traps ..."). The phase-noise plot by source at tt is
`docs/plots/phase_noise_tt.png`, generated by scripts/phase_noise_plot.py from bench noise at tt on
commit 8c20f8a (`tclsh scripts/deck.tcl noise tt_0.70V_25C`; transistors for the sensitivities and
the noise, the combination an estimate): the bench's own band 4 at VCTRL 0.442 V with a = 0.065,
0.317 ps rms at PH270 (delay cells 0.212, tap stages 0.155, shaping cell 0.120, VBP 0.089 ps); the
row's figure, bench model's 0.434 ps above, is in band 2 at 0.2425 V.

## Phase-domain model (model/kniq; bench model)

The model is Python (NumPy, SciPy): `model/kniq/dll.py` holds the block parameters (`BlockParams`,
units in the names) and the sampled loop, `model/kniq/plant.py` the analog plant of the loop
(bench loop's step comparison), `model/kniq/phaseplant.py` the plant a phase built on it, which
the logic's bench and the cold start close the logic around (section "The model's plant a phase"). Its figures come from the model, with its
parameters from transistor runs of the blocks that bench model makes at the same corner.

The loop: each input cycle has two comparisons, half a period apart (the rising-edge PFD on REF
and FB, the falling-edge PFD on REF_N and FB_N); each moves VCTRL by Icp (Kpfd e + offset) / C,
and the line's delay by Kdl times that. The gain of one comparison is a = Kpfd Icp |Kdl| / C; per
input cycle the error falls by about 1 - 2a. A correction reaches the line x = (reset pulse +
the bias path's dead time) / D comparisons late and then follows the bias path's time constant,
y = tau / D comparisons (the filter capacitors on VBN and VBP): the edge that the next comparison
uses enters the line at the instant of the present one, and its delay moves by the mean, over its
flight, of the share 1 - exp(-(t - t_cells) / tau) of the change that has reached the cells
(`dll.flight_share`; with tau = 0, only the cells it has not yet passed when the change reaches
them see the new delay). The bandwidth is the -3 dB frequency of H = 1 / (1 + G), from a
disturbance of the line delay to the line delay, G(z) = a sum_j w_j z^-(j+1) / (1 - z^-1). The
plant follows every edge through the line and both tri-state PFDs, so that it also gives EARLY
(FB sampled on REF's rising edge), the PFDs' pairing after PRESET and the lock from any start.

In bench loop's step comparison (loop.model_error_pct, model/kniq/stepmodel.py) the dead time
and lag give way to the line's measured flight share: REF comes through the line's shaping cell
and cell 0, starved by the same bias, so a change of VCTRL delays REF as well as FB, and a
comparison sees the change of the line's delay only as far as FB's flight holds more of it than
REF's. Bench loop measures that share at the transistors' lock VCTRL (two lines on their own
biases, one VCTRL stepped by 10 mV, each comparison's FB - REF against the held twin; design
note "Bench loop: the model's step response against the transistors", attempt 7): at tt 0.04 of
the change for the first comparison after it and 0.37 for the next, where the lag gives 0.17 and
0.56. Bench model's bandwidths still take the lag (the flight-share run is bench loop's only); the
bandwidth with the measured share was not computed.

Bench model (`python3 benches/model.py`, a command bench of every block) simulates, one ngspice at
a time: kniq_cp on kniq_bias (codes 0, 8, 15, one .dc sweep: VMID, window, I_step); kniq_line with
its bias from a held VCTRL (each loop tap loaded by a kit inverter, each phase tap by kniq_buf and
8 fF), delay REF to FB_N, both edges averaged, at VMID for each band that the logic's band search
(its mirror, model/kniq/logic.py) tries, and as pairs at the lock voltage +-10 mV of the band it
picks; kniq_lcap (charge over a 10 mV step); one kniq_pfd with its pump as the load, FB offset by
-10 to +10 ps cycle by cycle (Kpfd and offset); kniq_bias with the line as its load (VBN and VBP
after a 10 mV VCTRL step, their normalised mean read as a first-order lag: dead time and time
constant from its half and nine-tenths points, `params.step_lag`); then the model's bandwidths at 2 and 4 GHz, the cold start (the logic's
mirror around the plant) and the random-jitter estimate (model/kniq/noise.py, in the 4 GHz band and
lock point it found, with its own a).

The model's figures at each corner on the present design (bench model at commit 123fd2b, the bias
path read as a dead time and a lag: `tclsh scripts/deck.tcl model CORNER`; transistor block
runs, the figures from the model; the parameter files written from these runs and from those at
commit fc829be differ in the bias path alone; the runs at fc829be took the bias path as a delay to half its change, 175 / 273 / 100 ps, and gave bandwidths
of 43.1 / 54.6, 46.4 / 36.3 and 41.4 / 48.4 MHz at 2 / 4 GHz):

| | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Bandwidth at 2 GHz (row 20 to 100 MHz) | 42.4 MHz (band 8, ICP code 2) | 44.9 MHz (band 5, code 3) | 41.0 MHz (band 15, still early at VMID; code 2) |
| Bandwidth at 4 GHz (row 20 to 100 MHz) | 53.5 MHz (band 2, code 2) | 35.4 MHz (band 1, code 2) | 48.0 MHz (band 5, code 2) |
| Cold start at 2 GHz, reset release to done (row 3 us) | 2.02 us | 1.98 us | 1.85 us |
| rj_rms_ps, an estimate (row 0.5 ps) | 0.435 ps (worst phase PH270) | 0.470 ps | 0.335 ps |
| Kpfd; offset (UP wider) | 1.014; 0.22 ps | 1.015; 0.48 ps | 1.017; 0.22 ps |
| VMID; window; I_step | 0.325 V; 0.123 to 0.517 V; 8.03 uA | 0.307 V; 0.144 to 0.468 V; 6.23 uA | 0.341 V; 0.121 to 0.553 V; 10.91 uA |
| bias path: dead time; time constant (the bias's filter capacitors) | 42 ps; 194 ps | 69 ps; 322 ps | 24 ps; 109 ps |
| 4 GHz: lock VCTRL, Kdl, C; a a comparison; time constant | 0.2425 V, -242 ps/V, 123 fF; 0.047; 2.28 ns | 0.2678 V, -180 ps/V, 110 fF; 0.031; 3.47 ns | 0.2967 V, -257 ps/V, 210 fF; 0.040; 2.84 ns |
| 2 GHz: lock VCTRL, Kdl, C; a; time constant | 0.3049 V, -486 ps/V, 160 fF; 0.074; 2.93 ns | 0.2935 V, -388 ps/V, 119 fF; 0.083; 2.36 ns | 0.3312 V, -485 ps/V, 233 fF; 0.070; 3.28 ns |
| CPU of the bench (ngspice) | 711 s | 671 s | 674 s |

With the PFD's reset NAND of equal loads (bench model on commit 9f3be68's tree, `signoff sim
signoff/kniq.toml model --corner C -j 1` with KNIQ_JOBS=1; transistor block runs, the figures from
the model), against the table above:

| | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| Bandwidth at 2 GHz | 42.5 MHz (42.4) | 45.0 MHz (44.9) | 41.3 MHz (41.0) |
| Bandwidth at 4 GHz | 53.6 MHz (53.5) | 35.4 MHz (35.4) | 48.2 MHz (48.0) |
| Cold start at 2 GHz | 2.02 us (2.02) | 1.98 us (1.98) | 1.85 us (1.85) |
| rj_rms_ps, an estimate | 0.435 ps (0.435) | 0.470 ps (0.470) | 0.335 ps (0.335) |
| Kpfd; offset (UP wider) | 1.018; 0.26 ps (1.014; 0.22) | 1.017; 0.66 ps (1.015; 0.48) | 1.023; 0.30 ps (1.017; 0.22) |
| CPU of the bench | 815 s | 670 s | 720 s |

Every model row holds. The PFD's gain and width offset at vdd/2 (bench model's own PFD run) moved by
0.04 to 0.18 ps, the bandwidths by 0.3 MHz or less; the random-jitter estimate and the cold start
are the same to the digits shown.

Band delays at VMID (bench model, tt): band 0 74.1, band 2 106.0, band 3 126.0, band 4 147.9,
band 15 386.2 ps (the earlier design 75.7, 107.6, 125.7, 146.8, 381.0 ps).

The earlier design (cells at half their fins, no bias filters; runs 2233236 at tt, 8e8254a at ss,
af5808e at ff): bandwidths 44.8 / 55.5 MHz (tt, 2 / 4 GHz), 39.3 / 39.4 MHz (ss), 43.9 / 49.0 MHz
(ff); cold start 2.02, 1.98 and 1.61 us; rj_rms_ps 0.70 (tt) and 0.71 ps (ss); bias path delay
12.1, 14.1 and 10.4 ps.

### The model's plant a phase (model/kniq/phaseplant.py)

PhasePlant is AnalogPlant's loop (line, both PFDs, pump, loop capacitor, band, EARLY and EARLY_N,
unchanged: bench loop's step comparison still runs on AnalogPlant) with the per-phase trim's
analog side: the four phases from the line's taps at the present VCTRL (PH0 and PH90 carry the
input's duty, PH180 and PH270 its complement, PH180 rising at the input's falling edge), the taps'
skew and the buffers' own duty offset; each phase's kniq_ddac and kniq_sdac moving its rising and
falling edges by their measured moves at its codes (linear between measured codes); four slices,
slice k on PHk and PHk+1, whose settled output is a gain times the mode's quantity less the
slice's trip (SEL 0 / 1: the high time less half a period; SEL 2 / 3: the rising spacing plus half
the two high times' difference, less a quarter period), through two first-order stages (the
integrating node and the ripple filter, exact over each CKL cycle, the state carried over SEL and
code changes), into a comparator a slice (DET[k] at the CKL edge). With EN low the slices' outputs
are zero and DET reads 0. `ckl_cycle(band, icp, preset, en, sel, duty, shift) -> (early, det4)`,
`early_n` as an attribute.

Its figures are the "phase" section of tests/cases/params_<corner>.json (`python3 scripts/params.py
blocks tt_0.70V_25C ss_0.665V_100C ff_0.735V_0C`, which keeps bench model's figures and writes the
rest), each from the corner's own transistor runs (no tt figure stands in at ss or ff):

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | Run |
|---|---|---|---|---|
| kniq_ddac: rising / falling edge at 511, at 0 (later positive) | -24.00 / +29.88, +18.58 / -16.92 ps | -36.77 / +37.76, +28.18 / -25.07 ps | -18.59 / +35.26, +18.85 / -14.20 ps | bench act, commit 8f33fe1, 4 GHz (section "Trim actuators"); linear between 0, 256 and 511 |
| kniq_sdac: rising / falling edge at 0, at 127 | +29.07 / +25.72, -25.28 / -19.77 ps | +34.97 / +10.20, -29.54 / -27.10 ps | +27.41 / +26.49, -20.23 / -12.57 ps | bench act's 22 sampled codes, commit ebbb4e3 (tests/cases/act_sdac_sampled_CORNER.csv) |
| Slice gains, SEL 0 / 1 / 2 / 3 | +5.09 / -5.00 / +8.58 / -8.47 mV/ps | +4.71 / -4.79 / +7.84 / -7.85 mV/ps | +5.37 / -5.25 / +9.10 / -9.08 mV/ps | bench det_pp `--part nominal --base-only --settle 12`, kniq_qdet_pp with its phase-load dummies (tt commit 0270c22, ss and ff 07665a3) |
| Slice 0's trips, SEL 0 / 1, SEL 2 / 3 | +0.67 / -0.67, +7.28 / -7.32 ps | +0.90 / -0.78, +7.84 / -7.82 ps | -0.92 / +0.04, +6.29 / -6.31 ps | same; slices 1 to 3 at slice 0's half-difference about their own chopped trips |
| Time constants: node (duty / spacing modes), filter | 1.251 / 1.054 ns, 1.600 ns | 1.764 / 1.490 ns, 2.304 ns | 0.750 / 0.647 ns, 1.024 ns | the node resistance fitted by bench det_pp (tt: on the cell before the dummies, commit 3bc8e54) times 30 fF x c_scale; 40 kohm x 40 fF x r_scale x c_scale |
| Buffers' duty offset; taps' skew | +0.68 %; +0.077 / -0.076 / +0.080 / -0.080 ps | +0.70 %; -0.058 / +0.057 / -0.042 / +0.043 ps | +0.61 %; -0.024 / +0.024 / -0.024 / +0.024 ps | bench buf; bench line --skew (the block figures of the same files) |

Not in it: the comparators' offsets (0; the chop cancels them to 0.0064 ps a mV or less, section
"Trim error budget"), the slices' output swing limit (the output is linear), mismatch, and any
2 GHz figure of the DACs (bench act ran at 4 GHz: at 2 GHz the plant moves the edges as at 4 GHz).

The cold start (cold_start_us) runs the logic's mirror (model/kniq/logic.py: KniqCtrl with the
per-phase trim, cycle by cycle as the RTL) around the plant a phase at 2 GHz, with this run's line,
pump, capacitor, PFD and bias-path figures and the committed file's DAC, slice, buffer and tap-skew
figures (benches/model.py, cold_start_params). Bench model also prints the cold start over 200
fixed-seed random plants (model/kniq/coldstart.py: each phase's high time and PH90 to PH270's
rising edges with 3 ps sigma, slice offsets 0.8 ps in the duty modes and 0.45 ps in the spacing
modes, as scripts/trim_time.py draws them): cold_start_p90_us (nearest rank), cold_start_max_us
(-1 while a plant does not reach done within 3000 CKL cycles), cold_start_slowest_done_us and
cold_start_done_seeds.

Cold start at 2 GHz on the plant a phase (model, the logic and trim as landed): at tt bench model
itself (`signoff sim signoff/kniq.toml model --corner tt_0.70V_25C`, KNIQ_JOBS=1, this run's line,
pump, capacitor, PFD and bias figures: bandwidths 42.514 / 53.634 MHz and rj_rms_ps 0.4346 as
before, 886.6 s of CPU of which 661.2 s ngspice); at ss and ff `model/kniq/coldstart.py` on the
committed parameter files (the figures of bench model's recorded runs; bench model itself not run
there on this tree):

| | tt_0.70V_25C (bench model) | ss_0.665V_100C (file) | ff_0.735V_0C (file) |
|---|---|---|---|
| nominal plant, cold_start_us (row 3 us) | 2.084 us | 1.868 us | 1.908 us |
| 90th percentile of 200 plants | 2.624 us | 2.468 us | 2.676 us |
| slowest of those that reach done | 2.920 us | 3.236 us | 3.080 us |
| plants that do not reach done within 3000 cycles (cold_start_max_us -1) | 1 (seed 165) | 2 (seeds 75, 130) | 5 (5, 58, 96, 107, 152) |
| CPU of the 200 (one process) | about 220 s | 339 s | 257 s |

The nominal plant and the 90th percentile meet 3 us at every corner; the slowest plants that
finish pass it at ss (by 0.236 us) and ff (by 0.080 us), and at every corner some plants never
finish (design note "Bench model's cold start on the plant a phase: the slowest plants pass
3 us"). On the trim before commit 5ffb9e4 (three spacing loops, slots of 4 + 4 cycles) the same
plants of the committed files gave 2.360 / 2.120 / 2.008 us nominal and 3.288 / 3.400 / 3.384 us
at the slowest.

### Pump-current table (rtl/kniq_icp_table.svh)

The table is fixed in the RTL: kniq_regs looks up the entry {RATE, band in use} of kniq_pkg's
`IcpTable` (the generated include below) as a constant, combinationally, with no register. Register
TBL_DATA reads the entry at TBL_IDX and is read-only: a write to it is refused and sets STATUS.err,
as at every read-only address (section "Register map"). Why: its entries are the model's
design-time values, and a writable copy cost 256 flip-flops with asynchronous reset, with their
tie cells, a write decoder and 64-to-1 reads for ICP and TBL_DATA: 1838 of the 4644 cells of
synthesis (40 %), and the detailed router's time with them (section "The logic's layout").
Bypass (BYP_ICP) still sets any pump code.

Generated by `python3 scripts/icp_table.py` from tests/cases/params_<corner>.json, which
`python3 scripts/params.py run ...` writes from bench model's runs (the files name them). For every
band that the band search picks (the slowest band still early at VMID) at each rate field's ends
and middle (2.0 to 4.0 GHz in four fields) at each corner, the code whose worst model bandwidth lies
nearest 45 MHz; bands that no case picks take the nearest band's code. The entries (model, the
parameter files regenerated at commit 0d3687a; `python3 scripts/icp_table.py --check` finds the
committed include current): code 2 (3 x I_step in each of the two pumps) everywhere except code 3
in bands 4 and 5 of rate field 0 and code 1 in bands 0 to 2 of rate field 1. The model's bandwidths
at those codes over all 36 cases lie between 31.1 and 63.6 MHz (the generator's `--check` run on
the committed parameter files at commit ee84a30; model, not transistors).

## Logic (kniq_ctrl; rtl/)

`kniq_ctrl` runs on CKL (the input divided by 8: 250 to 500 MHz). Reset `rst_ni` asserts
asynchronously and is released synchronously to CKL. Its blocks: kniq_seq (the start-up
sequencer), kniq_bandsearch (the band search on both PFDs' EARLY), kniq_lockdet (lock and loss of
lock), kniq_trim (the per-phase trim: a duty loop a phase and the spacing loops on the four
detector slices; section "Per-phase trim: the algorithm") and kniq_regs (the register port). The
RTL's files in compile order are listed once, in `rtl/kniq_ctrl.f`, which the Icarus images
(`scripts/rtl.tcl`), bench logic (`benches/logic.py`) and the layout flow (`scripts/flow.tcl`) all
read. Ports:

| Port | Dir | Width | What |
|---|---|---|---|
| clk_i | in | 1 | CKL |
| rst_ni | in | 1 | reset, active low |
| early_i | in | 1 | EARLY from the rising-edge PFD (1: FB before REF, the line too fast for its balance, (1 - duty) x T); two flip-flops resynchronise it |
| early_n_i | in | 1 | EARLY_N from the falling-edge PFD (1: FB_N before REF_N, the line too fast for its balance, duty x T); two flip-flops resynchronise it; read by the band search only |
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

Every constant (waits, windows, steps, dead bands, lock counts, the register map, the pump table's
entries, the trim's constants) is in `rtl/kniq_pkg.sv`; `model/kniq/rtlparams.py` reads it for the
Python mirror of the logic (`model/kniq/logic.py`: KniqCtrl with Seq, BandSearch, LockDet, TrimPP
and Regs) and the model's cold start.

Outputs in each mode (kniq_ctrl's output stage, a register on every code):

| Mode or state | Band, ICP | Duty codes, shift codes | SEL | PRESET, EN |
|---|---|---|---|---|
| reset | ParkBand (8), ParkIcp (0) | 256 each, 64 each | 0 | 1, 0 |
| normal | the search's band, the table entry {RATE, band} | the trim's | the trim's | the sequencer's |
| park (cal_fail) | ParkBand, ParkIcp | 256 each, 64 each | TrimRestSel (1) | 1, 1 |
| bypass | BYP_BAND, BYP_ICP | BYP_DU0..3, BYP_SH0..3 | BYP_SEL | 0, 1 |
| hold | frozen | frozen | frozen | frozen |

The parked codes are the middles: the trim's own reset and clear codes, the DACs' untrimmed point.
In park the slices rest at TrimRestSel, as once the trim has settled (a state held until a restart:
SEL 1 leaves the least high-time error on the phases, section "Per-phase detector and
comparator"); at reset SEL is 0, the trim's own reset SEL, which the d_cosim wrapper's reset vector
also holds, and which lasts only until the sequence starts.

Reset: every output is a register with asynchronous reset (or, for the status, a function of such
registers), so no output is unknown after reset. The registers that are always written before they
are read after a reset have no reset, which makes them smaller flip-flops without a tie cell in the
layout: the two EARLY synchronizers, kniq_seq's bias-wait and retry counts, kniq_bandsearch's trial
registers (pass, the first pass's result, phase, counts, bracket and bits; set by every start) and
kniq_lockdet's counts and pulses (cleared by the first edge while the sequencer is idle); lock_o,
the band and every state register keep theirs. (A scratch lockstep run of the earlier pair-mode
logic, commit ee84a30 against commit 6aaafa7 with every register reset, found no output that
differed over 1,600,000 cycles; it is not committed and was not repeated on the per-phase logic.)

The layout of the earlier pair-mode logic (kniq_integ in place of kniq_trim) with the band search on both PFDs (`make flow NUM_CORES=1` on the tree of
commit 9d64525, 1679 s of wall time; the flow's static timing, not transistors): route_violations
0, setup slack 15.47 ps at the slow corner (reg_addr_i[4] to reg_rdata_o[1], the register port's
combinational read, as before) and 316.34 ps at the fast, hold slack 71.19 and 30.53 ps, no
negative slack and no violating endpoint at either; 3452 cells, 291 registers (8 more: the second
EARLY synchronizer, the pass bit and the first pass's 5-bit result), 387.03 um^2 of cells in a core
of 780.90 um^2. Section "The logic's layout" gives the run before it (commit ee84a30: setup slack
28.81 ps slow, 3275 cells).

### Start-up sequence and cold-start time

Sequence (kniq_seq): reset, then EN and PRESET high for 8 cycles (bias wait; VCTRL to VMID), band
search with PRESET held (kniq_bandsearch, below: two searches, one on each PFD's EARLY, 3 + 8 cycles
a trial, at most 8 trials each), PRESET released, lock after the first window and 3 quiet windows
of 8 cycles (kniq_lockdet), then the per-phase trim (kniq_trim, state Corr: slots of a wait and a
count, SEL 0 and 1 until the duty searches are down to a few LSBs, then 0, 1, 2, 3; section
"Per-phase trim: the algorithm"), done once it has settled (its codes frozen at the means, SEL at
TrimRestSel). A saturated trim searches the band again once (CalRetries), then parks (cal_fail);
a loss of lock in Corr or Done searches again. kniq_seq's header counts the budget: 219 cycles
before the trim (0.88 us at 2 GHz), which leaves 531 cycles for the trim within the
specification's 3 us at 2 GHz. The trim judges no drift once settled (it has no check at frozen
codes): a line that leaves half a period without a loss of lock that kniq_lockdet sees is not
recalibrated until a restart (section "Faults"). The earlier pair-mode logic's budget (kniq_integ's
four slots of 4 + 8 cycles a round) was 555 cycles, 2.22 us at 2 GHz; the cold-start figures of
this section and of section "Figures of the logic bench" are of that logic unless they say
otherwise.

**Band search (kniq_bandsearch).** Each PFD's EARLY samples its FB on its REF's rising edge. The
rising-edge PFD's (FB = t4n, made by the input's falling edge, against REF = t0p's rising edge)
balances where the line's delay D is (1 - d) T for an input of duty d and period T, the
falling-edge PFD's (FB_N = t4p against REF_N = t0n) where D = d T; the loop, with both pumps, locks
the line at T/2, the mean of the two. A search on the rising PFD's EARLY alone, as before, picks a
band shifted by the duty (design note "Band search: the balance lay at the input's duty, not at
half a period"). The search therefore runs twice at VMID with PRESET held: pass 0 on EARLY, pass 1
on EARLY_N. Each pass brackets the crossing from the fast end (trials at bands 1, 3, 7, 15, so that
no trial band is longer than a period, where EARLY would read early again), finds the largest
band still early by a binary search inside the bracket and confirms it with one trial; a pass that
ends at band 15 still early counts as band 16, one at band 0 still late as band -1. The result is
the two bands' mean rounded up, within 0 to 15; STATUS.edge only where the mean itself lies outside
0 to 15. With a band's delay at VMID nearly affine in its code (the line's bands, section "Line"),
the mean lands within a band of the band whose delay at VMID is T/2; at 50 % both passes read
alike and give the one search's band, so nothing moves there. Rounded up, because each pass's band
is the floor of its crossing, so that the floors' mean lies up to a band below the crossings':
over the three parameter files, 2 to 4 GHz in 50 MHz steps and 40 to 60 % inputs (615 cases,
tests/test_logic.py's test of the rounding at commit 5efb84b, model), rounded up gives the band
nearest T/2 in 414 cases and leaves none without a lock inside the pump's window; rounded down 170
and 6. Trials: at most 16 (176 cycles, 0.70 us at 2 GHz).

Why both PFDs' decisions and not the direction that VCTRL takes from VMID: the decisions are
there already (the falling-edge PFD's EARLY flip-flop drove only a dummy load; it is now kniq_ana's
EARLY_N), they are read at VMID with PRESET held, as the one search was, and each trial stays
3 + 8 cycles. Reading VCTRL's direction would need a comparator on VCTRL against VMID in the analog
IP, a new block with its own offset, which the window's 10 mV scale of a band's step would have to
beat, and each trial would have to release PRESET and let both pumps act for a while before the
comparator decides, then preset VCTRL again: a longer trial, and the search would no longer see the
line at VMID. The cost of the two passes is one more search, 88 cycles at most (0.35 us at 2 GHz),
inside the budget.

Cold start at 2 GHz, reset release to done (model: the logic's mirror around the plant; the
specification's row reads bench model's figure): with the band search on both PFDs, 2.376 us at
tt (`signoff sim signoff/kniq.toml model --corner tt_0.70V_25C` at commit 7a11ffe, the blocks as
transistors, 886 s of CPU; the bands it picks, 2 at 4 GHz and 8 at 2 GHz, unchanged; its
band_trials figures count both passes, 6 and 14); ss and ff not re-run. Before it: 2.02 us at tt
(commit 2233236), 1.98 us at ss (commit 8e8254a), 1.61 us at ff (commit af5808e); limit 3 us. The same function of bench model (cold_start_us: the mirror around
the plant at 2 GHz, 50 % input) on the committed parameter files tests/cases/params_<corner>.json
(model; not the block runs of bench model): 2.072 / 1.984 / 1.848 us at tt / ss / ff before the two
searches (commit 5267b2a), 2.424 / 2.248 / 2.024 us with them (commit 25c1cd9). The logic bench
(the RTL around the plant, below) gives the cold start at 2, 3 and 4 GHz on the same parameter
files. The bias wait covers VCTRL's preset: from 0.05 V to within 5 mV of VMID in 3.31 / 2.81 /
3.30 ns at tt / ss / ff (bench pump).

**Start-up by input duty** (a record of the pair-mode logic; its script, scripts/duty_startup_table.py, left the tree after commit fb00a2f; model: `python3 scripts/duty_startup_table.py`, the mirror around the
model's plant on the committed parameter files, the pump bound to its window as in bench logic,
to done or cal_fail; before: the tree of commit 5267b2a, one search on the rising PFD's EARLY;
after: commit 5efb84b, both). Band found (e: STATUS.edge), VCTRL when lock was declared, the end
(cal_fail with both duty codes at +-31 in every cal_fail case, before and after) and the time to it:

| Corner, input | Duty | Before: band, VCTRL, end, time | After: band, VCTRL, end, time |
|---|---|---|---|
| tt, 2 GHz | 40 % | 10, 0.388 V, cal_fail, 3.436 us | 8, 0.310 V, cal_fail, 3.964 us |
| | 45 % | 9, 0.350 V, cal_fail, 3.436 us | 8, 0.308 V, cal_fail, 4.140 us |
| | 50 % | 8, 0.305 V, done, 2.072 us | 8, 0.305 V, done, 2.424 us |
| | 55 % | 7, 0.244 V, done, 1.912 us | 8, 0.304 V, done, 2.376 us |
| | 60 % | 6, 0.190 V, cal_fail, 3.324 us | 8, 0.303 V, cal_fail, 3.964 us |
| tt, 4 GHz | 40 % | 4, 0.398 V, cal_fail, 1.630 us | 3, 0.332 V, cal_fail, 1.806 us |
| | 45 % | 3, 0.330 V, done, 0.992 us | 3, 0.330 V, done, 1.080 us |
| | 50 % | 2, 0.244 V, done, 0.948 us | 2, 0.244 V, done, 1.036 us |
| | 55 % | 2, 0.244 V, done, 0.964 us | 3, 0.329 V, done, 1.080 us |
| | 60 % | 1, 0.517 V (the window's top), cal_fail, 1.638 us | 3, 0.328 V, done, 0.984 us |
| ss, 2 GHz | 40 % | 6, 0.369 V, cal_fail, 3.260 us | 5, 0.303 V, cal_fail, 3.788 us |
| | 45 % | 5, 0.299 V, cal_fail, 3.260 us | 5, 0.299 V, cal_fail, 3.788 us |
| | 50 % | 5, 0.296 V, done, 1.984 us | 5, 0.296 V, done, 2.248 us |
| | 55 % | 4, 0.199 V, done, 1.824 us | 5, 0.294 V, done, 2.248 us |
| | 60 % | 3, 0.144 V (the window's bottom), cal_fail, 3.324 us | 5, 0.293 V, cal_fail, 3.788 us |
| ss, 4 GHz | 40 % | 2, 0.400 V, cal_fail, 1.542 us | 1, 0.277 V, cal_fail, 1.630 us |
| | 45 % | 1, 0.275 V, done, 0.852 us | 1, 0.275 V, done, 0.896 us |
| | 50 % | 1, 0.273 V, done, 0.948 us | 1, 0.273 V, done, 1.036 us |
| | 55 % | 0, 0.182 V, done, 0.896 us | 1, 0.273 V, done, 0.992 us |
| | 60 % | 0 e, 0.183 V, done, 1.144 us | 1, 0.273 V, done, 1.232 us |
| ff, 2 GHz | 40 % | 15 e, 0.337 V, cal_fail, 3.084 us | 14, 0.310 V, cal_fail, 3.788 us |
| | 45 % | 15 e, 0.334 V, cal_fail, 3.084 us | 15, 0.334 V, cal_fail, 3.788 us |
| | 50 % | 15 e, 0.332 V, done, 1.848 us | 15 e, 0.332 V, done, 2.024 us |
| | 55 % | 13, 0.275 V, done, 2.104 us | 15, 0.330 V, done, 2.248 us |
| | 60 % | 11, 0.210 V, cal_fail, 3.500 us | 14, 0.303 V, cal_fail, 3.788 us |
| ff, 4 GHz | 40 % | 7, 0.389 V, cal_fail, 1.718 us | 5, 0.301 V, cal_fail, 1.982 us |
| | 45 % | 6, 0.348 V, done, 0.968 us | 5, 0.299 V, done, 1.100 us |
| | 50 % | 5, 0.298 V, done, 0.968 us | 5, 0.298 V, done, 1.100 us |
| | 55 % | 4, 0.243 V, done, 0.984 us | 5, 0.297 V, done, 1.100 us |
| | 60 % | 3, 0.553 V (the window's top), cal_fail, 1.726 us | 5, 0.297 V, done, 1.144 us |

VMID is 0.325 / 0.307 / 0.341 V at tt / ss / ff; the pump's window 0.123 to 0.517, 0.144 to 0.468
and 0.121 to 0.553 V. After, VCTRL at lock lies within 81 mV of VMID in every case (the largest at
50 %, tt, 4 GHz, unchanged: band 2 at 0.244 V); before, up to 212 mV above (ff, 4 GHz, 60 %: the
window's top) and 163 mV below (ss, 2 GHz, 60 %: the window's bottom). Done: 18 of 30 cases after,
16 before; 4 GHz at 60 % now ends done at every corner (before: cal_fail at tt and ff, a loop
railed at the window's top; done at ss in band 0 with the edge flag). The 12 that end in cal_fail
after (2 GHz at 40, 45 and 60 %, 4 GHz at 40 %, every corner) are all a duty beyond the range of
the duty correction DACs at the buffers' inputs (codes +-31, a sign and five bits): bench logic
checks that each locks in the band nearest half a period and then saturates both duty codes
(section "Figures of the logic bench"). 2 GHz at 45 % and 4 GHz at 40 % stop 0.9 to 1.7 ps of the
detector's reading short of the trip point, 2 GHz at 40 and 60 % 24 to 27 ps. The cold start takes
0.04 to 0.35 us longer with the second search (largest at tt, 2 GHz: 2.424 us against 2.072 us at
50 %); every case that ends done does so within 2.43 us, against the specification's 3 us. The
lock detector (kniq_lockdet, counts of the rising PFD's EARLY) declared lock in every case: in lock
at 40 or 60 % the rising PFD sits (1/2 - d) T from its own balance, EARLY holds one value, and the
windows' counts are quiet.

The earlier pair-mode corrections (kniq_integ, out of the logic since the per-phase trim entered
it; kept here as the record of the figures above): the duty of pair A (PH0/PH180) and of pair B
(PH90/PH270), each an antisymmetric code (dac_c = -dac_a, dac_d = -dac_b): a phase DAC widened its
phase about its centre. The quadrature
detector (SEL 2/3) measured the pair centres, which only the quadrature DAC (dac_q) moved. Its own
offset kept its sign in SEL 2 and SEL 3 (trip points about +4.1 and -3.8 ps of centre spacing at
tt), and a one-bit comparator says nothing between the two, so the quadrature integrator was a
two-point search: one code where SEL 2 trips, one where SEL 3 trips (each applied in its own slot
while searching), and their mean applied after, frozen once settled. SEL 2 and SEL 3 then went on
as a check (quad_bad: differing twice in a row recalibrated); the per-phase trim has no such check
(section "Per-phase trim: the algorithm", its end). The fault conditions and what the logic does
on each: section "Faults".

### Register map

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
| 10 | TBL_DATA | ro | [3:0] | fixed | the pump-table entry at TBL_IDX: the table is fixed in the RTL (`rtl/kniq_icp_table.svh`, generated by scripts/icp_table.py from the model; section "Pump-current table") | every write |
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

A bypass duty code is written low byte first, then high byte: the low byte waits in its own
staging register (one a phase), and the 9-bit code reaches the output stage only at the high
byte's write, so the duty DAC never passes through a code that mixes the old code's bytes and the
new one's (from 255 to 256 a byte-at-a-time commit would pass through 511 or 0). Reads of
BYP_DUk_LO and _HI give the committed code. The reset bypass codes are the middles (DU 256: HI 1,
LO 0; SH 64). The two bytes of DUk at the outputs are read at two addresses, two cycles apart:
while the trim moves the code, read them in hold (MODE 1) or once settled for a consistent pair.

In normal mode icp_o is the table entry {RATE, band in use}; the table is fixed, and BYP_ICP sets
any pump code in bypass. In bypass, PRESET is low and EN high, the sequencer stops (idle) and
starts again from the bias wait when bypass is left.

### Co-simulation images (d_cosim, Icarus)

`scripts/rtl.tcl` builds, from the source list, `build/rtl/kniq_ctrl_cosim.vvp` (kniq_ctrl, full
schedule, register port tied off: registers at their reset values) and
`kniq_ctrl_cosim_short.vvp` (a short schedule: no band search, start at band 3, bias wait 4
cycles, lock windows of 2 cycles with one quiet window, trim slots of 2 + 2 cycles, first steps of
one code). `tclsh scripts/rtl.tcl image NAME OUTDIR Param=Value ...` builds the wrapper with any of
its parameters overridden (iverilog -P: BiasWaitCycles, LockWindowCycles, LockQuietWindows,
TrimWaitCycles, TrimMeasCycles, DutyStepInit, ShiftStepInit, DutyStart, SpaceStart, SkipSearch,
StartBand) into OUTDIR/NAME.vvp; the closed-loop deck builds its corner's image so in its run
folder, with the trim's start codes where the trim settles on the corner's nominal plant. NAME and
OUTDIR must be lowercase (ngspice lowercases d_cosim's file names: an image under a capital letter
is not found and the run goes on without the logic), and an unknown parameter or a value that is
not a number is refused. A-device vectors, first net the most significant: inputs `[early_n det3
det2 det1 det0 early rst_n ckl]` (early_n is read only by the band search, which a short image
runs only after a loss of lock), outputs `[done cal_fail lol lock en preset sel1 sel0 icp3..icp0
b3..b0 du3_8..du3_0 du2_8..du2_0 du1_8..du1_0 du0_8..du0_0 sh3_6..sh3_0 sh2_6..sh2_0 sh1_6..sh1_0
sh0_6..sh0_0]` (80 nets, through four Verilog ports of 16, 18, 18 and 28 bits: d_cosim stalls on a
port wider than 32 bits). While rst_n is low the outputs are kniq_ctrl's reset values (band 8, ICP
0, PRESET 1, EN 1, SEL 0, duty codes 256, shift codes 64). EN is high in every state and from
reset on: CKL is REF divided by 8 and REF runs only while the bias is on, so the logic cannot
raise EN on a CKL edge (design note "Logic: EN raised on the clock that EN starts"); the logic
has no power-down of the IP.

Bench `cosim_ctrl` with EN high from reset (commit 4405a08, `signoff sim signoff/kniq.toml
cosim_ctrl --corner tt_0.70V_25C`): en_min_v = 0.7 V from 1 ns on; PRESET falls at 15.04 ns, lock
at 21.04 ns, SEL 1 at 35.04 ns, DU0 from 256 to 257 at 43.04 ns, band 3, CKL to PRESET 16.67 ps,
the rest of the run below.

Bench `cosim_ctrl` on the per-phase logic (benches/cosim_ctrl.sp; `kniq_ctrl_cosim_short.vvp` at
CKL = 500 MHz, EARLY and EARLY_N held low, DET[3:0] all four SEL0 through two kit inverters, the
measured bits through kit inverters), `signoff sim signoff/kniq.toml cosim_ctrl --corner
tt_0.70V_25C` at commit fcb2183 (transistors for the kit cells, the logic in d_cosim): EN rises at
7.04 ns, PRESET falls at 15.04 ns (reset released at 4 ns), lock at 21.04 ns, SEL 1 at 35.04 ns,
DU0 from 256 to 257 at 43.04 ns (edges 2, 6, 9, 16 and 20 after the release: the timeline that
tests/rtl/tb_kniq_ctrl_cosim.sv checks on the same schedule and the mirror gives), band 3 and DU0
257 at the end, CKL to PRESET at their kit inverters 16.67 ps; 49 s of CPU.

Runs of the earlier pair-mode images (46 output nets, `kniq_ctrl_cosim_loop_bN` and the
integrators' `kniq_integ_cosim*`, out of the tree with kniq_integ), kept as their record:
Bench `cosim_ctrl` (benches/cosim_ctrl.sp; the band-3 short image at CKL = 500 MHz, EARLY and EARLY_N held low,
DET = SEL0 through two kit inverters, the measured bits through kit inverters), run `signoff sim
signoff/kniq.toml cosim_ctrl --corner tt_0.70V_25C` at commit dc5c9ae: EN rises at 7.04 ns, PRESET
falls at 15.04 ns (reset released at 4 ns), lock at 21.04 ns, SEL 1 and code A = +1 at 39.04 ns,
band 3 at the end: the RTL's timeline; CKL (at its kit inverter) to PRESET at its kit inverter 16.7
ps; 44 s of CPU. With EARLY_N in the input vector (the same bench and corner, at commit 9d64525): the
same times (7.04, 15.04, 21.04, 39.04 ns), band 3, code A +1, 16.67 ps. Bench `cosim_integ` (the integrators' image alone, benches/cosim_integ.sp), same
corner, at commit cf0c323: code_a = +7, code_b = -7, code_c = -7, code_d = +7, SEL 0, slot_cycles 6,
as its header predicts for the integrators that halve their step after every decision; CKL to the
first code bit 17.3 ps; 3 min 34 s of CPU.

### Figures of the logic bench (bench logic; model plant, not transistors)

**On the per-phase trim and the plant a phase.** Bench logic closes kniq_ctrl (with kniq_trim:
det_i[3:0], du_o, sh_o) around the model's plant a phase (model/kniq/phaseplant.py, section "The
model's plant a phase", each corner's committed figures) and compares every port, the registered
read data and the trim's registers (kniq_trim's, by the name map of its header) with the mirror
every cycle. Cases: reset; cold start at 2, 3 and 4 GHz at each corner; 40, 45, 50, 55 and 60 %
input at 2 and 4 GHz at each corner (each loop then checked where the trim aims it: a duty loop
at its slices' chopped trip, the four spacing loops at theirs less a quarter of the ring's closure,
within 1.5 of their codes' own step); a duty (PH0 60 ps long) and a skew (PH90 40 ps late) that
saturate a loop (cal_fail after one retry, then park at the middle codes, TRIM_STATUS's sat);
out-of-range rates; loss of lock both ways and the relock; hold in the trim and in the band
search's second pass with a restart; bypass and hold over every code (DU 0..511 and SH 0..127 on
every phase, through the registers, and their read-back); refused writes (DU above 511, SH above
127, every read-only address); DET, EARLY and EARLY_N flipped at random (5 %, fixed seeds).

Run (`signoff sim signoff/kniq.toml logic --corner tt_0.70V_25C`, KNIQ_JOBS=1, at commit c56b92f;
model plant, not transistors): 462 checks, 0 failures, 13 listed misses, reset_unknown_outputs 0,
5 min 41 s of wall time and about 300 s of CPU on one core (3 min 37 s in an earlier run of the same
cases with less beside it); the RTL and the mirror agreed on every port, the read data and all 24 of the trim's registers
every cycle of every case. Cold start at a 50 % input, model time from reset release to done (us):

| | 2 GHz | 3 GHz | 4 GHz |
|---|---|---|---|
| tt_0.70V_25C | 2.084 | 1.421 | 0.978 |
| ss_0.665V_100C | 1.868 | 1.304 | not done (listed) |
| ff_0.735V_0C | 1.908 | 1.677 | 1.158 |

By input duty (us; cal_fail and not done are listed misses):

| | 40 % | 45 % | 50 % | 55 % | 60 % |
|---|---|---|---|---|---|
| tt, 2 GHz | cal_fail | 2.112 | 2.084 | 2.132 | cal_fail |
| tt, 4 GHz | 1.038 | 1.050 | 0.978 | 1.050 | 1.038 |
| ss, 2 GHz | cal_fail | 1.976 | 1.868 | 2.036 | cal_fail |
| ss, 4 GHz | 0.962 | 0.986 | not done | 0.934 | 0.934 (a loop beyond its step) |
| ff, 2 GHz | cal_fail | 1.976 (a loop beyond its step) | 1.908 | 1.976 | cal_fail |
| ff, 4 GHz | 1.162 | 1.082 | 1.158 | 1.094 | 1.138 |

The listed misses: the six 40 and 60 % inputs at 2 GHz end in cal_fail after one retry (the duty
lies beyond kniq_ddac's reach there: design note "Logic bench on the plant a phase: a 40 or 60 %
input at 2 GHz ends in cal_fail"); ss at 4 GHz and 50 % (the cold start and the duty case) does not
settle (design note "Logic bench on the plant a phase: ss at 4 GHz does not settle"); ss at 4 GHz,
60 %, and ff at 2 GHz, 45 %, end done with a loop beyond 1.5 of its step (PH90's duty +0.46 ps
against 0.21 ps; two spacing loops about 1.1 ps: design note "Logic bench on the plant a phase: a
slot's count reads a slice still settling"); the two noisy starts (5 % flips) are not done within
3 us; the loss of lock 4 -> 1.8 GHz at ff is not seen (design note "Logic: a loss of lock that
leaves EARLY steady is no longer seen once the trim has settled"). The done cases at tt end with
spacing errors within 0.43 ps and duties within 0.07 % of 50 % (model). The saturation cases, the
out-of-range rates (0.60 GHz at tt, 59.64 GHz at ff), the relock 2 -> 4 GHz at ff, hold, the
search's hold and restart, bypass and hold over every code and the register checks pass.

**On the per-phase logic with a stand-in plant** (before the plant a phase; kniq_trim; `signoff sim signoff/kniq.toml logic --corner
tt_0.70V_25C`, KNIQ_JOBS=2, at commit fcb2183: 2 min 37 s of wall time, 154 s of CPU; model
plant, not transistors). The plant is the model's AnalogPlant (its loop, EARLY and EARLY_N, its
phases at codes 0) with tests/logic/standins.py's PerPhaseStandin for the per-phase part:
straight-line DACs of 0.3 ps of high time a duty code and 0.25 ps of edge a shift code (guesses
near bench act's), four ideal slices with fixed offsets of up to 0.5 ps, no slice settling. 361
checks, 2 failures, 20 listed misses, reset_unknown_outputs 0; the RTL and the mirror agreed on
every output every cycle in all 43 compared runs. Cold start at a 50 % input, model time from reset
release to done (us):

| | 2 GHz | 3 GHz | 4 GHz |
|---|---|---|---|
| tt_0.70V_25C | 2.104 | 1.443 | 0.944 |
| ss_0.665V_100C | 1.864 | 1.077 | 0.956 |
| ff_0.735V_0C | 1.668 | 1.493 | 1.082 |

The two failures: the noisy cold start (5 % of EARLY and DET bits flipped, seeded) at 2 and 4 GHz
is not done within 3 us (design note "Logic bench: DET flips at 5 % take the per-phase trim past
3 us"). The listed misses: 18 inputs of 40, 45, 55 or 60 % duty (2 GHz at all four, 4 GHz at 40
and 60 %, every corner) end in cal_fail, their PH180 and PH270 rising (d - 1/2) T from their
quarter-period places, 12.5 to 50 ps, beyond what a spacing search's successive approximation
reaches on the stand-in (63 shift codes, 15.75 ps); 4 GHz at 45 and 55 % ends done (0.89 to
1.35 us). The out-of-range rate at ff (59.6 GHz) ends done, not in cal_fail: the loop railed, the
lock detector locked on a steady EARLY, and the stand-in reads spacings modulo a 16.8 ps period,
which its shift DAC spans (the model's own per-phase plant is to decide it); the one at tt (0.61
GHz) ends in cal_fail with every code parked at the middles. The loss of lock 4 -> 1.8 GHz at ff
is not seen (design note "Logic: a loss of lock that leaves EARLY steady is no longer seen once
the trim has settled"); 2 -> 4 GHz is seen and relocks.

The runs below are of the earlier pair-mode logic (kniq_integ and one detector bit), before the
per-phase trim entered the logic.

Bench `logic` (`python3 benches/logic.py`, cocotb 2.1 on Icarus Verilog 13) closes kniq_ctrl's RTL
around the model's plant (`model/kniq/plant.py` with its quadrature DAC, block parameters
`tests/cases/params_<corner>.json`) and runs the Python mirror beside it every cycle. The plant's
pump cannot drive VCTRL out of its window (pump_window_bound; design note "Logic bench: the plant's
line reached 4 GHz in the band that locks 2 GHz"). The parameter files carry each corner's
detector, buffer-duty and tap-skew figures from the block benches above. The DACs are the
buffer-input DACs' tt figures at every corner (not run at ss and ff). Run of this section:
`signoff sim signoff/kniq.toml logic` at commit d5b57bb, 177 checks, 0 failures,
reset_unknown_outputs 0; the RTL and the mirror agreed on every output every cycle; 29 s of CPU.
Cold start, model time from reset release to done (RATE set at the first cycle), that run and, on
the parameter files and pump-current table of the random-jitter design (bench logic in the CI run
of commit 49a4df2, whose files also carry the bias path's lag: 177 checks, 0 failures,
reset_unknown_outputs 0; a scratch run on the files of commit fc829be gave the same cold starts),
the second figure:

| | 2 GHz | 3 GHz | 4 GHz |
|---|---|---|---|
| tt_0.70V_25C | 2.024 / 2.072 us | 1.291 / 1.323 us | 0.924 / 0.948 us |
| ss_0.665V_100C | 1.936 / 1.984 us | 1.232 / 1.232 us | 0.924 / 0.948 us |
| ff_0.735V_0C | 1.896 / 1.848 us | 1.381 / 1.349 us | 0.992 / 0.968 us |

The other figures of this section are of the d5b57bb run (not read from the later one).

With the pump-current table fixed (commit ee84a30, `signoff sim signoff/kniq.toml logic`): 181
checks (the register test now reads TBL_DATA at all 64 indices, has a write to it refused and
flagged, and sets every pump code through bypass), 0 failures, reset_unknown_outputs 0, and the
same nine cold starts as the second figures of the table above; the RTL before the change (commit
6aaafa7, scratch copy, same command) gave 177 checks, 0 failures and the same cold starts.

After trim (same run, model): duty errors within one LSB of the detector's trip point (SEL 0 and 1
at +0.09, -0.43 and +0.32 ps of high time at tt, ss and ff, against an LSB of 0.82 ps). The
quadrature code is within 1.5 LSB of the mean of the two trip points (+0.18, +0.18 and -0.01 ps,
against an LSB of 0.23 ps). The trimmed spacing errors at the outputs are -1.14 to +0.44 ps at tt,
-1.28 to +0.49 ps at ss and -0.84 to +0.74 ps at ff (model). Out of range: 0.61 GHz at tt and 51.6 GHz at ff end in cal_fail with
every code parked. Each rate is 25 % beyond what any band reaches at any VCTRL from 0 to VDD in the
parameter table's linear extrapolation: at ff, band 0 extrapolates to 12 ps at VDD. Loss of lock at
ff, each followed by the relock and done again: 4 -> 1.8 GHz is seen after 97 cycles (relock in
band 15 in 2.062 us), and 2 -> 4 GHz after 23 cycles (relock in band 5 in 0.972 us). With EARLY
and DET each flipped in 5 % of the cycles (a seeded stand-in for noise, which the plant lacks), tt:
done in 2.024 us at 2 GHz and 0.924 us at 4 GHz, trimmed as without noise. (A
scratch run of the mirror alone with 10 % flips over the three parameter files and three seeds took
up to 734 cycles, 2.94 us, at 2 GHz: noise of that order eats the margin.)

With the band search on both PFDs' EARLY (`signoff sim signoff/kniq.toml logic --corner
tt_0.70V_25C`, KNIQ_JOBS=1, on the tree committed with this paragraph: 2 min 10 s of wall time,
bench_cpu_s 123.3): 404 checks, 0 failures, 12 listed misses, reset_unknown_outputs 0 (at commit
7a11ffe, before the test of hold and restart in the search's second pass: 397 checks, the same
figures otherwise, 2 min 5 s); the RTL and the mirror agreed on every output every cycle, EARLY_N
driven from the plant beside EARLY. The cold starts at 50 % (the first figures before the two
searches, on the same parameter files, the second figure of the table above):

| | 2 GHz | 3 GHz | 4 GHz |
|---|---|---|---|
| tt_0.70V_25C | 2.072 -> 2.424 us | 1.323 -> 1.499 us | 0.948 -> 1.036 us |
| ss_0.665V_100C | 1.984 -> 2.248 us | 1.232 -> 1.349 us | 0.948 -> 1.036 us |
| ff_0.735V_0C | 1.848 -> 2.024 us | 1.349 -> 1.584 us | 0.968 -> 1.100 us |

Cold start at a 40, 45, 55 and 60 % input (test duty_cold_start_test, 24 cases: 2 and 4 GHz, the
three parameter files). Every case: the band found within one of the band nearest half a period at
VMID (or, where one PFD's balance lies beyond the bands' reach, between the band of the other and
that band), no edge flag, the band able to lock, lock declared. Then, where the model puts the
duty within the duty DACs' range (the detector's reading changes sign between codes -31 and +31):
done within 3 us, ICP from the table, duty and quadrature trimmed as at 50 %; where it does not:
cal_fail, with both duty codes at +-31 before it, printed as a listed miss (`listed miss: CASE:
...`, `listed_misses = N`), which the bench counts apart from failures. Time to done, us (model):

| | 40 % | 45 % | 55 % | 60 % |
|---|---|---|---|---|
| tt, 2 GHz | cal_fail (miss) | cal_fail (miss) | 2.376 | cal_fail (miss) |
| tt, 4 GHz | cal_fail (miss) | 1.080 | 1.080 | 0.984 |
| ss, 2 GHz | cal_fail (miss) | cal_fail (miss) | 2.248 | cal_fail (miss) |
| ss, 4 GHz | cal_fail (miss) | 0.896 | 0.992 | 1.232 |
| ff, 2 GHz | cal_fail (miss) | cal_fail (miss) | 2.248 | cal_fail (miss) |
| ff, 4 GHz | cal_fail (miss) | 1.100 | 1.100 | 1.144 |

Hold and restart in the search's second pass (test search_hold_restart_test; tt, 2 GHz, 40 %):
under hold every code and the sequencer's state stay frozen for 40 cycles; after it, and after a
restart (CLEAR bit 2) in that pass, which starts the search again from its first pass at band 1,
the search ends at band 8, the band nearest half a period; the RTL and the mirror agree every
cycle.

Bands found: 8 / 5 / 14 or 15 at 2 GHz (tt / ss / ff) and 3 / 1 / 5 at 4 GHz, whatever the duty. The
done cases end with duty errors within one LSB of the detector's trip point (-0.52 to +0.80 ps of
high time against an LSB of 0.82 ps) and the quadrature code within 1.5 LSB. At 60 % and 4 GHz (and
55 % at 2 GHz) the duty codes end at or next to -31: in range by less than 0.8 ps of the
detector's reading.

## The logic's layout (kniq_ctrl through the stock OpenROAD flow; bench flow)

**The per-phase logic (kniq_trim in place of kniq_integ): no finished run yet.** Two runs of
`signoff sim signoff/kniq.toml flow --corner tt_0.70V_25C` (NUM_CORES 2) were stopped in detailed
routing, so no route_violations figure and no per-corner timing of the routed block exist for it;
the figures below are the flow's own multi-corner timing (slow and fast Liberty together, estimated
parasitics), not the bench's. At commit 6abce8f (the trim's shift codes in two register stages):
worst setup slack +1.71 ps after the clock tree (u_trim's relative codes to
u_trim.shift_o[17], the centring and clip), -23.75 ps after global routing (u_trim.mpos_q[41] to
u_trim.means_clamped_q, the means' clip). At commit 30d20f8 (the two clip flags from the spread of
the relative codes, the same function): 6858 cells after synthesis; -215.82 ps after the clock
tree (to u_trim.shift_o[8]) and -305.05 ps after global routing (u_trim.pos_q[12] to
u_trim.shift_o[16]): the centring's codes (the maximum and minimum of four, their sum, four
differences and ranges) in one cycle of 2.0 ns do not close, and the placement moves their slack
by some 300 ps from one netlist to the next. The earlier trim's RTL (before its register stages)
timed -1.32 ns after the clock tree (a scratch run, scripts/flow.tcl). The flow's rows are not met
on the per-phase logic. The figures below are of the earlier pair-mode logic.


These figures come from the flow's own static timing of the routed block with the kit's standard-cell
Liberty (NLDM tables), not from transistors: the SS tables (0.63 V, 100 C) as the slow corner and
the FF tables (0.77 V, 0 C) as the fast one, the corners that the kit's Liberty has; signoff's
process corners do not enter (the bench has `no_corners`). Run of this section: `signoff sim
signoff/kniq.toml flow` at commit ee84a30 (the pump-current table fixed in the RTL; NUM_CORES 2),
every flow row met. That run took 15 min 24 s of wall time (924 s) and bench_cpu_s 1419.5 (23.7
CPU-minutes) on this machine, with other jobs on its 8 cores; detailed routing took 8 min 9 s of
it (15 min 4 s of CPU). The run before the table was fixed (commit 8bbdd3f, the same bench and
settings) took 24 min 27 s of wall, 2294 s of user CPU plus 112 s of system CPU, 15 min 36 s of it
in detailed routing (design note "Layout: the detailed router's time"). Neither is the few minutes
that CI would want.

**The flow.** `scripts/flow.tcl` writes a design config in the stock asap7 designs' form and runs
`make -f $FLOW_HOME/Makefile` (OpenROAD-flow-scripts with Yosys's read_slang, OpenROAD 26Q2) on
the RTL of `rtl/`; `make flow` runs it into build/flow and prints the bench's figures. Settings:
synthesis at the slow Liberty (CORNER = WC); CORNERS slow and fast with the platform's WC and BC
NLDM lists, so that placement, the clock tree and the repairs time both; HOLD_SLACK_MARGIN 30 ps;
CORE_UTILIZATION 45 %, PLACE_DENSITY 0.55, one site of padding on each side of every cell in global
and detailed placement; the platform's power grid (M1, M2 rails, M5 and M6 straps) and routing
layers (M2 to M7). Constraints (`scripts/kniq_ctrl.sdc`, in ps and fF): CKL at 2000 ps (500 MHz,
the input's 4 GHz divided by 8) on clk_i, uncertainty 20 ps for setup and 5 ps for hold; inputs
(det_i from the comparator, early_i from the PFD's EARLY flip-flop, rst_ni and the register port
from the parent's flip-flops, all on CKL ahead of this block's tree) arrive 20 to 800 ps after the
clock's edge at clk_i; outputs settle within 600 ps (30 %); a kit BUFx2 drives every input, 4 fF
loads every output; 5 % early and late derate on cell and net delays. After the flow,
`scripts/flow_timing.tcl` times the routed block in openroad with the parasitics that the flow
extracted from the routing (OpenRCX, the platform's rules), one corner loaded at a time, with the
flow's final SDC (its derate included). The flow's `make lvs` fails as installed on this machine,
so the layout is not compared with the netlist here; the flow's `make drc` (KLayout's deck) was not
run either: route_violations is the detailed router's own count.

| Figure | slow (SS 0.63 V 100 C) | fast (FF 0.77 V 0 C) |
|---|---|---|
| worst setup slack | 28.81 ps: reg_addr_i[1] to reg_rdata_o[3], the register port's combinational read (800 ps in, 551 ps of buffers and logic, 600 ps out) | 322.39 ps, the same path |
| worst hold slack | 71.96 ps: reg_addr_i[4] to u_regs.byp_band_o[2] | 31.16 ps: u_integ.duty_a_q[6] to itself |
| recovery, removal (rst_ni) | 804.58 ps, 98.38 ps | 993.21 ps, 52.52 ps |
| clock latency at the registers (rise) | 130.8 to 160.9 ps | 66.9 to 84.2 ps |
| clock skew (latency spread; OpenSTA's worst setup skew with uncertainty and CRPR) | 30.1 ps; 42.77 ps | 17.3 ps; 33.43 ps |
| total negative slack, violating endpoints | 0, 0 (setup and hold) | 0, 0 |

By path class at the slow corner (a scratch openroad session on the same run's routed block: slow
Liberty alone, its extracted parasitics and final SDC, as the bench's; it gives the bench's 28.80
ps for inputs to outputs): worst setup slack register to register 183.60 ps (u_integ.q3_q[11] to
u_integ.dac_q_o[4], the integrators' window decision), inputs to registers 609.77 ps (from det_i),
registers to outputs 549.53 ps (u_seq's state to reg_rdata_o[2]), from early_i 997.27 ps. On the
run of commit 8bbdd3f the same classes gave 307.09, 423.24 (inputs to registers), 368.63 and, from
det_i, 664.84 ps: register to register lost 123 ps in the smaller layout, and keeps 184.

Whole block, same run (commit ee84a30): routed with 0 violations (detailed-routing passes: 622,
80, 36, 0; no antenna violation); period 2.0 ns; derate 5 % (read from the final SDC); 3275 cells
(standard cells, with 253 tap cells and 231 tie cells, without fillers): 283 flip-flops (229 with
asynchronous reset or set, 54 without), 27 clock buffers and 8 clock inverters, 251 buffers from
timing repair, 409 inverters, 1813 other logic cells; synthesis alone gave 2694 cells (336.8
um^2). Cell area 366.66 um^2 in a core of 745.12 um^2 (utilisation 49.21 %); the die is 29.4 um
square. CORE_UTILIZATION (45 %), PLACE_DENSITY and the padding are unchanged: the die shrank with
the cells. Before the table was fixed (commit 8bbdd3f): 5571 cells (539 flip-flops, 541 tie
cells, 333 tap cells), synthesis 4644 cells (586.6 um^2), cell area 635.11 um^2 in a core of
1295.35 um^2 (49.03 %), a die of 38.1 um, passes of 1226, 132, 30 and 0 violations. Synthesis
alone of a scratch copy with the table fixed and every reset kept (the stock flow's synthesis step,
same config) gave 2806 cells (351.3 um^2): the fixed table took away 1838 of the 4644 cells of
synthesis (40 %; 256 flip-flops with their enables, the write decoder and the two 64-to-1 reads,
for icp_o and TBL_DATA), and the resets left out where they served nothing (section "Logic", the
registers written before they are read) 112 more and 54 tie cells. At the finish the two together
took away 2296 cells (of them 310 tie cells: 256 with the table, 54 with the resets); the split of
the rest between the two was not measured (no layout of the scratch copy was made).

The figures above are of the earlier pair-mode logic. The per-phase logic (kniq_trim in place of
kniq_integ; bench flow in the clean-clone CI run of commit 6f6c379, STA on the routed block's
extracted parasitics): 8839 cells, 1025.86 um^2 of cells in a core of 2136.66 um^2 (48.0 %), 707
registers, 0 router violations, setup +163.40 / +829.80 ps and hold +70.72 / +30.15 ps at the slow /
fast corner with 5 % derate, the adders of the kit's plain gates (ADDER_MAP_FILE empty: design note
"Layout: the flow's hold repair stopped on a kit adder cell (ODB-1200)"); 3343 s of CPU at 4
threads. A run at 2 threads (commit 41f3f25, beside three loop decks) took 40 minutes of wall, 29
of them in the detailed router: setup +207.75 / +783.52 ps, hold +70.32 / +30.01 ps.

![The routed kniq_ctrl with the per-phase trim (drawn from the GDS of the CI run of b7dc21c, whose rtl/ is today's, unchanged since commit fb65a4e; the CI runs of 03270a8 and 6f6c379 drew the same picture, byte for byte): cell outlines, M1 grey, M2 blue, M3 green, M4 orange, M5 red, M6 purple](plots/logic_layout.png)

`docs/plots/logic_layout.png` is generated by `scripts/layout_plot.py` (`make layout-plot
FLOW_OUT=DIR`, KLayout's Python module) from the final GDS of the CI run of 03270a8's bench flow (DIR the
bench's flow folder, `build/signoff/kniq/spec/flow/tt_0.70V_25C/flow`): M2 carries the rails of every
row, M5 and M6 the power straps; most ports sit on the top and right edges.

Design notes of this layout: "Layout: the comparator's bit through the whole integrator decision"
(the first run missed setup by 227 ps at the slow corner on det_i through kniq_integ's decision;
kniq_integ now builds its next state for both values of DET and selects by DET, the same cycle for
cycle) and "Layout: the detailed router's time".

The planted layout fault `flow_derate_left_out` (section "Planted faults") comments out the SDC's
derate; bench flow then prints derate_pct = 0 and row flow_derate fails.

## Faults

### Fault conditions the logic reports

| Condition | Flag | When | What the logic does |
|---|---|---|---|
| Failed calibration | cal_fail_o, STATUS.cal_fail; TRIM_STATUS.sat and sat_rule keep the trim's saturation | the trim saturated (a search cut short by its code range, or the shift codes clipped: kniq_trim's three rules, TrimSatDecisions in a row), again after one more search (a false lock, a line not at half a period, runs a spacing search to the end of its range); or no lock within 32 windows | parks every code: band 8, ICP 0, every duty code 256 and shift code 64, SEL TrimRestSel (1), PRESET high, EN high, until CLEAR's restart bit, RUN low or a reset |
| Loss of lock | lol_o and STATUS.lol (sticky, cleared by CLEAR bit 1) | in lock, the count of EARLY in a window differs from the lock window's by more than 3, two windows in a row | lock_o falls; the sequencer searches again |
| End band | STATUS.edge | the mean of the band search's two passes (one on each PFD's EARLY; a pass that ends at band 15 still early counts as band 16, one at band 0 still late as band -1) lies outside 0 to 15 | the end band is tried all the same; a rate that no band can reach then fails through the trim (cal_fail) |
| Refused write | STATUS.err (sticky, CLEAR bit 0) | a register write to a read-only or unmapped address, or a value that does not fit its field | no register changes |

What the lock detector cannot see: a loss of lock that leaves EARLY at the value it had in lock (an
input step towards the side of the loop's static phase error), nor a loop railed at the end of its
window (EARLY steady there too). While the trim calibrates the slices see the second (the line's
error from half a period moves every spacing): a spacing search runs to the end of its range and
the trim saturates. Once it has settled the trim judges no drift at its frozen codes (the earlier
pair-mode logic's SEL 2/3 check, which recalibrated on it, went with kniq_integ): neither is then
seen until a restart. Bench logic (model plant, the earlier pair-mode logic) ran the out-of-range cases:
0.61 GHz at tt and 51.6 GHz at ff end in cal_fail with every code parked (run of commit d5b57bb). In the example of bench
model at ff (commit af5808e) 2 GHz is still early at VMID in band 15, which locks there at 0.328 V.

### Planted faults (tests/faults/, [[fault]] entries of signoff/kniq.toml)

Each is a patch that signoff applies to a copy of the project; none is part of the design. In the
clean-clone CI run of commit fcc9acb all three were caught (faults: 3 of 3 items passed, 2224 s). The
fourth, flow_derate_left_out, came later and has not been through CI.

| fault | slip | row it must fail | checked |
|---|---|---|---|
| lcap_short_length | kniq_lcap's device at l=20n in place of l=200n (capacitance 5 to 6 times smaller) | bandwidth_4ghz (bench model) | `signoff sim ... model` at tt on a patched copy of commit 8e8254a: C at lock 23.5 fF, bw_4ghz_mhz 260.8 and bw_2ghz_mhz 221.1 (without the patch, bench model at tt on commit 2233236: 55.5 MHz at 4 GHz, 44.8 MHz at 2 GHz) |
| vbp_filter_to_vss | a 4 pF filter capacitor on VBP returned to VSS (beside the bias's own 0.3 pF to VDD) | deterministic_jitter (bench djit) | `tclsh scripts/deck.tcl djit tt_0.70V_25C` on a patched copy of commit fc829be: 9.04 ps (1.89 ps without: the present design's tt run of the section "Deterministic jitter"); on the earlier design 9.63 ps (2.07 ps without) |
| bandsearch_compare_inverted | the band search's majority compare `>` written `<` | logic_bench (bench logic) | `signoff sim ... logic` on a patched copy of commit b2e3efd: 29 failures (0 without) |
| flow_derate_left_out | the derate commands of scripts/kniq_ctrl.sdc commented out | flow_derate (bench flow) | `signoff sim ... flow` on a patched copy of commit 8bbdd3f: derate_pct 0, the other flow rows met (setup_slack_slow_ns 0.02632, hold_slack_fast_ns 0.03114); without the patch derate_pct 5 (section "The logic's layout") |

On the random-jitter design (patched copies of commit 87b99a0, scratch runs): lcap_short_length,
`signoff sim ... model --corner tt_0.70V_25C`: C at the 4 GHz lock 23.0 fF, bw_4ghz_mhz 221.6 and
bw_2ghz_mhz 191.3 (caught); vbp_filter_to_vss, djit at tt: 9.04 ps (caught; the run named in the
table, on fc829be); bandsearch_compare_inverted, `signoff sim ... logic`: 32 failures (caught).
With the pump-current table fixed (a patched copy of commit ee84a30, scratch run):
bandsearch_compare_inverted, `signoff sim ... logic`: 32 failures of 103 checks (caught; 0 of 181
without the patch).

## What is not met or not run

`signoff/pending` lists every row of the specification not yet met and every part not yet built,
with its reason; CI prints it. Figures of the CI run are from the clean-clone run of commit 6d1f302
(README, section "Results"). From the runs on this page:

- Quadrature error after trim: bench quad (section "Benches quad and duty on the per-phase trim",
  run F) gave 9.47 ps at tt over seeds 1 to 7: six seeds within 1.07 ps on every spacing, seed 1's
  search ended at its first point; seed 8's line did not reach its lock in band 2. Its 20 seeds were
  not run at any corner (a seed some 12 to 20 core-minutes; not in CI: signoff/pending, quad-ci). The pair-mode
  design's figure (out of the IP since commit 362a710): 14.96 ps at tt over 16 of 20 fixed seeds
  on kniq_qdet (commit 0e74438), pre-trim 16.24 ps. The per-phase trim's budget (section "Trim error budget": detector mismatch runs of 7 / 5 /
  3 seeds at tt / ss / ff, tt's on the slice with its phase-load dummies; the quantisation from the
  model) gives spacings 0 to 2 at most 2.12 / 2.16 / 1.75 ps and, with three spacing loops, the
  fourth 1.90 / 3.25 / 2.21 ps against 2 ps; with the fourth spacing loop (commit 5ffb9e4) the
  fourth is 1.55 / 1.66 / 1.31 ps by the budget's rule (a calculation, not a trimmed run).
- Duty after trim (bench duty, in CI at every corner): the CI run's figures are in the README's
  results table; before it, the scratch runs met 49 to 51 % at ss and missed at ff at 40 and 60 %
  input, where the duty DAC's top codes step some 2.3 ps a code. Its budget: the worst phase 2.93 /
  3.26 / 2.07 ps of high time at tt / ss / ff against 2.5 ps.
- No logic drives the per-phase trim's codes yet: kniq_trim (the RTL of its algorithm, commit
  5ffb9e4) is not instanced in kniq_ctrl, bench loop holds the codes at their middles, and the
  logic's plant still models the earlier pair-mode DACs and detector. kniq_trim alone through the
  stock OpenROAD flow (scratch runs, the adder map left out of synthesis, where with it the flow's
  hold repair stopped on a tool error): routed, setup +230.5 / +808.7 ps and hold +71.2 / +30.8 ps
  at the slow / fast corner, 2.0 ns.
- Cold start with the per-phase trim (a calculation from scripts/trim_time.py --corners and the
  pre-trim sequence's 218 cycles, not a run of kniq_ctrl's mirror): the median plant of bench
  act's measured shift DAC tables 2.2 to 2.3 us at 2 GHz, the slowest 3.1 / 3.4 / 3.7 us at tt / ss
  / ff against 3 us (section "Per-phase trim: the algorithm").
- Start-up at 40 to 60 % input: the band search aims at half a period whatever the duty (both
  PFDs' EARLY); bench logic's 24 cold starts at 40, 45, 55 and 60 % at 2 and 4 GHz end done in 12
  cases and in cal_fail in 12 (listed misses: the logic's plant still has the earlier duty DACs;
  the per-phase trim's kniq_ddac covers 4 GHz at 40 and 60 % and 2 GHz at 40 % only just, not 2 GHz
  at 60 %).
- The shift DAC (kniq_sdac, commit ebbb4e3): one-code steps within a factor of 2.42 / 302 / 3.53 at
  tt / ss / ff, against the factor of 2 aimed at; every code not measured (22 sampled codes).
  TrimPP on those tables leaves 0 to 11 of 200 model plants neither settled nor saturated (listed
  misses).
- Model agreement in CI: 26.0 / 13.7 / 32.2 % at tt / ss / ff against 20 %, the miss in the first
  cycles after the step; with the line's measured flight share (commit fcb305e) bench loop gave
  9.34 / 6.45 / 4.06 % (single-corner runs, not CI).
- Static phase error: -1.87 / +0.28 / -2.11 ps at tt / ss / ff in CI, under 1 ps at ss only, and
  the spacings at the loop's own lock 0.97 / 0.06 / 1.02 ps against the 0.5 ps aimed at.
- The loop's start from VMID is 20 ps or more at ff only (-17.6 / -4.9 / -21.7 ps).
- Random jitter: an estimate (bench model); bench noise (the design aid) and the phase-noise plot
  were not re-run on the present cells.
- Doubled wire loads: recorded for the earlier design only (`docs/wire2x.md`).
- The logic's OpenROAD flow: every flow row met in CI; the flow's `make lvs` fails as installed
  and is left out, its `make drc` was not run.
- CI takes 62 minutes on 8 cores, against the specification's aim of 30 and the 60 asked of
  this build.
