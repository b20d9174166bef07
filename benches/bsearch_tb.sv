// tb_bsearch_table: the band search (rtl/kniq_bandsearch.sv, kniq_pkg's parameters) run on the
// readings of the analog IP's trials, one band at a time, as bench bsearch measured them.
//
// Built by benches/bsearch.py with Icarus (iverilog -g2012, rtl/kniq_pkg.sv, rtl/kniq_bandsearch.sv
// and this file; -P tb_bsearch_table.Samples=N and the masks below) and run with +table=PATH.
//
// The table (written by benches/bsearch.py, write_table) holds, for each band 0..15, Samples rows
// of the logic's inputs as the logic sampled them at CKL's rising edges in that band's trial: row
// band x Samples + s is the s-th sample, a binary word of Columns bits, bit k the k-th column of
// the table's column list (bit 0 EARLY, bit 1 EARLY_N, bit 2 FBACT). One more per-band input is
// one more column: Columns here, the column list in benches/bsearch.py, and its port in `inputs`
// below. A band that was not measured has rows of x; Measured (-P tb_bsearch_table.Measured=
// 16'h....) marks the bands that were, bit b for band b, and the table must agree with it.
//
// Each CKL cycle the testbench drives the inputs from the row of the band that band_o shows,
// sample (cycle count mod Samples): a trial's window of BandWindowCycles cycles reads the band's
// samples in turn, each four times at Samples = 2 and 8 cycles. FBACT toggles once a CKL cycle in a
// live band, so its samples alternate and, read in turn (an even Samples), change every cycle, the
// first window cycle against the last settle cycle too. kniq_ctrl's synchronizers of EARLY,
// EARLY_N and FBACT (two stages each) are left out: they delay a band's readings by two cycles,
// which the trial's BandSettleCycles of 3 absorb, so that the counted window reads the band on
// show either way.
//
// StopMask (-P tb_bsearch_table.StopMask=16'h....) marks the bands in which the logic's clock
// stops: bit b set where CKL did not run in band b's trial. With CKL from the line's receiver,
// ahead of every banded cell, none is expected; the mask documents what a stopped clock would do.
// In the IP the search would freeze in such a band, with PRESET high, for good; here the clock
// stops there too: when band_o shows a marked band the run ends as a stall. With Hold = 1 the
// logic keeps a clock in every band and in a marked band the inputs hold the values of the cycle
// before (the synchronizers' last values).
//
// It pulses start_i once and runs until done_o, a stall or a need, at most MaxCycles cycles; then
// it prints
//   bsearch_tb: band = B        the returned band (band_o with done_o)
//   bsearch_tb: fail = F        fail_o
// or, where it stalled,
//   bsearch_tb: stalled = B     the band on show when the clock stopped
// or, where band_o shows a band that Measured leaves out (checked before the stall),
//   bsearch_tb: need = B        that band: the search cannot go on without its reading
// and then
//   bsearch_tb: trials = N      the number of trials (begun)
//   bsearch_tb: visited = B0 B1 ...   the band of each trial, in order
//   bsearch_tb: done
// and "bsearch_tb: error: ..." with $fatal when the table cannot be read or neither comes.
`timescale 1ns / 1ps
module tb_bsearch_table #(
  parameter int unsigned Samples   = 4,
  parameter int unsigned Columns   = 3,
  parameter int unsigned MaxCycles = 1000,
  parameter logic [15:0] StopMask  = 16'h0000,
  parameter logic [15:0] Measured  = 16'hffff,
  parameter bit          Hold      = 1'b0
);
  localparam int unsigned BandBits = kniq_pkg::BandBits;
  localparam int unsigned Bands    = 1 << BandBits;
  localparam int unsigned Trial    = kniq_pkg::BandSettleCycles + kniq_pkg::BandWindowCycles;
  localparam int unsigned Rows     = Bands * Samples;

  logic                clk = 1'b0;
  logic                rst_n = 1'b0;
  logic                start = 1'b0;
  logic [BandBits-1:0] band;
  logic                done;
  logic                fail;
  logic [Columns-1:0]  inputs;
  logic [Columns-1:0]  table_q [Rows];

  kniq_bandsearch dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .start_i  (start),
    .hold_i   (1'b0),
    .early_i  (inputs[0]),
    .early_n_i(inputs[1]),
    .act_i    (inputs[2]),
    .band_o   (band),
    .done_o   (done),
    .fail_o   (fail)
  );

  // CKL: 2 ns at 4 GHz (the time scale means nothing to the search, which counts cycles)
  always #1 clk = ~clk;

  string       path;
  int unsigned cycle;
  int unsigned trials;
  int unsigned since_start;
  string       visited;

  // the inputs of the band on show, sample (cycle mod Samples), changed on the falling edge so
  // that the search's rising edge reads them settled
  always @(negedge clk) begin
    if (!StopMask[band] && Measured[band]) begin
      inputs <= table_q[band * Samples + (cycle % Samples)];
    end
  end

  // the lines every end prints after its own: the trial count, the bands visited, done
  task automatic finish_run();
    $display("bsearch_tb: trials = %0d", trials);
    $display("bsearch_tb: visited = %s", visited);
    $display("bsearch_tb: done");
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("table=%s", path)) begin
      $display("bsearch_tb: error: no +table=PATH");
      $fatal(1);
    end
    for (int r = 0; r < Rows; r++) table_q[r] = 'x;
    $readmemb(path, table_q);
    for (int r = 0; r < Rows; r++) begin
      if (Measured[r / Samples] && $isunknown(table_q[r])) begin
        $display("bsearch_tb: error: %s: row %0d (band %0d, sample %0d) is missing or not %0d binary digits",
                 path, r, r / Samples, r % Samples, Columns);
        $fatal(1);
      end
      if (!Measured[r / Samples] && table_q[r] !== {Columns{1'bx}}) begin
        $display("bsearch_tb: error: %s: row %0d (band %0d, sample %0d) holds a reading, but Measured leaves the band out",
                 path, r, r / Samples, r % Samples);
        $fatal(1);
      end
    end
    inputs  = '0;
    cycle   = 0;
    trials  = 0;
    visited = "";
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    @(negedge clk) start = 1'b0;
    since_start = 0;
    // band_o shows trial k's band from the start's edge + k x Trial on
    forever begin
      if (since_start % Trial == 0) begin
        trials++;
        visited = {visited, (visited.len() ? " " : ""), $sformatf("%0d", band)};
      end
      if (!Measured[band]) begin
        $display("bsearch_tb: need = %0d", band);
        finish_run();
      end
      if (StopMask[band] && !Hold) begin
        $display("bsearch_tb: stalled = %0d", band);
        finish_run();
      end
      @(posedge clk);
      cycle++;
      since_start++;
      #0.1;
      if (done) begin
        $display("bsearch_tb: band = %0d", band);
        $display("bsearch_tb: fail = %0d", fail);
        finish_run();
      end
      if (since_start > MaxCycles) begin
        $display("bsearch_tb: error: no done_o within %0d cycles", MaxCycles);
        $fatal(1);
      end
    end
  end
endmodule
