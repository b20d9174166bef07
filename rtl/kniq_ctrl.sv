// kniq_ctrl: KNIQ's logic, the top.
//
// What it holds
//   kniq_seq (start-up sequencer), kniq_bandsearch (band search on counts of both PFDs' EARLY and
//   of the line's activity FBACT, aiming at half a period), kniq_lockdet (lock and loss of lock),
//   kniq_trim (the per-phase trim: a duty loop a phase and the spacing loops on the four detector
//   slices, which share SEL), kniq_regs (register port: modes, rate, the fixed pump-current
//   table's look-up, bypass codes, status, read-back). Every constant is kniq_pkg's; the
//   parameters below default to them and exist so that a short-schedule image for the
//   closed-loop deck can be built without a copy of the RTL (scripts/rtl.tcl's image builder).
//   The RTL source list in compile order is rtl/kniq_ctrl.f.
//
// Clock and reset
//   clk_i is CKL (the input divided by 8, 250 to 500 MHz). rst_ni: asynchronous assertion; the
//   parent releases it synchronously to clk_i. Every output is a register that resets (or, for
//   the status, a function of such registers), so no output is unknown after reset. The
//   registers that are always written before they are read after a reset have no reset (a
//   flip-flop without one is smaller and needs no tie cell): the EARLY, EARLY_N and FBACT
//   synchronizers, kniq_seq's wait and retry counts, kniq_bandsearch's trial registers and
//   kniq_lockdet's counts (each module says why at its registers).
//
// Inputs
//   early_i from the rising PFD's EARLY flip-flop (REF domain), early_n_i from the falling PFD's
//   (REF_N domain), fbact_i from kniq_ana's FBACT (FB divided by 16 in a ripple of toggle
//   flip-flops, FB's domain: it changes once a CKL cycle while the line passes the input and
//   stands still while the line passes no clock): EarlySyncStages flip-flops each on clk_i. The
//   band search counts all three (a trial in which fbact_i stands still reads late); the lock
//   detector counts early_i.
//   det_i[3:0]: DET[k] from slice k's comparator, clocked by CKL: used as it is (the trim counts
//   it; DET reads it back).
//
// Outputs (all registered in an output stage, frozen in hold mode)
//   normal: band from the search, icp = table[{rate, band}], SEL, the duty codes du_o = {DU3,
//           DU2, DU1, DU0} (9 bits each, offset binary) and the shift codes sh_o = {SH3, SH2,
//           SH1, SH0} (7 bits each) from the trim, EN and PRESET from the sequencer.
//   park (a failed calibration): band ParkBand, icp ParkIcp, every duty code 256 and every shift
//           code 64 (the middles: the trim's own reset codes, the DACs' untrimmed point), SEL
//           TrimRestSel (a held state, whose slices rest as once the trim has settled: SEL 1
//           leaves the least high-time error on the phases, kniq_pkg's "Per-phase trim"),
//           PRESET 1, EN 1.
//   reset: the same codes (duty 256, shift 64) with SEL 0 (the trim's own reset SEL, and the
//           d_cosim wrapper's forced reset vector), band ParkBand, icp ParkIcp, PRESET 1, EN 1.
//   bypass: band, icp, duty and shift codes and SEL from the BYP_* registers, PRESET 0, EN 1;
//           the sequencer is stopped (Idle) and starts again from Bias when bypass is left.
//   hold: every output and every state of the sequence frozen (the register port still works).
//   EN is high in every state and from reset on. clk_i (CKL) is the line's receiver output divided
//   by 8: it runs while the input does, in every band, with or without the bias. The logic has no
//   power-down of the IP: PRESET high in Idle parks the loop, the bias stays on.
//   lock_o: the lock detector's lock. lol_o: sticky loss of lock (STATUS.lol). done_o and
//   cal_fail_o: the sequencer's Done and Park.
//   reg_rdata_o: registered, one cycle after its address (kniq_regs).
module kniq_ctrl import kniq_pkg::*; #(
  parameter int unsigned BiasWaitCyclesP   = kniq_pkg::BiasWaitCycles,
  parameter int unsigned BandSettleCyclesP = kniq_pkg::BandSettleCycles,
  parameter int unsigned BandWindowCyclesP = kniq_pkg::BandWindowCycles,
  parameter int unsigned LockWindowCyclesP = kniq_pkg::LockWindowCycles,
  parameter int unsigned LockQuietWindowsP = kniq_pkg::LockQuietWindows,
  // The trim's wait a slot, one 4-bit count a RATE (RATE 0 in bits 3:0; kniq_trim's WaitCyclesP).
  parameter logic [15:0] TrimWaitCyclesP   = 16'(kniq_pkg::TrimWaitRate3 * 4096 +
                                                kniq_pkg::TrimWaitRate2 * 256 +
                                                kniq_pkg::TrimWaitRate1 * 16 +
                                                kniq_pkg::TrimWaitRate0),
  parameter int unsigned TrimMeasCyclesP   = kniq_pkg::TrimMeasCycles,
  parameter int unsigned DutyStepInitP     = kniq_pkg::TrimDutyStepInit,
  parameter int unsigned ShiftStepInitP    = kniq_pkg::TrimShiftStepInit,
  // The trim's start codes (its reset and clear state): every duty code and every shift code at
  // its middle unless a short image sets them.
  parameter logic [4*TrimDutyBits-1:0]  DutyStartP  = {4{TrimDutyBits'(1 << (TrimDutyBits - 1))}},
  parameter logic [4*TrimShiftBits-1:0] SpaceStartP = {4{TrimShiftBits'(1 << (TrimShiftBits - 1))}},
  parameter bit          SkipSearchP       = 1'b0,  // 1: no band search, start at StartBandP
  parameter int unsigned StartBandP        = kniq_pkg::ParkBand
) (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  // Analog interface
  input  logic                       early_i,
  input  logic                       early_n_i,
  input  logic                       fbact_i,
  input  logic [3:0]                 det_i,
  output logic [BandBits-1:0]        band_o,
  output logic [IcpBits-1:0]         icp_o,
  output logic                       preset_o,
  output logic                       en_o,
  output logic [1:0]                 sel_o,
  output logic [4*TrimDutyBits-1:0]  du_o,
  output logic [4*TrimShiftBits-1:0] sh_o,
  // Status
  output logic                       lock_o,
  output logic                       lol_o,
  output logic                       cal_fail_o,
  output logic                       done_o,
  // Register port
  input  logic [RegAddrBits-1:0]     reg_addr_i,
  input  logic [RegDataBits-1:0]     reg_wdata_i,
  input  logic                       reg_we_i,
  output logic [RegDataBits-1:0]     reg_rdata_o
);

  localparam int unsigned DuW = 4 * TrimDutyBits;
  localparam int unsigned ShW = 4 * TrimShiftBits;
  localparam logic [DuW-1:0] DuMid = {4{TrimDutyBits'(1 << (TrimDutyBits - 1))}};
  localparam logic [ShW-1:0] ShMid = {4{TrimShiftBits'(1 << (TrimShiftBits - 1))}};

  // ---- EARLY synchronizers (the rising PFD's and the falling PFD's) and FBACT's ----
  logic [EarlySyncStages-1:0] early_sync_q, early_n_sync_q, fbact_sync_q;
  logic                       early_s, early_n_s, fbact_s;

  // No reset: early_s is counted only by the band search (after its start pulse) and the lock
  // detector (while enabled), early_n_s and fbact_s only by the band search, all at least
  // BiasWaitCyclesP + 2 edges after a reset, by which time the EarlySyncStages (2) flip-flops
  // have been filled from early_i, early_n_i and fbact_i.
  always_ff @(posedge clk_i) begin
    early_sync_q   <= {early_sync_q[EarlySyncStages-2:0], early_i};
    early_n_sync_q <= {early_n_sync_q[EarlySyncStages-2:0], early_n_i};
    fbact_sync_q   <= {fbact_sync_q[EarlySyncStages-2:0], fbact_i};
  end
  assign early_s   = early_sync_q[EarlySyncStages-1];
  assign early_n_s = early_n_sync_q[EarlySyncStages-1];
  assign fbact_s   = fbact_sync_q[EarlySyncStages-1];

  // ---- Registers ----
  logic [1:0]          mode;
  logic [RateBits-1:0] rate;
  logic                run, restart, lol_sticky, err;
  logic [BandBits-1:0] byp_band;
  logic [IcpBits-1:0]  byp_icp;
  logic [1:0]          byp_sel;
  logic [DuW-1:0]      byp_du;
  logic [ShW-1:0]      byp_sh;
  logic [IcpBits-1:0]  icp_table;
  logic                hold, bypass;

  // ---- Sequence ----
  seq_state_e          seq_state;
  logic                seq_en, seq_preset, search_start, lockdet_en, trim_en, trim_clr;
  logic                park, seq_done, seq_cal_fail, lol_set;
  logic [BandBits-1:0] search_band;
  logic                search_done, search_fail;
  logic                lock, lost, timeout;
  logic [1:0]          trim_sel;
  logic [DuW-1:0]      trim_du;
  logic [ShW-1:0]      trim_sh;
  logic                settled, sat;
  logic [1:0]          sat_rule;
  logic [BandBits-1:0] band_sel;

  // ---- Output stage ----
  logic [BandBits-1:0] band_d, band_q;
  logic [IcpBits-1:0]  icp_d, icp_q;
  logic                preset_d, preset_q;
  logic                en_d, en_q;
  logic [1:0]          sel_d, sel_q;
  logic [DuW-1:0]      du_d, du_q;
  logic [ShW-1:0]      sh_d, sh_q;

  assign hold   = (mode == 2'(ModeHold));
  assign bypass = (mode == 2'(ModeBypass));

  // The band in normal operation: the search's (its value from reset is StartBandP, the band a
  // short image without a search starts from).
  assign band_sel = search_band;

  kniq_regs u_regs (
    .clk_i,
    .rst_ni,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_we_i,
    .reg_rdata_o,
    .lock_i      (lock),
    .lol_set_i   (lol_set),
    .done_i      (seq_done),
    .cal_fail_i  (seq_cal_fail),
    .edge_i      (search_fail),
    .state_i     (seq_state),
    .settled_i   (settled),
    .sat_i       (sat),
    .sat_rule_i  (sat_rule),
    .det_i       (det_i),
    .band_out_i  (band_q),
    .icp_out_i   (icp_q),
    .sel_out_i   (sel_q),
    .du_out_i    (du_q),
    .sh_out_i    (sh_q),
    .band_i      (band_sel),
    .icp_o       (icp_table),
    .mode_o      (mode),
    .run_o       (run),
    .rate_o      (rate),
    .restart_o   (restart),
    .lol_o       (lol_sticky),
    .err_o       (err),
    .byp_band_o  (byp_band),
    .byp_icp_o   (byp_icp),
    .byp_sel_o   (byp_sel),
    .byp_du_o    (byp_du),
    .byp_sh_o    (byp_sh)
  );

  kniq_seq #(
    .BiasWaitCyclesP(BiasWaitCyclesP),
    .SkipSearch     (SkipSearchP)
  ) u_seq (
    .clk_i,
    .rst_ni,
    .run_i          (run && !bypass),
    .restart_i      (restart),
    .hold_i         (hold),
    .search_done_i  (search_done),
    .search_fail_i  (search_fail),
    .lock_i         (lock),
    .lost_i         (lost),
    .timeout_i      (timeout),
    .settled_i      (settled),
    .sat_i          (sat),
    .en_o           (seq_en),
    .preset_o       (seq_preset),
    .search_start_o (search_start),
    .lockdet_en_o   (lockdet_en),
    .trim_en_o      (trim_en),
    .trim_clr_o     (trim_clr),
    .park_o         (park),
    .done_o         (seq_done),
    .cal_fail_o     (seq_cal_fail),
    .lol_o          (lol_set),
    .state_o        (seq_state)
  );

  kniq_bandsearch #(
    .BandBits    (BandBits),
    .ResetBand   (StartBandP),
    .SettleCycles(BandSettleCyclesP),
    .WindowCycles(BandWindowCyclesP)
  ) u_bandsearch (
    .clk_i,
    .rst_ni,
    .start_i (search_start),
    .hold_i  (hold),
    .early_i  (early_s),
    .early_n_i(early_n_s),
    .act_i    (fbact_s),
    .band_o  (search_band),
    .done_o  (search_done),
    .fail_o  (search_fail)
  );

  kniq_lockdet #(
    .WindowCycles(LockWindowCyclesP),
    .QuietWindows(LockQuietWindowsP)
  ) u_lockdet (
    .clk_i,
    .rst_ni,
    .en_i      (lockdet_en),
    .hold_i    (hold),
    .early_i   (early_s),
    .lock_o    (lock),
    .lost_o    (lost),
    .timeout_o (timeout)
  );

  kniq_trim #(
    .WaitCyclesP   (TrimWaitCyclesP),
    .MeasCyclesP   (TrimMeasCyclesP),
    .DutyStepInitP (DutyStepInitP),
    .ShiftStepInitP(ShiftStepInitP),
    .DutyStartP    (DutyStartP),
    .SpaceStartP   (SpaceStartP)
  ) u_trim (
    .clk_i,
    .rst_ni,
    .clr_i      (trim_clr),
    .en_i       (trim_en),
    .hold_i     (hold),
    .rate_i     (rate),
    .det_i      (det_i),
    .sel_o      (trim_sel),
    .duty_o     (trim_du),
    .shift_o    (trim_sh),
    .settled_o  (settled),
    .sat_o      (sat),
    .sat_rule_o (sat_rule)
  );

  // ---- Output stage: next values ----
  always_comb begin
    // Defaults: normal operation.
    band_d   = band_sel;
    icp_d    = icp_table;
    preset_d = seq_preset;
    en_d     = seq_en;
    sel_d    = trim_sel;
    du_d     = trim_du;
    sh_d     = trim_sh;

    if (bypass) begin
      band_d   = byp_band;
      icp_d    = byp_icp;
      preset_d = 1'b0;
      en_d     = 1'b1;
      sel_d    = byp_sel;
      du_d     = byp_du;
      sh_d     = byp_sh;
    end else if (park) begin
      band_d   = BandBits'(ParkBand);
      icp_d    = IcpBits'(ParkIcp);
      preset_d = 1'b1;
      en_d     = 1'b1;
      sel_d    = 2'(TrimRestSel);
      du_d     = DuMid;
      sh_d     = ShMid;
    end

    if (hold) begin
      band_d   = band_q;
      icp_d    = icp_q;
      preset_d = preset_q;
      en_d     = en_q;
      sel_d    = sel_q;
      du_d     = du_q;
      sh_d     = sh_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      band_q   <= BandBits'(ParkBand);
      icp_q    <= IcpBits'(ParkIcp);
      preset_q <= 1'b1;
      en_q     <= 1'b1;
      sel_q    <= '0;
      du_q     <= DuMid;
      sh_q     <= ShMid;
    end else begin
      band_q   <= band_d;
      icp_q    <= icp_d;
      preset_q <= preset_d;
      en_q     <= en_d;
      sel_q    <= sel_d;
      du_q     <= du_d;
      sh_q     <= sh_d;
    end
  end

  assign band_o     = band_q;
  assign icp_o      = icp_q;
  assign preset_o   = preset_q;
  assign en_o       = en_q;
  assign sel_o      = sel_q;
  assign du_o       = du_q;
  assign sh_o       = sh_q;
  assign lock_o     = lock;
  assign lol_o      = lol_sticky;
  assign cal_fail_o = seq_cal_fail;
  assign done_o     = seq_done;

  // err is read through STATUS.
  logic unused_err;
  assign unused_err = err;

endmodule
