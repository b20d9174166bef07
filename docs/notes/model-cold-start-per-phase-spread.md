# Bench model's cold start on the plant a phase: the slowest plants pass 3 us

**What failed.** The cold start at 2 GHz (RATE 0), the logic's mirror (KniqCtrl with the per-phase
trim) around the model's plant a phase (model/kniq/phaseplant.py) with each corner's committed
figures (tests/cases/params_<corner>.json: bench model's recorded runs for the loop, benches act
and det_pp for the DACs and slices), over the nominal plant and 200 fixed-seed plants
(model/kniq/coldstart.py: each phase's high time and PH90..PH270's rising edges with 3 ps sigma,
slice offsets 0.8 ps duty and 0.45 ps spacing, as scripts/trim_time.py draws them; at most 3000
CKL cycles a plant; model, scratch runs of model/kniq/coldstart.py on the mirror of the logic's
per-phase ports before they landed):

| Trim | | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|---|
| three spacing loops, slots of 4 + 4 cycles, two calm decisions | nominal; p90; slowest done | 2.360; 2.968; 3.288 us | 2.120; 2.696; 3.400 us | 2.008; 2.872; 3.384 us |
| | plants not done (of 200) | 1 (seed 61) | 2 (75, 155) | 4 (5, 96, 107, 152) |
| four spacing loops on the ring (commit 5ffb9e4: waits 3 / 3 / 4 / 4 by RATE, a count of 2, one calm decision) | nominal; p90; slowest done | 2.040; 2.496; 3.056 us | 1.824; 2.404; 3.148 us | 1.856; 2.600; 2.992 us |
| | plants not done (of 200) | 0 | 2 (75, 130) | 5 (5, 58, 96, 107, 152) |
| the trim as landed (its shift codes in register stages) | nominal; p90; slowest done | 2.084; 2.624; 2.920 us (bench model's own run) | 1.868; 2.468; 3.236 us | 1.908; 2.676; 3.080 us |
| | plants not done (of 200) | 1 (165) | 2 (75, 130) | 5 (5, 58, 96, 107, 152) |

The nominal plant meets the specification's 3 us at every corner (the row reads it), and so does
the 90th percentile. On the trim as landed the slowest plant that finishes passes 3 us by 0.236 us
at ss and 0.080 us at ff (tt's, in bench model's own run, is 2.920 us), and at every corner some
plants never finish: their trim neither settles nor saturates, and the start runs to its limit.
(The last rows: tt from bench model, `signoff sim signoff/kniq.toml model --corner tt_0.70V_25C`;
ss and ff from model/kniq/coldstart.py on the committed files.)

**Cause.** About 131 cycles (0.52 us) go to the bias wait, the band search's two passes and the
lock; the rest is the trim, in slots of a wait and a count, of which the spacing loops take half
once the duty searches have come down. A plant whose offsets put a search far from the middle code
takes more rounds at one LSB before every search is calm at once. The plants that never finish are
the ones of design note "Per-phase trim: plants that do not settle on the measured shift DAC", now
with the duty DAC's and the shift DAC's measured moves together; kniq_seq has no time-out on the
trim, so such a plant never reaches cal_fail either.

**Fix.** Not made here: the trim's schedule and its settled rule are kniq_pkg's Trim* constants
and the trim's algorithm (kniq_trim, TrimPP), outside this change; a time-out on the trim would turn
the plants that never finish into cal_fail, not into done. Bench model prints the figures each run
(cold_start_p90_us, cold_start_max_us: -1 while any plant does not finish;
cold_start_slowest_done_us), so that a change of the trim is measured on the same 200 plants.
