# Shift DAC: at l=200n the bus's swing kicked the element gates

**What failed.** kniq_sdac's current elements at l=200n (to settle a code faster than at 400 nm)
lost the later falling edge at ss_0.665V_100C: at code 0 the falling edge moved -0.31 ps (earlier)
where the rising edge moved +13.43 ps later, the high time 13.7 ps shorter (bench act's chain, a
scratch sweep of 11 codes at 12 periods a code, transistors; at 400 nm the same cell's falling
edge moved +8.27 ps).

**Cause.** Each bus follows OUT while it is joined to it and sits at its dump otherwise, so the
elements' drains swing by most of VDD twice a period; through each element's gate-drain
capacitance that swing reached its gate, which hangs on a 1-fin pass switch: the source MSB's
gate moved between 0.450 and 0.515 V each period (waveform of the scratch run at ss, code 0),
enough to cut its weak-inversion current several times over while the falling edge crossed. At
200 nm the gate's own capacitance holds it half as well as at 400 nm.

**Fix.** The elements and diodes stay at 400 nm. The price is settling: after a jump of 30 codes
an edge settles with a time constant of about 3 periods at ss (0.75 ns), which bench act's 20
periods a code cover (an estimate from the same scratch run).

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
