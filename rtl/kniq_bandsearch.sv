// kniq_bandsearch: the line's 4-bit band code, searched on counts of both PFDs' EARLY and of the
// line's activity, aiming at the band whose delay at VMID is half a period.
//
// What it does
//   While the sequencer holds PRESET high (VCTRL at VMID), each trial sets a band code, waits
//   SettleCycles (the line's delay in the new band, the EARLY flip-flops and the parent's
//   synchronizers), then counts over WindowCycles one EARLY and the changes of act_i (FBACT, the
//   line's activity). A trial is early when that EARLY was 1 in more than half of its window and
//   the line was live; late otherwise. A larger code is a slower line.
//
// The activity test
//   A starved line eats a pulse much shorter than its delay. At VMID in the slower bands the
//   cells eat the input's narrower half-cycle (at 4 GHz with a 40 % or 60 % input, 100 ps): FB
//   and FB_N then stand still at the input's wider half, and the PFD whose REF has the narrow
//   high time reads a constant EARLY of 1 (the rising PFD's at 40 %, the falling PFD's at 60 %),
//   while the other reads 0. A still line so reads as one between the two balances, and EARLY
//   alone would climb into the bands that pass no clock (band 15 or beyond the slow end), leaving
//   the mean 4 to 8 bands too slow. act_i is FB divided by 16 (kniq_ana's FBACT): it changes once
//   a CKL cycle (CKL is the input divided by 8: eight FB edges) while the line passes the input and
//   stands still while it passes nothing. CKL itself comes from the receiver, ahead of every
//   banded cell, so the logic runs on in a band in which REF too stands still. The trial counts the window's cycles in which act_i differs from its
//   value one cycle before (act_q, sampled every cycle). The first window cycle compares with
//   the last settle cycle, so a window makes WindowCycles comparisons, as many as EARLY's
//   samples; through kniq_ctrl's output register and synchronizer, the last settle cycle's act_i
//   is the line's last cycle in the band before, so that first comparison may count one change
//   from the edges still in flight. The line was live when the count is above WindowCycles / 2,
//   the same majority form as EARLY's (5 of 8 with kniq_pkg's numbers; a live line gives 8, or 7
//   where a change of the line's delay carries one change of FBACT across a CKL edge; a still
//   one 0, or 1 from the edges in flight). A trial in which the line passes no clock reads late
//   in both passes: at VMID a still line is a line too slow for the input.
//
// Why two searches
//   Each PFD's EARLY samples its FB on its REF's rising edge. The rising PFD's (early_i: FB =
//   T4N, made by the input's falling edge, against REF = T0P's rising edge) balances where the
//   line's delay D is (1 - d) T for an input of duty d and period T; the falling PFD's
//   (early_n_i: FB_N = T4P against REF_N = T0N) where D = d T. Neither balances at T/2 unless
//   d = 1/2, and the loop, with its two pumps, locks the line at T/2: a search on one of them
//   alone picks a band shifted by the duty (the model's tt parameters at 2 GHz: band 10 at a 40 %
//   input, 6 at 60 %, against 8 at 50 %), which at the ends of the duty range leaves the loop to
//   lock at the edge of its window or not at all. Their mean is T/2: with a band's delay at VMID
//   nearly affine in its code, the mean of the bands where each balances lies within a band of
//   the band whose delay is T/2. That holds where every band the search visits either passes
//   the clock or is slower than both balances: then a still band reads late in both passes as a
//   live one there would, and each pass ends at its own balance. The line passes the input while
//   D is at most some 1.57 (ss) to 1.85 (ff) times the narrower half-cycle (bench bsearch's
//   trials; model/kniq/plant.py's pass ratio), so the bands that pass no clock lie beyond both
//   balances for inputs of 39 to 61 % (r min(d, 1 - d) >= max(d, 1 - d) at the smallest ratio r);
//   beyond that a band between the two balances may be still, and the pass that should read it
//   early reads it late. At 50 % the two
//   EARLYs read alike and both searches give the same band r, the result of one search alone
//   (the largest band still early at T/2).
//
// Algorithm of one search (a doubling search that brackets the crossing, then a binary search
// inside it), on the EARLY of its pass and the line's activity
//   EARLY compares FB with REF modulo a period: a line longer than one period reads early again.
//   A plain successive approximation starts in the middle band, which at a fast input can be
//   that long (the model's slow-corner parameters give 341 ps at band 8 and VMID, against 250 ps
//   at 4 GHz), and would then climb to the slowest band. So the search first brackets the
//   crossing from the fast end, where every band it tries is shorter than a period.
//   Bracket: trials at bands 1, 3, 7, 15 (2^(k+1) - 1, k = 0 .. BandBits-1) until one is late.
//     Band 15 still early: the search ends beyond the slow end. Band 1 late: the result is band
//     0, which the confirming trial checks.
//   Refine: the first late band 2^(k+1) - 1 and the early one before it, 2^k - 1, bracket the
//     result r = 2^k - 1 + x, x in 0 .. 2^k - 1: successive approximation of x, MSB first, a
//     trial at 2^k - 1 + (x | 2^j); early keeps the bit. Every band tried here is shorter than
//     the late band 2^(k+1) - 1, so below a period as long as a band's delay less than doubles
//     from band 2^k - 1 to 2^(k+1) - 1 (the band step below the delay of band 0).
//   Confirm: one trial at r; r = 0 and late ends beyond the fast end. The result is the largest
//     band still early (and live) at VMID.
//   A search's result as a count s = r + 1 (ResW bits): 1 .. 16 for band r, 0 for an end beyond
//   the fast end (no band fast enough: band -1), 17 beyond the slow end (no band slow enough:
//   band 16).
//
// The two passes and their mean
//   Pass 0 searches on early_i (s0), pass 1 on early_n_i (s1), each from band 1. The result is
//   ceil((s0 + s1) / 2) - 1, the two bands' mean rounded up, within 0 .. 15; fail_o when the mean
//   (s0 + s1) / 2 - 1 itself lies outside 0 .. 15 (both passes beyond the same end, or one
//   beyond and the other at that end band). Rounded up: each pass's band is the floor of its
//   crossing, so the floors' mean lies up to one band below the crossings' mean, and rounding it
//   up lands on the band nearest half a period more often than rounding down (the model's
//   parameters, 2 to 4 GHz in 50 MHz steps, 40 to 60 % inputs, three corners: 414 of 615 against
//   170, and rounding down left 6 of them with no lock inside the window, rounding up none).
//   A search that ends beyond one end of the range in one pass alone is no failure: the mean of a
//   band beyond an end and one well inside still points inside the range, at a band the pump can
//   pull from VMID to half a period. A line that passes no clock in any band reads late in every
//   trial: both passes end beyond the fast end, band 0 with fail_o.
//   Trials: at most 2 x (BandBits + (BandBits - 1) + 1) = 16, of SettleCycles + WindowCycles
//   each (176 cycles with kniq_pkg's numbers); 4 trials (44 cycles) when band 0 is the answer
//   of both (or no band passes the clock), 8 (88 cycles) when both end beyond the slow end.
//
// Controls
//   start_i (a pulse): begin a search (pass 0; band_o goes to band 1 on the next edge); a start
//   during a search begins again. hold_i: nothing changes (act_q still samples act_i: it holds
//   the previous cycle's act_i, no state of the search). done_o: a one-cycle pulse at the end
//   of pass 1, with fail_o valid while band_o holds the result. band_o keeps the result until
//   the next start (it shows the trial bands meanwhile); from reset it is ResetBand.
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
  input  logic                early_i,     // the rising PFD's EARLY (pass 0)
  input  logic                early_n_i,   // the falling PFD's EARLY (pass 1)
  input  logic                act_i,       // FBACT, the line's activity (FB / 16)
  output logic [BandBits-1:0] band_o,
  output logic                done_o,
  output logic                fail_o
);

  localparam int unsigned CycMax = (SettleCycles > WindowCycles) ? SettleCycles : WindowCycles;
  localparam int unsigned CycW   = $clog2(CycMax + 1);
  localparam int unsigned OnesW  = $clog2(WindowCycles + 1);
  localparam int unsigned KW     = $clog2(BandBits + 1);
  localparam int unsigned ResW   = BandBits + 1;   // a pass's result s = r + 1, 0 .. 2^BandBits + 1
  localparam int unsigned SumW   = BandBits + 2;   // s0 + s1
  localparam logic [BandBits-1:0] AllOnes  = '1;
  localparam logic [ResW-1:0]     BeyondLo = '0;                        // no band fast enough
  localparam logic [ResW-1:0]     BeyondHi = ResW'((1 << BandBits) + 1); // no band slow enough
  localparam logic [SumW-1:0]     SumLo    = SumW'(2);                   // mean at band 0
  localparam logic [SumW-1:0]     SumHi    = SumW'(2 * (1 << BandBits)); // mean at band 15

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
  logic                pass_d, pass_q;   // 0: on early_i, 1: on early_n_i
  logic [ResW-1:0]     s0_d, s0_q;       // pass 0's result, r + 1
  logic [CycW-1:0]     cyc_d, cyc_q;
  logic [OnesW-1:0]    ones_d, ones_q;
  logic [OnesW-1:0]    tog_d, tog_q;     // the window's cycles in which act_i changed
  logic                act_q;            // act_i one cycle before
  logic [KW-1:0]       k_d, k_q;         // bracket index: the trial at 2^(k+1) - 1
  logic [KW-1:0]       j_d, j_q;         // refine: the bit of x under trial
  logic [BandBits-1:0] x_d, x_q;         // refine: bits of x decided so far
  logic [BandBits-1:0] band_d, band_q;   // band under trial, then the result
  logic                done_d, done_q;
  logic                fail_d, fail_q;

  logic                early_pass;       // the EARLY that this pass counts
  logic [OnesW-1:0]    ones_total;
  logic [OnesW-1:0]    tog_total;
  logic                early_major;      // EARLY in more than half of the window
  logic                live_major;       // act_i changed in more than half of the window
  logic                trial_early;      // the trial reads early: both of them
  logic [BandBits-1:0] base;             // 2^k - 1, the early band below the bracket's top
  logic [BandBits-1:0] x_next;
  logic                pass_end;         // this edge ends a pass
  logic [ResW-1:0]     pass_res;         // its result, r + 1
  logic [SumW-1:0]     sum;              // s0 + s1
  logic [SumW-1:0]     half;             // ceil((s0 + s1) / 2) = the mean band + 1
  logic [BandBits-1:0] mean_band;
  logic                mean_fail;

  always_comb begin
    early_pass  = pass_q ? early_n_i : early_i;
    ones_total  = ones_q + OnesW'(early_pass);
    early_major = ({1'b0, ones_total, 1'b0} > (OnesW + 2)'(WindowCycles));
    tog_total   = tog_q + OnesW'(act_i != act_q);
    live_major  = ({1'b0, tog_total, 1'b0} > (OnesW + 2)'(WindowCycles));
    trial_early = early_major && live_major;
    base        = (BandBits'(1) << k_q) - BandBits'(1);
    x_next      = trial_early ? (x_q | (BandBits'(1) << j_q)) : x_q;
  end

  always_comb begin
    // The mean of the two passes, from s0 and this pass's result (read at the end of pass 1).
    sum       = SumW'(s0_q) + SumW'(pass_res);
    half      = (sum + SumW'(1)) >> 1;
    mean_fail = (sum < SumLo) || (sum > SumHi);
    if (half == '0) begin
      mean_band = '0;
    end else if (half > SumW'(1 << BandBits)) begin
      mean_band = AllOnes;
    end else begin
      mean_band = BandBits'(half - SumW'(1));
    end
  end

  always_comb begin
    // Defaults: hold every register; the done pulse lasts one cycle.
    state_d  = state_q;
    phase_d  = phase_q;
    pass_d   = pass_q;
    s0_d     = s0_q;
    cyc_d    = cyc_q;
    ones_d   = ones_q;
    tog_d    = tog_q;
    k_d      = k_q;
    j_d      = j_q;
    x_d      = x_q;
    band_d   = band_q;
    done_d   = 1'b0;
    fail_d   = fail_q;
    pass_end = 1'b0;
    pass_res = BeyondLo;

    unique case (state_q)
      BsIdle: begin
        // Waits for start_i (below).
      end

      BsSettle: begin
        if (cyc_q == CycW'(SettleCycles - 1)) begin
          state_d = BsCount;
          cyc_d   = '0;
          ones_d  = '0;
          tog_d   = '0;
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
          tog_d   = '0;
          unique case (phase_q)
            PhBracket: begin
              if (trial_early && (band_q == AllOnes)) begin
                pass_end = 1'b1;
                pass_res = BeyondHi;
              end else if (trial_early) begin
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
              pass_end = 1'b1;
              if ((band_q == '0) && !trial_early) begin
                pass_res = BeyondLo;
              end else if ((band_q == AllOnes) && trial_early) begin
                pass_res = BeyondHi;
              end else begin
                pass_res = ResW'(band_q) + ResW'(1);
              end
            end
            default: begin
              state_d = BsIdle;
            end
          endcase
        end else begin
          cyc_d  = cyc_q + CycW'(1);
          ones_d = ones_total;
          tog_d  = tog_total;
        end
      end

      default: begin
        state_d = BsIdle;
      end
    endcase

    if (pass_end) begin
      if (!pass_q) begin
        // Pass 0 done: keep its result, search again on the falling PFD's EARLY.
        pass_d  = 1'b1;
        s0_d    = pass_res;
        state_d = BsSettle;
        phase_d = PhBracket;
        k_d     = '0;
        j_d     = '0;
        x_d     = '0;
        band_d  = BandBits'(1);
      end else begin
        state_d = BsIdle;
        band_d  = mean_band;
        done_d  = 1'b1;
        fail_d  = mean_fail;
      end
    end

    // A start begins a search, also during one.
    if (start_i) begin
      state_d = BsSettle;
      phase_d = PhBracket;
      pass_d  = 1'b0;
      s0_d    = BeyondLo;
      cyc_d   = '0;
      ones_d  = '0;
      tog_d   = '0;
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
      pass_d  = pass_q;
      s0_d    = s0_q;
      cyc_d   = cyc_q;
      ones_d  = ones_q;
      tog_d   = tog_q;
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
  // the one way out of BsIdle, start_i, sets every one of them first. act_q is act_i one cycle
  // before, sampled every cycle (under hold too): after a start it has been written at least
  // SettleCycles times before a count reads it. A flip-flop without a reset is smaller and needs
  // no tie cell in the layout.
  always_ff @(posedge clk_i) begin
    phase_q <= phase_d;
    pass_q  <= pass_d;
    s0_q    <= s0_d;
    cyc_q   <= cyc_d;
    ones_q  <= ones_d;
    tog_q   <= tog_d;
    act_q   <= act_i;
    k_q     <= k_d;
    j_q     <= j_d;
    x_q     <= x_d;
  end

  assign band_o = band_q;
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
