// kniq_regs: KNIQ's register block.
//
// Port: reg_addr_i (5 bits), reg_wdata_i (8 bits), reg_we_i: a write at the clock's rising edge
// while reg_we_i is high. reg_rdata_o is the register at reg_addr_i, combinational (no read
// strobe, no side effect of a read).
//
// Register map (addresses are kniq_pkg's Addr*; "ro" is read-only, "wo" write-only)
//   addr name      access  bits    reset  field
//   0    CTRL      rw      [1:0]   0      MODE: 0 normal, 1 hold (every code and every state of the
//                                         sequence frozen), 2 bypass (codes from the BYP_*
//                                         registers), 3 refused
//                          [2]     1      RUN: 1 runs the sequence (from reset), 0 stops it
//                          [7:3]   0      must be 0
//   1    RATE      rw      [1:0]   3      rate field of the pump-current table: 0 = 2.0-2.5 GHz,
//                                         1 = 2.5-3.0, 2 = 3.0-3.5, 3 = 3.5-4.0 GHz
//   2    STATUS    ro      [0] lock, [1] lol (sticky: a loss of lock since it was last cleared),
//                          [2] done, [3] cal_fail, [4] err (sticky: a write was refused),
//                          [5] edge (the last band search ended at an end band still early or
//                          late at VMID)
//   3    CLEAR     wo      [0] clears err, [1] clears lol, [2] restarts the calibration; reads 0
//   4    BYP_BAND  rw      [3:0]   8      band code in bypass
//   5    BYP_ICP   rw      [3:0]   0      pump code in bypass
//   6-9  BYP_DAC_A..D rw   [5:0]   0      DAC codes in bypass, sign-magnitude {S, D4..D0}
//   10   BYP_SEL   rw      [1:0]   0      detector select in bypass
//   11   BAND      ro      band code at the outputs
//   12   ICP       ro      pump code at the outputs
//   13-16 DAC_A..D ro      DAC codes at the outputs
//   17   TBL_IDX   rw      [5:0]   0      pump-table index {rate[1:0], band[3:0]}
//   18   TBL_DATA  ro      [3:0]          the pump-table entry at TBL_IDX (kniq_pkg's IcpTable,
//                                         from kniq_icp_table.svh; fixed, a write is refused)
//   19   STATE     ro      [2:0]          sequencer state (kniq_pkg's seq_state_e)
//   20   DAC_Q     ro      quadrature DAC code at the outputs
//   21   BYP_DAC_Q rw      [5:0]   0      quadrature DAC code in bypass
//   others         refused on write, read 0
// A refused write changes no register and sets err. A write is refused when its address is
// read-only or unmapped, or when its value does not fit the field: any bit set above the field,
// or MODE = 3. Nothing is ever clipped to fit.
//
// Pump-table look-up: icp_o = table[{rate, band_i}], combinational. The table is fixed in the
// RTL: a constant look-up of kniq_pkg's IcpTable (the model's design-time codes, generated into
// kniq_icp_table.svh), no register. Bypass (BYP_ICP) still sets any pump code.
module kniq_regs import kniq_pkg::*; #(
  parameter int unsigned DacBitsP = kniq_pkg::DacBits
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  // Register port
  input  logic [RegAddrBits-1:0] reg_addr_i,
  input  logic [RegDataBits-1:0] reg_wdata_i,
  input  logic                   reg_we_i,
  output logic [RegDataBits-1:0] reg_rdata_o,
  // Status in
  input  logic                   lock_i,
  input  logic                   lol_set_i,
  input  logic                   done_i,
  input  logic                   cal_fail_i,
  input  logic                   edge_i,
  input  seq_state_e             state_i,
  input  logic [BandBits-1:0]    band_out_i,
  input  logic [IcpBits-1:0]     icp_out_i,
  input  logic [DacBitsP-1:0]     dac_a_out_i,
  input  logic [DacBitsP-1:0]     dac_b_out_i,
  input  logic [DacBitsP-1:0]     dac_c_out_i,
  input  logic [DacBitsP-1:0]     dac_d_out_i,
  input  logic [DacBitsP-1:0]     dac_q_out_i,
  // Table look-up
  input  logic [BandBits-1:0]    band_i,
  output logic [IcpBits-1:0]     icp_o,
  // Controls out
  output logic [1:0]             mode_o,
  output logic                   run_o,
  output logic                   restart_o,
  output logic                   lol_o,
  output logic                   err_o,
  output logic [BandBits-1:0]    byp_band_o,
  output logic [IcpBits-1:0]     byp_icp_o,
  output logic [DacBitsP-1:0]     byp_dac_a_o,
  output logic [DacBitsP-1:0]     byp_dac_b_o,
  output logic [DacBitsP-1:0]     byp_dac_c_o,
  output logic [DacBitsP-1:0]     byp_dac_d_o,
  output logic [DacBitsP-1:0]     byp_dac_q_o,
  output logic [1:0]             byp_sel_o
);

  localparam int unsigned TblIdxBits = RateBits + BandBits;

  // Registers.
  logic [1:0]            mode_d, mode_q;
  logic                  run_d, run_q;
  logic [RateBits-1:0]   rate_d, rate_q;
  logic                  lol_d, lol_q;
  logic                  err_d, err_q;
  logic                  restart_d, restart_q;
  logic [BandBits-1:0]   byp_band_d, byp_band_q;
  logic [IcpBits-1:0]    byp_icp_d, byp_icp_q;
  logic [DacBitsP-1:0]    byp_dac_a_d, byp_dac_a_q;
  logic [DacBitsP-1:0]    byp_dac_b_d, byp_dac_b_q;
  logic [DacBitsP-1:0]    byp_dac_c_d, byp_dac_c_q;
  logic [DacBitsP-1:0]    byp_dac_d_d, byp_dac_d_q;
  logic [DacBitsP-1:0]    byp_dac_q_d, byp_dac_q_q;
  logic [1:0]            byp_sel_d, byp_sel_q;
  logic [TblIdxBits-1:0] tbl_idx_d, tbl_idx_q;

  // The table entry at an index {rate, band}: kniq_pkg's IcpTable, entry i at bits [4i +: 4].
  function automatic logic [IcpBits-1:0] icp_entry(logic [TblIdxBits-1:0] idx);
    return IcpTable[IcpBits*idx +: IcpBits];
  endfunction

  // True when wdata has no bit set at or above bit n.
  function automatic logic fits(logic [RegDataBits-1:0] v, int unsigned n);
    return (v >> n) == '0;
  endfunction

  always_comb begin
    // Defaults: hold every register; restart is a one-cycle pulse.
    mode_d      = mode_q;
    run_d       = run_q;
    rate_d      = rate_q;
    lol_d       = lol_q | lol_set_i;
    err_d       = err_q;
    restart_d   = 1'b0;
    byp_band_d  = byp_band_q;
    byp_icp_d   = byp_icp_q;
    byp_dac_a_d = byp_dac_a_q;
    byp_dac_b_d = byp_dac_b_q;
    byp_dac_c_d = byp_dac_c_q;
    byp_dac_d_d = byp_dac_d_q;
    byp_dac_q_d = byp_dac_q_q;
    byp_sel_d   = byp_sel_q;
    tbl_idx_d   = tbl_idx_q;

    if (reg_we_i) begin
      unique case (int'(reg_addr_i))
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
          if (fits(reg_wdata_i, 3)) begin
            if (reg_wdata_i[0]) begin
              err_d = 1'b0;
            end
            if (reg_wdata_i[1]) begin
              lol_d = lol_set_i;
            end
            restart_d = reg_wdata_i[2];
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
        AddrBypDacA: begin
          if (fits(reg_wdata_i, DacBitsP)) begin
            byp_dac_a_d = reg_wdata_i[DacBitsP-1:0];
          end else begin
            err_d = 1'b1;
          end
        end
        AddrBypDacB: begin
          if (fits(reg_wdata_i, DacBitsP)) begin
            byp_dac_b_d = reg_wdata_i[DacBitsP-1:0];
          end else begin
            err_d = 1'b1;
          end
        end
        AddrBypDacC: begin
          if (fits(reg_wdata_i, DacBitsP)) begin
            byp_dac_c_d = reg_wdata_i[DacBitsP-1:0];
          end else begin
            err_d = 1'b1;
          end
        end
        AddrBypDacD: begin
          if (fits(reg_wdata_i, DacBitsP)) begin
            byp_dac_d_d = reg_wdata_i[DacBitsP-1:0];
          end else begin
            err_d = 1'b1;
          end
        end
        AddrBypDacQ: begin
          if (fits(reg_wdata_i, DacBitsP)) begin
            byp_dac_q_d = reg_wdata_i[DacBitsP-1:0];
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

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q      <= 2'(ModeNormal);
      run_q       <= 1'b1;
      rate_q      <= RateBits'(RateReset);
      lol_q       <= 1'b0;
      err_q       <= 1'b0;
      restart_q   <= 1'b0;
      byp_band_q  <= BandBits'(ParkBand);
      byp_icp_q   <= IcpBits'(ParkIcp);
      byp_dac_a_q <= '0;
      byp_dac_b_q <= '0;
      byp_dac_c_q <= '0;
      byp_dac_d_q <= '0;
      byp_dac_q_q <= '0;
      byp_sel_q   <= '0;
      tbl_idx_q   <= '0;
    end else begin
      mode_q      <= mode_d;
      run_q       <= run_d;
      rate_q      <= rate_d;
      lol_q       <= lol_d;
      err_q       <= err_d;
      restart_q   <= restart_d;
      byp_band_q  <= byp_band_d;
      byp_icp_q   <= byp_icp_d;
      byp_dac_a_q <= byp_dac_a_d;
      byp_dac_b_q <= byp_dac_b_d;
      byp_dac_c_q <= byp_dac_c_d;
      byp_dac_d_q <= byp_dac_d_d;
      byp_dac_q_q <= byp_dac_q_d;
      byp_sel_q   <= byp_sel_d;
      tbl_idx_q   <= tbl_idx_d;
    end
  end

  assign icp_o = icp_entry({rate_q, band_i});

  // Read mux.
  always_comb begin
    reg_rdata_o = '0;
    unique case (int'(reg_addr_i))
      AddrCtrl:    reg_rdata_o = RegDataBits'({run_q, mode_q});
      AddrRate:    reg_rdata_o = RegDataBits'(rate_q);
      AddrStatus:  reg_rdata_o = RegDataBits'({edge_i, err_q, cal_fail_i, done_i, lol_q, lock_i});
      AddrBypBand: reg_rdata_o = RegDataBits'(byp_band_q);
      AddrBypIcp:  reg_rdata_o = RegDataBits'(byp_icp_q);
      AddrBypDacA: reg_rdata_o = RegDataBits'(byp_dac_a_q);
      AddrBypDacB: reg_rdata_o = RegDataBits'(byp_dac_b_q);
      AddrBypDacC: reg_rdata_o = RegDataBits'(byp_dac_c_q);
      AddrBypDacD: reg_rdata_o = RegDataBits'(byp_dac_d_q);
      AddrBypSel:  reg_rdata_o = RegDataBits'(byp_sel_q);
      AddrBand:    reg_rdata_o = RegDataBits'(band_out_i);
      AddrIcp:     reg_rdata_o = RegDataBits'(icp_out_i);
      AddrDacA:    reg_rdata_o = RegDataBits'(dac_a_out_i);
      AddrDacB:    reg_rdata_o = RegDataBits'(dac_b_out_i);
      AddrDacC:    reg_rdata_o = RegDataBits'(dac_c_out_i);
      AddrDacD:    reg_rdata_o = RegDataBits'(dac_d_out_i);
      AddrTblIdx:  reg_rdata_o = RegDataBits'(tbl_idx_q);
      AddrTblData: reg_rdata_o = RegDataBits'(icp_entry(tbl_idx_q));
      AddrState:   reg_rdata_o = RegDataBits'(state_i);
      AddrDacQ:    reg_rdata_o = RegDataBits'(dac_q_out_i);
      AddrBypDacQ: reg_rdata_o = RegDataBits'(byp_dac_q_q);
      default:     reg_rdata_o = '0;
    endcase
  end

  assign mode_o      = mode_q;
  assign run_o       = run_q;
  assign restart_o   = restart_q;
  assign lol_o       = lol_q;
  assign err_o       = err_q;
  assign byp_band_o  = byp_band_q;
  assign byp_icp_o   = byp_icp_q;
  assign byp_dac_a_o = byp_dac_a_q;
  assign byp_dac_b_o = byp_dac_b_q;
  assign byp_dac_c_o = byp_dac_c_q;
  assign byp_dac_d_o = byp_dac_d_q;
  assign byp_dac_q_o = byp_dac_q_q;
  assign byp_sel_o   = byp_sel_q;

endmodule
