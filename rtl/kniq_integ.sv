// kniq_integ: the duty-cycle and quadrature correction integrators of KNIQ.
//
// What it does
//   One detector (kniq_qdet) and its clocked comparator (kniq_cmp) serve both corrections. This
//   block time-shares them through SEL in a fixed schedule, counts the comparator's bit DET over a
//   window, and moves three signed integrators, one step a measurement, in the direction that
//   reduces the measured error (bang-bang integrators with a deadband). The four DAC codes are
//   the saturated sums of the integrators, in sign-magnitude.
//
// Schedule (CKL cycles, defaults in brackets)
//   SEL = 0 (duty of PH0/PH180), 1 (duty of PH90/PH270), 2 (quadrature), 3 (quadrature with the
//   detector's inputs swapped), then again from 0. Each slot waits WaitCycles [8] after the SEL
//   change (the detector and comparator settle; the comparator's bit of one edge is sampled here
//   on the next edge) and then counts the ones of DET over MeasCycles [16] cycles. A slot is
//   WaitCycles + MeasCycles [24] cycles, a round of four slots 4 * (WaitCycles + MeasCycles) [96]
//   cycles: 384 ns at 250 MHz, 192 ns at 500 MHz. Each duty integrator moves at the end of its
//   slot, the quadrature integrator at the end of slot 3; each moves at most once a round.
//
// Decisions
//   Duty (SEL = 0 or 1): with n the count of ones over the window, excess = 2 * n - MeasCycles.
//     |excess| <= 2 * DutyDeadBand: no move. Otherwise, with DutyInvert = 0, excess > 0 is taken
//     to mean that the pair's first phase (PH0 or PH90) is high for more than half a period, so
//     its duty integrator steps down; excess < 0 steps it up. DutyInvert = 1 flips this.
//   Quadrature (SEL = 2 then 3): excess = n2 - n3, the difference of the two counts, in which the
//     detector's and comparator's own offset cancels (it adds to both counts alike, while the
//     quadrature error enters them with opposite signs). |excess| <= QuadDeadBand: no move.
//     Otherwise, with QuadInvert = 0, excess > 0 is taken to mean that the spacing PH0 -> PH90
//     exceeds a quarter period (pair B late), so the quadrature integrator q steps up (more
//     current sourced into pair B's buffer inputs, whose rising edges come earlier).
//   Default polarities (DutyInvert = 0, QuadInvert = 0) assume the detector's sign convention:
//   SEL = 0 positive when PH0's high time exceeds its low time, SEL = 1 likewise for PH90, SEL = 2
//   positive when the spacing PH0 -> PH90 exceeds a quarter period, SEL = 3 the opposite sign;
//   and DET = 1 when the detector's output is positive. Flip a parameter once the detector's and
//   the DAC's signs are measured the other way.
//
// Gain (gear shift)
//   Each integrator starts with a step of StepInit [4] codes. On every reversal of its direction
//   the step halves first (down to 1), then it moves: a binary-search-like approach followed by
//   the one-LSB bang-bang limit cycle. Each integrator is clamped to +-IntMax [31]. The window
//   length MeasCycles is the decimation: one decision from MeasCycles comparator bits.
//
// Codes (sign-magnitude {S, D4..D0}; S = 1 sources current into the buffer input)
//   dac_a (PH0)   = sat(+d_a)        dac_c (PH180) = sat(-d_a)
//   dac_b (PH90)  = sat(+d_b + q)    dac_d (PH270) = sat(-d_b + q)
//   sat() clamps to +-31. Current sourced into T0P makes PH0's rising edge earlier and its falling
//   edge later (PH0's high time grows); sinking from T0N does the opposite for PH180: so +d_a
//   lengthens PH0's high time. q, common to pair B, moves pair B's rising edges against pair A's.
//   Code 0 is output as S = 0, magnitude 0. Codes are registered: they change one cycle after
//   the integrator that makes them.
//
// Status
//   A loop is calm after a decision in the deadband, or after a reversal made with a step of 1;
//   any other move clears its count of calm decisions. settled_o is high while en_i is high and
//   each of the three loops (duty A, duty B, quadrature) has made at least SettleDecisions [3]
//   calm decisions in a row: each correction is within one LSB of its balance.
//
// Controls
//   en_i low: the schedule stops (SEL = 0), the codes keep their values, steps return to
//   StepInit, calm counts and settled_o clear. en_i high starts the schedule at SEL = 0 with a
//   wait. hold_i high: the schedule runs on but no integrator, step, calm count or status changes
//   (codes frozen). rst_ni low (asynchronous): every code 0, SEL = 0, settled_o low. The parent
//   releases rst_ni synchronously to clk_i.
//
// Parameters must satisfy WaitCycles >= 1, 2 <= MeasCycles <= 63, 1 <= StepInit <= IntMax <= 31.
module kniq_integ #(
  parameter int unsigned WaitCycles      = 8,
  parameter int unsigned MeasCycles      = 16,
  parameter int unsigned StepInit        = 4,
  parameter int unsigned DutyDeadBand    = 1,
  parameter int unsigned QuadDeadBand    = 1,
  parameter int unsigned SettleDecisions = 3,
  parameter int unsigned IntMax          = 31,
  parameter bit          DutyInvert      = 1'b0,
  parameter bit          QuadInvert      = 1'b0
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       en_i,
  input  logic       hold_i,
  input  logic       det_i,
  output logic [1:0] sel_o,
  output logic [5:0] dac_a_o,
  output logic [5:0] dac_b_o,
  output logic [5:0] dac_c_o,
  output logic [5:0] dac_d_o,
  output logic       settled_o
);

  // Widths.
  localparam int unsigned CycMax = (WaitCycles > MeasCycles) ? WaitCycles : MeasCycles;
  localparam int unsigned CycW   = $clog2(CycMax + 1);
  localparam int unsigned OnesW  = $clog2(MeasCycles + 1);
  localparam int unsigned StepW  = $clog2(StepInit + 1);
  localparam int unsigned CalmW  = $clog2(SettleDecisions + 1);
  localparam int unsigned ValW   = 8;  // signed arithmetic: sums of two integrators fit +-127

  localparam logic signed [ValW-1:0] IntHi = ValW'(IntMax);
  localparam logic signed [ValW-1:0] IntLo = -ValW'(IntMax);
  localparam logic signed [ValW-1:0] CodeHi = ValW'(31);
  localparam logic signed [ValW-1:0] CodeLo = -ValW'(31);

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

  // One loop's state: integrator, step, last move direction, calm count.
  typedef struct packed {
    logic signed [ValW-1:0] val;
    logic [StepW-1:0]       step;
    logic signed [1:0]      dir;   // -1, 0 (no move yet), +1
    logic [CalmW-1:0]       calm;
  } loop_t;

  // A loop after reset: value 0, full step, no direction, not calm.
  localparam loop_t LoopInit = {ValW'(0), StepW'(StepInit), 2'b00, CalmW'(0)};

  // Saturating clamp of a signed value.
  function automatic logic signed [ValW-1:0] clamp(logic signed [ValW-1:0] v,
                                                   logic signed [ValW-1:0] lo,
                                                   logic signed [ValW-1:0] hi);
    if (v > hi) begin
      return hi;
    end else if (v < lo) begin
      return lo;
    end
    return v;
  endfunction

  // Signed value (within +-31) to sign-magnitude {S, D4..D0}; zero is S = 0.
  function automatic logic [5:0] to_sign_mag(logic signed [ValW-1:0] v);
    logic signed [ValW-1:0] c;
    logic [4:0]             mag;
    c = clamp(v, CodeLo, CodeHi);
    mag = (c < 0) ? 5'(-c) : 5'(c);
    return {(c > 0), mag};
  endfunction

  // One decision applied to one loop: move by dir (-1, 0, +1), with the gear shift and the calm
  // count described in the header.
  function automatic loop_t loop_step(loop_t l, logic signed [1:0] dir);
    loop_t                  n;
    logic                   reversal;
    logic signed [ValW-1:0] delta;
    n = l;
    reversal = (dir != 2'sd0) && (l.dir != 2'sd0) && (dir != l.dir);
    if (reversal && (l.step > StepW'(1))) begin
      n.step = l.step >> 1;
    end
    if (dir == 2'sd0) begin
      if (l.calm != CalmW'(SettleDecisions)) begin
        n.calm = l.calm + CalmW'(1);
      end
    end else begin
      delta = ValW'(n.step);
      if (dir < 0) begin
        delta = -delta;
      end
      n.val = clamp(l.val + delta, IntLo, IntHi);
      n.dir = dir;
      if (reversal && (n.step == StepW'(1))) begin
        if (l.calm != CalmW'(SettleDecisions)) begin
          n.calm = l.calm + CalmW'(1);
        end
      end else begin
        n.calm = '0;
      end
    end
    return n;
  endfunction

  // A loop at its start: value kept, full step, no direction, not calm.
  function automatic loop_t loop_restart(loop_t l);
    loop_t n;
    n = l;
    n.step = StepW'(StepInit);
    n.dir = 2'sd0;
    n.calm = '0;
    return n;
  endfunction

  // Registers.
  integ_state_e     state_d, state_q;
  integ_sel_e       sel_d, sel_q;
  logic [CycW-1:0]  cyc_d, cyc_q;
  logic [OnesW-1:0] ones_d, ones_q;
  logic [OnesW-1:0] ones_quad_d, ones_quad_q;  // the count of the SEL = 2 slot
  loop_t            duty_a_d, duty_a_q;
  loop_t            duty_b_d, duty_b_q;
  loop_t            quad_d, quad_q;
  logic             settled_d, settled_q;
  logic [5:0]       dac_a_d, dac_a_q;
  logic [5:0]       dac_b_d, dac_b_q;
  logic [5:0]       dac_c_d, dac_c_q;
  logic [5:0]       dac_d_d, dac_d_q;

  // Decision signals of the slot that ends this cycle.
  logic [OnesW-1:0]       ones_total;
  logic signed [ValW-1:0] duty_excess;
  logic signed [ValW-1:0] quad_excess;
  logic signed [1:0]      duty_dir;
  logic signed [1:0]      quad_dir;

  always_comb begin
    ones_total  = ones_q + OnesW'(det_i);
    duty_excess = $signed(ValW'({ones_total, 1'b0})) - $signed(ValW'(MeasCycles));
    quad_excess = $signed(ValW'(ones_quad_q)) - $signed(ValW'(ones_total));

    duty_dir = 2'sd0;
    if (duty_excess > $signed(ValW'(2 * DutyDeadBand))) begin
      duty_dir = DutyInvert ? 2'sd1 : -2'sd1;
    end else if (duty_excess < -$signed(ValW'(2 * DutyDeadBand))) begin
      duty_dir = DutyInvert ? -2'sd1 : 2'sd1;
    end

    quad_dir = 2'sd0;
    if (quad_excess > $signed(ValW'(QuadDeadBand))) begin
      quad_dir = QuadInvert ? -2'sd1 : 2'sd1;
    end else if (quad_excess < -$signed(ValW'(QuadDeadBand))) begin
      quad_dir = QuadInvert ? 2'sd1 : -2'sd1;
    end
  end

  // Schedule and integrators: next state.
  always_comb begin
    // Defaults: hold every register.
    state_d     = state_q;
    sel_d       = sel_q;
    cyc_d       = cyc_q;
    ones_d      = ones_q;
    ones_quad_d = ones_quad_q;
    duty_a_d    = duty_a_q;
    duty_b_d    = duty_b_q;
    quad_d      = quad_q;
    settled_d   = settled_q;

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
              sel_d = SelDutyB;
              if (!hold_i) begin
                duty_a_d = loop_step(duty_a_q, duty_dir);
              end
            end
            SelDutyB: begin
              sel_d = SelQuad;
              if (!hold_i) begin
                duty_b_d = loop_step(duty_b_q, duty_dir);
              end
            end
            SelQuad: begin
              sel_d       = SelQuadSwap;
              ones_quad_d = ones_total;
            end
            SelQuadSwap: begin
              sel_d = SelDutyA;
              if (!hold_i) begin
                quad_d = loop_step(quad_q, quad_dir);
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

    if (!hold_i) begin
      settled_d = (duty_a_d.calm == CalmW'(SettleDecisions)) &&
                  (duty_b_d.calm == CalmW'(SettleDecisions)) &&
                  (quad_d.calm == CalmW'(SettleDecisions));
    end

    // Enable low: stop and restart the loops (codes kept).
    if (!en_i) begin
      state_d   = StIdle;
      sel_d     = SelDutyA;
      cyc_d     = '0;
      ones_d    = '0;
      duty_a_d  = loop_restart(duty_a_q);
      duty_b_d  = loop_restart(duty_b_q);
      quad_d    = loop_restart(quad_q);
      settled_d = 1'b0;
    end
  end

  // Codes: saturated sums, sign-magnitude, registered.
  always_comb begin
    dac_a_d = to_sign_mag(duty_a_q.val);
    dac_c_d = to_sign_mag(-duty_a_q.val);
    dac_b_d = to_sign_mag(duty_b_q.val + quad_q.val);
    dac_d_d = to_sign_mag(quad_q.val - duty_b_q.val);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      sel_q       <= SelDutyA;
      cyc_q       <= '0;
      ones_q      <= '0;
      ones_quad_q <= '0;
      duty_a_q    <= LoopInit;
      duty_b_q    <= LoopInit;
      quad_q      <= LoopInit;
      settled_q   <= 1'b0;
      dac_a_q     <= '0;
      dac_b_q     <= '0;
      dac_c_q     <= '0;
      dac_d_q     <= '0;
    end else begin
      state_q     <= state_d;
      sel_q       <= sel_d;
      cyc_q       <= cyc_d;
      ones_q      <= ones_d;
      ones_quad_q <= ones_quad_d;
      duty_a_q    <= duty_a_d;
      duty_b_q    <= duty_b_d;
      quad_q      <= quad_d;
      settled_q   <= settled_d;
      dac_a_q     <= dac_a_d;
      dac_b_q     <= dac_b_d;
      dac_c_q     <= dac_c_d;
      dac_d_q     <= dac_d_d;
    end
  end

  assign sel_o     = sel_q;
  assign dac_a_o   = dac_a_q;
  assign dac_b_o   = dac_b_q;
  assign dac_c_o   = dac_c_q;
  assign dac_d_o   = dac_d_q;
  assign settled_o = settled_q;

endmodule
