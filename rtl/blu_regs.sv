// Register block on the synchronous ref-domain port (map in doc/logic.md). Writing a valid N, an override or
// CTRL.restart gives a one-cycle restart; an N outside 16..20 is refused, keeps the old N and sets n_err
// until a valid N is written. Reset values of the trim table, band_typ and the expected counts come from
// the generated rtl/blu_trim.svh.
module blu_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    // status in
    input  logic [3:0]  st_state,
    input  logic [3:0]  st_band,
    input  logic [2:0]  st_pw,
    input  logic        st_lock,
    input  logic        st_cal_fail,
    input  logic        st_ref_lost,
    input  logic [31:0] st_cnt,       // counts of search steps 0..3, step 0 lowest
    input  logic [3:0]  st_searches,
    input  logic [3:0]  st_neighbours,
    // configuration out
    output logic [4:0]  n_val,        // 16..20
    output logic        n_err,
    output logic        bias_en,
    output logic        restart,
    output logic        band_ovr_en,
    output logic [3:0]  band_ovr,
    output logic        pw_ovr_en,
    output logic [2:0]  pw_ovr,
    output logic [29:0] trim_pw,      // 3 bits for each offset -4..+5, offset -4 lowest
    output logic [3:0]  band_typ,     // for the N in force
    output logic [7:0]  cnt_exp,      // for the N in force
    output logic [7:0]  nq_acq,
    output logic [7:0]  nq_rel,
    output logic [7:0]  wq,
    output logic [7:0]  persist,
    output logic [7:0]  lock_to,
    output logic [2:0]  pfd_dly
);
    `include "blu_trim.svh"

    localparam logic [4:0] A_STATUS = 5'h00, A_N = 5'h01, A_CODES = 5'h02, A_CTRL = 5'h03,
                           A_BOVR = 5'h04, A_POVR = 5'h05, A_TRIM0 = 5'h06, A_TRIM3 = 5'h09, A_TRIM4 = 5'h12,
                           A_BTYP0 = 5'h0a, A_BTYP1 = 5'h0b, A_BTYP2 = 5'h0c,
                           A_CEXP16 = 5'h0d, A_CEXP20 = 5'h11,
                           A_NQACQ = 5'h13, A_NQREL = 5'h14, A_WQ = 5'h15, A_PERS = 5'h16,
                           A_LOCKTO = 5'h17, A_CNT0 = 5'h18, A_CNT3 = 5'h1b, A_TIMING = 5'h1d,
                           A_RUNS = 5'h1e, A_ID = 5'h1f;
    localparam logic [7:0] ID = 8'hb5;

    logic [19:0] btyp;
    logic [23:0] btyp_rd;
    logic [39:0] cexp;
    logic [2:0]  nidx;
    logic        n_ok;

    assign nidx = 3'(n_val - 5'd16);
    assign n_ok = (wdata >= 8'd16) && (wdata <= 8'd20);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_val       <= 5'd20;
            n_err       <= 1'b0;
            bias_en     <= 1'b1;
            band_ovr_en <= 1'b0;
            band_ovr    <= 4'd0;
            pw_ovr_en   <= 1'b0;
            pw_ovr      <= 3'd0;
            trim_pw     <= TRIM_PW;
            btyp        <= BAND_TYP;
            cexp        <= CNT_EXP;
            nq_acq      <= 8'd16;
            nq_rel      <= 8'd8;
            wq          <= 8'd8;
            persist     <= 8'd16;
            lock_to     <= 8'd64;
            pfd_dly     <= 3'd0;
        end else if (we) begin
            case (addr)
                A_N: begin
                    if (n_ok) begin
                        n_val <= wdata[4:0];
                        n_err <= 1'b0;
                    end else begin
                        n_err <= 1'b1;
                    end
                end
                A_CTRL:   bias_en <= wdata[0];
                A_BOVR: begin
                    band_ovr_en <= wdata[7];
                    band_ovr    <= wdata[3:0];
                end
                A_POVR: begin
                    pw_ovr_en <= wdata[7];
                    pw_ovr    <= wdata[2:0];
                end
                A_BTYP0:  btyp[7:0]   <= wdata;
                A_BTYP1:  btyp[15:8]  <= wdata;
                A_BTYP2:  btyp[19:16] <= wdata[3:0];
                A_NQACQ:  nq_acq   <= wdata;
                A_NQREL:  nq_rel   <= wdata;
                A_WQ:     wq       <= wdata;
                A_PERS:   persist  <= wdata;
                A_LOCKTO: lock_to  <= wdata;
                A_TIMING: pfd_dly  <= wdata[2:0];
                A_TRIM4:  trim_pw[29:24] <= {wdata[6:4], wdata[2:0]};
                default: begin
                    if (addr >= A_TRIM0 && addr <= A_TRIM3)
                        trim_pw[6*(addr - A_TRIM0) +: 6] <= {wdata[6:4], wdata[2:0]};
                    if (addr >= A_CEXP16 && addr <= A_CEXP20)
                        cexp[8*(addr - A_CEXP16) +: 8] <= wdata;
                end
            endcase
        end
    end

    assign restart = we && ((addr == A_N && n_ok) || addr == A_BOVR || addr == A_POVR ||
                            (addr == A_CTRL && wdata[1]));
    assign band_typ = btyp[4*nidx +: 4];
    assign btyp_rd  = {4'd0, btyp};
    assign cnt_exp  = cexp[8*nidx +: 8];

    // reads
    always_comb begin
        rdata = 8'd0;
        case (addr)
            A_STATUS: rdata = {st_lock, st_cal_fail, n_err, st_ref_lost, st_state};
            A_N:      rdata = {3'd0, n_val};
            A_CODES:  rdata = {1'b0, st_pw, st_band};
            A_CTRL:   rdata = {7'd0, bias_en};
            A_BOVR:   rdata = {band_ovr_en, 3'd0, band_ovr};
            A_POVR:   rdata = {pw_ovr_en, 4'd0, pw_ovr};
            A_BTYP0, A_BTYP1, A_BTYP2: rdata = btyp_rd[8*(addr - A_BTYP0) +: 8];
            A_NQACQ:  rdata = nq_acq;
            A_NQREL:  rdata = nq_rel;
            A_WQ:     rdata = wq;
            A_PERS:   rdata = persist;
            A_LOCKTO: rdata = lock_to;
            A_TIMING: rdata = {5'd0, pfd_dly};
            A_TRIM4:  rdata = {1'b0, trim_pw[29:27], 1'b0, trim_pw[26:24]};
            A_RUNS:   rdata = {st_neighbours, st_searches};
            A_ID:     rdata = ID;
            default: begin
                if (addr >= A_TRIM0 && addr <= A_TRIM3)
                    rdata = {1'b0, trim_pw[6*(addr - A_TRIM0) + 3 +: 3], 1'b0, trim_pw[6*(addr - A_TRIM0) +: 3]};
                if (addr >= A_CEXP16 && addr <= A_CEXP20)
                    rdata = cexp[8*(addr - A_CEXP16) +: 8];
                if (addr >= A_CNT0 && addr <= A_CNT3)
                    rdata = st_cnt[8*(addr - A_CNT0) +: 8];
            end
        endcase
    end
endmodule
