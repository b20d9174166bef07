# Random-jitter estimate: traps of the kick transient and of .noise on the held line

The random-jitter figure (`model.rj_rms_ps`) is an estimate: ngspice has no periodic noise
analysis and its devices are silent in a transient, so `model/kniq/noise.py` measures impulse
sensitivity functions (ISFs) with small charge kicks in one transient, takes the device noise from
`.noise` at bias points of the cycle, and combines them with the loop's transfer (the module's
docstring gives the equations). These are the failures met on the way, each with its cause and
its fix. The runs named are scratch runs of bench noise (`benches/noise/noise.py`) at
tt_0.70V_25C, band 3, 4 GHz, transistors.

**1. The .noise runs spent four fifths of their time in gmin stepping.** With every signal net
of the line held by a voltage source at its transient value, each `.noise` re-solved the operating
point and ngspice first tried dynamic gmin stepping: 12 analyses of one bias point took 12.2 s
with it and 2.6 s with `.option gminsteps=0`, with equal spectra (ratio 1.00000 at every
frequency). Cause: a singular matrix at a BSIM-CMG thermal node (`#t`) on the first Newton try,
which ngspice answers with its slow fallback. Fix: `gminsteps=0` in the noise deck (source
stepping still runs, about 0.7 s an analysis on the tapped line; `rshunt=1e12` removes the warning
but not the stepping). KLU is never used there (it breaks `.noise` here); the kick transient uses
it (about 10 % faster, the same edges to 7 digits).

**2. The unkicked edges drift while the kicks run.** A reference taken from three clean cycles
before the kicks left the edges of the N side (T0N, T4N and what follows them) 0.2 to 0.3 ps off
by the end of a 30 ns run; the drift decays over some tens of cycles after the clock starts and
then wanders by a few hundredths of a ps. Against 0.1 fC kicks that is an ISF offset of up to
2000 s/C, small for white noise but not for flicker, which follows the ISF's mean. Fix: blocks of
clean cycles before, between and after the kick groups; each edge's reference follows them by
linear interpolation. The bench prints `reference_drift_ps` (the largest change of a reference
over the run) and `isf_floor_ps` (the spread of the last, settled block).

**3. Bias kicks overlapped.** With a kick on VBP every 1.1 cycles the shifts of one kick ran into
the next kick's window: a VBP kick moves the next rising edge and a third to a tenth of it the
cycle after (VBP's own recovery). Fix: bias nodes get windows of 2.2 cycles (5 phases); the line's
nodes, whose kicks are spent within the traversal that follows, 0.55 to 0.65 of a cycle.

**4. Kicks too large, a VCTRL step too small.** 0.2 fC kicks moved edges by up to 8.6 ps (an ISF
peak of 4.3e4 s/C on a cell output): 0.1 fC is used, which keeps the largest shift near 4 ps. A
2 mV step of the held VCTRL (for each phase's share of a loop correction) moved the line delay by
0.2 ps, within the drift of item 2, and gave shares of 0.02 to 1.5: 10 mV is used (about 2 ps).

**5. The tapped line costs 1.7 times as much a nanosecond.** With a tap stage on each of the 12
cell outputs and their dummy loads, the line takes 11.3 s of CPU per simulated ns (1.25 ps steps)
against 6.7 s before. A kick on every node at 20 phases would have needed some 50 ns. Fix: the
symmetry of the line does much of the work: the N-side twins are the P-side kicks half a period
later; cells 1 to 4 are alike, so t3p and t4p take t1p's and t2p's ISFs two cells later; PH90's tap
and buffer take PH0's; nodes that only one of PH0, PH180 or REF sees ride along in the groups of
t1p and t2p; kicks upstream of REF are read on REF and PH0, and the edges after them move with
those. The receiver is left out (0.011 ps of 0.95 ps in the run with it). A 2.5 ps time step saved
27 % but added 0.01 to 0.08 ps of scatter between cycles: the step stays 1.25 ps. With the plan
as it stands (about 25 ns of the line, 102 .noise runs) the estimate took 6.6 CPU minutes at tt
on the first tap structure, and 4.7 (tt) and 5.6 (ss) once the line's dummy loads were gone
(taps f9e8734), against a budget of about 5; the constants at the top of model/kniq/noise.py
(kick counts, windows, N_BIAS) are where it can be cut.

**A check of the method.** `benches/noise/check.py` injects a known noise where the devices are
silent: a seeded white current of 4e-23 A^2/Hz (a PWL source, a new Gaussian value every 2 ps)
into t1p, VCTRL held, 81 cycles at tt (the line of the estimate's run at commit aa8c275). The rms
deviation of PH90's rising edges from their own straight line was 0.294 ps against 0.271 ps that
t1p's kick ISF gives for that current (ratio 1.08), PH270's 0.351 against 0.364 ps (0.97): within
the statistical error of 81 edges (about 8 %). The check took 13 CPU minutes (the PWL's
breakpoints every 2 ps) and is not part of any bench.
