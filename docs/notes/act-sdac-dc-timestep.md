# Bench act: the shift DAC's DC staircase loses its time step at G edges

**What failed.** bench act `--part mismatch --dacs shift --seeds 5` on the current-steering
kniq_sdac (commit 175868b): at tt_0.70V_25C seeds 1, 2 and 5, at ss_0.665V_100C seeds 1, 3 and 4
stopped with "Timestep too small ... trouble with node xsd.d0b", each at a G edge of the staircase
(for example 354.035 ns at tt, seed 1; 1.34403 us at ss, seed 1); the bench's rerun with half the
largest step failed too (at tt at the first G edge, 6.035 ns). At ff_0.735V_0C all five completed.
With the code and G edges at 100 ps in place of 10 ps every tt seed failed at the first G edge
(6.06 ns), so the bench keeps 10 ps.

**Cause.** Not found. The node is bit 0's complement, the gate of the pass switches that join the
smallest element's gate to a_p or b_n; at a G edge the buses swap, and the elements' gates and
their passes (carrying no current, drain and source a few millivolts apart) take the kick. The
same cell's DC currents with ideal code and G sources (scratch decks, 24 codes, 5 seeds, tt)
completed every time.

**Fix.** Not made: a failed seed gives no figure (design note "Shift DAC (current-steering): not
monotonic under mismatch at its binary carries" lists which). Candidates, not run: Gear of order 1
about each G edge, a deck that steps the code with G held and moves G only once, or an operating
point a code.

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
