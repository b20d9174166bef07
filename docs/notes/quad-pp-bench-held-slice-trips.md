# Benches quad and duty on the per-phase trim: a held slice trips where the free slice does, and the DACs' codes do not move it

**The question.** Design note "Benches quad and duty on the per-phase trim: the plant saturated the
trim after the first point" found seed 1's slice 1 reading -478 / +430 nA in SEL 0 / 1 at 117.4 ps
of PH90's high time, then -732 / -422 nA at 118.5 ps after the codes had moved: the part common to
both chop states moved by some 550 nA, the chopped trip by 3 ps. Either the DACs' codes change what
a slice reads at a given high time (the edges' shapes at its complements), or holding the
integrating nodes changes the slice's behaviour. This note answers it for the slice without
mismatch.

**What was run** (transistors, tt_0.70V_25C, wire loads x1, no mismatch, tree d4bf7e4 with no
cell changed, trap, largest step 1 ps). Three transients of a scratch deck under build/ (not
committed), written by benches/det_pp.py's own functions (write_deck, buffered_body, seg,
settled_outputs, phase_figures, fit_trip) with header and netlist from scripts/deck.tcl for bench
det_pp at tt:
- the circuit of `det_pp --part loads`: each phase from a pulse through a kit INVx1, a kniq_tap and
  a kniq_buf into 8 fF and the four slices (xdut, xs1, xs2, xs3), each slice with its kniq_cmp and
  a kit inverter, kniq_bias; on bi90 (PH90's buffer input) a kniq_ddac and a kniq_sdac (its G on
  PH90) in place of the 1.5 fF stand-in, each code bit from a DC source through a kit INVx1; the
  other three buffer inputs keep the stand-in;
- (a) the free slice: xs1 (PA = PH90, PB = PH180), its settled differential output by det_pp's
  settled estimate (the node resistance fitted per mode, 42.5 to 44.1 kohm);
- (b) the held slice: a second kniq_qdet_pp, xh1, on the same PH90 and PH180 with its own kniq_cmp
  and kit inverter, its int_p and int_n joined by a 0 V source and its outputs by another, exactly
  as benches/ppbench.py joins the IP's slices; its reading the mean current of the first source.
  Both slices see the same edges in the same transient (PH90 and PH180 carry one slice's gates more
  than in the IP; both readings see that alike);
- segments of 8 periods (2 settling, 6 read), SEL 0 and SEL 1 alternating at each of five source
  high times of PH90 (4 ps apart), after one lead-in; PH90's high time at vdd/2 measured at the
  buffer's output in each window; held current also read in the third period after each SEL
  change alone (the way ppbench reads it, after two cycles of a state);
- (c) the codes: A, duty 256, shift 64 (the middles), source high time offset 0; B, shift 127 (both
  edges about 22.5 ps earlier by bench act; here it adds 5.9 ps of high time) with the source
  high time 5.5 ps shorter; C, duty 352 (about 8.6 ps more high time) with the source high time
  10 ps shorter. PH90's buffer input then swings 0.025 to 0.646 V (A), 0.044 to 0.619 V (B), 0.039 to 0.655 V (C): the
  same high times from other edge shapes.

Cost: 1101, 1085 and 1091 s of CPU, 18.1 to 18.4 min of wall, three ngspice at once (25 ns each).

**Figures** (trips in ps of PH90's high time at vdd/2; each SEL's trip from the line through its
three points nearest zero: SEL 1 crosses inside the sweep, SEL 0 is extrapolated 1.1 to 3.5 ps past
its last point, over which its last three steps were equal within 2 %):

| Code | free SEL 0 / SEL 1 | free chopped | held SEL 0 / SEL 1 | held chopped | held, third cycle, chopped |
|---|---|---|---|---|---|
| A (256, 64) | 125.15 / 124.13 | 124.64 | 125.65 / 123.78 | 124.72 | 124.72 |
| B (256, 127) | 125.09 / 124.09 | 124.59 | 125.64 / 123.87 | 124.75 | 125.18 |
| C (352, 64) | 125.13 / 124.10 | 124.61 | 125.66 / 123.87 | 124.77 | 125.19 |

Gains: free +5.26 / -5.16 mV/ps, held +61.2 / -61.8 nA/ps (SEL 0 / 1), alike at the three codes
within 1 %. The part common to both chop states at 117.4 ps: free -3.02 / -2.89 / -3.04 mV, held
-56.1 / -51.7 / -53.2 nA (A / B / C); at 118.5 ps held -56.3 / -52.1 / -53.5 nA. From 117.4
to 124.7 ps (on those lines) it changes by 1.2 nA (held) and 0.4 mV (free) at code A.

**Answer.**
- (a) and (b) trip at the same high time when chopped: the held slice's chopped trip is 0.07 to
  0.16 ps later than the free slice's at the three codes. Each chop state alone is not the same:
  holding the nodes moves SEL 0's trip 0.5 ps later and SEL 1's 0.2 to 0.35 ps earlier (the
  half difference that the chop takes out grows from 0.50 to 0.51 ps to 0.89 to 0.93 ps; as a
  common part, -57 nA held, about -0.9 ps, against -2.6 mV, about -0.5 ps, free). The held reading is a faithful trip reading of the
  chopped pair, not of each state.
- The codes do not move what the slice reads at a given high time: from A to B or C the common
  part moves by 4.4 nA at most (0.07 ps at 61 nA/ps), the chopped trip by 0.05 ps (free) and
  0.05 ps (held). The 550 nA (about 9 ps of these gains) and 3 ps of seed 1 are not the DACs'
  edge shapes and not the holding, on this slice without mismatch.
- The third-cycle reading (two cycles after a SEL change) reads up to 28 nA a state away from
  the settled window; chopped, 0.00 ps at A and 0.43 ps at B and C (why A differs was not looked
  into). It is small against 550 nA, but it is in ppbench's reading.

**Still open.** What moved seed 1's common part by 550 nA between its points. Not in these runs:
mismatch (seed 1's draws on the slice, its complements and the DACs), the phases as the line makes
them with VCTRL held at the loop's lock, ppbench's SEL order 0, 1, 2, 3 of three cycles each (the
spacing modes switch the top pair, whose node resistance differs: 34.9 against 41.7 kohm, bench det_pp at tt, commit fe7fd92), and the
wait after a code change (0.75 to 6 ns) against the slices' own settling. One candidate is ruled
out by arithmetic alone: SEL 0 and SEL 1 are read in different cycles of ppbench's window, and a high time that
drifts between them adds g (h_SEL0 - h_SEL1) / 2 to the common part; 550 nA at 61 nA/ps needs an
18 ps drift, where seed 1's first point moved PH90's high time by 1.1 ps. In SEL 0 and 1 the slice
reads PA and its own complements only (PB is not switched in), so the other phases' codes reach
it through the phases' loads alone. The next cheapest deck is this one with seed 1's delvtrand (kniq.mismatch) and ppbench's SEL order, at the codes of
seed 1's two points.

**Fix / next.** No design change; nothing in the IP or the benches was changed.
