# Lock detection: a loop railed at the supply passed as locked

**What failed.** In the Python mirror around the model's plant at 3 GHz (tt and ff), VCTRL went to
the supply within one logic cycle of PRESET's release; EARLY then stayed at 1, every window counted
the same, kniq_lockdet declared lock, and the calibration ran on a line 60 ps from half a period.

**Cause.** Two. (1) In the plant, an input edge that falls on a call boundary is dropped once the
accumulated time exceeds n T by more than its 1e-18 s tolerance (from about the 13th call); the
PFDs then pair the wrong edges (+330 ps pulses) and VCTRL rails. That is the model's, reported to
its owner with a reproduction. (2) The logic's: EARLY alone cannot tell a locked loop whose static
phase error sits on the early side from a loop railed early: both give a steady EARLY.

**Fix.** The quadrature detector (SEL 2 and SEL 3) reads the line's error from half a period
(half of it appears in the centre spacing). While calibrating, a false lock runs the quadrature
search to the end of its range (no code trims a line at the wrong delay): the sequencer then
searches once more (CalRetries) before it fails the calibration; once done, SEL 2 and SEL 3
differing at the frozen code restart the calibration with lol. The model's plant no longer drops
the edge (fixed by its owner); with the earlier plant the cold starts that hit it took the retry.

**Left as is.** The check's window is the detector's offset (about +-3.5 ps of centre spacing,
+-7 ps of line delay): a loop railed closer than that to half a period passes as locked (seen with
the fast-corner parameters at 12 GHz, 3.3 ps from half a period); the out-of-range case of the bench
uses rates far outside the line's reach.
