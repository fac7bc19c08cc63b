// blu_ctrl: the PLL's logic. Two clock domains: ref_clk (sequencer, registers, activity) and div_clk (the
// divider's output: the search count and the reference watchdog). Each domain leaves reset through its own
// two-flop synchroniser; the crossings are two-flop synchronisers, a Gray-coded bus, a four-phase handshake
// and a count read only while the divider is held (doc/logic.md).
module blu_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       aup,
    input  logic       adn,
    input  logic [4:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [3:0] band,
    output logic [2:0] pw,
    output logic       pul_en,
    output logic [3:0] nsel,
    output logic       hold,
    output logic       div_rst,
    output logic       pfd_rst,
    output logic       narrow,
    output logic       dz_clr,
    output logic       bias_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       n_err,
    output logic [3:0] state
);
    logic        rst_n_ref, rst_n_div;
    logic        restart, band_ovr_en, pw_ovr_en, ref_lost, ref_lost_s, wd_ack, lock_q;
    logic        loss_nx, act_clr, edge_en;
    logic [4:0]  n_val;
    logic [3:0]  band_ovr, band_typ, searches, neighbours;
    logic [2:0]  pw_ovr, pfd_dly;
    logic        pfd_rst_q;
    logic [29:0] trim_pw;
    logic [7:0]  cnt_exp, nq_acq, nq_rel, wq, persist, lock_to, divcnt, quiet_nx;
    logic [9:0]  pers_up, pers_dn;
    logic [31:0] cnt_steps;

    // resets
    blu_rst_sync u_rsr (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_n_ref));
    blu_rst_sync u_rsd (.clk(div_clk), .rst_n(rst_n), .rst_n_sync(rst_n_div));

    // divider domain
    blu_divcnt u_cnt (.div_clk(div_clk), .rst_n_div(rst_n_div), .cnt(divcnt));
    blu_wdog u_wd (
        .ref_clk(ref_clk), .rst_n_ref(rst_n_ref), .div_clk(div_clk), .rst_n_div(rst_n_div),
        .ack(wd_ack), .ref_lost(ref_lost)
    );
    blu_sync #(.W(1)) u_sl (.clk(ref_clk), .rst_n(rst_n_ref), .d(ref_lost), .q(ref_lost_s));

    // reference domain
    blu_regs u_regs (
        .clk(ref_clk), .rst_n(rst_n_ref), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .st_state(state), .st_band(band), .st_pw(pw), .st_lock(lock), .st_cal_fail(cal_fail),
        .st_ref_lost(ref_lost_s), .st_cnt(cnt_steps), .st_searches(searches),
        .st_neighbours(neighbours),
        .n_val(n_val), .n_err(n_err), .bias_en(bias_en), .restart(restart),
        .band_ovr_en(band_ovr_en), .band_ovr(band_ovr), .pw_ovr_en(pw_ovr_en), .pw_ovr(pw_ovr),
        .trim_pw(trim_pw), .band_typ(band_typ), .cnt_exp(cnt_exp),
        .nq_acq(nq_acq), .nq_rel(nq_rel), .wq(wq), .persist(persist), .lock_to(lock_to),
        .pfd_dly(pfd_dly)
    );

    blu_act u_act (
        .clk(ref_clk), .rst_n(rst_n_ref), .pfd_rst(pfd_rst_q), .aup(aup), .adn(adn), .clr(act_clr),
        .narrow(narrow), .edge_en(edge_en),
        .dz_clr(dz_clr), .quiet_nx(quiet_nx), .loss_nx(loss_nx),
        .pers_up(pers_up), .pers_dn(pers_dn)
    );

    blu_seq u_seq (
        .clk(ref_clk), .rst_n(rst_n_ref), .restart(restart), .bias_en(bias_en),
        .band_ovr_en(band_ovr_en), .band_ovr(band_ovr), .pw_ovr_en(pw_ovr_en), .pw_ovr(pw_ovr),
        .trim_pw(trim_pw), .band_typ(band_typ), .cnt_exp(cnt_exp),
        .nq_acq(nq_acq), .nq_rel(nq_rel), .wq(wq), .persist(persist), .lock_to(lock_to),
        .pfd_dly(pfd_dly), .quiet(quiet_nx), .loss(loss_nx), .pers_up(pers_up),
        .pers_dn(pers_dn), .act_clr(act_clr), .divcnt(divcnt), .ref_lost_s(ref_lost_s),
        .wd_ack(wd_ack), .state(state), .band(band), .pw(pw), .pul_en(pul_en), .hold(hold),
        .div_rst(div_rst), .pfd_rst(pfd_rst_q), .narrow(narrow), .edge_en(edge_en), .lock_q(lock_q),
        .cal_fail(cal_fail), .cnt_steps(cnt_steps), .searches(searches), .neighbours(neighbours)
    );

    assign nsel = 4'(n_val - 5'd16);
    // when the reference stops, lock falls at once and the PFD is held (no pump into vctl), both from the
    // divider's domain (R9); the PFD is released only by pfd_rst_q, after the handshake has ended
    assign lock    = lock_q && !ref_lost;
    assign pfd_rst = pfd_rst_q || ref_lost;
endmodule
