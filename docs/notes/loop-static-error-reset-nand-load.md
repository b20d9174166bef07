# Closed loop: the static phase error is the reset NAND's unequal load on the PFD's two sides

**What failed.** Bench loop at 4 GHz (50 % input, band by its rule, both PFDs and pumps at ICP
code 3) locks with FB early at both PFDs: loop.static_phase_error_ps -7.30 at tt_0.70V_25C, -4.06
at ss_0.665V_100C, -6.37 at ff_0.735V_0C (CI run of commit e7170f5, transistors), where the
specification's quadrature row needs under 1 ps. Its size fits an up/down mismatch of the pump at
the lock voltage times the PFD's 47.7 ps reset pulse (the pump's window allows 10 %, 4.8 ps):
the first cause tested.

**How it was measured.** Scratch decks (not committed; the tree of commit c32f610 with scratch
copies of the blocks, transistors): one kniq_pfd driving one kniq_cp at code 3, biased by a
kniq_bias whose VCTRL input is held at the same voltage, the pump's VCTRL held by a source at the
loop's lock voltage (0.2747 V at tt, 0.301 V at ss, 0.268 V at ff: bench loop's VCTRL in lock),
REF and FB from equal pairs of kit INVx2 from PWL sources, CLR released before the first edge, a
kit flip-flop on EARLY; FB's offset held for 4 to 24 cycles at a time; the charge of a cycle is the
held source's current integrated from a quarter period before REF's edge to three quarters after.
Each offset's last cycles agreed to 1e-4 fC (no drift).

**What it is not (tt, VCTRL 0.2747 V).**
- *The pump's up/down mismatch at the lock voltage.* Three static pumps on the same bias: UP alone
  +32.03 uA, DN alone -31.88 uA, both on +0.143 uA (0.45 %): over a 48 ps overlap 0.007 fC, 0.2 ps
  of phase. The replica's node rep sits 10.55 mV above VCTRL in every pump (the matching amplifier's
  own offset), and the pump bench's window holds (its mismatch is 0.1 % at VMID, code 8).
- *The reset pulse's width.* With the zero-offset charge +0.216 fC (the zero of the charge line at
  -6.98 ps, 30.6 uA a ps, against the loop's -7.30 ps), the pump alone driven by equal UP/DN pulses
  of 25, 47.7 and 70 ps from kit inverters gave -0.858, -0.851 and -0.841 fC: 0.0004 fC a ps of
  pulse (0.4 uA of net current while both are on). Its large constant part came from that deck's
  drivers (UPB one inverter behind UP), which the PFD does not have. And two reset NANDs that give
  the same pulse (44 ps, widths read to 1 ps in these decks) move the zero to -1.49 ps (a kit NAND2x1) and to +3.95 ps (a NAND2x1p5).
- *The PFD's own offset.* UP minus DN at vdd/2 is 0.92 ps at zero offset (bench pfd at tt, commit
  c32f610: gain 1.0155, reset 47.64 ps, no dead zone); in the block deck UP and DN widths match
  within the 1 ps of its reading; 0.92 ps of width is 0.03 fC.
- *The two PFDs against each other.* The two PFDs' static errors were alike in the loop before
  (attempt 6 of design note "Bench loop: the model's step response against the transistors") and
  agree within 0.02 ps in bench loop on the landed design (below).
- *The edges at the PFD's inputs.* The block deck's kit-inverter edges give -6.98 ps against the
  loop's -7.30 ps: the taps' edges account for about 0.3 ps at tt.

**What it is.** A cycle's charge split by time (cumulative charge of one cycle at zero offset):
-0.003 fC before the pulses, +0.136 fC from the turn-on (40 to 70 ps after REF's source edge, where
the sink node snk falls from 0.263 to 0.122 V and the source node src rises from 0.281 to
0.316 V while the steering gates change over), +0.051 fC while both are on, +0.031 fC from the
turn-off. Split by path (ammeters on the steering gates): the UP path gives 1.654 fC and the DN
path 1.439 fC for widths of 48 ps each. The net charge is the difference of the two sides'
switching transients, and those follow the complementary drives UPB and DNB, which the PFD makes
from up_i and dn_i. up_i and dn_i also drive the reset NAND, up_i its A pin and dn_i its B pin;
in the kit's two-input NANDs the pins gate different places of the NMOS stack (in NAND2x1 A the
two devices at VSS, B the two at the output), so they load up_i and dn_i unequally and the two
sides switch apart. The zero of the charge against the reset NAND (block deck, each corner at its
own lock VCTRL):

| Reset NAND (up_i on A, dn_i on B unless stated) | tt | ss | ff |
|---|---|---|---|
| NAND2xp5 (the design up to commit c32f610) | -6.89 ps | -4.19 ps | -7.24 ps |
| NAND2x1 | -1.49 ps | +0.98 ps | -2.43 ps |
| NAND2x1p5 | +3.95 ps | +6.00 ps | +2.53 ps |
| two NAND2xp33, inputs swapped (equal loads) | -4.67 ps | -1.99 ps | -5.25 ps |
| two NAND2xp5, inputs swapped (equal loads) | -0.73 ps | +1.64 ps | -1.65 ps |
| the same, pump's steering NMOS 16 fins (not landed) | +0.40 ps | +2.16 ps | -0.45 ps |
| the same, pump's steering PMOS 16 fins (not landed) | -0.48 ps | +1.70 ps | -1.39 ps |

In every row ss lies about 3.3 ps above ff (2.6 ps with the 16-fin steering NMOS): the NAND sets
where the three corners sit together, not their spread. Two equal NANDs with swapped inputs put
the same load on up_i and dn_i by construction, which no single kit NAND does, and of those tried
they put the three corners closest about zero.

**Fix (landed).** kniq_pfd's reset NAND is two kit NAND2xp5 in parallel with their inputs swapped
(xrst_nand: A up_i, B dn_i; xrst_nand_s: A dn_i, B up_i; one output rst_b), commit 9f3be68.
Bench loop on that tree (`signoff sim signoff/kniq.toml loop --corner C -j 1`, KNIQ_JOBS=1, the
three corners side by side; transistors), against the CI run of commit e7170f5:

| Corner | Static error | Falling PFD | Lock error | Wander | VCTRL in lock | Spacings PH0->PH90 / PH90->PH180 / PH180->PH270 / PH270->PH0 | PFD run's zero of charge at that VCTRL |
|---|---|---|---|---|---|---|---|
| tt_0.70V_25C | -1.92 ps (-7.30) | -1.92 ps | 1.93 ps | 0.023 ps | 0.2526 V | -0.02 / +0.70 / -0.70 / +0.02 ps | -2.06 ps |
| ss_0.665V_100C | +0.57 ps (-4.06) | +0.57 ps | 0.64 ps | 0.186 ps | 0.2758 V | +1.89 / -0.07 / +0.08 / -1.89 ps | +0.09 ps |
| ff_0.735V_0C | -1.70 ps (-6.37) | -1.68 ps | 2.08 ps | 0.521 ps | 0.2516 V | -0.13 / +0.57 / -0.56 / +0.13 ps | -2.45 ps |

The loop locks 22 mV lower at tt (0.2526 V against 0.2747 V) with the smaller error, and the
pump's zero-offset charge rises as VCTRL falls (bench loop's PFD run: -1.81 fC/V at tt, -1.94 at
ff), so the block decks' -0.73 ps at the old lock voltage became -2.06 ps at the new one: at a
fixed VCTRL the block decks under-read the loop's move by about 1.3 ps at tt. The spacings carry
half the line's static error on PH90 -> PH180 and PH180 -> PH270 (PH180 is PH0's complement); at
ss the +1.89 / -1.89 ps on PH0's two spacings is PH0's own edge (the correction integrators had
moved duty DAC A to code 1 before the hold, at every corner), not the loop's.

**Left.** In the loop the corners lie 2.5 ps apart (tt -1.92, ss +0.57 ps), and in the block
decks ss lies about 3.3 ps above ff with every reset NAND: the spread is not the NAND's. The pump's
steering gates move it: with the 16-fin steering NMOS the block decks move tt by +1.13, ss by +0.52
and ff by +1.20 ps. The same block decks at the landed loop's own lock voltages (0.2526, 0.2758 and
0.2516 V; tree of commit 1010f5a, scratch copies): the landed PFD and pump -1.97 / +0.29 / -2.38 ps
at tt / ss / ff (bench loop: -1.92 / +0.57 / -1.70 ps), with the 16-fin steering NMOS -0.58 /
+1.18 / -1.09 ps: the spread narrows by 0.6 ps and ss goes past 1 ps; not landed, no loop run of
it (the 24 fins were chosen for the highest code's window at ss, kniq_cp's header, and bench pump
was not run with 16). So the spread lies in how the two sides' switching transients change with the supply,
VCTRL and temperature. Under 1 ps at every corner needs it removed, for example by a correction
of the net charge measured on a replica PFD and pump at zero phase error (not tried).
