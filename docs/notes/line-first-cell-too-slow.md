# Line: first delay-cell sizing far too slow

What failed: the first cell (2-fin lvt input inverters, 4-fin l=40n heads and feet, bias with a
16 uA fixed part and VCTRL on a 2-fin l=40n lvt NMOS) gave 460 ps for band 0 at VCTRL = 0.20 V
and 198 ps at 0.45 V (scratch line deck, tt, 25 C, taps loaded by two INVx2 inputs and 0.3 fF).
The line has to reach 125 ps with margin at the slow corner.

Cause: the cell was heavily starved (the delay moved by 2.3x over the window) and its 2-fin
inputs were weak against a load made mostly of the tap and band capacitors: even unstarved the
line took 116 ps.

Fix: 4-fin input inverters and 8-fin l=40n heads and feet (unstarved line 62 ps), a larger fixed
part in the bias and the VCTRL device made a source-degenerated 1-fin slvt, so that the window
moves the delay by a quarter to a third rather than by a factor of two.
