// tb_kniq_ctrl: short self-checking bench of kniq_ctrl in plain Icarus Verilog (iverilog -g2012),
// run by make test (tests/test_rtl.py). The closed-loop bench around the model is bench logic
// (benches/logic.py, cocotb); this one needs no Python and checks what has a known answer:
//   reset: every output known and at its reset value, with early_i, early_n_i and det_i at z;
//     the reset asserts without a clock edge;
//   band search: with EARLY = 1 exactly while the band code is below K and EARLY_N = 1 while it
//     is below KN, each pass finds s = K (KN) for K = 0 .. 15 (its largest band still early,
//     plus one; 0: none early) and 17 for K = 16 (all early), and the search must end at band
//     ceil((s + sn) / 2) - 1 within 0 .. 15, with STATUS.edge exactly when (s + sn) / 2 - 1
//     lies outside 0 .. 15: for K = KN = 0 .. 16 (band K - 1, band 0 with edge for 0, band 15
//     with edge for 16, as one search alone) and for pairs K != KN both ways round;
//   registers: refused writes set STATUS.err and change nothing; bypass drives the register
//     codes; hold freezes every output.
// Prints "checks = N", "failures = N", "reset_unknown_outputs = N", then "N passed, N failed";
// exits through $fatal on any failure.
`timescale 1ns / 1ps

module tb_kniq_ctrl;
  import kniq_pkg::*;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early, early_n;
  logic       det;
  logic [4:0] addr = 5'(AddrStatus);
  logic [7:0] wdata = '0;
  logic       we = 1'b0;

  logic [3:0] band, icp;
  logic       preset, en, lock, lol, cal_fail, done;
  logic [1:0] sel;
  logic [5:0] dac_a, dac_b, dac_c, dac_d, dac_q;
  logic [7:0] rdata;

  always #2 clk = ~clk;

  kniq_ctrl dut (
    .clk_i(clk), .rst_ni(rst_n), .early_i(early), .early_n_i(early_n),
    .det_i(det),
    .band_o(band), .icp_o(icp), .preset_o(preset), .en_o(en), .sel_o(sel),
    .dac_a_o(dac_a), .dac_b_o(dac_b), .dac_c_o(dac_c), .dac_d_o(dac_d), .dac_q_o(dac_q),
    .lock_o(lock), .lol_o(lol), .cal_fail_o(cal_fail), .done_o(done),
    .reg_addr_i(addr), .reg_wdata_i(wdata), .reg_we_i(we), .reg_rdata_o(rdata)
  );

  int checks = 0;
  int failures = 0;
  int reset_unknown = 0;
  int k_threshold = 0;
  int kn_threshold = 0;
  logic drive_early = 1'b0;

  // The stand-in for the line: early while the band code is below K, early_n below KN.
  always_comb early = drive_early ? (int'(band) < k_threshold) : 1'bz;
  always_comb early_n = drive_early ? (int'(band) < kn_threshold) : 1'bz;

  // A pass's result s for a threshold K, and the band and edge that the search must give.
  function automatic int pass_s(input int k);
    return (k >= 16) ? 17 : k;
  endfunction

  function automatic int want_band(input int k, input int kn);
    int h;
    h = (pass_s(k) + pass_s(kn) + 1) / 2 - 1;
    return (h < 0) ? 0 : ((h > 15) ? 15 : h);
  endfunction

  function automatic bit want_edge(input int k, input int kn);
    int sum;
    sum = pass_s(k) + pass_s(kn);
    return (sum < 2) || (sum > 32);
  endfunction
  assign det = drive_early ? 1'b0 : 1'bz;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s (t = %0t)", what, $realtime);
    end
  endtask

  function automatic logic [63:0] outs();
    return {band, icp, preset, en, sel, dac_a, dac_b, dac_c, dac_d, dac_q, lock, lol, cal_fail,
            done, rdata, 4'd0};
  endfunction

  task automatic count_unknown();
    logic [63:0] o;
    o = outs();
    for (int i = 4; i < 64; i++) begin
      if ($isunknown(o[i])) begin
        reset_unknown++;
      end
    end
  endtask

  // One register write at the next rising edge, then the port back to STATUS.
  task automatic write(input int a, input int d);
    @(negedge clk);
    addr = 5'(a);
    wdata = 8'(d);
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
    addr = 5'(AddrStatus);
  endtask

  task automatic read(input int a, output int d);
    @(negedge clk);
    addr = 5'(a);
    #0.1;
    d = rdata;
    addr = 5'(AddrStatus);
  endtask

  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Wait until the sequencer leaves the search (state Lock or later), at most n cycles.
  task automatic wait_search_end(input int n);
    int s;
    for (int i = 0; i < n; i++) begin
      @(negedge clk);
      addr = 5'(AddrState);
      #0.1;
      s = rdata;
      if (s >= int'(SeqLock)) begin
        break;
      end
    end
    addr = 5'(AddrStatus);
  endtask

  // Unequal threshold pairs (K, KN) for the search: the duty's shift both ways, ends beyond the
  // range on one side and on both.
  int pair_k[]  = '{3, 12, 0, 0, 16, 16, 0, 1, 5, 9};
  int pair_kn[] = '{10, 7, 1, 2, 15, 14, 16, 2, 6, 13};

  initial begin
    int v, v2, st;
    logic [63:0] frozen;
    bit moved;

    // ---- Reset, inputs at z.
    repeat (3) @(negedge clk);
    count_unknown();
    check(reset_unknown == 0, "reset: no output x or z (early_i, early_n_i, det_i at z)");
    check(band == 4'(ParkBand) && icp == 4'(ParkIcp) && preset && !en && sel == 0 &&
          dac_a == 0 && dac_b == 0 && dac_c == 0 && dac_d == 0 && dac_q == 0 && !lock && !lol &&
          !cal_fail && !done, "reset: every output at its reset value");

    // ---- Band search against the stand-in, every threshold.
    drive_early = 1'b1;
    for (int k = 0; k <= 16; k++) begin
      k_threshold = k;
      kn_threshold = k;
      restart();
      wait_search_end(400);
      read(AddrBand, v);
      read(AddrStatus, st);
      if (k == 0) begin
        check(v == 0 && st[5], $sformatf("search, none early: band 0 and edge (band %0d)", v));
      end else if (k == 16) begin
        check(v == 15 && st[5], $sformatf("search, all early: band 15 and edge (band %0d)", v));
      end else begin
        check(v == k - 1 && !st[5],
              $sformatf("search, early below %0d: band %0d, no edge (band %0d, status %0h)",
                        k, k - 1, v, st));
      end
    end
    // Pairs K != KN, each both ways round: the mean rounded up; a pass beyond an end counts as
    // band -1 or 16 (edge only where the mean lies outside 0 .. 15).
    foreach (pair_k[i]) begin
      for (int swap = 0; swap < 2; swap++) begin
        k_threshold = swap ? pair_kn[i] : pair_k[i];
        kn_threshold = swap ? pair_k[i] : pair_kn[i];
        restart();
        wait_search_end(400);
        read(AddrBand, v);
        read(AddrStatus, st);
        check(v == want_band(k_threshold, kn_threshold) &&
              st[5] == want_edge(k_threshold, kn_threshold),
              $sformatf("search, early below %0d, early_n below %0d: band %0d, edge %0d (band %0d, edge %0d)",
                        k_threshold, kn_threshold, want_band(k_threshold, kn_threshold),
                        want_edge(k_threshold, kn_threshold), v, st[5]));
      end
    end

    // ---- Asynchronous reset: outputs at reset values before any clock edge.
    check(!preset, "async reset: PRESET low before it (the loop released)");
    @(negedge clk);
    #0.5;
    rst_n = 1'b0;
    #0.2;
    check(preset && !en && band == 4'(ParkBand), "async reset: reset values at once");
    reset_unknown = 0;
    count_unknown();
    check(reset_unknown == 0, "async reset: no output x or z");
    @(negedge clk);
    rst_n = 1'b1;

    // ---- Refused writes.
    write(AddrClear, 1);
    write(AddrRate, 4);
    read(AddrStatus, st);
    read(AddrRate, v);
    check(st[4] && v == RateReset, "RATE 4 refused: err set, RATE unchanged");
    write(AddrClear, 1);
    read(AddrStatus, st);
    check(!st[4], "CLEAR bit 0 clears err");
    write(AddrCtrl, 3);
    read(AddrStatus, st);
    read(AddrCtrl, v);
    check(st[4] && v == 4, "MODE 3 refused: err set, CTRL unchanged (run, normal)");
    write(AddrClear, 1);
    write(AddrBypDacA, 8'h40);
    read(AddrStatus, st);
    read(AddrBypDacA, v);
    check(st[4] && v == 0, "DAC code 64 refused, not clipped to 63 or 0x00 kept");
    write(AddrClear, 1);
    write(AddrBand, 1);
    read(AddrStatus, st);
    check(st[4], "write to read-only BAND refused");
    write(AddrClear, 1);
    write(26, 0);
    read(AddrStatus, st);
    check(st[4], "write to unmapped address 26 refused");

    // ---- The fixed pump table: TBL_DATA reads the entry at every TBL_IDX; a write is refused.
    write(AddrClear, 1);
    moved = 1'b0;
    for (int i = 0; i < 64; i++) begin
      write(AddrTblIdx, i);
      read(AddrTblData, v);
      if (v != int'(IcpTable[4*i +: 4])) begin
        moved = 1'b1;
        $display("TBL_DATA at %0d: %0d, table %0d", i, v, IcpTable[4*i +: 4]);
      end
    end
    read(AddrStatus, st);
    check(!moved && !st[4], "TBL_DATA reads the table at every TBL_IDX, no err");
    write(AddrTblIdx, 6'h23);
    read(AddrTblData, v);
    write(AddrTblData, (v + 5) % 16);
    read(AddrStatus, st);
    read(AddrTblData, v2);
    check(st[4] && v2 == v, "write to read-only TBL_DATA refused: err set, entry unchanged");

    // ---- Bypass.
    write(AddrClear, 1);
    write(AddrBypBand, 12);
    write(AddrBypIcp, 3);
    write(AddrBypDacA, 8'h21);
    write(AddrBypDacB, 8'h02);
    write(AddrBypDacC, 8'h3F);
    write(AddrBypDacD, 8'h1F);
    write(AddrBypDacQ, 8'h2C);
    write(AddrBypSel, 1);
    write(AddrCtrl, 6);
    repeat (2) @(negedge clk);
    check(band == 12 && icp == 3 && dac_a == 6'h21 && dac_b == 6'h02 && dac_c == 6'h3F &&
          dac_d == 6'h1F && dac_q == 6'h2C && sel == 1 && !preset && en,
          "bypass: outputs from the registers");
    read(AddrStatus, st);
    check(!st[4], "bypass writes accepted");

    // ---- Hold: back to normal, then hold; nothing moves for 100 cycles.
    write(AddrCtrl, 4);
    repeat (30) @(negedge clk);
    write(AddrCtrl, 5);
    @(negedge clk);
    frozen = outs();
    read(AddrState, v);
    moved = 1'b0;
    for (int i = 0; i < 100; i++) begin
      @(negedge clk);
      k_threshold = i % 17;
      if (outs() !== frozen) begin
        moved = 1'b1;
      end
    end
    read(AddrState, v2);
    check(!moved && v == v2, "hold: every output and the state frozen for 100 cycles");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", reset_unknown);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) begin
      $fatal(1, "tb_kniq_ctrl: %0d failures", failures);
    end
    $finish;
  end

endmodule
