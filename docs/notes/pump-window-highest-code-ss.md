# Pump: the highest code's window ended below 0.45 V at ss

**What failed.** With steering transmission gates of 12 fins (NMOS and PMOS lvt), the pump bench
gave, at ss_0.665V_100C, a window of 0.175 to 0.412 V for code 15 (97 uA at that corner); the
target is at least 0.20 to 0.45 V at every corner.

**Cause.** At 0.665 V the PMOS sources have 0.665 - VCTRL of headroom for themselves and for the
gate's drop; at 97 uA the 12-fin gate dropped enough to push the sources out of saturation, and the
matching amplifier can only match what the sources can still deliver.

**Fix.** The steering gates were widened to 24 fins each: the same bench gives 0.14 to 0.48 V for
code 15 at ss with 28 fins and 0.15 to 0.46 V with 20; 24 was kept to limit the gate load on
UP/UPB/DN/DNB.
