# PFD: UP wider than DN at zero offset (0.6 to 1.4 ps)

**What failed.** The PFD bench (benches/pfd.sp, the pump as load) gives UP wider than DN at zero
phase offset: 1.13 ps at tt_0.70V_25C (intercept of the line over |off| >= 10 ps: 0.90 ps at tt,
1.36 ps at ss, 0.60 ps at ff). The cause was not known.

**Cause.** A scratch transient of the same bench at tt, off = 0, timed each stage at vdd/2
(REF and FB to the buffered ref_ck / fb_ck, to the edge cells' up_fire_n / dn_fire_n, to UP / DN,
and the same on the reset's way back):

| stage | UP path minus DN path |
|---|---|
| input buffers (REF to ref_ck against FB to fb_ck) | +0.06 ps later |
| edge cell (ref_ck to up_fire_n falling) | +0.09 ps later |
| output stage, rising (up_fire_n to UP) | -0.74 ps earlier |
| reset and clear (rst to up_pre, to up_fire_n rising) | 0.00 ps |
| output stage, falling (up_fire_n to UP) | +0.56 ps later |
| width UP - DN | +1.14 ps |

With the pump replaced by 2 fF on each of UP, UPB, DN and DNB, the same run gives -0.15 ps (only
the input buffers' and edge cells' 0.15 ps remain, from the unequal gate loads on ref_ck and fb_ck:
a flip-flop's clock pin against its D pin, evened out only to a fin by the dummy inverters). So the
offset is the pump's load on the PFD's output stage: UP drives the NMOS of the src-to-VCTRL gate and
the PMOS of the src-to-dum gate, DN the NMOS of VCTRL-to-snk and the PMOS of dum-to-snk. The source
side's node src and the sink side's node snk move in opposite directions when their gates switch,
and the gate-to-channel charge that each output stage must move differs: UP crosses vdd/2 earlier
rising and later falling than DN.

**Why it stays.** What the loop integrates is charge, not widths at vdd/2: the pump's switches
conduct from their own thresholds, and the same coupling that skews UP's crossings injects charge
of its own. The figure that counts is the closed loop's static phase error, which benches/loop.py
prints (loop.static_phase_error_ps) and which the model takes as the PFD's offset. A PFD change to
null the widths at vdd/2 (for example sizing UP's output inverter apart from DN's) would tune the
PFD to its bench's threshold, not to the loop. The pfd bench's offset stays a reported figure.

## Runs recorded in the datasheet before it was cut

Bench pfd (`signoff sim signoff/kniq.toml pfd --corner C`, 4 GHz, the pump as its load,
transistors) on the PFDs before the present one (the reset NAND of equal loads):
- Before CLR: gain near zero 1.036 / 1.037 / 1.044, offset (UP wider) 0.90 / 1.36 / 0.60 ps, reset
  pulse 40.0 / 54.5 / 31.4 ps at tt / ss / ff; no dead zone down to 0.5 ps, EARLY correct.
- With CLR (a kit NAND2x1 in the reset in place of an INVx1, one NAND2xp5 in the reset), tt only:
  gain 1.016, offset 0.90 ps (the width difference at zero 1.12 ps), reset pulse 47.7 ps; with CLR
  high UP and DN at 0.11 mV or less. The same PFD at tt at commit c32f610: gain 1.015, offset
  0.92 ps, bow 0.30 ps, reset pulse 47.6 ps.

The present PFD's figures are the datasheet's; with it the width offset at vdd/2
grew while the pump's charge at zero offset fell, as this note's last paragraph expects (design note "Closed loop:
the static phase error is the reset NAND's unequal load on the PFD's two sides").
