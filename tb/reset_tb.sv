// Reset test of the trim engine and pixel logic

`timescale 1ns / 1ps

module reset_tb;

    localparam int  N = 4;
    localparam real CLK_HALF = 50.0;

    logic CLK = 1'b0;
    // POWER_RESET_N starts unknown and falls at 1 ns, as at power-up, because an
    // asynchronous reset acts on its falling edge and the pixel counters see no clock.
    logic POWER_RESET_N;
    logic ENGINE_RESET_N = 1'b1;
    logic RESET_N;
    logic START = 1'b0;
    logic [N-1:0] hit = '0;

    always #(CLK_HALF) CLK = !CLK;

    logic       BUSY, DONE, UNTRIMMED, CHAIN_LENGTH_ERROR, DOUT_STUCK_ERROR, START_IGNORED, WORD_ERROR, NO_PIXEL_ERROR;
    logic [2:0] MASKED_COUNT;
    logic [9:0] TARGET, BOUND, THRESHOLD;
    logic       SET_WINDOW = 1'b0;
    logic [9:0] SET_BOTTOM = '0;
    logic [6:0] SET_STEPS = '0;
    logic [9:0] WINDOW_BOTTOM;
    logic [6:0] WINDOW_STEPS;
    logic [2:0] READ_INDEX = '0;
    logic       READ_VALID, READ_MASK;
    logic [2:0] READ_CODE;
    logic       PIXEL_CLK, SHUTTER, EQUALIZE, LOAD, DIN, DOUT;

    // The engine has a reset of its own, to reset it alone in a window
    assign RESET_N = POWER_RESET_N && ENGINE_RESET_N;

    trim_engine #(
        .N(N),
        .THRESHOLD_BITS(10),
        .DEFAULT_BOTTOM(100),
        .DEFAULT_STEPS(4),
        .SWEEP_STRIDE(2)
    ) engine (.*);

    logic [N:0]   chain;
    logic [N-1:0] t0, t1, t2, mask, ten;
    logic [N-1:0] shutter_held, equalize_held;
    logic [15*N-1:0] counters;

    assign chain[0] = DIN;
    assign DOUT = chain[N];

    for (genvar pixel = 0; pixel < N; pixel++) begin : pixels
        assign shutter_held[pixel] = logic_cell.shutter_held;
        assign equalize_held[pixel] = logic_cell.equalize_held;
        assign counters[15*pixel +: 15] = logic_cell.state;

        pixel_logic logic_cell (
            .HIT(hit[pixel]),
            .CLK(PIXEL_CLK),
            .SHUTTER(SHUTTER),
            .EQUALIZE(EQUALIZE),
            .LOAD(LOAD),
            .RESET_N(POWER_RESET_N),
            .DIN(chain[pixel]),
            .DOUT(chain[pixel + 1]),
            .T0(t0[pixel]),
            .T1(t1[pixel]),
            .T2(t2[pixel]),
            .MASK(mask[pixel]),
            .TEN(ten[pixel])
        );
    end

    // Outputs of the engine, then six a pixel
    localparam int ENGINE_OUTPUTS = 22;
    localparam int OUTPUTS = ENGINE_OUTPUTS + 6 * N;

    bit unknown [OUTPUTS];

    // Reduce each output with XOR, because this Icarus release reads a
    // concatenation of port nets as unknown in $isunknown.
    function automatic bit unknown_bits(logic [31:0] value, int width);
        logic [31:0] used = value & ((64'd1 << width) - 1);
        return (^used) === 1'bx;
    endfunction

    string engine_names [ENGINE_OUTPUTS] = '{"BUSY", "DONE", "CHAIN_LENGTH_ERROR", "DOUT_STUCK_ERROR",
            "START_IGNORED", "WORD_ERROR", "NO_PIXEL_ERROR", "MASKED_COUNT", "TARGET", "BOUND",
            "READ_VALID", "READ_CODE", "READ_MASK", "THRESHOLD", "PIXEL_CLK", "SHUTTER", "EQUALIZE",
            "LOAD", "DIN", "UNTRIMMED", "WINDOW_BOTTOM", "WINDOW_STEPS"};
    string pixel_names [6] = '{"DOUT", "T0", "T1", "T2", "MASK", "TEN"};

    function automatic string output_name(int index);
        if (index < ENGINE_OUTPUTS)
            return {"engine ", engine_names[index]};
        return $sformatf("pixel %0d %s", (index - ENGINE_OUTPUTS) / 6, pixel_names[(index - ENGINE_OUTPUTS) % 6]);
    endfunction

    task automatic sample(string when);
        bit now [OUTPUTS];
        int count = 0;
        now[0] = unknown_bits(BUSY, 1);
        now[1] = unknown_bits(DONE, 1);
        now[2] = unknown_bits(CHAIN_LENGTH_ERROR, 1);
        now[3] = unknown_bits(DOUT_STUCK_ERROR, 1);
        now[4] = unknown_bits(START_IGNORED, 1);
        now[5] = unknown_bits(WORD_ERROR, 1);
        now[6] = unknown_bits(NO_PIXEL_ERROR, 1);
        now[7] = unknown_bits(MASKED_COUNT, 3);
        now[8] = unknown_bits(TARGET, 10);
        now[9] = unknown_bits(BOUND, 10);
        now[10] = unknown_bits(READ_VALID, 1);
        now[11] = unknown_bits(READ_CODE, 3);
        now[12] = unknown_bits(READ_MASK, 1);
        now[13] = unknown_bits(THRESHOLD, 10);
        now[14] = unknown_bits(PIXEL_CLK, 1);
        now[15] = unknown_bits(SHUTTER, 1);
        now[16] = unknown_bits(EQUALIZE, 1);
        now[17] = unknown_bits(LOAD, 1);
        now[18] = unknown_bits(DIN, 1);
        now[19] = unknown_bits(UNTRIMMED, 1);
        now[20] = unknown_bits(WINDOW_BOTTOM, 10);
        now[21] = unknown_bits(WINDOW_STEPS, 7);
        for (int pixel = 0; pixel < N; pixel++) begin
            now[ENGINE_OUTPUTS + 6 * pixel + 0] = unknown_bits(chain[pixel + 1], 1);
            now[ENGINE_OUTPUTS + 6 * pixel + 1] = unknown_bits(t0[pixel], 1);
            now[ENGINE_OUTPUTS + 6 * pixel + 2] = unknown_bits(t1[pixel], 1);
            now[ENGINE_OUTPUTS + 6 * pixel + 3] = unknown_bits(t2[pixel], 1);
            now[ENGINE_OUTPUTS + 6 * pixel + 4] = unknown_bits(mask[pixel], 1);
            now[ENGINE_OUTPUTS + 6 * pixel + 5] = unknown_bits(ten[pixel], 1);
        end
        for (int index = 0; index < OUTPUTS; index++) begin
            if (now[index]) begin
                count++;
                $display("unknown %s, %s", output_name(index), when);
            end
            unknown[index] |= now[index];
        end
        $display("%0d outputs unknown %s", count, when);
    endtask

    // Every read port address
    task automatic sample_read_port(string when);
        for (int index = 0; index < 8; index++) begin
            READ_INDEX = 3'(index);
            #1;
            sample($sformatf("%s, read index %0d", when, index));
        end
        READ_INDEX = '0;
    endtask

    // Counting after a run or an engine reset
    // A failure here ends the test before its figure is printed.
    function automatic logic [15:1] advanced(logic [15:1] state, int steps);
        for (int step = 0; step < steps; step++)
            state = {state[14:1], state[15] ^ state[14]};
        return state;
    endfunction

    task automatic expect_counting(string when);
        logic [15*N-1:0] start_states;
        int wrong;
        if (shutter_held !== '0 || equalize_held !== '0 || SHUTTER !== 1'b0 || EQUALIZE !== 1'b0
                || PIXEL_CLK !== 1'b0) begin
            $display("FAIL pixels not left counting %s: SHUTTER %b, EQUALIZE %b, held %b and %b", when,
                     SHUTTER, EQUALIZE, shutter_held, equalize_held);
            $fatal(1, "reset test: pixels not left counting");
        end
        start_states = counters;
        repeat (5) begin
            hit = '1;
            #30;
            hit = '0;
            #30;
        end
        wrong = 0;
        for (int pixel = 0; pixel < N; pixel++)
            if (counters[15*pixel +: 15] !== advanced(start_states[15*pixel +: 15], 5))
                wrong++;
        if (wrong != 0) begin
            $display("FAIL %0d pixels did not count 5 HIT pulses %s", wrong, when);
            $fatal(1, "reset test: pixels not counting");
        end
        $display("every pixel counted 5 HIT pulses %s", when);
    endtask

    initial begin
        int total;

        $display("reset test: trim engine and %0d pixels", N);
        #1 POWER_RESET_N = 1'b0;

        // Reset held over a few clock edges
        repeat (3) @(negedge CLK);
        sample("during reset");
        POWER_RESET_N = 1'b1;
        @(negedge CLK);
        sample_read_port("after reset");
        repeat (20) @(negedge CLK);
        sample("20 cycles after reset");

        // A run with every HIT low, which masks every pixel as dead
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        fork
            wait (DONE);
            #(20ms);
        join_any
        @(negedge CLK);
        $display("run ended: done %0d, no pixel error %0d, masked %0d", DONE, NO_PIXEL_ERROR, MASKED_COUNT);
        if (!DONE) begin
            $display("FAIL the run did not finish");
            $fatal(1, "reset test did not finish");
        end
        sample_read_port("after a run");
        expect_counting("after a run");

        // Engine reset alone, in the first window of the next run, with CLK low
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        wait (engine.phase == engine.COUNT);
        repeat (10) @(negedge CLK);
        #10 ENGINE_RESET_N = 1'b0;
        #1;
        sample("during an engine reset in a window");
        if (SHUTTER !== 1'b0 || EQUALIZE !== 1'b0 || LOAD !== 1'b0 || PIXEL_CLK !== 1'b0) begin
            $display("FAIL engine outputs not idle during its reset: SHUTTER %b, EQUALIZE %b, LOAD %b, PIXEL_CLK %b",
                     SHUTTER, EQUALIZE, LOAD, PIXEL_CLK);
            $fatal(1, "reset test: engine outputs not idle");
        end
        repeat (3) @(negedge CLK);
        #10 ENGINE_RESET_N = 1'b1;
        repeat (4) @(negedge CLK);
        sample_read_port("after an engine reset in a window");
        expect_counting("after an engine reset in a window");

        total = 0;
        for (int index = 0; index < OUTPUTS; index++)
            total += unknown[index];
        $display("reset_unknown_outputs = %0d", total);
        $finish;
    end

endmodule
