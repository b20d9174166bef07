// kniq_trim: the per-phase trim of KNIQ (the RTL of model/kniq/logic.py's TrimPP, its
// cycle-accurate mirror; kniq_pkg's section "Per-phase trim" states the algorithm in words).
//
// What it does
//   Four detector slices (kniq_qdet_pp, a kniq_cmp each) share SEL[1:0] and give one comparator
//   bit each, det_i[k] of slice k, which reads PHk and PHk+1 (slice 3: PH270 and PH0). In SEL 0
//   slice k says whether PHk's high time is longer than half the period, in SEL 1 the same with
//   the opposite sign (the chop); in SEL 2 whether the rising spacing PHk -> PHk+1 (as an XOR of
//   the two reads it) is longer than a quarter period, in SEL 3 its chop. A duty code a phase
//   (duty_o, offset binary, TrimDutyBits) and a shift code a phase (shift_o, TrimShiftBits) trim
//   them.
//
// Loops
//   Eight chopped two-point searches: a duty loop a phase (da on SEL 0, db on SEL 1) and a spacing
//   loop a spacing (sc on SEL 2, se on SEL 3; loop k the spacing PHk -> PHk+1, loop 3 PH270 ->
//   PH0). Each search is a successive approximation from its start (first step DutyStepInitP or
//   ShiftStepInitP, halving at every decision down to one LSB), then one LSB a decision; calm at
//   a dead-band decision or a reversal at one LSB; a hit when its range cut a move short. A duty
//   value is an offset from the middle code; a spacing value is the code step from phase k to
//   phase k+1. In a search's own slot its value is driven; in every other slot and once settled
//   the loop's mean, the two searches' sum halved and rounded half to even (a tie to the even
//   value: symmetric in sign, unbiased over values).
//
// The ring
//   The four steps that shift codes carry sum to zero round the ring, the four searches' trips
//   need not (each slice's trip has its own residual, and in one chop state every slice's chop
//   offset adds up). So a spacing slot drives one of two configurations (cfg_q): in A spacing 3
//   takes the remainder and loops 0 to 2 decide, in B spacing 1 takes it and loop 3 alone decides
//   (loops 2 and 0 drive their steps there too, but do not decide: each search decides in one
//   configuration only, so that a shift DAC whose step depends on the code (its bend) gives it
//   one trip, not two to chase). The exact loops' steps are running sums from the phase after the
//   break. Elsewhere the shift codes are the loops' means with the ring's closure error E (the
//   means' sum) spread over the four spacings: phase k at sum(m_0 .. m_k-1) - k E / 4, rounded
//   half to even, so that each spacing keeps the least-squares share -E/4 in place of one
//   spacing taking -E. The four codes are centred together on the middle code ((max + min) / 2,
//   rounded down) and clipped to the DAC's range; a clip is flagged (clamped_q) and counted.
//
// Schedule (CKL cycles)
//   Slots: a wait of WaitCyclesP[4 rate_i +: 4] cycles (the slices settle in ns: fewer CKL cycles
//   at a lower RATE), two more in a SEL 0 slot once the spacing slots run, then MeasCyclesP
//   cycles (2 or more) counting each det_i bit. SEL 0, 1 alone until every duty search's step is
//   TrimShiftStartStep or less, then rounds of SEL 0, 1, 2 and 3 in A, 2 and 3 in B. A count
//   within TrimDeadBand of half the window decides nothing (calm).
//
// Timing (a 2.0 ns clock at 4 GHz; det_i arrives up to 40 % into the cycle)
//   At the last count cycle each search's next value is made ready for both values of its own
//   slice's bit and selected by det_i[k] (a 2:1 mux after det_i). The shift codes come from the
//   searches' registers alone (no path from det_i or clr_i into the ring's arithmetic) in two
//   register stages: pos_q, the phases' relative codes that the registers ask for (in a slot's
//   last two count cycles the next slot's, whose searches do not decide at its edge), then
//   shift_q and clamped_q, their centring and clip; so shift_q changes at the slot's edge, and
//   the spread means take a SEL 3 decision two cycles late (the SEL 0 slot's two extra wait
//   cycles). mpos_q and means_clamped_q do the same for the means' clip. The duty codes are
//   combinational from the registers (a 9-bit add and a mux). The clip, saturation and settled
//   flags are judged three cycles after a decision (judge_q, judge2_q, judge3_q) from the
//   registers, inside the wait; settled_o rises two cycles into the rest (frz_q), when shift_q
//   holds the means. A clear reaches shift_o two cycles after clr_i.
//
// Control
//   rst_ni low (asynchronous) or clr_i: every search at its start (DutyStartP, SpaceStartP), SEL
//   0, idle, flags cleared. en_i low: idle, each search's value kept and its step, direction,
//   calm and hit counts restarted; en_i high again runs the schedule from SEL 0. hold_i: every
//   register holds (codes, SEL and state frozen). Priority: hold_i, then clr_i, then en_i.
//   settled_o: every search calm TrimSettleDecisions decisions in a row and no clip standing; the
//   codes then frozen at the means, SEL at TrimRestSel (state REST) until clr_i or en_i low.
//   sat_o (sticky until clr_i or en_i low; the schedule then stops in REST, the codes at the
//   means), sat_rule_o the first rule that fired (the lowest where two fire at once): 1 a search
//   cut short by its range TrimSatDecisions decisions in a row; 2 a spacing chop state's decisions
//   in one configuration taken on clipped codes as many of them in a row once that state's four
//   searches are at one LSB (clip_own_q[2 cfg + state]); 3 the means' codes clipped as many
//   rounds in a row after the successive approximation (with two configurations a means clip
//   comes with an own-slot clip, and no model run has reached rule 3 first; kept as the
//   mirror's rule).
//
// Parameters beyond the interface contract: none; WaitCyclesP is four 4-bit waits, RATE 0 in
// the lowest bits. SpaceStartP holds each spacing loop's start step as an offset-binary code
// (the middle code a step of 0), both chop searches of the loop starting there.
//
// Registers and their names in TrimPP (the logic bench compares them every cycle)
//   state_q        state (IDLE 0, WAIT 1, COUNT 2, REST 3)     sel_q       sel
//   cyc_q          cyc                                          cfg_q       cfg
//   ones_q[k]      ones[k]
//   da_*_q[k], db_*_q[k], sc_*_q[k], se_*_q[k]: the searches' fields val, step, dir (2 bits,
//                  +1 = 01, -1 = 11), calm, hits; TrimPP's f_val(da[k]) ... f_hits(se[k])
//   clips_q        clips            clip_own_q[i]  clip_own[i]   spacing_on_q  spacing_on
//   judge_q        judge            judge2_q       judge2        means_clamped_q mclamped
//   settled_q      settled          sat_q          sat
//   sat_rule_q     sat_rule         shift_q[k]     shift[k]      clamped_q     clamped
module kniq_trim import kniq_pkg::*; #(
  parameter logic [15:0] WaitCyclesP = 16'(TrimWaitRate3 * 4096 + TrimWaitRate2 * 256 +
                                           TrimWaitRate1 * 16 + TrimWaitRate0),
  parameter int unsigned MeasCyclesP    = TrimMeasCycles,
  parameter int unsigned DutyStepInitP  = TrimDutyStepInit,
  parameter int unsigned ShiftStepInitP = TrimShiftStepInit,
  parameter logic [4*TrimDutyBits-1:0]  DutyStartP  = {4{1'b1, {(TrimDutyBits-1){1'b0}}}},
  parameter logic [4*TrimShiftBits-1:0] SpaceStartP = {4{1'b1, {(TrimShiftBits-1){1'b0}}}}
) (
  input  logic clk_i,
  input  logic rst_ni,
  // control (from the sequencer)
  input  logic clr_i,
  input  logic en_i,
  input  logic hold_i,
  input  logic [1:0] rate_i,
  // the four slices' comparator bits, on CKL
  input  logic [3:0] det_i,
  // to the slices and the DACs
  output logic [1:0] sel_o,
  output logic [4*TrimDutyBits-1:0]  duty_o,
  output logic [4*TrimShiftBits-1:0] shift_o,
  // status
  output logic settled_o,
  output logic sat_o,
  output logic [1:0] sat_rule_o
);

  localparam int unsigned DW = TrimDutyBits;
  localparam int unsigned SW = TrimShiftBits;
  localparam int unsigned CW = $clog2((TrimSettleDecisions > TrimSatDecisions ?
                                       TrimSettleDecisions : TrimSatDecisions) + 1);
  localparam int unsigned OW = $clog2(MeasCyclesP + 1);
  localparam int unsigned XW = 12;                   // internal signed width (the spread: +-1524)
  localparam int signed DutyMid = 1 << (DW - 1);
  localparam int signed ShiftMid = 1 << (SW - 1);
  localparam int signed ShiftTop = (1 << SW) - 1;
  // the spacing that takes the ring's remainder in configuration A (loops 0 to 2 decide) and B
  // (loop 3 decides)
  localparam logic [1:0] BreakA = 2'd3;
  localparam logic [1:0] BreakB = 2'd1;

  // A wait of 0 cycles at any RATE would count the slices before they settle: refused at
  // elaboration (a parameter value such as 2 in place of 16'h2222 leaves RATE 1 to 3 at 0).
  for (genvar r = 0; r < 4; r++) begin : g_wait_check
    if (WaitCyclesP[4*r +: 4] == 4'd0) begin : g_zero_wait
      $error("kniq_trim: a 4-bit wait of WaitCyclesP is 0; every RATE needs 1 cycle or more");
    end
  end

  typedef logic signed [XW-1:0] wide_t;

  // one search, at the internal width
  typedef struct packed {
    wide_t          val;
    wide_t          step;
    logic [1:0]     dir;
    logic [CW-1:0]  calm;
    logic [CW-1:0]  hits;
  } loop_t;

  typedef enum logic [1:0] {
    StIdle  = 2'd0,
    StWait  = 2'd1,
    StCount = 2'd2,
    StRest  = 2'd3
  } trim_state_e;

  // field reads of a search (Icarus 13 cannot select a member of an indexed array element)
  function automatic wide_t f_val(loop_t l);
    return l.val;
  endfunction
  function automatic wide_t f_step(loop_t l);
    return l.step;
  endfunction
  function automatic logic [1:0] f_dir(loop_t l);
    return l.dir;
  endfunction
  function automatic logic [CW-1:0] f_calm(loop_t l);
    return l.calm;
  endfunction
  function automatic logic [CW-1:0] f_hits(loop_t l);
    return l.hits;
  endfunction

  // ---- functions ---------------------------------------------------------------------------

  function automatic logic [CW-1:0] sat_inc(logic [CW-1:0] x, int unsigned top);
    return (x >= CW'(top)) ? CW'(top) : x + CW'(1);
  endfunction

  // search_step of the mirror: one decision d (+1, -1, 0) between lo and hi
  function automatic loop_t search_next(loop_t l, logic signed [1:0] d, wide_t lo, wide_t hi);
    loop_t n;
    wide_t target;
    logic  reversal;
    n = l;
    reversal = (d != 2'sd0) && (l.dir != 2'b00) && (d != $signed(l.dir));
    n.step = (l.step > 1) ? (l.step >>> 1) : l.step;
    if (d == 2'sd0) begin
      n.calm = sat_inc(l.calm, TrimSettleDecisions);
      n.hits = '0;
    end else begin
      target = (d > 0) ? l.val + l.step : l.val - l.step;
      if (target > hi) begin
        n.val  = hi;
        n.hits = sat_inc(l.hits, TrimSatDecisions);
      end else if (target < lo) begin
        n.val  = lo;
        n.hits = sat_inc(l.hits, TrimSatDecisions);
      end else begin
        n.val  = target;
        n.hits = '0;
      end
      n.dir  = d;
      n.calm = (reversal && l.step == 1) ? sat_inc(l.calm, TrimSettleDecisions) : '0;
    end
    return n;
  endfunction

  // +1 when the count is above half the window by more than the dead band, -1 below, else 0
  function automatic logic signed [1:0] count_dir(logic [OW:0] ones);
    int signed excess;
    excess = 2 * int'(ones) - int'(MeasCyclesP);
    if (excess > 2 * int'(TrimDeadBand)) return 2'sd1;
    if (excess < -2 * int'(TrimDeadBand)) return -2'sd1;
    return 2'sd0;
  endfunction

  // s / 2 and q / 4, rounded half to even
  function automatic wide_t round_half(wide_t s);
    wide_t m;
    m = s >>> 1;
    return m + wide_t'(s[0] & m[0]);
  endfunction

  function automatic wide_t round_quarter(wide_t q);
    wide_t m;
    m = q >>> 2;
    return m + wide_t'(q[1] & (q[0] | m[0]));
  endfunction

  // the four shift codes from the phases' relative codes: centred, clipped; [4*SW] is the clip
  // the four shift codes from the phases' relative codes (each within +-511): centred together
  // on the middle code ((max + min) / 2, rounded down), clipped to the DAC's range; [4*SW] is
  // the clip. Written for depth: the maximum and minimum as a tree of two levels, the middle code
  // added by flipping bit SW-2 of y = p - c (a value of -64 to 63 is in range when its bits from
  // SW-2 up are all equal), the clip from those bits.
  localparam int unsigned CXW = 11;
  typedef logic signed [CXW-1:0] cw_t;
  function automatic logic [4*SW:0] centre(wide_t p0, wide_t p1, wide_t p2, wide_t p3);
    cw_t q [4];
    cw_t mx01, mn01, mx23, mn23, mx, mn, s2, y;
    logic signed [CXW:0] y2;
    logic [4*SW:0] out;
    q[0] = cw_t'(p0); q[1] = cw_t'(p1); q[2] = cw_t'(p2); q[3] = cw_t'(p3);
    {mx01, mn01} = (q[0] > q[1]) ? {q[0], q[1]} : {q[1], q[0]};
    {mx23, mn23} = (q[2] > q[3]) ? {q[2], q[3]} : {q[3], q[2]};
    mx = (mx01 > mx23) ? mx01 : mx23;
    mn = (mn01 < mn23) ? mn01 : mn23;
    s2 = mx + mn;
    out = '0;
    for (int k = 0; k < 4; k++) begin
      // y = q - floor((mx + mn) / 2), as one sum: (2 q - (mx + mn) + 1) / 2 rounded down
      y2 = {q[k], 1'b1} - {s2[CXW-1], s2};
      y  = y2[CXW:1];
      if (y[CXW-1] && !(&y[CXW-2:SW-1])) begin          // below -64: code 0
        out[k*SW +: SW] = '0;
        out[4*SW] = 1'b1;
      end else if (!y[CXW-1] && (|y[CXW-2:SW-1])) begin  // above 63: the top code
        out[k*SW +: SW] = SW'(ShiftTop);
        out[4*SW] = 1'b1;
      end else begin
        out[k*SW +: SW] = {~y[SW-1], y[SW-2:0]};         // y + 64
      end
    end
    return out;
  endfunction

  // own slot: the steps v of the three loops other than the break brk, summed from the phase
  // after it
  function automatic logic [4*XW-1:0] broken_pos(wide_t v0, wide_t v1, wide_t v2, wide_t v3,
                                                 logic [1:0] brk);
    wide_t v [4];
    wide_t p [4];
    wide_t run;
    v[0] = v0; v[1] = v1; v[2] = v2; v[3] = v3;
    p[brk + 2'd1] = '0;
    run = v[brk + 2'd1];
    p[brk + 2'd2] = run;
    run = run + v[brk + 2'd2];
    p[brk + 2'd3] = run;
    run = run + v[brk + 2'd3];
    p[brk] = run;
    return {p[3], p[2], p[1], p[0]};
  endfunction

  // elsewhere: the means m with the closure error spread over the four spacings
  // (phase k at sum(m_0 .. m_k-1) - k E / 4, in quarter codes 4 sum(m_0 .. m_k-1) - k E, written
  // out in balanced sums: 3 m0 - m1 - m2 - m3, 2 (m0 + m1 - m2 - m3), m0 + m1 + m2 - 3 m3)
  function automatic logic [4*XW-1:0] spread_pos(wide_t m0, wide_t m1, wide_t m2, wide_t m3);
    wide_t s01, s23, q1, q2, q3;
    s01 = m0 + m1;
    s23 = m2 + m3;
    q1  = (m0 + (m0 <<< 1)) - (m1 + s23);
    q2  = (s01 - s23) <<< 1;
    q3  = (s01 + m2) - (m3 + (m3 <<< 1));
    return {round_quarter(q3), round_quarter(q2), round_quarter(q1), wide_t'(0)};
  endfunction

  // The clip of centre() alone, for depth: with y = q - floor((max + min) / 2) the largest y is
  // ceil((max - min) / 2) and the smallest -floor((max - min) / 2), so some y lies outside
  // -ShiftMid .. ShiftMid - 1 exactly when max - min >= 2 ShiftMid - 1 (127): the spread of the
  // four relative codes, taken as the six pairwise differences side by side (one subtraction
  // and a compare each) in place of the maximum and minimum tree, the sum and the four ranges.
  // The same function as centre()'s bit [4*SW] (on the codes' own width CXW).
  function automatic logic spread_clip(logic [4*XW-1:0] p);
    cw_t q [4];
    logic signed [CXW:0] d;
    logic clip;
    for (int k = 0; k < 4; k++) q[k] = cw_t'(wide_t'(p[k*XW +: XW]));
    clip = 1'b0;
    for (int i = 0; i < 4; i++) begin
      for (int j = i + 1; j < 4; j++) begin
        d = {q[i][CXW-1], q[i]} - {q[j][CXW-1], q[j]};
        if (d >= (CXW+1)'(2 * ShiftMid - 1) || d <= -(CXW+1)'(2 * ShiftMid - 1)) clip = 1'b1;
      end
    end
    return clip;
  endfunction

  function automatic logic [4*SW:0] centre_pos(logic [4*XW-1:0] p);
    return centre(wide_t'(p[0 +: XW]), wide_t'(p[XW +: XW]), wide_t'(p[2*XW +: XW]),
                  wide_t'(p[3*XW +: XW]));
  endfunction

  // ---- registers ---------------------------------------------------------------------------

  trim_state_e state_q, state_d;
  logic [1:0] sel_q, sel_d;
  logic [4:0] cyc_q, cyc_d;
  logic cfg_q, cfg_d;
  logic [3:0][OW-1:0] ones_q, ones_d;
  // searches (narrow fields)
  logic [3:0][DW-1:0] da_val_q, da_val_d, db_val_q, db_val_d;
  logic [3:0][DW-1:0] da_step_q, da_step_d, db_step_q, db_step_d;
  logic [3:0][SW-1:0] sc_val_q, sc_val_d, se_val_q, se_val_d;
  logic [3:0][SW-1:0] sc_step_q, sc_step_d, se_step_q, se_step_d;
  logic [3:0][1:0]    da_dir_q, da_dir_d, db_dir_q, db_dir_d;
  logic [3:0][1:0]    sc_dir_q, sc_dir_d, se_dir_q, se_dir_d;
  logic [3:0][CW-1:0] da_calm_q, da_calm_d, db_calm_q, db_calm_d, sc_calm_q, sc_calm_d,
                      se_calm_q, se_calm_d;
  logic [3:0][CW-1:0] da_hits_q, da_hits_d, db_hits_q, db_hits_d, sc_hits_q, sc_hits_d,
                      se_hits_q, se_hits_d;
  logic [CW-1:0] clips_q, clips_d;
  logic [3:0][CW-1:0] clip_own_q, clip_own_d;   // [2 cfg + chop state]
  logic spacing_on_q, spacing_on_d;
  logic [1:0] judge_q, judge_d, judge2_q, judge3_q;
  logic [1:0] frz_q, frz_d;
  logic means_clamped_q;
  logic [4*XW-1:0] pos_q, pos_d, mpos_q, mpos_d;    // the shift codes' first stage
  logic settled_q, settled_d, sat_q, sat_d;
  logic [1:0] sat_rule_q, sat_rule_d;
  logic [3:0][SW-1:0] shift_q, shift_d;
  logic clamped_q, clamped_d;

  // ---- the searches as loop_t --------------------------------------------------------------

  loop_t da [4], db [4], sc [4], se [4];
  loop_t da_n [4], db_n [4], sc_n [4], se_n [4];
  loop_t da_init [4], sc_init [4];

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      da[k] = {wide_t'($signed(da_val_q[k])), wide_t'(da_step_q[k]), da_dir_q[k],
                da_calm_q[k], da_hits_q[k]};
      db[k] = {wide_t'($signed(db_val_q[k])), wide_t'(db_step_q[k]), db_dir_q[k],
                db_calm_q[k], db_hits_q[k]};
      sc[k] = {wide_t'($signed(sc_val_q[k])), wide_t'(sc_step_q[k]), sc_dir_q[k],
                sc_calm_q[k], sc_hits_q[k]};
      se[k] = {wide_t'($signed(se_val_q[k])), wide_t'(se_step_q[k]), se_dir_q[k],
                se_calm_q[k], se_hits_q[k]};
      da_init[k] = {wide_t'(DutyStartP[k*DW +: DW]) - wide_t'(DutyMid),
                    wide_t'(DutyStepInitP), 2'b00, CW'(0), CW'(0)};
      sc_init[k] = {wide_t'(SpaceStartP[k*SW +: SW]) - wide_t'(ShiftMid),
                    wide_t'(ShiftStepInitP), 2'b00, CW'(0), CW'(0)};
    end
  end

  // ---- the decision at the end of a slot -----------------------------------------------------

  logic last;                 // the last count cycle: the slot's decision at this edge
  logic spacing_sel;
  logic signed [1:0] dsign, ssign;
  wide_t dlo, dhi, slo, shi;

  assign last        = (state_q == StCount) && (cyc_q == 5'(MeasCyclesP - 1));
  assign spacing_sel = sel_q[1];
  assign dsign = TrimDutyInvert ? 2'sd1 : -2'sd1;     // DET = 1 in SEL 0: high time too long
  assign ssign = TrimShiftInvert ? -2'sd1 : 2'sd1;    // DET = 1 in SEL 2: phase k+1 too late
  assign dlo = -wide_t'(DutyMid);
  assign dhi = wide_t'(DutyMid) - 1;
  assign slo = -wide_t'(ShiftMid);
  assign shi = wide_t'(ShiftMid) - 1;

  // each search's next value for both values of its slice's bit, selected by that bit
  always_comb begin
    logic signed [1:0] d0, d1;
    loop_t own, n0, n1;
    for (int k = 0; k < 4; k++) begin
      d0 = count_dir({1'b0, ones_q[k]});
      d1 = count_dir({1'b0, ones_q[k]} + 1'b1);
      unique case (sel_q)
        2'd0:    own = da[k];
        2'd1:    own = db[k];
        2'd2:    own = sc[k];
        default: own = se[k];
      endcase
      unique case (sel_q)
        2'd0: begin
          n0 = search_next(own, dsign * d0, dlo, dhi);
          n1 = search_next(own, dsign * d1, dlo, dhi);
        end
        2'd1: begin
          n0 = search_next(own, -dsign * d0, dlo, dhi);
          n1 = search_next(own, -dsign * d1, dlo, dhi);
        end
        2'd2: begin
          n0 = search_next(own, ssign * d0, slo, shi);
          n1 = search_next(own, ssign * d1, slo, shi);
        end
        default: begin
          n0 = search_next(own, -ssign * d0, slo, shi);
          n1 = search_next(own, -ssign * d1, slo, shi);
        end
      endcase
      da_n[k] = da[k];
      db_n[k] = db[k];
      sc_n[k] = sc[k];
      se_n[k] = se[k];
      // configuration A: loops 0 to 2 decide; B: loop 3 alone
      if (!spacing_sel || ((k == 3) == cfg_q)) begin
        unique case (sel_q)
          2'd0:    da_n[k] = det_i[k] ? n1 : n0;
          2'd1:    db_n[k] = det_i[k] ? n1 : n0;
          2'd2:    sc_n[k] = det_i[k] ? n1 : n0;
          default: se_n[k] = det_i[k] ? n1 : n0;
        endcase
      end
    end
  end

  // det_i-free parts of the decision: the next steps, spacing on, the own slot's clip
  logic duty_steps_small, sc_done, se_done, spacing_done;
  logic [3:0] wait_len;
  always_comb begin
    wide_t db_next_step;
    duty_steps_small = 1'b1;
    sc_done = 1'b1;
    se_done = 1'b1;
    for (int k = 0; k < 4; k++) begin
      // da does not decide in SEL 1; db's next step halves whatever its bit
      if (f_step(da[k]) > wide_t'(TrimShiftStartStep)) duty_steps_small = 1'b0;
      db_next_step = (f_step(db[k]) > 1) ? (f_step(db[k]) >>> 1) : f_step(db[k]);
      if (db_next_step > wide_t'(TrimShiftStartStep)) duty_steps_small = 1'b0;
      if (f_step(sc[k]) != 1) sc_done = 1'b0;
      if (f_step(se[k]) != 1) se_done = 1'b0;
    end
    spacing_done = sc_done && se_done;
    wait_len = WaitCyclesP[4*rate_i +: 4];
  end

  // ---- the codes -----------------------------------------------------------------------------

  // the shift codes in two stages: first the phases' relative codes that the registers ask for
  // (pos_q; in the last two count cycles of a slot the next slot's), then their centring and clip
  // (shift_q, clamped_q); the means' relative codes (mpos_q) and their clip (means_clamped_q,
  // for the judge) alike
  logic [4*XW-1:0] means_pos;
  logic [4*SW:0] shift_c;
  logic          mclip;
  always_comb begin
    logic req_next, own, on_next;
    logic [1:0] nsel;
    logic ncfg;
    wide_t db_next;
    means_pos = spread_pos(round_half(f_val(sc[0]) + f_val(se[0])),
                           round_half(f_val(sc[1]) + f_val(se[1])),
                           round_half(f_val(sc[2]) + f_val(se[2])),
                           round_half(f_val(sc[3]) + f_val(se[3])));
    // the next slot, from the decision's parts that do not depend on det_i
    on_next = spacing_on_q;
    if (sel_q == 2'd1) begin
      on_next = 1'b1;
      for (int k = 0; k < 4; k++) begin
        db_next = (f_step(db[k]) > 1) ? (f_step(db[k]) >>> 1) : f_step(db[k]);
        if (f_step(da[k]) > wide_t'(TrimShiftStartStep) || db_next > wide_t'(TrimShiftStartStep)) begin
          on_next = spacing_on_q;
        end
      end
    end
    ncfg = cfg_q;
    unique case (sel_q)
      2'd0:    nsel = 2'd1;
      2'd1:    nsel = on_next ? 2'd2 : 2'd0;
      2'd2:    nsel = 2'd3;
      default: begin
        nsel = cfg_q ? 2'd0 : 2'd2;
        ncfg = ~cfg_q;
      end
    endcase
    req_next = (state_q == StCount) && (cyc_q >= 5'(MeasCyclesP - 2));
    if (req_next) begin
      own = nsel[1];
    end else begin
      nsel = sel_q;
      ncfg = cfg_q;
      own  = (state_q == StWait || state_q == StCount) && !settled_q && !sat_q && sel_q[1];
    end
    if (own && !nsel[0]) begin
      pos_d = broken_pos(f_val(sc[0]), f_val(sc[1]), f_val(sc[2]), f_val(sc[3]), ncfg ? BreakB : BreakA);
    end else if (own) begin
      pos_d = broken_pos(f_val(se[0]), f_val(se[1]), f_val(se[2]), f_val(se[3]), ncfg ? BreakB : BreakA);
    end else begin
      pos_d = means_pos;
    end
    mpos_d  = means_pos;
    shift_c = centre_pos(pos_q);
    mclip   = spread_clip(mpos_q);
    for (int k = 0; k < 4; k++) shift_d[k] = shift_c[k*SW +: SW];
    clamped_d = spread_clip(pos_q);
  end

  // the duty codes: combinational from the registers
  always_comb begin
    logic own_duty;
    wide_t v;
    own_duty = (state_q == StWait || state_q == StCount) && !settled_q && !sat_q && !sel_q[1];
    for (int k = 0; k < 4; k++) begin
      if (own_duty) v = sel_q[0] ? f_val(db[k]) : f_val(da[k]);
      else          v = round_half(f_val(da[k]) + f_val(db[k]));
      duty_o[k*DW +: DW] = DW'(v + wide_t'(DutyMid));
    end
  end

  // ---- next state ----------------------------------------------------------------------------

  always_comb begin
    logic [1:0] nxt;
    logic rule_range, rule_own, rule_means, calm_all;
    state_d      = state_q;
    sel_d        = sel_q;
    cyc_d        = cyc_q;
    cfg_d        = cfg_q;
    ones_d       = ones_q;
    clips_d      = clips_q;
    clip_own_d   = clip_own_q;
    spacing_on_d = spacing_on_q;
    judge_d      = 2'd0;
    settled_d    = settled_q;
    frz_d        = frz_q;
    if (frz_q != 2'd0) begin
      // settled once the shift codes' two stages hold the means
      frz_d     = frz_q - 2'd1;
      settled_d = (frz_q == 2'd1);
    end
    sat_d        = sat_q;
    sat_rule_d   = sat_rule_q;
    for (int k = 0; k < 4; k++) begin
      {da_val_d[k], da_step_d[k], da_dir_d[k], da_calm_d[k], da_hits_d[k]} =
          {DW'(f_val(da_n[k])), DW'(f_step(da_n[k])), f_dir(da_n[k]), f_calm(da_n[k]), f_hits(da_n[k])};
      {db_val_d[k], db_step_d[k], db_dir_d[k], db_calm_d[k], db_hits_d[k]} =
          {DW'(f_val(db_n[k])), DW'(f_step(db_n[k])), f_dir(db_n[k]), f_calm(db_n[k]), f_hits(db_n[k])};
      {sc_val_d[k], sc_step_d[k], sc_dir_d[k], sc_calm_d[k], sc_hits_d[k]} =
          {SW'(f_val(sc_n[k])), SW'(f_step(sc_n[k])), f_dir(sc_n[k]), f_calm(sc_n[k]), f_hits(sc_n[k])};
      {se_val_d[k], se_step_d[k], se_dir_d[k], se_calm_d[k], se_hits_d[k]} =
          {SW'(f_val(se_n[k])), SW'(f_step(se_n[k])), f_dir(se_n[k]), f_calm(se_n[k]), f_hits(se_n[k])};
      if (!last) begin
        {da_val_d[k], da_step_d[k], da_dir_d[k], da_calm_d[k], da_hits_d[k]} =
            {da_val_q[k], da_step_q[k], da_dir_q[k], da_calm_q[k], da_hits_q[k]};
        {db_val_d[k], db_step_d[k], db_dir_d[k], db_calm_d[k], db_hits_d[k]} =
            {db_val_q[k], db_step_q[k], db_dir_q[k], db_calm_q[k], db_hits_q[k]};
        {sc_val_d[k], sc_step_d[k], sc_dir_d[k], sc_calm_d[k], sc_hits_d[k]} =
            {sc_val_q[k], sc_step_q[k], sc_dir_q[k], sc_calm_q[k], sc_hits_q[k]};
        {se_val_d[k], se_step_d[k], se_dir_d[k], se_calm_d[k], se_hits_d[k]} =
            {se_val_q[k], se_step_q[k], se_dir_q[k], se_calm_q[k], se_hits_q[k]};
      end
    end

    unique case (state_q)
      StIdle: begin
        if (en_i) begin
          state_d = StWait;
          sel_d   = 2'd0;
          cyc_d   = '0;
        end
      end
      StWait: begin
        if (cyc_q >= 5'(wait_len) + (sel_q == 2'd0 && spacing_on_q ? 5'd2 : 5'd0) - 5'd1) begin
          state_d = StCount;
          cyc_d   = '0;
          ones_d  = '0;
        end else begin
          cyc_d = cyc_q + 5'd1;
        end
      end
      StCount: begin
        if (!last) begin
          cyc_d = cyc_q + 5'd1;
          for (int k = 0; k < 4; k++) ones_d[k] = ones_q[k] + OW'(det_i[k]);
        end else begin
          // decisions taken on clipped codes, a counter a chop state and configuration
          if (spacing_sel) begin
            clip_own_d[{cfg_q, sel_q[0]}] = ((sel_q[0] ? se_done : sc_done) && clamped_q) ?
                sat_inc(clip_own_q[{cfg_q, sel_q[0]}], TrimSatDecisions) : '0;
          end
          if (sel_q == 2'd1 && duty_steps_small) spacing_on_d = 1'b1;
          // the round: SEL 0, 1, then 2 and 3 in A, 2 and 3 in B
          nxt = sel_q + 2'd1;
          if (sel_q == 2'd3) begin
            nxt   = cfg_q ? 2'd0 : 2'd2;
            cfg_d = ~cfg_q;
          end else if (nxt == 2'd2 && !spacing_on_d) begin
            nxt = 2'd0;
          end
          state_d = StWait;
          cyc_d   = '0;
          ones_d  = '0;
          judge_d = (sel_q == 2'd3 && cfg_q) ? 2'd2 : 2'd1;
          sel_d   = nxt;
        end
      end
      default: ;                             // StRest: held until en_i or clr_i
    endcase

    // two cycles after a decision, from the registers (the means' clip registered from the
    // searches after it): clips, saturation, settled
    if (judge3_q != 2'd0 && state_q != StRest && !settled_q && !sat_q) begin
      if (judge3_q == 2'd2) begin
        clips_d = (spacing_done && means_clamped_q) ? sat_inc(clips_q, TrimSatDecisions) : '0;
      end
      rule_range = 1'b0;
      calm_all   = 1'b1;
      for (int k = 0; k < 4; k++) begin
        if (f_hits(da[k]) == CW'(TrimSatDecisions) || f_hits(db[k]) == CW'(TrimSatDecisions) ||
            f_hits(sc[k]) == CW'(TrimSatDecisions) || f_hits(se[k]) == CW'(TrimSatDecisions)) begin
          rule_range = 1'b1;
        end
        if (f_calm(da[k]) != CW'(TrimSettleDecisions) ||
            f_calm(db[k]) != CW'(TrimSettleDecisions) ||
            f_calm(sc[k]) != CW'(TrimSettleDecisions) ||
            f_calm(se[k]) != CW'(TrimSettleDecisions)) begin
          calm_all = 1'b0;
        end
      end
      rule_own   = 1'b0;
      for (int i = 0; i < 4; i++) begin
        if (clip_own_q[i] == CW'(TrimSatDecisions)) rule_own = 1'b1;
      end
      rule_means = clips_d == CW'(TrimSatDecisions);
      if (rule_range || rule_own || rule_means) begin
        sat_d      = 1'b1;
        sat_rule_d = rule_range ? 2'd1 : rule_own ? 2'd2 : 2'd3;
        state_d    = StRest;
        sel_d      = 2'(TrimRestSel);
        cyc_d      = '0;
        ones_d     = '0;
      end else if (calm_all && clips_d == '0 && clip_own_q == '0 && !means_clamped_q) begin
        frz_d      = 2'd2;                 // settled once the codes' two stages hold the means
        state_d    = StRest;
        sel_d      = 2'(TrimRestSel);
        cyc_d      = '0;
        ones_d     = '0;
      end
    end

    if (!en_i || clr_i) begin
      state_d      = StIdle;
      sel_d        = 2'd0;
      cyc_d        = '0;
      cfg_d        = 1'b0;
      ones_d       = '0;
      clips_d      = '0;
      clip_own_d   = '0;
      spacing_on_d = 1'b0;
      judge_d      = 2'd0;
      frz_d        = 2'd0;
      settled_d    = 1'b0;
      sat_d        = 1'b0;
      sat_rule_d   = 2'd0;
      for (int k = 0; k < 4; k++) begin
        // en_i low: values kept, the rest restarted; clr_i: the starts
        da_val_d[k] = clr_i ? DW'(f_val(da_init[k])) : da_val_q[k];
        db_val_d[k] = clr_i ? DW'(f_val(da_init[k])) : db_val_q[k];
        sc_val_d[k] = clr_i ? SW'(f_val(sc_init[k])) : sc_val_q[k];
        se_val_d[k] = clr_i ? SW'(f_val(sc_init[k])) : se_val_q[k];
        {da_step_d[k], db_step_d[k]} = {2{DW'(DutyStepInitP)}};
        {sc_step_d[k], se_step_d[k]} = {2{SW'(ShiftStepInitP)}};
        {da_dir_d[k], db_dir_d[k], sc_dir_d[k], se_dir_d[k]} = '0;
        {da_calm_d[k], db_calm_d[k], sc_calm_d[k], se_calm_d[k]} = '0;
        {da_hits_d[k], db_hits_d[k], sc_hits_d[k], se_hits_d[k]} = '0;
      end
    end
  end

  // the reset values of the shift codes' stages: the spread means of the starts. They are
  // elaboration-time constants (constant function calls on the parameters), not nets of an
  // always_comb: a register reset at time 0 (d_cosim holds rst_n low from the first instant)
  // would otherwise take a net that always_comb has not yet evaluated, and hold X until the first
  // slot's edge after the release (seen in a logic-only d_cosim deck: SH0..SH3 unknown from the
  // first CKL edge after the release for some 4 ns).
  localparam logic [4*XW-1:0] PosRst = spread_pos(
      wide_t'(SpaceStartP[0*SW +: SW]) - wide_t'(ShiftMid),
      wide_t'(SpaceStartP[1*SW +: SW]) - wide_t'(ShiftMid),
      wide_t'(SpaceStartP[2*SW +: SW]) - wide_t'(ShiftMid),
      wide_t'(SpaceStartP[3*SW +: SW]) - wide_t'(ShiftMid));
  localparam logic [4*SW:0] ShiftRst = centre_pos(PosRst);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StIdle;
      sel_q        <= 2'd0;
      cyc_q        <= '0;
      cfg_q        <= 1'b0;
      ones_q       <= '0;
      clips_q      <= '0;
      clip_own_q   <= '0;
      spacing_on_q <= 1'b0;
      judge_q      <= 2'd0;
      judge2_q     <= 2'd0;
      judge3_q     <= 2'd0;
      frz_q        <= 2'd0;
      pos_q        <= PosRst;
      mpos_q       <= PosRst;
      means_clamped_q <= ShiftRst[4*SW];
      settled_q    <= 1'b0;
      sat_q        <= 1'b0;
      sat_rule_q   <= 2'd0;
      clamped_q    <= ShiftRst[4*SW];
      for (int k = 0; k < 4; k++) begin
        da_val_q[k]  <= DutyStartP[k*DW +: DW] - DW'(DutyMid);
        db_val_q[k]  <= DutyStartP[k*DW +: DW] - DW'(DutyMid);
        sc_val_q[k]  <= SpaceStartP[k*SW +: SW] - SW'(ShiftMid);
        se_val_q[k]  <= SpaceStartP[k*SW +: SW] - SW'(ShiftMid);
        da_step_q[k] <= DW'(DutyStepInitP);
        db_step_q[k] <= DW'(DutyStepInitP);
        sc_step_q[k] <= SW'(ShiftStepInitP);
        se_step_q[k] <= SW'(ShiftStepInitP);
        {da_dir_q[k], db_dir_q[k], sc_dir_q[k], se_dir_q[k]}     <= '0;
        {da_calm_q[k], db_calm_q[k], sc_calm_q[k], se_calm_q[k]} <= '0;
        {da_hits_q[k], db_hits_q[k], sc_hits_q[k], se_hits_q[k]} <= '0;
        shift_q[k] <= ShiftRst[k*SW +: SW];
      end
    end else if (!hold_i) begin
      state_q      <= state_d;
      sel_q        <= sel_d;
      cyc_q        <= cyc_d;
      cfg_q        <= cfg_d;
      ones_q       <= ones_d;
      clips_q      <= clips_d;
      clip_own_q   <= clip_own_d;
      spacing_on_q <= spacing_on_d;
      judge_q      <= judge_d;
      judge2_q     <= (!en_i || clr_i) ? 2'd0 : judge_q;
      judge3_q     <= (!en_i || clr_i) ? 2'd0 : judge2_q;
      frz_q        <= frz_d;
      pos_q        <= pos_d;
      mpos_q       <= mpos_d;
      means_clamped_q <= mclip;
      settled_q    <= settled_d;
      sat_q        <= sat_d;
      sat_rule_q   <= sat_rule_d;
      clamped_q    <= clamped_d;
      da_val_q  <= da_val_d;   db_val_q  <= db_val_d;   sc_val_q  <= sc_val_d;   se_val_q  <= se_val_d;
      da_step_q <= da_step_d;  db_step_q <= db_step_d;  sc_step_q <= sc_step_d;  se_step_q <= se_step_d;
      da_dir_q  <= da_dir_d;   db_dir_q  <= db_dir_d;   sc_dir_q  <= sc_dir_d;   se_dir_q  <= se_dir_d;
      da_calm_q <= da_calm_d;  db_calm_q <= db_calm_d;  sc_calm_q <= sc_calm_d;  se_calm_q <= se_calm_d;
      da_hits_q <= da_hits_d;  db_hits_q <= db_hits_d;  sc_hits_q <= sc_hits_d;  se_hits_q <= se_hits_d;
      shift_q   <= shift_d;
    end
  end

  assign sel_o      = sel_q;
  assign shift_o    = shift_q;
  assign settled_o  = settled_q;
  assign sat_o      = sat_q;
  assign sat_rule_o = sat_rule_q;

endmodule
