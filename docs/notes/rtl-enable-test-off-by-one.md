# RTL bench: the enable test counted one edge too many

**What failed.** The first run of `tests/rtl/tb_kniq_integ.sv` failed one check out of 49:
"enable high: first slot of 24 cycles (saw 25)".

**Cause.** A bench error, not a design one. After raising `en` on a falling edge, the test counted
rising edges from 1 and included the edge that moves the schedule from idle to its first wait
(P0). The schedule test already started counting after P0; the enable test did not.

**Fix.** The enable test now steps over P0 before counting. With that, both tests see the first
SEL change 24 CKL cycles after P0 (8 of wait, 16 of count), the default slot length.

**Later.** That bench (tests/rtl/tb_kniq_integ.sv and its plant) was retired with the integrators it
tested; kniq_ctrl is checked by tests/rtl/tb_kniq_ctrl.sv and by bench logic.
