# Closed loop: a 20 ps start from VMID

**What failed.** The loop bench was changed to start as the sequencer starts the IP (EN high from
power-up, PRESET high so that the pumps hold VCTRL at VMID and both PFDs are cleared, then PRESET
released), with 20 ps or more of phase error left to settle. Two runs at tt_0.70V_25C (both-edge
lock, ICP code 3 on both pumps, VCTRL started at 0.30 V by an initial condition):
1. Band 4, PRESET released at 3 ns. VCTRL was 0.198 V at the release, not VMID (0.325 V): it had
   sagged from 0.30 V during the preset. Band 4 then drove VCTRL to 0.57 V, above the pump's window
   (0.123 to 0.517 V), where the pumps no longer match, and the error stayed near 10.5 ps (lock
   error 11.5 ps): band 4 is too slow for 4 GHz at tt.
2. Band 3, PRESET released at 6 ns. VCTRL had sagged to 0.12 V at 4 ns and was 0.264 V at the
   release; start error 47 ps, lock error 3.46 ps, wander 1.86 ps (limit 2), static error
   2.42 ps; VCTRL in lock 0.434 V.

**Cause.** The bias settles slowly in the whole IP: a scratch run of the same start with every
probe on (tt) had VBPCP, the gate of the pumps' buffer tails, at 0.666 V at 0.5 ns and still
0.537 V at 3 ns (0.362 V settled), with VBNCP rising from 0.18 to 0.29 V meanwhile; so the preset
buffers were starved while the sinks ran, and VCTRL sagged. Bias, pump and loop capacitor alone
(no line, DACs or detector) held VCTRL within 4 mV of VMID by 3 ns. The line of the whole IP is
also much slower than the bare line: band 3 locked at 0.434 V, where the bare line (scratch run,
VCTRL at VMID, no DACs) is at 125.8 ps, so the band nearest VMID at tt is band 2, and no band's
VMID point is 20 ps off with its lock inside the window except the next slower one.

**Fix.** PRESET is released at 7.5 ns, after the bias has settled and the preset has brought
VCTRL back to VMID (the bench prints vctrl_release_v and vmid_v). The line then changed (a tap
stage on every cell output), and the bands were taken again from bench model's block runs of the
tapped line (D(VMID) - T/2 and the 4 GHz lock voltage): tt band 2 -23.0 ps (lock 0.203 V), band 3
-3.8 ps (0.309 V, the band search's), band 4 +18.7 ps (0.440 V); ss band 1 -12.9 ps (0.237 V),
band 2 +9.6 ps (0.386 V, the band search's), band 3 +40.9 ps (no lock inside 0.144 to 0.469 V);
ff band 6 -1.2 ps (the band search's), band 8 +20.7 ps (0.467 V). The run starts in tt band 4, ss
band 1, ff band 8 (RUN_BAND in benches/loop.py): about 20 ps at tt and ff; at ss no band starts
20 ps off with its lock inside the window, and band 1 (13 ps) is the largest start there. A start
of 20 ps at every corner from the sequencer's VMID needs bands that overlap less or a VMID away
from the window's middle, neither of which the loop should give up for a bench. The bias's slow
start in the whole IP is the bias's to mend; the sequencer's bias wait must cover it.

**Later: the band by a rule.** The table RUN_BAND is gone: bench loop takes the band search's band
on its own block runs and its two neighbours, and runs the one whose delay at VMID lies farthest
from half a period with its 4 GHz lock voltage 25 % of the pump's window or more inside it
(benches/model.py, `choose_loop_band`). Runs of bench loop (`signoff sim signoff/kniq.toml loop
--corner C`): tt band 2 (the search's; bare line -17.4 ps, transistors -15.5 ps), ff band 4 (the
search's 5 is -8.8 ps; bare -19.3 ps, transistors -18.3 ps); at ss the faster neighbour (band 0,
-32.5 ps) has no lock inside the window and the slower (band 2, +12.5 ps, bare-line lock 0.396 V)
lies 22 % from its top, so the rule takes the search's band 1 (-7.6 ps bare). No corner starts
20 ps off (signoff/pending, loop-start-20ps).
