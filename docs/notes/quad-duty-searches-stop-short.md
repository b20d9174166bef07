# Benches quad and duty: their searches stopped short

**What failed.** Three searches of the procedure of benches quad and duty (benches/ppbench.py)
ended before their own criteria could be met:
- The trim's search over code points ended at its first point wherever TrimPP settled on neither
  plant of a point (it saturated, or ran out of slots): tt 40 %, ss 45 % and quad seed 1 in runs E
  and F of design note "Benches quad and duty: a lock deck and a phase deck a code point". The trips of
  those plants took the secant of two points as the slices' gain even where a point lay far from
  its trip (a 40 % input's pre-trim high times lie some 37 ps from the trip, about 2.8 uA on the
  nominal gain: a calculation), where the held reading was never measured straight.
- The lock search of quad seed 8 (run F) stepped VCTRL down to 0.096 V, below band 2's window
  (tt: 0.123 to 0.517 V), and its line still stood 1.7 ps short of the lock deck's +4.03 ps; the
  band the bench held is one the logic's band search would have left. Its steps were at most
  30 mV, six of them, whatever the distance left. The lock deck's two windows hold the drivers 0
  and 2 ps off half a period; seed 8's zero, +4.03 ps, lies beyond the second by about their
  spacing if the PFDs' errors follow the drivers (the errors it measured are not in the record):
  a zero taken from a line drawn beyond its points.

**Cause.** Each search had a stop that was not its own criterion: the trim's failure on a plant
ended the job (though the trim's own codes where it stopped are a point to measure); the lock
search had no window and no band step, and a fixed largest step; the charge line took its zero
from whatever two points it had.

**Fix** (benches/ppbench.py; unit tests on fakes only, no corner run):
- Where TrimPP settles on neither plant of a point, the next point is at the codes where it
  stopped on the measured tables (its searches' means, which dither_ends now reports in
  TrimUnsettled); the search stops only where those codes repeat a point measured already, or at
  MAX_POINTS, and the job then fails with the trim's own error text. A job prints every point
  after which the trim settled on no plant.
- A trip's gain is the secant of two points only where both currents lie in the slice's linear
  range: within 12 ps of the mode's trip on the nominal gain (0.91 uA in the duty modes, 1.51 uA in
  the spacing modes; design note "Benches quad and duty on the per-phase trim: a held slice trips
  where the free slice does, and the DACs' codes do not move it", where the held reading was
  straight over 12 ps), inside the held reading's swing (half the slice's 14.3 uA tail). Outside
  it the nominal gain stands, and the job prints where each gain came from.
- The lock search holds VCTRL to the band's window (the corner's pump window, as the corner's
  parameter file holds it from bench model's block runs); where the line at a bound still wants
  VCTRL beyond it, the band steps as the logic's band search would (still early at the window's
  bottom: a larger, slower code) and the search starts again in that band, whose code every later
  phase deck of the job keeps. Each step is the whole distance left over the line's gain (the
  secant within a band); at most 10 windows, a count, and a plain failure naming every band,
  VCTRL and error where they run out, where the band would leave 0 to 15, or return to one tried
  (the lock in no band's window).
- Where the charge line's zero lies outside its two points by more than their spacing, one more
  lock deck with the drivers at the delta of that zero adds a point, and the zero is taken from
  the line through the two points nearest it (at most two decks more, then the job fails).
- Every failed job prints its band, also one that left no result.

**Not run.** No deck was simulated on this change: whether seed 8 now locks (in band 3), and
whether tt 40 %, ss 45 % and seed 1 converge from the trim's own codes, is for the next runs of
benches duty and quad. The lock deck still runs at the corner's start VCTRL, not at the VCTRL
where a job's line locks (in another band that VCTRL may lie far from it).
