# Line bench: the --skew deck wired the PFDs without their clear port, and ramped the supplies past the bias filters

**What failed.** `tclsh scripts/deck.tcl line tt_0.70V_25C 1 --skew` ran the window, range and
lock search through, then stopped on the 4 GHz run with every tap's real load: ngspice reported
"Too few parameters for subcircuit type kniq_pfd" for both PFD loads and an empty netlist.

**Cause.** kniq_pfd got its clear port (CLR, the last port, high clears) after the --skew runs in
the datasheet's section Line were made; benches/line.py's skew deck kept the nine-port PFD lines.
The --skew run is not in the sign-off's runs (make line-skew), so nothing ran it since.

**Fix.** The skew deck holds CLR low through a kit tie cell (TIELOx1), shared by both PFDs, as in
lock.

**A second fault, found once the deck ran (the cells of the design note "Random jitter, attempt 3:
a fixed capacitor for the load that did not grow", with the bias's filter capacitors).** The deck
ramped VDD, the line's and the bias's supplies and EN from 0 in 100 ps, with `uic` and the bias
nodes started at their operating point. The line did not start with its input: at tt (25 C, band 2) the line's first edges came out near 1.3 ns instead of
0.2 ns, its periods were 214, 244 and 249 ps into the measured cycles (from 1.2 ns), and the four
rising spacing errors came out +1.79, -5.71, -0.32 and -1.22 ps, which do not close the cycle
(they sum to -5.5 ps); at ff (0 C, band 4) the line ran from 0.86 ns and was within 0.5 ps of
250 ps a cycle only from about 1.3 ns. Cause: under `uic` ngspice starts each capacitor
at the difference of its nodes' initial values, and a supply node without an initial value starts
at 0, whatever its source says; Cf_vbp (VBP to VDD) thus started at VBP's operating point, 0.27 V,
in place of 0.27 - 0.70 V, and VDD's rise (a step or the ramp) pushed VBP up, by the look of it
above VDD with the heads off until the bias's fixed part (some 160 uA into 0.3 pF) pulled it back
(VBP was not probed in the failing runs). Making the
supplies DC alone changed nothing (the same late start at tt, 124.15 ps in the second try, the
bench's lock tolerance missed). Fix: the supplies, EN and VCTRL are DC, and the supply nodes are
given VDD in the deck's `.ic` as the bias nodes are given their operating point; a scratch run of
the tt deck with it (1.4 ns) had the line's first edge 80 ps after the input's and its periods at
246, 250 and 250 ps from the first, VBP within 13 mV of its operating point throughout.
