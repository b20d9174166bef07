# DAC: code changes and tap edges kicked the shared bias lines

**What failed.** The first redesign of kniq_dac (one lvt l=400n current device a bit on VBNCP or
VBPCP, nmos/pmos bit and sign switches at the drains) moved the phase edges of the whole line, not
only of its own tap. In benches/dac.sp at tt, with every code back at 0 after the code segments,
PH2's edges sat 1.2 to 1.6 ps away from where they started. A scratch run that switched one DAC
from 0 to -31 and back showed why: VBNCP jumped by +4.3 mV at the code change and took about
3.5 ns to come back (and -3 mV at the change back), and it carried 9 to 11 mV peak-to-peak of
ripple at 4 GHz while the code was on. kniq_bias makes the cells' starving biases partly from
VBNCP, so the T2 edge drifted by 4 ps over those nanoseconds.

**Cause.** A current device whose drain follows the tap swings between saturation and triode
every half period, and a bit switching on or off does the same once. Each time the channel charge
under the gate changes; at l=400n that charge is large (about 1 fC for 31 fins), and the shared
bias node, a 4 uA diode with all the DACs' gates on it, has about 10 kohm and 150 fF (1.5 ns).

**Fix.** Short, high-Vt current devices (first nmos_rvt l=60n and pmos_sram l=50n, the same
0.26 uA a fin at tt; now l=66n and l=42n, see the cell's header): at a fixed current the channel
charge falls with the square of the length, and a code change then settled within one period. The kicks from the tap's own swing remained (18 to 35 mV
peak-to-peak on an unfiltered shared line at full code), so each DAC takes its gate biases
through its own RC low-pass, both parts scaled with the corner. With 100 kohm and 100 fF the
shared lines stayed below 1 mV peak-to-peak at every code, but four such filters stalled the bias
at power-up (design note "DAC: bias filters stall the bias at power-up"); with 100 kohm and
10 fF (1 ns) the shared lines carry 2.4 to 3.0 mV peak-to-peak and their mean moves by up to
0.6 mV with the code (benches/dac.sp, three corners).

**Still open.** Through those 0.6 mV the cells' bias moves too: with the DAC on T2P at -31, PH0
(on T0P, whose own DAC is at 0) moves by up to 0.4 ps at tt, so the four DACs are not quite
independent. A larger resistor with the same 10 fF (say 300 kohm) would attenuate the kicks
three times more without adding start-up charge; it was not run in the closed loop.

Removed from the tree at commit 0a14e7e: `cells/kniq_dac.sp` (the earlier pair-mode trim's file; its cells out of the IP since commit 362a710).
