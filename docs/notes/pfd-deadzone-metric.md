# PFD bench: a small bow of the transfer read as a dead zone

**What failed.** benches/pfd.sp printed deadzone_ps = 2 at tt_0.70V_25C and 5 at ss_0.665V_100C,
although the width difference d kept a slope near 1 through zero: at ss, d went from -0.39 ps at
-2 ps to 3.79 ps at +2 ps, and from 1.19 ps at -0.5 ps to 2.22 ps at +0.5 ps.

**Cause.** The figure asked every point to lie within 20 % of |off| from the straight line fitted
over |off| >= 10 ps. The transfer is bowed by 0.3 to 0.5 ps: near zero its offset is some 0.3 ps
larger than the fitted intercept (1.70 ps against 1.36 ps at ss). At 1 or 2 ps offset, 20 % is only
0.2 or 0.4 ps, so the bow alone failed the test. A dead zone is a loss of gain near zero, and the
test measured offset as well.

**Fix.** The dead zone is now judged on the gain of each pair of swept points, (d(+off) - d(-off)) /
(2 off), in which the offset cancels: the smallest |off| at and above which that gain stays within
20 % of the large-offset slope. The bow is printed on its own as nonlin_ps, the largest distance of
any point from the fitted line.
