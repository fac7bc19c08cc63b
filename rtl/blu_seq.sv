// Sequencer of blu_ctrl (state codes in doc/logic.md). After reset and the bias wait it searches the band in
// four binary steps (each: band, 8 settle cycles, a 16-cycle divider count, compare three cycles later with
// the target's count for that window), sets the pulse code from the trim table, then acquires in two phases
// (narrow window with the pulser off, then wide with the pulser on) and watches for loss, persistent
// one-sided pumping (neighbour band; calibration failure at band 0 or 15), the acquisition time-out (full
// search) and the reference watchdog (R9), after which the divider and the PFD restart as at start-up.
module blu_seq (
    input  logic        clk,
    input  logic        rst_n,
    // registers
    input  logic        restart,
    input  logic        bias_en,
    input  logic        band_ovr_en,
    input  logic [3:0]  band_ovr,
    input  logic        pw_ovr_en,
    input  logic [2:0]  pw_ovr,
    input  logic [29:0] trim_pw,
    input  logic [3:0]  band_typ,
    input  logic [7:0]  cnt_exp,
    input  logic [7:0]  nq_acq,
    input  logic [7:0]  nq_rel,
    input  logic [7:0]  wq,
    input  logic [7:0]  persist,
    input  logic [7:0]  lock_to,
    input  logic [2:0]  pfd_dly,
    // activity (blu_act), with the reading consumed at this edge
    input  logic [7:0]  quiet,
    input  logic        loss,
    input  logic [9:0]  pers_up,
    input  logic [9:0]  pers_dn,
    output logic        act_clr,
    // divider count (div domain, read only while the divider is held) and watchdog
    input  logic [7:0]  divcnt,
    input  logic        ref_lost_s,
    output logic        wd_ack,
    // outputs
    output logic [3:0]  state,
    output logic [3:0]  band,
    output logic [2:0]  pw,
    output logic        pul_en,
    output logic        hold,
    output logic        div_rst,
    output logic        pfd_rst,
    output logic        narrow,
    output logic        edge_en,
    output logic        lock_q,
    output logic        cal_fail,
    output logic [31:0] cnt_steps,
    output logic [3:0]  searches,
    output logic [3:0]  neighbours
);
    localparam logic [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_SEARCH = 4'd2, S_TRIM = 4'd3,
                           S_ACQ_F = 4'd4, S_ACQ_S = 4'd5, S_LOCKED = 4'd6, S_RELOCK_F = 4'd7,
                           S_RELOCK_S = 4'd8, S_NEIGHBOR = 4'd9, S_FAIL = 4'd10, S_PDOWN = 4'd11,
                           S_ALIGN = 4'd12;
    localparam int BIAS_CYC   = 16;  // bias settling; the divider runs in its last 8 cycles (G5)
    localparam int SETTLE_CYC = 8;   // band settling before each count
    localparam int CMP_CYC    = 3;   // cycles from re-asserting div_rst to the compare (R6)
    localparam int WIN_CYC    = 16;  // count window; CNT_EXP is the target's count in it (H4)
    localparam logic [4:0] C_REL  = 5'(SETTLE_CYC - 1);                   // edge releasing div_rst
    localparam logic [4:0] C_FRZ  = 5'(SETTLE_CYC + WIN_CYC - 1);         // edge re-asserting div_rst
    localparam logic [4:0] C_CMP  = 5'(SETTLE_CYC + WIN_CYC + CMP_CYC - 1);
    localparam logic [4:0] C_WAIT = 5'd31;                               // ALIGN: handshake running

    logic [3:0]  state_d, band_d, lo, lo_d, hi, hi_d;
    logic [2:0]  pw_d;
    logic [1:0]  step, step_d;
    logic [4:0]  cyc, cyc_d;
    logic [7:0]  cnt0, cnt0_d, count;
    logic [31:0] cnt_steps_d;
    logic [10:0] timer, timer_d;
    logic        rl, rl_d, cal_fail_d, wd_evt, fast, in_acq, new_search;
    logic [3:0]  searches_d, neighbours_d;
    logic [3:0]  mid_d;
    logic signed [5:0] off;
    logic [3:0]  tidx;

    assign wd_evt = ref_lost_s && !wd_ack;
    assign count  = divcnt - cnt0;
    assign fast   = (count >= cnt_exp);
    assign in_acq = (state == S_ACQ_F) || (state == S_ACQ_S) || (state == S_RELOCK_F) ||
                    (state == S_RELOCK_S);

    // trim index: band - band_typ(N), saturated to -4..+5
    assign off = $signed({2'b00, band}) - $signed({2'b00, band_typ});
    assign tidx = (off < -6'sd4) ? 4'd0 :                      // below -4
                  (off > 6'sd5)  ? 4'd9 :                      // above +5
                  4'(off + 6'sd4);

    always_comb begin
        state_d      = state;
        band_d       = band;
        pw_d         = pw;
        lo_d         = lo;
        hi_d         = hi;
        step_d       = step;
        cyc_d        = cyc;
        cnt0_d       = cnt0;
        cnt_steps_d  = cnt_steps;
        rl_d         = rl;
        cal_fail_d   = cal_fail;
        searches_d   = searches;
        neighbours_d = neighbours;
        mid_d        = 4'd0;
        new_search   = 1'b0;

        case (state)
            S_RESET: begin
                state_d = S_BIAS;
                cyc_d   = 5'd0;
            end
            S_BIAS: begin
                cyc_d = cyc + 5'd1;
                if (cyc == 5'(BIAS_CYC - 1)) new_search = 1'b1;
            end
            S_SEARCH: begin
                cyc_d = cyc + 5'd1;
                if (cyc == 5'd0 && band_ovr_en) begin
                    band_d  = band_ovr;
                    state_d = S_TRIM;
                end
                if (cyc == C_REL) cnt0_d = divcnt;
                if (cyc == C_CMP) begin
                    // keep the lowest band fast enough; the last step goes to the trim whatever it counted,
                    // and only the pump can tell later that band 0 or 15 cannot hold lock
                    cyc_d = 5'd0;
                    cnt_steps_d[8*step +: 8] = count;
                    if (fast) hi_d = band;
                    else      lo_d = band + 4'd1;
                    mid_d  = 4'((5'(lo_d) + 5'(hi_d)) >> 1);
                    step_d = step + 2'd1;
                    band_d = mid_d;
                    if (step == 2'd3) state_d = S_TRIM;
                end
            end
            S_TRIM: begin
                pw_d    = pw_ovr_en ? pw_ovr : trim_pw[3*tidx +: 3];
                state_d = S_ALIGN;
                rl_d    = 1'b0;
                cyc_d   = 5'd0;
            end
            S_ALIGN: begin
                // cycle 0 holds the divider; the PFD follows it PFD_DLY cycles later. While the watchdog's
                // handshake runs (C_WAIT) the divider runs, as it clocks the watchdog; once it has ended the
                // divider is held again for one cycle, so both restart together as at start-up (H8).
                cyc_d = cyc + 5'd1;
                if (ref_lost_s || wd_ack)    cyc_d = C_WAIT;
                else if (cyc == C_WAIT)      cyc_d = 5'd0;
                else if (cyc >= 5'(pfd_dly)) state_d = rl ? S_RELOCK_F : S_ACQ_F;
            end
            S_ACQ_F:    if (quiet >= nq_acq) state_d = S_ACQ_S;
            S_ACQ_S: begin
                if (quiet >= wq) state_d = S_LOCKED;
                else if (loss)       state_d = S_RELOCK_F;
            end
            S_LOCKED:   if (loss) state_d = S_RELOCK_F;
            S_RELOCK_F: if (quiet >= nq_rel) state_d = S_RELOCK_S;
            S_RELOCK_S: begin
                if (quiet >= wq) state_d = S_LOCKED;
                else if (loss)       state_d = S_RELOCK_F;
            end
            S_NEIGHBOR: begin
                cyc_d = cyc + 5'd1;
                if (cyc == 5'(SETTLE_CYC - 1)) state_d = S_TRIM;
            end
            S_PDOWN: if (bias_en) begin
                state_d = S_BIAS;
                cyc_d   = 5'd0;
            end
            default: ;                                    // S_FAIL: parked until a restart
        endcase

        // acquisition: the neighbour band in the pump's direction (R7); none beyond band 0 or 15, where
        // the ring cannot reach the target: calibration failure
        if (in_acq) begin
            if ((pers_up >= {persist, 2'b00} && band == 4'd15) ||
                (pers_dn >= {persist, 2'b00} && band == 4'd0)) begin
                state_d    = S_FAIL;
                cal_fail_d = 1'b1;
            end else if (pers_up >= {persist, 2'b00}) begin
                state_d      = S_NEIGHBOR;
                band_d       = band + 4'd1;
                cyc_d        = 5'd0;
                neighbours_d = (neighbours == 4'hf) ? neighbours : neighbours + 4'd1;
            end else if (pers_dn >= {persist, 2'b00}) begin
                state_d      = S_NEIGHBOR;
                band_d       = band - 4'd1;
                cyc_d        = 5'd0;
                neighbours_d = (neighbours == 4'hf) ? neighbours : neighbours + 4'd1;
            end
        end

        // reference watchdog: relock with band and pw kept, divider and PFD restarted together
        if (wd_evt && (in_acq || state == S_LOCKED || state == S_ALIGN)) begin
            state_d = S_ALIGN;
            rl_d    = 1'b1;
            cyc_d   = C_WAIT;
        end

        // full search: end of bias, time-out, restart by a register write, or the watchdog during a count
        if (new_search || (timer >= {lock_to, 3'b000} && state != S_FAIL) ||
            (restart && state != S_RESET && state != S_BIAS && state != S_PDOWN) ||
            (wd_evt && state == S_SEARCH)) begin
            state_d    = S_SEARCH;
            band_d     = 4'd7;
            lo_d       = 4'd0;
            hi_d       = 4'd15;
            step_d     = 2'd0;
            cyc_d      = 5'd0;
            cal_fail_d = 1'b0;
            searches_d = (searches == 4'hf) ? searches : searches + 4'd1;
        end

        if (!bias_en) begin
            state_d    = S_PDOWN;
            cal_fail_d = 1'b0;
        end
    end

    // time since acquisition began (cleared by lock and by a search)
    always_comb begin
        case (state_d)
            S_TRIM, S_ALIGN, S_ACQ_F, S_ACQ_S, S_RELOCK_F, S_RELOCK_S, S_NEIGHBOR:
                timer_d = (timer == 11'h7ff) ? timer : timer + 11'd1;
            default: timer_d = 11'd0;
        endcase
    end

    assign act_clr = (state_d != state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_RESET;
            band       <= 4'd7;
            pw         <= 3'd3;
            lo         <= 4'd0;
            hi         <= 4'd15;
            step       <= 2'd0;
            cyc        <= 5'd0;
            cnt0       <= 8'd0;
            cnt_steps  <= 32'd0;
            timer      <= 11'd0;
            rl         <= 1'b0;
            cal_fail   <= 1'b0;
            searches   <= 4'd0;
            neighbours <= 4'd0;
            wd_ack     <= 1'b0;
            hold       <= 1'b1;
            div_rst    <= 1'b1;
            pfd_rst    <= 1'b1;
            pul_en     <= 1'b0;
            narrow     <= 1'b1;
            edge_en    <= 1'b0;
            lock_q     <= 1'b0;
        end else begin
            state      <= state_d;
            band       <= band_d;
            pw         <= pw_d;
            lo         <= lo_d;
            hi         <= hi_d;
            step       <= step_d;
            cyc        <= cyc_d;
            cnt0       <= cnt0_d;
            cnt_steps  <= cnt_steps_d;
            timer      <= timer_d;
            rl         <= rl_d;
            cal_fail   <= cal_fail_d;
            searches   <= searches_d;
            neighbours <= neighbours_d;
            wd_ack     <= ref_lost_s;
            // registered outputs, decoded from the next state
            case (state_d)
                S_BIAS:   div_rst <= (cyc_d < 5'(BIAS_CYC - 8));
                S_SEARCH: div_rst <= (cyc_d <= C_REL) || (cyc_d > C_FRZ);
                S_ALIGN:  div_rst <= (cyc_d == 5'd0);
                S_ACQ_F, S_ACQ_S, S_LOCKED, S_RELOCK_F, S_RELOCK_S: div_rst <= 1'b0;
                default:  div_rst <= 1'b1;
            endcase
            case (state_d)
                S_ACQ_F, S_ACQ_S, S_LOCKED, S_RELOCK_F, S_RELOCK_S: pfd_rst <= 1'b0;
                default: pfd_rst <= 1'b1;
            endcase
            case (state_d)
                S_ALIGN, S_ACQ_F, S_ACQ_S, S_LOCKED, S_RELOCK_F, S_RELOCK_S: hold <= 1'b0;
                default: hold <= 1'b1;
            endcase
            pul_en <= (state_d == S_ACQ_S) || (state_d == S_LOCKED) || (state_d == S_RELOCK_S);
            narrow <= !((state_d == S_ACQ_S) || (state_d == S_LOCKED) || (state_d == S_RELOCK_S));
            // the relock's narrow count credits an edge event (blu_act); acquisition's count does not
            edge_en <= (state_d == S_RELOCK_F);
            lock_q <= (state_d == S_LOCKED);
        end
    end
endmodule
