* kniq_lcap: the DLL's loop capacitor, a MOS capacitor from VCTRL to VSS.
*
* What it does: integrates the pump's charge packets into the control voltage VCTRL.
*
* Topology: one NMOS, gate on VCTRL, source, drain and body on VSS (so that VDD ripple does not
* couple into VCTRL through it). VDD is not used; it is a port for the datasheet's order.
*
* Device: nmos_slvt l=200n nfin=500. slvt so that the channel is inverted over the pump's window
* (its threshold is the lowest of the kit), l=200n for capacitance per fin (long enough for a stack of
* fins, short enough that the channel's own RC stays well below a 4 GHz cycle).
*   Small-signal capacitance (scratch .ac, tt, 25 C): 83 fF at 0.20 V, 138 fF at 0.263 V,
*   169 fF at 0.325 V (VMID), 184 fF at 0.372 V, 202 fF at 0.45 V: it falls by half towards the
*   window's low end, which the loop design in kniq_cp's header takes into account.
*   Charge over a 10 mV step at VMID (benches/pump.sp, clcap_ff): CLCAP_FIGURES.
*
.subckt kniq_lcap VCTRL VDD VSS
Ncap VSS VCTRL VSS VSS nmos_slvt l=200n nfin=500
.ends kniq_lcap
