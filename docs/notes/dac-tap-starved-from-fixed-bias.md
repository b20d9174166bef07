# Trim DACs: a tap stage starved from the fixed bias keeps the ratio, but the stall budget is still short

**What failed.** The current-steering trim DACs (docs/attempts/trim-dacs-current-steering.patch)
keep the stall margin but reach too little at ff: the share r of the tap stage's drive that a DAC
may take is set at ss, where a current from kniq_bias's reference is largest against the tap's
unstarved 1-fin output stage, and the crossing time's scale t0 at the buffer input spreads about
3.4 times from ff to ss (design note "Duty DAC as a current-steering cell: range short within the
stall margin"). This attempt made the tap stage's phase-side output stage (NB2/PB2 of kniq_tap)
a current-starved inverter whose head and foot mirror VBPCP and VBNCP, the same lines the DACs'
feeds copy, so that r is a ratio of fins at every corner; and replaced the fixed 1.5 fF on the
buffer input by MOS gate capacitance, which does not follow c_scale. The ratio now holds and the
spread of t0 falls to about 1.25, but the sum of the two DACs' shares that the trim needs is still
larger than what the slow corner allows. Not landed; kniq_tap, kniq_ddac and kniq_sdac are as
they were.

**Runs** (scratch decks of bench act's chain, not committed: kniq_rx, three kniq_dcell with their
kniq_bandcap, the tap stage under test on the middle cell's outputs with a kit INVx1 on OUTL,
kniq_buf into 9 fF, kniq_bias; the cells of commit 2a3e5ff, transistors, no mismatch, 4 GHz, 50 %
input, 4 ns, the last 4 periods measured at vdd/2. In place of a DAC, one mirror device on the
buffer input: nmos_lvt l=40n on the sink's line, pmos_lvt l=40n on the source's, k fins, no code
logic. The starved stage: head pmos_lvt and foot nmos_lvt l=40n of 16 fins (8 I_U; I_U = 4 uA at tt
is a 2-fin unit of the bias contract), switches lvt l=20n. r = k / 16. "High" is the change of PH's
high time against k = 0, a sink shortening it and a source lengthening it.)

| Variant | r | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C | ss / ff |
|---|---|---|---|---|---|
| today's tap, 1.5 fF x c_scale, VCTRL held (bands 3 / 1 / 5) | sink 8 fins | -34.2 ps | -75.5 ps | -21.0 ps | 3.6 |
| starved from VBNCP / VBPCP, 2-fin switches, 1.5 fF x c_scale, same points | 0.5 sink | -42.5 | -70.6 | -27.6 | 2.6 |
| the same with MOS load (10 + 10 fins l=40n) | 0.5 sink | -40.8 | -52.0 | -36.0 | 1.44 |
| starved from the line's VBN / VBP (8 fins), 1.5 fF x c_scale, at the lock points | 0.5 sink | -32.3 | -48.1 | -21.6 | 2.2 |
| starved from VBNCP / VBPCP, 4-fin switches, MOS load 10 + 10, at the lock points | 0.5 sink / source | -35.5 / +37.0 | -40.8 / +41.8 | -32.2 / +34.4 | 1.25 |
| the same, MOS load 14 + 14 | 0.5 sink / source | -45.4 / +47.1 | -51.9 / +53.1 | -41.3 / +43.7 | 1.26 |

The lock points are where a cell's delay is an eighth of the period (31.1 to 31.3 ps at every
corner): band 3 at VCTRL 0.23 V (tt), band 2 at 0.262 V (ss), band 6 at 0.262 V (ff).
These are a VCTRL held where one cell's delay is an eighth of the period, not the loop's own lock:
the chain has no PFD or pump, so its figures hold none of the loop's static error, and every figure
of this note is at PH0's buffer output in that chain, not at the four phases of the whole IP.

- The line's own bias does not make t0 follow the period: the band that the loop picks at each
  corner moves the process's speed into the cells' capacitance, so the cells' current at lock,
  and a tap stage's copy of it, still follows the process.
- With 2-fin switches a stage starved to 8 I_U had no headroom at high r (ss, r = 0.625, MOS load
  14 + 14: the input rose only to 0.377 V). 4-fin switches mended that.
- The slow corner's limit is settling, not headroom: with 4-fin switches and the MOS load 10 + 10,
  at ss the buffer input rises to 0.448 V at r = 0.69, 0.398 V at r = 0.75 (0.065 V over vdd/2, less
  than the 0.07 V asked), and PH stops toggling at r = 0.81. Local diodes at half the current
  density (a 16-fin feed into a 32-fin diode a side, 32-fin head and foot, 6-fin switches, MOS load
  14 + 14) gave the same limit: 0.404 V at r = 0.69, a stop at r = 0.75.

**What the trim needs** (model runs, no transistors: kniq.coldstart.cold_start_time_s on the
committed tests/cases/params_CORNER.json, with the duty and shift tables and the slices' trips
scaled):
- The nominal cold start at 2 GHz ends done at every corner with the shift table at 0.5 of today's
  and parks (a shift code saturates after the retry) at every corner at 0.45 and below; with the
  duty table at 0.3 it still ends done. At ff half of today's shift table is +13.7 ps later (both
  edges) and -10.1 / -6.3 ps earlier (rise / fall).
- What sets that need is the slices' chopped spacing trips, +6.3 / -6.3 ps at SEL 2 / 3 (bench
  det_pp's figures in the parameter files; the nominal plant's own spacing errors are 0.024 ps):
  each spacing loop walks to both trips. With SEL 2 and 3's trips at half their values the shift
  table at 0.4 and at 0.3 ends done at every corner, and at 0.3 of their values a shift table at
  0.25 does.
- The logic bench (its 427 checks, RTL around the model's plant, on scratch copies of the
  parameter files with SEL 2 and 3's trips halved) had 18 failures beyond its 13 listed misses with
  today's duty table and 0.3 of the shift table, and 26 with 0.7 of the duty table: halving the
  trips is not shown to be enough for the whole bench.
- The logic bench needs some +-28 ps of high time at 4 GHz at ff (the 40 and 60 % inputs; with the
  earlier current-steering duty DAC's +14.7 / -18.8 ps it had 13 failures beyond its listed misses).

**The budget.** With the MOS load 14 + 14 at ff, +-28 ps of high time takes r of about 0.38, the
shift's +13.7 ps later about 0.35 and its 10 ps earlier about 0.35 to 0.4. The worst code pair puts
the duty DAC's and the shift DAC's currents on one edge together, so the trim needs about 0.73 to
0.78 of the drive where ss allows 0.69, with no margin on either need. A larger load raises the
reach at ff and the settling time at ss alike.

**State.** Attempt 4 of the range within the stall margin (attempts 1 to 3 in "Duty DAC as a
current-steering cell: range short within the stall margin"). Pending dac-range-short and
dac-current-steering. What the runs leave open: less need for shift, from a detector slice
whose chopped spacing trips lie nearer zero (the model runs above: half the trips, 0.3 of today's
shift span, which a shift share of about 0.2 gives at ff and leaves the duty DAC its 0.38 within
ss's 0.69); or a shift actuator that does not add to the duty DAC's current on the same edge (for
instance the shift as the starved stage's own current, which moves both edges and cannot stop the
phase, with the duty DAC's units scaled with it).

## Attempt 5: the shift one stage earlier, gated by the quadrature phase

Same scratch chain (five kniq_dcell here, so that a tap two cells after the one under test gives a
quadrature phase; lock points as above; transistors, no mismatch; ideal-share mirror devices, no
code logic). The phase side of the tap stage under test is two starved stages from VBNCP / VBPCP:
the first (midb) with 16-fin head and foot and 4-fin switches, MOS load 14 + 14 fins; the second
(bi) as above, MOS load 14 + 14. The duty current sits on bi as before; the shift current sits on
midb, a sink and a source of 6 fins (r = 0.375 of that stage's drive) through 4-fin slvt switches.

- **Gated by its own phase output** (as kniq_sdac is in the IP): alone the shift moves both edges
  by +11.0 / -21.4 ps at ff (earlier / later), +11.7 / -20.7 at tt, +12.3 / -16.0 at ss, the high
  time within 10 ps; but with the duty current at r = 0.5 the later shift stops the phase at ss
  (bi no higher than 0.331 V). The later current is switched off only by the edge that it delays:
  while PH stays low, midb is held from falling (0.089 V at its lowest) and the second stage never
  pulls bi up.
- **Gated by the tap's own input** (two kit inverters from the cell output): the shift moved the
  edges by 5 ps or less: not pursued.
- **Gated by the quadrature phase** (the buffered phase two cells later, at its middle codes): alone
  +11.8 / -12.2 ps at ff, +12.8 / -17.3 at tt, +14.4 / -21.8 at ss (the high time within 2 ps). With
  the duty current at r = 0.5 every sign pair toggles at every corner, the worst margin at ss:
  bi reaches 0.444 V (0.11 V over vdd/2) and falls to 0.181 V. The duty current alone then moves
  the high time -47.2 / +48.6 ps at ff, -52.3 / +52.8 at tt, -60.7 / +60.6 at ss. At r = 0.625 the
  later shift still stops the phase at ss (both signs of the duty current).

So a duty share of 0.5 on bi and a shift share of 0.375 one stage earlier, switched by a phase a
quarter period away rather than by the phase it moves, stall at no sign pair at 4 GHz in these
runs, and reach more than today's cells at the duty's lower end and the shift's cold-start need at
tt and ss (at ff the later shift, -12.2 ps, is short of the 13.7 ps by 11 %). Not built: what a
design on it needs, and was not done here, is a gate that the trim codes do not move (the buffered
quadrature phase moves with its own codes by tens of picoseconds against a quarter period of
62.5 ps at 4 GHz; the loop-side output of the tap two cells on does not), a first stage whose
switches do not load the cell output more than today's 1-fin inverter (the chain's 4-fin lvt
switches load it four times as much in fins, which moves the line's bands), the DAC cells
themselves (units, steering, monotonicity under mismatch), kniq_line's ports for midb and the
gates, and every bench and table that sees the phase side.

## Attempt 6: the first stage with today's input load

The chain of attempt 5 with the first phase-side stage's switches at 1-fin slvt, today's load on
the cell output, its head and foot at 8 fins (4 I_U) and a MOS load of 4 + 4 fins on midb; the
shift current 3 fins (r = 0.375 of that stage's drive), gated by the quadrature phase; the duty
current 8 fins (r = 0.5) on bi. Every sign pair toggles at every corner (worst at ss: bi up to
0.443 V with the duty's sink and the later shift, down to 0.198 V with its source and the later
shift):

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| shift alone, earlier / later (both edges, mean) | +11.0 / -21.6 ps | +13.1 / -27.5 ps | +10.2 / -15.4 ps |
| high time with the shift, largest change | 2.5 ps | 2.0 ps | 2.5 ps |
| duty alone, high time at the sink / source | -51.3 / +52.6 ps | -60.1 / +61.1 ps | -45.9 / +48.1 ps |

At ff this meets half of today's shift span (+13.7 ps later, 10.1 ps earlier at the rise) and
more than today's duty DAC at its lower end (-33.1 ps), 89 % of it at its upper end (+53.9 ps).
The cells, kniq_line's ports (midb of the four phase taps, a quadrature gate a phase that the
trim codes do not move: the loop side of t2n's tap for PH0, of t2p's for PH180, the phase side of
t4n's and t4p's taps for PH90 and PH270) and the benches that see the phase side were not built
in this attempt.

## Attempt 7: the cells on the chain

Cells of docs/attempts/trim-dacs-tap-stages.patch (applies to commit 191cde7; branch dac6 in this
repository): kniq_tap's phase
side in four stages (today's 1-fin slvt inverter on IN; a stage starved to 4 I_U into MIDB, MOS
load 4 + 4; a plain inverter, so that the second starved stage sees a sharp edge however MIDB
ramps; a stage starved to 8 I_U into OUTB), fed by a tap bias (a 16-fin feed a side on VBNCP /
VBPCP into a local 16-fin diode, 0.1 pF on each); the current-steering kniq_ddac rescaled to
4 I_U with MOS load 14 + 14 on OUTB; a new kniq_sdac on MIDB (a 1.5 I_U feed, binary units steered
into two magnitude diodes, a sink and a source a sign onto MIDB), its G on the loop side of the tap
two cells later (at tt that edge comes 60 to 65 ps from MIDB's edges on either side, a scratch probe
of the chain). Scratch decks of the chain (five cells, taps on every output used, codes from ideal
sources, 12 periods a code, the last 6 measured; transistors, no mismatch; not committed).

- With three stages (no plain inverter between the two starved ones) duty 511 with shift 0
  stopped the phase at ss: MIDB's ramp, slowed by the later shift, weakened the second starved
  stage against the duty DAC's source. The plain inverter between them mended it.
- The shift DAC's window logic first pulled its enables low in the sign that enables them (every
  code moved the rising edge only); mended.
- Sources and sinks switched onto MIDB left their internal nodes at a rail between windows, and a
  code's sign changed which nodes shared charge with MIDB: the step from code 63 to 64 was 1.42 /
  1.61 ps (tt / ff) against some 0.3 ps elsewhere. Dumps at the level MIDB has when an output next
  joins it brought it to 0.79 / 0.16 / 1.11 ps (tt / ss / ff). Outputs switched at their gates
  instead left the earlier side dead near the middle (its gates too slow at an LSB's current);
  lvt switches instead of slvt made the step larger, so leakage is not its cause; both outputs of
  both signs acting at every code (no sign logic) squeezed one device out at each rail and stopped
  the phase. The step's cause is not found.

With the dumps (the patch as committed), at 4 GHz every one of nine code pairs (the middle, the
four corner pairs, each DAC at an end with the other at its middle) toggles PH at every corner; the
buffer input comes nearest vdd/2 at ss: up to 0.484 V at duty 0 with shift 0 (0.151 V over vdd/2)
and down to 0.116 V at duty 511 with shift 127. Not run at 2 GHz. Tables of the chain against the
middle codes:

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| duty DAC, high time at 0 / 511 | -53.4 / +49.5 ps | -61.3 / +56.6 ps | -48.1 / +44.8 ps |
| duty DAC, one-code steps (sampled) | -0.07 to +0.53 ps | +0.02 to +0.38 ps | -0.06 to +0.50 ps |
| shift DAC, shift at 127 / 0 | +12.1 / -18.7 ps | +13.6 / -20.0 ps | +10.7 / -17.2 ps |
| shift DAC, one-code steps (sampled) | +0.13 to +0.79 ps | +0.14 to +0.42 ps | +0.11 to +1.11 ps |

The duty DAC steps back by up to 0.07 ps at code 257 (tt, ff): the sampled steps around its sign
change (255 to 258) are 0.19 / 0.16 / -0.07 / 0.53 ps at tt. The shift DAC is monotonic at every
sampled code and corner.

The model on these tables (the committed parameter files with their duty and shift tables
replaced, scratch copies): the nominal cold start at 2 GHz ends done in 2.064 / 1.956 / 1.820 us
at tt / ss / ff (today 2.084 / 1.908 / 1.908 us). The logic bench has 33 failures beyond its 13
listed misses: in most cold starts two spacing loops (PH0 to PH90 and PH180 to PH270) stop some
2 ps either side of their trips (+2.0 and -2.1 ps at tt, 2 GHz, allowed 0.71 ps), and the 3 GHz
cold start at ff is not done within 3 us. The trim stops across the shift DAC's step at the middle
code, where its PH0 and PH180 codes sit above 64 and PH90 and PH270 below (67 / 62 at tt); not
checked further.

Not run on these cells: mismatch, the whole IP (kniq_line and kniq_ana do not carry the tap bias,
MIDB or the gates yet), the random-jitter estimate (the tap stages are 0.268 of the 0.470 ps at ss
today, and the slower starved phase side and its bias add to them: model/kniq/noise.py does not
know the new nodes), power, and bench stall.
