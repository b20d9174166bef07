# Per-phase trim: plants that do not settle on the measured shift DAC

**What failed.** scripts/trim_time.py (model) on bench act's tables of kniq_sdac (commit ebbb4e3's
cell; 22 codes measured at 20 periods a code, transistors, the codes between filled in linearly;
tests/cases/act_sdac_sampled_*.csv), the XOR chop's offset of +-7.3 ps on every slice (bench
det_pp's top-pair lag at tt), slice residuals 0.45 ps sigma, the duty DAC linear at the corner's
bench act LSB (0.175 ps tt, 0.250 ps ss, 0.170 ps ff), 200 fixed-seed plants: no plant saturated, but some
neither settled nor saturated in 256 slots:

| Table | chop +7.3 ps | chop -7.3 ps |
|---|---|---|
| tt_0.70V_25C (steps 0.25 to 0.61 ps) | 200 settled | 198 settled, 2 neither (seeds 77, 164) |
| ff_0.735V_0C (steps 0.14 to 0.51 ps) | 192 settled, 8 neither (20, 100, 102, 104, 131, 143, 159, 195) | 196 settled, 4 neither (60, 80, 165, 196) |
| ss_0.665V_100C (steps 0.003 to 0.98 ps; duty LSB 0.250 ps) | 195 settled, 5 neither (101, 122, 133, 164, 173) | 189 settled, 11 neither (3, 40, 49, 52, 108, 137, 138, 159, 164, 170, 177) |
| a straight line of ff's LSB (0.341 ps), no change of high time | 200 settled | not run |

**Cause.** The running sums decouple the three spacing loops only for a linear DAC: a code of
w_j moves phases j to 3 by one code each, which in picoseconds differs from phase to phase where
the steps differ, so each decision of loop j moves the spacings of the loops after it; with the
one-LSB dither of all of them the fourteen searches are then seldom calm together. The shift DAC's
own change of high time (ff: -0.9 to +7.7 ps over the codes) feeds the duty loops and the XOR's
reading too, but is not the whole cause: with the ff table's high time set to zero (scratch run of
the same script) 3 and 7 plants still did neither, with it scaled by 0.25 and 0.5, 1 and 4 (chop
+7.3 ps); the straight line of the same LSB settled all 200.

**Fix.** Not made in this change. The plants stay in scripts/trim_time.py's output and in
tests/test_trim_time.py as listed misses (xfail, strict). Candidates, not run: a shift DAC whose
steps are closer to equal at the earlier end (design note "Shift DAC: the falling edge stops
moving at the earlier end"); a settled test that allows a dither of two LSB in a spacing search
whose neighbours still move; sums weighted by a measured slope (the RTL would need the table).
