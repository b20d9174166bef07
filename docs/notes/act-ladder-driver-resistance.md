# Trim DACs: the R-2R ladder lost almost an LSB at its MSB carry to the drivers' resistance

**What failed.** The first ladder of the duty DAC under study (kniq_ddac: 8 bits, legs 2R = 500 kohm
from 1-fin slvt inverters, series R = 250 kohm, termination 2R) stepped by 0.0099 uA from code 127
to 128, against about 0.16 uA at the neighbouring codes (DNL -0.94; the pair's DC current with OUT
held at vdd/2, tt_0.70V_25C, transistors, no mismatch; a scratch deck of one operating point a
code, before the cell was committed).

**Cause.** Each leg is 2R plus its driver's on-resistance (about 7.5 kohm for the 1-fin slvt
inverter at tt), so every stage of the ladder divides by slightly less than two; the error
accumulates over the stages, and at the MSB carry (the MSB's leg against all the others) it is
about 2^N times the relative excess, here almost one LSB.

**Fix.** The series resistors are R plus half a driver's resistance (253.75 kohm) and the
termination 2R plus one (507.5 kohm): with the nominal driver every stage divides by two again.
The same scratch deck then stepped 0.12 to 0.18 uA at that carry for 5 to 10 kohm of assumed
driver resistance (250 kohm and 500 kohm ladders). The drivers' spread over corners and under
mismatch stays; bench act's mismatch part measures what it leaves (design note "Trim actuators:
a duty DAC and a shift DAC a phase").
