// Reset synchroniser: asynchronous assert, release after two edges of the domain's own clock.
module blu_rst_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);
    logic s1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1         <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            s1         <= 1'b1;
            rst_n_sync <= s1;
        end
    end
endmodule
