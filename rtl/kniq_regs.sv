// kniq_regs: KNIQ's register block.
//
// Port: reg_addr_i (RegAddrBits = 6 bits), reg_wdata_i (8 bits), reg_we_i: a write at the clock's
// rising edge while reg_we_i is high. reg_rdata_o is a register: at each rising edge it takes the
// register at reg_addr_i as it stands before that edge's write, so a read has one cycle of latency
// (address presented in cycle n, its data on reg_rdata_o in cycle n + 1). A read has no side
// effect (no read strobe).
//
// Register map (addresses are kniq_pkg's Addr*; "ro" is read-only, "wo" write-only)
//   addr  name         access  bits    reset  field
//   0     CTRL         rw      [1:0]   0      MODE: 0 normal, 1 hold (every code and every state
//                                             of the sequence frozen), 2 bypass (codes from the
//                                             BYP_* registers), 3 refused
//                              [2]     1      RUN: 1 runs the sequence (from reset), 0 stops it
//                              [7:3]   0      must be 0
//   1     RATE         rw      [1:0]   3      rate field of the pump-current table: 0 = 2.0-2.5
//                                             GHz, 1 = 2.5-3.0, 2 = 3.0-3.5, 3 = 3.5-4.0 GHz
//   2     STATUS       ro      [0] lock, [1] lol (sticky: a loss of lock since it was last
//                              cleared), [2] done, [3] cal_fail, [4] err (sticky: a write was
//                              refused), [5] edge (the last band search ended at an end band
//                              still early or late at VMID)
//   3     CLEAR        wo      [0] clears err, [1] clears lol, [2] restarts the calibration,
//                              [3] clears TRIM_STATUS's saturation record; reads 0
//   4     BYP_BAND     rw      [3:0]   8      band code in bypass
//   5     BYP_ICP      rw      [3:0]   0      pump code in bypass
//   6     BYP_SEL      rw      [1:0]   0      SEL in bypass
//   7     BAND         ro      [3:0]          band code at the outputs
//   8     ICP          ro      [3:0]          pump code at the outputs
//   9     TBL_IDX      rw      [5:0]   0      pump-table index {rate[1:0], band[3:0]}
//   10    TBL_DATA     ro      [3:0]          the pump-table entry at TBL_IDX (kniq_pkg's
//                                             IcpTable, from kniq_icp_table.svh; fixed, a write
//                                             is refused)
//   11    STATE        ro      [2:0]          sequencer state (kniq_pkg's seq_state_e)
//   12    TRIM_STATUS  ro      [0]            settled: the trim's settled_o (live)
//                              [1]     0      sat: sticky, a saturation of the trim since the
//                                             record was last cleared (CLEAR bit 3)
//                              [3:2]   0      sat_rule: the trim's rule of the last saturation
//                                             (1 a search cut short by its range, 2 a chop
//                                             state's own sums clipped, 3 the means' sums
//                                             clipped; 0 none recorded)
//   13    DET          ro      [3:0]          DET[3:0] as the logic sees it (det_i at the edge)
//   14    SEL          ro      [1:0]          SEL at the outputs
//   16+2k BYP_DUk_LO   rw      [7:0]   0      k = 0..3: bits 7:0 of DUk in bypass. A write waits
//                                             in DUk's staging register; the code does not move.
//   17+2k BYP_DUk_HI   rw      [0]     1      bit 8 of DUk in bypass. A write commits the 9-bit
//                                             code {HI[0], staged low byte} at once; [7:1] must
//                                             be 0. Reads of LO and HI give the committed code.
//   24+k  BYP_SHk      rw      [6:0]   64     SHk in bypass; [7] must be 0
//   32+2k DUk_LO       ro      [7:0]          bits 7:0 of DUk at the outputs
//   33+2k DUk_HI       ro      [0]            bit 8 of DUk at the outputs
//   40+k  SHk          ro      [6:0]          SHk at the outputs
//   others             refused on write, read 0
// Order of a bypass duty write: low byte, then high byte; the 9-bit code reaches the output
// stage only at the high byte's write, so the DAC never passes through a code that mixes the old
// and the new code's bytes. The reset bypass codes are the middles (DU 256 = HI 1, LO 0; SH 64).
// The two bytes of DUk at the outputs are read at two addresses, not at once: while the trim
// moves the code, read them in hold mode (MODE 1) or once settled for a consistent pair.
// A refused write changes no register and sets err. A write is refused when its address is
// read-only or unmapped, or when its value does not fit the field: any bit set above the field,
// or MODE = 3. Nothing is ever clipped to fit.
//
// Pump-table look-up: icp_o = table[{rate, band_i}], combinational. The table is fixed in the
// RTL: a constant look-up of kniq_pkg's IcpTable (the model's design-time codes, generated into
// kniq_icp_table.svh), no register. Bypass (BYP_ICP) still sets any pump code.
module kniq_regs import kniq_pkg::*; (
  input  logic                       clk_i,
  input  logic                       rst_ni,
  // Register port
  input  logic [RegAddrBits-1:0]     reg_addr_i,
  input  logic [RegDataBits-1:0]     reg_wdata_i,
  input  logic                       reg_we_i,
  output logic [RegDataBits-1:0]     reg_rdata_o,
  // Status in
  input  logic                       lock_i,
  input  logic                       lol_set_i,
  input  logic                       done_i,
  input  logic                       cal_fail_i,
  input  logic                       edge_i,
  input  seq_state_e                 state_i,
  input  logic                       settled_i,
  input  logic                       sat_i,
  input  logic [1:0]                 sat_rule_i,
  input  logic [3:0]                 det_i,
  input  logic [BandBits-1:0]        band_out_i,
  input  logic [IcpBits-1:0]         icp_out_i,
  input  logic [1:0]                 sel_out_i,
  input  logic [4*TrimDutyBits-1:0]  du_out_i,
  input  logic [4*TrimShiftBits-1:0] sh_out_i,
  // Table look-up
  input  logic [BandBits-1:0]        band_i,
  output logic [IcpBits-1:0]         icp_o,
  // Controls out
  output logic [1:0]                 mode_o,
  output logic                       run_o,
  output logic [RateBits-1:0]        rate_o,
  output logic                       restart_o,
  output logic                       lol_o,
  output logic                       err_o,
  output logic [BandBits-1:0]        byp_band_o,
  output logic [IcpBits-1:0]         byp_icp_o,
  output logic [1:0]                 byp_sel_o,
  output logic [4*TrimDutyBits-1:0]  byp_du_o,
  output logic [4*TrimShiftBits-1:0] byp_sh_o
);

  localparam int unsigned TblIdxBits = RateBits + BandBits;
  localparam int unsigned DuBits     = TrimDutyBits;
  localparam int unsigned ShBits     = TrimShiftBits;
  localparam logic [DuBits-1:0] DuMid = DuBits'(1 << (DuBits - 1));
  localparam logic [ShBits-1:0] ShMid = ShBits'(1 << (ShBits - 1));

  // Registers.
  logic [1:0]            mode_d, mode_q;
  logic                  run_d, run_q;
  logic [RateBits-1:0]   rate_d, rate_q;
  logic                  lol_d, lol_q;
  logic                  err_d, err_q;
  logic                  restart_d, restart_q;
  logic                  tsat_d, tsat_q;           // TRIM_STATUS.sat record
  logic [1:0]            trule_d, trule_q;         // TRIM_STATUS.sat_rule record
  logic [BandBits-1:0]   byp_band_d, byp_band_q;
  logic [IcpBits-1:0]    byp_icp_d, byp_icp_q;
  logic [1:0]            byp_sel_d, byp_sel_q;
  logic [3:0][DuBits-1:0] byp_du_d, byp_du_q;      // {DU3, DU2, DU1, DU0} in bypass
  logic [3:0][7:0]        du_lo_d, du_lo_q;        // staged low bytes
  logic [3:0][ShBits-1:0] byp_sh_d, byp_sh_q;      // {SH3, SH2, SH1, SH0} in bypass
  logic [TblIdxBits-1:0] tbl_idx_d, tbl_idx_q;
  logic [RegDataBits-1:0] rdata_d, rdata_q;

  // The table entry at an index {rate, band}: kniq_pkg's IcpTable, entry i at bits [4i +: 4].
  function automatic logic [IcpBits-1:0] icp_entry(logic [TblIdxBits-1:0] idx);
    return IcpTable[IcpBits*idx +: IcpBits];
  endfunction

  // True when wdata has no bit set at or above bit n.
  function automatic logic fits(logic [RegDataBits-1:0] v, int unsigned n);
    return (v >> n) == '0;
  endfunction

  // The address split for the code registers: a block of 8 at AddrBypDu, 4 at AddrBypSh, 8 at
  // AddrDu, 4 at AddrSh (each base a multiple of 8: the low bits pick the code).
  logic [RegAddrBits-1:0] addr;
  logic [1:0]             du_k, sh_k;
  logic                   du_hi;
  assign addr  = reg_addr_i;
  assign du_k  = addr[2:1];
  assign du_hi = addr[0];
  assign sh_k  = addr[1:0];

  logic in_byp_du, in_byp_sh, in_du, in_sh;
  assign in_byp_du = (addr >> 3) == RegAddrBits'(AddrBypDu >> 3);
  assign in_byp_sh = (addr >> 2) == RegAddrBits'(AddrBypSh >> 2);
  assign in_du     = (addr >> 3) == RegAddrBits'(AddrDu >> 3);
  assign in_sh     = (addr >> 2) == RegAddrBits'(AddrSh >> 2);

  always_comb begin
    // Defaults: hold every register; restart is a one-cycle pulse.
    mode_d     = mode_q;
    run_d      = run_q;
    rate_d     = rate_q;
    lol_d      = lol_q | lol_set_i;
    err_d      = err_q;
    restart_d  = 1'b0;
    tsat_d     = tsat_q | sat_i;
    trule_d    = sat_i ? sat_rule_i : trule_q;
    byp_band_d = byp_band_q;
    byp_icp_d  = byp_icp_q;
    byp_sel_d  = byp_sel_q;
    byp_du_d   = byp_du_q;
    du_lo_d    = du_lo_q;
    byp_sh_d   = byp_sh_q;
    tbl_idx_d  = tbl_idx_q;

    if (reg_we_i) begin
      if (in_byp_du) begin
        if (!du_hi) begin
          du_lo_d[du_k] = reg_wdata_i;
        end else if (fits(reg_wdata_i, DuBits - 8)) begin
          byp_du_d[du_k] = {reg_wdata_i[DuBits-9:0], du_lo_q[du_k]};
        end else begin
          err_d = 1'b1;
        end
      end else if (in_byp_sh) begin
        if (fits(reg_wdata_i, ShBits)) begin
          byp_sh_d[sh_k] = reg_wdata_i[ShBits-1:0];
        end else begin
          err_d = 1'b1;
        end
      end else begin
        unique case (int'(addr))
          AddrCtrl: begin
            if (fits(reg_wdata_i, 3) && (reg_wdata_i[1:0] != 2'd3)) begin
              mode_d = reg_wdata_i[1:0];
              run_d  = reg_wdata_i[2];
            end else begin
              err_d = 1'b1;
            end
          end
          AddrRate: begin
            if (fits(reg_wdata_i, RateBits)) begin
              rate_d = reg_wdata_i[RateBits-1:0];
            end else begin
              err_d = 1'b1;
            end
          end
          AddrClear: begin
            if (fits(reg_wdata_i, 4)) begin
              if (reg_wdata_i[0]) begin
                err_d = 1'b0;
              end
              if (reg_wdata_i[1]) begin
                lol_d = lol_set_i;
              end
              restart_d = reg_wdata_i[2];
              if (reg_wdata_i[3]) begin
                tsat_d  = sat_i;
                trule_d = sat_i ? sat_rule_i : 2'd0;
              end
            end else begin
              err_d = 1'b1;
            end
          end
          AddrBypBand: begin
            if (fits(reg_wdata_i, BandBits)) begin
              byp_band_d = reg_wdata_i[BandBits-1:0];
            end else begin
              err_d = 1'b1;
            end
          end
          AddrBypIcp: begin
            if (fits(reg_wdata_i, IcpBits)) begin
              byp_icp_d = reg_wdata_i[IcpBits-1:0];
            end else begin
              err_d = 1'b1;
            end
          end
          AddrBypSel: begin
            if (fits(reg_wdata_i, 2)) begin
              byp_sel_d = reg_wdata_i[1:0];
            end else begin
              err_d = 1'b1;
            end
          end
          AddrTblIdx: begin
            if (fits(reg_wdata_i, TblIdxBits)) begin
              tbl_idx_d = reg_wdata_i[TblIdxBits-1:0];
            end else begin
              err_d = 1'b1;
            end
          end
          default: begin
            // Read-only (TBL_DATA too: the table is fixed) or unmapped.
            err_d = 1'b1;
          end
        endcase
      end
    end
  end

  // Read mux: the register at reg_addr_i, taken into rdata_q at the edge.
  logic [DuBits-1:0] du_out_k, byp_du_k;
  logic [ShBits-1:0] sh_out_k;
  assign du_out_k = du_out_i[DuBits*du_k +: DuBits];
  assign sh_out_k = sh_out_i[ShBits*sh_k +: ShBits];
  assign byp_du_k = byp_du_q[du_k];

  always_comb begin
    rdata_d = '0;
    if (in_byp_du) begin
      rdata_d = du_hi ? RegDataBits'(byp_du_k[DuBits-1:8]) : byp_du_k[7:0];
    end else if (in_byp_sh) begin
      rdata_d = RegDataBits'(byp_sh_q[sh_k]);
    end else if (in_du) begin
      rdata_d = du_hi ? RegDataBits'(du_out_k[DuBits-1:8]) : du_out_k[7:0];
    end else if (in_sh) begin
      rdata_d = RegDataBits'(sh_out_k);
    end else begin
      unique case (int'(addr))
        AddrCtrl:       rdata_d = RegDataBits'({run_q, mode_q});
        AddrRate:       rdata_d = RegDataBits'(rate_q);
        AddrStatus:     rdata_d = RegDataBits'({edge_i, err_q, cal_fail_i, done_i, lol_q, lock_i});
        AddrBypBand:    rdata_d = RegDataBits'(byp_band_q);
        AddrBypIcp:     rdata_d = RegDataBits'(byp_icp_q);
        AddrBypSel:     rdata_d = RegDataBits'(byp_sel_q);
        AddrBand:       rdata_d = RegDataBits'(band_out_i);
        AddrIcp:        rdata_d = RegDataBits'(icp_out_i);
        AddrTblIdx:     rdata_d = RegDataBits'(tbl_idx_q);
        AddrTblData:    rdata_d = RegDataBits'(icp_entry(tbl_idx_q));
        AddrState:      rdata_d = RegDataBits'(state_i);
        AddrTrimStatus: rdata_d = RegDataBits'({trule_q, tsat_q, settled_i});
        AddrDet:        rdata_d = RegDataBits'(det_i);
        AddrSel:        rdata_d = RegDataBits'(sel_out_i);
        default:        rdata_d = '0;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q     <= 2'(ModeNormal);
      run_q      <= 1'b1;
      rate_q     <= RateBits'(RateReset);
      lol_q      <= 1'b0;
      err_q      <= 1'b0;
      restart_q  <= 1'b0;
      tsat_q     <= 1'b0;
      trule_q    <= 2'd0;
      byp_band_q <= BandBits'(ParkBand);
      byp_icp_q  <= IcpBits'(ParkIcp);
      byp_sel_q  <= '0;
      byp_du_q   <= {4{DuMid}};
      du_lo_q    <= {4{DuMid[7:0]}};
      byp_sh_q   <= {4{ShMid}};
      tbl_idx_q  <= '0;
      rdata_q    <= '0;
    end else begin
      mode_q     <= mode_d;
      run_q      <= run_d;
      rate_q     <= rate_d;
      lol_q      <= lol_d;
      err_q      <= err_d;
      restart_q  <= restart_d;
      tsat_q     <= tsat_d;
      trule_q    <= trule_d;
      byp_band_q <= byp_band_d;
      byp_icp_q  <= byp_icp_d;
      byp_sel_q  <= byp_sel_d;
      byp_du_q   <= byp_du_d;
      du_lo_q    <= du_lo_d;
      byp_sh_q   <= byp_sh_d;
      tbl_idx_q  <= tbl_idx_d;
      rdata_q    <= rdata_d;
    end
  end

  assign icp_o = icp_entry({rate_q, band_i});

  assign reg_rdata_o = rdata_q;
  assign mode_o      = mode_q;
  assign run_o       = run_q;
  assign rate_o      = rate_q;
  assign restart_o   = restart_q;
  assign lol_o       = lol_q;
  assign err_o       = err_q;
  assign byp_band_o  = byp_band_q;
  assign byp_icp_o   = byp_icp_q;
  assign byp_sel_o   = byp_sel_q;
  assign byp_du_o    = byp_du_q;
  assign byp_sh_o    = byp_sh_q;

endmodule
