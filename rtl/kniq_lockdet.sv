// kniq_lockdet: lock and loss-of-lock detection on counts of EARLY.
//
// What it does
//   While en_i is high (the sequencer has released PRESET), EARLY is counted over windows of
//   WindowCycles. Acquiring: a window is quiet when its count differs from the previous window's
//   by at most DeadBand; the first window after en_i rises has no previous one and is never quiet.
//   After QuietWindows quiet windows in a row, lock_o rises and the count of that window becomes
//   the reference. The loop's time constant is about one CKL cycle (datasheet, loop design), so a
//   loop that still slews towards lock changes its count from one window to the next; a locked
//   loop's count is steady (all ones or all zeros with no noise, where its static phase error
//   sits, or a steady share with noise). No lock after TimeoutWindows windows: timeout_o pulses
//   (the sequencer parks, a failed calibration).
//   Locked: a window whose count differs from the reference by more than LolDeadBand is off;
//   LolWindows off windows in a row: lost_o pulses, lock_o falls, and acquiring starts again.
//   What this cannot see: a loss of lock that leaves EARLY at the value it had in lock (an input
//   step towards the side of the loop's static phase error), nor a loop railed at the end of its
//   window (EARLY steady there too). While the trim calibrates, the detector slices see the
//   second (the line's error from half a period moves every spacing): a spacing search runs to
//   the end of its range and the trim saturates, on which kniq_seq acts. Once the trim has
//   settled it judges no drift at its frozen codes, so neither is seen after done.
//
// Controls
//   en_i low: every count cleared, lock_o low. hold_i: nothing changes, no pulse.
module kniq_lockdet #(
  parameter int unsigned WindowCycles   = kniq_pkg::LockWindowCycles,
  parameter int unsigned DeadBand       = kniq_pkg::LockDeadBand,
  parameter int unsigned QuietWindows   = kniq_pkg::LockQuietWindows,
  parameter int unsigned TimeoutWindows = kniq_pkg::LockTimeoutWindows,
  parameter int unsigned LolDeadBand    = kniq_pkg::LolDeadBand,
  parameter int unsigned LolWindows     = kniq_pkg::LolWindows
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic en_i,
  input  logic hold_i,
  input  logic early_i,
  output logic lock_o,
  output logic lost_o,
  output logic timeout_o
);

  localparam int unsigned CycW   = $clog2(WindowCycles + 1);
  localparam int unsigned OnesW  = $clog2(WindowCycles + 1);
  localparam int unsigned QuietW = $clog2(QuietWindows + 1);
  localparam int unsigned WinW   = $clog2(TimeoutWindows + 1);
  localparam int unsigned OffW   = $clog2(LolWindows + 1);

  logic [CycW-1:0]   cyc_d, cyc_q;
  logic [OnesW-1:0]  ones_d, ones_q;
  logic [OnesW-1:0]  prev_d, prev_q;      // previous window's count, then the lock reference
  logic              have_prev_d, have_prev_q;
  logic [QuietW-1:0] quiet_d, quiet_q;
  logic [WinW-1:0]   win_d, win_q;
  logic [OffW-1:0]   off_d, off_q;
  logic              lock_d, lock_q;
  logic              lost_d, lost_q;
  logic              timeout_d, timeout_q;

  logic [OnesW-1:0]  ones_total;
  logic [OnesW-1:0]  diff;

  always_comb begin
    ones_total = ones_q + OnesW'(early_i);
    diff       = (ones_total > prev_q) ? (ones_total - prev_q) : (prev_q - ones_total);
  end

  always_comb begin
    // Defaults: hold every register; pulses last one cycle.
    cyc_d       = cyc_q;
    ones_d      = ones_q;
    prev_d      = prev_q;
    have_prev_d = have_prev_q;
    quiet_d     = quiet_q;
    win_d       = win_q;
    off_d       = off_q;
    lock_d      = lock_q;
    lost_d      = 1'b0;
    timeout_d   = 1'b0;

    if (cyc_q == CycW'(WindowCycles - 1)) begin
      // End of a window.
      cyc_d  = '0;
      ones_d = '0;
      if (!lock_q) begin
        if (have_prev_q && (diff <= OnesW'(DeadBand))) begin
          quiet_d = quiet_q + QuietW'(1);
        end else begin
          quiet_d = '0;
        end
        prev_d      = ones_total;
        have_prev_d = 1'b1;
        if (have_prev_q && (diff <= OnesW'(DeadBand)) &&
            (quiet_q == QuietW'(QuietWindows - 1))) begin
          lock_d = 1'b1;
          off_d  = '0;
        end else if (win_q == WinW'(TimeoutWindows - 1)) begin
          timeout_d = 1'b1;
          win_d     = '0;
        end else begin
          win_d = win_q + WinW'(1);
        end
      end else begin
        if (diff > OnesW'(LolDeadBand)) begin
          if (off_q == OffW'(LolWindows - 1)) begin
            lost_d      = 1'b1;
            lock_d      = 1'b0;
            off_d       = '0;
            quiet_d     = '0;
            win_d       = '0;
            have_prev_d = 1'b0;
          end else begin
            off_d = off_q + OffW'(1);
          end
        end else begin
          off_d = '0;
        end
      end
    end else begin
      cyc_d  = cyc_q + CycW'(1);
      ones_d = ones_total;
    end

    if (!en_i) begin
      cyc_d       = '0;
      ones_d      = '0;
      prev_d      = '0;
      have_prev_d = 1'b0;
      quiet_d     = '0;
      win_d       = '0;
      off_d       = '0;
      lock_d      = 1'b0;
      lost_d      = 1'b0;
      timeout_d   = 1'b0;
    end

    if (hold_i) begin
      cyc_d       = cyc_q;
      ones_d      = ones_q;
      prev_d      = prev_q;
      have_prev_d = have_prev_q;
      quiet_d     = quiet_q;
      win_d       = win_q;
      off_d       = off_q;
      lock_d      = lock_q;
      lost_d      = 1'b0;
      timeout_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_q <= 1'b0;
    end else begin
      lock_q <= lock_d;
    end
  end

  // No reset: in kniq_ctrl, en_i is low while the sequencer is in Idle, its state after reset, so
  // the first clock edge clears these (hold_i is low at that edge too: the mode resets to
  // normal), and the sequencer reads lost_o and timeout_o only in Lock, Corr and Done, which lie
  // at least two edges after a reset. lock_o, an output of kniq_ctrl, keeps its reset. A
  // flip-flop without a reset is smaller and needs no tie cell in the layout.
  always_ff @(posedge clk_i) begin
    cyc_q       <= cyc_d;
    ones_q      <= ones_d;
    prev_q      <= prev_d;
    have_prev_q <= have_prev_d;
    quiet_q     <= quiet_d;
    win_q       <= win_d;
    off_q       <= off_d;
    lost_q      <= lost_d;
    timeout_q   <= timeout_d;
  end

  assign lock_o    = lock_q;
  assign lost_o    = lost_q;
  assign timeout_o = timeout_q;

endmodule
