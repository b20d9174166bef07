# kniq_trim: the shift codes unknown after reset in d_cosim

**What failed.** Bench loop's deck on the per-phase d_cosim wrapper (kniq_ctrl_cosim) stopped at
PRESET's release at tt ("Timestep too small"). A deck of the logic alone (the same image, d_cosim
and its bridges, no transistors; ngspice's eprint on the digital nets) showed SH0..SH3 unknown from
the first CKL edge after the reset's release until about 5.5 ns, while DU0..DU3 were known; the
dac_bridge then ran away on the unknown bits.

**Cause.** kniq_trim reset its shift-code stages (pos_q, mpos_q, shift_q and the clip flags) from
nets that an always_comb computed from the parameters. d_cosim holds rst_n low from the simulation's
first instant, so the asynchronous reset can fire before that always_comb has run once: the
registers took X and kept it while rst_n stayed low, and the first slot's edge after the release
was the first to write them. The plain Icarus benches (tests/test_trim_rtl.py, tb_kniq_ctrl) order
the two events the other way and did not see it.

**Fix.** The reset values are elaboration-time constants (localparams PosRst and ShiftRst, constant
calls of the same functions on the parameters), so no evaluation order can leave them unknown. A
scratch Icarus bench (rst_n low from time 0, start codes away from the middle) reads every output
known in the 40 cycles after the release, before and after the change; the d_cosim deck of the
logic alone was not rerun with it here.
