# Closed loop: a DAC step disturbs the lock

**What failed.** In the closed loop at tt_0.70V_25C (benches/loop.sp, first-cut DAC of 104
devices), the duty integrator's first decision moved DAC A to -5 and DAC C to +5 at about 14.5 ns.
The phase error at the PFD jumped from -1.4 ps to -11.3 ps and recovered with the loop's time
constant (about 3.5 ns), so the last 20 cycles held a wander of 3.79 ps against the
specification's 2 ps (lock_error 5.70 ps, within its 10 ps).

**Cause.** DAC A sits on T0P, which is both PH0's buffer input and the PFD's REF. The first-cut
DAC's step was some 2 ps of REF edge a code, far above the 0.2 to 0.3 ps that the correction loops
need, and the short integrator image used in the loop bench starts with a step of 5 codes.

**Fix.** See the DAC's redesign (fewer devices, a step near 0.25 ps a code) and the loop bench's
timing: TO_BE_FILLED.
