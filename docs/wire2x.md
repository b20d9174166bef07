# KNIQ with every wire load doubled (make wire2x)

This record is of the first loop (commit a866336). The design has changed since (tap stages behind
every cell output, two PFDs and pumps, the 16x bias, the quadrature DACs, the logic with its band
search); `make wire2x` was not re-run on it, so nothing below describes the present design.

The specification asks how every margin moves when wire loads double. `make wire2x` runs the whole
sign-off with `-D wire=2`, which sets `wire_k = 2` (signoff/wire_2.inc): every `{c_wire*wire_k}`
carries 0.30 fF in place of 0.15 fF. It is a recorded run, not part of CI.

Run: `make wire2x` (signoff run signoff/kniq.toml -D wire=2), in a clean clone of the project at
commit a866336, on this machine, 10 minutes. Transistors (schematics with the doubled estimated
wire loads). The DAC of that commit had its intermediate sizing (l=60n / 50n, 16-fin MSB); with
wire_k = 1 that DAC and the final one gave the same loop figures to within 0.04 ps.

| Row | Limit | wire_k = 1 (CI) | wire_k = 2 | Margin moved |
|---|---|---|---|---|
| range_low, worst | <= 2.0 GHz | 1.68 GHz (ff, 100 C) | 1.66 GHz (ff, 100 C) | 0.32 to 0.34 GHz |
| range_high, worst | >= 4.0 GHz | 5.55 GHz (ss, 100 C) | 4.33 GHz (ss, 100 C) | 1.55 to 0.33 GHz |
| band_overlap, worst | >= 10 % | 38.0 % (ss, 100 C) | 55.5 % (ss, 100 C) | grows |
| power (tt) | <= 4 mW | 0.396 mW | 0.421 mW | 3.60 to 3.58 mW |
| lock_typical_error (tt) | <= 10 ps | 3.10 ps | 12.91 ps | missed by 2.91 ps |
| lock_typical_wander (tt) | <= 2 ps | 0.24 ps | 3.13 ps | missed by 1.13 ps |
| lock_error, worst | <= 10 ps | 5.65 ps (ss) | 30.32 ps (ss) | missed by 20.3 ps; ff 3.18 ps still met |
| lock_wander, worst | <= 2 ps | 1.47 ps (ss) | 3.13 ps (tt) | missed at tt and ss; ff 0.38 ps met |
| static_phase_error (tt, reported) | | 2.98 ps | 12.05 ps | |

The range holds: the slowest corner's fastest band still reaches 4.33 GHz. The closed loop does
not: its preset bands are fixed by corner (benches/loop.py: band 3 at tt, 1 at ss, 5 at ff), chosen
for the normal wire loads, and with the heavier loads the line in those bands needs more VCTRL
than the loop reaches in the run. The band search of the logic (not built yet) chooses the band
from the line as it is; until it runs in the loop bench, the doubled-load lock rows stay missed.
