// kniq_ctrl: KNIQ's logic, the top.
//
// What it holds
//   kniq_seq (start-up sequencer), kniq_bandsearch (band search on counts of both PFDs' EARLY,
//   aiming at half a period whatever the input's duty),
//   kniq_lockdet (lock and loss of lock), kniq_integ (duty and quadrature integrators, which
//   time-share the detector through SEL), kniq_regs (register port: modes, rate, the fixed
//   pump-current table's look-up, bypass codes, status). Every constant is kniq_pkg's; the
//   parameters below default to them and exist so that a short-schedule image for the
//   closed-loop deck can be built without a copy of the RTL.
//
// Clock and reset
//   clk_i is CKL (the input divided by 8, 250 to 500 MHz). rst_ni: asynchronous assertion; the
//   parent releases it synchronously to clk_i. Every output is a register that resets (or, for
//   the status and the read port, a function of such registers and of the fixed pump table), so
//   no output is unknown after reset. The registers that are always written before they are read
//   after a reset have no reset (a flip-flop without one is smaller and needs no tie cell): the
//   EARLY synchronizers, kniq_seq's wait and retry counts, kniq_bandsearch's trial registers and
//   kniq_lockdet's counts (each module says why at its registers). kniq_integ keeps every reset:
//   its cosim images run it without the sequencer's clear.
//
// Inputs
//   early_i from the rising PFD's EARLY flip-flop (REF domain), early_n_i from the falling PFD's
//   (REF_N domain): EarlySyncStages flip-flops each on clk_i. The band search counts both; the
//   lock detector counts early_i.
//   det_i from the comparator clocked by CKL: used as it is.
//
// Outputs (all registered in an output stage, frozen in hold mode)
//   normal: band from the search, icp = table[{rate, band}], SEL and the DAC codes (a .. d, q)
//           from the integrators, EN and PRESET from the sequencer.
//   park (a failed calibration): band ParkBand, icp ParkIcp, every DAC code 0 (q too), SEL 0,
//           PRESET 1, EN 1.
//   bypass: band, icp, DAC codes and SEL from the BYP_* registers, PRESET 0, EN 1; the sequencer
//           is stopped (Idle) and starts again from Bias when bypass is left.
//   hold: every output and every state of the sequence frozen (the register port still works).
//   lock_o: the lock detector's lock. lol_o: sticky loss of lock (STATUS.lol). done_o and
//   cal_fail_o: the sequencer's Done and Park.
module kniq_ctrl import kniq_pkg::*; #(
  parameter int unsigned DacBitsP          = kniq_pkg::DacBits,
  parameter int unsigned CodeMaxP          = kniq_pkg::CodeMax,
  parameter int unsigned BiasWaitCyclesP   = kniq_pkg::BiasWaitCycles,
  parameter int unsigned BandSettleCyclesP = kniq_pkg::BandSettleCycles,
  parameter int unsigned BandWindowCyclesP = kniq_pkg::BandWindowCycles,
  parameter int unsigned LockWindowCyclesP = kniq_pkg::LockWindowCycles,
  parameter int unsigned LockQuietWindowsP = kniq_pkg::LockQuietWindows,
  parameter int unsigned CorrWaitCyclesP   = kniq_pkg::CorrWaitCycles,
  parameter int unsigned CorrMeasCyclesP   = kniq_pkg::CorrMeasCycles,
  parameter int unsigned CorrStepInitP     = kniq_pkg::CorrStepInit,
  parameter bit          SkipSearchP       = 1'b0,  // 1: no band search, start at StartBandP
  parameter int unsigned StartBandP        = kniq_pkg::ParkBand
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  // Analog interface
  input  logic                   early_i,
  input  logic                   early_n_i,
  input  logic                   det_i,
  output logic [BandBits-1:0]    band_o,
  output logic [IcpBits-1:0]     icp_o,
  output logic                   preset_o,
  output logic                   en_o,
  output logic [1:0]             sel_o,
  output logic [DacBitsP-1:0]    dac_a_o,
  output logic [DacBitsP-1:0]    dac_b_o,
  output logic [DacBitsP-1:0]    dac_c_o,
  output logic [DacBitsP-1:0]    dac_d_o,
  output logic [DacBitsP-1:0]    dac_q_o,
  // Status
  output logic                   lock_o,
  output logic                   lol_o,
  output logic                   cal_fail_o,
  output logic                   done_o,
  // Register port
  input  logic [RegAddrBits-1:0] reg_addr_i,
  input  logic [RegDataBits-1:0] reg_wdata_i,
  input  logic                   reg_we_i,
  output logic [RegDataBits-1:0] reg_rdata_o
);

  // ---- EARLY synchronizers (the rising PFD's and the falling PFD's) ----
  logic [EarlySyncStages-1:0] early_sync_q, early_n_sync_q;
  logic                       early_s, early_n_s;

  // No reset: early_s is counted only by the band search (after its start pulse) and the lock
  // detector (while enabled), early_n_s only by the band search, all at least BiasWaitCyclesP + 2
  // edges after a reset, by which time the EarlySyncStages (2) flip-flops have been filled from
  // early_i and early_n_i.
  always_ff @(posedge clk_i) begin
    early_sync_q   <= {early_sync_q[EarlySyncStages-2:0], early_i};
    early_n_sync_q <= {early_n_sync_q[EarlySyncStages-2:0], early_n_i};
  end
  assign early_s   = early_sync_q[EarlySyncStages-1];
  assign early_n_s = early_n_sync_q[EarlySyncStages-1];

  // ---- Registers ----
  logic [1:0]          mode;
  logic                run, restart, lol_sticky, err;
  logic [BandBits-1:0] byp_band;
  logic [IcpBits-1:0]  byp_icp;
  logic [DacBitsP-1:0] byp_dac_a, byp_dac_b, byp_dac_c, byp_dac_d, byp_dac_q;
  logic [1:0]          byp_sel;
  logic [IcpBits-1:0]  icp_table;
  logic                hold, bypass;

  // ---- Sequence ----
  seq_state_e          seq_state;
  logic                seq_en, seq_preset, search_start, lockdet_en, integ_en, integ_clr;
  logic                park, seq_done, seq_cal_fail, lol_set;
  logic [BandBits-1:0] search_band;
  logic                search_done, search_fail;
  logic                lock, lost, timeout;
  logic [1:0]          integ_sel;
  logic [DacBitsP-1:0] integ_a, integ_b, integ_c, integ_d, integ_q;
  logic                settled, sat, quad_bad;
  logic [BandBits-1:0] band_sel;

  // ---- Output stage ----
  logic [BandBits-1:0] band_d, band_q;
  logic [IcpBits-1:0]  icp_d, icp_q;
  logic                preset_d, preset_q;
  logic                en_d, en_q;
  logic [1:0]          sel_d, sel_q;
  logic [DacBitsP-1:0] dac_a_d, dac_a_q, dac_b_d, dac_b_q, dac_c_d, dac_c_q, dac_d_d, dac_d_q;
  logic [DacBitsP-1:0] dac_q_d, dac_q_q;

  assign hold   = (mode == 2'(ModeHold));
  assign bypass = (mode == 2'(ModeBypass));

  // The band in normal operation: the search's (its value from reset is StartBandP, the band a
  // short image without a search starts from).
  assign band_sel = search_band;

  kniq_regs #(
    .DacBitsP(DacBitsP)
  ) u_regs (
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
    .band_out_i  (band_q),
    .icp_out_i   (icp_q),
    .dac_a_out_i (dac_a_q),
    .dac_b_out_i (dac_b_q),
    .dac_c_out_i (dac_c_q),
    .dac_d_out_i (dac_d_q),
    .dac_q_out_i (dac_q_q),
    .band_i      (band_sel),
    .icp_o       (icp_table),
    .mode_o      (mode),
    .run_o       (run),
    .restart_o   (restart),
    .lol_o       (lol_sticky),
    .err_o       (err),
    .byp_band_o  (byp_band),
    .byp_icp_o   (byp_icp),
    .byp_dac_a_o (byp_dac_a),
    .byp_dac_b_o (byp_dac_b),
    .byp_dac_c_o (byp_dac_c),
    .byp_dac_d_o (byp_dac_d),
    .byp_dac_q_o (byp_dac_q),
    .byp_sel_o   (byp_sel)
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
    .quad_bad_i     (quad_bad),
    .en_o           (seq_en),
    .preset_o       (seq_preset),
    .search_start_o (search_start),
    .lockdet_en_o   (lockdet_en),
    .integ_en_o     (integ_en),
    .integ_clr_o    (integ_clr),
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

  kniq_integ #(
    .DacBits   (DacBitsP),
    .CodeMax   (CodeMaxP),
    .WaitCycles(CorrWaitCyclesP),
    .MeasCycles(CorrMeasCyclesP),
    .StepInit  (CorrStepInitP)
  ) u_integ (
    .clk_i,
    .rst_ni,
    .clr_i     (integ_clr),
    .en_i      (integ_en),
    .hold_i    (hold),
    .det_i,
    .sel_o     (integ_sel),
    .dac_a_o   (integ_a),
    .dac_b_o   (integ_b),
    .dac_c_o   (integ_c),
    .dac_d_o   (integ_d),
    .dac_q_o   (integ_q),
    .settled_o (settled),
    .sat_o     (sat),
    .quad_bad_o(quad_bad)
  );

  // ---- Output stage: next values ----
  always_comb begin
    // Defaults: normal operation.
    band_d   = band_sel;
    icp_d    = icp_table;
    preset_d = seq_preset;
    en_d     = seq_en;
    sel_d    = integ_sel;
    dac_a_d  = integ_a;
    dac_b_d  = integ_b;
    dac_c_d  = integ_c;
    dac_d_d  = integ_d;
    dac_q_d  = integ_q;

    if (bypass) begin
      band_d   = byp_band;
      icp_d    = byp_icp;
      preset_d = 1'b0;
      en_d     = 1'b1;
      sel_d    = byp_sel;
      dac_a_d  = byp_dac_a;
      dac_b_d  = byp_dac_b;
      dac_c_d  = byp_dac_c;
      dac_d_d  = byp_dac_d;
      dac_q_d  = byp_dac_q;
    end else if (park) begin
      band_d   = BandBits'(ParkBand);
      icp_d    = IcpBits'(ParkIcp);
      preset_d = 1'b1;
      en_d     = 1'b1;
      sel_d    = '0;
      dac_a_d  = '0;
      dac_b_d  = '0;
      dac_c_d  = '0;
      dac_d_d  = '0;
      dac_q_d  = '0;
    end

    if (hold) begin
      band_d   = band_q;
      icp_d    = icp_q;
      preset_d = preset_q;
      en_d     = en_q;
      sel_d    = sel_q;
      dac_a_d  = dac_a_q;
      dac_b_d  = dac_b_q;
      dac_c_d  = dac_c_q;
      dac_d_d  = dac_d_q;
      dac_q_d  = dac_q_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      band_q   <= BandBits'(ParkBand);
      icp_q    <= IcpBits'(ParkIcp);
      preset_q <= 1'b1;
      en_q     <= 1'b0;
      sel_q    <= '0;
      dac_a_q  <= '0;
      dac_b_q  <= '0;
      dac_c_q  <= '0;
      dac_d_q  <= '0;
      dac_q_q  <= '0;
    end else begin
      band_q   <= band_d;
      icp_q    <= icp_d;
      preset_q <= preset_d;
      en_q     <= en_d;
      sel_q    <= sel_d;
      dac_a_q  <= dac_a_d;
      dac_b_q  <= dac_b_d;
      dac_c_q  <= dac_c_d;
      dac_d_q  <= dac_d_d;
      dac_q_q  <= dac_q_d;
    end
  end

  assign band_o     = band_q;
  assign icp_o      = icp_q;
  assign preset_o   = preset_q;
  assign en_o       = en_q;
  assign sel_o      = sel_q;
  assign dac_a_o    = dac_a_q;
  assign dac_b_o    = dac_b_q;
  assign dac_c_o    = dac_c_q;
  assign dac_d_o    = dac_d_q;
  assign dac_q_o    = dac_q_q;
  assign lock_o     = lock;
  assign lol_o      = lol_sticky;
  assign cal_fail_o = seq_cal_fail;
  assign done_o     = seq_done;

  // err is read through STATUS.
  logic unused_err;
  assign unused_err = err;

endmodule
