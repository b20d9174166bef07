# Benches quad and duty: too slow for CI

**What failed.** Bench quad cost 6 to 13 core-minutes a mismatch seed (20 seeds a corner) and bench
duty about an hour a corner, so neither ran in CI. Measured on the deck of seed 1 at tt_0.70V_25C
(lock deck, 8.25 ns, 805 transistors): 174 s, of which 46 s operating point and 128 s transient
(2483 time points, 10511 Newton iterations, 8 ms an iteration, nearly all of it device
evaluation); every seed ran one such lock deck and one to five verification decks of 8.75 ns,
each with its own operating point and its own 1.5 ns first settle, plus the detector deck (21 s)
and the comparator deck (12 s).

**Cause.** (1) Each deck found its operating point anew: direct Newton failed, then dynamic and
true gmin stepping failed (about 30 s), then source stepping converged. (2) Each deck spent
1.5 ns (a fifth of it) settling from that operating point. (3) Where the dither's ends moved after
being measured, a whole new deck followed (the model's prediction, from edge moves at codes +-8
and +-16, was one or two LSB off at the settled codes). (4) Every window carried one period of
settle and one of margin, also where only an edge's place was wanted.

**Fix.** One continuous transient a seed (or input duty), driven through ngspice's pipe
(`ngspice -p`): the session stops at the end of each window (`stop when time > t`), writes the
waves so far (`wrdata`), and alters VCTRL, the band or the code sources (`alter @v...[dc]`)
before `resume`. One operating point a seed; the line never restarts. The first window opens
when three successive one-cycle delays T0 -> T4 agree within 0.2 ps (from 0.7 ns on; at 40 %
input later, by itself). The lock is found by secant steps (two or three windows of two cycles),
then the 8-cycle pre-trim window at codes 0 checks it within 0.5 ps; the DAC moves are one-cycle
windows of edge places only (0.1 period of margin); the search over codes runs in one-cycle
windows of edge places, and only the final two ends get 8-cycle windows with spacings and duties.
KLU in place of the default solver: the same edges within 0.01 ps (the lock deck above) and
102.8 s in place of 128.3 s of transient. `.option gminsteps=0` goes straight to source stepping:
the same operating point (every node equal) in 1.6 s in place of 13.8 s (seed 2, KLU). A 5 ps
largest step was tried and collapses (design note "Bench quad: a largest time step of 5 ps
collapses at the comparator's clock inverter").

Measured (tt_0.70V_25C, one seed a run, python3 calling trimbench.trim_session in the bench's
run folder layout; CPU of ngspice): seed 1, 337 s (18.9 ns of session, 18 windows, before the
lock shortcut, the offsets-only search windows and gminsteps=0); seed 2, 349 s (20.5 ns, two
rounds of 8-cycle ends, before gminsteps=0). The bench's recorded runs are in design
note "Trim benches of the pair-mode trim (benches quad and duty on benches/trimbench.py): their
runs". The 45 core-minutes a corner aimed at for
20 seeds is not reached: what is left is the figure's own windows (24 cycles of 8, 6 ns) and
their settles, at about 13 s of CPU a nanosecond of the whole IP.

Removed from the tree at commit 0a14e7e: `benches/trimbench.py` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
