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
