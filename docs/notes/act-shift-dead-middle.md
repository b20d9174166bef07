# Shift DAC: both bus devices near cut-off about the middle code (a convex transfer)

**What failed.** kniq_sdac as of commit 8f33fe1 (bench act, transistors, 22 sampled codes, 20
periods a code) met its range but its steps grew from the middle to the ends: one-code shift
steps 0.052 to 1.421 ps at tt_0.70V_25C, 0.148 to 1.454 ps at ss_0.665V_100C, 0.030 to 1.820 ps at
ff_0.735V_0C, DNL up to +2.95 / +2.53 / +4.29 (design note "Trim actuators: a duty DAC and a shift DAC a
phase (characterised on their own, not in the IP)"). The per-phase trim's algorithm assumes a straight line: its running sums decouple the
spacing loops only for a linear DAC (design note "Per-phase trim's algorithm: the spacing searches
chased each other").

**Cause.** Each bus's two devices (sram, l=40n) had their gates on simple dividers of the ladder's
voltage v: the nmos at 0.8 v (to VSS), the pmos at VDD - 0.8 (VDD - v). At code 64 both gates sat
at about 0.28 V of drive, where nmos_sram conducts about 0.3 nA a fin: DC, Vds = 0.35 V, tt, 1 fin,
scratch deck: 0.48 uA at Vgs = 0.40 V, 1.6 at 0.45, 3.7 at 0.50, 6.8 at 0.55, 14.5 at 0.65 (pmos_sram
alike, 14.8 uA at |Vgs| = 0.70 V). So only one device conducted at a time, and only over the top
third of its side's codes: the current, and the shift, grew as a device's current grows from cut-off.

**Fix.** Gate dividers that keep the devices conducting at every code and shape each edge's move
(design note "Shift DAC: a linear current is not a linear shift"); the figures after the fix are
in the datasheet's section "Trim actuators".
