// tb_kniq_integ: self-checking bench of kniq_integ (Icarus Verilog, iverilog -g2012).
//
// Three copies of the integrators, each closed around the behavioural plant kniq_integ_plant:
//   h_def  default polarities
//   h_di   DutyInvert = 1, its plant's duty sign flipped
//   h_qi   QuadInvert = 1, its plant's quadrature sign flipped
// Checks, in order: reset (every output known and zero; asynchronous assertion), the schedule's
// order and slot length, the first moves' direction and timing for each polarity, saturation of
// the integrators and of the sums, the deadband and the settled status, convergence to within one
// LSB without noise, convergence with a detector offset and noise (the swapped quadrature
// measurement must cancel the offset), hold, and enable low.
// Prints "failures = N" and "reset_unknown_outputs = N", then "N passed, N failed"; exits
// non-zero ($fatal) on any failure.
`timescale 1ns / 1ps

module tb_kniq_integ;

  localparam int unsigned Slot  = 24;        // WaitCycles + MeasCycles, the defaults
  localparam int unsigned Round = 4 * Slot;  // one round of the schedule
  localparam real         TClk  = 4.0;       // CKL at 250 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic hold = 1'b0;

  always #(TClk / 2) clk = ~clk;

  logic [1:0] sel_def, sel_di, sel_qi;
  logic [5:0] a_def, b_def, c_def, d_def;
  logic [5:0] a_di, b_di, c_di, d_di;
  logic [5:0] a_qi, b_qi, c_qi, d_qi;
  logic       st_def, st_di, st_qi;

  kniq_integ_plant #(.DutyInvert(1'b0), .QuadInvert(1'b0), .Seed(11)) h_def (
    .clk_i(clk), .rst_ni(rst_n), .en_i(en), .hold_i(hold), .sel_o(sel_def),
    .dac_a_o(a_def), .dac_b_o(b_def), .dac_c_o(c_def), .dac_d_o(d_def), .settled_o(st_def)
  );

  kniq_integ_plant #(.DutyInvert(1'b1), .QuadInvert(1'b0), .Seed(23)) h_di (
    .clk_i(clk), .rst_ni(rst_n), .en_i(en), .hold_i(hold), .sel_o(sel_di),
    .dac_a_o(a_di), .dac_b_o(b_di), .dac_c_o(c_di), .dac_d_o(d_di), .settled_o(st_di)
  );

  kniq_integ_plant #(.DutyInvert(1'b0), .QuadInvert(1'b1), .Seed(37)) h_qi (
    .clk_i(clk), .rst_ni(rst_n), .en_i(en), .hold_i(hold), .sel_o(sel_qi),
    .dac_a_o(a_qi), .dac_b_o(b_qi), .dac_c_o(c_qi), .dac_d_o(d_qi), .settled_o(st_qi)
  );

  int checks = 0;
  int failures = 0;
  int reset_unknown = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s (t = %0t)", what, $realtime);
    end
  endtask

  // Signed value of a sign-magnitude code.
  function automatic int sm(input logic [5:0] c);
    int m;
    m = c[4:0];
    return c[5] ? m : -m;
  endfunction

  // Wait for n rising edges, then step just past them.
  task automatic edges(input int n);
    repeat (n) @(posedge clk);
    #0.1;
  endtask

  // All three copies in one plant mode, with the same errors.
  task automatic plant_all(input int mode, input real ea, input real eb, input real eq,
                           input real off, input real noise);
    h_def.det_mode = mode; h_di.det_mode = mode; h_qi.det_mode = mode;
    h_def.e_a0 = ea; h_di.e_a0 = ea; h_qi.e_a0 = ea;
    h_def.e_b0 = eb; h_di.e_b0 = eb; h_qi.e_b0 = eb;
    h_def.e_q0 = eq; h_di.e_q0 = eq; h_qi.e_q0 = eq;
    h_def.off = off; h_di.off = off; h_qi.off = off;
    h_def.noise = noise; h_di.noise = noise; h_qi.noise = noise;
  endtask

  // Reset with the clock running, release on a falling edge, enable on the next falling edge.
  // Returns just after the falling edge that sets en: the next rising edge is P0.
  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    en = 1'b0;
    hold = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    en = 1'b1;
  endtask

  task automatic count_unknown(input logic [26:0] bits);
    for (int i = 0; i < 27; i++) begin
      if ($isunknown(bits[i])) begin
        reset_unknown++;
      end
    end
  endtask

  // Codes are a consistent set: C mirrors A; B and D share one quadrature term.
  task automatic check_pairs(input string who, input logic [5:0] a, input logic [5:0] b,
                             input logic [5:0] c, input logic [5:0] d);
    check(sm(c) == -sm(a), {who, ": code C is minus code A"});
    check(!(a[5] && a[4:0] == 5'd0) && !(b[5] && b[4:0] == 5'd0) &&
          !(c[5] && c[4:0] == 5'd0) && !(d[5] && d[4:0] == 5'd0),
          {who, ": zero is coded with S = 0"});
  endtask

  // ---------------------------------------------------------------------------------------------
  task automatic test_reset();
    // Reset held from time 0 with the clock running.
    edges(2);
    count_unknown({st_def, sel_def, d_def, c_def, b_def, a_def});
    count_unknown({st_di, sel_di, d_di, c_di, b_di, a_di});
    count_unknown({st_qi, sel_qi, d_qi, c_qi, b_qi, a_qi});
    check(reset_unknown == 0, "reset: no output is x or z");
    check({st_def, sel_def, d_def, c_def, b_def, a_def} === 27'd0, "reset: every output 0");
    check({st_di, sel_di, d_di, c_di, b_di, a_di} === 27'd0, "reset: every output 0 (h_di)");
    check({st_qi, sel_qi, d_qi, c_qi, b_qi, a_qi} === 27'd0, "reset: every output 0 (h_qi)");
  endtask

  // Asynchronous assertion: codes non-zero, reset low between clock edges, outputs 0 at once.
  task automatic test_async_reset();
    check(a_def != 6'd0, "async reset: codes are non-zero before it");
    @(negedge clk);
    #0.5;
    rst_n = 1'b0;
    #0.5;
    check({st_def, sel_def, d_def, c_def, b_def, a_def} === 27'd0,
          "async reset: outputs 0 before the next clock edge");
    check({st_di, sel_di, d_di, c_di, b_di, a_di} === 27'd0,
          "async reset: outputs 0 before the next clock edge (h_di)");
    en = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Schedule: SEL 0, 1, 2, 3, 0, ... each held Slot cycles; the first slot starts at P0.
  // Also the first moves (plant mode 4: DET is 1 only during SEL = 2): every duty integrator sees
  // DET = 0 (duty short) and the quadrature integrator n2 = 16, n3 = 0 (pair B late).
  task automatic test_schedule_and_polarity();
    logic [1:0] prev;
    int         changes;
    int         bad_len;
    int         last_change;
    plant_all(4, 0.0, 0.0, 0.0, 0.0, 0.0);
    restart();
    edges(1);  // P0
    check(sel_def == 2'd0, "schedule: SEL = 0 in the first slot");
    prev = sel_def;
    changes = 0;
    bad_len = 0;
    last_change = 0;
    for (int k = 1; k <= 2 * Round; k++) begin
      edges(1);
      if (k == Slot) begin
        check(a_def == 6'd0, "timing: code A unchanged on the edge that ends slot 0");
      end
      if (k == Slot + 1) begin
        check(a_def == 6'b100100, "polarity: duty short -> code A +4 one edge after slot 0");
        check(c_def == 6'b000100, "polarity: code C -4 one edge after slot 0");
        check(a_di == 6'b000100, "DutyInvert: code A -4 one edge after slot 0");
        check(a_qi == 6'b100100, "QuadInvert leaves duty: code A +4");
      end
      if (k == 2 * Slot + 1) begin
        check(b_def == 6'b100100 && d_def == 6'b000100, "polarity: duty B short -> B +4, D -4");
        check(b_di == 6'b000100 && d_di == 6'b100100, "DutyInvert: B -4, D +4");
      end
      if (k == 4 * Slot) begin
        check(b_def == 6'b100100, "timing: code B unchanged on the edge that ends slot 3");
      end
      if (k == 4 * Slot + 1) begin
        check(b_def == 6'b101000 && d_def == 6'b000000, "polarity: pair B late -> q +4: B +8, D 0");
        check(b_qi == 6'b000000 && d_qi == 6'b001000, "QuadInvert: q -4: B 0, D -8");
        check(b_di == 6'b000000 && d_di == 6'b101000, "DutyInvert, q +4: B 0, D +8");
      end
      if (sel_def != prev) begin
        changes++;
        if (k - last_change != Slot) begin
          bad_len++;
        end
        if (sel_def != prev + 2'd1) begin
          bad_len++;
        end
        last_change = k;
        prev = sel_def;
      end
    end
    check(changes == 8, $sformatf("schedule: 8 SEL changes in two rounds (saw %0d)", changes));
    check(bad_len == 0, "schedule: order 0 1 2 3 and 24 cycles a slot");
    check_pairs("first moves", a_def, b_def, c_def, d_def);
  endtask

  // Saturation: keep plant mode 4 for 12 rounds; steps of 4 never reverse, so every integrator
  // runs into its clamp at +-31 and the sums saturate.
  task automatic test_saturation();
    edges(12 * Round);
    check(sm(a_def) == 31 && sm(c_def) == -31, "saturation: A +31, C -31");
    check(sm(b_def) == 31 && sm(d_def) == 0, "saturation: B = sat(31 + 31) = 31, D = 0");
    check(sm(a_di) == -31 && sm(b_di) == 0 && sm(d_di) == 31,
          "saturation, DutyInvert: A -31, B 0, D = sat(31 + 31)");
    check(sm(b_qi) == 31 - 31 && sm(d_qi) == -31,
          "saturation, QuadInvert: B 0, D = sat(-62) = -31");
    check(!st_def && !st_di && !st_qi, "saturation: settled stays low");
  endtask

  // Deadband: DET alternates, so every count is exactly half the window: no move, and the
  // status settles after SettleDecisions (3) rounds.
  task automatic test_deadband();
    plant_all(1, 0.0, 0.0, 0.0, 0.0, 0.0);
    restart();
    edges(1);
    edges(3 * Round - 2);
    check(!st_def, "deadband: not settled before the third round ends");
    edges(2 * Round);
    check(st_def && st_di && st_qi, "deadband: settled after three balanced rounds");
    check({a_def, b_def, c_def, d_def} == 24'd0, "deadband: no code moved");
  endtask

  // Convergence without noise: settled within 20 rounds, each error within one LSB.
  task automatic test_converge();
    int rounds;
    plant_all(0, 9.3, -5.6, 6.4, 0.0, 0.0);
    h_di.duty_sign = -1.0;
    h_qi.quad_sign = -1.0;
    restart();
    rounds = 0;
    while (!(st_def && st_di && st_qi) && rounds < 40) begin
      edges(Round);
      rounds++;
    end
    check(rounds <= 20, $sformatf("converge: settled within 20 rounds (took %0d)", rounds));
    check(h_def.err_a() <= 1.0 && h_def.err_a() >= -1.0 && h_def.err_b() <= 1.0 &&
          h_def.err_b() >= -1.0 && h_def.err_q() <= 1.0 && h_def.err_q() >= -1.0,
          $sformatf("converge: errors within 1 LSB (%0.2f %0.2f %0.2f)",
                    h_def.err_a(), h_def.err_b(), h_def.err_q()));
    check(h_di.err_a() <= 1.0 && h_di.err_a() >= -1.0 && h_di.err_b() <= 1.0 &&
          h_di.err_b() >= -1.0 && h_di.err_q() <= 1.0 && h_di.err_q() >= -1.0,
          "converge, DutyInvert with the duty sign flipped: within 1 LSB");
    check(h_qi.err_a() <= 1.0 && h_qi.err_a() >= -1.0 && h_qi.err_b() <= 1.0 &&
          h_qi.err_b() >= -1.0 && h_qi.err_q() <= 1.0 && h_qi.err_q() >= -1.0,
          "converge, QuadInvert with the quadrature sign flipped: within 1 LSB");
    check(sm(a_def) == -9 || sm(a_def) == -10, "converge: code A near -9.3");
    check_pairs("converge", a_def, b_def, c_def, d_def);
  endtask

  // Hold: codes and status frozen while the plant's errors jump; they move again after it.
  task automatic test_hold();
    logic [23:0] codes;
    logic        st;
    int          sel_changes;
    logic [1:0]  prev;
    codes = {a_def, b_def, c_def, d_def};
    st = st_def;
    @(negedge clk);
    hold = 1'b1;
    h_def.e_a0 = h_def.e_a0 + 10.0;
    sel_changes = 0;
    prev = sel_def;
    for (int k = 0; k < 5 * Round; k++) begin
      edges(1);
      if (sel_def != prev) begin
        sel_changes++;
        prev = sel_def;
      end
    end
    check({a_def, b_def, c_def, d_def} == codes, "hold: codes frozen over five rounds");
    check(st_def == st, "hold: status frozen");
    check(sel_changes == 20, "hold: the schedule runs on");
    @(negedge clk);
    hold = 1'b0;
    edges(10 * Round);
    check(sm(a_def) < $signed(sm(codes[23:18])) - 5, "hold released: code A moves again");
    check(h_def.err_a() <= 1.0 && h_def.err_a() >= -1.0, "hold released: duty A converges");
  endtask

  // Enable low: SEL 0, status low, codes kept; enable high restarts the schedule.
  task automatic test_enable();
    logic [23:0] codes;
    int          first;
    codes = {a_def, b_def, c_def, d_def};
    @(negedge clk);
    en = 1'b0;
    edges(2);
    check(!st_def && sel_def == 2'd0, "enable low: settled low, SEL 0");
    edges(3 * Round);
    check({a_def, b_def, c_def, d_def} == codes && sel_def == 2'd0,
          "enable low: codes kept, schedule stopped");
    @(negedge clk);
    en = 1'b1;
    edges(1);  // P0: the schedule starts
    first = 0;
    for (int k = 1; k <= Slot + 2 && first == 0; k++) begin
      edges(1);
      if (sel_def != 2'd0) begin
        first = k;
      end
    end
    check(first == Slot, $sformatf("enable high: first slot of 24 cycles (saw %0d)", first));
  endtask

  // Detector offset and noise: the offset (2 LSB) enters SEL 2 and SEL 3 alike and cancels in
  // their difference; noise of +-4 LSB dithers the comparator. Mean residual over 40 rounds
  // must stay well below the offset.
  task automatic test_offset_noise();
    real sum_q, sum_a, worst_q, e;
    plant_all(0, 4.4, -3.1, -7.2, 2.0, 4.0);
    h_di.duty_sign = -1.0;
    h_qi.quad_sign = -1.0;
    restart();
    edges(40 * Round);
    sum_q = 0.0;
    sum_a = 0.0;
    worst_q = 0.0;
    for (int r = 0; r < 40; r++) begin
      edges(Round);
      e = h_def.err_q();
      sum_q += e;
      sum_a += h_def.err_a();
      if (e > worst_q) worst_q = e;
      if (-e > worst_q) worst_q = -e;
    end
    $display("offset/noise: mean quadrature residual %0.3f LSB, worst %0.2f LSB, mean duty A %0.3f",
             sum_q / 40.0, worst_q, sum_a / 40.0);
    check(sum_q / 40.0 <= 0.75 && sum_q / 40.0 >= -0.75,
          "offset/noise: mean quadrature residual within 0.75 LSB of 0 (offset 2 LSB cancelled)");
    check(worst_q <= 3.0, "offset/noise: quadrature residual never beyond 3 LSB");
    check(h_qi.err_q() <= 3.0 && h_qi.err_q() >= -3.0, "offset/noise, QuadInvert: within 3 LSB");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    plant_all(0, 0.0, 0.0, 0.0, 0.0, 0.0);
    test_reset();
    test_schedule_and_polarity();
    test_saturation();
    test_async_reset();
    test_deadband();
    test_converge();
    test_hold();
    test_enable();
    test_offset_noise();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", reset_unknown);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) begin
      $fatal(1, "tb_kniq_integ: %0d failed checks", failures);
    end
    $finish;
  end

endmodule
