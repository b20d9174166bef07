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

### Correction: duty DACs, quadrature DAC, and the trim benches

The correction has two kinds of actuator on each buffer input bi0, bi90, bi180, bi270 (nodes that
only their buffer sees, behind the line's tap stages):

- kniq_dac, the duty DAC, one a phase: 6-bit sign-magnitude {S, D4..D0}; S = 1 sources into bi
  (rising edge earlier, falling edge later: the high time grows), S = 0 sinks. The logic drives
  each pair antisymmetrically (dac_a = +d_a, dac_c = -d_a; dac_b = +d_b, dac_d = -d_b).
- kniq_qdac, the quadrature DAC, one a buffer input, one code q {Q_S, Q_D4..Q_D0} for all four:
  it sources into bi only while that buffer's output is still low, so only the rising edge
  moves (earlier); Q_S = 1 acts on pair B (PH90, PH270: centre earlier against pair A), Q_S = 0 on
  pair A. With the duty loops re-trimming the high time, a phase shifts as a whole by half its
  rising edge's move. Why it exists: the duty DAC moves a phase's two edges by nearly opposite
  amounts and cannot move the pair centres that the detector's quadrature modes measure (design
  note "Quadrature: the duty DAC cannot trim the quadrature error").

Edge moves on the tap structure (bench quad, tt_0.70V_25C, seed 1 with mismatch, band 3 at
0.26 V, transistors; a first look, not a corner table): duty codes +8 on all four DACs moved the
rising edges by -7.2 to -9.5 ps and the falling edges by +2.2 to +3.3 ps; -8 by +4.3 to +7.9 and
-6.3 to -7.5 ps: about 0.66 ps of high time change a code per edge, twice the move on the old cell
taps, and not symmetric (sourcing moves the rising edge about three times as far as the falling
one). q = +16 moved PH90's and PH270's rising edges by -16.1 and -11.2 ps with their falling edges
within 0.4 ps; q = -16 moved PH0's and PH180's by -16.1 and -17.8 ps (first cut with 2, 4, 8, 16,
34 fins; halved since to 1, 2, 4, 8, 17 fins, not yet re-measured).

The DAC bench is now a command bench, benches/dac.py (the 833 lines of deck control code of
benches/dac.sp are retired): the four duty DACs and the quadrature DAC on the analog top less its
reference loop at the corner's 4 GHz both-edge lock, through codes +-1, +-15, +-16, +-31 in one
transient, and the duty DAC's DC current over all 63 codes under mismatch (3 fixed seeds).
Run at tt only so far (`tclsh scripts/deck.tcl dac tt_0.70V_25C`, transistors, band 3 at
0.330 V, 403 s of CPU; with the first cut of kniq_qdac on the same nodes); ss and ff not run:

| Duty DAC on bi* (tt_0.70V_25C) | Figure |
|---|---|
| move at +31 / -31, smallest of the four phases | +11.77 / -12.62 ps (decision 2 asks +-18 ps at the weakest corner: short) |
| step at zero (largest / smallest of the four) | 0.51 / 0.35 ps |
| MSB carry (-15 to -16 and +15 to +16), worst of the four | the move still rises (+0.16 ps); the rising edge alone steps back 0.28 ps, the falling edge 0.99 ps |
| DC current over the 63 codes with mismatch (3 seeds) | not monotonic at any seed: worst step 11.7 LSB against the mean LSB (seed 2), 4.9 and 1.3 LSB at seeds 1 and 3; the steps back sit at the bit-3 and bit-4 carries |

The quadrature DAC's first cut (its enable a switch on the shared bus) moved PH0's and PH180's
rising edges by -16.9 and -16.3 ps at q = -31 and PH90's and PH270's by -14.9 and -13.7 ps at
+31, falling edges within 1.1 ps, but at code 0 it left pair A loaded by the bus and pair B not:
the pair centres jumped 1.7 ps from q = -1 to +1. It now enables at its bit switches (cell
header). That version (benches/dac.py again, tt, 591 s of CPU, same lock point): q = +31 moves
PH90's and PH270's rising edges by -14.5 and -13.4 ps (falling edges within 1.1 ps) and pair B's
centre by -6.87 ps against pair A; q = -31 moves PH0's and PH180's rising edges by -14.7 and
-14.0 ps, pair B's centre by +7.37 ps: 0.23 ps of centre a code, +-7 ps of range; at +-1 the
centre reads +0.29 / -0.01 ps, no longer a jump at zero. Duty DAC in the same run: +11.82 /
-12.75 ps at +-31, step 0.35 to 0.51 ps, falling edge back 1.02 ps at the MSB carry.
The code-0 reference of these moves is the transient's first segment; the shifts of phases that a
code does not drive (up to about 1 ps, for example PH270's rising edge at q = +-1) show how far
the line still drifts after it, so figures at +-1 code are uncertain by that much.

The figures of the DAC on the old cell taps (benches/dac.sp, on T2P, before the tap stages) for
reference: step at zero 0.326 / 0.519 / 0.300 ps, move at +31 / -31 +7.98 / -9.48,
+11.60 / -13.07 and +7.62 / -9.33 ps at tt / ss / ff; the falling edge stepped back by
0.55 / 0.74 / 0.34 ps at the MSB carry (-15 to -16).

Benches quad and duty (benches/quad.py, benches/duty.py, procedure in benches/trimbench.py):
VCTRL held at the both-edge lock (mean of the rising and falling delays T0P -> T4P = T/2 within
0.5 ps, found by a staircase of VCTRL and interpolation); the reference loop's blocks left out of
their copy of the analog top; the detector's and comparator's trip points measured on their own
(the detector on replayed phases, two points a mode, its settled output estimated from its
integrating nodes; the comparator on a slow ramp through copies of the detector's output filter),
with the same mismatch draws as the seed's other decks; the logic's integrators (kniq.logic.Integ,
the mirror of rtl/kniq_integ.sv) run on decisions from the measured edge moves against those trip
points until settled; the phases then measured on transistors at both ends of the final dither.

Bench duty, first run (`tclsh scripts/deck.tcl duty tt_0.70V_25C`, what `make sim BENCH=duty` calls,
on the benches and cells of commit d47d5ec (later commits changed comments and documents only); transistors, no mismatch, band 3; 3472 s of CPU, 33 min wall with
two ngspice at once). Duties of PH0 / PH90 / PH180 / PH270 in %, at the end of the dither farther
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

Two seeds give no 3-sigma figure worth the name (the bench printed qerr_trim_ps = 22.2 and
qerr_pretrim_ps = 25.7 from them); what they show: after trim the spacing errors stay at 3 to
6 ps, the duties at 44 to 49 % (the common duty of each pair is not trimmed), seed 2's
quadrature search did not settle (a loop at its limit), and seed 1's SEL 2 and SEL 3 trip points
lie on the same side of zero (-0.5 and -0.8 ps). The lock voltage moved from 0.274 to 0.318 V and
the band from 3 to 4 between the two seeds.

### Closed loop (kniq_ana; bench loop)

Run: the CI run of commit 3b4f0d9, transistors; see the README's table. At tt the whole IP draws
0.396 mW at 4 GHz with 8 fF on each phase. With every wire load doubled, see `docs/wire2x.md`.

## Logic (kniq_ctrl; rtl/)

`kniq_ctrl` runs on CKL (the input divided by 8: 250 to 500 MHz). Reset `rst_ni` asserts
asynchronously and is released synchronously to CKL. Ports:

| Port | Dir | Width | What |
|---|---|---|---|
| clk_i | in | 1 | CKL |
| rst_ni | in | 1 | reset, active low |
| early_i | in | 1 | EARLY from the PFD (1: FB before REF, the line too fast); two flip-flops resynchronise it |
| det_i | in | 1 | DET from the comparator (clocked by CKL) |
| band_o | out | 4 | band code B[3:0] |
| icp_o | out | 4 | pump current code ICP[3:0] |
| preset_o | out | 1 | PRESET (VCTRL to VMID, PFDs cleared) |
| en_o | out | 1 | EN (bias on) |
| sel_o | out | 2 | detector select SEL[1:0] |
| dac_a_o .. dac_d_o | out | 6 each | DAC codes {S, D4..D0} of PH0, PH90, PH180, PH270 |
| dac_q_o | out | 6 | quadrature DAC code {S, D4..D0} (pair B's centre against pair A's; S = 1 earlier) |
| lock_o, lol_o, cal_fail_o, done_o | out | 1 each | lock; loss of lock (sticky); failed calibration (codes parked); calibration done |
| reg_addr_i, reg_wdata_i, reg_we_i, reg_rdata_o | in, in, in, out | 5, 8, 1, 8 | register port (below) |

Every constant (waits, windows, steps, dead bands, lock counts, the register map, the pump table's
reset values) is in `rtl/kniq_pkg.sv`; `model/kniq/rtlparams.py` reads it for the Python mirror of
the logic (`model/kniq/logic.py`) and the model's cold start.

Sequence (kniq_seq): reset, then EN and PRESET high for 8 cycles (bias wait; VCTRL to VMID), band
search with PRESET held (kniq_bandsearch: trials at bands 1, 3, 7, 15 bracket the crossing from
the fast end, a binary search inside the bracket finds the largest band still early at VMID, one
trial confirms; 3 + 8 cycles a trial, at most 8 trials), PRESET released, lock after the first
window and 3 quiet windows of 8 cycles (kniq_lockdet), then the corrections (kniq_integ: four slots
of 4 + 8 cycles a round, SEL 0, 1, 2, 3; successive approximation from a step of 16 codes, then
one-LSB bang-bang; settled after 2 calm decisions of every loop), done. The cold-start budget is in
kniq_seq's header: 467 cycles, 1.87 us at 2 GHz, against the specification's 3 us.

Corrections: the duty of pair A (PH0/PH180) and of pair B (PH90/PH270), each an antisymmetric code
(dac_c = -dac_a, dac_d = -dac_b): a phase DAC widens its phase about its centre. The quadrature
detector (SEL 2/3) measures the pair centres, which only the quadrature DAC (dac_q) moves. Its own
offset keeps its sign in SEL 2 and SEL 3 (trip points about +4.1 and -3.8 ps of centre spacing at
tt), and a one-bit comparator says nothing between the two, so the quadrature integrator is a
two-point search: one code where SEL 2 trips, one where SEL 3 trips (each applied in its own slot
while searching), and their mean applied after, frozen once settled. SEL 2 and SEL 3 then go on as a
check: they read alike inside the offset window; differing twice in a row is a line no longer at
half a period (a lost lock) or a drift, and the logic recalibrates.

Failed calibration (cal_fail_o, STATUS.cal_fail): a correction cut short by the code range twice in
a row, again after one more search (a false lock, a line not at half a period, runs the quadrature
search to the end of its range), or no lock within 32 windows. The codes are then parked: band 8,
ICP 0, every DAC code 0, SEL 0, PRESET high, EN high, until CLEAR's restart bit, RUN low or a reset. A search that ends at band 15 still early or band 0 still late sets
STATUS.edge and is tried all the same (the model's fast-corner parameters put 2 GHz early at VMID in
band 15, which locks there at 0.28 V); a rate that no band can reach then fails through the
corrections.

### Register map

Writes take effect at the CKL edge while reg_we_i is high; reads are combinational
(reg_rdata_o is the register at reg_addr_i). A write is **refused** when its address is read-only
or unmapped, or when its value does not fit the field (any bit set above the field, or MODE = 3):
no register changes, nothing is clipped, and STATUS.err is set (sticky, cleared by CLEAR bit 0).

| Addr | Name | Access | Bits | Reset | Field | A refused write |
|---|---|---|---|---|---|---|
| 0 | CTRL | rw | [1:0] | 0 | MODE: 0 normal, 1 hold (every code and the sequence frozen), 2 bypass (codes from BYP_*), 3 refused | MODE 3 or any of [7:3] set |
| | | | [2] | 1 | RUN: 1 runs the sequence from reset, 0 stops it (EN low) | |
| 1 | RATE | rw | [1:0] | 3 | rate field of the pump table: 0 = 2.0-2.5, 1 = 2.5-3.0, 2 = 3.0-3.5, 3 = 3.5-4.0 GHz | a value above 3 |
| 2 | STATUS | ro | [0] lock, [1] lol (sticky), [2] done, [3] cal_fail, [4] err (sticky), [5] edge | 0 | | every write |
| 3 | CLEAR | wo (reads 0) | [0] clear err, [1] clear lol, [2] restart the calibration | 0 | | any of [7:3] set |
| 4 | BYP_BAND | rw | [3:0] | 8 | band code in bypass | a value above 15 |
| 5 | BYP_ICP | rw | [3:0] | 0 | pump code in bypass | a value above 15 |
| 6-9 | BYP_DAC_A..D | rw | [5:0] | 0 | DAC codes {S, D4..D0} in bypass | a value above 63 |
| 10 | BYP_SEL | rw | [1:0] | 0 | SEL in bypass | a value above 3 |
| 11 | BAND | ro | [3:0] | 8 | band code at the outputs | every write |
| 12 | ICP | ro | [3:0] | 0 | pump code at the outputs | every write |
| 13-16 | DAC_A..D | ro | [5:0] | 0 | DAC codes at the outputs | every write |
| 17 | TBL_IDX | rw | [5:0] | 0 | pump-table index {rate[1:0], band[3:0]} | a value above 63 |
| 18 | TBL_DATA | rw | [3:0] | table | the pump-table entry at TBL_IDX; the table's reset values are `rtl/kniq_icp_table.svh` (now ICP 6 everywhere, a first cut) | a value above 15 |
| 19 | STATE | ro | [2:0] | 0 | sequencer state: 0 idle, 1 bias, 2 search, 3 lock, 4 corr, 5 done, 6 park | every write |
| 20 | DAC_Q | ro | [5:0] | 0 | quadrature DAC code at the outputs | every write |
| 21 | BYP_DAC_Q | rw | [5:0] | 0 | quadrature DAC code in bypass | a value above 63 |
| 22-31 | | | | | reads 0 | every write |

In normal mode icp_o is the table entry {RATE, band in use}. In bypass, PRESET is low and EN high,
the sequencer stops (idle) and starts again from the bias wait when bypass is left.

### Figures of the logic bench (bench logic; model plant, not transistors)

Bench `logic` (`python3 benches/logic.py`, cocotb 2.1 on Icarus Verilog 13) closes kniq_ctrl's RTL
around the model's plant (`model/kniq/plant.py`, block parameters `tests/cases/params_<corner>.json`)
and runs the Python mirror beside it every cycle. The plant has no quadrature DAC yet: the bench
models it by a stand-in (tests/logic/standins.py: a q code moves pair B's centre by the phase DAC's
edge move per code). Run of this section (commit after "Bench and tests with the quadrature DAC"):
167 checks, 0 failures, reset_unknown_outputs 0; the RTL and the mirror agreed on every output every
cycle. Cold start, model time from reset release to done (RATE set at the first cycle):

| | 2 GHz | 3 GHz | 4 GHz |
|---|---|---|---|
| tt_0.70V_25C | 2.072 us | 1.323 us | 0.828 us |
| ss_0.665V_100C | 1.984 us | 1.264 us | 0.948 us |
| ff_0.735V_0C | 1.896 us | 1.381 us | 0.992 us |

After trim (same run, model): duty errors within one LSB of the detector's trip point, the
quadrature code within 0.17 ps of the mean of the two trip points.
