# Trim actuators: the phase stage as the actuator, the first study on bench act's chain (in progress)

**What was tried.** The trim DACs today fight the tap stage that drives the buffer input bi, so
their range and the stall margin are one budget (design note "Trim DACs: a tap stage starved from
the fixed bias keeps the ratio, but the stall budget is still short"). Here the phase side's output
stage is itself the actuator: a current-starved inverter into bi (slvt 12 fins each side on the
tap's 1-fin first inverter), its head current the PMOS side of the DACs and its foot current the
NMOS side, nothing else on bi. An always-on floor in head and foot (lvt l=40n, 29 / 31 fins) comes
from a local mirror on the line's own VBN and VBP (4-fin feeds into 12-fin diodes PG and NG,
100 fF on each), and bi carries a copy of the band capacitance on B[3:0] (2.48 to 19.84 fF,
switched) beside 2.8 fF fixed, so that the stage's delay follows a cell's. The duty DAC
(kniq_pddac) moves current from foot to head as its code rises, its top bits segmented
(thermometer through kit gates), its units switched between the stage's node and a dump; the
shift DAC (kniq_psdac) adds the same current to head and foot. No resistor. The three cells, as
the scratch runs had them (no headers yet), are docs/attempts/phase-stage-actuator-study.patch;
they are not in kniq_ana or kniq_line.

**Runs.** Scratch decks of bench act's chain (kniq_rx, kniq_dcell with band switches, kniq_bias
at the corner's lock VCTRL for a T/8 cell, the new stage, kniq_buf into 9 fF), one phase,
transistors, schematic with estimated wire loads; not committed. Margin: bi's least distance to
kniq_buf's threshold over a quarter period; 0.1 VDD is asked.

Nine code pairs at 4 GHz, high time against (256, 64), ps, and margin, V (every pair toggles once
a period at every corner):

| (duty, shift) | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| (0, 0) | -44.13, 0.092 | -41.68, 0.099 | -42.46, 0.094 |
| (0, 64) | -25.05, 0.213 | -22.87, 0.200 | -24.28, 0.222 |
| (0, 127) | -11.96, 0.307 | -10.69, 0.274 | -11.92, 0.325 |
| (256, 0): rise / fall later by | +9.17 / +8.37, 0.245 | +7.87 / +6.45, 0.235 | +9.54 / +9.05, 0.256 |
| (256, 127): rise / fall earlier by | 7.40 / 7.32, 0.317 | 5.92 / 5.54, 0.296 | 7.67 / 7.88, 0.334 |
| (511, 0) | +41.79, 0.103 | +38.38, 0.113 | +39.23, 0.111 |
| (511, 64) | +25.15, 0.221 | +22.92, 0.210 | +23.63, 0.233 |
| (511, 127) | +12.32, 0.300 | +11.49, 0.276 | +11.41, 0.315 |

Duty DAC at 2 GHz (a variant with half the fine dump's fins, 45 sampled codes, tt / ss / ff): high
time -58.3 / -57.9 / -56.7 ps at 0 and +53.6 / +53.8 / +51.9 ps at 511, LSB 0.22 / 0.22 / 0.21
ps, monotonic in the high time and both edges, but one-code steps from 0.07 to 3.1 / 3.0 / 3.6 ps
(at the segment carries 31-32, 127-128, 479-480): a ratio of 36 to 51 against 2.

**What it shows.** No code pair stops a phase: the weakest pair's margin is 0.092 V at tt, above
the 0.07 V asked, at every corner at 4 GHz. The duty range covers a 40 to 60 % input at 4 GHz
(about 25 ps asked) and, just, at 2 GHz (50 ps asked). The shift reaches only about 8 ps each way
at 4 GHz, short of the spacings' spread that the loop's static error leaves under mismatch
(design note "Pump: current sources sized for matching"). The segmented duty DAC's carries step
far beyond a factor of 2. Not finished: the shift DAC's sweep, the 2 GHz stall pairs, the stage's
noise against today's tap stage like for like (scratch `.noise` estimates of three variants'
stage nodes at ss gave 0.26 to 0.29 ps, not yet compared with today's stage on the same method),
the DACs' static currents, mismatch, and anything in the IP.
