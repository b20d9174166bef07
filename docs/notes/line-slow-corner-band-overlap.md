# Line: bands 0 and 1 apart at the slow corner

What failed: with 4-fin input inverters, a 1-fin VCTRL replica and the 0.62 fF unit,
benches/line.sp at ss_0.665V_100C gave overlap_min_pct = -13.8 at 100 C (11.9 at 0 C):
band 0 ran from 110 ps to 88 ps over the window and band 1 from 142 ps to 113 ps.
The other corners passed (ff_0.735V_0C: 51 % and 37 %).

Cause: at the slow corner the ideal band capacitors grow by c_scale = 1.2 while the devices'
own capacitance does not, so the first band step grows (1.29); and at the window's high end the
cell was limited by its 4-fin input devices rather than by its starving devices, so the band's
own span shrank to 1.25. A step larger than the span leaves a gap.

Fix: 6-fin input inverters (the starving devices, not the inputs, limit the cell at the high
end) and a 2-fin VCTRL replica (more current at the high end only). A scratch run of bands 0
and 1 at ss, 100 C gave band 0 from 111 ps to 84 ps and band 1 from 140 ps to 104 ps, an
overlap of 25 %; the slowest band at ff, 100 C stayed at 265 ps (1.89 GHz) at VCTRL = 0.20 V.
