# Random jitter, attempt 3: a fixed capacitor for the load that did not grow

**What was changed** (on top of attempts 1 and 2: the bias filters, and the cells, band
capacitors and receiver at twice their fins; design notes "Random jitter, attempt 1: filter
capacitors on the bias (VBNCP, VBP, VBN)" and "Random jitter, attempt 2: twice the cells' current
and devices, band capacitors doubled"). kniq_bandcap got a fixed capacitor on each output, for the
part of a cell output's load that does not grow with the cells (the tap stage's input, the wire,
the switch nodes' own capacitance in series with each bit's capacitor). A first value of 1.0 fF
made the line 5 to 9 ps slower than the earlier design at VMID in bands 0 to 5 (bench model, tt:
band 4 154.9 ps against 146.8 ps), which would have put band 4's 4 GHz lock, the loop bench's at
tt, above the pump's window (an extrapolation of that run's table; the loop run was stopped);
bench line at ss_0.665V_100C, 100 C, gave 0.65 to 4.77 GHz there. The attempt's value is 0.65 fF
(about 21 ps a femtofarad at VMID, bench model, tt).

**The runs** (0.65 fF; `tclsh scripts/deck.tcl BENCH CORNER`, DECK_TEMP for the line's 0 and
100 C; transistors for the blocks, the model's figures from the model with their parameters):

| Bench, corner | Figures |
|---|---|
| model, tt_0.70V_25C | rj_rms_ps 0.434 (PH270; delay cells 0.284, tap stages 0.195, bias VBP 0.170, shaping cell 0.160, bias VBN 0.092, phase buffers 0.073 ps); band 2 at 4 GHz, lock 0.2425 V, -242 ps/V; bandwidth 54.6 MHz (4 GHz), 43.1 MHz (2 GHz); bias path delay 175 ps; cold start 2.02 us. Band delays at VMID: band 0 74.1, band 2 106.0, band 3 126.0, band 4 147.9, band 15 386.2 ps (earlier design 75.7, 107.6, 125.7, 146.8, 381.0 ps) |
| model, ss_0.665V_100C | rj_rms_ps 0.470 (delay cells 0.299, tap stages 0.268, shaping cell 0.172, bias VBP 0.109, phase buffers 0.108, bias VBN 0.075 ps); band 1, lock 0.2678 V; bandwidth 36.3 / 35.9 MHz; bias path delay 273 ps; cold start 1.98 us |
| model, ff_0.735V_0C | rj_rms_ps 0.335; band 5, lock 0.2967 V; bandwidth 48.4 / 41.4 MHz; bias path delay 100 ps; cold start 1.85 us |
| line, tt, 0 C | window 0.115 to 0.522 V; 0.91 to 7.32 GHz; overlap 66.8 % (earlier design 0.92 to 7.09 GHz, 70.5 %) |
| line, tt, 100 C | window 0.148 to 0.502 V; 1.03 to 6.80 GHz; overlap 57.5 % (earlier 1.04 to 6.58 GHz, 62.3 %) |
| line, ss, 0 C | window 0.111 to 0.489 V; 0.60 to 5.59 GHz; overlap 48.7 % (earlier 0.61 to 5.59 GHz, 52.8 %) |
| line, ss, 100 C | window 0.144 to 0.468 V; 0.67 to 5.25 GHz; overlap 34.0 % (earlier 0.68 to 5.24 GHz, 39.5 %) |
| line, ff, 0 C | window 0.121 to 0.553 V; 1.45 to 9.57 GHz; overlap 77.0 % (earlier 1.46 to 9.02 GHz, 80.8 %) |
| line, ff, 100 C | window 0.155 to 0.534 V; 1.63 to 8.82 GHz; overlap 70.2 % (earlier 1.64 to 8.30 GHz, 73.9 %) |
| djit, tt | dj_pp_ps 1.89 (PH270; band 2; earlier design 2.07 ps) |
| djit, ss | dj_pp_ps 2.04 (band 1) |
| djit, ff | not run (the check ran out of time) |
| loop, tt | band 4, ICP code 3: start error +24.5 ps, lock error 1.65 ps, wander 2.65 ps, static error -0.49 ps, power 1.198 mW (earlier design 1.048 mW) |

The by-source parts come from each run's noise folder through the module's analysis (worst
phase). The ICP table generator (scripts/icp_table.py), fed with parameter files written by
scripts/params.py from these three bench model runs (in a scratch copy, not committed), would move
rate 0's bands 4 and 5 from code 2 to 3; the committed table and parameter files stay with the
cells as they are.

**What failed.** Bench loop at tt_0.70V_25C (band 4, the loop bench's table) missed the wander
row: lock_wander_ps 2.65 against 2 ps (lock error 1.65 ps, start error +24.5 ps, power 1.20 mW;
the earlier design: wander 1.69 ps, lock error 1.15 ps, 1.05 mW, in the CI run of 808a07a). Cause:
in band 4 the lock sits near the top of the pump's window (VCTRL 0.429 V 30 cycles after the
release, 0.459 V at the step, 0.465 V at the end of the run), where the pump's up current exceeds
its down current and VCTRL keeps creeping up; the phase error follows the creep through the line's
gain (30 mV over the last 30 cycles before the step, with the model's -119 ps/V at the lock about
3.6 ps), and crossed zero about 16 cycles before the window's end, falling about 0.13 ps a cycle
(the earlier design's wander over the same 20 cycles was 1.69 ps; design note
"Closed loop: the lock creeps near the top of the pump's window (tt, band 4)" records that its error
crossed zero before the step and kept creeping too). The doubled
line locks band 4 lower in VCTRL than the earlier one (the loop bench's model lock 0.441 V; bench
noise's lock search on the earlier design found 0.456 V), where the line's gain is steeper, so the same kind of creep moves the phase faster. The
creep is the loop bench's band rule's weak point (open list: loop-band-rule); the band search's
own band at tt (2) locks at 0.275 V, mid-window. Since a cell change lands only when every one of
the checks passes, the cells were left as they were; the attempt stays here with its figures.

**What was not reached.** The tap stages are the next source (0.19 ps at tt, 0.27 ps at ss, as
large as the five delay cells at ss): their 1-fin first inverters see the cells' slow edges. And
in band 4 at tt the loop bench would need the band search's band, or a band rule that keeps the
lock inside the pump's window, before a line of this kind can pass the wander row.

**A later run with the band rule.** The attempt's change as this note and attempts 1 and 2
describe it (every nfin of kniq_dcell and kniq_rx and every device and capacitor of kniq_bandcap
doubled, 0.65 fF times c_scale from each band-switch output to VSS, 0.5 / 0.3 / 0.2 pF times
c_scale on VBNCP to VSS, VBP to VDD and VBN to VSS, the estimate's bias window 6.2 periods with 8
lags), made again on a scratch copy of commit fcc9acb, whose bench loop takes its band by the band
rule: `tclsh scripts/deck.tcl loop tt_0.70V_25C` (transistors) gave band 2, start -17.3 ps, lock
error 7.30 ps, wander 0.017 ps, static error -7.30 ps, power 1.04 mW, model_error_pct 97.3 % (the
model's kick 0.62 ps against the transistors' 0.45 ps, time constant 6.1 cycles). The lock rows at
tt hold with this line in the band the rule takes; its static error is 2.3 ps larger than the
present design's (-4.97 ps), and the model's agreement is worse. Not run: bench loop at ss and ff,
djit at ff, the whole sign-off; the cells stay as they were.

## Landed

The change as the paragraph above describes it, made on commit be4d58d (bench loop taking its band
by the band rule, the PFDs with their clear port, two pumps, the quadrature DACs): commit fc829be
(the netlists; headers, data and documents in the commit that follows). Runs at that commit,
transistors for the blocks, the model's figures from the model with their parameters, the
estimate a model; `signoff sim signoff/kniq.toml BENCH --corner C --out build/signoff/RUN` for
bench loop and for bench model at tt, `tclsh scripts/deck.tcl BENCH C` (DECK_TEMP for the line's
other temperature) for the rest; every log checked for aborted runs:

| Bench, corner | Figures (limits) |
|---|---|
| model, tt_0.70V_25C | rj_rms_ps 0.434 (0.5; PH270; delay cells 0.285, tap stages 0.195, bias VBP 0.169, shaping cell 0.160, bias VBN 0.091, phase buffers 0.073, taps' loop side 0.039 ps); bw 43.1 MHz at 2 GHz (band 8), 54.6 MHz at 4 GHz (band 2, lock 0.2425 V, -242 ps/V) (20 to 100); cold start 2.02 us (3); bias path delay 175 ps |
| model, ss_0.665V_100C | rj_rms_ps 0.470 (delay cells 0.299, tap stages 0.268, shaping cell 0.172, VBP 0.109, buffers 0.108, VBN 0.075 ps); bw 46.4 MHz at 2 GHz (band 5 at the regenerated table's code 3; 35.9 MHz at code 2 in the run before), 36.3 MHz at 4 GHz (band 1, 0.2678 V); cold start 1.98 us; bias path delay 273 ps |
| model, ff_0.735V_0C | rj_rms_ps 0.335 (delay cells 0.220, VBP 0.175, shaping cell 0.120, VBN 0.088, tap stages 0.088, buffers 0.049 ps); bw 41.4 MHz (band 15), 48.4 MHz (band 5, 0.2967 V); cold start 1.85 us; bias path delay 100 ps |
| line, tt, 0 / 100 C | 0.91 to 7.32 GHz, overlap 66.8 %; 1.03 to 6.80 GHz, 57.5 % (range_low 2 GHz, range_high 4 GHz, overlap 10 %) |
| line, ss, 0 / 100 C | 0.60 to 5.59 GHz, 48.7 %; 0.67 to 5.25 GHz, 34.0 % |
| line, ff, 0 / 100 C | 1.45 to 9.57 GHz, 77.0 %; 1.63 to 8.82 GHz, 70.2 % |
| line --skew, tt 25 C / ss 100 C / ff 0 C | tap skew 0.08 / 0.07 / 0.02 ps (the deck's start mended: design note "Line bench: the --skew deck wired the PFDs without their clear port, and ramped the supplies past the bias filters") |
| djit, tt / ss / ff | dj_pp_ps 1.89 (band 2) / 2.04 (band 1) / 1.45 ps (band 5) (4 ps) |
| loop, tt_0.70V_25C | band 2: start -17.27 ps, lock error 7.30 ps (10), wander 0.017 ps (2), static error -7.30 ps, power 1.040 mW (4), model_error_pct 97.3 % (20; model kick 0.62 ps against 0.45 ps) |
| loop, ss_0.665V_100C | band 1: start -3.80 ps, lock error 4.08 ps, wander 0.025 ps, static error -4.06 ps, power 0.824 mW, model_error_pct 37.3 % (model kick 0.00 ps against 0.09 ps) |
| loop, ff_0.735V_0C | band 4: start -21.71 ps, lock error 6.38 ps, wander 0.025 ps, static error -6.37 ps, power 1.411 mW, model_error_pct 47.4 % (model kick 1.99 ps against 0.99 ps; the 4 ps time step stopped, rerun at 3 ps) |
| djit at tt on a copy with the planted fault vbp_filter_to_vss | 9.04 ps: caught (its patch's context follows the new filter lines) |

Every row that was met before is met at every corner, and random_jitter is met at all three. Not
met as before: model_agreement, further off than on the earlier design (40.6, 16.1, 33.3 %). The
static error at tt grew from -4.97 to -7.30 ps.

Data that follows the cells: the parameter files (scripts/params.py run on the three bench model
runs, the tap-skew figures of the --skew runs), and the pump-current table (scripts/icp_table.py:
rate 0's bands 4 and 5 from code 2 to 3, as expected). Bench logic on them (`signoff sim
signoff/kniq.toml logic`, the RTL closed around the model's plant): 177 checks, failures 0, reset
unknown outputs 0; its cold starts at 2 GHz 2.07 (tt), 1.98 (ss) and 1.85 us (ff).

Not run on this design: bench noise (the design aid) and the phase-noise plot, the tuning-curve
plot, bench line_mismatch, benches det, dac, quad and duty (bench det includes kniq_bias, whose DC
point the filters do not move; the parameter files keep the detector's and the DACs' figures of the
earlier runs), doubled wire loads, and the whole sign-off.

## Runs recorded in the datasheet before it was cut

Figures of the earlier design (cells at half these fins, no bias filters) that the datasheet kept
beside the present ones:
- Bench line (transistors, commit 569758a): the ranges and overlaps in the table above; at the
  4 GHz lock of the --skew runs, tap skew 0.46 (tt), 0.25 (ss) and 0.39 ps (ff), duties 47.8, 46.4
  and 48.5 %, the line's power 179.9, 139.4 and 249.5 uW at 4 GHz.
- Bench model (transistor block runs, the figures from the model; commits 2233236 at tt, 8e8254a at
  ss, af5808e at ff): bandwidths 44.8 / 55.5 MHz (tt, 2 / 4 GHz), 39.3 / 39.4 MHz (ss), 43.9 /
  49.0 MHz (ff); cold start 2.02, 1.98 and 1.61 us; rj_rms_ps 0.70 (tt) and 0.71 ps (ss), ff not run;
  bias path delay 12.1, 14.1 and 10.4 ps.
- Bench noise in the loop bench's run bands (`make sim BENCH=noise CORNER=...`, commit 6f8231b with
  the tap stages of commit f9e8734, the bias sized for matching; transistors for the sensitivities
  and the noise, the combination a model, a = 0.065): worst phase 0.46 ps at tt (band 4, 0.456 V,
  -93 ps/V; PH0 / PH90 / PH180 / PH270 0.32 / 0.42 / 0.34 / 0.46 ps), 0.69 ps at ss (band 1,
  0.270 V, -186 ps/V; 0.49 / 0.65 / 0.53 / 0.69), 0.33 ps at ff (band 8, 0.543 V, -46 ps/V; 0.22 /
  0.31 / 0.25 / 0.33); without the loop 0.45 / 0.68 / 0.33 ps; 284 / 339 / 313 s of CPU. Parts of
  PH270: delay cells 0.30 / 0.42 / 0.23, VBP 0.23 / 0.37 / 0.16, shaping cell 0.17 / 0.24 / 0.13,
  tap stages 0.16 / 0.27 / 0.09, VBN 0.10 / 0.15 / 0.07, phase buffers 0.07 / 0.11 / 0.05 ps (tt /
  ss / ff). Flicker corners of the ports 0.3 to 1.6 MHz (cells and bias), up to 5 MHz (tap stages),
  3.5 to 16 MHz (buffers): with and without the loop differ by 1 to 2 %.
- On the first tap structure (commit 80a25f3, the bias of 2-fin mirrors, band 3) the same bench gave
  0.96 (tt), 1.06 (ss) and 0.96 ps (ff), 0.78 to 0.83 ps of it from VBP alone; the bias sized for
  matching (16 times the current and fins, design note "Bias: threshold mismatch of its 2-fin mirrors
  spread the line's delay") took the bias part down about four times.
- Bench djit on the earlier design, and at ff on this one (1.45 ps at commit fc829be, where this
  note's table says "not run"): design note "Bench djit: the start of the run (bias settling,
  operating point, preset level)", its last part.
- Of the list "Not run on this design" above: the tuning curves and the phase noise by source were
  made again at tt from benches line and noise on commit 8c20f8a (docs/plots, commit 2a3e5ff).

Removed from the tree at commit 0a14e7e: `benches/det.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
