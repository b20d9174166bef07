# Per-phase trim in the whole IP: a first closed-loop run (a study, not landed)

**What was run.** Bench loop's deck at tt_0.70V_25C as benches/loop.py wrote it on commit
13aaffa's tree (band 2, ICP 3, 4 GHz, 50 % input, the 40 ps step at 22.5 ns, 38 ns), copied and
changed by hand: kniq_ana with the per-phase trim's cells in place of the correction DACs and the
detector (a kniq_ddac and a kniq_sdac on each buffer input, G on that buffer's output; four slices
of kniq_qdet_pp, slice k on PHk and PHk+1, each with its own kniq_cmp on CKL; the cells of commit
13aaffa, before the sizing and range work on them), the co-simulated integrators removed, SEL 0
and every code at its middle (duty 128, shift 64) from kit inverters. The changed parent is
docs/attempts/kniq-ana-per-phase-trim.patch. Transistors, schematic with estimated wire loads,
one ngspice on a machine shared with other simulations. Against the landed IP's bench loop run at
tt on the same tree (`signoff sim signoff/kniq.toml loop --corner tt_0.70V_25C`, the same band
and code):

| Figure | Landed IP (integrators acting until 17 ns) | Per-phase trim cells, middle codes |
|---|---|---|
| Static phase error | -1.922 ps | -1.914 ps |
| Lock error / wander | 1.931 / 0.023 ps | 2.230 / 0.632 ps |
| Spacings PH0->PH90 / PH90->PH180 / PH180->PH270 / PH270->PH0 | -0.02 / +0.70 / -0.70 / +0.02 ps | -0.79 / +0.79 / -0.79 / +0.79 ps |
| Duties PH0 / PH90 / PH180 / PH270 | 46.9 / 46.6 / 46.2 / 46.6 % | 49.6 / 49.6 / 49.6 / 49.6 % |
| Power in lock | 1.032 mW | 1.139 mW |
| Transient (38 ns): points, iterations, equations | 11241, 51127, 10747 | 11225, 51666, 10159 |
| Transient analysis time | 1009 s | 1062 s |

**What it shows.**
- The loop locks with the new cells on its buffer inputs, at the same static error. At the
  middle codes the duty DAC and the shift DAC leave every phase at 49.6 % (the chain's own
  shortening of the high time, -4 % a phase with the landed DACs at code 0, is not there at the
  new cells' middle codes).
- The lock wander rose from 0.02 to 0.63 ps: the phase error alternates cycle by cycle (-1.60,
  -2.23, -1.60 ps, ...). With the shift DACs left out, or the detector slices and comparators left
  out (23 ns runs of the same deck), the same 0.63 ps. It is the divider's clock load, a start-up
  lottery that the landed IP has too: design note "Closed loop: a period-2 phase error from the
  divider's clock load".
- The run costs about what the landed IP's does: the actuators are leaner (216 transistors
  without kit cells against 340 with 65 kit cells), but four detector slices and four
  comparators take their place. 23 ns cuts of the study deck (6785 time points each) took
  408 s with the slices and comparators left out (6319 equations), 538 s with the shift DACs left
  out (9715), and 632 s and 603 s with everything and the divider's clock inverter of the other
  note (10323 and 9891 equations): the four slices, each with its own complements, select
  decoding (eight kit cells) and comparator, are about a third of this deck's time. In bench djit's deck, which leaves the
  detector out, the cells of the study cut the transient of a 3 ns cut at tt from 112.8 s to
  94.4 s (68.5 s with no DACs at all) and the operating point from about 46 s to 6 s (the same
  machine load; design note "Benches: Newton's current tolerance and the run time" has the
  earlier cut).

**Not run.** ss and ff; mismatch; the trim's algorithm acting on the slices' decisions; the
detector's and the comparators' kicks on VBNCP (the four slices' tails and the pump share it);
bench djit, bench line and bench model with the new loads. Nothing of it is in the IP.

**For the build.** One select decoder for the four slices in place of four (it decodes the same
SEL); the loop deck's cost with four slices is what CI's longest bench will pay.
