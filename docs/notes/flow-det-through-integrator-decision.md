# Layout: the comparator's bit through the whole integrator decision

**What failed.** The first run of scripts/flow.tcl (a scratch run on commit e916c68's RTL, CORE_UTILIZATION 40,
PLACE_DENSITY 0.60, the constraints of scripts/kniq_ctrl.sdc: 2000 ps, det_i arriving up to 800 ps after CKL's
edge) ended the clock-tree step with a worst setup slack of -226.75 ps at the slow Liberty (SS, 0.63 V, 100 C)
on 16 endpoints, all of them kniq_integ's DAC code registers (dac_q_o[3], dac_q_o[5], ...). The flow's
repair_timing ran 110 iterations and moved the worst slack by 4 ps. Register-to-register paths had some
600 ps to spare.

**Cause.** kniq_integ counts DET over a window, and in the window's last cycle it decides with the count
that includes this cycle's DET: count plus DET, excess over half the window, the dead-band compares, the
step with its limits (loop_step), the mean of the two quadrature codes (mean2) and the sign-magnitude
conversion, all in one cycle, because the codes are registered from the next state so that they change
on the same edge as SEL. From det_i that chain took 1564 ps at the slow corner (half adders, the
excess compare, two ripple-carry chains of full adders). det_i comes from kniq_cmp, whose SR latch
changes only after the StrongARM latch has decided on CKL's edge, so it arrives late in the cycle:
800 + 1564 ps does not fit in 2000 ps plus the clock tree's latency. Timing repair cannot shorten a
chain of adders by resizing.

**Fix.** kniq_integ builds its next state and codes twice, once for DET = 0 and once for DET = 1, from
the registers alone, and DET selects between the two at the registers' inputs (generate block g_det).
The behaviour is the same cycle for cycle: Yosys (read_slang, then equiv_make, equiv_simple and
equiv_status -assert on the old and new kniq_integ, registers matched by name) proved all 289
equivalence points, and the RTL tests (scripts/rtl.tcl test: 31 and 10 checks, 0 failures) and
verilator --lint-only -Wall pass as before. DET now meets one multiplexer; the chain from the
registers is unchanged. The cost is the duplicated decision logic: synthesis gave 4644 cells
(586.6 um^2) in place of 4195 (538.7 um^2). The input budget of det_i was not cut to make the path
fit: it stays 40 % of the period, and the clock stays at 2000 ps. With the change, bench flow (`signoff sim signoff/kniq.toml
flow`, commit 8bbdd3f) closed setup with 25.74 ps to spare at the slow corner, on another path (the
register port's combinational read), and bench logic (`signoff sim signoff/kniq.toml logic`, same
commit) gave 177 checks, 0 failures and the same cold-start times as before.
