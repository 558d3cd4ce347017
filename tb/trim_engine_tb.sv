// Trim engine testbench

`timescale 1ns / 1ps

module trim_engine_tb;

    localparam int    N = 16;
    localparam int    BIG_N = 4096;
    localparam real   CLK_HALF = 50.0;
    localparam int    THRESHOLD_BITS = 12;
    localparam int    THRESHOLD_STEP_UV = 125;
    localparam int    STEP_BITS = 7;
    localparam int    DEFAULT_BOTTOM = 2320;
    localparam int    DEFAULT_STEPS = 56;
    localparam int    SWEEP_STRIDE = 8;
    localparam int    LOAD_WAIT = 1500;
    localparam int    STEP_WAIT = 100;
    localparam int    OFFSET_SEED = 20261;
    localparam real   OFFSET_SIGMA_V = 3.0e-3;
    localparam int    DEAD = 5;
    localparam int    NOISY = 11;
    localparam int    SHORT = 2;
    localparam int    LONG = 9;
    localparam real   FAR_V = 0.5;

    // Narrow windows: one whose top lies between the code-4 and code-3 edges
    // of the highest pixels, and a short one for the runs that stop
    localparam int    NARROW_BOTTOM = 2392;
    localparam int    NARROW_STEPS = 18;
    localparam int    SHORT_BOTTOM = 2448;
    localparam int    SHORT_STEPS = 4;
    localparam int    EMPTY_BOTTOM = 3200;

    // Threshold that the bench holds while it counts HIT edges after a run
    localparam real   COUNTING_VTHR_V = 0.311;

    // Decisions closer than this to a code midpoint or to the reach limit may go either way:
    // two threshold steps for the rounded target and the swept mean, and a tenth of the
    // noise sigma for the occupancy count of one window.
    real tolerance_v;

    logic CLK = 1'b0;
    // POWER_RESET_N starts unknown and falls at 1 ns, as at power-up, because an
    // asynchronous reset acts on its falling edge and the pixel counters see no clock.
    // The engine also has a reset of its own, to reset it alone in a window.
    logic POWER_RESET_N;
    logic ENGINE_RESET_N = 1'b1;
    logic RESET_N;
    logic START = 1'b0;

    assign RESET_N = POWER_RESET_N && ENGINE_RESET_N;

    int failures = 0;

    // The model's HIT moves on multiples of 50 ns, so CLK is set off by 20 ns to keep its edges clear of them
    initial begin
        #20;
        forever #(CLK_HALF) CLK = !CLK;
    end

    // Engine around the model chain
    logic                  BUSY, DONE, UNTRIMMED;
    logic                  CHAIN_LENGTH_ERROR, DOUT_STUCK_ERROR, START_IGNORED, WORD_ERROR, NO_PIXEL_ERROR;
    logic [4:0]            MASKED_COUNT;
    logic [THRESHOLD_BITS-1:0] TARGET, BOUND, THRESHOLD;
    logic                  SET_WINDOW = 1'b0;
    logic [THRESHOLD_BITS-1:0] SET_BOTTOM = '0;
    logic [STEP_BITS-1:0]  SET_STEPS = '0;
    logic [THRESHOLD_BITS-1:0] WINDOW_BOTTOM;
    logic [STEP_BITS-1:0]  WINDOW_STEPS;
    logic [4:0]            READ_INDEX = '0;
    logic                  READ_VALID, READ_MASK;
    logic [2:0]            READ_CODE;
    logic                  PIXEL_CLK, SHUTTER, EQUALIZE, LOAD, DIN, DOUT;

    trim_engine #(
        .N(N),
        .THRESHOLD_BITS(THRESHOLD_BITS),
        .THRESHOLD_STEP_UV(THRESHOLD_STEP_UV),
        .STEP_BITS(STEP_BITS),
        .DEFAULT_BOTTOM(DEFAULT_BOTTOM),
        .DEFAULT_STEPS(DEFAULT_STEPS),
        .SWEEP_STRIDE(SWEEP_STRIDE),
        .LOAD_WAIT(LOAD_WAIT),
        .STEP_WAIT(STEP_WAIT)
    ) engine (.*);

    // Engine of a 64 x 64 matrix, never clocked, for its size
    logic [12:0] big_read_index = '0;
    trim_engine #(
        .N(BIG_N),
        .THRESHOLD_BITS(THRESHOLD_BITS),
        .THRESHOLD_STEP_UV(THRESHOLD_STEP_UV),
        .STEP_BITS(STEP_BITS),
        .DEFAULT_BOTTOM(DEFAULT_BOTTOM),
        .DEFAULT_STEPS(DEFAULT_STEPS),
        .SWEEP_STRIDE(SWEEP_STRIDE),
        .LOAD_WAIT(LOAD_WAIT),
        .STEP_WAIT(STEP_WAIT)
    ) big_engine (
        .CLK(1'b0), .RESET_N(1'b0), .START(1'b0), .READ_INDEX(big_read_index), .DOUT(1'b1),
        .SET_WINDOW(1'b0), .SET_BOTTOM('0), .SET_STEPS('0),
        .BUSY(), .DONE(), .UNTRIMMED(), .CHAIN_LENGTH_ERROR(), .DOUT_STUCK_ERROR(), .START_IGNORED(),
        .WORD_ERROR(), .NO_PIXEL_ERROR(), .MASKED_COUNT(), .TARGET(), .BOUND(), .WINDOW_BOTTOM(),
        .WINDOW_STEPS(), .READ_VALID(), .READ_CODE(), .READ_MASK(), .THRESHOLD(), .PIXEL_CLK(),
        .SHUTTER(), .EQUALIZE(), .LOAD(), .DIN()
    );

    // Model pixels, each behind its own pixel logic, daisy-chained from DIN to DOUT
    real  vthr;
    real  offset_v [N];
    logic [N:0] chain;
    logic [N-1:0] hit, t0, t1, t2, mask, ten;

    // The bench holds VTHR itself while it counts HIT edges between runs
    bit   hold_vthr = 1'b0;

    assign vthr = hold_vthr ? COUNTING_VTHR_V : THRESHOLD * THRESHOLD_STEP_UV * 1.0e-6;
    assign chain[0] = DIN;

    logic [N-1:0] counters_full;
    logic [N-1:0] shutter_held, equalize_held;

    // Counts of each pixel from the last pixel clock edge that left it counting
    logic [15*N-1:0] counters, idle_counters;
    int   hit_edges [N];

    for (genvar pixel = 0; pixel < N; pixel++) begin : pixels
        real offset_here;
        assign offset_here = offset_v[pixel];
        assign counters_full[pixel] = logic_cell.state == '1;
        assign shutter_held[pixel] = logic_cell.shutter_held;
        assign equalize_held[pixel] = logic_cell.equalize_held;
        assign counters[15*pixel +: 15] = logic_cell.state;

        always @(negedge PIXEL_CLK)
            if (!SHUTTER && !EQUALIZE) begin
                idle_counters[15*pixel +: 15] = logic_cell.state;
                hit_edges[pixel] = 0;
            end

        always @(posedge hit[pixel])
            hit_edges[pixel]++;

        // Every model reads the same parameter file
        initial begin
            string path;
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "no model parameter file given (+params=FILE)");
            model.load(path);
        end

        pixel_model #(.SEED(OFFSET_SEED + 101 * pixel)) model (
            .vthr(vthr),
            .t0(t0[pixel]),
            .t1(t1[pixel]),
            .t2(t2[pixel]),
            .mismatch_v(offset_here),
            .hit(hit[pixel])
        );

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

    // Chain faults at the engine's DOUT
    typedef enum int {SOUND, EXTRA_PIXEL, MISSING_PIXEL, STUCK_LOW, STUCK_HIGH, TOGGLING} chain_fault_t;
    chain_fault_t chain_fault = SOUND;
    logic [15:1] extra_stage = '1;
    logic        toggle = 1'b0;

    always_ff @(posedge PIXEL_CLK) begin
        if (SHUTTER)
            extra_stage <= {extra_stage[14:1], chain[N]};
        toggle <= !toggle;
    end

    always @* begin
        case (chain_fault)
            EXTRA_PIXEL:   DOUT = extra_stage[15];
            MISSING_PIXEL: DOUT = chain[N - 1];
            STUCK_LOW:     DOUT = 1'b0;
            STUCK_HIGH:    DOUT = 1'b1;
            TOGGLING:      DOUT = toggle;
            default:       DOUT = chain[N];
        endcase
    end

    // A hung engine gives no figure
    initial begin
        #(80ms);
        $display("FAIL the bench did not finish within 80 ms of simulated time");
        $fatal(1, "trim_engine testbench timed out");
    end

    // Checks
    task automatic check(string name, bit condition);
        if (condition) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic check_int(string name, longint got, longint want);
        if (got == want) begin
            $display("PASS %s: %0d", name, got);
        end else begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", name, got, want);
        end
    endtask

    // Model edges
    // The VTHR at which a model pixel's HIT is high half of the time, at one code.
    // The model trips at VTHR + offset_v + trim_shift_v[code] + mismatch_v, and its noise is symmetric
    function automatic real model_edge(real offset, int code);
        return pixels[0].model.baseline_v - pixels[0].model.offset_v - pixels[0].model.trim_shift_v[code] - offset;
    endfunction

    function automatic real model_noise_v();
        return pixels[0].model.enc_e * pixels[0].model.gain_v_per_e;
    endfunction

    // Threshold of the top step of a sweep window
    function automatic real window_top_v(int bottom, int steps);
        return (bottom + (steps - 1) * SWEEP_STRIDE) * THRESHOLD_STEP_UV * 1.0e-6;
    endfunction

    function automatic real known_edge(int pixel, int code);
        return model_edge(offset_v[pixel], code);
    endfunction

    function automatic real known_lsb();
        return (known_edge(0, 0) - known_edge(0, 7)) / 7.0;
    endfunction

    function automatic logic [15:1] advanced(logic [15:1] state, int steps);
        for (int step = 0; step < steps; step++)
            state = {state[14:1], state[15] ^ state[14]};
        return state;
    endfunction

    // Settling monitors (the waits after a code load and after a threshold step)
    longint cycle = 0;
    longint last_load_cycle = -1_000_000;
    longint last_step_cycle = -1_000_000;
    longint shortest_load_wait = 1_000_000;
    longint shortest_step_wait = 1_000_000;
    int     windows = 0;
    int     short_windows = 0;
    int     loads = 0;
    int     window_edges = 0;
    logic   previous_shutter = 1'b0;
    logic   previous_equalize = 1'b0;
    logic [THRESHOLD_BITS-1:0] previous_threshold = '0;

    always @(posedge CLK) begin
        cycle++;
        if (THRESHOLD != previous_threshold)
            last_step_cycle = cycle;
        previous_threshold = THRESHOLD;
    end

    always @(negedge LOAD) begin
        loads++;
        last_load_cycle = cycle;
    end

    // A window is SHUTTER low with EQUALIZE high, both taken at the falling CLK
    // edge, and its first counted sample is taken two pixel clock edges ahead of it
    always @(negedge CLK) begin
        if (previous_shutter && !SHUTTER && EQUALIZE && previous_equalize) begin
            windows++;
            if (cycle - 1 - last_load_cycle < shortest_load_wait)
                shortest_load_wait = cycle - 1 - last_load_cycle;
            if (cycle - 1 - last_step_cycle < shortest_step_wait)
                shortest_step_wait = cycle - 1 - last_step_cycle;
            window_edges = 0;
        end
        if (!previous_shutter && SHUTTER && EQUALIZE && previous_equalize && window_edges != 1024)
            short_windows++;
        previous_shutter = SHUTTER;
        previous_equalize = EQUALIZE;
    end

    always @(posedge PIXEL_CLK)
        if (!SHUTTER)
            window_edges++;

    // Chain protocol of the pixel logic
    // SHUTTER and EQUALIZE change while the pixel clock is high, and LOAD is
    // high only while it is low.
    int mode_changes_clock_low = 0;
    int clock_edges_under_load = 0;

    always @(SHUTTER or EQUALIZE)
        if (RESET_N === 1'b1 && PIXEL_CLK !== 1'b1)
            mode_changes_clock_low++;

    // Codes are read out only from a completed run
    int valid_while_busy = 0;

    always @(negedge CLK)
        if (BUSY && READ_VALID)
            valid_while_busy++;

    always @(posedge PIXEL_CLK)
        if (LOAD)
            clock_edges_under_load++;

    always @(posedge LOAD)
        if (PIXEL_CLK)
            clock_edges_under_load++;

    // Decoded counts of the pixels that must read exactly 0 and 1,024
    int noisy_reads = 0, noisy_wrong = 0, dead_reads = 0, dead_wrong = 0;

    always @(posedge CLK) begin
        if (engine.decode_ready && engine.stage == engine.SWEEP_TARGET) begin
            if (engine.decode_pixel == NOISY) begin
                noisy_reads++;
                if (engine.decode_count != 1024)
                    noisy_wrong++;
            end
            if (engine.decode_pixel == DEAD) begin
                dead_reads++;
                if (engine.decode_count != 0)
                    dead_wrong++;
            end
        end
    end

    // Stage in which each pixel was masked
    int   masked_in [N];
    logic previous_mask [N];

    initial
        for (int pixel = 0; pixel < N; pixel++) begin
            masked_in[pixel] = -1;
            previous_mask[pixel] = 1'b0;
        end

    always @(negedge CLK)
        for (int pixel = 0; pixel < N; pixel++) begin
            if (engine.mask_of[pixel] === 1'b1 && previous_mask[pixel] !== 1'b1)
                masked_in[pixel] = engine.stage;
            previous_mask[pixel] = engine.mask_of[pixel];
        end

    int runs = 0;

    always @(posedge BUSY)
        runs++;

    // Exit of every run: the pixels' copies back at counting, then no pixel clock
    int pixel_clock_edges = 0;
    int exits_not_counting = 0;
    int clocks_after_exit = 0;
    bit refilled_at_done;

    always @(posedge PIXEL_CLK)
        pixel_clock_edges++;

    // Stimulus
    task automatic run_engine(output longint cycles);
        longint started;
        int     edges;
        @(negedge CLK);
        START = 1'b1;
        started = cycle;
        @(negedge CLK);
        START = 1'b0;
        wait (DONE);

        // The pixels count HIT edges again from the next falling edge
        #1 refilled_at_done = counters_full === '1;
        @(negedge CLK);
        cycles = cycle - started;

        // Pixel-side outputs follow on the falling edge after DONE
        @(negedge CLK);
        if (SHUTTER !== 1'b0 || EQUALIZE !== 1'b0 || shutter_held !== '0 || equalize_held !== '0) begin
            exits_not_counting++;
            $display("run left SHUTTER %b, EQUALIZE %b, pixel copies %b and %b", SHUTTER, EQUALIZE,
                     shutter_held, equalize_held);
        end
        edges = pixel_clock_edges;
        repeat (20) @(negedge CLK);
        if (pixel_clock_edges != edges)
            clocks_after_exit++;
    endtask

    // Decoder alone, over every count a window can give
    logic        decode_load = 1'b0;
    logic [15:1] decode_word = '1;
    logic        decode_ready, decode_failed;
    logic [10:0] decode_count;

    trim_decoder decoder (
        .CLK(CLK), .RESET_N(POWER_RESET_N), .LOAD(decode_load), .WORD(decode_word), .TAG(1'b0),
        .READY(decode_ready), .FAILED(decode_failed), .COUNT(decode_count), .COUNT_TAG()
    );

    function automatic logic [15:1] lfsr_after(int count);
        logic [15:1] state = '1;
        for (int step = 0; step < count; step++)
            state = {state[14:1], state[15] ^ state[14]};
        return state;
    endfunction

    task automatic decode_one(input logic [15:1] word, output int count, output bit failed);
        @(negedge CLK);
        decode_word = word;
        decode_load = 1'b1;
        @(negedge CLK);
        decode_load = 1'b0;
        count = -1;
        failed = 0;
        repeat (16) begin
            @(posedge CLK);
            #1;
            if (decode_ready)
                count = decode_count;
            if (decode_failed)
                failed = 1;
        end
    endtask

    task automatic test_decoder();
        int count, wrong = 0;
        bit failed;
        $display("decoding every count from 0 to 1034");
        for (int want = 0; want <= 1034; want++) begin
            decode_one(lfsr_after(want), count, failed);
            if (count != want || failed) begin
                wrong++;
                if (wrong <= 5)
                    $display("count %0d decoded as %0d", want, count);
            end
        end
        check_int("decoder: counts 0 to 1034 decoded wrong", wrong, 0);
        decode_one(lfsr_after(1035), count, failed);
        check("decoder: count 1035 is refused", failed && count == -1);
        decode_one(15'h0000, count, failed);
        check("decoder: all zeros is refused", failed && count == -1);
    endtask

    // Expected outcome of the procedure from the known edges
    real target_v;
    real swept_target_v, swept_bound_v;
    real target_slack_v, bound_slack_v;
    bit  kept_by_sweep [N];
    int  nearest [N];
    bit  reachable [N];
    bit  ambiguous_code [N];
    bit  ambiguous_reach [N];
    int  window_edge_pixels;
    int  clipped_pixels;

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Mean edge that the sweep gives at one code, and how far the engine may
    // stand from it: half a code for the rounding, and one stride over the
    // pixels for each edge within the tolerance of a sweep step. A pixel above
    // the window is counted as sitting at its top.
    task automatic swept_mean(input int code, input int bottom, input int steps,
                              output real mean_v, output real slack_v);
        real step_v = THRESHOLD_STEP_UV * 1.0e-6;
        real top_v = window_top_v(bottom, steps);
        int  occupied = 0, good = 0, unsure = 0;
        for (int pixel = 0; pixel < N; pixel++) begin
            if (!kept_by_sweep[pixel])
                continue;
            good++;
            for (int step = 1; step < steps; step++) begin
                real gap_v = known_edge(pixel, code) - (top_v - step * SWEEP_STRIDE * step_v);
                if (gap_v > 0.0)
                    occupied++;
                if (magnitude(gap_v) < tolerance_v)
                    unsure++;
            end
        end
        mean_v = bottom * step_v + SWEEP_STRIDE * step_v * (real'(occupied) / good - 0.5);
        slack_v = (0.5 + real'(SWEEP_STRIDE * unsure) / good) * step_v;
    endtask

    task automatic expected_codes(input int bottom, input int steps);
        real step_v = THRESHOLD_STEP_UV * 1.0e-6;
        real bottom_v = bottom * step_v;
        real top_v = window_top_v(bottom, steps);
        int  good = 0;

        // Pixels that the code-4 sweep keeps
        window_edge_pixels = 0;
        clipped_pixels = 0;
        target_v = 0.0;
        for (int pixel = 0; pixel < N; pixel++) begin
            real edge_v = known_edge(pixel, 4);
            kept_by_sweep[pixel] = edge_v >= bottom_v && edge_v <= top_v;
            if (magnitude(edge_v - bottom_v) < tolerance_v || magnitude(edge_v - top_v) < tolerance_v)
                window_edge_pixels++;
            if (!kept_by_sweep[pixel])
                continue;
            if (known_edge(pixel, 3) > top_v)
                clipped_pixels++;
            target_v += (known_edge(pixel, 3) + known_edge(pixel, 4)) / 2.0;
            good++;
        end
        target_v /= good;
        swept_mean(4, bottom, steps, swept_target_v, target_slack_v);
        swept_mean(3, bottom, steps, swept_bound_v, bound_slack_v);

        // Nearest code, and the reach that the target and bound give
        for (int pixel = 0; pixel < N; pixel++) begin
            real best = 1.0e9, second = 1.0e9;
            nearest[pixel] = 0;
            for (int code = 0; code < 8; code++) begin
                real distance = magnitude(known_edge(pixel, code) - target_v);
                if (distance < best) begin
                    second = best;
                    best = distance;
                    nearest[pixel] = code;
                end else if (distance < second) begin
                    second = distance;
                end
            end
            ambiguous_code[pixel] = second - best < 2.0 * tolerance_v;
            reachable[pixel] = kept_by_sweep[pixel];
            ambiguous_reach[pixel] = 1'b0;
            if (kept_by_sweep[pixel] && nearest[pixel] == 0) begin
                real gap_v = known_edge(pixel, 0) - swept_target_v;
                reachable[pixel] = gap_v >= 0.0;
                ambiguous_reach[pixel] = magnitude(gap_v) < tolerance_v + target_slack_v;
            end
            if (kept_by_sweep[pixel] && nearest[pixel] == 7) begin
                real gap_v = known_edge(pixel, 7) - swept_bound_v;
                reachable[pixel] = gap_v < 0.0;
                ambiguous_reach[pixel] = magnitude(gap_v) < tolerance_v + bound_slack_v;
            end
        end
        $display("window %.1f to %.1f mV: %0d pixels kept, %0d of them above the top at code 3, %0d edges at code 4 near the window's ends",
                 bottom_v * 1e3, top_v * 1e3, good, clipped_pixels, window_edge_pixels);
    endtask

    // Largest trimmed rms that passes
    // A trimmed edge is off the target by the trim's quantization, LSB / sqrt(12),
    // and by that of the threshold code, q / sqrt(12). The sample rms of n pixels
    // is allowed sqrt(chi2(0.999, n - 1) / (n - 1)) times that (Wilson-Hilferty),
    // which a normal residual exceeds 0.1% of the time and a uniform one, as the
    // trim leaves, less often because its variance scatters less.
    function automatic real dispersion_limit(real lsb_v, int kept);
        real q_v = THRESHOLD_STEP_UV * 1.0e-6;
        real freedom = kept - 1;
        real cube = 1.0 - 2.0 / (9.0 * freedom) + 3.09 * $sqrt(2.0 / (9.0 * freedom));
        return $sqrt((lsb_v ** 2 + q_v ** 2) / 12.0) * $sqrt(cube ** 3);
    endfunction

    task automatic check_result(string name);
        int  wrong_codes = 0, wrong_masks = 0, unlatched = 0, unreadable = 0, kept = 0;
        real sum = 0.0, sum_squares = 0.0, untrimmed_sum = 0.0, untrimmed_squares = 0.0;
        real trimmed_sigma, untrimmed_sigma, limit_v;
        real step_v = THRESHOLD_STEP_UV * 1.0e-6;
        real lsb = known_lsb();

        $display("target (mean edge at code 3.5) %.3f mV, LSB %.3f mV", target_v * 1e3, lsb * 1e3);
        $display("engine target %.3f mV (code 4 mean edge), swept from the known edges %.3f mV",
                 TARGET * step_v * 1e3, swept_target_v * 1e3);
        $display("engine bound %.3f mV (code 3 mean edge), swept from the known edges %.3f mV",
                 BOUND * step_v * 1e3, swept_bound_v * 1e3);
        $display("pixel  offset_mV  nearest  picked  mask  edge_at_pick_mV");
        for (int pixel = 0; pixel < N; pixel++) begin
            logic [2:0] code;
            logic       masked;
            READ_INDEX = 5'(pixel);
            #1;
            if (READ_VALID !== 1'b1)
                unreadable++;
            code = READ_CODE;
            masked = READ_MASK;
            $display("%5d  %9.3f  %7d  %6d  %4d  %15.3f", pixel, offset_v[pixel] * 1e3, nearest[pixel],
                     code, masked, known_edge(pixel, code) * 1e3);

            if ({t2[pixel], t1[pixel], t0[pixel]} != code || mask[pixel] != masked || ten[pixel])
                unlatched++;
            if (masked != !reachable[pixel] && !ambiguous_reach[pixel]) begin
                wrong_masks++;
                $display("pixel %0d: mask %0d, expected %0d", pixel, masked, !reachable[pixel]);
            end
            if (!masked) begin
                int difference = int'(code) - nearest[pixel];
                if (difference != 0 && !(ambiguous_code[pixel] && (difference == 1 || difference == -1))) begin
                    wrong_codes++;
                    $display("pixel %0d: code %0d, nearest %0d", pixel, code, nearest[pixel]);
                end
                sum += known_edge(pixel, code);
                sum_squares += known_edge(pixel, code) ** 2;
                untrimmed_sum += known_edge(pixel, 4);
                untrimmed_squares += known_edge(pixel, 4) ** 2;
                kept++;
            end
        end
        READ_INDEX = '0;

        trimmed_sigma = $sqrt((sum_squares - sum * sum / kept) / (kept - 1));
        untrimmed_sigma = $sqrt((untrimmed_squares - untrimmed_sum * untrimmed_sum / kept) / (kept - 1));
        limit_v = dispersion_limit(lsb, kept);
        $display("%0d pixels kept: untrimmed dispersion %.3f mV at code 4, trimmed %.3f mV, limit %.3f mV",
                 kept, untrimmed_sigma * 1e3, trimmed_sigma * 1e3, limit_v * 1e3);

        check_int({name, ": pixels not readable"}, unreadable, 0);
        check_int({name, ": picked codes off the nearest code"}, wrong_codes, 0);
        check_int({name, ": masks off the bad pixels"}, wrong_masks, 0);
        check_int({name, ": pixels whose latches differ from the engine's codes"}, unlatched, 0);
        check({name, ": target within its slack of the swept known edges"},
              magnitude(TARGET * step_v - swept_target_v) <= target_slack_v + 1.0e-9);
        check({name, ": bound within its slack of the swept known edges"},
              magnitude(BOUND * step_v - swept_bound_v) <= bound_slack_v + 1.0e-9);
        check({name, ": trimmed dispersion within the quantization limit"}, trimmed_sigma <= limit_v);
        check({name, ": trimmed dispersion under half the untrimmed"}, trimmed_sigma < 0.5 * untrimmed_sigma);
    endtask

    // State of the engine and pixel latches, to compare across a refused run
    logic [3:0] saved_codes [N];
    logic [4:0] saved_latches [N];

    task automatic save_state();
        for (int pixel = 0; pixel < N; pixel++) begin
            saved_codes[pixel] = {engine.mask_of[pixel], engine.code_of[pixel]};
            saved_latches[pixel] = {ten[pixel], mask[pixel], t2[pixel], t1[pixel], t0[pixel]};
        end
    endtask

    function automatic int changed_state();
        int changed = 0;
        for (int pixel = 0; pixel < N; pixel++)
            if (saved_codes[pixel] != {engine.mask_of[pixel], engine.code_of[pixel]}
                    || saved_latches[pixel] != {ten[pixel], mask[pixel], t2[pixel], t1[pixel], t0[pixel]})
                changed++;
        return changed;
    endfunction

    task automatic refused_run(string name, chain_fault_t fault, bit want_length, bit want_stuck);
        longint cycles;
        int     loads_before = loads;
        logic [4:0] masked_before = MASKED_COUNT;
        chain_fault = fault;
        $display("starting with the chain fault: %s", name);
        run_engine(cycles);
        chain_fault = SOUND;
        $display("%s: length error %0d, stuck error %0d after %0d cycles", name,
                 CHAIN_LENGTH_ERROR, DOUT_STUCK_ERROR, cycles);
        check({name, ": reported"}, CHAIN_LENGTH_ERROR == want_length && DOUT_STUCK_ERROR == want_stuck
              && DONE && !BUSY);
        check_int({name, ": LOAD pulses"}, loads - loads_before, 0);
        check_int({name, ": codes or latches changed"}, changed_state(), 0);
        check_int({name, ": masked count"}, MASKED_COUNT, masked_before);
        check({name, ": codes still readable"}, READ_VALID === 1'b1 && UNTRIMMED === 1'b0);
    endtask

    // Fallback after a stop past the chain check: code 4 and no mask everywhere
    task automatic check_fallback(string name);
        int wrong_store = 0, wrong_latches = 0, readable = 0;
        for (int pixel = 0; pixel < N; pixel++) begin
            if (engine.code_of[pixel] !== 3'(engine.FALLBACK_CODE) || engine.mask_of[pixel] !== 1'b0)
                wrong_store++;
            if ({ten[pixel], mask[pixel], t2[pixel], t1[pixel], t0[pixel]} !== {2'b00, 3'(engine.FALLBACK_CODE)})
                wrong_latches++;
            READ_INDEX = 5'(pixel);
            #1;
            if (READ_VALID !== 1'b0)
                readable++;
        end
        READ_INDEX = '0;
        check({name, ": stopped with UNTRIMMED high"}, DONE && !BUSY && UNTRIMMED);
        check_int({name, ": stored codes off the fallback"}, wrong_store, 0);
        check_int({name, ": pixel latches off the fallback"}, wrong_latches, 0);
        check_int({name, ": pixels readable"}, readable, 0);
        check_int({name, ": masked count"}, MASKED_COUNT, 0);
        check({name, ": every counter refilled with ones"}, refilled_at_done);
    endtask

    // HIT edges counted by every unmasked pixel once the engine has let go
    task automatic check_counting(string name);
        int wrong = 0, edges = 0;
        hold_vthr = 1'b1;
        repeat (300) @(negedge CLK);
        for (int pixel = 0; pixel < N; pixel++) begin
            int expected_edges = mask[pixel] ? 0 : hit_edges[pixel];
            if (counters[15*pixel +: 15] !== advanced(idle_counters[15*pixel +: 15], expected_edges))
                wrong++;
            edges += expected_edges;
        end
        hold_vthr = 1'b0;
        $display("%s: %0d HIT edges at %.0f mV in the unmasked pixels over 300 cycles",
                 name, edges, COUNTING_VTHR_V * 1e3);
        check_int({name, ": pixels that did not count their HIT edges"}, wrong, 0);
        check({name, ": HIT edges were counted"}, edges > 0);
    endtask

    // Engine reset alone, ten cycles into the first window of a run
    task automatic reset_engine_in_window(bit clock_high);
        string level = "low";
        string name;
        if (clock_high)
            level = "high";
        name = {"engine reset with CLK ", level};
        $display("starting a run and resetting the engine alone in its first window, CLK %s", level);
        @(negedge CLK);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        wait (engine.stage == engine.SWEEP_TARGET && engine.phase == engine.COUNT);
        repeat (10) @(negedge CLK);
        if (clock_high)
            @(posedge CLK);
        #10 ENGINE_RESET_N = 1'b0;
        #1;
        check({name, ": outputs at their idle levels"}, PIXEL_CLK === 1'b0 && SHUTTER === 1'b0
              && EQUALIZE === 1'b0 && LOAD === 1'b0 && DIN === 1'b1);
        repeat (3) @(negedge CLK);
        #10 ENGINE_RESET_N = 1'b1;
        repeat (4) @(negedge CLK);
        check({name, ": pixels left counting"}, shutter_held === '0 && equalize_held === '0);
        check({name, ": nothing to read"}, !BUSY && UNTRIMMED && !READ_VALID);
        check_counting({"after an ", name});
    endtask

    task automatic set_window(int bottom, int steps);
        @(negedge CLK);
        SET_BOTTOM = THRESHOLD_BITS'(bottom);
        SET_STEPS = STEP_BITS'(steps);
        SET_WINDOW = 1'b1;
        @(negedge CLK);
        SET_WINDOW = 1'b0;
    endtask

    // Cycles of the whole procedure, by phase
    function automatic longint procedure_cycles(int pixels, int steps);
        longint chain_cycles = 15 * pixels;
        longint refill = chain_cycles + 1 > LOAD_WAIT ? chain_cycles + 1 : LOAD_WAIT;
        longint measure = 2 + 1024 + chain_cycles + 17 + 1;
        longint coded_step = chain_cycles + 2 + refill + measure;
        longint threshold_step = STEP_WAIT + measure;
        longint divide = $clog2(pixels + 1) + STEP_BITS + $clog2(SWEEP_STRIDE + 1) + 4;
        longint chain_check = 2 * chain_cycles + chain_cycles + 1;
        longint sweep = coded_step + (steps - 1) * threshold_step + divide;
        longint final_write = 2 * chain_cycles + 2;
        return 1 + chain_check + 2 * sweep + 3 * coded_step + coded_step + threshold_step + final_write;
    endfunction

    initial begin
        longint cycles;
        int     state_bits;
        real    seconds;

        $display("trim_engine testbench");
        #1 POWER_RESET_N = 1'b0;
        #1;
        tolerance_v = 2.0 * THRESHOLD_STEP_UV * 1e-6;

        // Offsets of about the untrimmed spread, one dead pixel, one noisy pixel and two out of reach
        begin
            int seed;
            seed = OFFSET_SEED;
            for (int pixel = 0; pixel < N; pixel++)
                offset_v[pixel] = OFFSET_SIGMA_V * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
            offset_v[DEAD] = FAR_V;
            offset_v[NOISY] = -FAR_V;

            // Edges inside the default window but out of the trim's reach, below and above the
            // target. SHORT's code-0 edge lies below the nominal code-4 edge while its code-4 edge
            // stays above the window's bottom, and LONG's code-7 edge lies above the nominal code-3
            // edge while its code-3 edge stays below the window's top. Each sits halfway between
            // its two limits, so it follows the trim shifts of the parameter file.
            offset_v[SHORT] = ((model_edge(0.0, 0) - model_edge(0.0, 4))
                               + (model_edge(0.0, 4) - DEFAULT_BOTTOM * THRESHOLD_STEP_UV * 1.0e-6)) / 2.0;
            offset_v[LONG] = ((model_edge(0.0, 7) - model_edge(0.0, 3))
                              + (model_edge(0.0, 3) - window_top_v(DEFAULT_BOTTOM, DEFAULT_STEPS))) / 2.0;
        end
        tolerance_v += 0.1 * model_noise_v();
        $display("model: LSB %.3f mV, noise %.3f mV, offset sigma %.1f mV, seed %0d",
                 known_lsb() * 1e3, model_noise_v() * 1e3, OFFSET_SIGMA_V * 1e3, OFFSET_SEED);

        repeat (3) @(negedge CLK);
        POWER_RESET_N = 1'b1;
        repeat (3) @(negedge CLK);

        test_decoder();

        // Read port outside the chain, and before any run
        READ_INDEX = 5'(N);
        #1;
        check("read port: index past the chain is flagged", !READ_VALID && READ_CODE == 0 && !READ_MASK);
        READ_INDEX = 5'(N + 3);
        #1;
        check("read port: index far past the chain is flagged", !READ_VALID && READ_CODE == 0 && !READ_MASK);
        READ_INDEX = '0;
        #1;
        check("read port: nothing to read before the first run", !READ_VALID && UNTRIMMED);
        check_int("window after reset, bottom", WINDOW_BOTTOM, DEFAULT_BOTTOM);
        check_int("window after reset, steps", WINDOW_STEPS, DEFAULT_STEPS);

        // Full procedure, with a start in the middle of it that must be ignored
        expected_codes(DEFAULT_BOTTOM, DEFAULT_STEPS);
        check_int("default window: code-4 edges near its ends", window_edge_pixels, 0);
        $display("running the procedure on %0d model pixels", N);
        fork
            run_engine(cycles);
            begin
                wait (engine.stage == engine.SEARCH || DONE);
                repeat (500) @(negedge CLK);
                START = 1'b1;
                @(negedge CLK);
                START = 1'b0;
                $display("start given during the search");
            end
        join
        seconds = cycles * 100e-9;
        $display("run took %0d cycles (%.4f s at 10 MHz), %0d masked, errors: length %0d stuck %0d word %0d none %0d",
                 cycles, seconds, MASKED_COUNT, CHAIN_LENGTH_ERROR, DOUT_STUCK_ERROR, WORD_ERROR, NO_PIXEL_ERROR);
        check("run finished without an error", DONE && !BUSY && !UNTRIMMED && !CHAIN_LENGTH_ERROR
              && !DOUT_STUCK_ERROR && !WORD_ERROR && !NO_PIXEL_ERROR);
        check("start during the run reported", START_IGNORED);
        check_result("default window");
        check_int("stage that masked the dead pixel", masked_in[DEAD], engine.SWEEP_TARGET);
        check_int("stage that masked the noisy pixel", masked_in[NOISY], engine.SWEEP_TARGET);
        check_int("stage that masked the pixel short of the target", masked_in[SHORT], engine.REACH_LOW);
        check_int("stage that masked the pixel beyond the bound", masked_in[LONG], engine.REACH_HIGH);
        check_int("noisy pixel reads of other than 1,024", noisy_wrong, 0);
        check("noisy pixel was read", noisy_reads > 0);
        check_int("dead pixel reads of other than 0", dead_wrong, 0);
        check("dead pixel was read", dead_reads > 0);
        check_int("windows of other than 1,024 edges", short_windows, 0);
        $display("%0d windows, shortest wait %0d cycles after a code load, %0d after a threshold step",
                 windows, shortest_load_wait, shortest_step_wait);
        check("wait after a code load at least LOAD_WAIT", shortest_load_wait >= LOAD_WAIT);
        check("wait after a threshold step at least STEP_WAIT", shortest_step_wait >= STEP_WAIT);
        check("every counter refilled with ones", refilled_at_done);
        check_int("run cycles against the phase count", cycles, procedure_cycles(N, DEFAULT_STEPS));
        check_counting("after a run");

        // Refused runs leave every code as it was
        save_state();
        refused_run("chain one pixel long", EXTRA_PIXEL, 1, 0);
        refused_run("chain one pixel short", MISSING_PIXEL, 1, 0);
        refused_run("DOUT stuck low", STUCK_LOW, 0, 1);
        refused_run("DOUT stuck high", STUCK_HIGH, 0, 1);
        check("start during the run cleared by the next start", !START_IGNORED);

        // Window writes
        set_window(DEFAULT_BOTTOM, 1);
        check("window of one step refused", WINDOW_BOTTOM == DEFAULT_BOTTOM && WINDOW_STEPS == DEFAULT_STEPS);
        set_window(4000, 20);
        check("window past the last threshold code refused",
              WINDOW_BOTTOM == DEFAULT_BOTTOM && WINDOW_STEPS == DEFAULT_STEPS);
        set_window(NARROW_BOTTOM, NARROW_STEPS);
        check("narrow window taken", WINDOW_BOTTOM == NARROW_BOTTOM && WINDOW_STEPS == NARROW_STEPS);

        // A window whose top lies below the code-3 edges of the highest pixels
        expected_codes(NARROW_BOTTOM, NARROW_STEPS);
        check_int("narrow window: code-4 edges near its ends", window_edge_pixels, 0);
        check("narrow window: some kept pixels lie above its top at code 3", clipped_pixels > 0);
        $display("running the procedure in the narrow window");
        fork
            run_engine(cycles);
            begin
                wait (BUSY);
                set_window(SHORT_BOTTOM, SHORT_STEPS);
            end
        join
        check("window write during a run ignored", WINDOW_BOTTOM == NARROW_BOTTOM && WINDOW_STEPS == NARROW_STEPS);
        check("narrow window: run finished without an error", DONE && !BUSY && !UNTRIMMED
              && !WORD_ERROR && !NO_PIXEL_ERROR);
        check_result("narrow window");
        check_int("narrow window: run cycles against the phase count", cycles, procedure_cycles(N, NARROW_STEPS));

        // One unreadable word in the window of code bit 1 stops the run
        set_window(SHORT_BOTTOM, SHORT_STEPS);
        $display("starting a run that reads one unreadable word in the window of code bit 1");
        fork
            run_engine(cycles);
            begin
                wait (engine.stage == engine.SEARCH && engine.search_bit == 3'd1 && engine.phase == engine.READ);
                chain_fault = TOGGLING;
                repeat (16) @(negedge CLK);
                chain_fault = SOUND;
            end
        join
        $display("one unreadable word: word error %0d after %0d cycles", WORD_ERROR, cycles);
        check("one unreadable word reported", WORD_ERROR && !NO_PIXEL_ERROR);
        check_fallback("one unreadable word");
        check_counting("after a run stopped in the search");

        // Words that no window can give, once the chain check has passed
        $display("starting a run whose DOUT toggles from the first window on");
        fork
            run_engine(cycles);
            begin
                wait (engine.stage == engine.SWEEP_TARGET && engine.phase == engine.COUNT);
                chain_fault = TOGGLING;
            end
        join
        chain_fault = SOUND;
        $display("toggling DOUT: word error %0d after %0d cycles", WORD_ERROR, cycles);
        check("toggling DOUT reported as unreadable words", WORD_ERROR);
        check_fallback("toggling DOUT");

        // Every pixel dead in a window far above the edges
        set_window(EMPTY_BOTTOM, 2);
        $display("starting a run in a window above every edge");
        run_engine(cycles);
        check("window above every edge: no pixel reported", NO_PIXEL_ERROR && !WORD_ERROR);
        check_fallback("window above every edge");
        check_counting("after a run with no pixel");

        // Engine reset alone in a window, with CLK high and with CLK low
        set_window(DEFAULT_BOTTOM, DEFAULT_STEPS);
        reset_engine_in_window(1'b1);
        reset_engine_in_window(1'b0);

        // A start held high starts one run
        begin
            int runs_before;
            runs_before = runs;
            chain_fault = STUCK_LOW;
            @(negedge CLK);
            START = 1'b1;
            repeat (2000) @(negedge CLK);
            START = 1'b0;
            chain_fault = SOUND;
            check_int("runs started by a start held for 2,000 cycles", runs - runs_before, 1);
        end

        // Chain protocol over every run
        check_int("SHUTTER or EQUALIZE changes with the pixel clock low", mode_changes_clock_low, 0);
        check_int("pixel clock high while LOAD is high", clock_edges_under_load, 0);
        check_int("runs that left a pixel out of counting", exits_not_counting, 0);
        check_int("runs whose pixel clock ran on after the exit", clocks_after_exit, 0);
        check_int("cycles with READ_VALID high during a run", valid_while_busy, 0);

        // Figures of a 64 x 64 matrix
        state_bits = big_engine.STATE_BITS;
        cycles = procedure_cycles(BIG_N, DEFAULT_STEPS);
        $display("64 x 64 matrix: %0d bits of state (%0d of them codes and masks), %0d CLK cycles, %.3f s at 10 MHz",
                 state_bits, 4 * BIG_N, cycles, cycles * 100e-9);
        $display("target: mean edge at code %0d; decision: keep the highest code whose edge is %s the target; reach bound: mean edge at code %0d",
                 engine.TARGET_CODE, engine.EDGES_FALL ? "at or above" : "below", engine.BOUND_CODE);

        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
