# Closed loop: getting a start error of 20 ps or more, and measuring it

**What failed.** Three starts of benches/loop.sp (tt_0.70V_25C) did not give the specified start:
1. PRESET held until 4 ns with the link clock running from power-up: VCTRL reached only 0.24 V
   (VMID 0.325 V) by 4.3 ns. The PFD kept pumping while the bias started, and the pump's preset
   buffer (32 uA) was slower than the pump's down current. The 24 ps start error came from that
   slow preset, not from a designed one.
2. VCTRL preset to 0.24 V by an initial condition, PRESET low, the clock from power-up: the loop
   had pulled VCTRL to 0.32 V while the bias started, and the first measured cycle (2.6 ns) was only
   10.4 ps off.
3. VCTRL preset to 0.22 V and the clock held off until 2 ns: VCTRL fell to 0 V before the first
   edge (the PFD's power-up state, by the look of it DN high; not probed), so the preset value
   meant nothing.
At ss_0.665V_100C the bench then stopped with "2 REF edge(s) have no FB edge within half a period":
from 0 V the slow corner's line starts more than half a period off, and the phase-error
measurement refused the run.

**Cause.** At power-up the bias needs about 2 ns to settle, and in that time the PFD and pump
either act on a half-started line or drain VCTRL; VMID lies within a few ps of lock at tt, so a
preset to VMID cannot give 20 ps.

**Fix.** The deck presets the loop capacitor discharged (VCTRL = 0 V, the slowest line) and
starts the link clock at 2 ns, once the bias has settled. benches/loop.py measures from the first
REF edge from which every edge pairs with an FB edge within half a period
(`first_paired` in model/kniq/measure.py, with tests) and prints how many were left out
(`unpaired_start_cycles`). Start errors: 52.7 ps (tt), 61.1 ps (ss), 20.2 ps (ff).
