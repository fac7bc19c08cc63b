// Reference watchdog (R9). A Gray counter in the ref domain advances on every reference edge; the divider's
// domain samples it on div_clk's falling edge and compares it at the rising edge, half a period later, with
// the sample before. WD_QUIET samples in a row without a move raise ref_lost (it gates lock and holds the PFD
// outside the ref domain): 2.5 to 3.5 divider periods after the last reference edge, while one missing edge
// leaves at most one still sample. ref_lost falls only after the ref domain has seen it and acknowledged
// (four-phase handshake) and the reference moves again, so lock never rises in between.
module blu_wdog #(
    parameter int WD_QUIET = 2
) (
    input  logic ref_clk,
    input  logic rst_n_ref,
    input  logic div_clk,
    input  logic rst_n_div,
    input  logic ack,        // ref domain: ref_lost seen and acted on
    output logic ref_lost    // div domain level
);
    logic [3:0] bin_ref, gray_ref, gray_s, gray_p;
    logic       ack_div, still;
    logic [1:0] quiet;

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

    // div domain: the Gray count on the falling edge, and the sample before it. One bit changes at a time,
    // and half a period settles gray_s before the rising-edge flops read it (as in blu_act).
    always_ff @(negedge div_clk or negedge rst_n_div) begin
        if (!rst_n_div) begin
            gray_s <= 4'd0;
            gray_p <= 4'd0;
        end else begin
            gray_s <= gray_ref;
            gray_p <= gray_s;
        end
    end
    assign still = (gray_s == gray_p);

    blu_sync #(.W(1)) u_sa (.clk(div_clk), .rst_n(rst_n_div), .d(ack), .q(ack_div));

    // still samples in a row
    always_ff @(posedge div_clk or negedge rst_n_div) begin
        if (!rst_n_div) begin
            quiet    <= 2'd0;
            ref_lost <= 1'b0;
        end else begin
            if (!still)                        quiet <= 2'd0;
            else if (quiet != 2'(WD_QUIET))    quiet <= quiet + 2'd1;
            if (still && quiet == 2'(WD_QUIET - 1)) ref_lost <= 1'b1;
            else if (ack_div && !still)             ref_lost <= 1'b0;
        end
    end
endmodule
