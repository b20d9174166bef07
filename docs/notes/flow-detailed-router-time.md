# Layout: the detailed router's time

**What failed.** The flow is meant to take a few minutes in CI. The first run of scripts/flow.tcl (a
scratch run on the RTL of commit e916c68, CORE_UTILIZATION 40, PLACE_DENSITY 0.60, no cell padding,
NUM_CORES 2) spent 121 s in the router's pin access before global routing, 2 min 19 s in it again
in detailed routing, and 7 min 52 s (13 min 11 s of CPU) in the detailed router's first pass, which
left 1101 violations (M2 end-of-line keep-out 390, rechecks 401, shorts 112, spacing 112 ...); it
was stopped there, so routing alone was heading for half an hour.

**Cause.** kniq_ctrl is larger than a small control block: 4644 cells from synthesis (539
flip-flops, 256 of them the writable pump-current table; kniq_regs and kniq_integ each about 40 %
of a generic synthesis), and the flow adds a tie cell for each flip-flop's unused set or reset pin
(541), hold buffers and the clock tree: 5571 cells at the finish. ASAP7's detailed router takes
about 0.15 s of CPU for each net in a pass on this machine; its own smoke test, the stock asap7
gcd (430 cells), took 2 min 33 s to route and 5 min 19 s for the whole flow with NUM_CORES 2.
The first pass costs the same at 40 or 55 % utilisation (13 min 11 s and 13 min 24 s of CPU on one
core): it scales with the nets, not with the area.

**What was tried** (scratch runs of the present RTL, one core each, side by side):
- 55 % utilisation, density 0.65, no padding: pin access 269 s; first pass 1261 violations,
  13 min 24 s of CPU. Stopped in the second pass.
- 45 % utilisation, density 0.55, one site of padding on each side of every cell in global and
  detailed placement: pin access 56 s; passes of 13 min 11 s, 11 min 24 s, 5 min 8 s and 32 s of
  CPU, 1226, 132, 30 and 0 violations. The whole flow took 44 min 21 s on one core (40 min 40 s of
  user CPU), and timing closed at both corners.

**Fix, partly.** scripts/flow.tcl keeps the second set (45 %, 0.55, padding of one site): it routes
clean in four passes, and its pin access took a fifth of the time of the 55 % run without padding.
It does not bring the flow down to a few minutes: the router's passes over the nets of 5571 cells
remain, and bench flow takes
the time recorded below ("The fixed table"). What would: fewer cells. The
writable pump-current table (256 flip-flops with asynchronous reset, its write decoder and a
64-to-1 read multiplexer for ICP) is the largest single part; a table fixed in the RTL (a constant
look-up) would remove most of it, and flip-flops without reset would at least drop their 256 tie
cells. Either is a change of the register map, not made here.

**The fixed table** (commit ee84a30: the table a constant look-up in the RTL, TBL_DATA read-only,
and no reset on the 54 flip-flops that are written before they are read; bench flow, `signoff sim
signoff/kniq.toml flow`, NUM_CORES 2, the same settings): 2694 cells from synthesis (4644 before)
and 3275 at the finish (5571; 283 flip-flops, 231 tie cells). The die shrank from 38.1 to 29.4 um
at the same 45 % (utilisation 49.21 %). Pin access took 23 s, the detailed router's passes left
622, 80, 36 and 0 violations, and detailed routing took 8 min 9 s of wall and 15 min 4 s of CPU
(15 min 36 s of wall before); the whole bench 15 min 24 s of wall and 1419.5 s of CPU
(bench_cpu_s), against 24 to 26 minutes and 37 to 40 CPU-minutes (other jobs ran on the machine's
8 cores beside it). Every flow row met (setup slack 28.81 ps slow, 322.39 ps fast; hold 71.96 and
31.16 ps). Still not the few minutes CI would want: the router's passes over 3275 cells remain.

The clean route is not guaranteed by the settings alone: on the planted fault's copy (the derate
left out, so placement and repair differ; commit 8bbdd3f patched, NUM_CORES 1) the router's passes
left 1114, 144, 60, 1, 1 and 0 violations, one stubborn violation taking two more passes, and the
run took 37 min 44 s. A change of the RTL can move that either way; bench flow prints the count.

## Runs recorded in the datasheet before it was cut

All of the pair-mode logic (kniq_integ in place of kniq_trim); the flow's static timing of the
routed block with the kit's NLDM Liberty (SS 0.63 V 100 C slow, FF 0.77 V 0 C fast), its extracted
parasitics and final SDC with 5 % derate, not transistors.
- The fixed table's run (`signoff sim signoff/kniq.toml flow` at commit ee84a30, NUM_CORES 2): worst
  setup slack 28.81 ps slow (reg_addr_i[1] to reg_rdata_o[3], the register port's combinational
  read: 800 ps in, 551 ps of buffers and logic, 600 ps out), 322.39 ps fast; worst hold 71.96 ps
  slow (reg_addr_i[4] to u_regs.byp_band_o[2]), 31.16 ps fast (u_integ.duty_a_q[6] to itself);
  recovery / removal of rst_ni 804.58 / 98.38 ps slow, 993.21 / 52.52 ps fast; clock latency at the
  registers 130.8 to 160.9 ps slow, 66.9 to 84.2 ps fast; skew 30.1 ps (OpenSTA's worst setup skew
  42.77 ps) slow, 17.3 ps (33.43 ps) fast; no negative slack, no violating endpoint. 3275 cells
  (253 tap and 231 tie cells, no fillers): 283 flip-flops (229 with asynchronous reset or set), 27
  clock buffers, 8 clock inverters, 251 repair buffers, 409 inverters, 1813 other; cell area 366.66
  um^2 in a core of 745.12 um^2 (49.21 %). By path class at the slow corner (a scratch openroad
  session on the same routed block; 28.80 ps inputs to outputs): register to register 183.60 ps
  (u_integ.q3_q[11] to u_integ.dac_q_o[4]), inputs to registers 609.77 ps (from det_i), registers
  to outputs 549.53 ps, from early_i 997.27 ps; on the run of commit 8bbdd3f 307.09, 423.24 and
  368.63 ps and from det_i 664.84 ps. Synthesis alone of a scratch copy with the table fixed and
  every reset kept: 2806 cells (351.3 um^2), so the table took 1838 of synthesis's 4644 cells (40 %)
  and the resets left out 112 more and 54 tie cells; at the finish the two together took 2296 cells
  (310 of them tie cells).
- With the band search on both PFDs (`make flow NUM_CORES=1` on the tree of commit 9d64525, 1679 s
  of wall): route_violations 0, setup slack 15.47 ps slow (reg_addr_i[4] to reg_rdata_o[1]) and
  316.34 ps fast, hold 71.19 and 30.53 ps; 3452 cells, 291 registers (8 more: the second EARLY
  synchronizer, the pass bit and the first pass's 5-bit result), 387.03 um^2 of cells in a core of
  780.90 um^2.
- The first layout run missed setup by 227 ps at the slow corner on det_i through kniq_integ's
  decision (design note "Layout: the comparator's bit through the whole integrator decision").

The per-phase logic's own layout runs are the datasheet's and design
notes "Layout: the trim's centring of the shift codes does not close at 2.0 ns" and "Layout: the flow's hold repair
stopped on a kit adder cell (ODB-1200)".
