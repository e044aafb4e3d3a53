`timescale 1ns / 1ps

module rcs_bist_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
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
    logic        busy;
    logic        done;
    logic        pass;
    logic        fail;
    logic [3:0]  fail_address;

    // The macro's Q is unknown until its first read, so it stays X here.
    logic [15:0] macro_q = 'x;

    int unknown_bits = 0;
    int samples = 0;

    rcs_bist bist (.*);

    always #10 clk = ~clk;

    task automatic sample(input string when);
        logic [47:0] outputs;
        int count;

        outputs = {macro_we, macro_wa, macro_d, macro_re, macro_ra, busy, done, pass, fail, fail_address};
        count = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        if (count != 0)
            $display("%0d unknown output bits %s at %0t", count, when, $realtime);
        unknown_bits += count;
        samples++;
    endtask

    initial begin
        // flip-flops start unknown, reset asserted between clock edges
        #5 rst_n = 1'b0;
        #1 sample("during reset, test mode low");
        test_mode = 1'b1;
        #1 sample("during reset, test mode high");
        repeat (2) @(posedge clk);
        #2 sample("during reset after clock edges");
        rst_n = 1'b1;

        // idle in test mode and in functional mode, with Q unknown
        repeat (4) begin
            @(posedge clk);
            #2 sample("idle in test mode");
        end
        test_mode = 1'b0;
        repeat (4) begin
            @(posedge clk);
            #2 sample("idle in functional mode");
        end

        // a started march that is aborted by test mode, then reset in the middle of a run
        test_mode = 1'b1;
        start = 1'b1;
        @(posedge clk);
        #2 start = 1'b0;
        repeat (3) @(posedge clk);
        #2 test_mode = 1'b0;
        sample("after an aborted march");
        test_mode = 1'b1;
        start = 1'b1;
        @(posedge clk);
        #2 start = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b0;
        #1 sample("reset during a march");
        #10 rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #2 sample("after reset during a march");
        end

        $display("samples = %0d", samples);
        $display("x_after_reset = %0d", unknown_bits);
        $finish;
    end

endmodule
