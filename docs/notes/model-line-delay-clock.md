# Bench model: the line's delay depends on the clock it is measured with

**What failed.** Band 3 at VMID (tt) measured 119.2 ps with a 2 GHz clock (third edge) and 121.65 ps
in the steady state of a 4 GHz clock; at 4 GHz the first edges after rest took 144.8 / 109.6 ps
(rise / fall), the second 122.9 / 119.6 ps, the fourth 122.1 / 121.0 ps. A 2.4 ps error at 4 GHz
moves the lock voltage by about 10 mV. At 4 GHz the slow bands (band 8, 238 ps) do not pass the
clock at all: the cells' swing collapses to a third of VDD, and no delay can be measured.

**Cause.** The latching cells' internal nodes do not settle within half a period at 4 GHz, so the
delay depends on the time since the previous edge; at rest (the operating point with the input
low) the first edge sees other nodes than in operation.

With the tap stages in the line (kniq_tap on every cell output) the first output pulse after rest
can be swallowed altogether at a low VCTRL (tt, band 2, 0.211 V, 4 GHz: a runt of 0.55 V on one
line, nothing on the other), so pairing input and output edges by their count paired the wrong
ones and the bench stopped ("T4P has 2 fall edges").

**Fix.** Lock points are measured with the rate's own clock on the third input cycle (0.2 ps short
of the steady state at tt, band 3); the band search's trials use the rate's clock where the line's
delay is below 0.8 of its period (judged from the bands measured before), else a 2 GHz or a 1 GHz
clock, on the second cycle (0.4 ps short). Each input edge is paired with the first output edge of
its direction after it, which holds while the delay is below the clock's period (the clock is
chosen so) and survives a swallowed first pulse (model/kniq/params.py, line_delay; tested with a
swallowed pulse). The model's tables state which points are which (params.json's sources).
