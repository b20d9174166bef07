# Band search: a plain binary search climbs to the slowest band at a fast input

**What failed.** The first kniq_bandsearch was a successive approximation from the MSB (trial at
band 8, then 4 or 12, ...). Run in the Python mirror around the model's plant with the slow-corner
parameters (tests/cases/params_ss_0.665V_100C.json) at 4 GHz, it ended at band 15 "still early"
and failed the calibration, though band 1 locks 4 GHz at that corner (bench dac, since removed with the
pair-mode DACs, locked it there at 0.261 V).

**Cause.** EARLY is FB sampled on REF's rising edge: it compares the line's delay with half a
period modulo one period. At VMID band 8 of those parameters is 369 ps, longer than the 250 ps
period: 369 - 250 = 119 ps < 125 ps reads early again, and so do bands 12, 14 and 15. The
binary search's first trial lands on the wrong side of a wrap.

**Fix.** The search brackets the crossing from the fast end first (bands 1, 3, 7, 15, each twice
the previous plus one) and stops at the first late one; a binary search inside that bracket, where
every band is shorter than the late one and so shorter than a period, then finds the largest band
still early; one trial confirms. At most 8 trials (88 cycles) instead of 5. It holds while a band's
delay less than doubles from band 2^k - 1 to 2^(k+1) - 1, i.e. while the band step is below band 0's
delay. tests/test_logic.py keeps the case (D = 89 + 35 b ps at 4 GHz must give band 1).
