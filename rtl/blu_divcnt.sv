// Free-running count of div_out's rising edges, in the divider's domain.
// The search never clears it: the ref domain reads it while div_rst holds the divider (so the count stands
// still) at the window's start and three cycles after its end, and takes the difference modulo 256.
module blu_divcnt (
    input  logic       div_clk,
    input  logic       rst_n_div,
    output logic [7:0] cnt
);
    always_ff @(posedge div_clk or negedge rst_n_div) begin
        if (!rst_n_div) cnt <= 8'd0;
        else            cnt <= cnt + 8'd1;
    end
endmodule
