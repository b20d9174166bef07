# Shift DAC: the later end moves the rising edge more than the falling edge

**What failed.** kniq_sdac with undegenerated bus devices (l=40n; 5 fins for the "earlier"
devices, 4 for the "later" ones; bench act on the cells of commit 8f33fe1, transistors) met its
shift range at every corner, but at code 0 the rising edge moved 30.9 / 26.8 / 34.0 ps later and
the falling edge 20.2 / 19.4 / 14.5 ps (ff_0.735V_0C / tt_0.70V_25C / ss_0.665V_100C): the high
time there was 10.7 / 7.4 / 19.5 ps shorter than at the middle code, and at ss the falling edge
alone stepped back from code 1 to code 0 (15.85 to 14.50 ps later; the shift, the mean of the two,
still rose). At the "earlier" end (code 127) the high time moved +1.3 to +3.4 ps only.

**Cause.** The later currents fight the tap stage: bus_lo's sink holds the input down while the
phase is low and bus_hi's source holds it up while it is high. The nmos sink moves the rising
edge further than the pmos source of one fin less moves the falling edge, and at ss the input no
longer reaches its high rail within the half period after a late rising edge, so the falling
edge starts from a lower level and comes earlier. With 5 fins on bus_hi's pmos the scratch runs
(bench act's chain, 20-period holds) turned the balance round at ss (the high time 10.9 to 16.0 ps
longer at codes 0 and 1) while ff stayed within 4.3 ps; with 5 fins on both later devices ff's
rising edge moved 69.5 ps at code 0 (commit 6ff76ca).

**Fix.** Not made in this change. Candidates, not run: the later pmos at 5 fins with its divider
nearer 0.8 of VDD (less current at ff and tt), a longer later pmos (l=80n rose 2.9 times from
ss to ff against l=40n's 2.7), or fewer later codes (the later range at ss is 24.3 ps against
15 ps asked).

**Again in the cell of commit ebbb4e3 (ss).** With the gate dividers shaped for a near-linear shift
(design note "Shift DAC: a linear current is not a linear shift"), tt and ff keep the two edges
together at the later end (high time -3.35 and -0.92 ps at code 0), but at ss_0.665V_100C the
rising edge moves 34.97 ps later at code 0 and the falling edge 10.20 ps, down from 14.03 ps at code
16 (bench act `--part nominal --dacs shift`, 22 sampled codes, 20 periods, transistors): the high
time 24.78 ps shorter at code 0 and the shift's step from 0 to 1 only 0.003 ps. bus_lo's later
device is a standing sink of about 0.84 VDD on 2 fins, which at ss holds the input low longest.
Not fixed in this change; candidates, not run: bus_lo's later sink of one fin, or a gate span on
it that falls at the later end.
