// kniq_seq: KNIQ's start-up sequencer.
//
// States and outputs (EN, PRESET; the parent's output stage adds one register)
//   Idle    PRESET high (EN high: see en_o below). Leaves when run_i is high.
//   Bias    EN high, PRESET high (VCTRL driven to VMID, both PFDs cleared) for BiasWaitCyclesP.
//   Search  PRESET high; the band search runs (kniq_bandsearch), the trim is cleared (trim_clr_o).
//           Its end: Lock, also when it ended at an end band still early or late (search_fail_i,
//           shown in STATUS.edge): at VMID the end band misses half a period, but the pump may
//           still reach it inside its window (the model's fast-corner parameters: 2 GHz is early
//           at VMID in band 15 and locks inside the window, at 0.328 V in bench model). Where it
//           cannot, the loop rails, a spacing search of the trim runs to the end of its range and
//           Corr parks (cal_fail) after its retry.
//   Lock    PRESET low: the loop pulls in; kniq_lockdet counts EARLY. Lock: Corr. Timeout: Park.
//   Corr    the per-phase trim runs (kniq_trim, trim_en_o high). Settled: Done. A loss of lock:
//           lol pulse, Search again. A saturated trim (sat_i: a duty beyond the duty DACs' range,
//           or a line not at half a period, a false lock such as a loop railed at the end of its
//           window, which runs a spacing search to the end of its range): Search again,
//           CalRetries times, then Park.
//   Done    done_o high; the trim rests at its frozen codes (SEL at TrimRestSel; it judges no
//           drift at frozen codes). A loss of lock: lol pulse, Search again. A saturated trim:
//           Park.
//   Park    cal_fail_o high; the parent parks every code (kniq_pkg's ParkBand and ParkIcp, every
//           duty and shift code at its middle, SEL at TrimRestSel, PRESET high, EN high). Left by
//           restart_i or run_i low.
//   restart_i (a pulse) from any state but Idle: Bias. run_i low from any state: Idle.
//   hold_i: nothing changes and no pulse is given.
//
// Cold-start budget (reset release to done_o; the model's cold start, specification limit 3 us at
//   a 2 GHz input, CKL = 250 MHz, 4 ns a cycle, 750 cycles). With kniq_pkg's numbers:
//     reset release to Bias                        1 cycle
//     Bias (EN, PRESET; VCTRL to VMID, 3.3 ns)     8
//     Search: start pulse, then at most 16 trials  1 + 16 x (3 settle + 8 count) = 177
//           (two searches, one on each PFD's EARLY, each: bracket 1, 3, 7, 15; binary search
//           inside; confirm; 2 GHz at tt takes all 8 in each)
//     Lock: first window + 3 quiet windows         4 x 8 = 32 (the loop's time constant is
//           about 4 ns, one cycle: it settles inside the first window; each slow window adds 8)
//     Corr: the per-phase trim, slots of TrimWaitCycles + TrimMeasCycles cycles until every
//           search has made its calm decisions (kniq_pkg's section "Per-phase trim"; the
//           trim's slot count on the model's plants is in the datasheet's cold-start section)
//     output register                              1
//   Before the trim: 219 cycles (0.88 us at 2 GHz), which leaves 531 cycles for the trim within
//   3 us. A retry after a false lock (CalRetries) costs a search, a lock and the slots until the
//   trim saturates: a calibration that needs it may not finish within 3 us at 2 GHz. VCTRL's
//   preset (about 3.3 ns, pump bench) lies inside the Bias wait and PRESET stays high through
//   the search.
module kniq_seq import kniq_pkg::*; #(
  parameter int unsigned BiasWaitCyclesP = kniq_pkg::BiasWaitCycles,
  parameter bit          SkipSearch      = 1'b0,
  parameter int unsigned CalRetriesP     = kniq_pkg::CalRetries
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       run_i,
  input  logic       restart_i,
  input  logic       hold_i,
  input  logic       search_done_i,
  input  logic       search_fail_i,   // unused here: the parent shows it in STATUS
  input  logic       lock_i,
  input  logic       lost_i,
  input  logic       timeout_i,
  input  logic       settled_i,
  input  logic       sat_i,
  output logic       en_o,
  output logic       preset_o,
  output logic       search_start_o,
  output logic       lockdet_en_o,
  output logic       trim_en_o,
  output logic       trim_clr_o,
  output logic       park_o,
  output logic       done_o,
  output logic       cal_fail_o,
  output logic       lol_o,
  output seq_state_e state_o
);

  localparam int unsigned CycW = $clog2(BiasWaitCyclesP + 1);
  localparam int unsigned TryW = $clog2(CalRetriesP + 2);

  seq_state_e      state_d, state_q;
  logic [CycW-1:0] cyc_d, cyc_q;
  logic            start_d, start_q;   // pulse to the band search
  logic            clr_d, clr_q;       // pulse to the trim (its clear)
  logic            lol_d, lol_q;       // pulse: a loss of lock
  logic [TryW-1:0] try_d, try_q;       // retries made in this calibration

  always_comb begin
    // Defaults: hold; pulses last one cycle.
    state_d = state_q;
    cyc_d   = cyc_q;
    start_d = 1'b0;
    clr_d   = 1'b0;
    lol_d   = 1'b0;
    try_d   = try_q;

    unique case (state_q)
      SeqIdle: begin
        if (run_i) begin
          state_d = SeqBias;
          cyc_d   = '0;
          try_d   = '0;
        end
      end

      SeqBias: begin
        if (cyc_q == CycW'(BiasWaitCyclesP - 1)) begin
          cyc_d = '0;
          clr_d = 1'b1;
          if (SkipSearch) begin
            state_d = SeqLock;
          end else begin
            state_d = SeqSearch;
            start_d = 1'b1;
          end
        end else begin
          cyc_d = cyc_q + CycW'(1);
        end
      end

      SeqSearch: begin
        if (search_done_i) begin
          state_d = SeqLock;
        end
      end

      SeqLock: begin
        if (lock_i) begin
          state_d = SeqCorr;
        end else if (timeout_i) begin
          state_d = SeqPark;
        end
      end

      SeqCorr: begin
        if (lost_i) begin
          state_d = SeqSearch;
          start_d = 1'b1;
          clr_d   = 1'b1;
          lol_d   = 1'b1;
        end else if (sat_i && (try_q == TryW'(CalRetriesP))) begin
          state_d = SeqPark;
        end else if (sat_i) begin
          state_d = SeqSearch;
          start_d = 1'b1;
          clr_d   = 1'b1;
          try_d   = try_q + TryW'(1);
        end else if (settled_i) begin
          state_d = SeqDone;
          try_d   = '0;
        end
      end

      SeqDone: begin
        if (sat_i) begin
          state_d = SeqPark;
        end else if (lost_i) begin
          state_d = SeqSearch;
          start_d = 1'b1;
          clr_d   = 1'b1;
          lol_d   = 1'b1;
        end
      end

      SeqPark: begin
        // Stays until restart_i or run_i low.
      end

      default: begin
        state_d = SeqIdle;
      end
    endcase

    if (restart_i && (state_q != SeqIdle)) begin
      state_d = SeqBias;
      cyc_d   = '0;
      try_d   = '0;
      start_d = 1'b0;
      clr_d   = 1'b1;
      lol_d   = 1'b0;
    end

    if (!run_i) begin
      state_d = SeqIdle;
      cyc_d   = '0;
      start_d = 1'b0;
      clr_d   = 1'b0;
      lol_d   = 1'b0;
    end

    if (hold_i) begin
      state_d = state_q;
      cyc_d   = cyc_q;
      try_d   = try_q;
      start_d = 1'b0;
      clr_d   = 1'b0;
      lol_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= SeqIdle;
      start_q <= 1'b0;
      clr_q   <= 1'b0;
      lol_q   <= 1'b0;
    end else begin
      state_q <= state_d;
      start_q <= start_d;
      clr_q   <= clr_d;
      lol_q   <= lol_d;
    end
  end

  // No reset: cyc_q is read only in Bias and try_q only in Corr, and every way into Bias (from
  // Idle, the state after reset, or by restart_i) sets both to 0 first; Corr lies beyond Bias.
  // A flip-flop without a reset is smaller and needs no tie cell in the layout.
  always_ff @(posedge clk_i) begin
    cyc_q <= cyc_d;
    try_q <= try_d;
  end

  // EN high in every state: the IP has no power-down (signoff/pending, logic-power-down). The
  // logic's clock (CKL, the receiver's output divided by 8) runs with the bias off too.
  assign en_o           = 1'b1;
  assign preset_o       = (state_q == SeqIdle) || (state_q == SeqBias) ||
                          (state_q == SeqSearch) || (state_q == SeqPark);
  assign search_start_o = start_q;
  assign lockdet_en_o   = (state_q == SeqLock) || (state_q == SeqCorr) || (state_q == SeqDone);
  assign trim_en_o      = (state_q == SeqCorr) || (state_q == SeqDone);
  assign trim_clr_o     = clr_q;
  assign park_o         = (state_q == SeqPark);
  assign done_o         = (state_q == SeqDone);
  assign cal_fail_o     = (state_q == SeqPark);
  assign lol_o          = lol_q;
  assign state_o        = state_q;

  logic unused_search_fail;
  assign unused_search_fail = search_fail_i;

endmodule
