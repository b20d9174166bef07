# Benches quad and duty on the per-phase trim: the plant saturated the trim after the first point

**What failed.** Run 3 of design note "Benches quad and duty on the per-phase trim: the first
procedure, one continuous session a job, and its runs"
(commit 2dd11d3, tt_0.70V_25C, transistors): bench quad's seed 1 and bench duty's 40 and 60 %
jobs failed after their first code point with "the trim saturates on the plant (cal_fail) after
233 cycles"; seed 2 ran past the deck's 40 ns stop after three points.

**Cause, as far as it was found** (offline, on the same waves, with benches/ppbench.py's own
functions: the pre-trim window and the first point rebuilt, TrimPP run on the plants):
- The duty DAC's table was two straight lines through bench act's ends, and the bench's fit of
  the first move scaled the whole table by 0.18 to 0.61 a phase (the cell's steps about the middle
  are several times smaller than at its ends). Scaled so, the table's ends fell short of what the
  trips asked (a 40 % input needs some 37 ps of high time on PH0 and PH90), the duty searches ran
  into their code range twice and TrimPP saturated. Rebuilt with the table as a power of the way
  to each end (ends kept at bench act's; powers 1.4 to 2.8 fitted from the same moves), TrimPP
  settles on both plants (commit 7088dbf; not run in a session).
- The plant's trips are not steady from point to point: seed 1's slice 1 read -478 / +430 nA in
  SEL 0 / 1 at 117.4 ps of high time and -732 / -422 nA at 118.5 ps; the part common to both chop
  states moved by some 550 nA, and the chopped trip by 3 ps. Even on the refitted plant the codes
  it settles on leave seed 1's predicted high times 117.5 to 122 ps: the trips themselves say so.
  Whether the DACs' codes change what a slice reads at a given vdd/2 high time (the edges' shapes
  at its complements), or the held integrating nodes change the slice's behaviour, was not found.
  Later, on the slice without mismatch (design note "Benches quad and duty on the per-phase
  trim: a held slice trips where the free slice does, and the DACs' codes do not move it"):
  neither; the chopped trips of the held and the free slice agree within 0.16 ps, and three codes
  on PH90's buffer input move the common part by 4.4 nA at most.

**Fix / next.** Not fixed. Next: a session that holds the codes and sweeps one phase's duty code
alone, reading that slice's held current and the high time together (does the reading follow x
alone?); the same with the integrating nodes free and the settled estimate of bench det_pp, to
compare the two readings at the same codes; and the deck's stop at 60 ns (commit 977225a).
