* kniq_lcap: the DLL's loop capacitor, a MOS capacitor from VCTRL to VSS.
*
* What it does: integrates the pump's charge packets into the control voltage VCTRL.
*
* Topology: one NMOS, gate on VCTRL, source, drain and body on VSS (so that VDD ripple does not
* couple into VCTRL through it). VDD is not used; it is a port for the datasheet's order.
*
* Wire load: the block has no local net. Its only net, VCTRL, is an input here; by the contract
* (docs/datasheet.md) an input's wire load sits at its driver, and kniq_cp puts {c_wire*wire_k} on
* VCTRL (Cw_vctrl), with kniq_ana's cw_vctrl for the wire between the blocks. A third one here
* would count the same wire twice.
*
* Device: nmos_slvt l=200n nfin=500. slvt so that the channel is inverted over most of the pump's
* window (its threshold is the lowest of the kit), l=200n for capacitance per fin (long enough for a
* stack of fins, short enough that the channel's own RC stays well below a 4 GHz cycle).
*   Capacitance, charge over a 10 mV step divided by 10 mV (benches/pump.sp, clcap_ff at VMID and
*   clcap_NNNmv_ff at fixed centres; the corner's own temperature):
*     centre           0.15   0.20   0.25   0.30   0.35   0.40   0.45   0.50 V    VMID
*     tt_0.70V_25C      35     83    129    158    177    191    202    209 fF   168.5 fF at 0.325 V
*     ss_0.665V_100C    42     75    103    122    134    143    150    156 fF   123.4 fF at 0.307 V
*     ff_0.735V_0C      38    102    168    213    243    265    281    293 fF   238.6 fF at 0.341 V
*   It falls steeply below 0.25 V (to a fifth or a third of its mid-window value at 0.15 V), as the
*   channel leaves inversion; the loop design in kniq_cp's header uses the value at the lock voltage.
*
.subckt kniq_lcap VCTRL VDD VSS
Ncap VSS VCTRL VSS VSS nmos_slvt l=200n nfin=500
.ends kniq_lcap
