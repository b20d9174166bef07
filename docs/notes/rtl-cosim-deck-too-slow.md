# d_cosim deck: the first cut was far too slow

**What failed.** The first `benches/cosim_integ.sp` sent each of the 27 output bits through two
kit inverters (to keep the bit's polarity) and loaded each with a third, ran the default schedule
(8 cycles of wait, 16 of count, 96 cycles a round) and needed 430 ns for two rounds at CKL = 500 MHz.
Plain ngspice at tt with the 1 ps step took 7 min 46 s for the first 60 ns (about 7 ms a time
step), so the whole run would have taken about an hour. The same deck with only 8 kit cells ran
10 ns in 6 s against 72 s with 89 cells: the cost is the kit cells' BSIM-CMG devices and their
parasitic networks, about 0.8 s per cell per 10 ns, not d_cosim. KLU in place of the sparse solver
changed nothing (72 s against 74 s for 10 ns).

**Fix.** (1) One kit inverter a bit: the dac_bridge is inverting (out_low = vdd, out_high = 0), so
each kit inverter's output is the true bit. (2) Each bit's next stage is its input capacitance,
0.62 fF (a kit INVx1_ASAP7_75t_R input, from the kit's Liberty at the typical corner), in place of
a third inverter. (3) EN and RST_N drive the adc_bridge from their sources directly. (4) The deck
uses a second image, `build/rtl/kniq_integ_cosim_short.vvp`, the same RTL with a short schedule
(2 cycles of wait, 4 of count, steps of 5), so that two whole rounds fit in 110 ns. 31 kit cells
remain. The deck now runs in 4 min 0 s in plain ngspice at tt, and in 3 min 25 s under
`signoff sim` at tt and at ss (one ngspice thread each, two runs side by side).

**Also fixed.** A code of 0 printed as `-0`: the sign-magnitude value was `(2 S - 1) * mag`; it is
now `2 S mag - mag`.
