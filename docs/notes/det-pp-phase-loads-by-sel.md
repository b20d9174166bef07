# Per-phase detector: the phases' loads changed with SEL

**What failed.** In kniq_qdet_pp (the cell of commit 3cfa57c, unchanged since 3bc8e54) each phase
drove 1 / 0 / 2 / 2 of the detector pair's input nodes in SEL 0 / 1 / 2 / 3 (SEL 0: its own
slice's bot_p; SEL 1: none, the pair then takes pa_b and pa_bb; SEL 2: its own bot_p and the
previous slice's top_n; SEL 3: its own top_p and the previous slice's bot_p). In each SEL all four
phases carried the same load, so no spacing moved, but every phase's delay and high time moved
with the SEL state. Bench det_pp `--part loads` (transistors, schematic with estimated wire loads,
no mismatch; each phase from a kit inverter through kniq_tap and kniq_buf into its 8 fF and the
four slices, 1.5 fF on each buffer input for the trim DACs; every phase ideal, SEL held 2 ns a
state, the round read twice; edges at vdd/2 at the buffers' outputs), PH0's figures (the other
three phases within 0.003 ps of them):

| Corner | High time less T/2, SEL 0 / 1 / 2 / 3 | Rising delay from the source, SEL 0 / 1 / 2 / 3 | Falling delay | Spread over SEL: high time, rising / falling delay | Duty chop (SEL 0 - SEL 1): high time | At rest in SEL 0 / 1 / 2 / 3: high time less the duty chop's mean |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | +0.434 / +0.382 / +0.498 / +0.499 ps | 63.737 / 63.419 / 64.039 / 64.039 ps | 64.172 / 63.801 / 64.537 / 64.538 ps | 0.117; 0.62 / 0.74 ps | +0.052 ps | +0.026 / -0.026 / +0.090 / +0.091 ps |
| ss_0.665V_100C | -3.496 / -3.536 / -3.444 / -3.437 ps | 92.072 / 91.666 / 92.463 / 92.463 ps | 88.576 / 88.130 / 89.019 / 89.026 ps | 0.099; 0.80 / 0.90 ps | +0.040 ps | +0.020 / -0.020 / +0.073 / +0.079 ps |
| ff_0.735V_0C | +1.349 / +1.288 / +1.437 / +1.437 ps | 47.002 / 46.736 / 47.255 / 47.254 ps | 48.351 / 48.024 / 48.691 / 48.691 ps | 0.149; 0.52 / 0.67 ps | +0.061 ps | +0.031 / -0.031 / +0.118 / +0.118 ps |

The rising spacings moved by less than 0.001 ps between states at every corner (spread 0.0001 ps
at most, the spacing chop's XOR quantity SEL 2 - SEL 3 within 0.0005 ps), and the buffers' inputs
by 0.0015 ps at most (the load does not reach back through the buffers). The two reads of each
state agreed within 0.0016 ps. (The high time's own offset, -3.5 ps at ss, is the tap's and
buffer's, which the duty loop trims; it is the same in every state.)

So, with the loads as they were: (1) the duty chop averaged two states 0.04 to 0.06 ps apart in
high time, and a phase resting in SEL 0 or 1 stood half that off the trimmed value, in SEL 2 or 3
0.07 to 0.12 ps; (2) a logic that goes on cycling SEL after settling moves all four phases
together by 0.5 to 0.9 ps of delay and 0.10 to 0.15 ps of high time at the slot rate. Against the
specification's 2.5 ps of high time and 2 ps a spacing these are tenths of the budget's
smallest items at rest, but the cycling's common delay step is a modulation of the whole output
clock that no other block of the budget makes.

**Cause.** The select gates join a phase to a pair input node only in the states where that node
takes the phase; in SEL 1 the bottom pair takes the complements and the top pair is held, so the
phase drives nothing of the pair, and in SEL 0 only one node. Each joined node is a transmission
gate's channel, the node's other gates' junctions and the pair devices' gates (four fins of slvt):
about 0.3 ps of delay a node at tt.

**Fix (commit 0270c22).** Two dummies on each slice's PA, switched opposite to the real gates, so
that a phase drives one bottom-pair node and one top-pair node in every SEL: dmt, a replica of a
top node (its TG, the other TG's and the hold devices' junctions as off devices, the two top
devices' gates), joined to PA while SEL1 = 0; dmb, a replica of a bottom node (its TG, the other
two TGs' junctions, the bottom device's gate), joined to PA in SEL 1. Each is held at VSS while
off. The replicas' gates have source and drain at VSS (the real ones sit near 0.1 to 0.2 V), so
the dummies load a little more than the real nodes. After (same bench):

| Corner | High time less T/2, SEL 0 / 1 / 2 / 3 (PH0) | Spread over SEL: high time, rising / falling delay | Duty chop: high time | At rest in SEL 0 / 1 / 2 / 3 (worst phase) |
|---|---|---|---|---|
| tt_0.70V_25C | +0.502 / +0.511 / +0.500 / +0.502 ps | 0.011; 0.049 / 0.060 ps | -0.010 ps | -0.005 / +0.005 / -0.007 / -0.005 ps |
| ss_0.665V_100C | -3.456 / -3.450 / -3.448 / -3.442 ps | 0.014; 0.066 / 0.065 ps | -0.006 ps | -0.003 / +0.003 / +0.005 / +0.011 ps |
| ff_0.735V_0C | +1.447 / +1.456 / +1.444 / +1.444 ps | 0.013; 0.045 / 0.058 ps | -0.009 ps | -0.005 / +0.005 / -0.009 / -0.008 ps |

The spacings stay within 0.0001 ps of each other over the states, as before. What is left is the
replicas' excess (SEL 1, both dummies, reads 0.045 to 0.066 ps more delay than SEL 2 and 3): a tenth
of what the states differed by, and a hundredth of the budget's smallest items. The dummies cost
each phase two more off TG junctions in every state (its delay rose 0.07 ps at tt against SEL 2
and 3 before) and no current.

Bench det_pp `--part nominal --base-only --settle 12 --max-step 3p` at tt on the cell with the
dummies (commit 0270c22, 975 s of CPU) against the cell without them (commit 3bc8e54, the cell's
header): duty gains +5.09 / -5.00 against +5.19 / -5.14 mV/ps; chopped duty trips -0.00 ps
(slice 0) and -0.01 to -0.00 ps (slices 1 to 3) against -0.06 and -0.06 to -0.05 ps; spacing gains
+8.58 / -8.47 against +8.58 / -8.49 mV/ps; chopped spacing trips -0.02, +0.01 (slices 0, 1) and
-0.05, -0.04 ps (2, 3) against -0.02, +0.01 and -0.04, -0.04 ps. The spacing trips did not move
beyond 0.01 ps; the duty trips moved +0.05 to +0.06 ps, toward zero. Not run on this cell: det_pp
at ss and ff, and its mismatch and groups parts.

**Where to rest.** Before the fix the best rest was SEL 0 or SEL 1 (a phase half the chop's
residue off, 0.02 to 0.03 ps, against 0.07 to 0.12 ps in SEL 2 and 3). With the dummies every state
is within 0.011 ps; SEL 0 and SEL 1 stay the least (0.003 to 0.005 ps at every corner). Of the two,
SEL 1 joins no phase to any of the pair's gates (the pair takes pa_b and pa_bb; the phase drives
only replicas, which carry no signal), so the detector's switching reaches the phases that the
serializer takes only through the complement inverters' inputs: SEL 1 is the state to rest in.
That kickback was not measured apart (the loads part reads the phases' mean edges, not their
coupling to the pair).

**Runs.** `KNIQ_PARALLEL=1 tclsh scripts/deck.tcl det_pp CORNER 1 --part loads --max-step 3p`
(`--max-step 2p` at ff_0.735V_0C, design note "Bench det_pp: time step too small at a bench
driver's node"): before on the cell of commit 3cfa57c (265 to 380 s of CPU a corner), after on the
cell of commit 0270c22 (325 to 452 s), one ngspice at a time.
