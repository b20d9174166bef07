// tb_kniq_ctrl: short self-checking bench of kniq_ctrl in plain Icarus Verilog (iverilog -g2012),
// run by make test (tests/test_rtl.py). The closed-loop bench around the model is bench logic
// (benches/logic.py, cocotb); this one needs no Python and checks what has a known answer:
//   reset: every output known and at its reset value, with early_i, early_n_i, fbact_i and det_i
//     at z;
//     the reset asserts without a clock edge;
//   band search: with EARLY = 1 exactly while the band code is below K and EARLY_N = 1 while it
//     is below KN, each pass finds s = K (KN) for K = 0 .. 15 (its largest band still early,
//     plus one; 0: none early) and 17 for K = 16 (all early), and the search must end at band
//     ceil((s + sn) / 2) - 1 within 0 .. 15, with STATUS.edge exactly when (s + sn) / 2 - 1
//     lies outside 0 .. 15: for K = KN = 0 .. 16 (band K - 1, band 0 with edge for 0, band 15
//     with edge for 16, as one search alone) and for pairs K != KN both ways round; FBACT
//     changes every cycle (a live line) in all of these;
//   the line's activity: FBACT changing every cycle only while the band code is below KA (the
//     slower bands pass no clock, FBACT still there), EARLY and EARLY_N as above: a still band
//     reads late in both passes whatever its EARLY, so each pass finds min(s, KA); KA = 0 (no
//     band passes the clock) with EARLY and EARLY_N high everywhere ends at band 0 with edge;
//   registers: the read data one cycle after its address (registered); refused writes set
//     STATUS.err and change nothing (RATE 4, MODE 3, a duty high byte above bit 0, a shift code
//     of 128, read-only and unmapped addresses); the reset values of the bypass codes (duty 256,
//     shift 64); DET reads det_i; bypass drives the register codes, a duty code committing only
//     at its high byte's write; hold freezes every output;
//   park: a loop whose EARLY counts never settle (whole windows early, then whole windows late)
//     times out in Lock: cal_fail, band ParkBand, ICP ParkIcp, PRESET and EN high, every duty
//     code 256 and shift code 64, SEL TrimRestSel.
// Prints "checks = N", "failures = N", "reset_unknown_outputs = N", then "N passed, N failed";
// exits through $fatal on any failure.
`timescale 1ns / 1ps

module tb_kniq_ctrl;
  import kniq_pkg::*;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early, early_n, fbact;
  logic [3:0] det;
  logic [5:0] addr = 6'(AddrStatus);
  logic [7:0] wdata = '0;
  logic       we = 1'b0;

  logic [3:0] band, icp;
  logic       preset, en, lock, lol, cal_fail, done;
  logic [1:0] sel;
  logic [35:0] du;
  logic [27:0] sh;
  logic [7:0] rdata;

  always #2 clk = ~clk;

  kniq_ctrl dut (
    .clk_i(clk), .rst_ni(rst_n), .early_i(early), .early_n_i(early_n), .fbact_i(fbact),
    .det_i(det),
    .band_o(band), .icp_o(icp), .preset_o(preset), .en_o(en), .sel_o(sel),
    .du_o(du), .sh_o(sh),
    .lock_o(lock), .lol_o(lol), .cal_fail_o(cal_fail), .done_o(done),
    .reg_addr_i(addr), .reg_wdata_i(wdata), .reg_we_i(we), .reg_rdata_o(rdata)
  );

  int checks = 0;
  int failures = 0;
  int reset_unknown = 0;
  int k_threshold = 0;
  int kn_threshold = 0;
  int ka_threshold = 16;          // FBACT changes every cycle while the band is below KA
  logic fbact_q = 1'b0;
  logic drive_early = 1'b0;
  logic toggle_early = 1'b0;      // whole windows of EARLY high, then low (no lock)
  logic [3:0] det_drive = 4'b0000;
  // Cycles since PRESET fell, plus 3. The lock detector's windows of 8 start with the Lock state,
  // one cycle before PRESET's output register falls, and EARLY's synchronizer adds two: EARLY
  // from bit 3 of this count then fills whole windows and empty ones in turn (the mirror on the
  // same stimulus parks for offsets 1 to 5; 3 is the middle), never within the lock's dead band.
  int unsigned ncyc = 0;
  always @(posedge clk) ncyc <= preset ? 3 : ncyc + 1;

  // The stand-in for the line: early while the band code is below K, early_n below KN.
  always_comb early = !drive_early ? 1'bz :
                      toggle_early ? ncyc[3] : (int'(band) < k_threshold);
  always_comb early_n = drive_early ? (int'(band) < kn_threshold) : 1'bz;
  // FBACT: FB / 16, one change a CKL cycle while the line passes the clock, still otherwise.
  always @(posedge clk) if (int'(band) < ka_threshold) fbact_q <= #0.5 ~fbact_q;
  always_comb fbact = drive_early ? fbact_q : 1'bz;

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
  assign det = drive_early ? det_drive : 4'bzzzz;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s (t = %0t)", what, $realtime);
    end
  endtask

  localparam int OutBits = 4 + 4 + 1 + 1 + 2 + 36 + 28 + 4 + 8;
  function automatic logic [OutBits-1:0] outs();
    return {band, icp, preset, en, sel, du, sh, lock, lol, cal_fail, done, rdata};
  endfunction

  localparam logic [35:0] DuMid = {4{9'd256}};
  localparam logic [27:0] ShMid = {4{7'd64}};

  task automatic count_unknown();
    logic [OutBits-1:0] o;
    o = outs();
    for (int i = 0; i < OutBits; i++) begin
      if ($isunknown(o[i])) begin
        reset_unknown++;
      end
    end
  endtask

  // One register write at the next rising edge, then the port back to STATUS.
  task automatic write(input int a, input int d);
    @(negedge clk);
    addr = 6'(a);
    wdata = 8'(d);
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
    addr = 6'(AddrStatus);
  endtask

  // A read: the address from a falling edge, the data after the next rising edge (the read data
  // is registered: one cycle of latency).
  task automatic read(input int a, output int d);
    @(negedge clk);
    addr = 6'(a);
    @(posedge clk);
    #0.1;
    d = rdata;
    @(negedge clk);
    addr = 6'(AddrStatus);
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
      addr = 6'(AddrState);
      @(posedge clk);
      #0.1;
      s = rdata;
      if (s >= int'(SeqLock)) begin
        break;
      end
    end
    @(negedge clk);
    addr = 6'(AddrStatus);
  endtask

  // Unequal threshold pairs (K, KN) for the search: the duty's shift both ways, ends beyond the
  // range on one side and on both.
  int pair_k[]  = '{3, 12, 0, 0, 16, 16, 0, 1, 5, 9};
  // Unmapped addresses (between and after the map's blocks).
  int unmapped[] = '{15, 28, 31, 44, 63};
  // Bypass codes, unequal on every phase (duty: both values of bit 8, low bytes not alike).
  int byp_du[] = '{257, 3, 511, 200};
  int byp_sh[] = '{127, 0, 65, 21};
  int pair_kn[] = '{10, 7, 1, 2, 15, 14, 16, 2, 6, 13};
  // (K, KN, KA) with still bands: each pass finds min(s, KA) (still bands read late).
  int act_k[]  = '{16, 16, 12, 3, 16, 9};
  int act_kn[] = '{2, 16, 16, 10, 16, 1};
  int act_ka[] = '{5, 5, 6, 6, 0, 1};

  initial begin
    int v, v2, st;
    logic [OutBits-1:0] frozen;
    logic [35:0] du_before;
    bit moved;

    // ---- Reset, inputs at z.
    repeat (3) @(negedge clk);
    count_unknown();
    check(reset_unknown == 0, "reset: no output x or z (early_i, early_n_i, fbact_i, det_i at z)");
    check(band == 4'(ParkBand) && icp == 4'(ParkIcp) && preset && en && sel == 0 &&
          du == DuMid && sh == ShMid && !lock && !lol && !cal_fail && !done && rdata == 0,
          "reset: every output at its reset value (duty codes 256, shift codes 64, SEL 0, EN 1)");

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

    // The line's activity: bands from KA on pass no clock (FBACT still), which reads late in
    // both passes whatever EARLY and EARLY_N say there.
    foreach (act_k[i]) begin
      k_threshold = act_k[i];
      kn_threshold = act_kn[i];
      ka_threshold = act_ka[i];
      restart();
      wait_search_end(400);
      read(AddrBand, v);
      read(AddrStatus, st);
      v2 = want_band((act_k[i] < act_ka[i]) ? act_k[i] : act_ka[i],
                     (act_kn[i] < act_ka[i]) ? act_kn[i] : act_ka[i]);
      check(v == v2 && st[5] == want_edge((act_k[i] < act_ka[i]) ? act_k[i] : act_ka[i],
                                          (act_kn[i] < act_ka[i]) ? act_kn[i] : act_ka[i]),
            $sformatf("search, early below %0d, early_n below %0d, FBACT live below %0d: band %0d (band %0d, edge %0d)",
                      act_k[i], act_kn[i], act_ka[i], v2, v, st[5]));
    end
    check(want_band(0, 0) == 0 && want_edge(0, 0), "no band passes the clock: band 0 with edge");
    ka_threshold = 16;

    // ---- Asynchronous reset: outputs at reset values before any clock edge.
    check(!preset, "async reset: PRESET low before it (the loop released)");
    @(negedge clk);
    #0.5;
    rst_n = 1'b0;
    #0.2;
    check(preset && en && band == 4'(ParkBand) && du == DuMid && sh == ShMid && sel == 0,
          "async reset: reset values at once");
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
    for (int k = 0; k < 4; k++) begin
      read(AddrBypDu + 2 * k, v);
      read(AddrBypDu + 2 * k + 1, v2);
      check(v == 0 && v2 == 1, $sformatf("BYP_DU%0d reads 256 after reset (%0d, %0d)", k, v2, v));
      read(AddrBypSh + k, v);
      check(v == 64, $sformatf("BYP_SH%0d reads 64 after reset (%0d)", k, v));
    end
    write(AddrBypDu + 2 * 1 + 1, 2);
    read(AddrStatus, st);
    read(AddrBypDu + 2 * 1 + 1, v);
    check(st[4] && v == 1, "duty high byte 2 (a code above 511) refused: err set, DU1 kept");
    write(AddrClear, 1);
    write(AddrBypSh + 2, 128);
    read(AddrStatus, st);
    read(AddrBypSh + 2, v);
    check(st[4] && v == 64, "shift code 128 refused, not clipped to 127: err set, SH2 kept");
    write(AddrClear, 1);
    write(AddrBand, 1);
    read(AddrStatus, st);
    check(st[4], "write to read-only BAND refused");
    write(AddrClear, 1);
    write(AddrDu + 5, 0);
    read(AddrStatus, st);
    check(st[4], "write to read-only DU2_HI refused");
    write(AddrClear, 1);
    write(AddrSh + 3, 1);
    read(AddrStatus, st);
    check(st[4], "write to read-only SH3 refused");
    write(AddrClear, 1);
    write(AddrTrimStatus, 0);
    read(AddrStatus, st);
    check(st[4], "write to read-only TRIM_STATUS refused");
    write(AddrClear, 1);
    write(AddrClear, 16);
    read(AddrStatus, st);
    check(st[4], "CLEAR bit 4 refused");
    foreach (unmapped[i]) begin
      write(AddrClear, 1);
      write(unmapped[i], 0);
      read(AddrStatus, st);
      check(st[4], $sformatf("write to unmapped address %0d refused", unmapped[i]));
      read(unmapped[i], v);
      check(v == 0, $sformatf("unmapped address %0d reads 0 (%0d)", unmapped[i], v));
    end

    // ---- The read data's latency: one cycle after the address, and DET as the logic sees it.
    write(AddrClear, 1);
    det_drive = 4'b1010;
    @(negedge clk);
    addr = 6'(AddrDet);
    #0.1;
    v = rdata;
    @(posedge clk);
    #0.1;
    v2 = rdata;
    check(v != 4'b1010 && v2 == 4'b1010,
          $sformatf("read data one cycle after the address: DET %b then %b", v[3:0], v2[3:0]));
    @(negedge clk);
    addr = 6'(AddrStatus);
    det_drive = 4'b0110;
    read(AddrDet, v);
    check(v == 4'b0110, $sformatf("DET reads det_i (%b)", v[3:0]));
    det_drive = 4'b0000;
    read(AddrTrimStatus, v);
    check(v == 0, $sformatf("TRIM_STATUS 0 before any trim (%0h)", v));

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

    // ---- Bypass: unequal codes on every phase, the duty codes' bytes written low then high.
    write(AddrClear, 1);
    write(AddrBypBand, 12);
    write(AddrBypIcp, 3);
    foreach (byp_du[k]) begin
      write(AddrBypDu + 2 * k, byp_du[k] & 255);
      write(AddrBypDu + 2 * k + 1, byp_du[k] >> 8);
      write(AddrBypSh + k, byp_sh[k]);
    end
    write(AddrBypSel, 2);
    write(AddrCtrl, 6);
    repeat (2) @(negedge clk);
    check(band == 12 && icp == 3 && du == {9'(byp_du[3]), 9'(byp_du[2]), 9'(byp_du[1]), 9'(byp_du[0])} &&
          sh == {7'(byp_sh[3]), 7'(byp_sh[2]), 7'(byp_sh[1]), 7'(byp_sh[0])} && sel == 2 &&
          !preset && en, $sformatf("bypass: outputs from the registers (du %h, sh %h)", du, sh));
    read(AddrStatus, st);
    check(!st[4], "bypass writes accepted");
    moved = 1'b0;
    foreach (byp_du[k]) begin
      read(AddrBypDu + 2 * k, v);
      read(AddrBypDu + 2 * k + 1, v2);
      if ((v2 << 8 | v) != byp_du[k]) moved = 1'b1;
      read(AddrDu + 2 * k, v);
      read(AddrDu + 2 * k + 1, v2);
      if ((v2 << 8 | v) != byp_du[k]) moved = 1'b1;
      read(AddrBypSh + k, v);
      read(AddrSh + k, v2);
      if (v != byp_sh[k] || v2 != byp_sh[k]) moved = 1'b1;
    end
    read(AddrSel, v);
    check(!moved && v == 2, "bypass codes and the outputs' codes read back (DU, SH, SEL)");
    // A duty code commits at its high byte: the low byte alone moves nothing.
    du_before = du;
    write(AddrBypDu + 2 * 3, 8'h5A);
    repeat (2) @(negedge clk);
    read(AddrBypDu + 2 * 3, v);
    check(du == du_before && v == (byp_du[3] & 255),
          "BYP_DU3_LO written alone: DU3 unchanged, BYP_DU3_LO reads the committed code");
    write(AddrBypDu + 2 * 3 + 1, 0);
    repeat (2) @(negedge clk);
    check(du[35:27] == 9'h05A && du[26:0] == du_before[26:0],
          $sformatf("BYP_DU3_HI commits {0, 0x5A} = 90 at once (DU3 %0d)", du[35:27]));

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

    // ---- Park: a loop that never locks (EARLY's counts jump by a window every window) times
    // out in Lock and parks the codes at their middles.
    write(AddrCtrl, 4);
    toggle_early = 1'b1;
    restart();
    for (int i = 0; i < 2000 && !cal_fail; i++) begin
      @(negedge clk);
    end
    @(negedge clk);
    check(cal_fail && !done && band == 4'(ParkBand) && icp == 4'(ParkIcp) && preset && en &&
          du == DuMid && sh == ShMid && sel == 2'(TrimRestSel),
          $sformatf("park: cal_fail, band %0d, ICP %0d, duty 256, shift 64, SEL %0d (SEL %0d)",
                    ParkBand, ParkIcp, TrimRestSel, sel));
    read(AddrState, v);
    check(v == int'(SeqPark), $sformatf("park: STATE Park (%0d)", v));
    toggle_early = 1'b0;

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
