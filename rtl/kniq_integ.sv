// kniq_integ: the duty-cycle correction integrators of KNIQ and the quadrature check.
//
// What it does
//   One detector (kniq_qdet) and its clocked comparator (kniq_cmp) serve both corrections. This
//   block time-shares them through SEL in a fixed schedule, counts the comparator's bit DET over a
//   window, and moves two signed integrators (duty of pair A = PH0/PH180, duty of pair B =
//   PH90/PH270), one decision a round each, in the direction that reduces the error: a successive
//   approximation first (the step halves after every decision), then a one-LSB bang-bang loop
//   with a dead band. It also reads the quadrature detector (SEL 2 and 3) every round as a check.
//
// Why the quadrature has no integrator here
//   A DAC code moves its phase's rising edge earlier and its falling edge later by the same
//   amount: it widens or narrows the phase about its centre, which stays put. The detector's
//   quadrature mode measures XOR(PH0, PH90), the spacing of the pair centres, which no DAC code
//   moves. With both edges of the input locking the line to half a period (the loop's two PFDs),
//   the centres sit where the line's taps put them, and the duty loops, by setting every high
//   time to half a period, put the rising edges a quarter period apart (the datasheet's
//   architecture notes): duty and spacing are trimmed together. What is left of the quadrature
//   error is the taps' own skew, which no code can trim.
//
// Schedule (CKL cycles; the defaults are kniq_pkg's)
//   SEL = 0 (duty of PH0/PH180), 1 (duty of PH90/PH270), 2 (quadrature), 3 (quadrature with the
//   detector's inputs swapped), then again from 0. Each slot waits WaitCycles after its SEL change
//   (the detector settles in about 8 ns; the parent's output register adds one cycle) and then
//   counts the ones of DET over MeasCycles cycles. A round is 4 * (WaitCycles + MeasCycles) cycles
//   (48 with the defaults: 192 ns at 250 MHz). Duty A decides at the end of slot 0, duty B at the
//   end of slot 1, the quadrature check at the end of slot 3.
//
// Decisions
//   Duty (SEL = 0 or 1): with n the count of ones, excess = 2 n - MeasCycles. |excess| <=
//   2 DutyDeadBand: no move. With DutyInvert = 0, excess > 0 means that the pair's first phase is
//   high for more than half a period, so its duty integrator steps down; excess < 0 steps it up.
//   Quadrature check (SEL = 2 then 3): the detector's own offset keeps its sign in both modes, so
//   SEL = 2 trips at a centre spacing x = +o2 and SEL = 3 at x = -o3 (about +4.1 and -3.8 ps at
//   tt, the detector bench): while x lies between the two, both windows have their majority
//   alike (both below half, or both above); a difference says that x is beyond one trip point, by
//   far the case of a line not at half a period (a false lock, a railed loop, a lost lock). The
//   check agrees or disagrees once a round.
//
// Step (successive approximation, then bang-bang)
//   Each integrator starts at 0 with a step of StepInit (2 ** (DacBits - 2)); every decision (a
//   move or a dead-band one) halves the step, down to 1. With no noise, after DacBits - 1
//   decisions the integrator is within one LSB of its balance; later decisions dither by one LSB.
//
// Codes (sign-magnitude {S, magnitude}; S = 1 sources current into the buffer input)
//   dac_a (PH0) = +d_a    dac_c (PH180) = -d_a    dac_b (PH90) = +d_b    dac_d (PH270) = -d_b
//   +d_a lengthens PH0's high time and shortens PH180's (per code about twice the DAC's edge move
//   in high time). Range: |d_a|, |d_b| <= CodeMax. A move beyond the range stops at its edge and
//   counts as cut: nothing is clipped silently. Zero is output as S = 0. The codes are registered:
//   they change one cycle after the integrator.
//
// Status
//   A duty loop is calm after a dead-band decision, or after a reversal made with a step of 1; any
//   other move clears its calm count. settled_o rises when both duty loops have made
//   SettleDecisions calm decisions in a row and the quadrature check has agreed SettleDecisions
//   rounds in a row, and then stays high until clr_i or en_i low (the duty loops go on tracking).
//   sat_o: a duty loop has had SatDecisions cut decisions in a row (the duty error is beyond the
//   DAC's range). quad_bad_o: the quadrature check has disagreed SatDecisions rounds in a row.
//
// Controls
//   clr_i (a pulse): every integrator, code and count back to its reset value, schedule idle.
//   en_i low: the schedule stops (SEL = 0), codes kept, steps back to StepInit, counts and
//   settled_o cleared. en_i high starts the schedule at SEL = 0 with a wait. hold_i high: nothing
//   changes (every register frozen). rst_ni low (asynchronous): as clr_i.
//
// Parameters must satisfy WaitCycles >= 1, 2 <= MeasCycles <= 63, 1 <= StepInit <= CodeMax,
// CodeMax = 2 ** (DacBits - 1) - 1, DacBits <= 8.
module kniq_integ #(
  parameter int unsigned DacBits         = kniq_pkg::DacBits,
  parameter int unsigned CodeMax         = kniq_pkg::CodeMax,
  parameter int unsigned WaitCycles      = kniq_pkg::CorrWaitCycles,
  parameter int unsigned MeasCycles      = kniq_pkg::CorrMeasCycles,
  parameter int unsigned StepInit        = kniq_pkg::CorrStepInit,
  parameter int unsigned DutyDeadBand    = kniq_pkg::CorrDutyDeadBand,
  parameter int unsigned SettleDecisions = kniq_pkg::CorrSettleDecisions,
  parameter int unsigned SatDecisions    = kniq_pkg::CorrSatDecisions,
  parameter bit          DutyInvert      = kniq_pkg::CorrDutyInvert
) (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               clr_i,
  input  logic               en_i,
  input  logic               hold_i,
  input  logic               det_i,
  output logic [1:0]         sel_o,
  output logic [DacBits-1:0] dac_a_o,
  output logic [DacBits-1:0] dac_b_o,
  output logic [DacBits-1:0] dac_c_o,
  output logic [DacBits-1:0] dac_d_o,
  output logic               settled_o,
  output logic               sat_o,
  output logic               quad_bad_o
);

  // Widths.
  localparam int unsigned CycMax = (WaitCycles > MeasCycles) ? WaitCycles : MeasCycles;
  localparam int unsigned CycW   = $clog2(CycMax + 1);
  localparam int unsigned OnesW  = $clog2(MeasCycles + 1);
  localparam int unsigned StepW  = $clog2(StepInit + 1);
  localparam int unsigned CalmW  = $clog2(SettleDecisions + 1);
  localparam int unsigned HitW   = $clog2(SatDecisions + 1);
  localparam int unsigned ValW   = 9;  // signed arithmetic, room for +-CodeMax plus a step
  localparam int unsigned MagW   = DacBits - 1;

  localparam logic signed [ValW-1:0] CodeHi = ValW'(CodeMax);

  typedef enum logic [1:0] {
    StIdle,
    StWait,
    StCount
  } integ_state_e;

  typedef enum logic [1:0] {
    SelDutyA    = 2'd0,
    SelDutyB    = 2'd1,
    SelQuad     = 2'd2,
    SelQuadSwap = 2'd3
  } integ_sel_e;

  // One loop's state: integrator, step, last move direction, calm count, cut count.
  typedef struct packed {
    logic signed [ValW-1:0] val;
    logic [StepW-1:0]       step;
    logic signed [1:0]      dir;   // -1, 0 (no move yet), +1
    logic [CalmW-1:0]       calm;
    logic [HitW-1:0]        hits;
  } loop_t;

  // A loop after reset: value 0, full step, no direction, not calm, not cut.
  localparam loop_t LoopInit = {ValW'(0), StepW'(StepInit), 2'b00, CalmW'(0), HitW'(0)};

  function automatic logic signed [ValW-1:0] absv(logic signed [ValW-1:0] v);
    return (v < 0) ? -v : v;
  endfunction

  // Signed value (within +-CodeMax) to sign-magnitude {S, magnitude}; zero is S = 0.
  function automatic logic [DacBits-1:0] to_sign_mag(logic signed [ValW-1:0] v);
    logic [MagW-1:0] mag;
    mag = MagW'(absv(v));
    return {(v > 0), mag};
  endfunction

  // One decision applied to one loop: move by dir (-1, 0, +1) times the step, kept within
  // +-lim; the step halves; calm and cut counts as the header says.
  function automatic loop_t loop_step(loop_t l, logic signed [1:0] dir,
                                      logic signed [ValW-1:0] lim);
    loop_t                  n;
    logic                   reversal;
    logic signed [ValW-1:0] target;
    n = l;
    reversal = (dir != 2'sd0) && (l.dir != 2'sd0) && (dir != l.dir);
    if (l.step > StepW'(1)) begin
      n.step = l.step >> 1;
    end
    if (dir == 2'sd0) begin
      if (l.calm != CalmW'(SettleDecisions)) begin
        n.calm = l.calm + CalmW'(1);
      end
      n.hits = '0;
    end else begin
      target = (dir < 0) ? (l.val - ValW'(l.step)) : (l.val + ValW'(l.step));
      if (target > lim) begin
        n.val = lim;
        if (l.hits != HitW'(SatDecisions)) begin
          n.hits = l.hits + HitW'(1);
        end
      end else if (target < -lim) begin
        n.val = -lim;
        if (l.hits != HitW'(SatDecisions)) begin
          n.hits = l.hits + HitW'(1);
        end
      end else begin
        n.val  = target;
        n.hits = '0;
      end
      n.dir = dir;
      if (reversal && (l.step == StepW'(1))) begin
        if (l.calm != CalmW'(SettleDecisions)) begin
          n.calm = l.calm + CalmW'(1);
        end
      end else begin
        n.calm = '0;
      end
    end
    return n;
  endfunction

  // A loop at a stop: value kept, full step, no direction, counts cleared.
  function automatic loop_t loop_restart(loop_t l);
    loop_t n;
    n = l;
    n.step = StepW'(StepInit);
    n.dir  = 2'sd0;
    n.calm = '0;
    n.hits = '0;
    return n;
  endfunction

  // Registers.
  integ_state_e       state_d, state_q;
  integ_sel_e         sel_d, sel_q;
  logic [CycW-1:0]    cyc_d, cyc_q;
  logic [OnesW-1:0]   ones_d, ones_q;
  logic               maj2_d, maj2_q;      // SEL = 2 ones in more than half of its window
  loop_t              duty_a_d, duty_a_q;
  loop_t              duty_b_d, duty_b_q;
  logic [CalmW-1:0]   agree_d, agree_q;    // rounds in a row with the quadrature check agreeing
  logic [HitW-1:0]    differ_d, differ_q;  // rounds in a row with it disagreeing
  logic               settled_d, settled_q;
  logic               sat_d, sat_q;
  logic [DacBits-1:0] dac_a_d, dac_a_q;
  logic [DacBits-1:0] dac_b_d, dac_b_q;
  logic [DacBits-1:0] dac_c_d, dac_c_q;
  logic [DacBits-1:0] dac_d_d, dac_d_q;

  // Decision signals of the slot that ends this cycle.
  logic [OnesW-1:0]       ones_total;
  logic signed [ValW-1:0] excess;
  logic                   maj;
  logic signed [1:0]      duty_dir;

  always_comb begin
    ones_total = ones_q + OnesW'(det_i);
    excess     = $signed(ValW'({ones_total, 1'b0})) - $signed(ValW'(MeasCycles));
    maj        = (excess > 0);

    duty_dir = 2'sd0;
    if (excess > $signed(ValW'(2 * DutyDeadBand))) begin
      duty_dir = DutyInvert ? 2'sd1 : -2'sd1;
    end else if (excess < -$signed(ValW'(2 * DutyDeadBand))) begin
      duty_dir = DutyInvert ? -2'sd1 : 2'sd1;
    end
  end

  // Schedule and integrators: next state.
  always_comb begin
    // Defaults: hold every register.
    state_d   = state_q;
    sel_d     = sel_q;
    cyc_d     = cyc_q;
    ones_d    = ones_q;
    maj2_d    = maj2_q;
    duty_a_d  = duty_a_q;
    duty_b_d  = duty_b_q;
    agree_d   = agree_q;
    differ_d  = differ_q;
    settled_d = settled_q;
    sat_d     = sat_q;

    unique case (state_q)
      StIdle: begin
        if (en_i) begin
          state_d = StWait;
          sel_d   = SelDutyA;
          cyc_d   = '0;
        end
      end

      StWait: begin
        if (cyc_q == CycW'(WaitCycles - 1)) begin
          state_d = StCount;
          cyc_d   = '0;
          ones_d  = '0;
        end else begin
          cyc_d = cyc_q + CycW'(1);
        end
      end

      StCount: begin
        if (cyc_q == CycW'(MeasCycles - 1)) begin
          // Last sample of the window: decide, then move to the next slot.
          state_d = StWait;
          cyc_d   = '0;
          ones_d  = '0;
          unique case (sel_q)
            SelDutyA: begin
              sel_d    = SelDutyB;
              duty_a_d = loop_step(duty_a_q, duty_dir, CodeHi);
            end
            SelDutyB: begin
              sel_d    = SelQuad;
              duty_b_d = loop_step(duty_b_q, duty_dir, CodeHi);
            end
            SelQuad: begin
              sel_d  = SelQuadSwap;
              maj2_d = maj;
            end
            SelQuadSwap: begin
              sel_d = SelDutyA;
              if (maj2_q == maj) begin
                differ_d = '0;
                if (agree_q != CalmW'(SettleDecisions)) begin
                  agree_d = agree_q + CalmW'(1);
                end
              end else begin
                agree_d = '0;
                if (differ_q != HitW'(SatDecisions)) begin
                  differ_d = differ_q + HitW'(1);
                end
              end
            end
            default: begin
              sel_d = SelDutyA;
            end
          endcase
        end else begin
          cyc_d  = cyc_q + CycW'(1);
          ones_d = ones_total;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    if ((duty_a_d.calm == CalmW'(SettleDecisions)) &&
        (duty_b_d.calm == CalmW'(SettleDecisions)) &&
        (agree_d == CalmW'(SettleDecisions))) begin
      settled_d = 1'b1;
    end
    sat_d = (duty_a_d.hits == HitW'(SatDecisions)) || (duty_b_d.hits == HitW'(SatDecisions));

    // Enable low: stop and restart the loops (codes kept).
    if (!en_i) begin
      state_d   = StIdle;
      sel_d     = SelDutyA;
      cyc_d     = '0;
      ones_d    = '0;
      duty_a_d  = loop_restart(duty_a_q);
      duty_b_d  = loop_restart(duty_b_q);
      agree_d   = '0;
      differ_d  = '0;
      settled_d = 1'b0;
      sat_d     = 1'b0;
    end

    // Clear: everything to its reset value.
    if (clr_i) begin
      state_d   = StIdle;
      sel_d     = SelDutyA;
      cyc_d     = '0;
      ones_d    = '0;
      maj2_d    = 1'b0;
      duty_a_d  = LoopInit;
      duty_b_d  = LoopInit;
      agree_d   = '0;
      differ_d  = '0;
      settled_d = 1'b0;
      sat_d     = 1'b0;
    end

    // Hold: nothing changes.
    if (hold_i) begin
      state_d   = state_q;
      sel_d     = sel_q;
      cyc_d     = cyc_q;
      ones_d    = ones_q;
      maj2_d    = maj2_q;
      duty_a_d  = duty_a_q;
      duty_b_d  = duty_b_q;
      agree_d   = agree_q;
      differ_d  = differ_q;
      settled_d = settled_q;
      sat_d     = sat_q;
    end
  end

  // Codes: antisymmetric per pair, sign-magnitude, registered (frozen under hold).
  always_comb begin
    dac_a_d = to_sign_mag(duty_a_q.val);
    dac_c_d = to_sign_mag(-duty_a_q.val);
    dac_b_d = to_sign_mag(duty_b_q.val);
    dac_d_d = to_sign_mag(-duty_b_q.val);
    if (hold_i) begin
      dac_a_d = dac_a_q;
      dac_b_d = dac_b_q;
      dac_c_d = dac_c_q;
      dac_d_d = dac_d_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= StIdle;
      sel_q     <= SelDutyA;
      cyc_q     <= '0;
      ones_q    <= '0;
      maj2_q    <= 1'b0;
      duty_a_q  <= LoopInit;
      duty_b_q  <= LoopInit;
      agree_q   <= '0;
      differ_q  <= '0;
      settled_q <= 1'b0;
      sat_q     <= 1'b0;
      dac_a_q   <= '0;
      dac_b_q   <= '0;
      dac_c_q   <= '0;
      dac_d_q   <= '0;
    end else begin
      state_q   <= state_d;
      sel_q     <= sel_d;
      cyc_q     <= cyc_d;
      ones_q    <= ones_d;
      maj2_q    <= maj2_d;
      duty_a_q  <= duty_a_d;
      duty_b_q  <= duty_b_d;
      agree_q   <= agree_d;
      differ_q  <= differ_d;
      settled_q <= settled_d;
      sat_q     <= sat_d;
      dac_a_q   <= dac_a_d;
      dac_b_q   <= dac_b_d;
      dac_c_q   <= dac_c_d;
      dac_d_q   <= dac_d_d;
    end
  end

  assign sel_o      = sel_q;
  assign dac_a_o    = dac_a_q;
  assign dac_b_o    = dac_b_q;
  assign dac_c_o    = dac_c_q;
  assign dac_d_o    = dac_d_q;
  assign settled_o  = settled_q;
  assign sat_o      = sat_q;
  assign quad_bad_o = (differ_q == HitW'(SatDecisions));

endmodule
