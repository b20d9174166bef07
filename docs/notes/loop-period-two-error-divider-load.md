# Closed loop: a period-2 phase error from the divider's clock load

**What failed.** In a closed-loop run at tt_0.70V_25C of bench loop's deck with the per-phase
trim's cells on the buffer inputs (a study: design note "Per-phase trim in the whole IP: a first
closed-loop run"), the phase error at the rising PFD alternated from one input cycle to the next,
-1.60 and -2.23 ps, for a lock wander of 0.632 ps, where the landed IP's run of the same deck
rested at 0.023 ps. Leaving out the shift DACs, or the detector slices and their comparators,
left the same 0.63 ps (23 ns cuts of the deck).

**Cause.** kniq_div8's first stage is a TSPC flip-flop clocked straight from the tap output ref:
four gates of its devices sit on ref, and their channels (the stacked nodes st1_pu, st1_pd2,
st1_pd3, and the outputs st1_samp, st1_eval) are set by the stage's state, which toggles at every
rising edge of ref. The capacitance that ref drives therefore alternates from cycle to cycle, and
so does REF's edge at the PFD. The dummy dividers on fb, ref_n and fb_n do the same to their
taps; the PFD compares REF with FB through the states of two dividers whose relative phase the
start-up decides, and any change of the deck (here the cells on the buffer inputs) can flip it.
When the two toggle together the alternation is common to REF and FB and cancels (0.02 ps); when
they toggle apart it shows in full. The landed IP's wander at ss and ff in the CI run of commit
acef4ec (0.186 and 0.521 ps, against 0.023 ps at tt) was the same lottery: its waveforms are not
on this machine, but with the fix it fell to 0.016 and 0.011 ps (table below).

**Fix.** The divider clocked through a kit INVx1 from ref (a static inverter's input load does not
follow a toggling state), and on fb, ref_n and fb_n the same INVx1, loaded by another INVx1, in
place of the three dummy dividers (kniq_ana, commit of this note). In the study deck: 0.632 ->
0.005 ps pp of alternation (23 ns runs; with the three dummy dividers kept, each behind its own
INVx1, also 0.005 ps). The mean error moved from -1.91 ps to -2.49 ps (dummies as INVx1) and
-2.54 ps (dummy dividers behind INVx1s): the four taps' common load changed, and with it the
edges at the PFD. The loop deck loses three dividers (33 transistors and a kit BUFx2 each) for six
kit inverters.

**The landed IP with the fix** (bench loop, `signoff sim signoff/kniq.toml loop --corner C --out
DIR` at each corner on this tree, the three side by side, KNIQ_JOBS=1, transistors; against the
CI run of commit acef4ec, the dividers straight on the taps):

| Corner | Lock wander | Static error | Lock error | Worst spacing at the buffers | model_error_pct | Power |
|---|---|---|---|---|---|---|
| tt_0.70V_25C | 0.013 ps (0.023) | -2.45 ps (-1.92) | 2.45 ps (1.93) | 1.00 ps (0.70) | 58.3 % (27.2) | 1.031 mW (1.032) |
| ss_0.665V_100C | 0.016 ps (0.186) | +0.22 ps (+0.57) | 0.22 ps (0.64) | 1.73 ps (1.89) | 17.3 % (20.1) | 0.818 mW |
| ff_0.735V_0C | 0.011 ps (0.521) | -1.84 ps (-1.70) | 1.84 ps (2.08) | 0.65 ps (0.57) | 32.9 % (25.5) | 1.400 mW (1.403) |

The wander at ss and ff falls by a factor of 12 and 47: those two were the same lottery, drawn the
other way. Every lock row is met as before. The static error moves by -0.53, -0.35 and -0.14 ps,
and the model's step response agrees less at tt and ff: bench model's PFD block deck drives REF
and FB from kit INVx2 pairs with no tap load, and its zero of charge (-1.93, +0.21, -2.42 ps at the
loop's lock voltages) now lies further from where the loop rests at tt (-2.45 ps) and ff (-1.84
ps) than before (-2.06 against -1.92 ps at tt). Bench djit at tt on this tree: dj_pp_ps 1.8869
ps, the CI run's figure to the digit (its deck leaves the divider out, and keeps the new inverters).
Bench loop's CPU on this tree: 1210 s (tt), 1265 s (ss), 1540 s (ff, with the 4 ps start that
stops and the 3 ps run), against 1280 s for the same bench at tt on the tree before, run earlier
on the same machine under a similar load.

At tt on this tree the loop did not come back to its error after the step: it rested at -1.06 ps
in place of -2.45 ps, which is most of the model's 58.3 % there (design note "Closed loop: a second
resting state after the step, which moves with the static error").
