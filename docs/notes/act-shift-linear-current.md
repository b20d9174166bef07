# Shift DAC: a linear current is not a linear shift

**What failed.** A first cut of the fix for the dead middle (design note "Shift DAC: both bus
devices near cut-off about the middle code"): both devices of each bus conducting at every code,
gates at VDD - (VDD - v) / 2.8 (nmos) and v / 2.8 (pmos) of the ladder voltage v, 2 fins each. Its
DC bus currents (scratch deck, the devices' measured I-V at Vds = vdd/2 on the dividers' gate
voltages) were near-linear: steps within a factor of 1.4 at tt, ss and ff (tt: -27.5 to +23.0 uA
of bus_lo's source over the codes). Its shift was not (bench act --dacs shift, 22 sampled codes,
20 periods a code, transistors; a scratch state of the tree after commit 0ca4bb1 with this cell
and bench act's first shift-only option, not committed):

| | tt_0.70V_25C | ff_0.735V_0C |
|---|---|---|
| shift at 127 / 0 | +16.21 / -35.45 ps | +11.87 / -30.20 ps |
| one-code steps (ratio) | 0.179 to 0.822 ps (4.58) | 0.093 to 0.965 ps (10.4) |
| rising / falling edge at code 0 (later) | +50.11 / +20.78 ps | +40.10 / +20.30 ps |
| high time's span | 30.84 ps | 22.23 ps |

**Cause.** An edge's move is not linear in the current: a sink that fights the tap stage's pull-up
delays the rising edge ever more steeply (a fitted t = a + b / (I0 + I) reproduced each edge's
sampled moves within 1.1 ps at tt), and a source that helps it gains less and less. The falling
edge, pulled down by the tap's stronger nmos, bends less. So the later end grew steep, the
earlier end flat, and the two edges parted at the later end.

**Fix.** Shape the current against that bend: each bus's "earlier" device starts near cut-off at
the later end and grows about as a square toward the earlier end; the "later" device is a nearly
fixed standing current in bus_lo and falls with the code in bus_hi. The gate spans were chosen on
this cut's measured edge moves mapped against its DC currents (cells/kniq_sdac.sp's header gives
the values). Sampled run of the fix (same bench and options, commit ebbb4e3's cell): tt +22.53 /
-27.40 ps, steps 0.251 to 0.607 ps (2.42), high time's span 8.87 ps; ff +16.40 / -26.95 ps, steps
0.143 to 0.505 ps (3.53), span 8.82 ps. What is left is the falling edge at the earlier end
(design note "Shift DAC: the falling edge stops moving at the earlier end").
