// kniq_ctrl_cosim: kniq_ctrl with one input vector and four output vectors, for ngspice's d_cosim
// code model running Icarus Verilog (simulation="ivlng"), the logic of the closed-loop deck.
// Simulation only; not synthesised.
//
// Register port tied off: no write is ever made, so the registers keep their reset values (mode
// normal, run, RATE 3 = 3.5 to 4.0 GHz; the pump table is fixed, from kniq_icp_table.svh).
//
// Images (scripts/rtl.tcl builds them from the source list rtl/kniq_ctrl.f):
//   kniq_ctrl_cosim   the full schedule of kniq_pkg (band search, lock, the per-phase trim), in
//                     build/rtl/
//   a short image     `tclsh scripts/rtl.tcl image NAME OUTDIR Param=Value ...`: this wrapper
//                     with the parameters given (iverilog -P), into OUTDIR/NAME.vvp; the
//                     closed-loop deck builds its corner's image so in its run folder, with no
//                     band search (SkipSearch = 1, StartBand), short waits and windows, and the
//                     trim's start codes (DutyStart, SpaceStart) and first steps (DutyStepInit =
//                     ShiftStepInit = 1).
//   tests/rtl/tb_kniq_ctrl_cosim.sv checks the vector order and the short schedule's timeline on
//   the parameters that scripts/rtl.tcl's SHORT list gives (its header states the timeline).
//
// Bit order. The d_cosim interface maps the A-device's vectors onto the top module's ports in
// declaration order, most significant bit first: the first net of the A-device's input vector is
// in_i[8]; its output vector runs out_st_o[15] .. out_st_o[0], then out_du_hi_o[17] ..
// out_du_hi_o[0], out_du_lo_o[17] .. out_du_lo_o[0], out_sh_o[27] .. out_sh_o[0] (80 nets).
// No port is wider than 32 bits: with one 46-bit output port, ngspice's d_cosim (ivlng) stalled
// at the first change of the outputs (tried here: 33 bits stall, 32 run; design note "d_cosim:
// a port wider than 32 bits stalls the simulation").
//   in_i[8:0]         = {fbact, early_n, det[3:0], early, rst_n, clk}
//                       A-device inputs: [fbact early_n det3 det2 det1 det0 early rst_n ckl]
//   (early: the rising PFD's EARLY, early_n: the falling PFD's, fbact: kniq_ana's FBACT, the
//   line's activity, FB / 16. An image without a band search reads early_n and fbact only once a
//   loss of lock starts one: a deck that sees no loss of lock may tie them low)
//   out_st_o[15:0]    = {done, cal_fail, lol, lock, en, preset, sel[1:0], icp[3:0], band[3:0]}
//                       (16 bits: the six status bits, SEL, ICP and the band)
//   out_du_hi_o[17:0] = {DU3[8:0], DU2[8:0]}
//   out_du_lo_o[17:0] = {DU1[8:0], DU0[8:0]}
//   out_sh_o[27:0]    = {SH3[6:0], SH2[6:0], SH1[6:0], SH0[6:0]}
//   A-device outputs, in this order:
//     [done cal_fail lol lock en preset sel1 sel0 icp3 icp2 icp1 icp0 b3 b2 b1 b0
//      du3_8 .. du3_0 du2_8 .. du2_0 du1_8 .. du1_0 du0_8 .. du0_0
//      sh3_6 .. sh3_0 sh2_6 .. sh2_0 sh1_6 .. sh1_0 sh0_6 .. sh0_0]
//   (DUk and SHk are phase k's duty and shift codes: PH0, PH90, PH180, PH270; b3..b0 is the
//   band code B3..B0.)
//
// Known outputs from the start: d_cosim sets every input to 0 when the simulation starts, so
// rst_n is low; while rst_n is low, the outputs are forced to kniq_ctrl's reset values here (band
// ParkBand, icp ParkIcp, PRESET 1, EN 1, SEL 0, every duty code 256, every shift code 64, the
// status bits 0), whatever the registers hold, and kniq_ctrl resets asynchronously. Release rst_n
// after a few CKL cycles, between CKL edges.
//
// The timescale sets the tick of the Icarus simulation that d_cosim steps (1 ps).
`timescale 1ps / 1ps

module kniq_ctrl_cosim #(
  parameter int unsigned BiasWaitCycles   = kniq_pkg::BiasWaitCycles,
  parameter int unsigned LockWindowCycles = kniq_pkg::LockWindowCycles,
  parameter int unsigned LockQuietWindows = kniq_pkg::LockQuietWindows,
  // the trim's wait a slot, one 4-bit count a RATE, RATE 0 in bits 3:0 (the wrapper's RATE is 3)
  parameter logic [15:0] TrimWaitCycles   = 16'(kniq_pkg::TrimWaitRate3 * 4096 +
                                               kniq_pkg::TrimWaitRate2 * 256 +
                                               kniq_pkg::TrimWaitRate1 * 16 +
                                               kniq_pkg::TrimWaitRate0),
  parameter int unsigned TrimMeasCycles   = kniq_pkg::TrimMeasCycles,
  parameter int unsigned DutyStepInit     = kniq_pkg::TrimDutyStepInit,
  parameter int unsigned ShiftStepInit    = kniq_pkg::TrimShiftStepInit,
  // The trim's start codes, {DU3, DU2, DU1, DU0} and the spacing searches' start: the middles
  // unless an image sets them.
  parameter logic [35:0] DutyStart        = {4{9'd256}},
  parameter logic [27:0] SpaceStart       = {4{7'd64}},
  parameter bit          SkipSearch       = 1'b0,
  parameter int unsigned StartBand        = kniq_pkg::ParkBand
) (
  input  wire [8:0]  in_i,
  output wire [15:0] out_st_o,
  output wire [17:0] out_du_hi_o,
  output wire [17:0] out_du_lo_o,
  output wire [27:0] out_sh_o
);

  wire       clk     = in_i[0];
  wire       rst_n   = in_i[1];
  wire       early   = in_i[2];
  wire [3:0] det     = in_i[6:3];
  wire       early_n = in_i[7];
  wire       fbact   = in_i[8];

  wire [3:0]  band;
  wire [3:0]  icp;
  wire        preset, en, lock, lol, cal_fail, done;
  wire [1:0]  sel;
  wire [35:0] du;
  wire [27:0] sh;
  wire [7:0]  rdata_unused;

  kniq_ctrl #(
    .BiasWaitCyclesP  (BiasWaitCycles),
    .LockWindowCyclesP(LockWindowCycles),
    .LockQuietWindowsP(LockQuietWindows),
    .TrimWaitCyclesP  (TrimWaitCycles),
    .TrimMeasCyclesP  (TrimMeasCycles),
    .DutyStepInitP    (DutyStepInit),
    .ShiftStepInitP   (ShiftStepInit),
    .DutyStartP       (DutyStart),
    .SpaceStartP      (SpaceStart),
    .SkipSearchP      (SkipSearch),
    .StartBandP       (StartBand)
  ) u_ctrl (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .early_i     (early),
    .early_n_i   (early_n),
    .fbact_i     (fbact),
    .det_i       (det),
    .band_o      (band),
    .icp_o       (icp),
    .preset_o    (preset),
    .en_o        (en),
    .sel_o       (sel),
    .du_o        (du),
    .sh_o        (sh),
    .lock_o      (lock),
    .lol_o       (lol),
    .cal_fail_o  (cal_fail),
    .done_o      (done),
    .reg_addr_i  ('0),
    .reg_wdata_i (8'd0),
    .reg_we_i    (1'b0),
    .reg_rdata_o (rdata_unused)
  );

  localparam logic [15:0] ResetSt = {6'b000011, 2'b00, 4'(kniq_pkg::ParkIcp),
                                     4'(kniq_pkg::ParkBand)};
  localparam logic [35:0] ResetDu = {4{9'd256}};
  localparam logic [27:0] ResetSh = {4{7'd64}};

  assign out_st_o    = rst_n ? {done, cal_fail, lol, lock, en, preset, sel, icp, band} : ResetSt;
  assign out_du_hi_o = rst_n ? du[35:18] : ResetDu[35:18];
  assign out_du_lo_o = rst_n ? du[17:0] : ResetDu[17:0];
  assign out_sh_o    = rst_n ? sh : ResetSh;

endmodule
