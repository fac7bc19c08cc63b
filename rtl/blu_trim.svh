// Placeholder, hand-written until model/trimgen replaces it with values generated from the corners' tables.
// BAND_TYP: band typical silicon picks for N = 20..16; TRIM_PW: pw for band - band_typ(N) = +3..-4;
// CNT_EXP: divider count in the 16-cycle search window at N x f_ref for N = 20..16.
localparam logic [19:0] BAND_TYP = {4'd8, 4'd7, 4'd7, 4'd7, 4'd7};
localparam logic [23:0] TRIM_PW  = {3'd2, 3'd2, 3'd3, 3'd3, 3'd3, 3'd4, 3'd4, 3'd5};
localparam logic [39:0] CNT_EXP  = {8'd8, 8'd8, 8'd8, 8'd8, 8'd8};
