# Random jitter: the trim DACs and the phase path's loads

**What failed.** The random-jitter estimate (model/kniq/noise.py, bench model's rj_rms_ps) held
the line, the tap stages, the buffers with 8 fF and the bias only: neither the trim DACs on the
buffer inputs nor the detector slices on the phases were in its decks, and its fit of each
spectrum to white plus 1/f could not take the DACs' low-passed current. With the phase path as
kniq_ana has it (both DACs on every buffer input at the middle codes, each code bit through a kit
INVx1, the four slices at SEL 1, the receiver's two stages kicked) and the DACs' current measured
on a port of its own and used as measured through every alias (alias_psd), the estimate on the
cells of commit a25f05e gave:

| Run (transistor sensitivities and `.noise`, the combination an estimate) | tt | ss | ff |
|---|---|---|---|
| bench model, its own band and a (commit a25f05e) | not run | 0.925 ps | not run |
| bench noise, a = 0.065, bands 2 / 1 / 5 (scratch runs of a25f05e's tree) | 0.713 ps | 0.923 ps | 0.563 ps |
| of which the trim DACs | 0.509 | 0.686 | 0.409 |
| tap stages (phase side) | 0.288 | 0.425 (0.276 without the DACs) | 0.197 |
| phase buffers | 0.151 | 0.246 (0.109 without the DACs and slices) | 0.110 |

against 0.5 ps: the row, met before on an estimate that left these blocks out, was missed at
every corner. The edge of PH0 moved 3.18 ps per microampere of a slow current into bi0 at ss and
1.64 at tt (the ISF summed over the cycle).

**Cause.** Two, both on the buffer inputs, which the DLL does not see and whose codes are frozen
once the trim has settled:
1. The DACs' gate networks. Their gates hung on R-2R ladders of 250 kohm and dividers of 0.4 to
   2.2 Mohm with 1 to 2 fF: about kT/C on each gate, some 1.9 mV rms at 100 C (an estimate). The
   DAC devices' transconductance carries it into bi: `.noise` of phase 0's DACs alone, OUT held at
   0.3 V, ss, middle codes: the shift DAC 0.18 to 0.23 uA rms from 1 MHz to 2 GHz (0.06 uA with
   its resistors noiseless), the duty DAC 0.034 uA (0.019 uA). The spectrum is flat to some
   50 MHz and falls above 300 MHz: a slow current, which moves each edge by the slow sensitivity
   above.
2. The white noise of every device on a slow buffer input. The DACs' fixed capacitance and their
   standing currents slow bi's edge, so the tap stage's and the buffer's own white noise, and the
   DAC devices' own, act over a wide ISF (the tap stages' part at ss rose from 0.276 to 0.425 ps
   with the DACs in the decks); the slices' inputs load the phases.

**Fix, in five steps** (bench noise at a = 0.065 on scratch copies of the cells unless said; transistor
sensitivities and `.noise`, the combination an estimate):
1. The gate networks at a twentieth of their impedance (every ladder and divider resistor divided
   by 20, so every ratio and the DC transfer stand; 16-fin code drivers, so that a driver's
   resistance against a leg is the first cut's 1.5 %), 60 fF on each gate and 10 fF on each
   ladder's output: 0.717 ps at ss, the DACs 0.375 ps. What was left of the DACs was their devices'
   white noise (1.45 pA/sqrt(Hz) flat to 100 GHz at the shift DAC's port; its low-frequency part
   fell from 15.6 to 3.9 pA/sqrt(Hz)).
2. On attempt 1, everything on the buffer input k times the 1-fin design: the tap stage's
   phase-side inverters (NB1/PB1, NB2/PB2), kniq_buf's input stage, the DACs' output devices,
   switches and gb inverter, and kniq_ddac's Cbi so that the input's fixed capacitance (Cbi and
   the four wire loads) scales too. The buffer input's waveform, and so the edge moves that a code
   gives, stay; the white noise moves the edge 1/sqrt(k) as far. ss: k = 2 0.565 ps; k = 3
   0.504 ps (tt 0.424, ff 0.342); k = 4 with NB1/PB1 at 3 fins 0.482 ps; k = 4 0.465 ps (tt
   0.407, ff 0.331). With k = 3 and NB1/PB1 at 1 fin: 0.560 ps (midb's edge slows under NB2's
   larger gates).
3. Attempt 2 at k = 4 with 40 fF on each gate and 5 fF on each ladder output, so that a code step
   settles as before: 0.409 / 0.468 / 0.332 ps at tt / ss / ff (commit ba2cc9b). The larger tap
   input loads every cell output: bench model at ss then picked band 0 at 4 GHz and found no lock
   voltage in it. The band switch's fixed capacitor at 0.36 fF in place of 0.65 fF took that load
   out (commit 384c7cf), and the lock fell back to band 1 at 0.273 V at ss, where the cells are
   more starved than at 0.323 V and noisier: 0.490 ps at ss.
4. k = 5 and k = 6 (the fixed capacitor 0.26 and 0.17 fF): 0.468 and 0.451 ps at ss; k = 4 with
   kniq_buf's input stage at 16/16 fins (Cbi less its extra load): 0.474 ps. k = 6 with the input
   stage at 24/24 and Cbi 10.5 fF: 0.407 / 0.450 / 0.332 ps at tt / ss / ff (commit 86a7754), and
   bench model at ss 0.454 ps. But in the CI run of that design (commit 758c23b) bench loop missed
   model agreement at tt, 26.3 % against 20 % (9.4 % before; ss 8.3 %, ff 14.1 %): through the
   tap's phase-side inverters' gate-drain capacitance, six times larger, the phase side's swing
   reaches the cell outputs that the loop side shares, and the transistors' return after the
   40 ps step was some 1.8 times slower than the model's. Scratch runs of bench loop at tt: 8.4 %
   with the tap's phase-side input inverter (NB1/PB1) at 1 fin and the fixed capacitor 0.65 fF,
   12.3 % with 3 fins and 0.46 fF.
5. Attempt 4 with NB1/PB1 at 3 fins and the fixed capacitor 0.46 fF: the design in the IP (commit
   97d63b6). In the CI run of commit 5112809 (transistor sensitivities and `.noise`, the
   combination an estimate; bench model with its own loop gain) random jitter 0.420 / 0.468 /
   0.343 ps at tt / ss / ff; at ss the trim DACs 0.171, the tap stages 0.191, the buffers 0.079,
   the delay cells 0.304 and the shaping cell 0.173 ps: what is left is mostly the line's own.
   Model agreement 12.3 / 9.2 / 15.6 %.

The settling of a code step (scratch runs on the six-times DACs, codes through kit inverters, OUT
held at 0.35 V): within 0.1 to 0.6 % of the step after the trim's 8 ns wait at tt and 0.8 to
2.6 % at ss, against 0.0 to 0.4 % and 0.1 to 3.9 % before.

**What it costs.** The ladders and dividers draw twenty times their current and the buses'
standing currents are six times theirs: at the middle codes a duty DAC 37.5 uA and a shift DAC 198
to 205 uA from VDD at tt (2.2 and 25.5 to 26.7 uA before; scratch DC runs). The IP draws 2.14 /
1.66 / 3.05 mW at 4 GHz at tt / ss / ff (1.23 / 0.97 / 1.70 mW before; bench loop, CI), against
4 mW at tt. The trim's range moved (bench act `--part nominal` on the netlists of 97d63b6,
transistors): the duty DAC's high time at 511 / 0 +42.50 / -40.04 ps at tt, +57.94 / -50.62 ps
at ss, +35.71 / -50.30 ps at ff (+53.87 / -35.50, +74.53 / -53.26, +53.85 / -33.05 ps before),
the shift DAC's at 127 / 0 +19.91 / -22.11, +26.16 / -24.30, +14.17 / -19.77 ps (+22.53 /
-27.40, +28.32 / -22.59, +16.40 / -26.95 ps); the LSBs 0.162 / 0.212 / 0.168 ps of duty and
0.331 / 0.397 / 0.267 ps of shift (0.175 / 0.250 / 0.170 and 0.393 / 0.401 / 0.341 ps). At tt and
ff the longer-high-time reach falls short of the some +45 ps that the trim's budget asks at a 40 %
input at 4 GHz (verification notes, Trim error budget), though the model's plants there still
settle their duty loops (bench logic). The gates
no longer follow the buffer input's swing through the devices' gate-drain capacitance, which had
moved the currents with each edge. The shift table is better behaved (one-code steps in a ratio
of 4.93 at ss against 302, ss's falling edge monotonic): on the measured tables the trim's plants
that neither settle nor saturate are tt 3 / 4, ss 1 / 7, ff 8 / 7 of 200 in the two chops (tt
2 / 6, ss 5 / 4, ff 8 / 5 before), but at ff 6 / 4 plants saturate, where the shift's earlier
end is 14.2 ps (scripts/trim_time.py; tests/test_trim_time.py). Bench logic's listed misses went
from 13 to 20: the ss starts at 4 GHz now settle, some loops at ss and ff rest a little beyond
1.5 of the smaller shift step, and the tt start at 2 GHz with a 55 % input does not settle. The
buffer's 24/24 input stage loads bench buf's kit INVxp33 source so much that its input duty falls
to 43.2 / 35.8 / 46.1 % at tt / ss / ff: the present buffer's own duty offset is not measured, and
the parameter files keep the 2/2 stage's.

Bench act's DC staircase deck (mismatch) collapsed its time step at a code step at the shift
DAC's driver output with the 16-fin drivers and 25 kohm legs, at its largest step of 50 ps and at
the 25 ps of its retry; at 10, 5 ps (Gear) and 25 ps (trap) too, and it ran at 2 ps by Gear and by
trap (tt, seed 1, 300 ns of the deck): the deck's largest step is now 2 ps. Its mismatch part has
not been run on the present DACs.

**Not done here.** The codes in the estimate are the middle codes, every phase alike; the model's
nominal plants at 4 GHz settle within 11 duty LSB and 1 shift LSB of them at every corner (duty 245
to 249, shift 63 to 65, on the parameter files of commit 2b23d14; on the earlier ones within 16
and 1 at tt and ff, and the ss plant did not settle). The detector slices' comparators are not in
the estimate's decks (they load only the slices' outputs). The estimate's kick transient took some
8 minutes of CPU at ss with the phase path in it (some 1.5 before). Bench act's mismatch part,
bench stall and benches quad and duty were not run on the present phase path.
