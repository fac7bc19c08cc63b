// Dead-zone activity, one reading per PFD comparison. The PFD compares on every other reference edge (the
// reference divide-by-2 rises on the first edge after pfd_rst falls, then on every second one: the "A"
// edges). aup/adn are sampled on the falling reference edge 2 ns after each A edge, when the pump of that
// comparison has started (it starts within the window after the leading edge), and again at the next rising
// ("B") edge: a two-flop synchroniser with half a cycle to settle. dz_clr rises just after each B edge, so a
// flag is always read before it is cleared and no event is lost. The reading is consumed at the next A edge,
// 8 ns after its comparison, and the next-state outputs include it, so a decision takes effect at that edge.
// The first reading after a restart of the counts (a state change) belongs to the comparison made at the
// change, under either window: it never counts as activity, and counts as quiet only in the wide window
// (quiet under the narrow window is quiet under the wide one too). Counts are kept in reference cycles
// (one comparison = 2 cycles): quiet cycles, loss (an active comparison among the last four, i.e. the last
// 8 cycles) and the persistence of one direction (R7). In RELOCK_F a narrow-window event that ends a run of
// at most three begun from a quiet reading marks the phase at the window's edge, where its pulse turns it
// back: it counts as the first reading of the next quiet span, not as none (doc/relock.md).
module blu_act (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pfd_rst,      // registered pfd_rst output: holds the PFD and ref/2
    input  logic       aup,
    input  logic       adn,
    input  logic       clr,          // restart the counts (state change)
    input  logic       narrow,       // registered narrow output: the window of the present state
    input  logic       edge_en,      // registered: RELOCK_F, where an edge event counts (edge_rd)
    output logic       dz_clr,
    output logic [7:0] quiet_nx,     // cycles since the last active comparison (saturating), this edge's reading included
    output logic       loss_nx,      // an active comparison among the last 4 (any 8 cycles), this edge's included
    output logic [9:0] pers_up,      // consecutive comparisons with aup alone (saturating)
    output logic [9:0] pers_dn       // consecutive comparisons with adn alone (saturating)
);
    logic       cmp;                 // a comparison's reading is consumed at this cycle's edge
    logic       use_rd;              // and it counts in full (not the first after a restart)
    logic       first_q;             // the first after a restart, quiet, in the wide window
    logic       act;                 // that comparison saw up or dn activity
    logic       edge_rd;             // and it is a narrow event that ends a short run from inside
    logic       ph;                  // 1 in the cycle after an A edge: the next edge is a B edge
    logic       warm;                // a sample of a real comparison has reached the second flop
    logic       fresh;               // a reading has been dropped since the last restart
    logic [1:0] s1;                  // {aup, adn} on the falling edge
    logic [1:0] flags;               // and on the next rising edge
    logic [3:0] hist;                // activity of the last four comparisons
    logic [7:0] quiet_cyc;           // cycles since the last active comparison, as registered

    // synchroniser: falling edge, then rising edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) s1 <= 2'b00;
        else        s1 <= {aup, adn};
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) flags <= 2'b00;
        else        flags <= s1;
    end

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
            if (ph) warm <= 1'b1;    // the first A edge's sample reaches flags at the first B edge
        end
    end

    // flags holds the sample of the last A edge's comparison while ph is low
    assign cmp     = !ph && warm && !pfd_rst;
    assign use_rd  = cmp && fresh;
    assign act     = flags[1] | flags[0];
    assign first_q = cmp && !fresh && !narrow && !act;
    // A ring that does not answer the pump runs on outward, so its run exceeds three and the count restarts
    // from none: the forced residual of R5 is rejected as before.
    assign edge_rd = act && edge_en && (quiet_cyc != 8'd0) && !(&hist[2:0]);

    assign quiet_nx = !(use_rd || first_q) ? quiet_cyc :
                      edge_rd ? 8'd2 :
                      act ? 8'd0 :
                      (quiet_cyc < 8'd254) ? quiet_cyc + 8'd2 : quiet_cyc;
    // loss: one wide-window event already means the divided phase left the lock point by T_vco/2 + 50 ps
    assign loss_nx  = use_rd ? (|hist[2:0] || act) : (|hist);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet_cyc <= 8'd0;
            hist      <= 4'd0;
            pers_up   <= 10'd0;
            pers_dn   <= 10'd0;
            fresh     <= 1'b0;
        end else if (clr) begin
            quiet_cyc <= 8'd0;
            hist      <= 4'd0;
            pers_up   <= 10'd0;
            pers_dn   <= 10'd0;
            fresh     <= 1'b0;
        end else if (cmp && !fresh) begin
            fresh     <= 1'b1;
            quiet_cyc <= quiet_nx;
        end else if (use_rd) begin
            hist      <= {hist[2:0], act};
            quiet_cyc <= quiet_nx;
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
endmodule
