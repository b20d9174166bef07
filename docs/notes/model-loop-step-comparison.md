# Bench loop: the model's step comparison does not pass on the first transistor run

**What failed.** The first `benches/model.py --loop` run at tt_0.70V_25C (scratch, `make sim
BENCH=loop`; benches/loop.py's band 4, ICP code 3 on both pumps, 40 ps input step at 22.5 ns)
stopped with "the loop run gives 72 cycles after the step, fewer than five model time constants
(143.6)": at band 4 the loop locks at 0.455 V, near the top of the pump's window (0.517 V), where
the line's gain is -103 ps/V and C is 202 fF, so a = 0.017 a comparison and the model's time
constant is 28.7 input cycles. An offline evaluation of the same run's waveforms (the bench's own
measurement functions on its files, the window cut to the 71 cycles there are) gave a model error
of about 100 %: the model, started from the transistors' VCTRL and error three logic cycles before
the step, drifts to +0.9 ps before the step and +1.4 ps after it, while the transistors drift from
-0.3 to -2.4 ps (VCTRL still rising 1.2 mV a cycle before the step: the transistor loop had not
settled in the 60 cycles since PRESET's release).

**Cause, as far as the runs show.** Two things the first run mixes: (1) the transistor loop is not
at its static error when the step comes, and its kick (about +0.34 ps, cycle +1 against cycle -1)
is small against the drift, so the figure's denominator is the drift; (2) the model's static error
differs in sign: from the pump sweep (code 3, kniq_cp alone) the down current exceeds the up
current by 1.9 % at 0.455 V (3 % at 0.48 V), which in the model moves the lock to FB late by about
0.7 ps, while the transistor loop settles towards FB early. The two pumps of the closed loop, the
PFDs' clear and the falling-edge PFD's own offset (its error is 0.4 ps further from zero than the
rising one's in the run) are not in the pump bench's single pump.

**Not fixed yet.** Next steps: run the loop in the band the band search picks (lock near VMID,
time constant about 10 cycles at tt with the table's code 2), with 100 or more cycles before and
150 or more after the step; measure the pump's mismatch with both pumps and both PFDs as in
kniq_ana, or take the static error and its drift from the run itself, and compare again. The row
loop.model_error_pct stays open until then.

**Later.** The run band is now the band rule's (lock well inside the window) and the model starts at
rest at the transistors' lock: design note "Bench loop: the model's step response against the
transistors" holds the attempts since and their figures.

## Runs recorded in the datasheet before it was cut

The run of this note as the datasheet kept it (`python3 benches/model.py --loop` through `make sim
BENCH=loop`, tt_0.70V_25C, band 4, ICP code 3; transistors): lock error 1.16 ps, wander 1.67 ps,
static error 0.38 ps, power 1.048 mW, step_peak 3.10 ps (the drift after the step; the kick itself
about +0.34 ps), within 0.02 ps of the loop bench's own run on the same circuit (design note
"Closed loop: the lock creeps near the top of the pump's window (tt, band 4)"). Since commit
0206b8e the bench prints the lock figures of such a run and no model_error_pct.
