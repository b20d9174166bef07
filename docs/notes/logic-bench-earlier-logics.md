# Logic bench on the earlier logics: the pair-mode logic, and the per-phase logic on a stand-in plant

**What the designs were.** Before the per-phase trim entered the logic, kniq_ctrl carried the
pair-mode corrections (kniq_integ and one detector bit): a duty integrator a pair driving
antisymmetric codes (dac_c = -dac_a, dac_d = -dac_b) and a quadrature DAC code from a two-point
search (design notes "Corrections: the first quadrature integrator ran to the end of its range in
every run" and "Quadrature: the duty DAC cannot trim the quadrature error"), SEL 2 and SEL 3 going
on as a drift check once settled (design note "Logic: a loss of lock that leaves EARLY steady is
no longer seen once the trim has settled"). Its budget: four slots of 4 + 8 cycles a round, 555 cycles, 2.22 us at 2 GHz. The
per-phase logic (kniq_trim) first ran in bench logic on a stand-in plant, before the model's plant
a phase existed. Every figure below is bench logic (cocotb 2.1 on Icarus 13, the RTL closed around
the model's plant with the Python mirror beside it every cycle): model plant, not transistors.

**Pair-mode logic, bench logic at commit d5b57bb** (`signoff sim signoff/kniq.toml logic`; the
plant model/kniq/plant.py with its quadrature DAC, the committed parameter files, the buffer-input
DACs' tt figures at every corner; the pump held to its window): 177 checks, 0 failures,
reset_unknown_outputs 0, 29 s of CPU. Cold start, reset release to done, d5b57bb / on the
random-jitter design's parameter files and pump-current table (the CI run of commit 49a4df2, 177
checks, 0 failures; a scratch run on the files of commit fc829be gave the same):

| | 2 GHz | 3 GHz | 4 GHz |
|---|---|---|---|
| tt_0.70V_25C | 2.024 / 2.072 us | 1.291 / 1.323 us | 0.924 / 0.948 us |
| ss_0.665V_100C | 1.936 / 1.984 us | 1.232 / 1.232 us | 0.924 / 0.948 us |
| ff_0.735V_0C | 1.896 / 1.848 us | 1.381 / 1.349 us | 0.992 / 0.968 us |

The d5b57bb run, after trim: duty errors within one LSB of the detector's trip (SEL 0 and 1 at
+0.09, -0.43 and +0.32 ps of high time at tt, ss and ff, LSB 0.82 ps), the quadrature code within
1.5 LSB of the mean of its two trips (+0.18, +0.18, -0.01 ps, LSB 0.23 ps), trimmed spacing errors
-1.14 to +0.44 ps (tt), -1.28 to +0.49 ps (ss), -0.84 to +0.74 ps (ff). Out of range: 0.61 GHz at
tt and 51.6 GHz at ff ended in cal_fail with every code parked (each rate 25 % beyond any band's
reach over 0 to VDD in the table's linear extrapolation; at ff band 0 extrapolates to 12 ps at
VDD). Loss of lock at ff: 4 -> 1.8 GHz seen after 97 cycles (relock in band 15 in 2.062 us), 2 ->
4 GHz after 23 cycles (band 5 in 0.972 us). EARLY and DET flipped in 5 % of the cycles (tt): done in
2.024 us at 2 GHz and 0.924 us at 4 GHz, trimmed as without; the mirror alone with 10 % flips over
the three parameter files and three seeds took up to 734 cycles, 2.94 us, at 2 GHz.

With the pump-current table fixed (commit ee84a30): 181 checks (TBL_DATA read at all 64 indices, a
write to it refused and flagged, every pump code set through bypass), 0 failures, the same nine
cold starts; the RTL of commit 6aaafa7 (scratch copy, same command) 177 checks, 0 failures. A scratch
lockstep run of commit ee84a30 against commit 6aaafa7 with every register reset found no output
that differed over 1,600,000 cycles (not committed; not repeated on the per-phase logic).

**Pair-mode logic with the band search on both PFDs' EARLY** (`signoff sim signoff/kniq.toml logic
--corner tt_0.70V_25C`, KNIQ_JOBS=1, commit 1b5e9cd, 2 min 10 s of wall, bench_cpu_s 123.3): 404
checks, 0 failures, 12 listed misses (commit 7a11ffe, before the test of hold and restart in the
search's second pass: 397 checks, the same otherwise). Cold start at 50 %, one search -> two:
2.072 -> 2.424 / 1.323 -> 1.499 / 0.948 -> 1.036 us (tt, 2 / 3 / 4 GHz), 1.984 -> 2.248 / 1.232 ->
1.349 / 0.948 -> 1.036 us (ss), 1.848 -> 2.024 / 1.349 -> 1.584 / 0.968 -> 1.100 us (ff). The 24
cold starts at 40, 45, 55 and 60 % (2 and 4 GHz, the three parameter files) each found the band
within one of the band nearest half a period, declared lock, and then ended done (within 3 us: 55 %
at 2 GHz in 2.248 to 2.376 us; 45, 55 and 60 % at 4 GHz in 0.896 to 1.232 us) or, where the duty lay
beyond the DACs' +-31, in cal_fail with both duty codes at +-31 (12 listed misses: 40, 45 and 60 %
at 2 GHz and 40 % at 4 GHz, every corner). Bands found: 8 / 5 / 14 or 15 at 2 GHz (tt / ss / ff), 3
/ 1 / 5 at 4 GHz, whatever the duty; done cases with duty errors -0.52 to +0.80 ps of high time
(LSB 0.82 ps); at 60 % and 4 GHz (and 55 % at 2 GHz) the duty codes ended at or next to -31. Hold and
restart in the second pass (tt, 2 GHz, 40 %): frozen for 40 cycles, then from the first pass at
band 1 to band 8, the RTL and the mirror equal every cycle. Bench model's cold start on the blocks
(`signoff sim signoff/kniq.toml model --corner tt_0.70V_25C` at commit 7a11ffe, transistor block
runs, 886 s of CPU): 2.376 us at tt (bands 2 at 4 GHz and 8 at 2 GHz unchanged; band_trials 6 and
14); before the second search 2.02 / 1.98 / 1.61 us at tt / ss / ff (commits 2233236, 8e8254a,
af5808e; at ff 2 GHz was still early at VMID in band 15, which locked there at 0.328 V). The 30
cases' table by input duty is in design note "Band search: the balance lay at the input's duty,
not at half a period".

**Per-phase logic on the stand-in plant** (`signoff sim signoff/kniq.toml logic --corner
tt_0.70V_25C`, KNIQ_JOBS=2, commit fcb2183, 2 min 37 s of wall, 154 s of CPU). The plant:
AnalogPlant (its loop, EARLY and EARLY_N, its phases at codes 0) with tests/logic/standins.py's
PerPhaseStandin for the per-phase part: straight-line DACs of 0.3 ps of high time a duty code and
0.25 ps of edge a shift code, four ideal slices with fixed offsets of up to 0.5 ps, no settling.
361 checks, 2 failures, 20 listed misses, reset_unknown_outputs 0; the RTL and the mirror equal on
every output every cycle in all 43 compared runs. Cold start at 50 %: 2.104 / 1.443 / 0.944 us
(tt, 2 / 3 / 4 GHz), 1.864 / 1.077 / 0.956 us (ss), 1.668 / 1.493 / 1.082 us (ff). The two failures:
the noisy cold start (5 % flips) at 2 and 4 GHz not done within 3 us (design note "Logic bench: DET
flips at 5 % take the per-phase trim past 3 us"). The listed misses: 18 inputs of 40, 45, 55 or
60 % (2 GHz at all four, 4 GHz at 40 and 60 %, every corner) ended in cal_fail, their PH180 and
PH270 rising (d - 1/2) T from their quarter-period places, 12.5 to 50 ps, beyond the stand-in's
63 shift codes (15.75 ps); 4 GHz at 45 and 55 % ended done (0.89 to 1.35 us); 59.6 GHz at ff ended
done, not in cal_fail (the loop railed, the lock detector locked on a steady EARLY, and the
stand-in reads spacings modulo a 16.8 ps period that its shift DAC spans); 0.61 GHz at tt ended in
cal_fail, every code parked; the loss of lock 4 -> 1.8 GHz at ff was not seen (design note "Logic:
a loss of lock that leaves EARLY steady is no longer seen once the trim has settled"), 2 -> 4 GHz
was, with its relock.

**What replaced them.** kniq_trim in kniq_ctrl (since commit fb65a4e the logic that bench loop
runs) and the model's plant a phase (model/kniq/phaseplant.py), on which bench logic runs today.
The layout of the pair-mode logic: design note "Layout: the detailed router's time".
