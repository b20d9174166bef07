# Bench model's cold start on the plant a phase: the slowest plants pass 3 us

**What failed.** The cold start at 2 GHz (RATE 0), the logic's mirror (KniqCtrl with the per-phase
trim, TrimPP as it stood before the trim's RTL landed) around the model's plant a phase
(model/kniq/phaseplant.py) with each corner's committed figures (tests/cases/params_<corner>.json:
bench model's recorded runs for the loop, benches act and det_pp for the DACs and slices), over
the nominal plant and 200 fixed-seed plants (model/kniq/coldstart.py: each phase's high time and
PH90..PH270's rising edges with 3 ps sigma, slice offsets 0.8 ps duty and 0.45 ps spacing, as
scripts/trim_time.py draws them; scratch runs of the same code on the mirror of the logic's
per-phase ports, model):

| | nominal | p90 | slowest that reached done | plants not done (of 200) |
|---|---|---|---|---|
| tt_0.70V_25C | 2.360 us | 2.968 us | 3.288 us | 1 (seed 61) |
| ss_0.665V_100C | 2.120 us | 2.696 us | 3.400 us | 2 (75, 155) |
| ff_0.735V_0C | 2.008 us | 2.872 us | 3.384 us | 4 (5, 96, 107, 152) |

The nominal plant meets the specification's 3 us at every corner (the row reads it), the 90th
percentile by 0.03 to 0.30 us; the slowest plants that finish pass it by 0.29 to 0.40 us, and some
plants never finish: the trim neither settles nor saturates, and the start runs to its limit.

**Cause.** About 131 cycles (0.52 us) go to the bias wait, the band search's two passes and the
lock; the rest is the trim: 459 cycles (1.84 us) on the nominal tt plant, up to some 690 cycles on
the slowest, in slots of 8 cycles (4 of wait, 4 of count) of which the spacing loops take half
once the duty searches have come down. A plant whose offsets put a search far from the middle code
takes more rounds at one LSB before the fourteen searches are calm together. The plants that never
finish are the ones of design note "Per-phase trim: plants that do not settle on the measured shift
DAC", now with the duty DAC's and the shift DAC's measured moves together; kniq_seq has no time-out
on the trim, so such a plant never reaches cal_fail either.

**Fix.** Not made here: the trim's schedule and its settled rule are kniq_pkg's Trim* constants
and the trim's algorithm (kniq_trim, TrimPP), outside this change; a time-out on the trim would turn
the plants that never finish into cal_fail, not into done. Bench model prints the figures each run
(cold_start_p90_us, cold_start_max_us: -1 while any plant does not finish;
cold_start_slowest_done_us), so that a change of the trim is measured on the same 200 plants.
