# Bench loop: a start of 20 ps or more from the sequencer's release

**What failed.** The figure definitions start the closed loop "from preset codes and VCTRL with a
phase error of 20 ps or more". With the logic in the deck (kniq_ctrl in d_cosim giving PRESET, the
band and the pump code), three ways to a larger start were looked at; none gives 20 ps at ss.

1. *A release before VCTRL has reached its preset level* (run: scratch runs of bench loop's deck
   with the logic, PRESET held by a long bias wait, 12 ns at each corner, transistors; the error
   FB - REF at the PFD's inputs read every cycle). The IP, with EN high from power-up, holds VCTRL
   near VMID from the first nanoseconds: VCTRL 0.307 V at 2.4 ns and 0.321 V from 5 ns at tt (VMID
   0.325 V), 0.294 to 0.305 V at ss (VMID 0.307 V), 0.311 to 0.338 V by 4 ns at ff (VMID 0.341 V).
   The deep sag that the design note "Closed loop: a 20 ps start from VMID" saw on an earlier IP
   (0.12 V at 4 ns) is gone. The error is within 1 ps of its held value from 4.6 ns at tt (-17.6 ps,
   band 2), 7.1 ns at ss (-4.8 ps, band 1) and 2.8 ns at ff (-21.7 ps, band 4). Before that the line
   itself is starting (its first FB edges come late: +46 ps for one cycle at ss, then -1.2 ps), which
   is no loop error and no start: a release there gives a first cycle far off and a second at the
   VMID start. The short image releases PRESET one CKL cycle after the logic's EN: in bench loop's
   runs on the pair-mode wrapper (`signoff sim signoff/kniq.toml loop`, each corner, transistors)
   at 7.56 ns at tt and 9.85 ns at ss, once the line had settled: starts -17.65 ps (band 2) and
   -4.81 ps (band 1). At ff the divider's own edges at power-up released it at 1.09 ns, before REF
   ran (VCTRL 0.274 V, VMID 0.298 V, the bias not settled): -43.5 ps (band 4), a start from the
   IP's power-up, not from its preset level (design note "Bench loop: the logic's clock needs the
   EN that the logic gives").
2. *The preset band one step off* (bench model's block runs, bare line, and the loop runs behind
   signoff/pending's row loop-start-20ps; not run again here but for tt): at tt band 1 starts
   -35.0 ps from VMID with its 4 GHz lock outside the pump's window (the estimate -0.41 V), band 3
   +1.0 ps; at ss band 0 -32.5 ps with no lock inside the window, band 2 +15.7 ps in the whole IP
   (locked near the window's top, where the lock creeps); at ff band 4, the rule's, already starts
   -21.7 ps. The bands lie 17 to 25 ps apart at VMID, so the band next to the one that starts
   nearest lock starts 17 to 25 ps off, and on the fast side its lock falls below the window.
3. *The input's phase at PRESET's release* (analysis, not run). PRESET falls on a CKL edge, CKL
   being REF divided by 8, so its phase against the input is fixed by the divider and the logic's
   output path (the deck's d_cosim delay of 10 ps, the bridge's 15 ps edge, a kit inverter); at the
   release REF and FB arrive within the start error of each other. Only a release inside that gap
   would make the PFD miss one edge and pump for a whole period one way: a start set by the bench's
   delays and the PFD's mis-pairing, which the IP does not choose.

**Cause.** The IP presets VCTRL to VMID and nothing else, and VCTRL is there before the line has
settled; so the start is the band's delay at VMID less half a period, and at ss no band whose
lock lies well inside the pump's window starts 20 ps off (the bands' overlap and VMID's place in the
window set it).

**Fix.** None in the bench. A start of 20 ps at every corner needs a preset level other than VMID
(for example a second preset level of the pump's buffer, chosen by the logic) or bands that lie
farther apart at VMID; both are changes of the IP, not tried here. The bench prints start_error_ps
and the row stays open (signoff/pending, loop-start-20ps).

The deck with the logic that these runs used landed in commit fb65a4e, with the trim's wait at 2 cycles at every RATE (design note "Bench loop: the short image's trim wait was one number for a per-RATE field").
