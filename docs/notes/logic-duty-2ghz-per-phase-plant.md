# Logic bench on the plant a phase: a 40 or 60 % input at 2 GHz ends in cal_fail

**What failed.** The logic's mirror (KniqCtrl with the per-phase trim) around the model's plant a
phase (model/kniq/phaseplant.py, each corner's figures of tests/cases/params_<corner>.json), from
reset release: at 2 GHz a 40 % and a 60 % input end in cal_fail at every corner, after the trim
saturated, the sequencer retried once and the trim saturated again (3.50 to 3.68 us of model
time). The other 24 of the 30 duty starts (40 to 60 % at 2 and 4 GHz) reach done, but for ss at
4 GHz and 50 % (design note "Logic bench on the plant a phase: ss at 4 GHz does not settle").
Final duty codes at tt, 2 GHz, 40 %: DU 475 / 473 / 0 / 0 (a mirror-only run of the cases before
the RTL; bench logic runs the same cases on the RTL).

**Cause.** At 2 GHz a 40 % input gives PH0 and PH90 (the true taps) 200 ps of high time and PH180
and PH270 (the complement taps) 300 ps, 50 ps either side of half the 500 ps period (plus the
buffers' own +3.4 ps at tt). kniq_ddac moves a high time by +53.9 / -35.5 ps at tt, +74.5 /
-53.3 ps at ss and +53.9 / -33.1 ps at ff (datasheet, section "Trim actuators": bench act on one
buffer input at 4 GHz, transistors): the shortening end falls 11 to 17 ps short at tt and ff. At
ss it reaches, but the duty DAC's rising-edge move there (+28.2 ps later at code 0, -36.8 ps
earlier at 511) adds to the complement taps' own spacing error (PH180 rises at d T, 50 ps early)
and the trim saturates on its shift codes. At 4 GHz the same inputs ask for 25 ps, inside the
range at every corner. The plant takes bench act's 4 GHz moves at 2 GHz as well: at 2 GHz the
line's band is slower and the buffer input's edges slower, which moves an edge further for the
same current (not measured).

**Fix.** None in the logic: the duty lies outside the actuator's range, and cal_fail is the
design's correct outcome. The cases stay in bench logic as listed misses (their check is the
outcome, cal_fail after one retry), with pending row startup-duty-range. What would hold them: a
duty DAC with about 55 ps of shortening at 2 GHz (bench act at 2 GHz first, to see how far the
present cell already moves there), or a duty correction ahead of the line for the complement taps.
