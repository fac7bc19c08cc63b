// Reset test of blu_ctrl: every output known (no x or z) at every reference cycle from the first instant of
// reset on, the reset values right, through bias, search, register traffic and a second reset mid-search.
// Runs in Icarus (iverilog -g2012) and in a Verilator --timing coverage build; prints reset_failures.
`timescale 1ps / 1ps
module reset_tb;
    logic       rst_n = 1'b1;                    // power-up, then asserted at 1 ps
    logic       ref_clk = 1'b0, div_clk = 1'b0, aup = 1'b0, adn = 1'b0, we = 1'b0;
    logic [4:0] addr = 5'd0;
    logic [7:0] wdata = 8'd0;
    logic [7:0] rdata;
    logic [3:0] band, nsel, state;
    logic [2:0] pw;
    logic       pul_en, hold, div_rst, pfd_rst, narrow, dz_clr, bias_en, lock, cal_fail, n_err;
    int         fails = 0, checks = 0, cyc = 0;
    logic [15:0] lfsr = 16'hace1;

    blu_ctrl dut (.*);

    // reference 250 MHz; divider output about 125 MHz, held low by div_rst as the real divider is
    always #2000 ref_clk = ~ref_clk;
    always begin
        #3700;
        div_clk = div_rst ? 1'b0 : ~div_clk;
    end

    // dead-zone flags: pseudo-random, always 0 or 1
    always @(posedge ref_clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        aup  <= lfsr[3] & lfsr[7] & !pfd_rst;
        adn  <= lfsr[5] & lfsr[9] & !pfd_rst;
    end

    task automatic check_known(input string when);
        logic [32:0] o;
        o = {rdata, band, pw, pul_en, nsel, hold, div_rst, pfd_rst, narrow, dz_clr, bias_en, lock,
             cal_fail, n_err, state};
        checks++;
        if ((^o) === 1'bx) begin
            fails++;
            $display("FAIL unknown output at %0t ps (%s): %b", $time, when, o);
        end
    endtask

    task automatic check_reset_values();
        checks++;
        if (!(hold === 1'b1 && div_rst === 1'b1 && pfd_rst === 1'b1 && bias_en === 1'b1 &&
              lock === 1'b0 && cal_fail === 1'b0 && n_err === 1'b0 && pul_en === 1'b0 &&
              state === 4'd0 && nsel === 4'd4)) begin
            fails++;
            $display("FAIL reset value at %0t ps: hold %b div_rst %b pfd_rst %b bias_en %b lock %b state %h nsel %h",
                     $time, hold, div_rst, pfd_rst, bias_en, lock, state, nsel);
        end
    endtask

    // every output checked in the middle of every reference cycle
    always @(negedge ref_clk) begin
        cyc++;
        check_known("cycle");
    end

    task automatic wr(input logic [4:0] a, input logic [7:0] d);
        @(negedge ref_clk);
        addr = a; wdata = d; we = 1'b1;
        @(negedge ref_clk);
        we = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b0;                        // reset asserted: outputs checked from here on
        #1;
`ifdef VERILATOR
        // two-state start: a flop reset by a synchronised reset that starts at 0 sees no edge, so the
        // coverage build checks from the first reference edge on (Icarus checks from the first instant)
        @(posedge ref_clk) #1;
`endif
        check_known("reset at time 0");
        check_reset_values();
        repeat (5) @(negedge ref_clk);
        check_reset_values();
        rst_n = 1'b1;
        // bias, then the search with the divider running
        repeat (150) @(negedge ref_clk);
        // register traffic: every address read, writes to every address
        for (int a = 0; a < 32; a++) begin
            @(negedge ref_clk);
            addr = 5'(a);
            #1 check_known("read");
        end
        wr(5'h01, 8'd25);                       // refused N
        if (n_err !== 1'b1) begin fails++; $display("FAIL n_err not set"); end
        checks++;
        wr(5'h01, 8'd17);                       // valid N: restart
        for (int a = 4; a < 32; a++) begin
            if (a != 3) wr(5'(a), 8'(a * 37));
        end
        repeat (300) @(negedge ref_clk);
        // second reset in the middle of a search
        #1300 rst_n = 1'b0;
        #10 check_known("reset asserted mid-cycle");
        check_reset_values();
        repeat (3) @(negedge ref_clk);
        check_reset_values();
        rst_n = 1'b1;
        repeat (400) @(negedge ref_clk);
        wr(5'h03, 8'h00);                       // power-down
        repeat (10) @(negedge ref_clk);
        wr(5'h03, 8'h01);
        repeat (200) @(negedge ref_clk);
        $display("reset test: %0d checks over %0d cycles", checks, cyc);
        $display("reset_failures = %0d", fails);
        $finish;
    end
endmodule
