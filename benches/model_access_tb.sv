`timescale 1ps / 1ps

module model_access_tb #(
    // every timing parameter comes from the block simulations through -P; -1 marks one not given
    parameter real T_SU_PS = -1.0,
    parameter real T_HOLD_PS = -1.0,
    parameter real T_CLK_Q_PS = -1.0,
    parameter real T_CLK_HIGH_MIN_PS = -1.0,
    parameter real T_CLK_LOW_MIN_PS = -1.0,
    parameter real ADDRESS_SETUP_PS = -1.0
);

    localparam realtime PERIOD = 20000.0;
    localparam realtime INPUT_CHANGE = 3000.0;

    logic        clock = 1'b0;
    logic        write_enable = 1'b1;
    logic [3:0]  write_address = 4'd0;
    logic [15:0] data = 16'h0000;
    logic        read_enable = 1'b0;
    logic [3:0]  read_address = 4'd2;
    logic [15:0] q;

    realtime address_time;
    realtime fall_time;
    realtime q_time = -1.0;
    logic [15:0] read0;

    rcs_sram16x16 #(
        .T_SU_PS(T_SU_PS),
        .T_HOLD_PS(T_HOLD_PS),
        .T_CLK_Q_PS(T_CLK_Q_PS),
        .T_CLK_HIGH_MIN_PS(T_CLK_HIGH_MIN_PS),
        .T_CLK_LOW_MIN_PS(T_CLK_LOW_MIN_PS)
    ) dut (
        .CLK(clock),
        .WE(write_enable),
        .WA(write_address),
        .D(data),
        .RE(read_enable),
        .RA(read_address),
        .Q(q)
    );

    // CLK falls in the middle of each 20 ns cycle, as in the read_access bench. It starts low for
    // 1 ps, so the model has seen a known level before the first fall.
    initial begin
        #1 clock = 1'b1;
        #(PERIOD / 2 - 1.0) clock = 1'b0;
        forever #(PERIOD / 2) clock = ~clock;
    end

    always @(q)
        if (q === 16'hFFFF && q_time < 0.0 && $realtime > address_time)
            q_time = $realtime;

    initial begin
        if (T_SU_PS < 0.0 || T_HOLD_PS < 0.0 || T_CLK_Q_PS < 0.0 || T_CLK_HIGH_MIN_PS < 0.0
                || T_CLK_LOW_MIN_PS < 0.0 || ADDRESS_SETUP_PS < 0.0)
            $fatal(1, "a timing parameter was not given");
        address_time = 1.0e18;

        // word 0 holds 0, word 1 holds 1 in every bit
        #(PERIOD + INPUT_CHANGE);
        write_address = 4'd1;
        data = 16'hFFFF;

        // read of 0
        #(PERIOD);
        write_enable = 1'b0;
        write_address = 4'd15;
        read_enable = 1'b1;
        read_address = 4'd0;
        #(PERIOD - INPUT_CHANGE - 200.0);
        read0 = q;

        // read of 1, the address exactly ADDRESS_SETUP_PS before CLK fall
        #(200.0 + PERIOD / 2 - ADDRESS_SETUP_PS);
        address_time = $realtime;
        read_address = 4'd1;
        #(ADDRESS_SETUP_PS);
        fall_time = $realtime;
        #(PERIOD / 2 - 200.0);

        $display("violations = %0d", dut.violations);
        $display("read0_wrong = %0d", read0 !== 16'h0000);
        if (q_time >= 0.0 && q === 16'hFFFF) begin
            $display("model_access_ps = %0.3f", q_time - address_time);
            $display("model_clk_q_ps = %0.3f", q_time - fall_time);
        end
        $finish;
    end

endmodule
