// kniq_icp_table.svh: reset values of the pump-current table (ICP code by rate and band).
// First cut, written by hand: ICP code 6 in every entry, the code that the closed loop was
// designed with at 4 GHz, band 3, tt (the datasheet's loop design). To be replaced by the file
// that the model's table generator writes in the same format.
//
// Format (kept by any generator): four localparams IcpTableRate0 .. IcpTableRate3 (rate field 0 to
// 3: 2.0-2.5, 2.5-3.0, 3.0-3.5, 3.5-4.0 GHz), each a concatenation of sixteen 4-bit decimal
// literals, band 15 first and band 0 last, one localparam a line, nothing else but comments.
localparam logic [63:0] IcpTableRate0 = {4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6};
localparam logic [63:0] IcpTableRate1 = {4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6};
localparam logic [63:0] IcpTableRate2 = {4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6};
localparam logic [63:0] IcpTableRate3 = {4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6};
