# Correction DACs of the pair-mode trim (kniq_dac, kniq_qdac): their figures before they left the IP

**What the design was.** Two kinds of actuator on each buffer input bi0, bi90, bi180, bi270:
kniq_dac, a duty DAC a phase (6-bit sign-magnitude {S, D4..D0}; S = 1 sources into bi, the high
time grows; the logic drove each pair antisymmetrically, dac_c = -dac_a, dac_d = -dac_b), and
kniq_qdac, a quadrature DAC on every buffer input with one code q for all four, sourcing only
while its buffer's output is still low (the rising edge alone moves earlier; Q_S = 1 acts on pair B,
PH90 and PH270, Q_S = 0 on pair A), enabled at its bit switches so that every buffer input carries
the same load whatever the sign. The quadrature DAC existed because the duty DAC moves a phase's
two edges by nearly opposite amounts and cannot move the pair centres that the pair-mode detector
measured (design note "Quadrature: the duty DAC cannot trim the quadrature error").

**Bench dac on the buffer inputs** (benches/dac.py, a command bench; the four duty DACs and the
quadrature DAC on the analog top less its reference loop at the corner's 4 GHz both-edge lock,
codes +-1, +-15, +-16, +-31 in one transient; `tclsh scripts/deck.tcl dac tt_0.70V_25C`, band 3 at
0.330 V, no mismatch in the transient; run recorded at commit 3db3d72, 591 s of CPU; transistors).
Moves against code 0; "centre" is pair B's centre against pair A's. ss and ff were not run on the
buffer inputs.

| Figure, tt_0.70V_25C | Value |
|---|---|
| duty DAC, move at +31 / -31 | +11.82 / -12.75 ps |
| duty DAC, step at zero (smallest to largest of the four) | 0.35 to 0.51 ps |
| duty DAC, MSB carry | the falling edge steps back 1.02 ps |
| quadrature DAC, centre move at q = +31 / -31 | -6.87 / +7.37 ps; 0.23 ps a code |
| quadrature DAC, rising edges at q = +31 (PH90 / PH270), at -31 (PH0 / PH180) | -14.5 / -13.4 ps, -14.7 / -14.0 ps; falling edges within 1.1 ps |

At +-1 the centre read +0.29 / -0.01 ps. Phases that a code does not drive still shifted by up to
about 1 ps against the transient's first (code-0) segment, the line's drift after it, so figures at
+-1 code carry about that much uncertainty.

**On the old cell taps** (benches/dac.sp, the DAC on T2P before the tap stages; transistors, all
three corners): move at +31 / -31 +7.98 / -9.48 ps (tt), +11.60 / -13.07 ps (ss), +7.62 / -9.33 ps
(ff); step at zero 0.326 / 0.519 / 0.300 ps; the falling edge stepped back 0.55 / 0.74 / 0.34 ps at
the MSB carry (-15 to -16). Design notes "DAC: nets that a switch joins to the tap moved the edges
by several LSBs" and "DAC bench: the first version ran 14 minutes, and its zero reference drifted"
give that bench's history.

**What the range had to cover.** A 40 or 60 % input needs 12.5 ps an edge at 4 GHz; the line, tap
stages and buffers gave duties of 47.81 to 47.86 % (tt) and 46.42 to 46.43 % (ss) with a 50 % input,
about 2.7 to 4.5 ps an edge more; with mismatch the target was at least about +-18 ps at the weakest
corner. The +11.82 / -12.75 ps at tt fell short of it.

**A first look under mismatch** (bench quad, tt_0.70V_25C, seed 1, band 3 at 0.26 V, transistors;
recorded at commit d47d5ec): duty codes +8 on all four DACs moved the rising edges by -7.2
to -9.5 ps and the falling edges by +2.2 to +3.3 ps, -8 by +4.3 to +7.9 and -6.3 to -7.5 ps: about
0.66 ps of high time a code an edge, twice the move on the old cell taps, and lopsided (sourcing
moves the rising edge about three times as far as the falling one), so a duty code also moved a
phase's centre. The quadrature DAC's first cut (2 to 34 fins): q = +16 moved PH90's and PH270's
rising edges by -16.1 and -11.2 ps (falling edges within 0.4 ps), q = -16 PH0's and PH180's by
-16.1 and -17.8 ps; it was halved to 1 to 17 fins (design note "Quadrature DAC: the first cut moved
the edge too far a code"). Bench dac's DC run under mismatch (tt, recorded at commit 11e58dc, 403 s of CPU): design
note "Duty DAC: not monotonic under mismatch; its edges step back at the MSB carry"; in the same
run the quadrature DAC's earlier enable on the shared bus gave a 1.7 ps jump of the pair centres
from q = -1 to +1 (design note "Quadrature DAC: an enable on the shared bus skewed the pairs at
code 0").

**Tap stage with kniq_dac** (transistors, scratch runs of bench line's --skew deck): the phase side
gave bi edges of 46.4 ps rising and 43.4 ps falling (10 to 90 %, tt, band 3, VCTRL 0.40 V, the
earlier design's cells at half their fins) into a kniq_buf and a kniq_dac at code 0. A code moved
only its own phase (tt, 25 C, band 2, 0.251 V; kniq_dac as DAC A on bi0 at +31 and -31 against code
0, mean edge time over 6 cycles): ref, fb, ref_n, fb_n, t0p and t1p moved by at most 0.002 ps at
+31 and 0.083 ps at -31, PH90 by at most 0.002 / 0.093 ps; bi0 by -0.07 / -5.47 ps (rising /
falling) at +31 and +7.18 / -10.05 ps at -31; PH0 by +0.28 / -1.90 and +9.46 / -10.7 ps. Before the
tap stages one code of DAC A, then on T0P (also REF), kicked the loop's error by about 1.5 ps
(design note "Line: the output phases were not in quadrature, from unequal tap loads").

**Why they left the IP.** The pair-mode loops trim a pair's difference, not each phase's duty, and
the duty DAC's range was short (design notes "Duty: the loops trim a pair's difference, not each
phase's duty" and "Quadrature and duty: a measure a phase (a detector under study, not landed)").
Since commit 362a710 kniq_ana carries a kniq_ddac and a kniq_sdac on each buffer input instead
(design note "Trim actuators: a duty DAC and a shift DAC a phase"); kniq_dac, kniq_qdac and bench
dac were removed from the tree at commit 0a14e7e.
