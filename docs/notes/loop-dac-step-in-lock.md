# Closed loop: a DAC step disturbs the lock

**What failed.** In the closed loop at tt_0.70V_25C (benches/loop.sp, first-cut DAC of 104
devices), the duty integrator's first decision moved DAC A to -5 and DAC C to +5 at about 14.5 ns.
The phase error at the PFD jumped from -1.4 ps to -11.3 ps and recovered with the loop's time
constant (about 3.5 ns), so the last 20 cycles held a wander of 3.79 ps against the
specification's 2 ps (lock_error 5.70 ps, within its 10 ps).

**Cause.** DAC A sits on T0P, which is both PH0's buffer input and the PFD's REF. The first-cut
DAC's step was some 2 ps of REF edge a code, far above the 0.2 to 0.3 ps that the correction loops
need, and the short integrator image used in the loop bench starts with a step of 5 codes.

**Fix.** Two parts. The DAC was redesigned (44 transistors in place of 116, a step of 0.33 ps of
edge time a code at tt in benches/dac.sp). The closed-loop bench runs the integrators with a first step
of one code (image kniq_integ_cosim_loop, scripts/rtl.tcl), as near balance. In the loop at tt the
one-code move of DAC A still kicks the PFD's phase error by about 1.5 ps (1.2 ps at ss), which the
loop takes back with its time constant; over the last 20 cycles the wander stayed within 0.28 ps
(tt), 1.47 ps (ss) and 0.10 ps (ff) with the final DAC. The kick is several times the DAC's static step: the code's
switching transient on the REF node. Taking REF before the DAC's node is a later refinement.
