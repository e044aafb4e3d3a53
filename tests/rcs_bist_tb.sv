`timescale 1ns / 1ps

module rcs_bist_tb;

    localparam int MARCH_CYCLES = 320;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test_mode = 1'b0;
    logic        start = 1'b0;
    logic        core_we = 1'b0;
    logic [3:0]  core_wa = 4'd0;
    logic [15:0] core_d = 16'd0;
    logic        core_re = 1'b0;
    logic [3:0]  core_ra = 4'd0;
    logic        macro_we;
    logic [3:0]  macro_wa;
    logic [15:0] macro_d;
    logic        macro_re;
    logic [3:0]  macro_ra;
    logic [15:0] macro_q;
    logic        busy;
    logic        done;
    logic        pass;
    logic        fail;
    logic [3:0]  fail_address;

    int errors = 0;
    int cycles = 0;
    int expected_address;
    bit expect_fail;

    rcs_sram16x16 macro (
        .CLK(clk), .WE(macro_we), .WA(macro_wa), .D(macro_d),
        .RE(macro_re), .RA(macro_ra), .Q(macro_q)
    );

    rcs_bist bist (.*);

    // 50 MHz, 10 ns high and 10 ns low
    always #10 clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            errors++;
            $display("error: %s at %0t", what, $realtime);
        end
    endtask

    // the tester changes its inputs 2 ns after CLK rise
    task automatic next_cycle(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    // never both ports in one cycle
    always @(negedge clk)
        if (busy) begin
            cycles++;
            check(!(macro_we && macro_re), "read and write in one cycle");
        end

    initial begin
        expect_fail = $test$plusargs("expect_fail");
        if (!$value$plusargs("expect_address=%d", expected_address))
            expected_address = -1;

        next_cycle(2);
        rst_n = 1'b1;

        // functional traffic passes through while test mode is low
        next_cycle(1);
        {core_we, core_wa, core_d} = {1'b1, 4'd0, 16'h1234};
        next_cycle(1);
        {core_we, core_re, core_ra} = {1'b0, 1'b1, 4'd0};
        next_cycle(1);
        core_re = 1'b0;
        next_cycle(1);
        check(macro_q === 16'h1234, "functional write and read through the muxes");
        check(!busy && !done && !fail, "idle before the test");

        // march
        test_mode = 1'b1;
        next_cycle(1);
        check(!macro_we && !macro_re, "ports quiet in test mode before start");
        start = 1'b1;
        next_cycle(1);
        start = 1'b0;
        fork
            wait (done);
            next_cycle(MARCH_CYCLES + 20);
        join_any
        disable fork;
        #1;

        check(done === 1'b1, "done within the march length");
        check(cycles == MARCH_CYCLES, $sformatf("march took %0d cycles", cycles));
        check(pass === !fail, "pass is the inverse of fail once done");
        check(macro.violations == 0, "timing rules of the macro kept");
        next_cycle(2);
        check(!busy && !macro_we && !macro_re, "ports quiet after the test");

        $display("verdict = %s", fail ? "fail" : "pass");
        if (fail)
            $display("fail_address = %0d", fail_address);
        if (expect_fail) begin
            check(fail === 1'b1, "faulty macro passed");
            if (expected_address >= 0)
                check(fail_address == expected_address, "first failing address");
        end else begin
            check(pass === 1'b1, "clean macro failed");
        end

        if (errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL errors = %0d", errors);
        $finish;
    end

endmodule
