# PFD: a shorter reset pulse

**Why.** At zero phase error both UP and DN are on for the reset pulse, and any up/down current
mismatch of a pump times that pulse is charge that the loop cancels with a phase error. Under
threshold mismatch that is most of the lock deck's spread. The pulse on commit 3c478a9's tree was
44.4 / 60.6 / 34.8 ps at tt / ss / ff (bench pfd, transistors). The PFD had to keep everything else:
no dead zone with the pump as the load (UP and DN reaching the rail at the pump within the pulse),
its gain, a small offset and bow, EARLY, clr_ok, bad_meas = 0 and its ports.

**Where the time goes.** A scratch transient of bench pfd's circuit on commit 3c478a9's tree
(tt_0.70V_25C, off = 0, seventh cycle, transistors; the attempts' columns the same on their
netlists). Each stage is timed at vdd/2 around the fired edge cell's loop, the time that up_fire_n
stays low:

| stage | 3c478a9 | attempt 1 | attempt 2 (landed) |
|---|---|---|---|
| up_fire_n -> up_i (4-fin inverter; 9 fins in attempt 2) | 9.6 ps | 9.6 ps | 5.4 ps |
| up_i -> rst_b (two kit NAND2xp5, inputs swapped) | 12.8 ps | 11.2 ps | 8.7 ps |
| rst_b -> rst (kit NAND2x1, rvt; lvt NAND in 1 and 2) | 12.6 ps | 4.0 ps | 3.9 ps |
| rst -> up_pre (clear NMOS) | 4.6 ps | 3.2 ps | 4.1 ps |
| up_pre -> up_fire_n (pull-up PMOS) | 6.1 ps | 5.3 ps | 5.4 ps |
| up_fire_n low | 45.8 ps | 33.3 ps | 27.6 ps |

So on 3c478a9's tree 25.4 ps (55 %) goes to the two rvt kit NAND stages, 9.6 ps to the heavily
loaded up_i inverter and 10.7 ps to the edge cell's clear.

**How it was measured.** Each attempt: bench pfd (`signoff sim signoff/kniq.toml pfd`) at the three
corners, and the nominal lock deck of benches/ppbench.py (Corner and run_lock, no mismatch, with the
pump as it is). The lock deck ran as a scratch command bench under signoff's environment and was not
committed. Both are transistors, and both ran on commit 3c478a9's tree with the attempt's kniq_pfd.
Between the attempts, scratch transients of bench pfd's circuit at tt (d = UP width - DN width at
off = 0, +-5, +-10, +-40 ps, four cycles each) showed the pair gains and the UP/UPB timing of
scratch variants. Those variants were not attempts.

| | tt | ss | ff |
|---|---|---|---|
| **3c478a9**: gain / slope | 1.017 / 1.005 | 1.018 / 1.001 | 1.023 / 1.007 |
| offset / bow | 1.37 / 0.35 ps | 2.08 / 0.60 ps | 0.94 / 0.32 ps |
| reset pulse / dead zone | 44.4 ps / none | 60.6 ps / none | 34.8 ps / none |
| lock-deck zero | -1.89 ps | +0.36 ps | -2.20 ps |
| **attempt 1**: gain / slope | 1.102 / 1.027 | 1.101 / 1.030 | 1.109 / 1.029 |
| offset / bow | 1.35 / 0.90 ps | 2.03 / 1.03 ps | 0.92 / 0.88 ps |
| reset pulse / dead zone | 31.5 ps / none | 42.8 ps / none | 24.9 ps / none |
| lock-deck zero | -1.23 ps | +0.54 ps | -1.35 ps |
| **attempt 2**: gain / slope | 1.030 / 1.005 | 1.035 / 1.007 | 1.030 / 1.006 |
| offset / bow | 0.84 / 0.39 ps | 1.33 / 0.56 ps | 0.56 / 0.35 ps |
| reset pulse / dead zone | 26.7 ps / none | 35.3 ps / none | 21.6 ps / none |
| lock-deck zero | -1.75 ps | +0.42 ps | -2.26 ps |

In every run EARLY was correct (early_ok = 1), bad_meas = 0 and clr_ok = 1 (UP and DN at most 0.11 /
0.11 / 0.13 mV on 3c478a9's tree and in attempt 1, 0.16 / 0.15 / 0.20 mV in attempt 2). The closed
loop's static error on the earlier design is -2.19 / +0.34 / -2.82 ps (CI run of 03270a8). Bench
loop was not run on either attempt.

**Attempt 1: the kit NAND2x1 replaced by an lvt NAND (PMOS 6 fins on rst_b, 2 on clr_b, NMOS 3 +
3).** The rest of the cell stayed as it was, so up_i and dn_i kept their load: UP and UPB crossed as
before, to 0.1 ps. The pulse fell by 29 % at every corner, and the lock-deck zero moved by +0.66 /
+0.18 / +0.86 ps, bringing the corners closer together. **Why it was not landed:** the gain near
zero rose by 8 % and the bow to 0.88 to 1.03 ps. At off = +-10 ps (tt) the side that fired 10 ps
earlier cleared 0.44 ps later and its output fell 0.52 ps later than at off = 0. The clear now
starts while up_fire_n (a 4 + 4-fin stack into 8 fins of inverter) and up_t (a 1-fin always-on gate
into the 16-fin output inverter) are still settling from the fire. When rst rose, up_fire_n was 35
to 43 mV above VSS on the later side and 13 mV on a side that fired 10 ps earlier, against 1 to 11
mV on 3c478a9's tree. The cause is the PFD's own nodes, not the pump: with 2.5 fF in place of the
pump it was 0.50 and 0.80 ps. Adding delay back restores linearity only as the pulse returns. In
scratch variants at tt (attempt 1 with two lvt inverters before the lvt NAND), the pair gain at +-5
ps was 1.029 with a 42.2 ps pulse and 1.045 with 39.4 ps, against 1.024 with 44.4 ps (3c478a9) and
1.125 with 31.5 ps (attempt 1).

The other reset candidate, both NANDs of lvt devices, was tried in scratch only. It gave a 20.3 ps
pulse at tt and 27.2 ps at ss. UP peaked at 97.6 % of VDD, short of the rail, and at ss the pump's
charge gain at +-0.5 ps was 1.24 times that at +-20 ps (1.06 on 3c478a9's tree). Its lighter load on
up_i also moved UPB 1.6 ps earlier.

**Attempt 2 (landed): attempt 1 with the fired nodes settling within the short pulse.** The fire
stack is 8 + 8 fins and the pull-up 8 fins (4 + 4 and 4 before). The always-on gates are 2 fins (1
before), and the up_i / dn_i inverters 9 fins (4 before), to bring UPB and DNB back into line with
UP and DN. The alignment had to be restored because the pump's switching charge follows it closely.
Lock decks of scratch variants at tt, all with the 8 + 8-fin stack, the 8-fin pull-up and a 2-fin
gate NMOS:

| variant | UPB's lead over UP, rise / fall | DNB's over DN | lock-deck zero |
|---|---|---|---|
| 3c478a9 (for reference) | +0.67 / +2.36 ps | +2.09 / +1.10 ps | -1.89 ps |
| up_i 8 fins | +0.31 / +1.31 ps | +1.23 / +0.42 ps | +0.40 ps |
| up_i 9 fins (landed) | +0.79 / +1.67 ps | +1.70 / +0.85 ps | -1.75 ps |
| gates' PMOS l=30n, up_i 8 | +0.74 / +1.93 ps | +1.66 / +1.07 ps | -2.38 ps |
| up_i NMOS 6, PMOS 8 fins, gates' PMOS 1 fin | +1.44 / +2.28 ps | +2.28 / +1.22 ps | -3.31 ps |
| gates' PMOS 1 fin, up_i 8 | +1.32 / +3.18 ps | +2.18 / +2.52 ps | -7.31 ps |

Another variant had a 3-fin gate NMOS, 1-fin gate PMOS, a 6-fin pull-up and the old 4-fin inverter
and stack. There UP rose 4.4 ps before UPB fell, and the zero went to +18.6 ps. A ps of alignment is
worth some 3 to 4 ps of the lock deck's zero.

The landed variant's pulse is 40 / 42 / 38 % shorter than on 3c478a9's tree. The lock-deck zero
moved by +0.13 / +0.07 / -0.05 ps. The offset is smaller, the gain is up by 1.3 / 1.7 / 0.7 % and
the bow is as before. At the pump, UP and DN stay above 98 % of VDD for at least 12.5 / 16.2 / 9.6
ps of the pulse, and UPB and DNB stay below 2 % for at least 17.4 / 22.7 / 13.9 ps. The pump's
charge gain at +-0.5 ps is 1.09 times that at +-20 ps at ss (VCTRL held at 0.33 V), so there is no
dead zone at the pump either. These are scratch transients of bench pfd's circuit, off = 0,
transistors. With doubled wire loads (-D wire=2, ss) bench pfd gives a 39.6 ps pulse, gain 1.036,
bow 0.54 ps and no dead zone. Under threshold mismatch the lock deck with benches/ppbench.py's draws
(seeds 1 to 8, the pump as it is) gives these sigmas of the zero:

| | tt | ss | ff |
|---|---|---|---|
| commit 3c478a9's tree | 3.54 ps (mean -1.11) | 4.98 ps (mean +1.78) | 2.79 ps (mean -1.89) |
| attempt 2 | 2.15 ps (mean -1.12) | 2.99 ps (mean +1.49) | 1.70 ps (mean -1.90) |

Each seed's distance from the mean shrank by about the pulse's ratio (0.6).

**Left.** Bench loop was not run: the closed loop's static error is expected to move as the lock
deck's zero did, but that has not been measured. The corners' spread stayed: ss lay 1.8 to 2.3 ps
above tt in every variant run at both. The UP/UPB alignment moved tt and ss together (the 8-fin up_i
variant: +0.40 and +2.48 ps, +2.29 and +2.12 ps from 3c478a9's tree). A shorter pulse also raises
the pump's charge gain near zero. At ss (scratch) it was 1.06 with a 60.6 ps pulse, 1.09 with 35.3
ps (attempt 2), 1.11 with 42.8 ps (attempt 1) and 1.24 with 27.2 ps (both NANDs lvt). That is no
dead zone, and its cause was not analysed. The datasheet's PFD figures are those of the design
before CLR and were not changed here.
