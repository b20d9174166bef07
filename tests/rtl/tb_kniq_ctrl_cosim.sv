// tb_kniq_ctrl_cosim: checks a short-schedule image of the d_cosim wrapper (kniq_ctrl_cosim) in
// plain Icarus Verilog: the vector order of rtl/kniq_ctrl_cosim.sv's header, the reset vector
// while rst_n is low, and the short schedule's timeline in CKL rising edges after rst_n's release
// (edge 1 the first): EN at edge 2, PRESET low at edge 2 + BiasWaitCycles, lock at edge
// 1 + BiasWaitCycles + LockWindowCycles x (1 + LockQuietWindows), the band StartBand all along;
// then the trim's first slots: SEL 1 at edge ExpSel1Edge and the first move of the duty codes
// (all four alike, DET[3:0] = {4{SEL0}}) at edge ExpCodeEdge, by ExpCodeStep (the trim's first
// steps and the mean of its two chop searches; the expectations of scripts/rtl.tcl's short
// schedule are the defaults, from the mirror, model/kniq/logic.py, on the same inputs). Until
// then every duty code reads DutyStart's and every shift code 64.
// scripts/rtl.tcl builds it on its short schedule (StartBand 5); `rtl.tcl image NAME DIR -top
// tb_kniq_ctrl_cosim Param=Value ...` builds it on other parameters (tests/test_rtl.py does).
// EARLY, EARLY_N and FBACT are held low and DET[k] follows SEL0.
// Prints "band = N" (at the end), "start_band = N" (its parameter), "checks = N",
// "failures = N"; exits through $fatal on any failure.
`timescale 1ps / 1ps

module tb_kniq_ctrl_cosim #(
  parameter int unsigned BiasWaitCycles   = 4,
  parameter int unsigned LockWindowCycles = 2,
  parameter int unsigned LockQuietWindows = 1,
  parameter logic [15:0] TrimWaitCycles   = 16'h2222,
  parameter int unsigned TrimMeasCycles   = 2,
  parameter int unsigned DutyStepInit     = 1,
  parameter int unsigned ShiftStepInit    = 1,
  parameter logic [35:0] DutyStart        = {4{9'd256}},
  parameter logic [27:0] SpaceStart       = {4{7'd64}},
  parameter bit          SkipSearch       = 1'b1,
  parameter int unsigned StartBand        = 5,
  // The trim's part of the timeline (edges after rst_n's release) on the default schedule.
  parameter int          ExpSel1Edge      = 16,
  parameter int          ExpCodeEdge      = 20,
  parameter int          ExpCodeStep      = 1
) ();

  logic [8:0]  in_i = 9'b0;  // {fbact, early_n, det[3:0], early, rst_n, clk}
  wire  [15:0] out_st;
  wire  [17:0] out_du_hi, out_du_lo;
  wire  [27:0] out_sh;

  kniq_ctrl_cosim #(
    .BiasWaitCycles  (BiasWaitCycles),
    .LockWindowCycles(LockWindowCycles),
    .LockQuietWindows(LockQuietWindows),
    .TrimWaitCycles  (TrimWaitCycles),
    .TrimMeasCycles  (TrimMeasCycles),
    .DutyStepInit    (DutyStepInit),
    .ShiftStepInit   (ShiftStepInit),
    .DutyStart       (DutyStart),
    .SpaceStart      (SpaceStart),
    .SkipSearch      (SkipSearch),
    .StartBand       (StartBand)
  ) dut (
    .in_i       (in_i),
    .out_st_o   (out_st),
    .out_du_hi_o(out_du_hi),
    .out_du_lo_o(out_du_lo),
    .out_sh_o   (out_sh)
  );

  // The A-device's output vector, first net the most significant (80 nets).
  wire [79:0] out = {out_st, out_du_hi, out_du_lo, out_sh};
  wire       done     = out[79];
  wire       cal_fail = out[78];
  wire       lol      = out[77];
  wire       lock     = out[76];
  wire       en       = out[75];
  wire       preset   = out[74];
  wire [1:0] sel      = out[73:72];
  wire [3:0] icp      = out[71:68];
  wire [3:0] band     = out[67:64];
  wire [8:0] du3      = out[63:55];
  wire [8:0] du2      = out[54:46];
  wire [8:0] du1      = out[45:37];
  wire [8:0] du0      = out[36:28];
  wire [6:0] sh3      = out[27:21];
  wire [6:0] sh2      = out[20:14];
  wire [6:0] sh1      = out[13:7];
  wire [6:0] sh0      = out[6:0];
  wire [35:0] du      = {du3, du2, du1, du0};

  localparam int ExpEnEdge     = 0;   // EN high from reset on (kniq_seq: CKL needs the bias)
  localparam int ExpPresetEdge = 2 + BiasWaitCycles;
  localparam int ExpLockEdge   = 1 + BiasWaitCycles + LockWindowCycles * (1 + LockQuietWindows);

  int checks = 0;
  int failures = 0;
  bit en_fell = 1'b0;
  int edge_en = -1, edge_preset = -1, edge_lock = -1, edge_sel = -1, edge_code = -1;
  int n = 0;
  bit band_ok = 1'b1, start_ok = 1'b1, shift_ok = 1'b1;
  logic [8:0] first_moved = '0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  always #1000 in_i[0] = ~in_i[0];     // CKL 500 MHz, rising at 1, 3, 5 ... ns
  always @* in_i[6:3] = {4{sel[0]}};   // DET[k] = SEL0

  always @(posedge in_i[0]) begin
    if (in_i[1]) begin
      n <= n + 1;
    end
  end

  always @(negedge in_i[0]) begin
    if (in_i[1]) begin
      if (en && edge_en < 0) edge_en = n;
      if (!en) en_fell = 1'b1;
      if (!preset && edge_preset < 0) edge_preset = n;
      if (lock && edge_lock < 0) edge_lock = n;
      if (sel == 2'd1 && edge_sel < 0) edge_sel = n;
      if (du != DutyStart && edge_code < 0) begin
        edge_code = n;
        first_moved = du0;
        if (!(du1 == du0 && du2 == du0 && du3 == du0)) start_ok = 1'b0;
      end
      if (edge_code < 0 && {sh3, sh2, sh1, sh0} != {4{7'd64}}) shift_ok = 1'b0;
      if (n >= 1 && band != 4'(StartBand)) band_ok = 1'b0;
    end
  end

  initial begin
    #3500;
    check(!$isunknown(out), "reset: no output x or z");
    check(out_st == {6'b000011, 2'b00, 4'(kniq_pkg::ParkIcp), 4'(kniq_pkg::ParkBand)},
          $sformatf("reset: status vector PRESET 1, EN 1, SEL 0, ICP %0d, band %0d (%b)",
                    kniq_pkg::ParkIcp, kniq_pkg::ParkBand, out_st));
    check(du == {4{9'd256}} && {sh3, sh2, sh1, sh0} == {4{7'd64}},
          "reset: duty codes 256, shift codes 64");
    #500 in_i[1] = 1'b1;               // rst_n released at 4 ns, between edges
    #(2000 * (ExpCodeEdge + 4));
    check(edge_en == ExpEnEdge, $sformatf("EN high from edge %0d (edge %0d)", ExpEnEdge, edge_en));
    check(!en_fell, "EN never low after the release");
    check(edge_preset == ExpPresetEdge,
          $sformatf("PRESET falls at edge %0d (edge %0d)", ExpPresetEdge, edge_preset));
    check(edge_lock == ExpLockEdge, $sformatf("lock at edge %0d (edge %0d)", ExpLockEdge, edge_lock));
    check(edge_sel == ExpSel1Edge, $sformatf("SEL 1 at edge %0d (edge %0d)", ExpSel1Edge, edge_sel));
    check(edge_code == ExpCodeEdge,
          $sformatf("first duty code move at edge %0d (edge %0d)", ExpCodeEdge, edge_code));
    check(start_ok && int'(first_moved) == int'(DutyStart[8:0]) + ExpCodeStep,
          $sformatf("the four duty codes move alike from the start codes by %0d (DU0 %0d, start %0d)",
                    ExpCodeStep, first_moved, DutyStart[8:0]));
    check(shift_ok, "shift codes 64 until the first duty move");
    check(band_ok, $sformatf("band %0d from the first edge on", StartBand));
    check(icp == 4'(kniq_pkg::IcpTable[4 * (48 + StartBand) +: 4]),
          "ICP from the table at RATE 3 and the band");
    check(!cal_fail && !lol && !done, "no cal_fail, lol or done in the run");
    $display("band = %0d", band);
    $display("start_band = %0d", StartBand);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) begin
      $fatal(1, "tb_kniq_ctrl_cosim: %0d failures", failures);
    end
    $finish;
  end

endmodule
