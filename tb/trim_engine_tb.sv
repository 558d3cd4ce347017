// Trim engine testbench

`timescale 1ns / 1ps

module trim_engine_tb;

    localparam int    N = 16;
    localparam int    BIG_N = 4096;
    localparam real   CLK_HALF = 50.0;
    localparam int    THRESHOLD_BITS = 12;
    localparam int    THRESHOLD_STEP_UV = 125;
    localparam int    SWEEP_BOTTOM = 2320;
    localparam int    SWEEP_STEPS = 47;
    localparam int    SWEEP_STRIDE = 8;
    localparam int    LOAD_WAIT = 1500;
    localparam int    STEP_WAIT = 100;
    localparam int    OFFSET_SEED = 20261;
    localparam real   OFFSET_SIGMA_V = 3.0e-3;
    localparam int    DEAD = 5;
    localparam int    NOISY = 11;
    localparam int    SHORT = 2;
    localparam int    LONG = 9;
    localparam real   SHORT_OFFSET_V = 16.0e-3;
    localparam real   LONG_OFFSET_V = -17.0e-3;
    localparam real   FAR_V = 0.5;

    // Decisions closer than this to a code midpoint or to the reach limit may go either way:
    // two threshold steps for the rounded target and the swept mean, and a tenth of the
    // noise sigma for the occupancy count of one window.
    real tolerance_v;

    logic CLK = 1'b0;
    // RESET_N starts unknown and falls at 1 ns, as at power-up, because an
    // asynchronous reset acts on its falling edge and the pixel counters see no clock.
    logic RESET_N;
    logic START = 1'b0;

    int failures = 0;

    // The model's HIT moves on multiples of 50 ns, so CLK is set off by 20 ns to keep its edges clear of them
    initial begin
        #20;
        forever #(CLK_HALF) CLK = !CLK;
    end

    // Engine around the model chain
    logic                  BUSY, DONE;
    logic                  CHAIN_LENGTH_ERROR, DOUT_STUCK_ERROR, START_IGNORED, WORD_ERROR, NO_PIXEL_ERROR;
    logic [4:0]            MASKED_COUNT;
    logic [THRESHOLD_BITS-1:0] TARGET, BOUND, THRESHOLD;
    logic [4:0]            READ_INDEX = '0;
    logic                  READ_VALID, READ_MASK;
    logic [2:0]            READ_CODE;
    logic                  PIXEL_CLK, SHUTTER, EQUALIZE, LOAD, DIN, DOUT;

    trim_engine #(
        .N(N),
        .THRESHOLD_BITS(THRESHOLD_BITS),
        .THRESHOLD_STEP_UV(THRESHOLD_STEP_UV),
        .SWEEP_BOTTOM(SWEEP_BOTTOM),
        .SWEEP_STEPS(SWEEP_STEPS),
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
        .SWEEP_BOTTOM(SWEEP_BOTTOM),
        .SWEEP_STEPS(SWEEP_STEPS),
        .SWEEP_STRIDE(SWEEP_STRIDE),
        .LOAD_WAIT(LOAD_WAIT),
        .STEP_WAIT(STEP_WAIT)
    ) big_engine (
        .CLK(1'b0), .RESET_N(1'b0), .START(1'b0), .READ_INDEX(big_read_index), .DOUT(1'b1),
        .BUSY(), .DONE(), .CHAIN_LENGTH_ERROR(), .DOUT_STUCK_ERROR(), .START_IGNORED(),
        .WORD_ERROR(), .NO_PIXEL_ERROR(), .MASKED_COUNT(), .TARGET(), .BOUND(), .READ_VALID(),
        .READ_CODE(), .READ_MASK(), .THRESHOLD(), .PIXEL_CLK(), .SHUTTER(), .EQUALIZE(),
        .LOAD(), .DIN()
    );

    // Model pixels, each behind its own pixel logic, daisy-chained from DIN to DOUT
    real  vthr;
    real  offset_v [N];
    logic [N:0] chain;
    logic [N-1:0] hit, t0, t1, t2, mask, ten;

    assign vthr = THRESHOLD * THRESHOLD_STEP_UV * 1.0e-6;
    assign chain[0] = DIN;

    logic [N-1:0] counters_full;

    for (genvar pixel = 0; pixel < N; pixel++) begin : pixels
        real offset_here;
        assign offset_here = offset_v[pixel];
        assign counters_full[pixel] = logic_cell.state == '1;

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
            .RESET_N(RESET_N),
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
        #(50ms);
        $display("FAIL the bench did not finish within 50 ms of simulated time");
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

    function automatic real known_edge(int pixel, int code);
        return model_edge(offset_v[pixel], code);
    endfunction

    function automatic real known_lsb();
        return (known_edge(0, 0) - known_edge(0, 7)) / 7.0;
    endfunction

    // Half the step between the codes that set the target and the bound, the reach either side of the target
    function automatic real known_reach();
        return (known_edge(0, 3) - known_edge(0, 4)) / 2.0;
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
    logic   previous_shutter = 1'b1;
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

    // The first counted sample is taken two pixel clock edges ahead of the window
    always @(negedge SHUTTER) begin
        if (EQUALIZE) begin
            windows++;
            if (cycle - 1 - last_load_cycle < shortest_load_wait)
                shortest_load_wait = cycle - 1 - last_load_cycle;
            if (cycle - 1 - last_step_cycle < shortest_step_wait)
                shortest_step_wait = cycle - 1 - last_step_cycle;
        end
        window_edges = 0;
    end

    always @(posedge PIXEL_CLK)
        if (!SHUTTER)
            window_edges++;

    always @(posedge SHUTTER)
        if (EQUALIZE && window_edges != 1024)
            short_windows++;

    // Chain protocol of the pixel logic
    // SHUTTER and EQUALIZE change while the pixel clock is high, and LOAD is
    // high only while it is low.
    int mode_changes_clock_low = 0;
    int clock_edges_under_load = 0;

    always @(SHUTTER or EQUALIZE)
        if (RESET_N === 1'b1 && PIXEL_CLK !== 1'b1)
            mode_changes_clock_low++;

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

    // Stimulus
    task automatic run_engine(output longint cycles);
        longint started;
        @(negedge CLK);
        START = 1'b1;
        started = cycle;
        @(negedge CLK);
        START = 1'b0;
        wait (DONE);
        @(negedge CLK);
        cycles = cycle - started;

        // Pixel-side outputs follow on the falling edge after DONE
        @(negedge CLK);
    endtask

    // Decoder alone, over every count a window can give
    logic        decode_load = 1'b0;
    logic [15:1] decode_word = '1;
    logic        decode_ready, decode_failed;
    logic [10:0] decode_count;

    trim_decoder decoder (
        .CLK(CLK), .RESET_N(RESET_N), .LOAD(decode_load), .WORD(decode_word), .TAG(1'b0),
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
    int  nearest [N];
    bit  reachable [N];
    bit  ambiguous_code [N];
    bit  ambiguous_reach [N];

    task automatic expected_codes();
        int good = 0;
        target_v = 0.0;
        for (int pixel = 0; pixel < N; pixel++) begin
            if (pixel == DEAD || pixel == NOISY)
                continue;
            target_v += (known_edge(pixel, 3) + known_edge(pixel, 4)) / 2.0;
            good++;
        end
        target_v /= good;
        for (int pixel = 0; pixel < N; pixel++) begin
            real best = 1.0e9, second = 1.0e9;
            nearest[pixel] = 0;
            for (int code = 0; code < 8; code++) begin
                real distance = known_edge(pixel, code) - target_v;
                distance = distance < 0 ? -distance : distance;
                if (distance < best) begin
                    second = best;
                    best = distance;
                    nearest[pixel] = code;
                end else if (distance < second) begin
                    second = distance;
                end
            end
            ambiguous_code[pixel] = second - best < 2.0 * tolerance_v;
            reachable[pixel] = pixel != DEAD && pixel != NOISY && best <= known_reach();
            ambiguous_reach[pixel] = pixel != DEAD && pixel != NOISY
                && (best - known_reach() < tolerance_v && known_reach() - best < tolerance_v);
        end
    endtask

    task automatic check_result();
        int  wrong_codes = 0, wrong_masks = 0, unlatched = 0, kept = 0;
        real sum = 0.0, sum_squares = 0.0, untrimmed_sum = 0.0, untrimmed_squares = 0.0;
        real trimmed_sigma, untrimmed_sigma, bound_v;
        real lsb = known_lsb();

        $display("target (mean edge at code 3.5) %.3f mV, engine target %.3f mV (code 4 mean edge), bound %.3f mV (code 3 mean edge), LSB %.3f mV",
                 target_v * 1e3, TARGET * THRESHOLD_STEP_UV * 1e-3, BOUND * THRESHOLD_STEP_UV * 1e-3, lsb * 1e3);
        $display("pixel  offset_mV  nearest  picked  mask  edge_at_pick_mV");
        for (int pixel = 0; pixel < N; pixel++) begin
            logic [2:0] code;
            logic       masked;
            READ_INDEX = 5'(pixel);
            #1;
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
                untrimmed_sum += known_edge(pixel, 3);
                untrimmed_squares += known_edge(pixel, 3) ** 2;
                kept++;
            end
        end

        trimmed_sigma = $sqrt((sum_squares - sum * sum / kept) / (kept - 1));
        untrimmed_sigma = $sqrt((untrimmed_squares - untrimmed_sum * untrimmed_sum / kept) / (kept - 1));
        bound_v = lsb / $sqrt(12.0) + tolerance_v;
        $display("untrimmed dispersion %.3f mV at code 3, trimmed %.3f mV, bound %.3f mV",
                 untrimmed_sigma * 1e3, trimmed_sigma * 1e3, bound_v * 1e3);

        check_int("picked codes off the nearest code", wrong_codes, 0);
        check_int("masks off the bad pixels", wrong_masks, 0);
        check_int("pixels whose latches differ from the engine's codes", unlatched, 0);
        check("trimmed dispersion within LSB / sqrt(12) plus noise", trimmed_sigma <= bound_v);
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
    endtask

    // Cycles of the whole procedure, by phase
    function automatic longint procedure_cycles(int pixels);
        longint chain_cycles = 15 * pixels;
        longint refill = chain_cycles + 1 > LOAD_WAIT ? chain_cycles + 1 : LOAD_WAIT;
        longint measure = 2 + 1024 + chain_cycles + 17 + 1;
        longint coded_step = chain_cycles + 2 + refill + measure;
        longint threshold_step = STEP_WAIT + measure;
        longint divide = $clog2(pixels + 1) + $clog2(SWEEP_STEPS + 1) + $clog2(SWEEP_STRIDE + 1) + 4;
        longint chain_check = 2 * chain_cycles + chain_cycles + 1;
        longint sweep = coded_step + (SWEEP_STEPS - 1) * threshold_step + divide;
        longint final_write = 2 * chain_cycles + 2;
        return 1 + chain_check + 2 * sweep + 3 * coded_step + coded_step + threshold_step + final_write;
    endfunction

    initial begin
        longint cycles;
        int     state_bits;
        real    seconds;

        $display("trim_engine testbench");
        #1 RESET_N = 1'b0;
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

            // Edges inside the sweep but out of the trim's reach, below and above the target
            offset_v[SHORT] = SHORT_OFFSET_V;
            offset_v[LONG] = LONG_OFFSET_V;
        end
        tolerance_v += 0.1 * model_noise_v();
        $display("model: LSB %.3f mV, noise %.3f mV, offset sigma %.1f mV, seed %0d",
                 known_lsb() * 1e3, model_noise_v() * 1e3, OFFSET_SIGMA_V * 1e3, OFFSET_SEED);

        repeat (3) @(negedge CLK);
        RESET_N = 1'b1;
        repeat (3) @(negedge CLK);

        test_decoder();

        // Read port outside the chain
        READ_INDEX = 5'(N);
        #1;
        check("read port: index past the chain is flagged", !READ_VALID && READ_CODE == 0 && !READ_MASK);
        READ_INDEX = 5'(N + 3);
        #1;
        check("read port: index far past the chain is flagged", !READ_VALID && READ_CODE == 0 && !READ_MASK);

        // Full procedure, with a start in the middle of it that must be ignored
        expected_codes();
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
        check("run finished without an error", DONE && !BUSY && !CHAIN_LENGTH_ERROR && !DOUT_STUCK_ERROR
              && !WORD_ERROR && !NO_PIXEL_ERROR);
        check("start during the run reported", START_IGNORED);
        check_result();
        check_int("stage that masked the dead pixel", masked_in[DEAD], engine.SWEEP_TARGET);
        check_int("stage that masked the noisy pixel", masked_in[NOISY], engine.SWEEP_TARGET);
        check_int("stage that masked the pixel short of the target", masked_in[SHORT], engine.REACH_LOW);
        check_int("stage that masked the pixel beyond the bound", masked_in[LONG], engine.REACH_HIGH);
        check_int("noisy pixel reads of other than 1,024", noisy_wrong, 0);
        check("noisy pixel was read", noisy_reads > 0);
        check_int("dead pixel reads of other than 0", dead_wrong, 0);
        check("dead pixel was read", dead_reads > 0);
        check_int("windows of other than 1,024 edges", short_windows, 0);
        check_int("SHUTTER or EQUALIZE changes with the pixel clock low", mode_changes_clock_low, 0);
        check_int("pixel clock high while LOAD is high", clock_edges_under_load, 0);
        $display("%0d windows, shortest wait %0d cycles after a code load, %0d after a threshold step",
                 windows, shortest_load_wait, shortest_step_wait);
        check("wait after a code load at least LOAD_WAIT", shortest_load_wait >= LOAD_WAIT);
        check("wait after a threshold step at least STEP_WAIT", shortest_step_wait >= STEP_WAIT);
        check("every counter refilled with ones", counters_full === '1);
        check("EQUALIZE low after the run", !EQUALIZE);
        check_int("run cycles against the phase count", cycles, procedure_cycles(N));

        // Refused runs leave every code as it was
        save_state();
        refused_run("chain one pixel long", EXTRA_PIXEL, 1, 0);
        refused_run("chain one pixel short", MISSING_PIXEL, 1, 0);
        refused_run("DOUT stuck low", STUCK_LOW, 0, 1);
        refused_run("DOUT stuck high", STUCK_HIGH, 0, 1);
        check("start during the run cleared by the next start", !START_IGNORED);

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
        check("toggling DOUT reported as unreadable words", WORD_ERROR && DONE && !BUSY);
        check("no LOAD after the unreadable words", !LOAD && !EQUALIZE);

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

        // Figures of a 64 x 64 matrix
        state_bits = big_engine.STATE_BITS;
        cycles = procedure_cycles(BIG_N);
        $display("64 x 64 matrix: %0d bits of state (%0d of them codes and masks), %0d CLK cycles, %.3f s at 10 MHz",
                 state_bits, 4 * BIG_N, cycles, cycles * 100e-9);
        $display("target: mean edge at code %0d; decision: keep the highest code whose edge is %s the target; reach bound: mean edge at code %0d",
                 engine.TARGET_CODE, engine.EDGES_FALL ? "at or above" : "below", engine.BOUND_CODE);

        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
