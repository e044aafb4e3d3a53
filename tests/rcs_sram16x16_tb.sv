`timescale 1ns / 1ps

module rcs_sram16x16_tb;

    logic        clk = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  wa = 4'd0;
    logic [15:0] d = 16'd0;
    logic        re = 1'b0;
    logic [3:0]  ra = 4'd0;
    logic [15:0] q;
    int          errors = 0;

    rcs_sram16x16 dut (.CLK(clk), .WE(we), .WA(wa), .D(d), .RE(re), .RA(ra), .Q(q));

    real clk_q_ns;
    real setup_ns;

    task automatic expect_q(input logic [15:0] value, input string what);
        if (q !== value) begin
            errors++;
            $display("error: %s, Q = %h, expected %h at %0t", what, q, value, $realtime);
        end
    endtask

    task automatic expect_violations(input int count, input string what);
        if (dut.violations !== count) begin
            errors++;
            $display("error: %s, %0d violations, expected %0d", what, dut.violations, count);
        end
    endtask

    // one 20 ns cycle from CLK rise, inputs 2 ns after the rise
    task automatic cycle(input logic write, input logic [3:0] write_word, input logic [15:0] data,
                         input logic read, input logic [3:0] read_word);
        clk = 1'b1;
        #2;
        we = write;
        wa = write_word;
        d = data;
        re = read;
        ra = read_word;
        #8;
        clk = 1'b0;
        #10;
    endtask

    initial begin
        clk_q_ns = dut.T_CLK_Q_PS / 1000.0;
        setup_ns = dut.T_SU_PS / 1000.0;
        #10;

        // a word never written reads X
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, 4'd7);
        expect_q('x, "read of a word never written");

        // write, then read with the X window before t_clk_q
        cycle(1'b1, 4'd3, 16'hA5A5, 1'b0, 4'd0);
        clk = 1'b1;
        #2 {we, re, ra} = {1'b0, 1'b1, 4'd3};
        #8 clk = 1'b0;
        #(clk_q_ns - 0.05) expect_q('x, "Q before t_clk_q");
        #0.1 expect_q(16'hA5A5, "Q after t_clk_q");
        #(10 - clk_q_ns - 0.05);

        // Q holds through write-only and idle cycles
        cycle(1'b1, 4'd4, 16'h1234, 1'b0, 4'd3);
        expect_q(16'hA5A5, "Q in a write-only cycle");
        cycle(1'b0, 4'd4, 16'h0000, 1'b0, 4'd4);
        expect_q(16'hA5A5, "Q in an idle cycle");

        // read and write of different words in one cycle
        cycle(1'b1, 4'd3, 16'h0F0F, 1'b1, 4'd4);
        expect_q(16'h1234, "read while another word is written");
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, 4'd3);
        expect_q(16'h0F0F, "read of the word written in the cycle before");
        expect_violations(0, "legal traffic");

        // read and write of the same word
        cycle(1'b1, 4'd4, 16'h5678, 1'b1, 4'd4);
        expect_q('x, "read and write of the same word");
        expect_violations(1, "read and write of the same word");
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, 4'd4);
        expect_q(16'h5678, "word written while it was read");

        // setup violation on RA
        clk = 1'b1;
        #2 {we, re, ra} = {1'b0, 1'b1, 4'd3};
        #(8 - setup_ns + 0.1) ra = 4'd4;
        #(setup_ns - 0.1) clk = 1'b0;
        #10 expect_q('x, "read with RA inside t_su");
        expect_violations(2, "setup violation on RA");

        // setup violation on one data bit
        clk = 1'b1;
        #2 {we, wa, d, re} = {1'b1, 4'd5, 16'h0000, 1'b0};
        #(8 - setup_ns + 0.1) d[6] = 1'b1;
        #(setup_ns - 0.1) clk = 1'b0;
        #10;
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, 4'd5);
        expect_q(16'b0000_0000_0x00_0000, "word written with D[6] inside t_su");
        expect_violations(3, "setup violation on D[6]");

        // hold violation on WA spreads the write over the words it may reach
        cycle(1'b1, 4'd8, 16'hFFFF, 1'b0, 4'd0);
        cycle(1'b1, 4'd9, 16'h0000, 1'b0, 4'd0);
        clk = 1'b1;
        #2 {we, wa, d, re} = {1'b1, 4'd10, 16'h00FF, 1'b0};
        #8 clk = 1'b0;
        #0.1 wa = 4'd11;
        #9.9;
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, 4'd8);
        expect_q(16'hxxFF, "word 8 after a write with WA inside t_hold");
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, 4'd9);
        expect_q(16'h00xx, "word 9 after a write with WA inside t_hold");
        expect_violations(4, "hold violation on WA");

        // short CLK low
        cycle(1'b1, 4'd12, 16'hC3C3, 1'b0, 4'd0);
        clk = 1'b1;
        #2 {we, wa, d, re, ra} = {1'b1, 4'd13, 16'h3C3C, 1'b1, 4'd12};
        #8 clk = 1'b0;
        #(clk_q_ns + 0.5) expect_q(16'hC3C3, "read of word 12");
        clk = 1'b1;
        #0.1 expect_q('x, "Q after a short CLK low");
        #2 {we, re, ra} = {1'b0, 1'b1, 4'd13};
        #7.9 clk = 1'b0;
        #10 expect_q('x, "word written in a short CLK low");
        expect_violations(5, "short CLK low");

        // short CLK high leaves every captured input unknown
        clk = 1'b1;
        #2 {we, re, ra} = {1'b0, 1'b1, 4'd12};
        #3 clk = 1'b0;
        #10 expect_q('x, "read after a short CLK high");
        expect_violations(6, "short CLK high");
        cycle(1'b0, 4'd0, 16'h0000, 1'b1, 4'd4);
        expect_q('x, "word 4 after a short CLK high");

        if (errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL errors = %0d", errors);
        $finish;
    end

endmodule
