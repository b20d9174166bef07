# Random jitter, attempt 1: filter capacitors on the bias (VBNCP, VBP, VBN)

**Where the estimate stood.** Bench noise (`benches/noise/noise.py`, model/kniq/noise.py) at
tt_0.70V_25C in the band that bench model's band search picks at 4 GHz (band 2, VCTRL of lock
0.2513 V, a = 0.075 a cycle, `tclsh scripts/deck.tcl noise tt_0.70V_25C 1 --band 2 --vguess 0.25
--a 0.075`; transistors for the sensitivities and the noise, the combination a model) gave
0.695 ps for the worst phase (PH270) against the row's 0.5 ps; bench model's figure for the row
was 0.70 ps. By source (rms, loop applied): bias VBP 0.46, delay cells 0.40, shaping cell 0.22,
tap stages 0.19, bias VBN 0.15, phase buffers 0.07, the tap stages' loop side 0.03 ps. Split of the
same run into white and flicker parts (the port spectra's fit W + F/f) and into the bands below and
above 50 MHz (the loop's bandwidth is about 45 to 55 MHz): every source is white; the flicker
corners of the ports are 0.06 to 0.75 MHz (the phase buffers' inner node 2.7 MHz), the flicker
parts 0.002 to 0.008 ps; and 98 to 99 % of each source's power lies above 50 MHz, where the loop
does not act. So neither longer devices against flicker nor a wider loop would help here; the
noise is the devices' white noise in the 50 MHz to 2 GHz band.

Inside VBP (a `.noise` of the VBP port's Norton current with each device's part, bias point 0 of
the same run, 100 MHz): Nref (the reference diode of VBNCP) 44 %, Nrep_fix (the fixed part,
mirrored from VBNCP 2.5 times) 24 %, Nrep_d (the VBP diode) 15 %, Rref 10 %, Rdeg 2 %, Nrep 2 %
of the power. Inside VBN: Nvbn_d 57 %, Nvbn_m 43 %. More than half of VBP's noise is the
reference's, which reaches the cells through the fixed part's 2.5 times mirror.

**What was changed.** kniq_bias: 0.5 pF from VBNCP to VSS (VBNCP's node impedance is 700 ohm at
tt: a pole near 450 MHz; VBNCP is not on the loop's path), 0.3 pF from VBP to VDD and 0.2 pF from
VBN to VSS (each on the rail its mirror's sources sit on, so that a supply ripple is not coupled
into the gate-source voltage). An AC run of the bias with the line at bias point 0 (tt, VCTRL
0.2513 V) gave the VCTRL-to-VBP pole at 0.93 GHz with 0.3 pF alone and 0.66 GHz for VCTRL to VBN
with 0.3 pF on each (0.2 pF chosen for VBN): more than ten times the loop's bandwidth.

The estimate had to follow. The bias ports' spectra were fitted as white plus 1/f; with VBNCP
filtered, the part that reaches the VBP port through Nrep_fix is low-passed, and the fit would
fail (or be wrong). The bias ports (VBN, VBP, stationary) now use their spectra as measured,
ten points a decade to 2.5 GHz, in the white formula at each frequency (model/kniq/noise.py,
`spectrum_psd`, `resample_spectrum`, with tests); and a bias kick's window is 6.2 periods, not 2.2
(the filtered VBP recovers with a time constant near one cycle), with eight lags. On the design
before the filters the changed method gave 0.6954 ps against 0.6953 ps (VBP 0.4620 against
0.4619 ps): the change does not move an unfiltered estimate. The bias kicks cost time: 398 s of
CPU for the estimate against 218 s. As the filters did not land (attempt 3's note), the committed
module keeps the measured spectra but reads a bias kick over 2.2 periods with four lags again;
BIAS_WINDOW = 6.2 and N_LAGS = 8 are what a filtered bias needs. That committed state on the
cells as they are (bench noise, tt, band 2, VCTRL 0.2513 V, a = 0.075): 0.6953 ps, VBP 0.4619 ps,
as before the change; 254 s of CPU against 218 s (the bias ports' finer sweep).

**The run.** Same bench, same band and VCTRL (the filters change no DC point), tt_0.70V_25C:
rj_rms_ps 0.535 (PH270; PH0 0.393, PH90 0.529, PH180 0.394), without the loop 0.525. By source:
delay cells 0.393, shaping cell 0.221, tap stages 0.201, bias VBP 0.167, bias VBN 0.090, phase
buffers 0.073 ps. The filters took VBP from 0.46 to 0.17 ps and VBN from 0.15 to 0.09 ps; the
line's own cells (five delay cells and the shaping cell, 0.45 ps together) now lead, and the
figure is still above 0.5 ps. Line gain from the 10 mV step -244 ps/V (-246 before).

**Next.** The cells' white noise falls with the square root of their current at the same delay:
more current and larger devices in the cells, with the band capacitors scaled (attempt 2).
