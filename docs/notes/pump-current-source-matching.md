# Pump: current sources sized for matching

**What failed.** Under threshold mismatch (delvtrand on every transistor, sigma 20 mV / sqrt(nfin),
kniq.mismatch.Unique's fixed draws) the lock decks of benches/ppbench.py (run_lock: both PFDs,
both pumps at ICP code 3, the bias; VCTRL held at the corner's start level) put the loop's static
phase error far apart from seed to seed. Tree of commit 3c478a9, tt_0.70V_25C, seeds 1 to 8: mean
-1.11 ps, sigma 3.54 ps, worst -6.34 ps; seeds 1 to 16: sigma 9.73 ps, worst -35.7 ps (seed 15);
ss_0.665V_100C seeds 1 to 8: sigma 4.98 ps, worst +9.70 ps; ff_0.735V_0C: sigma 2.79 ps, worst
-5.97 ps. With no mismatch: -1.89 / +0.36 / -2.20 ps (tt / ss / ff). All from transistors, run by
a scratch driver of ppbench's Corner and run_lock under signoff's variables (not in the tree).

**How it was measured.** Besides the lock decks, a scratch DC sweep of one pump's up current
(UP=1, DN=0) and down current (UP=0, DN=1) at code 3, each pump with the draws that the lock deck
gives xdut.xcp and xdut.xcpn (seeds 1 to 16, 32 pumps), read at the lock decks' VCTRL (0.2528 V at
tt). Over the 16 seeds at tt the lock-deck zero moved by about -0.56 ps per percent of the two
pumps' mean up-minus-down mismatch (attempt 1's fit): the PFD's reset pulse (some 45 ps at tt)
carries both currents at once. Transistors throughout.

**Cause.** One pump's mismatch at code 3 had a sigma of 20.9 % at tt (17.3 % ss, 21.9 % ff), worst
-50 %, from three sources of about equal weight (each group alone at tt: slices 11.5 %, replica
16.1 %, matching amplifier and vpg diode 12.2 %):
- the units (nmos_lvt / pmos_lvt l=40n nfin=2, 4 uA) sit near threshold: a unit's current has a
  sigma of 28.0 % (sink) and 21.4 % (source) at tt (DC runs of the kit devices, the sensitivity
  to delvtrand times 20 mV / sqrt(nfin));
- the replica is 2 units a side against the lock code's 8, and the matching loop equalises the
  replica, not the slices;
- the matching loop's correction is too narrow and too weak: the vpg diode takes two thirds of its
  current from a 2-fin device on VBNCP, whose own offset can exceed the pair's whole range; with
  only the amplifier's and the diode's offsets, rep sat +99, -188 and +310 mV from VCTRL at seeds
  3, 8 and 15, and the replica then no longer stands for the slices.
The kit's threshold sigma does not fall with length, so matching needs a low gm/I (long devices at
a moderate density, where headroom allows), more devices in the comparison, and a loop with range.

**Attempt 1: long units, a replica of the lock code, a loop with range.** Sink units nmos_lvt
l=1u nfin=8 on a local diode vbn (31 fins, 4 units, fed by 4 units of pmos_lvt l=40n on VBPCP);
source units pmos_lvt l=640n nfin=12; replica 8 units a side through 6-fin always-on gates; pair
pmos_slvt 48 fins on a 40 uA tail, mirrors nmos_slvt l=40n 24 fins, vpg diode 8 source units with
a fixed part of 3 sink units; rep's 40-fin capacitor through 25 kohm; slice gate switches of 4 to 32
fins; no rep-to-dum tie in PRESET; buffer tail 48 uA, pair 24 fins, mirror nmos_lvt 12 fins (the
first design's buffer and the tie left PRESET unsettled at 6 ns: the loop capacitor came up too
slowly and the tie fed the replica's current into dum). One pump's mismatch 4.41 % (tt).
- Bench pump (tt / ss / ff): window 0.1295-0.5174 / 0.1499-0.4677 / 0.1275-0.5544 V; code 0
  8.17 / 6.28 / 11.24 uA; code 8 up / down 73.23 / 73.22, 56.25 / 56.15, 100.74 / 100.77 uA;
  code 15 129.7 / 99.5 / 178.5 uA; supply 243.0 / 188.8 / 332.8 uA; preset 1.64 / 1.83 / 1.75 ns.
- Lock decks: no mismatch -0.84 / +0.97 / -1.02 ps; tt seeds 1 to 8 mean +0.25 ps, sigma 1.27 ps,
  worst -1.99 ps; seeds 1 to 16 sigma 2.17 ps, worst +4.62 ps.
- What it gained and why it stopped: the spread fell fourfold, but seeds 9 to 16 still spread by
  2.9 ps. The residual after the DC mismatch's share (the fit) was 1.53 ps: with every transistor
  of both pumps at zero offset the decks spread by 1.27 ps (seeds 1 to 8, 13 and 15: the PFDs, the
  bias and the kit cells), with only the current sources and the loop at zero by 1.47 ps.

**Attempt 2: longer sinks.** Attempt 1 with sink units nmos_lvt l=2u nfin=16 (diode 63 fins). One
pump's mismatch 3.66 % (tt); bench pump: window 0.1288-0.5201 / 0.1493-0.4705 / 0.1266-0.5570 V,
code 0 8.09 / 6.22 / 11.12 uA, code 8 72.57 / 72.48, 55.79 / 55.63, 99.74 / 99.66 uA, code 15 128.5
/ 98.6 / 176.7 uA, supply 241.7 / 187.9 / 330.9 uA, preset 1.45 / 1.76 / 1.42 ns. Lock decks: no
mismatch -1.06 / +0.78 / -1.01 ps; tt seeds 1 to 8 mean +0.29 ps, sigma 2.00 ps, worst +3.64 ps;
seeds 1 to 16 sigma 2.74 ps, worst +5.46 ps. **It failed:** the DC matching improved and the lock
spread grew. **Cause:** the buffer's offset. Every switching connects src and snk, which sit at dum
between pulses, to VCTRL, so a charge (C_src + C_snk) x (dum - VCTRL) goes onto the loop capacitor
each comparison. The long slices' drains raised the pump's output capacitance (UP = DN = 1, 1 GHz,
code 3, 0.25 V, tt: 7 fF first design, 28 fF attempt 1, 43 fF attempt 2; scratch AC runs), and
dum - VCTRL (UP = DN = 0) spread by 7.6 mV (the first design's 27 mV, from a weak buffer absorbing
a large mismatch). With only the buffer's devices (and everything outside the pumps) drawn, the
decks spread by 2.35 ps (seeds 1 to 8, 13, 15), against 1.27 ps with the buffer at zero too.

**Attempt 3 (committed): a low-offset buffer.** Attempt 2 with the buffer's tail pmos_lvt l=40n
nfin=48 (96 uA), pair pmos_slvt l=60n nfin=192, mirror nmos_slvt l=320n nfin=96 (a mirror of low
gm/I adds little to the pair's offset; l=60n keeps the pair's drain-voltage error small), and the
sink bias at 16 units (feeder 32 fins, diode 252 fins) so that vbn settles faster after a code step.
dum - VCTRL spread 2.54 mV (tt); with no mismatch +7.9 / +0.6 / -2.7 mV at VCTRL 0.15 / 0.25 /
0.40 V (first design +11.2 / +0.4 / -8.2 mV). One pump's mismatch 3.57 / 3.01 / 3.81 % (tt / ss /
ff); Icp at code 3 spreads 4.8 % (first design 9.1 %).
- Bench pump (tt / ss / ff): window 0.1288-0.5201 / 0.1493-0.4704 / 0.1266-0.5570 V (first design
  0.1230-0.5173 / 0.1442-0.4678 / 0.1209-0.5533 V: the low end 5 to 6 mV higher, the high end no
  lower); code 0 8.09 / 6.24 / 11.12 uA (8.13 / 6.38 / 11.04); code 8 up / down 72.58 / 72.49,
  55.88 / 55.73, 99.75 / 99.66 uA; code 15 128.5 / 98.7 / 176.7 uA (128.5 / 99.8 / 174.7); supply
  334.9 / 261.8 / 457.7 uA (123.9 / 96.9 / 168.4); preset 2.21 / 2.80 / 2.00 ns (3.31 / 2.80 /
  3.30).
- Bench line, every corner at 0 and 100 C: range_low 1.646 GHz at most, range_high 5.254 GHz at
  least, band overlap 33.5 % at least (first design 1.633 GHz, 5.250 GHz, 34.0 %): the range rows
  are met as before.
- Matching loop (UP = DN = 1 into a VCTRL source stepping 0.25 to 0.30 V in 20 ps): net current
  within 1 % of Iup after 1.31 ns at code 3, 1.59 ns at code 15, 2.05 ns at code 0 (tt), 1.46 ns
  (ss) and 1.12 ns (ff) at code 3; first design 0.99 / 0.98 / 0.99 ns, 1.06 ns, 0.94 ns. The net
  charge after the step's edge is smaller: 0.99 fC at code 3, 3.0 fC at code 15 (first design 1.66
  and 7.3 fC), the long devices' lower output conductance.
- Lock decks: no mismatch +0.43 / +2.11 / +0.25 ps; tt seeds 1 to 8 mean +0.87 ps, sigma 1.21 ps,
  worst +2.44 ps; seeds 1 to 16 mean +0.50 ps, sigma 1.44 ps, worst +3.45 ps; ss seeds 1 to 8
  sigma 1.48 ps, worst +4.52 ps; ff seeds 1 to 8 sigma 1.01 ps, worst +1.81 ps. Within attempt 3,
  attempt 1's sinks with the new buffer gave 1.59 ps (tt, seeds 1 to 16, worst +3.25 ps), and the
  4-unit sink bias 1.41 ps (worst +3.51 ps).

**What it costs.** The pump's supply is 2.7 times the first design's (by design at tt: replica 32
uA, vbn 64 uA, vpg diode 32 uA, amplifier 40 uA, buffer 96 uA); two pumps add some 0.3 mW to the
IP at tt by bench pump's figures (the power row, 4 mW at most, was 1.22 mW). After a code step (2
to 3, UP = DN = 1, tt) the sink current is within 5 % in 1.6 ns and 1 % in 4.0 ns, where the first
design took 0.03 and 0.43 ns: the long gates charge through the slice switches from vbn. The logic
steps the code during the band search, under PRESET.

**What remains.** The zero-offset pumps leave 1.27 ps of spread (tt): the PFDs' own offsets (their
reset pulse and output stages) and the bias. The pumps' share is now some 0.7 ps of the 1.44 ps (in quadrature).

**Not in the IP yet.** Attempt 3 was measured on bench pump, bench line and the lock decks only,
with the PFD as it was before its shorter reset pulse. Bench loop (the lock rows and model
agreement), bench model (the bandwidths: the matching loop now settles in 1.3 ns, and a slow
matching loop once rang as a second pole of the DLL, design note "Closed loop: a second pole makes
the lock ring"), bench djit and bench lock_mm were not run on it, with the shorter-pulse PFD or
without, so it is kept out of cells/kniq_cp.sp: the cell is the patch
docs/attempts/pump-long-units-low-offset-buffer.patch (against the pump of commit 3c478a9).

**Bench loop on attempt 3 with the shorter-pulse PFD** (`signoff sim signoff/kniq.toml loop
--corner C`, commit 10ec99a's tree with the patch applied, KNIQ_JOBS=1, transistors; beside the CI
run of 2c44275 at the lowest priority): static error +0.38 / +1.88 / +0.01 ps at tt / ss / ff
(the IP's pump: -2.07 / +0.48 / -2.25 ps), lock error 0.39 / 2.02 / 0.02 ps, wander 0.021 / 0.351
/ 0.020 ps, tap skew 0.57 / 0.85 / 0.70 ps, power 1.52 / 1.19 / 2.12 mW, start -18.06 / -4.91 /
+39.66 ps; model agreement 18.84 / **30.39** / 13.22 % against 20 %. The model's step prediction
misses at ss: the matching loop's settling (1.46 ns at ss, some 1 ns before) is a slower pole that
the model does not carry, as in design note "Closed loop: a second pole makes the lock ring". The
next step is a faster matching loop (a smaller replica capacitor or a larger amplifier current) or
the model given that pole from bench pump's settling run; until one of them holds the model row,
the pump stays out of the IP.
