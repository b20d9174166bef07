# Bench djit: the start of the run (bias settling, operating point, preset level)

**What failed.** The first djit deck started like the loop bench: from zero with the supplies
ramping (`uic`), VCTRL set by an initial condition and PRESET high. At tt_0.70V_25C the line gave
no T4 edge within 2.3 ns and VCTRL fell from 0.36 V to 0.30 V: VBNCP was still rising (0.14 V at
0.1 ns, 0.27 V at 2.2 ns), so the pump's buffer had too little tail current to hold VCTRL and the
line's fixed current was low. Waiting for the bias would cost some 3 ns of simulated time on every
run (about 75 s of CPU each with the whole IP).
Solving the operating point instead (supplies at vdd, input static, PRESET high) failed at some
preset levels (vpre = 0.41 V at tt: dynamic and true gmin stepping and source stepping failed, then
"Transient op failed, timestep too small") and passed at others. Clamping VCTRL by `.ic` during the
operating point let it converge, but then by different routes (gmin stepping at one level, the
transient operating point at the next), which started VCTRL either at the clamp or at the buffer's
own hold point: at ss_0.665V_100C two search runs 11 mV apart gave delays in the wrong order, and
the search stopped ("the line's delay does not fall with VCTRL").

**Cause.** The pump's MOS capacitors (on rep and dum) leave internal device nodes that the Newton
iteration finds singular (ngspice's warnings name n.xcp.nrep_cap#t and n.xcp.ndum_cap#di); gmin
stepping does not reach those OSDI-internal nodes. The clamp fights the pump's preset buffer, whose
hold point lies below its input: 9 mV below at 0.36 V, 24 mV at 0.42 V, 30 mV at 0.44 V (tt), 57 mV
at 0.48 V (ss), from this bench's operating points. The buffer is made for VMID (about 0.33 V), not
for the higher levels that the line needed before its tap stages.

**Fix.** `.option rshunt=1e12` (1 Tohm from every node to ground: 0.4 pA at 0.4 V, a drift of
0.05 uV on VCTRL over the run) and no clamp: the operating point then converged by dynamic gmin
stepping at every level tried (0.36 to 0.48 V, tt and ss), with VCTRL at the buffer's hold point
from t = 0. The search's variable is the buffer's input vpre; the bench prints VCTRL itself as
vlock_v, voids a search run whose VCTRL moves by more than 1 mV in its window, and voids the
ripple run when its line delay is more than 5 ps off half a period.

## A settling tail on PH180 and PH270

**What failed.** With the window starting 0.7 ns after PRESET's release, ss_0.665V_100C gave
dj_pp_ps = 4.52 ps (PH270), over the row's 4 ps. PH270's time-interval error over the first
ripple period sat up to 1.8 ps below its value in the later periods, decaying over some 5 ns;
from the second ripple period on its peak-to-peak was 2.77 ps. PH180 showed the same (0.3 ps at
tt); PH0, PH90 and the cell outputs t0p, t4p settled within a few cycles.

**Cause.** Not isolated. PH180 and PH270 come from bi180 and bi270, which the operating point
(static input) leaves high while bi0 and bi90 are low; the slow part lies between the cell outputs
and the phases (the tap stage's phase side, the DAC at code 0, whose dummy nets take their level
through keepers, and the buffer), not in the line or the bias, and not on VCTRL (which moved by
0.02 mV).

**Fix.** The window starts one ripple period (5 ns) after PRESET's release; the same ss run then
gives 2.78 ps (PH270). What is left of the tail over the window's first edges is about 0.1 ps (the second ripple period against the fourth in the first run).

## The settling wait cut to 3 ns

**What was measured.** The four-period window was moved earlier on the ripple runs' own waveforms
of the CI run of e7170f5 (each run 25.55 ns long, the window first at 5.3 to 25.3 ns): the worst
phase's peak-to-peak TIE over a 20 ns window starting 0.5 / 1 / 2 / 3 / 5 ns after PRESET's fall
was 2.475 / 2.157 / 1.886 / 1.886 / 1.890 ps at tt_0.70V_25C, 5.271 / 3.234 / 2.166 / 2.033 / 2.045
ps at ss_0.665V_100C and 1.535 / 1.535 / 1.443 / 1.443 / 1.445 ps at ff_0.735V_0C (PH270 each
time; the tail of PH180 and PH270 above). From 3 ns on the figure is within 0.012 ps of the 5 ns
one at every corner; from 2 ns it is not at ss (0.12 ps of tail).

**Change.** SETTLE_S is 3 ns: the ripple run is 23.55 ns in place of 25.55, some 8 % less of
bench djit's CPU, which is almost all the ripple run.

## Runs recorded in the datasheet before it was cut

Bench djit (`make sim BENCH=djit CORNER=...`, transistors; dj_pp_ps the worst phase's
peak-to-peak time-interval error under 10 mV pp of VDD ripple at 200 MHz, limit 4 ps), ps pp:

| Run | Corner | Band, VCTRL | PH0 / PH90 / PH180 / PH270 | t0p / t4p | VCTRL pp | CPU |
|---|---|---|---|---|---|---|
| commit f8d09b4 (the tap-stage line, the resized bias, one pump) | tt_0.70V_25C | 2, 0.252 V | 1.42 / 2.05 / 1.45 / 2.07 | 0.87 / 2.17 | 0.10 mV | 656 s |
| | ss_0.665V_100C | 1, 0.263 V | 1.96 / 2.70 / 2.01 / 2.78 | 1.01 / 2.54 | 0.13 mV | 589 s |
| | ff_0.735V_0C | 5, 0.304 V | 0.98 / 1.46 / 0.99 / 1.47 | 0.71 / 1.71 | 0.08 mV | 742 s |
| commit fc829be (cells at twice their fins, 0.65 fF a cell output, bias filters, the second pump and the quadrature DACs; `tclsh scripts/deck.tcl djit CORNER`) | tt_0.70V_25C | 2, 0.2435 V | 1.26 / 1.83 / 1.27 / 1.89 | 0.82 / 2.18 | 0.16 mV | 1280 s |
| | ss_0.665V_100C | 1, 0.2681 V | 1.51 / 1.96 / 1.57 / 2.04 | 0.73 / 1.91 | 0.19 mV | 1083 s |
| | ff_0.735V_0C | 5, 0.2974 V | 0.94 / 1.43 / 0.96 / 1.45 | 0.69 / 1.72 | 0.12 mV | 1310 s |

An ff run needed rshunt = 1e11 ohm for its operating point. VCTRL moved by about 0.1 mV pp,
some 0.03 ps at the line's gain: the error is the line's own supply sensitivity, growing along it
(t0p to t4p), plus each phase's tap stage and buffer; PH90 and PH270 come from the middle of the
line and carry more. The CI run of commit acef4ec (the window 3 ns after PRESET's fall, abstol
10 pA): 1.8869 / 2.0329 / 1.4426 ps at tt / ss / ff, PH270 the worst at each (design note "Benches:
Newton's current tolerance and the run time"); the planted VBP-filter fault's
copy gave 9.1603 / 7.0434 / 7.9642 ps there.
