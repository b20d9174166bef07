# Band search: a line that passes no clock read as one between the two balances

**What failed.** At 4 GHz with a 40 % or 60 % input the band search returned a band in which the
loop cannot lock. Bench bsearch's transistor runs showed why: at VMID in the slower bands the
starved cells eat the input's narrower half-cycle (100 ps at 4 GHz and 40 %), so FB and FB_N stand
still at the input's wider half. The PFD whose REF has the narrow high time then reads a constant
early (EARLY = 1 at 40 %, EARLY_N = 1 at 60 %) and the other a constant late. Pass 0, on EARLY,
climbed through the still bands to band 15 or beyond the slow end, and the mean of the two passes
landed 4 to 8 bands too slow. At tt, 4 GHz, 40 %: band 3 (126 ps at VMID) passes the input, band 7
(213 ps) does not; at ff band 7 (138 ps) passes and band 14 (232 ps) does not.

**Cause.** A still line always reads as one between the two balances (one PFD early, the other
late), which is what a live line there reads too: EARLY and EARLY_N alone cannot tell the two
apart. The model's plant let every band pass every input, so neither the mirror's cold starts
nor bench logic saw it.

**Fix.** kniq_ana has an output FBACT: FB, through its dummy inverters, divided by 16 in a ripple of
four kit toggle flip-flops; it changes once a CKL cycle while the line passes the input and stands
still while it passes nothing. kniq_ctrl takes it as fbact_i through two synchroniser flip-flops,
like EARLY. In kniq_bandsearch a trial counts the window's cycles in which it differs from its value
one cycle before (the first window cycle against the last settle cycle: eight comparisons in an
eight-cycle window), and reads early only if EARLY's majority is early and that count is above
half the window (5 of 8). A still trial so reads late in both passes: at VMID a still line is a
line too slow for the input. The rest of the search is as it was. The model's plant has a rule for
which bands pass: D at most a pass ratio times min(d, 1 - d) T, 1.7 at every corner for now (inside
both of bench bsearch's brackets above) until that bench gives each corner's value; while the
line is still its output rests at the input's wider half and each PFD's open UP charges the loop.

**Result.** The mirror on the plant with still bands, 615 cases (three corners, 2 to 4 GHz in
50 MHz steps, 40 to 60 %): every band the mean of the two balance bands that a line passing every
band gives, within one of the band nearest half a period, and all lock inside the pump's window.
The same search blind to the still line (FBACT forced live) ends elsewhere in 280 of them, 133 with
no lock in the window (tt 52, ss 81, ff 0; at ff it lands 4 bands slow, still inside the window).
At tt, 4 GHz, 40 % the search now gives band 3 and the blind one band 9. Bench logic's new cases
(4 GHz, 40 and 60 %, each corner) lock within 1.7 ps of half a period. A line that passes no clock
in any band ends both passes beyond the fast end: band 0 with STATUS.edge, then the loop rails at
the window's top, the lock detector sees a steady count and the trim saturates; after its retry the
sequencer parks (cal_fail, 1.68 us at 4 GHz).

**Left open.** The bound 1.7 min(d, 1 - d) >= max(d, 1 - d) holds for inputs of 37 to 63 % only:
outside that a band between the two balances may be still and read late in the pass that should
read it early. The plant's taps (PH90, PH270 from T2) pass as if the line were live; a still line's
phases are not modelled.
