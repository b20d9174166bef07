# Logic bench: the first frequency steps never lost lock

**What failed.** The first loss-of-lock cases of bench logic (tt, 4 -> 2.5 GHz and 2.5 -> 4 GHz)
saw no loss of lock, and the first out-of-range case (tt, 8 GHz) reached done.

**Cause.** The plant holds VCTRL between 0 and VDD, not to the pump's window, and its line delay
is extrapolated beyond the window: band 2 at tt reaches 303 ps at 0 V, so the loop relocked at
2.5 GHz within its band (VCTRL 0.107 V), and band 0 reaches 8 GHz near VDD. Nothing was lost.

**Fix.** Each case now checks its precondition on the plant's own reach (no band, or not the band
in use, reaches half the new period anywhere from 0 to VDD), and the steps are chosen beyond it:
ff 4 -> 1.8 GHz (the line too fast: EARLY keeps its value, the quadrature check sees it) and ff
2 -> 4 GHz (the line too slow: EARLY turns over, the lock detector sees it); out of range at
tt 0.5 GHz and ff 16 GHz.

**Later.** The plant's reach beyond the pump's window (the line table's extrapolation) also let
band 15 reach 4 GHz at ff; the logic bench's plant now holds VCTRL to the pump's window (design
note "Logic bench: the plant's line reached 4 GHz in the band that locks 2 GHz").
