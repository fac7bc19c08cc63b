// Reference watchdog (R9). A Gray counter in the ref domain advances on every reference edge; the divider's
// domain synchronises it and counts its own edges since the value last moved. At WD_PERIODS edges without a
// move, ref_lost rises at once (it gates lock and holds the PFD outside the ref domain). ref_lost falls only
// after the ref domain has seen it and acknowledged (four-phase handshake), so lock never rises in between.
module blu_wdog #(
    parameter int WD_PERIODS = 4
) (
    input  logic ref_clk,
    input  logic rst_n_ref,
    input  logic div_clk,
    input  logic rst_n_div,
    input  logic ack,        // ref domain: ref_lost seen and acted on
    output logic ref_lost    // div domain level
);
    logic [3:0] bin_ref, gray_ref, gray_div, gray_old;
    logic       ack_div;
    logic [2:0] quiet;

    // ref domain: 4-bit Gray counter
    always_ff @(posedge ref_clk or negedge rst_n_ref) begin
        if (!rst_n_ref) begin
            bin_ref  <= 4'd0;
            gray_ref <= 4'd0;
        end else begin
            bin_ref  <= bin_ref + 4'd1;
            gray_ref <= (bin_ref + 4'd1) ^ ((bin_ref + 4'd1) >> 1);
        end
    end

    // into the div domain
    blu_sync #(.W(4)) u_sg (.clk(div_clk), .rst_n(rst_n_div), .d(gray_ref), .q(gray_div));
    blu_sync #(.W(1)) u_sa (.clk(div_clk), .rst_n(rst_n_div), .d(ack), .q(ack_div));

    // divider periods without a reference edge
    always_ff @(posedge div_clk or negedge rst_n_div) begin
        if (!rst_n_div) begin
            gray_old <= 4'd0;
            quiet    <= 3'd0;
            ref_lost <= 1'b0;
        end else begin
            gray_old <= gray_div;
            if (gray_div != gray_old)          quiet <= 3'd0;
            else if (quiet != 3'(WD_PERIODS))  quiet <= quiet + 3'd1;
            if (gray_div == gray_old && quiet == 3'(WD_PERIODS - 1)) ref_lost <= 1'b1;
            else if (ack_div && quiet != 3'(WD_PERIODS))            ref_lost <= 1'b0;
        end
    end
endmodule
