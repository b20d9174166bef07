# Duty DAC as a current-steering cell: range short within the stall margin

**What failed.** The current-steering kniq_ddac (commit d427055; bench act, transistors, `tclsh
scripts/deck.tcl act CORNER 1 --part all --dacs duty`) moves the high time by +20.9 / -25.7 ps at tt,
+39.5 / -43.9 ps at ss and +14.7 / -18.8 ps at ff between codes 511 and 0, against about +-50 ps asked (a 40 or
60 % input at 2 GHz) and the ladder cell's +53.9 / -35.5 ps at tt.

**Cause.** The stall margin holds the cell's largest current to a share r of the tap stage's
drive I_tap at vdd/2 (0.35 at most; 0.25 / 0.32 / 0.24 at tt / ss / ff). An edge then crosses at
about t0 / (1 +- r), t0 = C_bi VDD / (2 I_tap), so the reach in high time is about t0 x 2r / (1 -
r^2) whatever the current's size: it is set by r and by the buffer input's load, and the ladder
cell reached further only because it drew 0.48 of I_tap at tt. The share is largest at ss because
kniq_bias's reference, which the cell's feed copies, rises 1.76 times from ss to ff where I_tap
rises 2.26 times (DC, a unit sink on VBNCP: 3.19 / 4.09 / 5.56 uA at ss / tt / ff against I_tap
19.4 / 30.2 / 43.9 uA); ss therefore sets the scale and tt and ff get about three quarters of the
budget. t0 spreads about 3.4 times from ff to ss (I_tap and c_scale), so ff's reach is the
smallest in ps.

**Attempts.**
1. More load on the input (Cbi 2.5 fF instead of 1.5 fF, the first cut of this cell, scratch runs
   of bench act's chain): at tt +30.4 / -41.8 ps, but at ss_0.665V_100C the phase stopped at the
   ends of the codes (no rising edge in the window) with the shift DAC at its middle code: the
   slow corner's input no longer settles within a half period at 4 GHz. With 1.5 fF and the shift
   DAC of this tree at code 0 (its later current 0.61 to 0.79 of I_tap, DC) the phase already
   stops: duty 0 with shift 0 leaves the input at most 0.282 V at ss and 0.325 V at tt, below
   vdd/2, and duty 511 with shift 0 at least 0.281 V at ss (a scratch transient of bench act's
   chain on this cell, 12 periods a code); in DC, with the tap stage fully on, the input would
   reach 0.385 V (tt and ss): the input does not settle within the half period.
2. A feed that tracks the tap stage better (DC on VBNCP, the current at ff over that at ss):
   nmos_lvt l=40n 1.74, l=100n 1.77, nmos_rvt 1.25 (l=40n) and 1.31 (l=20n), nmos_sram 0.54;
   pmos on VBPCP: lvt 1.73, rvt 1.33, sram 1.04. None comes near the tap stage's 2.26: lvt stays.
3. A share above 0.35 at ss is what the stall margin forbids; the budget is the margin's, not the
   range's.

**State.** The range is short at every corner (pending dac-range-short). What would lift it
without eating the margin: a larger t0 at tt and ff only (a load on the input that follows the
corner, which no fixed capacitor does), or a share that tracks the tap stage's drive (a feed from
a replica of the tap stage rather than from kniq_bias's reference); neither was tried.

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
