// kniq_bandsearch: binary search of the line's 4-bit band code on counts of EARLY.
//
// What it does
//   While the sequencer holds PRESET high (VCTRL at VMID), each trial sets a band code, waits
//   SettleCycles (the line's delay in the new band, the EARLY flip-flop and the parent's
//   synchronizer), then counts EARLY over WindowCycles. EARLY = 1 means FB rose before REF: the
//   line is too fast at VMID. A trial is early when EARLY was 1 in more than half of its window,
//   late otherwise.
//
// Algorithm (successive approximation, MSB first; a larger code is a slower line)
//   code = 0; for bit b = BandBits-1 down to 0: trial at code | (1 << b); early: keep the bit
//   (the line must be slower), late: clear it. Then one confirming trial at the code found. The
//   result is the largest code whose line is still early at VMID (or 0): the pump then slows the
//   line to lock from there. fail_o: the search ended at the slowest band (all ones) still early,
//   or at band 0 still late: no band can lock at VMID at this input.
//   BandBits + 1 trials of SettleCycles + WindowCycles each: 55 cycles with kniq_pkg's numbers.
//
// Controls
//   start_i (a pulse): begin a search (band_o goes to the first trial's code on the next edge).
//   hold_i: nothing changes. done_o: a one-cycle pulse at the end, with fail_o valid while band_o
//   holds the result. band_o keeps the result until the next start; from reset it is ResetBand.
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
  output logic                busy_o,
  output logic                done_o,
  output logic                fail_o
);

  localparam int unsigned CycMax = (SettleCycles > WindowCycles) ? SettleCycles : WindowCycles;
  localparam int unsigned CycW   = $clog2(CycMax + 1);
  localparam int unsigned OnesW  = $clog2(WindowCycles + 1);
  localparam int unsigned TrialW = $clog2(BandBits + 2);
  localparam logic [BandBits-1:0] AllOnes = '1;

  typedef enum logic [1:0] {
    BsIdle,
    BsSettle,
    BsCount
  } bs_state_e;

  bs_state_e           state_d, state_q;
  logic [CycW-1:0]     cyc_d, cyc_q;
  logic [OnesW-1:0]    ones_d, ones_q;
  logic [TrialW-1:0]   trial_d, trial_q;   // 0 .. BandBits-1: bit trials; BandBits: confirm
  logic [BandBits-1:0] band_d, band_q;     // code under trial, then the result
  logic                done_d, done_q;
  logic                fail_d, fail_q;

  logic [OnesW-1:0]    ones_total;
  logic                early_major;
  logic [BandBits-1:0] bit_mask;
  logic [BandBits-1:0] code_next;

  always_comb begin
    ones_total  = ones_q + OnesW'(early_i);
    early_major = ({1'b0, ones_total, 1'b0} > (OnesW + 2)'(WindowCycles));
    bit_mask    = BandBits'(1) << (BandBits - 1 - trial_q);
    code_next   = early_major ? band_q : (band_q & ~bit_mask);
  end

  always_comb begin
    // Defaults: hold every register; the done pulse lasts one cycle.
    state_d = state_q;
    cyc_d   = cyc_q;
    ones_d  = ones_q;
    trial_d = trial_q;
    band_d  = band_q;
    done_d  = 1'b0;
    fail_d  = fail_q;

    unique case (state_q)
      BsIdle: begin
        if (start_i) begin
          state_d = BsSettle;
          cyc_d   = '0;
          ones_d  = '0;
          trial_d = '0;
          band_d  = BandBits'(1) << (BandBits - 1);
          fail_d  = 1'b0;
        end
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
          cyc_d  = '0;
          ones_d = '0;
          if (trial_q == TrialW'(BandBits)) begin
            // Confirming trial at the result.
            state_d = BsIdle;
            done_d  = 1'b1;
            fail_d  = ((band_q == AllOnes) && early_major) ||
                      ((band_q == '0) && !early_major);
          end else begin
            state_d = BsSettle;
            trial_d = trial_q + TrialW'(1);
            if (trial_q == TrialW'(BandBits - 1)) begin
              band_d = code_next;
            end else begin
              band_d = code_next | (bit_mask >> 1);
            end
          end
        end else begin
          cyc_d  = cyc_q + CycW'(1);
          ones_d = ones_total;
        end
      end

      default: begin
        state_d = BsIdle;
      end
    endcase

    // A start during a search begins again.
    if (start_i && (state_q != BsIdle)) begin
      state_d = BsSettle;
      cyc_d   = '0;
      ones_d  = '0;
      trial_d = '0;
      band_d  = BandBits'(1) << (BandBits - 1);
      done_d  = 1'b0;
      fail_d  = 1'b0;
    end

    if (hold_i) begin
      state_d = state_q;
      cyc_d   = cyc_q;
      ones_d  = ones_q;
      trial_d = trial_q;
      band_d  = band_q;
      done_d  = 1'b0;
      fail_d  = fail_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= BsIdle;
      cyc_q   <= '0;
      ones_q  <= '0;
      trial_q <= '0;
      band_q  <= BandBits'(1) << (BandBits - 1);
      done_q  <= 1'b0;
      fail_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      cyc_q   <= cyc_d;
      ones_q  <= ones_d;
      trial_q <= trial_d;
      band_q  <= band_d;
      done_q  <= done_d;
      fail_q  <= fail_d;
    end
  end

  assign band_o = band_q;
  assign busy_o = (state_q != BsIdle);
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
