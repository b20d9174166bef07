# Trim DACs as current-steering cells (designed, not in the IP)

**What the design was.** Both trim DACs redesigned as the specification describes them,
current-steering DACs at the buffer inputs, kept out of the IP. They stand as
docs/attempts/trim-dacs-current-steering.patch (applies to commit 0126722). Each design note of
these cells ends by naming that patch: on the duty DAC "Duty DAC as a current-steering cell: range
short within the stall margin", "Duty DAC as a current-steering cell: not monotonic under
mismatch", "Duty DAC: current-set nodes settle slowly about the middle code", "Duty DAC: its
transient steps at the bit-7 carry and the sign change run 3 to 4 LSB" and "Duty DAC: one-fin
steering switches stepped back at the bit-7 carry"; on the shift DAC "Shift DAC: the stall budget
leaves about 9 ps of later shift", "Shift DAC (current-steering): steps at the sign flip and the
MSB carry", "Shift DAC (current-steering): not monotonic under mismatch at its binary carries",
"Shift DAC (current-steering): single-device steering switches loaded the later edges from their
start", "Shift DAC: dumps on gb pre-charged the joining bus", "Shift DAC: at l=200n the bus's swing
kicked the element gates" and "Shift DAC: G drove the steering select in the later sign"; and "Bench
act: the shift DAC's DC staircase loses its time step at G edges".

- kniq_ddac (40 transistors, no resistor): a feed on VBNCP into the cell's own pmos diode; eight
  binary-weighted pmos_lvt units (2 to 256 fins, l=100n) and a half unit, each steered by its bit
  to one of two diodes; sign-magnitude (D8 dumps the idle side), a mirrored source and a mirrored
  sink on the input, no current through it at the middle code; the 1.5 fF on the input kept.
- kniq_sdac (88 transistors, no resistor): four local mirrors (a 2-fin feed on VBNCP or VBPCP each
  into the cell's own diode, separate ones for the earlier and the later currents), a sink and a
  source array of binary lvt elements (2 fins an LSB) switched at their gates, each array's bus
  reaching the input through a transmission gate selected by D6 xor G, the bus switched away onto
  a static dump.
- Both take VBNCP and VBPCP as ports; the codes' meaning is the ladder cells'.

**Runs** (bench act, transistors, no mismatch in the transients; `--part all --dacs duty` on the
duty DAC of commit d427055, `--part nominal --dacs shift` on the shift DAC of commit 175868b with the
ladder duty DAC on the input; the mismatch part at 5 seeds a corner, recorded at commit ee48b68):

| Figure | tt_0.70V_25C | ss_0.665V_100C | ff_0.735V_0C |
|---|---|---|---|
| duty DAC: high time at 511 / 0 | +20.9 / -25.7 ps | +39.5 / -43.9 ps | +14.7 / -18.8 ps |
| duty DAC: LSB, one-code step ratio | 0.091 ps, 3.32 | 0.163 ps, 5.28 | 0.066 ps, 4.02 |
| duty DAC: largest current over the tap stage's drive, nominal / worst seed | 0.250 / 0.306 | 0.323 / 0.375 | 0.239 / 0.296 |
| duty DAC: monotonic seeds under mismatch, worst step | 0 of 5, -5.74 LSB | 1 of 5, -4.23 LSB | 0 of 5, -6.37 LSB |
| duty DAC: static current from VDD at codes 0 / 256 / 511 | 15.5 / 15.7 / 30.4 uA | 12.4 / 12.7 / 24.7 uA | 21.4 / 21.8 / 42.2 uA |
| shift DAC: shift at 127 / 0 | +14.27 / -10.11 ps | +17.15 / -8.73 ps | +10.46 / -8.84 ps |
| shift DAC: one-code steps (ratio) | 0.137 to 0.330 ps (2.41) | 0.102 to 0.461 ps (4.54) | 0.026 to 0.221 ps (8.59) |
| shift DAC: later sink / source at code 0 over the tap's drive | 0.130 / 0.197 | 0.157 / 0.233 | 0.123 / 0.184 |
| shift DAC: monotonic seeds under mismatch (completed seeds) | 0 of 2 | 0 of 2 | 0 of 5 |

**Why they stayed out** (model runs on their tables, no transistors): with both cells' tables in
the parameter files, bench model's nominal cold start a phase at 2 GHz ended done in 2.684 us at
tt but parked (cal_fail) at ss and ff, which breaks the cold-start row; scripts/trim_time.py over
200 plants settled 25 / 31 at tt, 54 / 59 at ss and none at ff (the two chops), most of the rest
saturating; with the duty DAC alone the logic bench had 13 failures beyond its listed misses (40
and 60 % input at 4 GHz and 45 and 55 % at 2 GHz saturate at tt and ff). The cause is the range
within the stall margin: an edge crosses the input at about t0 / (1 +- r), r the DAC's current
over the tap stage's drive, t0 = C VDD / (2 I_tap), which spreads about 3.4 times from ff to ss,
while a current from kniq_bias's reference rises 1.76 times from ss to ff against the tap stage's
2.26; with the later currents held to 0.6 of the drive at the worst corner, ff is left some +-15 ps
of duty and +-10 ps of shift (design notes "Duty DAC as a current-steering cell: range short within
the stall margin" and "Shift DAC: the stall budget leaves about 9 ps of later shift"). The IP kept
the ladder DACs, with the stall that bench stall shows (design note "Trim DACs: duty 0 or 511 with
shift 0 stops every phase (bench stall, in transient)").

**What came after.** Attempts 4 to 7 of the range within the stall margin (a tap stage starved
from VBNCP / VBPCP with MOS load; then the shift DAC one stage earlier on a four-stage tap stage,
gated by the loop side of the tap two cells later; the last as
docs/attempts/trim-dacs-tap-stages.patch) are in design note "Trim DACs: a tap stage starved from
the fixed bias keeps the ratio, but the stall budget is still short". Attempt 7's cells stop no
phase at 4 GHz at any of nine code pairs, but the logic bench had 33 failures beyond its listed
misses on their tables; neither design entered the IP.
