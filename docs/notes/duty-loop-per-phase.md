# Duty: a loop a phase against vdd/2 (an attempt, not landed)

**State.** This design was built and run, and is not part of the present circuits and logic: its
change is kept, as a patch against commit 3a3b795 that nothing applies, in
docs/attempts/duty-per-phase-loops.patch (written by `git diff` of the attempt's last commit
against 3a3b795). It was not landed because its detector modes trip some 17 ps of high time short
of half a period (below), so the duty row is no nearer; because its six-slot schedule leaves the
2 GHz cold start without margin once the plant takes each corner's measured block figures (bench
logic: 3 failures of 170, the tt 2 GHz cold start in 758 cycles against 750, the ff 4 -> 1.8 GHz
relock in 3.004 us, against 0 of 177 for the present logic). Benches det and dac (run by `make
benches`, not by CI, as no row reads them) grew to about 50 and 20 CPU minutes a corner with it.

**What failed.** The duty row (each phase's high time 49 to 51 % after trim, 40 to 60 % input)
missed at every input in bench duty's first run (tt_0.70V_25C, no mismatch, transistors, commit
d47d5ec): 43.7 to 54.7 % after trim. Two causes (design note "Duty: the loops trim a pair's
difference, not each phase's duty"): the pair modes (SEL 0: PH0 against PH180, SEL 1: PH90 against
PH270) and the antisymmetric codes (dac_c = -dac_a, dac_d = -dac_b) neither see nor move what both
phases of a pair share, and at 40 and 60 % input the 5-bit duty DAC reached +-31.

**What the input duty does to the phases.** The line is locked on both edges (half a period
whatever the input duty), and each phase comes from one side of a differential cell output: PH0
and PH90 are high for about d T, PH180 and PH270 for about (1 - d) T (bench duty, codes 0: 34.8 /
34.1 / 57.3 / 59.4 % at 40 % input). The input's duty is a difference within each pair, which the
pair modes see; what they miss is the common part, the tap stage's and the buffer's shortening
of every high pulse (about -4 % a phase at tt: 45.7 to 47.3 % at 50 % input, codes 0), and with it
each phase's own mismatch. So each phase needs its own measure and its own code, and a code must
reach the input's 10 % (12.5 ps an edge at 4 GHz) plus the common part (about 5 ps an edge at tt,
more at ss) plus mismatch: at 40 % input bench duty's codes-0 duties ask +19.0 ps (PH0) and
+19.9 ps (PH90) of edge move, at 60 % +18.6 ps (PH180, PH270); the other side asks up to -11.8 ps.

**Design (the attempt; not landed).**
- Detector (kniq_qdet): a third select bit SEL2 and four single-ended modes, SEL 4 + k: phase k
  (PH0, PH90, PH180, PH270) on the bottom pair's positive gate, VREF = vdd/2 (a 2 x 100 kohm
  divider with 50 fF) on the other, the top pair held as in the pair modes. OUTP - OUTN > 0 when
  the phase's high time at vdd/2 exceeds half the period: the quantity the duty row judges. Every
  phase sees three transmission gates (P0 and P90 one off dummy each), bot_p and bot_n four each.
- Duty DAC (kniq_dac): a sixth magnitude bit (34 fins a side, sign switches 4 -> 8 fins), the LSB
  unchanged: a larger LSB would reach the range with five bits, but a duty code moves the rising
  edge about 0.6 ps a code at zero (and about 1 ps near the top of the range), and the final dither
  lands in the quadrature row.
- Logic (kniq_integ): six slots a round, SEL 4, 5, 6, 7, 2, 3; four independent duty integrators,
  dac_k = d_k, each deciding in its phase's slot (ones in more than half of the window: phase k
  too long, d_k steps down), successive approximation from 32; the quadrature loops as before
  (their own first step 16, within +-31). The pair modes SEL 0 and 1 stay for bypass reads.

**Figures (transistors unless named).**
- Bench dac, tt_0.70V_25C (band 3 at 0.330 V, no mismatch in the transient; the cells of commit
  3123dc7, bench dac as committed at 306f727, with its 4-period settle after each code change): duty DAC move +15.7 /
  -13.6 ps at +-31, +20.3 / -19.5 ps at +-40, +41.5 / -40.5 ps at +-63 (the smallest of the four
  phases), monotonic over the measured codes; LSB at zero 0.52 to 0.54 ps, mean over the range
  0.65 ps, about 1.2 ps a code from 56 to 63 (the source or sink current then rivals the tap
  stage's 1-fin inverter on bi); the move steps back 0.23 ps at the 31 -> 32 carry (0.45 LSB).
  The first run with one period of settling read -15.5 ps at -63, less than at -32: the kicks of
  the 0 -> -63 step on the DACs' bias filters (1 ns), not the DAC.
- Logic bench (RTL in Icarus around the model's plant with the tests' stand-in of the single-ended
  modes; model, not transistors): 179 checks, the same 4 misses as before (loss_of_lock ff
  2 -> 4 GHz), the RTL equal to the Python mirror every cycle in every case; cold start at 2 GHz
  2.79 / 2.70 / 2.62 us (tt / ss / ff), was 2.02 / 1.98 / 1.85 us with four slots: within 3 us,
  with 0.2 us of margin.
- Bench cosim_integ (the integrators' image in d_cosim, tt): after two rounds code_a = +7,
  code_b = -7, code_c = +7, code_d = -7, SEL 4, as the header predicts.

**What failed next (attempt 2, the detector).** Bench det at tt (cells of commit 3123dc7): the
single-ended modes have the right sign and a gain of 3.18 to 3.24 mV/ps of high time, but trip at
-16.3 to -17.6 ps of high time: a loop on them trims each phase to about 43 %. Cause: with a DC
reference the bottom pair's common source follows the phase up to about 0.7 V - Vgs while it is
high and sits near 0.35 V - Vgs while VREF conducts; the tail's drain (about 0.15 V at balance)
moves with it, so the tail carries more current in the high half of the period than in the low
half. In the pair modes both gates swing to the rails and the source sits alike in both halves.
Fix, not built: put the phase's own complement (a kit inverter from the phase; its equal rise
and fall delays shift both crossings alike and keep the high time) on bot_n in place of VREF, so
the source swings alike; or a tail that does not follow its drain. (signoff/pending,
det-se-offset.)

**Not yet measured.** Bench det at ss and ff. Bench duty (and quad) on this design: their emulation of the logic
(benches/trimbench.py) still runs the pair modes and the antisymmetric codes; the model's plant
has no SEL 4..7 yet, so bench model's cold start needs it before this merges (the tests use a
stand-in). Bench det's single-ended modes and bench dac at the other corners: design notes "Correction DACs of
the pair-mode trim (kniq_dac, kniq_qdac): their figures before they left the IP" and "Detector:
offset from the top pair's dead zone (first sizing)" say which runs exist.

**Bench duty on this design (recorded by the trim benches' emulation of its six-slot logic, the tree
of the attempt; transistors, no mismatch).** ss_0.665V_100C: all five inputs settled, every phase
at 42.4 to 44.1 % (2292 s of CPU); tt_0.70V_25C: 45, 50 and 55 % settled at 43.1 to 44.7 %, 40 and
60 % did not stop (2632 s of CPU); ff stopped unfinished. The single-ended modes' trip points from
those runs' detector decks: SEL 4 / 5 / 6 / 7 at -14.2 / -12.6 / -14.1 / -15.7 ps (tt) and -14.1 /
-15.4 / -15.8 / -16.1 ps (ss) of high(PHk) - T/2: the loops trim to where the detector reads zero.

**Next.** The complement of each phase (a kit inverter) on the pair's other gate in place of VREF,
so that the source node swings alike in both halves; then bench det at three corners, the
schedule shortened (slot length, SA start) so that the 2 GHz cold start keeps its margin with
measured figures, and benches det and dac brought back to a CI budget.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp`, `cells/kniq_qdet.sp`, `benches/dac.py`, `benches/det.sp`, `benches/trimbench.py` (the earlier pair-mode trim's files; its cells out of the IP since commit 362a710).
