# Random jitter, attempt 2: twice the cells' current and devices, band capacitors doubled

**What was changed** (on top of attempt 1's bias filters, design note "Random jitter, attempt 1:
filter capacitors on the bias"). Every device of kniq_dcell twice its fins (inputs 12, heads and
feet 16 at l = 40 nm, so half of the bias's 32-fin diodes and twice the current; latch 2);
kniq_bandcap's capacitors and switches doubled (1.24 to 9.92 fF); kniq_rx doubled, so that it
drives the shaping cell's doubled input as before. The tap stages, buffers and the bias are as
they were. A cell's white noise at the same delay falls with the square root of its current when
its capacitance grows with it.

**The runs** (tt_0.70V_25C, transistors for the blocks, the estimate a model):
- bench noise, band 2 held (`--band 2 --vguess 0.25 --a 0.075`): the lock moved to VCTRL 0.156 V
  (0.251 V before; line gain -108 ps/V), and the estimate was 0.477 ps: delay cells 0.319, bias
  VBP 0.196, tap stages 0.194, shaping cell 0.178, bias VBN 0.105, phase buffers 0.073 ps;
- bench model (`tclsh scripts/deck.tcl model tt_0.70V_25C`): the band search picked band 3 at
  4 GHz (band 2 before), lock 0.274 V, line gain -250 ps/V; rj_rms_ps 0.411 (PH270); by source
  (the same run's folder through the module's analysis): delay cells 0.270, tap stages 0.188,
  bias VBP 0.154, shaping cell 0.151, bias VBN 0.088, phase buffers 0.071 ps. Bandwidths 49.2 MHz
  (4 GHz) and 40.3 MHz (2 GHz), bias path delay 169 ps (12 ps before the filters), cold start
  2.02 us;
- bench line (`tclsh scripts/deck.tcl line tt_0.70V_25C`): 0.96 to 8.53 GHz, overlap 59.2 %.

**What failed.** The figure met the row at tt, but the line became faster: at VMID band 0 took
59.1 ps against 75.7 ps, band 2 94.9 against 107.6 ps, band 15 374.8 against 381.0 ps (bench
model's band table against the parameter file of the design before). Cause: part of each cell
output's load does not grow with the cells (the tap stage's input, the wire, the band switches'
own node capacitance, in series with each bit's capacitor), about 1 fF at the new scale, so the
load grew by less than the current. The bands moved under the loop bench's band table and the
band search's picks (at tt, band 4 at VMID would start the loop about 9 ps off half a period
instead of 22 ps, where the figure asks 20 ps or more), so the design was not kept as it stood.

**Next.** A fixed 1.0 fF on each cell output in kniq_bandcap (the part that did not grow),
which brings the bands back to the earlier design's delays (attempt 3).
