module rcs_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        start,

    input  logic        core_we,
    input  logic [3:0]  core_wa,
    input  logic [15:0] core_d,
    input  logic        core_re,
    input  logic [3:0]  core_ra,

    output logic        macro_we,
    output logic [3:0]  macro_wa,
    output logic [15:0] macro_d,
    output logic        macro_re,
    output logic [3:0]  macro_ra,
    input  logic [15:0] macro_q,

    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic        fail,
    output logic [3:0]  fail_address
);

    logic       start_previous;
    logic       background;
    logic [2:0] element;
    logic [3:0] step;
    logic       phase;

    // march element decode
    logic       element_reads;
    logic       element_writes;
    logic       descending;
    logic       read_now;
    logic       write_now;
    logic       last_operation_of_word;
    logic [3:0] word;
    logic [15:0] read_expected;
    logic [15:0] write_data;

    assign element_reads = element != 3'd0;
    assign element_writes = element != 3'd5;
    assign descending = element == 3'd3 || element == 3'd4;
    assign read_now = element_reads && !phase;
    assign write_now = element_writes && (phase || !element_reads);
    assign last_operation_of_word = !(element_reads && element_writes) || phase;

    // Descending elements visit the words in reverse by inverting the step count.
    assign word = step ^ {4{descending}};

    assign read_expected = {16{~element[0] ^ background}};
    assign write_data = {16{element[0] ^ background}};

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_previous <= 1'b0;
            busy <= 1'b0;
            background <= 1'b0;
            element <= 3'd0;
            step <= 4'd0;
            phase <= 1'b0;
        end else begin
            start_previous <= start;
            if (!test_mode) begin
                busy <= 1'b0;
            end else if (!busy) begin
                if (start && !start_previous) begin
                    busy <= 1'b1;
                    background <= 1'b0;
                    element <= 3'd0;
                    step <= 4'd0;
                    phase <= 1'b0;
                end
            end else if (!last_operation_of_word) begin
                phase <= 1'b1;
            end else begin
                phase <= 1'b0;
                step <= step + 4'd1;
                if (step == 4'd15) begin
                    if (element != 3'd5) begin
                        element <= element + 3'd1;
                    end else begin
                        element <= 3'd0;
                        background <= 1'b1;
                        if (background)
                            busy <= 1'b0;
                    end
                end
            end
        end
    end

    // Q of a read launched at one rising edge is compared at the next, after CLK fall and t_clk_q.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_address <= 4'd0;
        end else if (test_mode && !busy && start && !start_previous) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_address <= 4'd0;
        end else if (test_mode && busy) begin
            if (read_now && macro_q !== read_expected && !fail) begin
                fail <= 1'b1;
                fail_address <= word;
            end
            if (last_operation_of_word && step == 4'd15 && element == 3'd5 && background)
                done <= 1'b1;
        end
    end

    assign pass = done && !fail;

    // port muxes
    assign macro_we = test_mode ? busy && write_now : core_we;
    assign macro_wa = test_mode ? word : core_wa;
    assign macro_d = test_mode ? write_data : core_d;
    assign macro_re = test_mode ? busy && read_now : core_re;
    assign macro_ra = test_mode ? word : core_ra;

endmodule
