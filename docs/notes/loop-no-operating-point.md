# Closed loop: no operating point

**What failed.** The first closed-loop deck (benches/loop.sp, every block as transistors, tt_0.70V_25C)
stopped before its transient: dynamic gmin stepping, true gmin stepping and source stepping all
failed, and the transient's own operating point reported "timestep too small". With the pump, the
PFD and the loop capacitor as behavioural stand-ins (benches/standins/standins.sp) it failed the
same way, with and without the logic in d_cosim, and with `.options rshunt=1e10` (which lets the
PFD bench converge: design note "PFD bench: the operating point failed"). During gmin stepping
ngspice warned of a singular matrix at the internal drain node of the pump's MOS capacitor on dum.

**Cause.** Not isolated. The deck holds several circuits with more than one DC solution (the PFD's
reset loop, the TSPC divider, the comparator's latch, the cross-coupled latches of the delay cells,
the kit flip-flops of the PFD) and nodes reached only through off transistors; one unconverged
block is enough to stop the whole deck. A bisection by removing blocks was started and not
finished.

**Fix.** The deck does not ask for an operating point: it starts from zero (`uic`) with both
supplies ramping up in 100 ps, which is the IP's power-up, and presets VCTRL by an initial
condition. The bias, the line and the logic start by themselves; the measurement starts only after
the bias has settled. This costs about 2 ns of simulated time at the start of the run.
