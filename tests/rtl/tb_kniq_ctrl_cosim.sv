// tb_kniq_ctrl_cosim: checks the closed-loop deck's short-schedule image (kniq_ctrl_cosim with
// the parameters of kniq_ctrl_cosim_loop_bN, built here for band 5) in plain Icarus Verilog: the
// vector order and the timeline that rtl/kniq_ctrl_cosim.sv's header gives, in CKL rising edges
// after rst_n's release: EN at edge 2, PRESET low at edge 6, lock at edge 9, SEL 1 and the first
// code step at edge 18; the band of the image all along; the reset values while rst_n is low.
// EARLY and EARLY_N are held low and DET follows SEL0, as in benches/cosim_ctrl.sp.
// Prints "checks = N", "failures = N"; exits through $fatal on any failure.
`timescale 1ps / 1ps

module tb_kniq_ctrl_cosim;

  logic [4:0]  in_i = 5'b00000;  // {early_n, det, early, rst_n, clk}
  wire  [13:0] out_hi;
  wire  [31:0] out_lo;
  wire  [45:0] out = {out_hi, out_lo};

  kniq_ctrl_cosim #(
    .BiasWaitCycles  (4),
    .LockWindowCycles(2),
    .LockQuietWindows(1),
    .CorrWaitCycles  (2),
    .CorrMeasCycles  (4),
    .CorrStepInit    (1),
    .SkipSearch      (1'b1),
    .StartBand       (5)
  ) dut (
    .in_i    (in_i),
    .out_hi_o(out_hi),
    .out_lo_o(out_lo)
  );

  // Fields of the output vector, first net the most significant.
  wire       done     = out[45];
  wire       cal_fail = out[44];
  wire       lol      = out[43];
  wire       lock     = out[42];
  wire       en       = out[41];
  wire       preset   = out[40];
  wire [1:0] sel      = out[39:38];
  wire [3:0] icp      = out[37:34];
  wire [3:0] band     = out[33:30];
  wire [5:0] dac_q    = out[29:24];
  wire [5:0] dac_d    = out[23:18];
  wire [5:0] dac_c    = out[17:12];
  wire [5:0] dac_b    = out[11:6];
  wire [5:0] dac_a    = out[5:0];

  int checks = 0;
  int failures = 0;
  int edge_en = -1, edge_preset = -1, edge_lock = -1, edge_sel = -1, edge_code = -1;
  int n = 0;
  bit band_ok = 1'b1;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  always #1000 in_i[0] = ~in_i[0];     // CKL 500 MHz, rising at 1, 3, 5 ... ns
  always @* in_i[3] = sel[0];          // DET = SEL0

  always @(posedge in_i[0]) begin
    if (in_i[1]) begin
      n <= n + 1;
    end
  end

  always @(negedge in_i[0]) begin
    if (in_i[1]) begin
      if (en && edge_en < 0) edge_en = n;
      if (!preset && edge_preset < 0) edge_preset = n;
      if (lock && edge_lock < 0) edge_lock = n;
      if (sel == 2'd1 && edge_sel < 0) edge_sel = n;
      if (dac_a != 6'd0 && edge_code < 0) edge_code = n;
      if (n >= 1 && band != 4'd5) band_ok = 1'b0;
    end
  end

  initial begin
    #3500;
    check(!$isunknown(out), "reset: no output x or z");
    check(out == {6'b000001, 2'b00, 4'd0, 4'd8, 30'd0},
          "reset: the wrapper's reset values (PRESET high, band 8, ICP 0, the rest 0)");
    #500 in_i[1] = 1'b1;               // rst_n released at 4 ns, between edges
    #60000;
    check(edge_en == 2, $sformatf("EN rises at edge 2 (edge %0d)", edge_en));
    check(edge_preset == 6, $sformatf("PRESET falls at edge 6 (edge %0d)", edge_preset));
    check(edge_lock == 9, $sformatf("lock at edge 9 (edge %0d)", edge_lock));
    check(edge_sel == 18, $sformatf("SEL 1 at edge 18 (edge %0d)", edge_sel));
    check(edge_code == 18, $sformatf("first code step at edge 18 (edge %0d)", edge_code));
    check(dac_a == 6'b100001 && dac_c == 6'b000001,
          $sformatf("code A = +1, C = -1 (a %b, c %b)", dac_a, dac_c));
    check(band_ok, "band 5 from the first edge on");
    check(!cal_fail && !lol && !done, "no cal_fail, lol or done in the run");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) begin
      $fatal(1, "tb_kniq_ctrl_cosim: %0d failures", failures);
    end
    $finish;
  end

endmodule
