# KNIQ datasheet

KNIQ is a 2 to 4 GHz quadrature clock generator for the quarter-rate transmitter of a 16 Gb/s serial
link, on ASAP7 0.7 V FinFETs (predictive models, pre-layout). This page gives the blocks, their ports
and the electrical contract between them. Figures name the run that made them and say whether they
come from transistors (ngspice, schematic with estimated wire loads) or the model.

## Blocks and ports

One leaf block a file, `cells/NAME.sp`, one `.subckt NAME` with these ports in this order. Parents
(`kniq_line`, `kniq_ana`) are files of their own that benches `.include`.

| Block | Ports, in order | What it is |
|---|---|---|
| kniq_rx | INP INN OUTP OUTN VDD VSS | Input receiver: the differential link clock, through its source impedance, to the line's full-swing complementary input T0. OUTP is also REF. |
| kniq_dcell | INP INN OUTP OUTN VBN VBP VDD VSS | Differential current-starved delay cell, cross-coupled inverter latch between OUTP and OUTN; OUTP follows INP (non-inverting). 31 to 63 ps a cell in lock (45 degrees). |
| kniq_bandcap | OUTP OUTN B0 B1 B2 B3 VDD VSS | 4-bit capacitor-load band switch on one cell's outputs; B3 is the MSB; a larger code is slower. |
| kniq_pfd | REF FB UP UPB DN DNB EARLY VDD VSS | Tri-state PFD with a reset delay, complementary outputs for the pump's switches; EARLY is a sampled bang-bang decision (FB before REF). |
| kniq_cp | UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 PRESET VCTRL VMID VBNCP VBPCP VDD VSS | Current-steering charge pump, current set by ICP[3:0]; PRESET ties VCTRL to VMID. |
| kniq_lcap | VCTRL VDD VSS | MOS loop capacitor. |
| kniq_bias | VCTRL EN VBN VBP VBNCP VBPCP VMID VDD VSS | Current-mirror bias from a resistor reference: the cells' starving biases from VCTRL, fixed mirrors for pump, DACs and detector, and VMID. EN low powers it down. |
| kniq_div8 | CK CKO VDD VSS | TSPC divide-by-8 of REF; CKO is the logic clock CKL. |
| kniq_buf | IN OUT VDD VSS | CMOS inverter buffer, non-inverting, one a phase, driving 8 fF. |
| kniq_dac | S D0 D1 D2 D3 D4 OUT VBNCP VBPCP VDD VSS | Current-steering DAC at a buffer input: sign S, magnitude D4..D0; sources (S=1) or sinks (S=0) into OUT. |
| kniq_qdet | P0 P90 P180 P270 SEL0 SEL1 OUTP OUTN VBNCP VDD VSS | The shared detector: stacked source-coupled pairs with a self-biased common mode, after a select that feeds it one phase pair (duty) or two quadrature pairs (quadrature). |
| kniq_cmp | INP INN CK Q VDD VSS | Clocked comparator: one bit a logic cycle from the detector's output. |
| kniq_line (parent) | INP INN T0P T0N T2P T2N T4P T4N B0 B1 B2 B3 VBN VBP VDD VSS | Receiver output T0 through four cells, each loaded by its band switch; a dummy load on T4 equal to what T2 sees. |
| kniq_ana (parent) | CKP CKN PH0 PH90 PH180 PH270 CKL EARLY DET B0 B1 B2 B3 ICP0 ICP1 ICP2 ICP3 PRESET EN SEL0 SEL1 A_S A_D0..A_D4 B_S B_D0..B_D4 C_S C_D0..C_D4 D_S D_D0..D_D4 VDD VSS | The whole analog IP. |

Phases: PH0 from T0P, PH90 from T2P, PH180 from T0N, PH270 from T2N.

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
- Lock point: FB = T4N. With the line delay T0 to T4 at half a period, T4N rises with the next REF
  rising edge.
- Bias (kniq_bias), fixed mirrors from the resistor reference:
  - VBNCP: the gate of NMOS current sinks. A unit sink, `nmos_lvt l=40n nfin=2` with its gate at VBNCP,
    its source at VSS and its drain at 0.1 V or more, sinks I_U = 4 uA at tt.
  - VBPCP: the gate of PMOS current sources. A unit source, `pmos_lvt l=40n nfin=2` with its gate at
    VBPCP, its source at VDD and its drain at VDD - 0.1 V or less, sources I_U = 4 uA at tt.
  - VMID: the preset level of VCTRL, near the middle of the pump's control-voltage window, from a
    high-impedance divider; only the pump's preset switch loads it.
  - VBN and VBP: the cells' starving biases, derived from VCTRL (the line's design).
  - EN low: every bias current off, VBN and VBNCP at VSS, VBP and VBPCP at VDD.
- Control-voltage window: the pump's up and down currents match within 10 % over it; the target is
  at least 0.20 to 0.45 V at every corner. The line's bands must cover 2 to 4 GHz inside it.
- DAC codes: 6 bits, sign-magnitude, `{S, D4..D0}`; S = 1 sources into OUT, S = 0 sinks; code 0
  (either sign) gives no current.
- Detector select SEL[1:0]: 0 = duty of the pair PH0/PH180, 1 = duty of the pair PH90/PH270,
  2 = quadrature (PH0/PH180 against PH90/PH270), 3 = quadrature with the inputs swapped, so that the
  logic can cancel the detector's own offset. DET = 1 means OUTP > OUTN when CKL rose.

## Figures by block

Every figure below comes from transistors (ngspice, ASAP7 BSIM-CMG models, schematics with
estimated wire loads), from the named bench at the named corner, run with `signoff sim
signoff/kniq.toml BENCH --corner CORNER` or `make sim BENCH=... CORNER=...`. `signoff run` runs only the benches that
a row of the specification uses (line and loop); the block benches (pfd, pump, div, buf, dac, det,
cosim_integ) run with `make benches`, every bench at every corner.

### Line (kniq_line: receiver, five delay cells, band switches; bench line)

Run: the CI run (`signoff run`) of commit 3b4f0d9, transistors.

The bench finds the pump's control-voltage window in its own deck (up and down currents within
10 %, the narrowest over ICP codes 0, 8 and 15), then measures the delay T0 to T4 of every band at
both ends of it. f = 1 / (2 x delay).

| Corner | Temp | Window | Range | Least overlap of adjacent bands |
|---|---|---|---|---|
| tt_0.70V_25C | 0 C | 0.115 to 0.522 V | 0.94 to 7.67 GHz | 64.5 % |
| tt_0.70V_25C | 100 C | 0.148 to 0.503 V | 1.06 to 7.08 GHz | 55.6 % |
| ss_0.665V_100C | 0 C | 0.111 to 0.489 V | 0.61 to 5.95 GHz | 49.7 % |
| ss_0.665V_100C | 100 C | 0.144 to 0.469 V | 0.69 to 5.55 GHz | 38.0 % |
| ff_0.735V_0C | 0 C | 0.121 to 0.553 V | 1.49 to 9.80 GHz | 75.8 % |
| ff_0.735V_0C | 100 C | 0.154 to 0.535 V | 1.68 to 9.03 GHz | 68.8 % |

At tt, 25 C, band 3 gives 125 ps (4 GHz) near VCTRL = 0.357 V, with a line gain of -200 ps/V.
The tuning curves of every band at tt, 25 C are in `docs/plots/tuning_curves_tt.png`.

### PFD (kniq_pfd; bench pfd, 4 GHz, with the pump as its load)

Runs: `signoff sim signoff/kniq.toml pfd --corner ...` at each corner on the committed PFD and
pump, transistors.

| Corner | Gain near zero | Offset (UP wider) | Reset pulse | Dead zone | EARLY |
|---|---|---|---|---|---|
| tt_0.70V_25C | 1.036 | 0.90 ps | 40.0 ps | none down to 0.5 ps | correct |
| ss_0.665V_100C | 1.037 | 1.36 ps | 54.5 ps | none down to 0.5 ps | correct |
| ff_0.735V_0C | 1.044 | 0.60 ps | 31.4 ps | none down to 0.5 ps | correct |

REF and FB should both be low at power-up; EARLY is FB sampled on REF's rising edge.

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

### Loop design (4 GHz, band 3, tt_0.70V_25C)

A calculation (in kniq_cp's header) from the transistor figures above: line gain -200 ps/V at
0.357 V, C = 179 fF there, PFD gain 1.036. ICP code 6 (56.5 uA), which the loop uses: loop gain
a = 0.065 per input cycle, bandwidth a x f / (2 pi) = 42 MHz, time constant 3.8 ns. Code 8
(72.6 uA, a = 0.084, 53 MHz) was tried first and rang in the closed loop through a second pole of
the pump, since removed (design note "Closed loop: a second pole makes the lock ring"). The
specification's bandwidth rows are the model's, which is not built yet: no bandwidth here is a
measured one.

### Detector and comparator (kniq_qdet, kniq_cmp; bench det)

Runs: `signoff sim signoff/kniq.toml det --corner ...` at each corner on the committed blocks,
transistors.

| Corner | Quadrature gain | Quadrature offset SEL=2 / SEL=3 / mean | Duty gain | Duty offset | Settle | Detector current |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 7.89 mV/ps | +4.12 / -3.78 / 0.17 ps | 4.42 mV/ps | 0.70 ps | 7.9 ns | 15.1 uA |
| ss_0.665V_100C | 6.61 mV/ps | +4.60 / -3.98 / 0.31 ps | 3.53 mV/ps | 1.22 ps | 9.2 ns | 11.5 uA |
| ff_0.735V_0C | 8.84 mV/ps | +3.53 / -3.42 / 0.05 ps | 5.04 mV/ps | 0.47 ps | 6.1 ns | 20.5 uA |

DET followed the sign of OUTP - OUTN at -3 and +3 ps at every corner (the comparator draws 2.0,
1.8 and 2.3 uA at 500 MHz at tt, ss and ff).

### Output buffer (kniq_buf; bench buf, 4 GHz, 8 fF plus 1 fF for the detector)

Runs: `signoff sim signoff/kniq.toml buf --corner ...` at each corner on the committed circuit, transistors.

Two CMOS inverters (slvt, 2/2 then 10 N / 12 P fins), non-inverting. With a kit-inverter input
edge (first row of each corner) and with an edge of about 41 ps (20 to 80 %, `_slow`, near a
delay cell's):

| Corner | Rise / fall | Delay | Duty in to out | Input load | Power | Delay, slow edge |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 11.87 / 11.85 ps | 21.88 ps | 49.07 to 49.75 % | 0.247 fF | 23.2 uW | 25.19 ps |
| ss_0.665V_100C | 17.07 / 16.14 ps | 29.41 ps | 48.33 to 49.03 % | 0.212 fF | 20.9 uW | 34.10 ps |
| ff_0.735V_0C | 9.01 / 9.30 ps | 17.33 ps | 49.44 to 50.05 % | 0.292 fF | 26.4 uW | 19.74 ps |

The buffer adds +0.6 to +1.1 % to the input duty (its rising path is faster); the duty correction
trims it.

### Divider (kniq_div8; bench div, CKO loaded by a kit INVx2 and a kniq_cmp)

Runs: `signoff sim signoff/kniq.toml div --corner ...` at each corner on the committed circuit, transistors.

Three TSPC toggle stages (lvt, 2 fins) and a kit BUFx2 on CKO; CKO rises on every eighth rising
edge of CK (T0P).

| Corner | Ratio at 1.5 / 2 / 4 / 5 GHz | Duty at 4 GHz | Current at 2 / 4 GHz | CKO rise / fall | Starts from all 8 states |
|---|---|---|---|---|---|
| tt_0.70V_25C | 8 / 8 / 8 / 8 | 49.83 % | 3.85 / 7.68 uA | 12.0 / 9.9 ps | yes |
| ss_0.665V_100C | 8 / 8 / 8 / 8 | 49.76 % | 3.52 / 6.96 uA | 17.4 / 14.1 ps | yes |
| ff_0.735V_0C | 8 / 8 / 8 / 8 | 49.87 % | 4.41 / 8.78 uA | 9.2 / 7.9 ps | yes |

### Correction DAC (kniq_dac; bench dac, on T2P of the transistor line at its 4 GHz lock point)

Runs: `signoff sim signoff/kniq.toml dac --corner ...` at each corner on the committed DAC, transistors.

Sign-magnitude code {S, D4..D0}: S = 1 sources into OUT (rising edges earlier, falling edges
later, high time grows), S = 0 sinks; a zero magnitude joins no current device, whatever S.
44 transistors: one current device a bit (nmos_rvt l=66n / pmos_sram l=42n, 1, 2, 4, 8, 17 fins)
behind an nmos bit switch, a shared nmos sign switch a side, a dummy switch a bit that keeps the
nets joined to OUT the same for every code, and a 100 kohm / 10 fF filter on each bias input.
"Move" is half the change of the phase's high time, positive for S = 1.

| | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| lock point used | band 3, 0.325 V | band 1, 0.261 V | band 5, 0.297 V |
| step at zero (edge time) | 0.326 ps | 0.519 ps | 0.300 ps |
| duty change a code | 0.26 % | 0.42 % | 0.24 % |
| move at +31 / -31 | +7.98 / -9.48 ps | +11.60 / -13.07 ps | +7.62 / -9.33 ps |
| monotonic: current and move / rising edge / falling edge | yes / no / no | yes / yes / no | yes / yes / no |
| DNL, current / move | 0.94 / 0.32 LSB | 0.96 / 1.07 LSB | 0.93 / 0.18 LSB |
| LSB current; full scale source / sink | 0.277 uA; 9.45 / 7.72 uA | 0.298 uA; 10.66 / 7.84 uA | 0.339 uA; 11.24 / 9.79 uA |
| current at code 0 | 10.5 nA | 55 nA | 6.8 nA |
| power added at +-31 | 3.6 uW | 3.1 uW | 5.0 uW |
| shared bias: shift / ripple at full code | 0.59 / 2.65 mV | 0.53 / 2.43 mV | 0.63 / 3.05 mV |

A single edge is not monotonic at the MSB carry: the falling edge steps back 0.55 / 0.74 /
0.34 ps from -15 to -16 (tt / ss / ff). The sourcing side is weaker on the falling edge (its nmos
switches stop near 0.55 V on OUT). Mismatch was not simulated: with one fin an LSB, the DAC is
likely not monotonic under mismatch.

### Closed loop (kniq_ana; bench loop)

Run: the CI run of commit 3b4f0d9, transistors; see the README's table. At tt the whole IP draws
0.396 mW at 4 GHz with 8 fF on each phase. With every wire load doubled, see `docs/wire2x.md`.

### Deterministic jitter (bench djit, transistors)

Bench djit (benches/djit.py with benches/djit.sp; measurement in model/kniq/tie.py): the analog IP
as transistors less the PFDs, dividers, detector and comparator (the phases do not pass through
them), the pumps idle (UP and DN low from kit inverters) and VCTRL held by the loop capacitor
after PRESET preset it; DACs at code 0 on the buffer inputs, 8 fF on each phase, a clean 4 GHz
input. VDD of the IP carries 10 mV pp at 200 MHz. The script first finds, with a clean supply,
the preset level at which the line's delay t0p to t4p is half a period (within 1 ps) in the band
the band search would pick (the largest band early at VMID), then runs the ripple: PRESET falls at
0.3 ns, and from one ripple period later, over four ripple periods (80 rising edges a phase), the
peak-to-peak time-interval error of each phase against an ideal 4 GHz clock of least-squares phase.
Time step at most 1.25 ps, trap integration.

| corner | band | VCTRL at lock | PH0 | PH90 | PH180 | PH270 | dj_pp_ps | t0p | t4p | VCTRL pp | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | 2 | 0.252 V | 1.42 | 2.05 | 1.45 | 2.07 | **2.07** | 0.87 | 2.17 | 0.10 mV | 656 s |
| ss_0.665V_100C | 1 | 0.263 V | 1.96 | 2.70 | 2.01 | 2.78 | **2.78** | 1.01 | 2.54 | 0.13 mV | 589 s |
| ff_0.735V_0C | 5 | 0.304 V | 0.98 | 1.46 | 0.99 | 1.47 | **1.47** | 0.71 | 1.71 | 0.08 mV | 742 s |

Figures in ps pp; t0p and t4p are the line's cell outputs (inside kniq_line, before the tap
stages). Runs: `make sim BENCH=djit CORNER=...` on branch djit at the commit that added this
table (the taps' line and resized bias merged; one pump, the loop's second pump not yet merged).
The limit is 4 ps. Where it comes from: VCTRL moves by 0.1 mV pp, which at the line's gain (about
250 ps/V) is some 0.03 ps, so the coupling onto VCTRL does not count; the error is the line's own
supply sensitivity, growing along it (t0p to t4p), plus the tap stage and buffer of each phase
(PH0 against t0p). PH90 and PH270 come from the middle of the line and carry more than PH0 and
PH180. The ff run needed rshunt = 1e11 ohm for its operating point (design note "Bench djit: the
start of the run").

### Planted faults (tests/faults/, [[fault]] entries of signoff/kniq.toml)

Each is a patch that signoff applies to a copy of the project; none is part of the design.

| fault | slip | row it must fail | checked |
|---|---|---|---|
| lcap_short_length | kniq_lcap's device at l=20n in place of l=200n (capacitance 5 to 6 times smaller) | bandwidth_4ghz (bench model) | `signoff sim ... model` at tt on a patched copy of the model at 8e8254a: C at lock 23.5 fF, bw_4ghz_mhz 260.8 and bw_2ghz_mhz 221.1 (56.6 MHz at 4 GHz without, in that branch's datasheet) |
| vbp_filter_to_vss | a 4 pF filter capacitor on VBP returned to VSS | deterministic_jitter (bench djit) | `signoff sim ... djit` at tt on a patched copy: 9.63 ps (2.07 ps without) |
| bandsearch_compare_inverted | the band search's majority compare `>` written `<` | logic_bench (bench logic) | `signoff sim ... logic` on a patched copy of the logic at b2e3efd: 29 failures (0 without) |
