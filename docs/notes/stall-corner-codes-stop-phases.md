# Trim DACs: duty 0 or 511 with shift 0 stops every phase (bench stall, in transient)

**What failed.** Bench stall (benches/stall.py: the whole analog IP with its R-2R duty and shift
DACs as shipped, VCTRL held at the band's lock level, every code bit from a kit inverter; one
transient a code set and frequency, 12 input periods after 5 ns of settling; transistors) at
tt_0.70V_25C, 4 GHz, on the cells of commit f490cca: at duty 0 with shift 0 no phase rose once in
the window, and at duty 511 with shift 0 no phase fell once. The buffer's first inverter switches
at VM = 0.332 V (the bench's DC run of kniq_buf); at (0, 0) every buffer input's weakest peak was
0.243 V, 0.090 V under VM, and at (511, 0) every weakest trough 0.442 V, 0.110 V over it. The other
code sets toggled every phase with full swing. Command: `KNIQ_JOBS=1 tclsh scripts/deck.tcl stall
tt_0.70V_25C 1 --freqs 4` (about 5.5 CPU-minutes a transient, 2377 s for the seven).

| Set (duty, shift) | PH rising edges (input 12) | bi weakest peak / trough (V) | Margin to VM (V) | ok |
|---|---|---|---|---|
| (0, 0) | 0 / 0 / 0 / 0 | 0.243 / -0.001 | -0.090 | 0 |
| (0, 127) | 12 each | 0.518 / 0.024 | +0.186 | 1 |
| (511, 0) | 0 / 0 / 0 / 0 (PH held high) | 0.700 / 0.442 | -0.110 | 0 |
| (511, 127) | 12 each | 0.644 / 0.184 | +0.149 | 1 |
| (256, 64) | 12 each | 0.641 / 0.027 | +0.305 | 1 |
| trim at 40 % input: DU 461 / 461 / 173 / 173, SH 92 / 90 / 37 / 36 | 12 each | PH0: 0.641 / 0.135 | +0.198 (PH0) | 1 |
| trim at 60 % input: DU 173 / 173 / 461 / 461, SH 38 / 36 / 93 / 92 | 12 each | PH180: 0.642 / 0.135 | +0.197 (PH180) | 1 |

The margin asked is 0.1 VDD (0.070 V); the trim sets are where TrimPP ends on bench loop's nominal
plant of the corner at that input (not saturated at 4 GHz). The held level gave a line delay
1.8 ps short of half a period at a 50 % input (2.5 ps at 40 and 60 %).

**Cause.** The review's DC finding, now in transient: at shift 0 the shift DAC's "later" current
adds to the duty DAC's at the end codes, and the two together outdrive the tap stage's 1-fin
output (30.2 uA at VDD/2, tt): at duty 0 both sink while bi rises, at duty 511 both source while
it falls. In DC (tap fully on) bi reached 0.276 V; in transient, with the tap's finite edges, it
reaches 0.243 V only.

**Fix.** Not in this change: the trim DACs become current-steering cells whose summed later
current at the worst code pair is at most 0.6 of the tap stage's drive at VDD/2, every corner;
bench stall is the transient check of that margin, to be run again at every corner on those
cells.

**The bench's start.** With no operating point (uic, as bench loop), the line starts about 2 ns
after the clock (the bias), and the buffer input's peak at (0, 0) then settles with a time
constant near 1 ns (the DACs' ladders and gate dividers): with 4 ns of settling the window's
peaks still fell 16 to 22 mV from its first half to its second; with 5 ns, 6 to 9 mV. The bench
prints that drift a buffer input (R_biK_drift_v).
