# Band search: "ended at an end band still early" is not a failed calibration

**What failed.** With the rule that a search ending at band 15 still early (or band 0 still late)
fails the calibration, the cold start at 2 GHz with the fast-corner parameters failed.

**Cause.** The search compares at VMID (0.341 V at ff), where band 15 is 231 ps against the
250 ps half period at 2 GHz; the pump's window reaches lower: band 15 locks 2 GHz at 0.28 V (the
model's lock_vctrl_v). The end band misses at VMID but locks inside the window.

**Fix.** The search flags the end (STATUS.edge) and the sequencer tries the lock there; where no
VCTRL can reach, the loop rails and the quadrature search runs to the end of its range, which
fails the calibration (after one more search).
