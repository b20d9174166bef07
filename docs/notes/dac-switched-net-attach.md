# DAC: nets that a switch joins to the tap moved the edges by several LSBs

**What failed.** With the sink side switched by nmos and the source side by pmos (the usual
choice), flipping the sign at zero magnitude moved PH2's edges by -1.06 ps (rising) and +1.02 ps
(falling), four LSBs, although no current flowed. And the edge move (half the change of high
time) fell from code +15 to +16 (8.0 to 7.4 ps in the first bench run), so the DAC was not
monotonic at its MSB carry.

**Cause.** The line's taps are weak nodes with edges of about 60 ps, so 0.15 fF (the wire load
that every local net carries) moves an edge by about 1 ps over the part of the swing where it is
joined to the tap. The sink bus joined the tap through an nmos (lower part of the swing), the
source bus through a pmos (upper part): different edges were loaded for S = 0 and S = 1. And each
bit's leg net is joined only while its bit is on, so the tap's load followed the number of bits
that are on (four legs at 15, one at 16), not the code.

**Fix.** Both sign switches and all bit switches are nmos (slvt, so that the source side still
passes current with the tap up to about 0.55 V), so both buses join the tap over the same part of
the swing: the sign flip at zero now moves the edges by 0.2 ps or less. Each bit has a dummy nmos,
gated by the bit's complement, that joins a net of the same kind to the tap while the bit is off,
so the number of joined nets stays five whatever the code; the move then rises at every step
(benches/dac.sp, all three corners).

**What remained, and the MSB's 17 fins.** Each leg's net still adds a small fixed share to its
edge on top of its weighted current (about 0.1 ps rising, 0.3 ps falling a leg), and the carry
from 15 to 16 swaps four legs for one: with 16 fins on bit 4 the move from -15 to -16 was only
0.02 ps against an LSB of 0.30 ps (tt), and single edges stepped back (the rising edge at +16
0.36 ps later than at +15, the falling edge at -16 0.86 ps later than at -15). Bit 4 now has 17
fins on both sides: the move steps by 0.30 to 0.33 ps at that carry, the rising edge by -0.06 ps
(back, but small), the falling edge still 0.55 ps back (tt); the DC current's step there is two
LSBs (DNL 0.94). Single edges stay non-monotonic at the MSB carry.
