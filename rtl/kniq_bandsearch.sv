// kniq_bandsearch: binary search of the line's 4-bit band code on counts of EARLY.
//
// What it does
//   While the sequencer holds PRESET high (VCTRL at VMID), each trial sets a band code, waits
//   SettleCycles (the line's delay in the new band, the EARLY flip-flop and the parent's
//   synchronizer), then counts EARLY over WindowCycles. EARLY = 1 means FB rose before REF: the
//   line is too fast at VMID. A trial is early when EARLY was 1 in more than half of its window,
//   late otherwise. A larger code is a slower line.
//
// Why not a plain MSB-first search
//   EARLY compares FB with REF modulo a period: a line longer than one period (D between T and
//   1.5 T) reads early again. A plain successive approximation starts in the middle band, which at
//   a fast input can be that long (the model's slow-corner parameters give 369 ps at band 8 and
//   VMID, against 250 ps at 4 GHz), and would then climb to the slowest band. So the search first
//   brackets the crossing from the fast end, where every band it tries is shorter than a period.
//
// Algorithm (a doubling search that brackets the crossing, then a binary search inside it)
//   Bracket: trials at bands 1, 3, 7, 15 (2^(k+1) - 1, k = 0 .. BandBits-1) until one is late.
//     Band 15 still early: done, fail (no band is slow enough). Band 1 late: the result is band
//     0, which the confirming trial checks.
//   Refine: the first late band 2^(k+1) - 1 and the early one before it, 2^k - 1, bracket the
//     result r = 2^k - 1 + x, x in 0 .. 2^k - 1: successive approximation of x, MSB first, a
//     trial at 2^k - 1 + (x | 2^j); early keeps the bit. Every band tried here is shorter than
//     the late band 2^(k+1) - 1, so below a period as long as a band's delay less than doubles
//     from band 2^k - 1 to 2^(k+1) - 1 (the band step below the delay of band 0).
//   Confirm: one trial at r. fail_o: r = 0 and late (no band is fast enough) or the slowest band
//     early. The result is the largest band still early at VMID: the pump then slows the line
//     from there into lock.
//   Trials: at most BandBits + (BandBits - 1) + 1 = 8, of SettleCycles + WindowCycles each
//   (88 cycles with kniq_pkg's numbers); 3 trials (33 cycles) when band 0 is the answer.
//
// Controls
//   start_i (a pulse): begin a search (band_o goes to band 1 on the next edge); a start during a
//   search begins again. hold_i: nothing changes. done_o: a one-cycle pulse at the end, with
//   fail_o valid while band_o holds the result. band_o keeps the result until the next start;
//   from reset it is ResetBand.
module kniq_bandsearch #(
  parameter int unsigned BandBits     = kniq_pkg::BandBits,
  parameter int unsigned ResetBand    = kniq_pkg::ParkBand,
  parameter int unsigned SettleCycles = kniq_pkg::BandSettleCycles,
  parameter int unsigned WindowCycles = kniq_pkg::BandWindowCycles
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic                start_i,
  input  logic                hold_i,
  input  logic                early_i,
  output logic [BandBits-1:0] band_o,
  output logic                done_o,
  output logic                fail_o
);

  localparam int unsigned CycMax = (SettleCycles > WindowCycles) ? SettleCycles : WindowCycles;
  localparam int unsigned CycW   = $clog2(CycMax + 1);
  localparam int unsigned OnesW  = $clog2(WindowCycles + 1);
  localparam int unsigned KW     = $clog2(BandBits + 1);
  localparam logic [BandBits-1:0] AllOnes = '1;

  typedef enum logic [1:0] {
    BsIdle,
    BsSettle,
    BsCount
  } bs_state_e;

  typedef enum logic [1:0] {
    PhBracket,
    PhRefine,
    PhConfirm
  } bs_phase_e;

  bs_state_e           state_d, state_q;
  bs_phase_e           phase_d, phase_q;
  logic [CycW-1:0]     cyc_d, cyc_q;
  logic [OnesW-1:0]    ones_d, ones_q;
  logic [KW-1:0]       k_d, k_q;         // bracket index: the trial at 2^(k+1) - 1
  logic [KW-1:0]       j_d, j_q;         // refine: the bit of x under trial
  logic [BandBits-1:0] x_d, x_q;         // refine: bits of x decided so far
  logic [BandBits-1:0] band_d, band_q;   // band under trial, then the result
  logic                done_d, done_q;
  logic                fail_d, fail_q;

  logic [OnesW-1:0]    ones_total;
  logic                early_major;
  logic [BandBits-1:0] base;             // 2^k - 1, the early band below the bracket's top
  logic [BandBits-1:0] x_next;

  always_comb begin
    ones_total  = ones_q + OnesW'(early_i);
    early_major = ({1'b0, ones_total, 1'b0} > (OnesW + 2)'(WindowCycles));
    base        = (BandBits'(1) << k_q) - BandBits'(1);
    x_next      = early_major ? (x_q | (BandBits'(1) << j_q)) : x_q;
  end

  always_comb begin
    // Defaults: hold every register; the done pulse lasts one cycle.
    state_d = state_q;
    phase_d = phase_q;
    cyc_d   = cyc_q;
    ones_d  = ones_q;
    k_d     = k_q;
    j_d     = j_q;
    x_d     = x_q;
    band_d  = band_q;
    done_d  = 1'b0;
    fail_d  = fail_q;

    unique case (state_q)
      BsIdle: begin
        // Waits for start_i (below).
      end

      BsSettle: begin
        if (cyc_q == CycW'(SettleCycles - 1)) begin
          state_d = BsCount;
          cyc_d   = '0;
          ones_d  = '0;
        end else begin
          cyc_d = cyc_q + CycW'(1);
        end
      end

      BsCount: begin
        if (cyc_q == CycW'(WindowCycles - 1)) begin
          // End of a trial.
          state_d = BsSettle;
          cyc_d   = '0;
          ones_d  = '0;
          unique case (phase_q)
            PhBracket: begin
              if (early_major && (band_q == AllOnes)) begin
                state_d = BsIdle;
                done_d  = 1'b1;
                fail_d  = 1'b1;
              end else if (early_major) begin
                k_d    = k_q + KW'(1);
                band_d = (band_q << 1) | BandBits'(1);
              end else if (k_q == '0) begin
                phase_d = PhConfirm;
                band_d  = '0;
              end else begin
                // Bracket found: base = 2^k - 1 early, band_q = 2^(k+1) - 1 late.
                phase_d = PhRefine;
                j_d     = k_q - KW'(1);
                x_d     = '0;
                band_d  = base + (BandBits'(1) << (k_q - KW'(1)));
              end
            end
            PhRefine: begin
              x_d = x_next;
              if (j_q == '0) begin
                phase_d = PhConfirm;
                band_d  = base + x_next;
              end else begin
                j_d    = j_q - KW'(1);
                band_d = base + (x_next | (BandBits'(1) << (j_q - KW'(1))));
              end
            end
            PhConfirm: begin
              state_d = BsIdle;
              done_d  = 1'b1;
              fail_d  = ((band_q == '0) && !early_major) ||
                        ((band_q == AllOnes) && early_major);
            end
            default: begin
              state_d = BsIdle;
            end
          endcase
        end else begin
          cyc_d  = cyc_q + CycW'(1);
          ones_d = ones_total;
        end
      end

      default: begin
        state_d = BsIdle;
      end
    endcase

    // A start begins a search, also during one.
    if (start_i) begin
      state_d = BsSettle;
      phase_d = PhBracket;
      cyc_d   = '0;
      ones_d  = '0;
      k_d     = '0;
      j_d     = '0;
      x_d     = '0;
      band_d  = BandBits'(1);
      done_d  = 1'b0;
      fail_d  = 1'b0;
    end

    if (hold_i) begin
      state_d = state_q;
      phase_d = phase_q;
      cyc_d   = cyc_q;
      ones_d  = ones_q;
      k_d     = k_q;
      j_d     = j_q;
      x_d     = x_q;
      band_d  = band_q;
      done_d  = 1'b0;
      fail_d  = fail_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= BsIdle;
      band_q  <= BandBits'(ResetBand);
      done_q  <= 1'b0;
      fail_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      band_q  <= band_d;
      done_q  <= done_d;
      fail_q  <= fail_d;
    end
  end

  // No reset: the trial's registers are read only outside BsIdle, the state after reset, and
  // the one way out of BsIdle, start_i, sets every one of them first. A flip-flop without a
  // reset is smaller and needs no tie cell in the layout.
  always_ff @(posedge clk_i) begin
    phase_q <= phase_d;
    cyc_q   <= cyc_d;
    ones_q  <= ones_d;
    k_q     <= k_d;
    j_q     <= j_d;
    x_q     <= x_d;
  end

  assign band_o = band_q;
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
