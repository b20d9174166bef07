// kniq_ctrl_cosim: kniq_ctrl with one input vector and one output vector, for ngspice's d_cosim
// code model running Icarus Verilog (simulation="ivlng"), the logic of the closed-loop deck.
// Simulation only; not synthesised.
//
// Register port tied off: no write is ever made, so the registers keep their reset values (mode
// normal, run, RATE 3 = 3.5 to 4.0 GHz; the pump table is fixed, from kniq_icp_table.svh).
//
// Build (scripts/rtl.tcl does it, images in build/rtl/):
//   kniq_ctrl_cosim.vvp          the full schedule of kniq_pkg (band search, lock, corrections)
//   kniq_ctrl_cosim_loop_bN.vvp  N = 0 .. 15: the short schedule of the closed-loop deck, no band
//                                search, starting at band N (SkipSearch = 1, StartBand = N):
//                                BiasWaitCycles 4, LockWindowCycles 2, LockQuietWindows 1,
//                                CorrWaitCycles 2, CorrMeasCycles 4, CorrStepInit 1.
//   The short image's timeline, in CKL rising edges after rst_n's release (edge 1 the first):
//   edge 1 the sequencer leaves Idle; edge 2 EN rises (PRESET high since reset); edge 6 PRESET
//   falls (the loop released); edge 9 lock_o rises (the first window and one quiet window of 2
//   cycles; EARLY's synchronizer adds nothing to a steady EARLY); edge 18 SEL goes to 1 and the
//   DAC codes show the first duty decision (one LSB). At CKL = 500 MHz (4 GHz input): PRESET
//   released about 11 ns after rst_n, lock 6 ns later, the first code step 24 ns after the
//   release (a bare d_cosim deck with this image: EN 7.03 ns, PRESET low 15.03 ns, lock
//   21.03 ns, SEL 1 and code A = +1 at 39.03 ns, CKL rising at 1 + 2 n ns, rst_n up at 4 ns).
//   A loss of lock in the short image starts a band search (kniq_pkg's windows).
//
// Bit order. The d_cosim interface maps the A-device's vectors onto the top module's ports in
// declaration order, most significant bit first: the first net of the A-device's input vector is
// in_i[4]; its output vector runs out_hi_o[13] .. out_hi_o[0], then out_lo_o[31] .. out_lo_o[0].
// No port is wider than 32 bits: with one 46-bit output port, ngspice's d_cosim (ivlng) stalled
// at the first change of the outputs (tried here: 33 bits stall, 32 run; design note "d_cosim:
// a port wider than 32 bits stalls the simulation").
//   in_i  = {early_n, det, early, rst_n, clk} A-device inputs:  [early_n det early rst_n ckl]
//   (early: the rising PFD's EARLY, early_n: the falling PFD's. The short images skip the band
//   search, early_n's one reader, until a loss of lock starts one: a deck that sees no loss of
//   lock may tie early_n low)
//   {out_hi_o, out_lo_o} = {done, cal_fail, lol, lock, en, preset, sel[1:0], icp[3:0], band[3:0],
//            dac_q, dac_d, dac_c, dac_b, dac_a}, each dac {S, D4..D0} with DacBits = 6 (46 bits)
//           A-device outputs, in this order:
//           [done cal_fail lol lock en preset sel1 sel0 icp3 icp2 icp1 icp0 b3 b2 b1 b0
//            q_s q_d4 .. q_d0 d_s d_d4 .. d_d0 c_s c_d4 .. c_d0 b_s b_d4 .. b_d0
//            a_s a_d4 .. a_d0]
//   (a = PH0, b = PH90, c = PH180, d = PH270, q = the quadrature DAC of pair B; b3..b0 is the
//   band code B3..B0.)
//
// Known outputs from the start: d_cosim sets every input to 0 when the simulation starts, so
// rst_n is low; while rst_n is low, the outputs are forced to kniq_ctrl's reset values here (band
// ParkBand, icp ParkIcp, PRESET high, everything else 0), whatever the registers hold, and
// kniq_ctrl resets asynchronously. Release rst_n after a few CKL cycles, between CKL edges.
//
// The timescale sets the tick of the Icarus simulation that d_cosim steps (1 ps).
`timescale 1ps / 1ps

module kniq_ctrl_cosim #(
  parameter int unsigned BiasWaitCycles   = kniq_pkg::BiasWaitCycles,
  parameter int unsigned LockWindowCycles = kniq_pkg::LockWindowCycles,
  parameter int unsigned LockQuietWindows = kniq_pkg::LockQuietWindows,
  parameter int unsigned CorrWaitCycles   = kniq_pkg::CorrWaitCycles,
  parameter int unsigned CorrMeasCycles   = kniq_pkg::CorrMeasCycles,
  parameter int unsigned CorrStepInit     = kniq_pkg::CorrStepInit,
  parameter bit          SkipSearch       = 1'b0,
  parameter int unsigned StartBand        = kniq_pkg::ParkBand
) (
  input  wire [4:0]  in_i,
  output wire [13:0] out_hi_o,  // the first 14 nets of the output vector
  output wire [31:0] out_lo_o   // the last 32
);

  localparam int unsigned DacBits = 6;

  wire clk   = in_i[0];
  wire rst_n = in_i[1];
  wire early = in_i[2];
  wire det   = in_i[3];
  wire early_n = in_i[4];

  wire [3:0]         band;
  wire [3:0]         icp;
  wire               preset, en, lock, lol, cal_fail, done;
  wire [1:0]         sel;
  wire [DacBits-1:0] dac_a, dac_b, dac_c, dac_d, dac_q;
  wire [7:0]         rdata_unused;

  kniq_ctrl #(
    .DacBitsP         (DacBits),
    .CodeMaxP         (31),
    .BiasWaitCyclesP  (BiasWaitCycles),
    .LockWindowCyclesP(LockWindowCycles),
    .LockQuietWindowsP(LockQuietWindows),
    .CorrWaitCyclesP  (CorrWaitCycles),
    .CorrMeasCyclesP  (CorrMeasCycles),
    .CorrStepInitP    (CorrStepInit),
    .SkipSearchP      (SkipSearch),
    .StartBandP       (StartBand)
  ) u_ctrl (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .early_i     (early),
    .early_n_i   (early_n),
    .det_i       (det),
    .band_o      (band),
    .icp_o       (icp),
    .preset_o    (preset),
    .en_o        (en),
    .sel_o       (sel),
    .dac_a_o     (dac_a),
    .dac_b_o     (dac_b),
    .dac_c_o     (dac_c),
    .dac_d_o     (dac_d),
    .dac_q_o     (dac_q),
    .lock_o      (lock),
    .lol_o       (lol),
    .cal_fail_o  (cal_fail),
    .done_o      (done),
    .reg_addr_i  (5'd0),
    .reg_wdata_i (8'd0),
    .reg_we_i    (1'b0),
    .reg_rdata_o (rdata_unused)
  );

  localparam logic [45:0] ResetOut = {6'b000001, 2'b00, 4'(kniq_pkg::ParkIcp),
                                      4'(kniq_pkg::ParkBand), 30'd0};

  wire [45:0] out = rst_n ? {done, cal_fail, lol, lock, en, preset, sel, icp, band,
                             dac_q, dac_d, dac_c, dac_b, dac_a} : ResetOut;

  assign {out_hi_o, out_lo_o} = out;

endmodule
