# Trim actuators: a duty DAC and a shift DAC a phase (characterised on their own, not in the IP)

**State.** Two cells under study, `cells/kniq_ddac.sp` (duty DAC, 8 bits, 18 transistors) and
`cells/kniq_sdac.sp` (shift DAC, 7 bits, 36 transistors), and their bench act (`benches/act.py`,
in benches/sweeps.toml: `tclsh scripts/deck.tcl act CORNER 1 --part nominal|mismatch|all`). No
parent uses them: kniq_ana, the buffers, the logic, the model and the trim benches are unchanged,
and the IP's DACs are still kniq_dac and kniq_qdac. The figures below are of the cells alone, on
one buffer input. They are what the per-phase detector (design note "Quadrature and duty: a
measure a phase") asks of its actuators: a duty code a phase, and a shift of both edges a phase.

## What was asked of them

- Duty DAC, one a phase: its range covers a 40 or 60 % input at the weakest corner with margin
  (25 ps of high time at 4 GHz, the chain's own duty, -4 % a phase at tt and -5.4 % at ss, and 3
  sigma of mismatch: about +45 ps and -25 ps of high time); an LSB of 0.5 ps of high time or less;
  monotonic under mismatch.
- Shift DAC, one a phase (three codes suffice, PH0 the reference): both edges alike, so that the
  high time stays; +-15 ps or more a phase at every corner; an LSB of 0.25 to 0.5 ps of edge.
- Few devices: the present four kniq_dac and four kniq_qdac are 340 of the 802 transistors of the
  deterministic-jitter deck.
- kniq_dac's rules: every switched net on the buffer input balanced, the shared bias lines
  VBNCP/VBPCP kept free of kicks.

## Why not weighted current legs

kniq_dac is one current device a bit. At an MSB carry the MSB's device replaces all the others:
with n fins a unit and a unit's relative current spread k (k is gm/I times 20 mV; about 0.2 to
0.5 for the short, low-overdrive devices that give sub-uA units), the step there has a sigma of
about k sqrt(2^N / n) LSB. For 3 sigma under one LSB at N = 7 or 8 bits, n runs to hundreds of
fins a unit, and their drains would sit on the buffer input. Segmenting the upper bits into unary
elements would need tens of elements, each with its switch, its dummy and its decoder input.

## The design

The code sets one voltage through an R-2R ladder (ideal resistors, local drivers), and single
transistors turn that voltage into current. A transistor's current is monotonic in its gate
voltage whatever its threshold, so threshold mismatch cannot make the transfer step back; what
has to match is the ladder (resistors, which the flow draws without mismatch, and the drivers'
on-resistance, which the series resistors take up and whose mismatch the runs include).

- kniq_ddac: ladder output v = VDD (255 - code) / 256; gate dividers put the nmos gate at about
  0.8 v and the pmos gate at about VDD - 0.8 (VDD - v); a degenerated pmos_sram source and
  nmos_sram sink, drains on the buffer input at every code (no switched net); a fixed 2.5 fF on
  the input.
- kniq_sdac: two ladders (va rising with the code, vc falling), each with the same dividers; a bus
  joined to the input by a pmos switch while the phase output G is high (bus_hi: net sink rising
  with the code, so the falling edge comes earlier) and a bus joined by an nmos switch while G is
  low (bus_lo: net source rising with the code, so the rising edge comes earlier); gb = not G
  from a local inverter gates both switches.
- Neither cell uses VBNCP or VBPCP: nothing reaches the shared bias lines.
- Devices: 18 and 36. Four duty DACs and four shift DACs (PH0's at a fixed code, for equal loads)
  would be 216 transistors, three shift DACs 180, against the present 340.

## Bench act

The chain (transistors, kit cells and devices only; a schematic with estimated wire loads): the
link clock (4 GHz, 50 %, 15 ps edges, 50 ohm) into kniq_rx, three kniq_dcell with their
kniq_bandcap (the middle cell's outputs carry the taps; the last is its load), kniq_bias with VCTRL
held at the corner's preset level (0.26 / 0.28 / 0.28 V, bands 3 / 1 / 5 at tt / ss / ff), a
kniq_tap on each output of the middle cell (a kit INVx1 on each loop-side output), each
phase-side output a buffer input with kniq_buf into 9 fF (8 fF and the detector's input), and on
each buffer input one kniq_ddac and one kniq_sdac, G on that buffer's output. The cells on one
input are under test; those on the other (the complement phase) stay at their middle codes. The
line is not locked: VCTRL is held, and the chain's one cell delay is not what the figures are
about. Part nominal: one transient a DAC through its codes in rising order, each code held for a
number of periods and measured over its last two (the other DAC at its middle code). Part mismatch:
a DC staircase through every code, the output held at vdd/2, the current averaged at the end of
each hold, delvtrand = agauss(0, 20 mV / sqrt(nfin)) on every transistor (391 device lines),
`.option seed=N` before the header's include, N = 1 to 5; the probe device's drawn offset is
printed a seed and must differ between seeds.

## Runs and figures

Runs of bench act (transistors, schematic with estimated wire loads, no mismatch in the
transient; each line's figures from the commands `tclsh scripts/deck.tcl act CORNER 1 --part all`):

- tt_0.70V_25C: commit 14dbb21 (16-period holds), 1933 s of CPU, two ngspice at once.
- ss_0.665V_100C: commit 0905a50 (the same cells; 10-period holds, see below), 1497 s of CPU.
- ff_0.735V_0C: commit 14dbb21 (16-period holds), 1607 s of CPU.

The cells of these runs: kniq_ddac with the gate dividers, pmos 6.5 kohm, nmos 16 kohm, Cbi 2.5 fF;
kniq_sdac with the gate dividers, four 2-fin devices of 8 kohm, switches gated by gb. Moves against
the middle code (128, 64); "high" is the change of the high time, "shift" the mean of the two
edges' moves, positive earlier; LSB = the move between the end codes over 255 (127) codes.

| Figure | tt_0.70V_25C | ss_0.665V_100C (10-period holds) | ff_0.735V_0C |
|---|---|---|---|
| Duty DAC: high time at 255 / 0 | +23.99 / -14.67 ps | +46.29 / -33.64 ps | +15.80 / -9.71 ps |
| Duty DAC: LSB (of high time) | 0.152 ps | 0.313 ps | 0.100 ps |
| Duty DAC: one-code steps, smallest to largest | 0.037 to 0.266 ps | -0.096 to 1.450 ps (settling) | 0.027 to 0.157 ps |
| Duty DAC: DNL | -0.76 to +0.75 | -1.31 to +3.63 (settling) | -0.73 to +0.57 |
| Duty DAC: monotonic over the sampled codes (high time; rising edge; falling edge) | yes; yes; yes | no; no; no (settling) | yes; yes; yes |
| Duty DAC: the chain's high time at code 128 | 124.40 ps | 118.58 ps | 126.67 ps |
| Shift DAC: shift at 127 / 0 | +10.26 / -8.13 ps | +10.78 / -10.42 ps | +7.77 / -5.76 ps |
| Shift DAC: rising edge at 127 / 0 (earlier positive) | +11.59 / -8.59 ps | +13.63 / -16.26 ps | +8.18 / -6.07 ps |
| Shift DAC: falling edge at 127 / 0 | +8.93 / -7.66 ps | +7.93 / -4.58 ps | +7.36 / -5.45 ps |
| Shift DAC: LSB | 0.145 ps | 0.167 ps | 0.107 ps |
| Shift DAC: one-code steps, smallest to largest | 0.045 to 0.289 ps | 0.050 to 0.910 ps (settling) | 0.028 to 0.157 ps |
| Shift DAC: DNL | -0.69 to +1.00 | -0.70 to +4.45 (settling) | -0.74 to +0.47 |
| Shift DAC: monotonic (shift; rising; falling) | yes; yes; yes | yes; yes; no (settling) | yes; yes; yes |
| Shift DAC: high time's span over the codes (at 0 / at 127) | 3.71 ps (-0.93 / +2.66) | 17.38 ps (-11.68 / +5.70) | 1.74 ps (-0.62 / +0.82) |
| Mismatch, DC: duty DAC monotonic seeds, worst step, largest DNL | 5 of 5, 0.141 LSB, 1.23 | 5 of 5, 0.328 LSB, 0.95 | 5 of 5, 0.129 LSB, 1.18 |
| Mismatch, DC: shift DAC bus_lo (G low) | 5 of 5, 0.172 LSB, 0.91 | 5 of 5, 0.372 LSB, 0.79 | 5 of 5, 0.160 LSB, 0.81 |
| Mismatch, DC: shift DAC bus_hi (G high) | 5 of 5, 0.135 LSB, 0.94 | 5 of 5, 0.326 LSB, 0.78 | 5 of 5, 0.122 LSB, 0.86 |
| Mismatch, DC: LSB of seed 1, duty / bus_lo / bus_hi | 0.052 / 0.116 / 0.107 uA | 0.039 / 0.085 / 0.079 uA | 0.077 / 0.174 / 0.161 uA |

The probe device's offset (xdd's Np) read +9.36, +15.22, +10.35, -1.97 and -12.84 mV over seeds 1
to 5 (the same at every corner: one draw sequence a seed).

What this says:
- Monotonic under mismatch: the DC current of both cells rose at every code at all 5 seeds at each
  of the three corners, the worst step 0.12 to 0.37 of the mean LSB. kniq_dac's fell back by up to
  11.7 LSB. At tt the transient's edges and high time rose at every sampled code too.
- Range: short. The weakest corner is ff: the duty DAC reaches +15.8 / -9.7 ps of high time there
  and +24.0 / -14.7 ps at tt, against about +45 / -25 ps asked, and the shift DAC +7.8 / -5.8 ps
  (ff) and +10.3 / -8.1 ps (tt) against +-15 ps. At ss (where a current moves the slower input
  further) the duty DAC reaches +46.3 / -33.6 ps, the shift DAC +-10.4 to 10.8 ps.
- LSB: within the aims wherever the range is (duty 0.15 ps of high time at tt, the largest step
  0.27 ps; shift 0.14 ps at tt), but about the middle codes the gate dividers leave both devices
  nearly off and the steps fall to 0.04 to 0.05 ps (DNL -0.75): a shallow region that a bang-bang
  loop crosses in more codes.
- Both edges alike: at ff the shift DAC's high time moves 1.7 ps over a shift of 13.5 ps, at tt
  3.7 ps over 18.4 ps; at ss
  17.4 ps over 21.2 ps, mostly the rising edge (the input at ss no longer settles within a half
  period, so the falling edge starts from a level that the rising edge's shift has changed).
- The trade found: the first cells of this study (a scratch state before commit 5923200: no gate
  dividers, Cbi 3.5 fF, duty pair 8 / 12 kohm; shift DAC switches gated by G) gave at tt +62.1 /
  -57.2 ps of high time with an LSB of 0.47 ps (steps 0.35 to 0.59 ps, monotonic over the sampled
  codes, both edges too) and a shift of +22.5 / -12.3 ps with an LSB of 0.27 ps; at ss their
  standing current stopped the phase at the ends of the codes. The dividers and the smaller Cbi
  that kept every phase alive at ss cost the range at tt. Not run: a divider nearer 1 (say 0.9)
  with stronger devices, a Cbi between 2.5 and 3.5 fF, a ninth duty bit if the LSB then grows.


## What failed on the way (each with its own note)

- The ladder's plain R and 2R lost 0.94 LSB at the MSB carry to the drivers' resistance (design
  note "Trim DACs: the R-2R ladder lost almost an LSB at its MSB carry to the drivers'
  resistance").
- An operating point a code stopped at wrong solutions, and trap made the holding sources'
  currents ring in the DC staircase (design note "Bench act: two ways a DC sweep of the ladder DACs
  read wrong").
- Without the present DACs' capacitance the buffer input's edges were 12 ps and a current moved
  them three times less than kniq_dac's (design note "Trim DACs: without the present DACs' load
  the buffer input's edges were four times faster").
- A duty DAC of gated keepers alone moved the high time +7.4 / -6.2 ps (design note "Trim DACs: a
  duty DAC of gated keepers alone is too weak").
- The shift DAC's first switches (gated by G) limited its "later" currents (design note "Shift DAC:
  switches gated by G passed the later currents only over part of the swing").
- At ss the pairs' standing current pulled the input's levels in and stopped the phase at the
  ends of the codes (design note "Trim DACs: a pair on one gate pulls the input's levels in at
  the slow corner").
- Bench act with 10-period holds (commit 0905a50): after a jump of 14 to 32 codes the next code read
  up to 1.5 ps behind at ss (shift code 95 after 80 to 94; duty code 191 after 160 to 188), so
  that run's one-code steps near those carries, its DNL and its monotonic flags of the transient
  are settling, not the cells; its ranges (the end codes, after jumps of 32 or less from 16 or 32
  codes) are short by at most about that. Later runs hold 16 periods.

## Not run

- The cells in the IP: kniq_ana with four duty DACs and three or four shift DACs, the logic's
  per-phase loops, benches quad, duty, loop and djit on them; so no trimmed duty or quadrature
  figure of these cells, and their cost in those benches is a device count, not a run.
- The edge moves under mismatch (the mismatch part is the DC current only) and at 2 GHz.
- The ladders' resistor matching (the flow has no resistor mismatch): an 8-bit R-2R needs its MSB
  leg to match the rest to about 1/256; the drivers' share is in the runs.
- Supply ripple: the ladders and the pairs follow VDD (the code sets a fraction of VDD), so a
  ripple on VDD moves the DAC current; bench djit was not run with these cells.
- Doubled wire loads; power (the ladders and dividers draw of the order of 1 uA each from VDD by
  their values, and the pairs' standing current was not printed); ss with 16-period holds.
