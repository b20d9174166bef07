# Trim DACs: duty 0 or 511 with shift 0 stops every phase (bench stall, in transient)

**What failed.** Bench stall (benches/stall.py: the whole analog IP with its R-2R duty and shift
DACs as shipped, VCTRL held at the band's lock level, every code bit from a kit inverter; one
transient a code set and frequency, 12 input periods after 5 ns of settling; transistors), on the
cells of commit fb65a4e: at duty 0 with shift 0 no phase rose once in the window, and at duty 511
with shift 0 no phase fell once, at tt_0.70V_25C (4 and 2 GHz), ss_0.665V_100C and ff_0.735V_0C
(4 GHz). The buffer's first inverter switches at VM = 0.332 V (tt), 0.318 V (ss) and 0.348 V (ff)
(the bench's DC run of kniq_buf); at (0, 0) the highest level that any buffer input held for a quarter period was 0.218
V (tt, 4 GHz), at (511, 0) the lowest 0.466 V.

Runs: `KNIQ_JOBS=1 tclsh scripts/deck.tcl stall CORNER 1 --freqs F [--sets ...]` with the bench
of commit cca2e51 (tt at 4 GHz and at 2 GHz, every set; ss at 4 GHz, the corner pairs and the
middle; ff at 4 GHz, the corner pairs, its run ended before the middle set to free the core);
4.5 to 7 CPU-minutes a transient (2377 s for tt's seven at 4 GHz, 2758 s at 2 GHz, 1393 s for
ss's five). Not run: ss and ff at 2 GHz, the trim sets at ss and ff. Those runs printed a margin from the periods' extreme levels; the held levels and
margins below are the same runs' waveforms read again by the measurement of commit ac43ddf
(model/kniq/stall.py: the levels held a quarter period), no new simulation. Set = (duty, shift) on
all four phases; the trim sets are where TrimPP ends on bench loop's nominal plant of the corner
at that input (saturated at 2 GHz: DU 511 / 511 / 32 / 30, SH 96 / 95 / 34 / 33 at 40 %; at 4
GHz DU 461 / 461 / 173 / 173, SH 92 / 90 / 37 / 36), the link clock at that duty. Held high / low
and weakest peak / trough of the phase with the least margin; margin asked 0.1 VDD (0.070 V tt,
0.0665 V ss, 0.0735 V ff).

| Run | Set | PH rising edges (input 12) | bi held high / low (V) | bi peak / trough (V) | Margin to VM (V) | Phases ok |
|---|---|---|---|---|---|---|
| tt 4 GHz | (0, 0) | 0/0/0/0 | 0.218 / 0.001 | 0.243 / -0.001 | -0.115 (PH0) | 0 of 4 |
| tt 4 GHz | (0, 127) | 12/12/12/12 | 0.368 / 0.092 | 0.518 / 0.025 | +0.036 (PH90) | 0 of 4 |
| tt 4 GHz | (511, 0) | 0/0/0/0 | 0.698 / 0.466 | 0.700 / 0.442 | -0.134 (PH270) | 0 of 4 |
| tt 4 GHz | (511, 127) | 12/12/12/12 | 0.511 / 0.303 | 0.644 / 0.184 | +0.030 (PH270) | 0 of 4 |
| tt 4 GHz | (256, 64) | 12/12/12/12 | 0.545 / 0.057 | 0.641 / 0.027 | +0.213 (PH90) | 4 of 4 |
| tt 4 GHz | trim, 40 % | 12/12/12/12 | 0.606 / 0.192 | 0.681 / 0.019 | +0.140 (PH270) | 4 of 4 |
| tt 4 GHz | trim, 60 % | 12/12/12/12 | 0.606 / 0.192 | 0.681 / 0.018 | +0.140 (PH90) | 4 of 4 |
| tt 2 GHz | (0, 0) | 0/0/0/0 | 0.241 / 0.001 | 0.253 / -0.000 | -0.091 (PH0) | 0 of 4 |
| tt 2 GHz | (0, 127) | 12/12/12/12 | 0.353 / 0.091 | 0.517 / 0.028 | +0.021 (PH180) | 0 of 4 |
| tt 2 GHz | (511, 0) | 0/0/0/0 | 0.698 / 0.445 | 0.700 / 0.436 | -0.112 (PH270) | 0 of 4 |
| tt 2 GHz | (511, 127) | 20/20/21/21 | 0.509 / 0.345 | 0.513 / 0.184 | -0.013 (PH270) | 0 of 4 |
| tt 2 GHz | (256, 64) | 12/12/12/12 | 0.643 / 0.028 | 0.648 / 0.027 | +0.305 (PH270) | 4 of 4 |
| tt 2 GHz | trim, 40 % | 12/12/12/12 | 0.599 / 0.209 | 0.656 / 0.185 | +0.123 (PH0) | 4 of 4 |
| tt 2 GHz | trim, 60 % | 12/12/12/12 | 0.599 / 0.209 | 0.656 / 0.185 | +0.123 (PH180) | 4 of 4 |
| ss 4 GHz | (0, 0) | 0/0/0/0 | 0.206 / 0.004 | 0.251 / 0.002 | -0.112 (PH0) | 0 of 4 |
| ss 4 GHz | (0, 127) | 12/12/12/12 | 0.386 / 0.084 | 0.492 / 0.033 | +0.068 (PH0) | 4 of 4 |
| ss 4 GHz | (511, 0) | 0/0/0/0 | 0.661 / 0.431 | 0.664 / 0.383 | -0.113 (PH270) | 0 of 4 |
| ss 4 GHz | (511, 127) | 12/12/12/12 | 0.511 / 0.241 | 0.611 / 0.162 | +0.077 (PH180) | 4 of 4 |
| ss 4 GHz | (256, 64) | 12/12/12/12 | 0.469 / 0.108 | 0.579 / 0.040 | +0.150 (PH90) | 4 of 4 |
| ff 4 GHz | (0, 0) | 0/0/0/0 | 0.200 / 0.001 | 0.207 / -0.001 | -0.148 (PH90) | 0 of 4 |
| ff 4 GHz | (0, 127) | 12/12/12/12 | 0.354 / 0.106 | 0.526 / 0.023 | +0.006 (PH90) | 0 of 4 |
| ff 4 GHz | (511, 0) | 0/0/0/0 | 0.733 / 0.524 | 0.735 / 0.517 | -0.176 (PH270) | 0 of 4 |
| ff 4 GHz | (511, 127) | 24/24/24/24 | 0.530 / 0.391 | 0.706 / 0.222 | -0.043 (PH270) | 0 of 4 |

The held VCTRL gave a line delay 1.8 ps short of half a period (tt, 4 GHz, 50 %), 2.5 ps at 40
and 60 %, within 0.01 ps at 2 GHz (0.8 ps at 40 and 60 %), 0.8 ps long at ss.

**Cause.** What a DC reading of the cells had shown, now in transient: at shift 0 the shift DAC's "later" current
adds to the duty DAC's at the end codes, and the two together outdrive the tap stage's 1-fin
output (30.2 uA at VDD/2, tt): at duty 0 both sink while bi rises, at duty 511 both source while
it falls. In DC (tap fully on) bi reached 0.276 V; in transient, with the tap's finite edges, it
peaks at 0.243 V and holds 0.218 V.

**Fix.** Not made: current-steering trim DACs whose summed later current at the worst code pair
is at most 0.6 of the tap stage's drive at VDD/2, every corner, were designed and keep that margin,
but their range is too short for the trim (design note "Trim DACs as current-steering
cells (designed, not in the IP)"), so the IP keeps the DACs of this note; bench stall is the transient check of the margin,
to be run again at every corner on the cells that replace them. The sets at shift 127 fail otherwise (design note "Trim DACs: at shift 127 the DACs pull a
buffer input back to VM after its edge").

**Again on the current-steering duty DAC (the cell under study, not in the IP:
docs/attempts/trim-dacs-current-steering.patch; the shift DAC still the R-2R cell).** Bench stall
at commit 851c52a, a tree with that duty DAC (`KNIQ_JOBS=1 tclsh scripts/deck.tcl stall
tt_0.70V_25C 1 --freqs 4 --sets d0_s0,d511_s0,d0_s127,d511_s127,mid`, transistors; margins from
the held levels as the bench prints them; 1658 s of CPU for the five, stall_ok_partial = 0):

| Run | Set | PH rising edges (input 12) | bi held high / low (V) | bi peak / trough (V) | Margin to VM (V) | Phases ok |
|---|---|---|---|---|---|---|
| tt 4 GHz | (0, 0) | 0/0/0/0 | 0.270 / 0.001 | 0.324 / -0.001 | -0.062 (PH270) | 0 of 4 |
| tt 4 GHz | (0, 127) | 12/12/12/12 | 0.400 / 0.108 | 0.550 / 0.036 | +0.068 (PH90) | 0 of 4 |
| tt 4 GHz | (511, 0) | 12/12/12/12 | 0.686 / 0.348 | 0.700 / 0.272 | -0.016 (PH90) | 0 of 4 |
| tt 4 GHz | (511, 127) | 12/12/12/12 | 0.466 / 0.194 | 0.624 / 0.104 | +0.134 (PH0) | 4 of 4 |
| tt 4 GHz | (256, 64) | 12/12/12/12 | 0.526 / 0.062 | 0.636 / 0.026 | +0.194 (PH0) | 4 of 4 |

At (0, 0) the phases still stop (held high 0.270 V against VM 0.332 V); at (511, 0) they toggle,
but bi's low level holds 0.348 V, over VM, and dips under it for less than a quarter period. The
shift DAC's later current at code 0 is still the R-2R cell's: the redesigned shift DAC is the
other half of the margin.

**The bench's start.** With no operating point (uic, as bench loop), the line starts about 2 ns
after the clock (the bias), and the buffer input's peak at (0, 0) then settles with a time
constant near 1 ns (the DACs' ladders and gate dividers): with 4 ns of settling the window's
peaks still fell 16 to 22 mV from its first half to its second; with 5 ns, 6 to 9 mV at tt and 15
to 18 mV at ss. The bench prints that drift a buffer input (R_biK_drift_v).
