# Duty DAC as a current-steering cell: not monotonic under mismatch

**What failed.** kniq_ddac as a current-steering DAC (binary-weighted pmos_lvt units on a local
diode fed from VBNCP, sign-magnitude, two mirrored outputs on OUT; the cell's header) steps back
at its carries under threshold mismatch. Scratch decks (tt_0.70V_25C, transistors, 20 instances of
the cell in one deck with `delvtrand = agauss(0, 20 mV / sqrt(nfin))` on each of its devices,
`.option seed=7`, OUT held at vdd/2, one operating point a code; kniq_bias without mismatch), the
one-code step at each carry of the magnitude in LSB (the full scale over 511 codes):

| Attempt | units | bit-7 carry (127 to 128) | bit-6 carries (63 to 64, 191 to 192) | negative at a carry |
|---|---|---|---|---|
| 1: the cell of commit 564de42 (one-fin switches) | pmos_lvt l=100n, 2 fins a unit (510 fins) | sigma 7.3 LSB, worst -10.2 | sigma 6.0 / 6.1, worst -13.2 | 11 to 12 of 20 at each |
| 2: 8 times the fins | l=100n, 16 fins a unit (4080 fins) | sigma 2.8, worst -4.7 | sigma 2.3 / 2.3, worst -4.6 | 8 to 13 of 20 |
| 3: long units | l=1u, 8 fins a unit (2040 fins) | sigma 3.6, worst -5.4 | sigma 2.9 / 2.9, worst -6.0 | 9 to 13 of 20 |

The sign change (255 to 256) rose at every instance (+0.45 LSB at the least): there the two sides'
half units, not weighted units, take turns. Bench act's mismatch part on the cell of commit
d427055 (the DC staircase over all 512 codes, 5 seeds a corner, kniq_bias and the tap stage with
mismatch too; `tclsh scripts/deck.tcl act CORNER 1 --part all --dacs duty`): monotonic at 0 / 1 /
0 of 5 seeds at tt / ss / ff, the worst step -5.74 / -4.23 / -6.37 LSB, the largest DNL 9.25 /
7.86 / 9.94; the largest current over the tap stage's drive at the worst seed 0.31 / 0.38 / 0.30
(0.25 / 0.32 / 0.24 without mismatch).

**Cause.** The full scale is held to about a third of the tap stage's drive (the stall margin:
about 8 uA at tt), so an LSB is about 26 nA and every unit runs at a few nA a fin, in weak
inversion (gm/I about 35 /V at tt, 28 /V at ss, by operating point). With 20 mV / sqrt(nfin) a
unit's current then spreads by about 0.7 / sqrt(fins); at the bit-7 carry the 128-LSB unit replaces
the seven below it, and the step's sigma is about 0.7 x 256 / sqrt(all the units' fins) LSB: 7.9
for the cell's 510 fins, 2.8 for 4080 (the runs above agree). A length of 1 um lowers gm/I only to
about 27 /V at these currents: the channel stays in weak inversion. For a 3-sigma step under one
LSB the array would need about 0.5 million fins.

**What was not tried, and why.** Unary segments for the top bits: with b binary bits below them,
the worst carry compares a segment of 2^b LSB with the binary part, sigma about
0.7 sqrt(2^(b+1) x 256 / F) LSB for F fins in all: b = 4 and F = 4096 give 1.4 LSB, and the 15
segments need a thermometer decoder (about 60 devices). A segmented DAC whose next segment feeds a
binary divider (monotonic by construction at the segment boundaries) leaves the divider's own
carry, whose units are smaller still. Neither reaches one LSB at a buildable fin count with these
currents, and the cell's device count (40, against 20 for the ladder DAC) is already the whole-IP
deck's largest share.

**Fix.** None landed: the cell is monotonic in its nominal transfer and at its sign change, not at
its weighted carries under mismatch. The trim's bang-bang loop crosses a step back by dithering
about it, and a code a few LSB from its target is what it then holds (design note "Duty DAC: not
monotonic under mismatch; its edges step back at the MSB carry" on the earlier weighted DAC). The
ladder DAC that this cell replaces was monotonic by construction (one device on a ladder voltage);
its resistors (up to 28 Mohm in the IP) are what no kit builds.

**The full scale's spread.** The same decks gave the cell's largest |current| a spread of 22 %
(sigma over 20 instances, attempt 1; the mirrors' 16 fins dominate, the source side's two mirrors
most), the largest at 0.48 of the tap stage's drive against 0.25 without mismatch. With a feed of
4 fins at l=40n (the first cut) one instance of ten drew 2.1 times the nominal full scale; the
feed is now 32 fins at l=400n (the same current, about 7 % of spread).

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
