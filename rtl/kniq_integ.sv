// kniq_integ: the duty-cycle and quadrature correction integrators of KNIQ.
//
// What it does
//   One detector (kniq_qdet) and its clocked comparator (kniq_cmp) serve both corrections. This
//   block time-shares them through SEL in a fixed schedule, counts the comparator's bit DET over a
//   window, and moves four signed integrators, one decision a round each: the duty of pair A
//   (PH0/PH180) and of pair B (PH90/PH270), and the two trip points of the quadrature detector.
//   Each makes a successive approximation first (the step halves after every decision), then a
//   one-LSB bang-bang loop with a dead band.
//
// Actuators
//   The four phase DACs (dac_a .. dac_d) widen or narrow their phase about its centre: a code
//   moves the rising edge earlier and the falling edge later by the same amount. They trim duty,
//   and with the line at half a period (both edges lock) the rising edges with it. The pair
//   centres, which the detector's quadrature mode measures (XOR of PH0 and PH90), only the
//   quadrature DAC moves (dac_q: one signed code for pair B's two q-DACs, moving pair B's centre
//   against pair A's).
//
// Schedule (CKL cycles; the defaults are kniq_pkg's)
//   SEL = 0 (duty of PH0/PH180), 1 (duty of PH90/PH270), 2 (quadrature), 3 (quadrature with the
//   detector's inputs swapped), then again from 0. Each slot waits WaitCycles after its SEL change
//   (the detector settles in about 8 ns; the parent's output register adds one cycle) and then
//   counts the ones of DET over MeasCycles cycles. A round is 4 * (WaitCycles + MeasCycles) cycles
//   (48 with the defaults: 192 ns at 250 MHz). Duty A decides at the end of slot 0, duty B at the
//   end of slot 1, q2 at the end of slot 2, q3 at the end of slot 3.
//
// Decisions (n the count of ones, excess = 2 n - MeasCycles)
//   Duty (SEL = 0 or 1): |excess| <= 2 DutyDeadBand: no move. With DutyInvert = 0, excess > 0
//   means that the pair's first phase is high for more than half a period, so its duty
//   integrator steps down; excess < 0 steps it up.
//   Quadrature (SEL = 2 and 3), a two-point search: the detector's own offset keeps its sign in
//   both modes, so SEL = 2 trips at a centre spacing x = +o2 and SEL = 3 at x = -o3 (x the spacing
//   PH0 -> PH90 less a quarter period; about +4.1 and -3.8 ps at tt, the detector bench). A
//   one-bit comparator with little noise says nothing between the two: plain chopping (n2 - n3)
//   would stop anywhere inside that window. So q2 finds the code where SEL = 2 trips (its slot
//   runs with q = q2) and q3 the code where SEL = 3 trips (its slot with q = q3); the code
//   applied in the other slots is their mean, (q2 + q3) / 2 rounded down, which cancels the
//   offset. With QuadInvert = 0, SEL = 2 ones in more than half of the window (pair B late) step
//   q2 up and SEL = 3 ones in more than half (pair B early) step q3 down; the dead band is
//   QuadDeadBand, counted as the duty's.
//   Settled (below): q frozen at the mean. SEL = 2 and 3 still run with it, as a check: both
//   should read alike (inside the offset window); SatDecisions rounds in a row in which they
//   differ raise quad_bad_o (the spacing left the window: the line no longer at half a period,
//   or a drift), and the parent recalibrates.
//
// Step (successive approximation, then bang-bang)
//   Each integrator starts at 0 with a step of StepInit (2 ** (DacBits - 2)); every decision (a
//   move or a dead-band one) halves the step, down to 1. With no noise, after DacBits - 1
//   decisions the integrator is within one LSB of its balance; later decisions dither by one LSB.
//
// Codes (sign-magnitude {S, magnitude}; S = 1 sources current into the buffer input)
//   dac_a (PH0) = +d_a    dac_c (PH180) = -d_a    dac_b (PH90) = +d_b    dac_d (PH270) = -d_b
//   dac_q = q2 in the SEL = 2 slot and q3 in the SEL = 3 slot while the search runs, else the
//   mean. +d_a lengthens PH0's high time and shortens PH180's. Every integrator stays within
//   +-CodeMax; a move beyond stops at the edge and counts as cut: nothing is clipped silently.
//   Zero is output as S = 0. The codes are registered and change on the same edge as SEL.
//
// Status
//   A loop is calm after a dead-band decision, or after a reversal made with a step of 1; any
//   other move clears its calm count. settled_o rises when every loop has made SettleDecisions
//   calm decisions in a row, then stays high (q frozen, the duty loops tracking) until clr_i or
//   en_i low. sat_o: a loop has had SatDecisions cut decisions in a row (its correction at the
//   end of the range, or a line not at half a period, which no code can trim). quad_bad_o: above.
//
// Controls
//   clr_i (a pulse): every integrator, code and count back to its reset value, schedule idle.
//   en_i low: the schedule stops (SEL = 0), codes kept, steps back to StepInit, counts, the
//   freeze and the flags cleared. en_i high starts the schedule at SEL = 0 with a wait. hold_i
//   high: nothing changes (every register frozen). rst_ni low (asynchronous): as clr_i.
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
  parameter int unsigned QuadDeadBand    = kniq_pkg::CorrQuadDeadBand,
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
  output logic [DacBits-1:0] dac_q_o,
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

  // Mean of two codes, rounded down.
  function automatic logic signed [ValW-1:0] mean2(logic signed [ValW-1:0] a,
                                                   logic signed [ValW-1:0] b);
    // verilator lint_off UNUSEDSIGNAL
    logic signed [ValW:0] sum;  // its top bit is a copy of the sign after the shift
    // verilator lint_on UNUSEDSIGNAL
    sum = ({a[ValW-1], a} + {b[ValW-1], b}) >>> 1;
    return sum[ValW-1:0];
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
  logic [HitW-1:0]    differ_d, differ_q;  // checks in a row with SEL = 2 and 3 differing
  logic               settled_d, settled_q;
  logic               sat_d, sat_q;
  logic [DacBits-1:0] dac_a_d, dac_a_q;
  logic [DacBits-1:0] dac_b_d, dac_b_q;
  logic [DacBits-1:0] dac_c_d, dac_c_q;
  logic [DacBits-1:0] dac_d_d, dac_d_q;
  logic [DacBits-1:0] dac_q_d, dac_q_q;

  // Next state and codes, built once for DET = 0 and once for DET = 1, from the registers alone;
  // DET selects between the two at the registers' inputs. The same, cycle for cycle, as one chain
  // through DET, but DET (the comparator's output, which changes after its decision at CKL's
  // edge) then meets only the final multiplexer and not the window's whole decision (count,
  // excess, step, limits, mean, sign-magnitude), which alone takes most of a 500 MHz cycle at the
  // kit's slow corner (design note "Layout: the comparator's bit through the whole integrator
  // decision").
  for (genvar b = 0; b < 2; b++) begin : g_det
    localparam logic Det = 1'(b);

    // This branch's next state.
    integ_state_e       state_n;
    integ_sel_e         sel_n;
    logic [CycW-1:0]    cyc_n;
    logic [OnesW-1:0]   ones_n;
    logic               maj2_n;
    loop_t              duty_a_n;
    loop_t              duty_b_n;
    loop_t              q2_n;
    loop_t              q3_n;
    logic [HitW-1:0]    differ_n;
    logic               settled_n;
    logic               sat_n;
    logic [DacBits-1:0] dac_a_n;
    logic [DacBits-1:0] dac_b_n;
    logic [DacBits-1:0] dac_c_n;
    logic [DacBits-1:0] dac_d_n;
    logic [DacBits-1:0] dac_q_n;

    // Decision signals of the slot that ends this cycle.
    logic [OnesW-1:0]       ones_total;
    logic signed [ValW-1:0] excess;
    logic                   maj;
    logic signed [1:0]      duty_dir;
    logic signed [1:0]      q2_dir;
    logic signed [1:0]      q3_dir;
    logic signed [ValW-1:0] q_app;     // the quadrature code of the next cycle

    always_comb begin
      ones_total = ones_q + OnesW'(Det);
      excess     = $signed(ValW'({ones_total, 1'b0})) - $signed(ValW'(MeasCycles));
      maj        = (excess > 0);

      duty_dir = 2'sd0;
      if (excess > $signed(ValW'(2 * DutyDeadBand))) begin
        duty_dir = DutyInvert ? 2'sd1 : -2'sd1;
      end else if (excess < -$signed(ValW'(2 * DutyDeadBand))) begin
        duty_dir = DutyInvert ? -2'sd1 : 2'sd1;
      end

      q2_dir = 2'sd0;
      if (excess > $signed(ValW'(2 * QuadDeadBand))) begin
        q2_dir = QuadInvert ? -2'sd1 : 2'sd1;
      end else if (excess < -$signed(ValW'(2 * QuadDeadBand))) begin
        q2_dir = QuadInvert ? 2'sd1 : -2'sd1;
      end
      q3_dir = -q2_dir;
    end

    // Schedule and integrators: next state.
    always_comb begin
      // Defaults: hold every register.
      state_n   = state_q;
      sel_n     = sel_q;
      cyc_n     = cyc_q;
      ones_n    = ones_q;
      maj2_n    = maj2_q;
      duty_a_n  = duty_a_q;
      duty_b_n  = duty_b_q;
      q2_n      = q2_q;
      q3_n      = q3_q;
      differ_n  = differ_q;
      settled_n = settled_q;
      sat_n     = sat_q;

      unique case (state_q)
        StIdle: begin
          if (en_i) begin
            state_n = StWait;
            sel_n   = SelDutyA;
            cyc_n   = '0;
          end
        end

        StWait: begin
          if (cyc_q == CycW'(WaitCycles - 1)) begin
            state_n = StCount;
            cyc_n   = '0;
            ones_n  = '0;
          end else begin
            cyc_n = cyc_q + CycW'(1);
          end
        end

        StCount: begin
          if (cyc_q == CycW'(MeasCycles - 1)) begin
            // Last sample of the window: decide, then move to the next slot.
            state_n = StWait;
            cyc_n   = '0;
            ones_n  = '0;
            unique case (sel_q)
              SelDutyA: begin
                sel_n    = SelDutyB;
                duty_a_n = loop_step(duty_a_q, duty_dir, CodeHi);
              end
              SelDutyB: begin
                sel_n    = SelQuad;
                duty_b_n = loop_step(duty_b_q, duty_dir, CodeHi);
              end
              SelQuad: begin
                sel_n  = SelQuadSwap;
                maj2_n = maj;
                if (!settled_q) begin
                  q2_n = loop_step(q2_q, q2_dir, CodeHi);
                end
              end
              SelQuadSwap: begin
                sel_n = SelDutyA;
                if (!settled_q) begin
                  q3_n = loop_step(q3_q, q3_dir, CodeHi);
                end else if (maj2_q != maj) begin
                  if (differ_q != HitW'(SatDecisions)) begin
                    differ_n = differ_q + HitW'(1);
                  end
                end else begin
                  differ_n = '0;
                end
              end
              default: begin
                sel_n = SelDutyA;
              end
            endcase
          end else begin
            cyc_n  = cyc_q + CycW'(1);
            ones_n = ones_total;
          end
        end

        default: begin
          state_n = StIdle;
        end
      endcase

      if ((duty_a_n.calm == CalmW'(SettleDecisions)) &&
          (duty_b_n.calm == CalmW'(SettleDecisions)) &&
          (q2_n.calm == CalmW'(SettleDecisions)) &&
          (q3_n.calm == CalmW'(SettleDecisions))) begin
        settled_n = 1'b1;
      end
      sat_n = (duty_a_n.hits == HitW'(SatDecisions)) || (duty_b_n.hits == HitW'(SatDecisions)) ||
              (q2_n.hits == HitW'(SatDecisions)) || (q3_n.hits == HitW'(SatDecisions));

      // Enable low: stop and restart the loops (codes kept).
      if (!en_i) begin
        state_n   = StIdle;
        sel_n     = SelDutyA;
        cyc_n     = '0;
        ones_n    = '0;
        duty_a_n  = loop_restart(duty_a_q);
        duty_b_n  = loop_restart(duty_b_q);
        q2_n      = loop_restart(q2_q);
        q3_n      = loop_restart(q3_q);
        differ_n  = '0;
        settled_n = 1'b0;
        sat_n     = 1'b0;
      end

      // Clear: everything to its reset value.
      if (clr_i) begin
        state_n   = StIdle;
        sel_n     = SelDutyA;
        cyc_n     = '0;
        ones_n    = '0;
        maj2_n    = 1'b0;
        duty_a_n  = LoopInit;
        duty_b_n  = LoopInit;
        q2_n      = LoopInit;
        q3_n      = LoopInit;
        differ_n  = '0;
        settled_n = 1'b0;
        sat_n     = 1'b0;
      end

      // Hold: nothing changes.
      if (hold_i) begin
        state_n   = state_q;
        sel_n     = sel_q;
        cyc_n     = cyc_q;
        ones_n    = ones_q;
        maj2_n    = maj2_q;
        duty_a_n  = duty_a_q;
        duty_b_n  = duty_b_q;
        q2_n      = q2_q;
        q3_n      = q3_q;
        differ_n  = differ_q;
        settled_n = settled_q;
        sat_n     = sat_q;
      end
    end

    // Codes from the next state, so that they change on the same edge as SEL.
    always_comb begin
      q_app = mean2(q2_n.val, q3_n.val);
      if (!settled_n && (state_n != StIdle) && (sel_n == SelQuad)) begin
        q_app = q2_n.val;
      end else if (!settled_n && (state_n != StIdle) && (sel_n == SelQuadSwap)) begin
        q_app = q3_n.val;
      end
      dac_a_n = to_sign_mag(duty_a_n.val);
      dac_c_n = to_sign_mag(-duty_a_n.val);
      dac_b_n = to_sign_mag(duty_b_n.val);
      dac_d_n = to_sign_mag(-duty_b_n.val);
      dac_q_n = to_sign_mag(q_app);
      if (hold_i) begin
        dac_a_n = dac_a_q;
        dac_b_n = dac_b_q;
        dac_c_n = dac_c_q;
        dac_d_n = dac_d_q;
        dac_q_n = dac_q_q;
      end
    end
  end : g_det

  // DET selects the branch.
  always_comb begin
    if (det_i) begin
      state_d   = g_det[1].state_n;
      sel_d     = g_det[1].sel_n;
      cyc_d     = g_det[1].cyc_n;
      ones_d    = g_det[1].ones_n;
      maj2_d    = g_det[1].maj2_n;
      duty_a_d  = g_det[1].duty_a_n;
      duty_b_d  = g_det[1].duty_b_n;
      q2_d      = g_det[1].q2_n;
      q3_d      = g_det[1].q3_n;
      differ_d  = g_det[1].differ_n;
      settled_d = g_det[1].settled_n;
      sat_d     = g_det[1].sat_n;
      dac_a_d   = g_det[1].dac_a_n;
      dac_b_d   = g_det[1].dac_b_n;
      dac_c_d   = g_det[1].dac_c_n;
      dac_d_d   = g_det[1].dac_d_n;
      dac_q_d   = g_det[1].dac_q_n;
    end else begin
      state_d   = g_det[0].state_n;
      sel_d     = g_det[0].sel_n;
      cyc_d     = g_det[0].cyc_n;
      ones_d    = g_det[0].ones_n;
      maj2_d    = g_det[0].maj2_n;
      duty_a_d  = g_det[0].duty_a_n;
      duty_b_d  = g_det[0].duty_b_n;
      q2_d      = g_det[0].q2_n;
      q3_d      = g_det[0].q3_n;
      differ_d  = g_det[0].differ_n;
      settled_d = g_det[0].settled_n;
      sat_d     = g_det[0].sat_n;
      dac_a_d   = g_det[0].dac_a_n;
      dac_b_d   = g_det[0].dac_b_n;
      dac_c_d   = g_det[0].dac_c_n;
      dac_d_d   = g_det[0].dac_d_n;
      dac_q_d   = g_det[0].dac_q_n;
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
      q2_q      <= LoopInit;
      q3_q      <= LoopInit;
      differ_q  <= '0;
      settled_q <= 1'b0;
      sat_q     <= 1'b0;
      dac_a_q   <= '0;
      dac_b_q   <= '0;
      dac_c_q   <= '0;
      dac_d_q   <= '0;
      dac_q_q   <= '0;
    end else begin
      state_q   <= state_d;
      sel_q     <= sel_d;
      cyc_q     <= cyc_d;
      ones_q    <= ones_d;
      maj2_q    <= maj2_d;
      duty_a_q  <= duty_a_d;
      duty_b_q  <= duty_b_d;
      q2_q      <= q2_d;
      q3_q      <= q3_d;
      differ_q  <= differ_d;
      settled_q <= settled_d;
      sat_q     <= sat_d;
      dac_a_q   <= dac_a_d;
      dac_b_q   <= dac_b_d;
      dac_c_q   <= dac_c_d;
      dac_d_q   <= dac_d_d;
      dac_q_q   <= dac_q_d;
    end
  end

  assign sel_o      = sel_q;
  assign dac_a_o    = dac_a_q;
  assign dac_b_o    = dac_b_q;
  assign dac_c_o    = dac_c_q;
  assign dac_d_o    = dac_d_q;
  assign dac_q_o    = dac_q_q;
  assign settled_o  = settled_q;
  assign sat_o      = sat_q;
  assign quad_bad_o = (differ_q == HitW'(SatDecisions));

endmodule
