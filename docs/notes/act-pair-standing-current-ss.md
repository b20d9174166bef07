# Trim DACs: a pair on one gate pulls the input's levels in at the slow corner

**What failed.** At ss_0.665V_100C, with the duty DAC under study at its middle code and the shift
DAC at its middle code, the buffer input swung only from 0.13 to 0.57 V (VDD 0.665 V), and the
ends of the codes stopped the phase: at duty code 0 the output reached 0.078 V (no high pulse), at
255 its low level stayed at 0.38 V, and at shift code 0 the output never rose (the input's high
level 0.29 V) (bench act at commit 5923200, ss, transistors, no mismatch; both sweeps failed their
measurement there).

**Cause.** Each cell's pair had both gates on one ladder voltage, which sits near VDD/2 about the
middle code: at 100 C the sram devices' thresholds lie below that, so the device that fights a
static level (the nmos while the input is high, the pmos while it is low) carried several uA at
every code, and the 1-fin tap stage, weaker at ss, gave way. The shift DAC's stronger "later"
devices (3 fins, 6.5 kohm) at code 0 sank more while G was low than the tap stage could source, so
the buffer never switched.

**Fix.** Gate dividers (ideal resistors, 500 kohm and 2 Mohm): the nmos gate at about 0.8 of the
ladder voltage, the pmos gate at about VDD less 0.8 of the ladder's distance from VDD, so that
near the middle code neither device conducts much; the shift DAC's four bus devices at 2 fins and
8 kohm; the duty DAC's sink at 16 kohm (it had far more negative range than the trim needs). A
scratch run with the dividers and the shift DAC's new devices (the duty DAC's sink still at
10 kohm, 3.5 fF still on the input) at ss kept every phase alive at both ends:
duty +65.8 / -51.6 ps of high time, the input at 0.024 to 0.50 V at the middle codes. Its shift
DAC then moved the rising edge +22.1 ps and the falling edge -8.7 ps at code 0: the input no longer
reached its rails within a half period, so the falling edge started from a lower level; the fixed
load on the input went from 3.5 to 2.5 fF (commit 0905a50). The figures of that commit: design note
"Trim actuators: a duty DAC and a shift DAC a phase".
