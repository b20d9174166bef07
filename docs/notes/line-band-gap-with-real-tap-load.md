# Line: a gap between bands 0 and 1 once the taps drove the real buffer

What failed: the line was first sized with the taps' stand-in load (two INVx2 inputs and 0.3 fF
a tap) and a 0.8 fF band unit. With kniq_buf and its 8 fF as the tap load, benches/line.sp at
tt_0.70V_25C (0 C) gave band 0 from 64 ps to 57 ps over the window (12 %) but band 1 at 83 to
73 ps: a step of 30 % between bands, larger than a band's own span, so band 0 and band 1 did not
overlap.

Cause: the buffer's input is far lighter than the stand-in, so the fixed load of a cell fell
and the cell was hardly starved: the band capacitors dominated both the step between bands
and the total, while VCTRL moved the delay little.

Fix: a smaller fixed part in the bias (10 uA in place of 18 uA, so the cells are more starved
and a band spans about 25 to 35 %) and a 0.62 fF unit capacitor.
