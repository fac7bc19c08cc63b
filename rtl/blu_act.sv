// Dead-zone activity, one reading per PFD comparison. The PFD compares on every other reference edge (the
// reference divide-by-2 rises on the first edge after pfd_rst falls, then on every second one: the "A"
// edges). aup/adn are sampled through two flops at the "B" edges in between, 4 ns from any PFD edge, and
// dz_clr rises just after each B edge, so a flag is always read before it is cleared and no event is lost.
// Counts are kept in reference cycles (one comparison = 2 cycles): quiet cycles, the loss window (active
// comparisons among the last four, i.e. the last 8 cycles) and the persistence of one direction (R7).
module blu_act (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pfd_rst,      // registered pfd_rst output: holds the PFD and ref/2
    input  logic       aup,
    input  logic       adn,
    input  logic       clr,          // restart the counts (state change)
    output logic       dz_clr,
    output logic [7:0] quiet_cyc,    // cycles since the last active comparison (saturating)
    output logic       loss,         // active comparisons in 2 of the last 4 (2 of any 8 cycles)
    output logic [9:0] pers_up,      // consecutive comparisons with aup alone (saturating)
    output logic [9:0] pers_dn       // consecutive comparisons with adn alone (saturating)
);
    logic       cmp;                 // a comparison's reading is consumed at this cycle's edge
    logic       act;                 // that comparison saw up or dn activity
    logic       ph;                  // 1 in the cycle after an A edge: the next edge is a B edge
    logic       warm;                // a B-edge sample has reached the second flop
    logic [1:0] flags;               // {aup, adn} synchronised
    logic [3:0] hist;                // activity of the last four comparisons

    blu_sync #(.W(2)) u_sf (.clk(clk), .rst_n(rst_n), .d({aup, adn}), .q(flags));

    // phase of the reference divide-by-2, and the clear pulse
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph     <= 1'b0;
            warm   <= 1'b0;
            dz_clr <= 1'b1;
        end else if (pfd_rst) begin
            ph     <= 1'b0;
            warm   <= 1'b0;
            dz_clr <= 1'b1;
        end else begin
            ph     <= ~ph;
            dz_clr <= ph;            // rises just after a B edge, falls just after an A edge
            if (ph) warm <= 1'b1;
        end
    end

    // flags holds the B-edge sample while ph is high
    assign cmp = ph && warm && !pfd_rst;
    assign act = flags[1] | flags[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet_cyc <= 8'd0;
            hist      <= 4'd0;
            pers_up   <= 10'd0;
            pers_dn   <= 10'd0;
        end else if (clr) begin
            quiet_cyc <= 8'd0;
            hist      <= 4'd0;
            pers_up   <= 10'd0;
            pers_dn   <= 10'd0;
        end else if (cmp) begin
            hist <= {hist[2:0], act};
            if (act)                    quiet_cyc <= 8'd0;
            else if (quiet_cyc < 8'd254) quiet_cyc <= quiet_cyc + 8'd2;
            if (flags == 2'b10) begin
                if (pers_up != 10'h3ff) pers_up <= pers_up + 10'd1;
            end else begin
                pers_up <= 10'd0;
            end
            if (flags == 2'b01) begin
                if (pers_dn != 10'h3ff) pers_dn <= pers_dn + 10'd1;
            end else begin
                pers_dn <= 10'd0;
            end
        end
    end

    // two active comparisons among the last four
    assign loss = (3'(hist[0]) + 3'(hist[1]) + 3'(hist[2]) + 3'(hist[3])) >= 3'd2;
endmodule
