`timescale 1ps / 1ps

module rcs_sram16x16 #(
    parameter real T_SU_PS = 1000.0,
    parameter real T_HOLD_PS = 600.0,
    parameter real T_CLK_Q_PS = 1320.0,
    parameter real T_CLK_HIGH_MIN_PS = 10000.0,
    parameter real T_CLK_LOW_MIN_PS = 10000.0
) (
    input  logic        CLK,
    input  logic        WE,
    input  logic [3:0]  WA,
    input  logic [15:0] D,
    input  logic        RE,
    input  logic [3:0]  RA,
    output logic [15:0] Q
);

    localparam realtime NEVER = -1.0e18;

    logic [15:0] memory [16];
    int violations = 0;

    logic        we_latched;
    logic [3:0]  wa_latched;
    logic [15:0] d_latched;
    logic        re_latched;
    logic [3:0]  ra_latched;

    realtime we_changed = NEVER;
    realtime wa_changed = NEVER;
    realtime re_changed = NEVER;
    realtime ra_changed = NEVER;
    realtime d_changed [16];
    logic [15:0] d_previous;

    logic    clock_previous;
    realtime rise_time = NEVER;
    realtime fall_time = NEVER;
    int      cycle = 0;
    int      delivered_cycle = 0;
    logic    read_pending = 1'b0;

    initial begin
        Q = 'x;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            d_changed[bit_index] = NEVER;
    end

    task automatic violation(input string what);
        violations++;
        $display("%m: %s at %0t ps", what, $realtime);
    endtask

    function automatic logic [15:0] blend(input logic [15:0] old_word, input logic [15:0] new_word);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (old_word[bit_index] !== new_word[bit_index])
                old_word[bit_index] = 1'bx;
        return old_word;
    endfunction

    function automatic logic clock_low();
        return clock_previous === 1'b0;
    endfunction

    function automatic logic in_hold_window();
        return clock_low() && $realtime - fall_time < T_HOLD_PS;
    endfunction

    // input change times and hold checks
    always @(WE) begin
        we_changed = $realtime;
        if (in_hold_window()) begin
            violation("hold violation on WE");
            we_latched = 1'bx;
        end
    end

    always @(WA) begin
        wa_changed = $realtime;
        if (in_hold_window()) begin
            violation("hold violation on WA");
            wa_latched = 'x;
        end
    end

    always @(RE) begin
        re_changed = $realtime;
        if (in_hold_window()) begin
            violation("hold violation on RE");
            re_latched = 1'bx;
            Q = 'x;
        end
    end

    always @(RA) begin
        ra_changed = $realtime;
        if (in_hold_window()) begin
            violation("hold violation on RA");
            ra_latched = 'x;
            if (re_latched !== 1'b0)
                Q = 'x;
        end
    end

    always @(D) begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (D[bit_index] !== d_previous[bit_index]) begin
                d_changed[bit_index] = $realtime;
                if (in_hold_window()) begin
                    violation($sformatf("hold violation on D[%0d]", bit_index));
                    d_latched[bit_index] = 1'bx;
                end
            end
        d_previous = D;
    end

    // clock edges
    always @(CLK) begin
        if (clock_previous === 1'b1 && CLK === 1'b0)
            clock_fall();
        else if (clock_previous === 1'b0 && CLK === 1'b1)
            clock_rise();
        else if ((clock_previous === 1'b0 || clock_previous === 1'b1) && CLK !== clock_previous)
            clock_lost();
        clock_previous = CLK;
    end

    task automatic clock_fall();
        realtime now = $realtime;

        fall_time = now;
        cycle++;
        we_latched = WE;
        wa_latched = WA;
        d_latched = D;
        re_latched = RE;
        ra_latched = RA;

        // setup
        if (now - we_changed < T_SU_PS) begin
            violation("setup violation on WE");
            we_latched = 1'bx;
        end
        if (now - wa_changed < T_SU_PS) begin
            violation("setup violation on WA");
            wa_latched = 'x;
        end
        if (now - re_changed < T_SU_PS) begin
            violation("setup violation on RE");
            re_latched = 1'bx;
        end
        if (now - ra_changed < T_SU_PS) begin
            violation("setup violation on RA");
            ra_latched = 'x;
        end
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (now - d_changed[bit_index] < T_SU_PS) begin
                violation($sformatf("setup violation on D[%0d]", bit_index));
                d_latched[bit_index] = 1'bx;
            end

        // The latches may not have reopened, so nothing that was captured is known.
        if (rise_time != NEVER && now - rise_time < T_CLK_HIGH_MIN_PS) begin
            violation("CLK high too short");
            we_latched = 1'bx;
            wa_latched = 'x;
            d_latched = 'x;
            re_latched = 1'bx;
            ra_latched = 'x;
        end
        else if (we_latched !== 1'b0 && re_latched !== 1'b0 &&
                ($isunknown(wa_latched) || $isunknown(ra_latched) || wa_latched === ra_latched))
            violation("read and write of the same word");

        // read
        if (re_latched !== 1'b0) begin
            Q = 'x;
            read_pending = 1'b1;
            delivered_cycle <= #(T_CLK_Q_PS) cycle;
        end
    endtask

    always @(delivered_cycle)
        if (read_pending && delivered_cycle == cycle && clock_low()) begin
            Q = read_word();
            read_pending = 1'b0;
        end

    function automatic logic [15:0] read_word();
        if (re_latched !== 1'b1 || $isunknown(ra_latched))
            return 'x;
        if (we_latched !== 1'b0 && ($isunknown(wa_latched) || wa_latched === ra_latched))
            return 'x;
        return memory[ra_latched];
    endfunction

    task automatic clock_rise();
        realtime now = $realtime;

        rise_time = now;

        // The output latch closes before the sense output settles.
        if (read_pending) begin
            Q = 'x;
            read_pending = 1'b0;
        end

        if (fall_time != NEVER && now - fall_time < T_CLK_LOW_MIN_PS) begin
            violation("CLK low too short");
            d_latched = 'x;
            if (re_latched !== 1'b0)
                Q = 'x;
        end

        // write
        if (fall_time != NEVER && we_latched !== 1'b0) begin
            if (we_latched === 1'b1 && !$isunknown(wa_latched))
                memory[wa_latched] = d_latched;
            else
                for (int word = 0; word < 16; word++)
                    if ($isunknown(wa_latched) || wa_latched == word)
                        memory[word] = blend(memory[word], d_latched);
        end
        we_latched = 1'b0;
        re_latched = 1'b0;
    endtask

    task automatic clock_lost();
        violation("CLK unknown");
        Q = 'x;
        read_pending = 1'b0;
        for (int word = 0; word < 16; word++)
            memory[word] = 'x;
        we_latched = 1'b0;
        re_latched = 1'b0;
    endtask

endmodule
