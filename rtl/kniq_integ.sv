// kniq_integ: the duty-cycle and quadrature correction integrators of KNIQ.
//
// What it does
//   One detector (kniq_qdet) and its clocked comparator (kniq_cmp) serve both corrections. This
//   block time-shares them through SEL in a fixed schedule, counts the comparator's bit DET over a
//   window, and moves four signed integrators (duty A, duty B, and the two trip points of the
//   quadrature detector), one decision a round each, in the direction that reduces the error: a successive approximation first (the step halves after every
//   decision), then a one-LSB bang-bang loop with a dead band. The four DAC codes are sums of the
//   integrators in sign-magnitude; the integrators are kept inside the code range, so that no code
//   is ever clipped silently: a move that the range cuts short is counted, and SatDecisions such
//   decisions in a row raise sat_o (the parent's cal_fail).
//
// Schedule (CKL cycles; the defaults are kniq_pkg's)
//   SEL = 0 (duty of PH0/PH180), 1 (duty of PH90/PH270), 2 (quadrature), 3 (quadrature with the
//   detector's inputs swapped), then again from 0. Each slot waits WaitCycles after its SEL change
//   (the detector settles in about 8 ns; the parent's output register adds one cycle) and then
//   counts the ones of DET over MeasCycles cycles. A round is 4 * (WaitCycles + MeasCycles) cycles
//   (48 with the defaults: 192 ns at 250 MHz). Duty A moves at the end of slot 0, duty B at the end
//   of slot 1, q2 at the end of slot 2, q3 at the end of slot 3.
//
// Decisions
//   Duty (SEL = 0 or 1): with n the count of ones, excess = 2 n - MeasCycles. |excess| <=
//   2 DutyDeadBand: no move. With DutyInvert = 0, excess > 0 means that the pair's first phase is
//   high for more than half a period, so its duty integrator steps down; excess < 0 steps it up.
//   Quadrature: the detector's own offset keeps its sign in SEL = 2 and SEL = 3, so that SEL = 2
//   trips at x = +o2 and SEL = 3 at x = -o3 (x the spacing PH0 -> PH90 less a quarter period; at
//   tt about +4.1 and -3.8 ps, the detector bench) and the mean of the two trip points cancels
//   the offset. A one-bit comparator without noise says nothing between the two trip points, so
//   the quadrature correction is a two-point search: integrator q2 finds the code where SEL = 2
//   trips (its own slot runs with q = q2), q3 the code where SEL = 3 trips (its slot with q = q3),
//   and the code applied outside those slots is their mean, (q2 + q3) / 2 rounded down. With
//   QuadInvert = 0, SEL = 2 ones in more than half of the window (pair B late) step q2 up, and
//   SEL = 3 ones in more than half step q3 down; the same dead band as the duty decisions.
//   Once every loop is settled the quadrature code is frozen at the mean (settled_o high); the
//   duty loops go on tracking. Frozen, SEL = 2 and SEL = 3 still run with the mean code, where both
//   should read alike (both below or both above their trip points): SatDecisions rounds in a row
//   in which they differ raise drift_o (the spacing left the detector's offset window: the line
//   is no longer at half a period, or the phases drifted); the parent recalibrates.
//
// Step (successive approximation, then bang-bang)
//   Each integrator starts at 0 with a step of StepInit (2 ** (DacBits - 2)); every decision (a
//   move or a dead-band one) halves the step, down to 1. With no noise, after DacBits - 1
//   decisions the integrator is within one LSB of its balance; later decisions dither by one LSB.
//
// Codes (sign-magnitude {S, magnitude}; S = 1 sources current into the buffer input)
//   dac_a (PH0) = +d_a    dac_c (PH180) = -d_a    dac_b (PH90) = d_b + q    dac_d (PH270) = q - d_b
//   q = q2 during the SEL = 2 slot and q3 during the SEL = 3 slot while the search runs, else the
//   mean. Sourcing into a buffer input makes the phase's rising edge earlier and its falling edge
//   later: +d_a lengthens PH0's high time and shortens PH180's; q moves pair B's rising edges
//   against pair A's. Range: |d_a| <= CodeMax and |d_b| + |q2|, |d_b| + |q3| <= CodeMax, so every
//   sum fits. A move beyond the range stops at its edge and counts as cut. Zero is output as
//   S = 0. The codes are registered and change on the same edge as SEL.
//
// Status
//   A loop is calm after a dead-band decision, or after a reversal made with a step of 1; any
//   other move clears its calm count. settled_o: every loop has made SettleDecisions calm
//   decisions in a row (each correction within one LSB of its balance), then stays high (the
//   quadrature code frozen) until clr_i or en_i low. sat_o: a loop has had SatDecisions cut
//   decisions in a row (its correction is at the end of the range). drift_o: as above.
//
// Controls
//   clr_i (a pulse): every integrator, code and count back to its reset value, schedule idle.
//   en_i low: the schedule stops (SEL = 0), codes kept, steps back to StepInit, calm and cut
//   counts, the freeze and drift_o cleared. en_i high starts the schedule at SEL = 0 with a
//   wait. hold_i high: nothing changes (every register frozen). rst_ni low (asynchronous): as
//   clr_i.
//
// Parameters must satisfy WaitCycles >= 1, 2 <= MeasCycles <= 63, 1 <= StepInit <= CodeMax,
// CodeMax = 2 ** (DacBits - 1) - 1, DacBits <= 7.
module kniq_integ #(
  parameter int unsigned DacBits         = kniq_pkg::DacBits,
  parameter int unsigned CodeMax         = kniq_pkg::CodeMax,
  parameter int unsigned WaitCycles      = kniq_pkg::CorrWaitCycles,
  parameter int unsigned MeasCycles      = kniq_pkg::CorrMeasCycles,
  parameter int unsigned StepInit        = kniq_pkg::CorrStepInit,
  parameter int unsigned DutyDeadBand    = kniq_pkg::CorrDutyDeadBand,
  parameter int unsigned QuadDeadBand    = kniq_pkg::CorrQuadDeadBand,
  parameter int unsigned SettleDecisions = kniq_pkg::CorrSettleDecisions,
  parameter int unsigned SatDecisions    = kniq_pkg::CorrSatDecisions,
  parameter bit          DutyInvert      = kniq_pkg::CorrDutyInvert,
  parameter bit          QuadInvert      = kniq_pkg::CorrQuadInvert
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
  output logic               drift_o
);

  // Widths.
  localparam int unsigned CycMax = (WaitCycles > MeasCycles) ? WaitCycles : MeasCycles;
  localparam int unsigned CycW   = $clog2(CycMax + 1);
  localparam int unsigned OnesW  = $clog2(MeasCycles + 1);
  localparam int unsigned StepW  = $clog2(StepInit + 1);
  localparam int unsigned CalmW  = $clog2(SettleDecisions + 1);
  localparam int unsigned HitW   = $clog2(SatDecisions + 1);
  localparam int unsigned ValW   = 9;  // signed arithmetic: sums of two integrators fit +-255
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

  // Mean of the two trip-point codes, rounded down.
  function automatic logic signed [ValW-1:0] mean2(logic signed [ValW-1:0] a,
                                                   logic signed [ValW-1:0] b);
    logic signed [ValW:0] sum;
    sum = {a[ValW-1], a} + {b[ValW-1], b};
    return sum[ValW:1];
  endfunction

  // Registers.
  integ_state_e       state_d, state_q;
  integ_sel_e         sel_d, sel_q;
  logic [CycW-1:0]    cyc_d, cyc_q;
  logic [OnesW-1:0]   ones_d, ones_q;
  logic               maj2_d, maj2_q;      // SEL = 2 ones in more than half of its window
  loop_t              duty_a_d, duty_a_q;
  loop_t              duty_b_d, duty_b_q;
  loop_t              q2_d, q2_q;          // code where SEL = 2 trips
  loop_t              q3_d, q3_q;          // code where SEL = 3 trips
  logic               frozen_d, frozen_q;  // quadrature code frozen at the mean (settled)
  logic [HitW-1:0]    drift_d, drift_q;    // rounds in a row with SEL = 2 and SEL = 3 differing
  logic               sat_d, sat_q;
  logic [DacBits-1:0] dac_a_d, dac_a_q;
  logic [DacBits-1:0] dac_b_d, dac_b_q;
  logic [DacBits-1:0] dac_c_d, dac_c_q;
  logic [DacBits-1:0] dac_d_d, dac_d_q;

  // Decision signals of the slot that ends this cycle.
  logic [OnesW-1:0]       ones_total;
  logic signed [ValW-1:0] excess;
  logic                   maj;
  logic signed [1:0]      up_dir;    // +1 when the count is above half (beyond the dead band)
  logic signed [1:0]      duty_dir;
  logic signed [1:0]      q2_dir;
  logic signed [1:0]      q3_dir;
  logic signed [ValW-1:0] lim_b;
  logic signed [ValW-1:0] lim_q;
  logic signed [ValW-1:0] q_app;     // the quadrature code applied in the next cycle

  always_comb begin
    ones_total = ones_q + OnesW'(det_i);
    excess     = $signed(ValW'({ones_total, 1'b0})) - $signed(ValW'(MeasCycles));
    maj        = (excess > 0);

    up_dir = 2'sd0;
    if (excess > $signed(ValW'(2 * DutyDeadBand))) begin
      up_dir = 2'sd1;
    end else if (excess < -$signed(ValW'(2 * DutyDeadBand))) begin
      up_dir = -2'sd1;
    end
    duty_dir = DutyInvert ? up_dir : -up_dir;

    q2_dir = 2'sd0;
    if (excess > $signed(ValW'(2 * QuadDeadBand))) begin
      q2_dir = 2'sd1;
    end else if (excess < -$signed(ValW'(2 * QuadDeadBand))) begin
      q2_dir = -2'sd1;
    end
    if (QuadInvert) begin
      q2_dir = -q2_dir;
    end
    q3_dir = -q2_dir;

    // Range left to duty B and to q2, q3: |d_b| + |q2|, |d_b| + |q3| <= CodeMax.
    lim_b = CodeHi - ((absv(q2_q.val) > absv(q3_q.val)) ? absv(q2_q.val) : absv(q3_q.val));
    lim_q = CodeHi - absv(duty_b_q.val);
  end

  // Schedule and integrators: next state.
  always_comb begin
    // Defaults: hold every register.
    state_d  = state_q;
    sel_d    = sel_q;
    cyc_d    = cyc_q;
    ones_d   = ones_q;
    maj2_d   = maj2_q;
    duty_a_d = duty_a_q;
    duty_b_d = duty_b_q;
    q2_d     = q2_q;
    q3_d     = q3_q;
    frozen_d = frozen_q;
    drift_d  = drift_q;
    sat_d    = sat_q;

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
              duty_b_d = loop_step(duty_b_q, duty_dir, lim_b);
            end
            SelQuad: begin
              sel_d  = SelQuadSwap;
              maj2_d = maj;
              if (!frozen_q) begin
                q2_d = loop_step(q2_q, q2_dir, lim_q);
              end
            end
            SelQuadSwap: begin
              sel_d = SelDutyA;
              if (!frozen_q) begin
                q3_d = loop_step(q3_q, q3_dir, lim_q);
              end else if (maj2_q != maj) begin
                if (drift_q != HitW'(SatDecisions)) begin
                  drift_d = drift_q + HitW'(1);
                end
              end else begin
                drift_d = '0;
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
        (q2_d.calm == CalmW'(SettleDecisions)) &&
        (q3_d.calm == CalmW'(SettleDecisions))) begin
      frozen_d = 1'b1;
    end
    sat_d = (duty_a_d.hits == HitW'(SatDecisions)) ||
            (duty_b_d.hits == HitW'(SatDecisions)) ||
            (q2_d.hits == HitW'(SatDecisions)) ||
            (q3_d.hits == HitW'(SatDecisions));

    // Enable low: stop and restart the loops (codes kept).
    if (!en_i) begin
      state_d  = StIdle;
      sel_d    = SelDutyA;
      cyc_d    = '0;
      ones_d   = '0;
      duty_a_d = loop_restart(duty_a_q);
      duty_b_d = loop_restart(duty_b_q);
      q2_d     = loop_restart(q2_q);
      q3_d     = loop_restart(q3_q);
      frozen_d = 1'b0;
      drift_d  = '0;
      sat_d    = 1'b0;
    end

    // Clear: everything to its reset value.
    if (clr_i) begin
      state_d  = StIdle;
      sel_d    = SelDutyA;
      cyc_d    = '0;
      ones_d   = '0;
      maj2_d   = 1'b0;
      duty_a_d = LoopInit;
      duty_b_d = LoopInit;
      q2_d     = LoopInit;
      q3_d     = LoopInit;
      frozen_d = 1'b0;
      drift_d  = '0;
      sat_d    = 1'b0;
    end

    // Hold: nothing changes.
    if (hold_i) begin
      state_d  = state_q;
      sel_d    = sel_q;
      cyc_d    = cyc_q;
      ones_d   = ones_q;
      maj2_d   = maj2_q;
      duty_a_d = duty_a_q;
      duty_b_d = duty_b_q;
      q2_d     = q2_q;
      q3_d     = q3_q;
      frozen_d = frozen_q;
      drift_d  = drift_q;
      sat_d    = sat_q;
    end
  end

  // Codes from the next state, so that they change on the same edge as SEL: the quadrature code
  // of a search slot is its own integrator's, else the mean.
  always_comb begin
    q_app = mean2(q2_d.val, q3_d.val);
    if (!frozen_d && (sel_d == SelQuad) && (state_d != StIdle)) begin
      q_app = q2_d.val;
    end else if (!frozen_d && (sel_d == SelQuadSwap) && (state_d != StIdle)) begin
      q_app = q3_d.val;
    end
    dac_a_d = to_sign_mag(duty_a_d.val);
    dac_c_d = to_sign_mag(-duty_a_d.val);
    dac_b_d = to_sign_mag(duty_b_d.val + q_app);
    dac_d_d = to_sign_mag(q_app - duty_b_d.val);
    if (hold_i) begin
      dac_a_d = dac_a_q;
      dac_b_d = dac_b_q;
      dac_c_d = dac_c_q;
      dac_d_d = dac_d_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= StIdle;
      sel_q    <= SelDutyA;
      cyc_q    <= '0;
      ones_q   <= '0;
      maj2_q   <= 1'b0;
      duty_a_q <= LoopInit;
      duty_b_q <= LoopInit;
      q2_q     <= LoopInit;
      q3_q     <= LoopInit;
      frozen_q <= 1'b0;
      drift_q  <= '0;
      sat_q    <= 1'b0;
      dac_a_q  <= '0;
      dac_b_q  <= '0;
      dac_c_q  <= '0;
      dac_d_q  <= '0;
    end else begin
      state_q  <= state_d;
      sel_q    <= sel_d;
      cyc_q    <= cyc_d;
      ones_q   <= ones_d;
      maj2_q   <= maj2_d;
      duty_a_q <= duty_a_d;
      duty_b_q <= duty_b_d;
      q2_q     <= q2_d;
      q3_q     <= q3_d;
      frozen_q <= frozen_d;
      drift_q  <= drift_d;
      sat_q    <= sat_d;
      dac_a_q  <= dac_a_d;
      dac_b_q  <= dac_b_d;
      dac_c_q  <= dac_c_d;
      dac_d_q  <= dac_d_d;
    end
  end

  assign sel_o     = sel_q;
  assign dac_a_o   = dac_a_q;
  assign dac_b_o   = dac_b_q;
  assign dac_c_o   = dac_c_q;
  assign dac_d_o   = dac_d_q;
  assign settled_o = frozen_q;
  assign sat_o     = sat_q;
  assign drift_o   = (drift_q == HitW'(SatDecisions));

endmodule
