// Trim-search engine

`timescale 1ns / 1ps

// Counter word to count, one word every 15 CLK
// The word is stepped back one state a cycle and compared with the states at
// every multiple of 15 counts, so count = 15 x giant step + steps back.
module trim_decoder #(
    parameter int TAG_BITS = 1
) (
    input  logic                CLK,
    input  logic                RESET_N,
    input  logic                LOAD,
    input  logic [15:1]         WORD,
    input  logic [TAG_BITS-1:0] TAG,
    output logic                READY,
    output logic                FAILED,
    output logic [10:0]         COUNT,
    output logic [TAG_BITS-1:0] COUNT_TAG
);

    localparam int GIANTS = 69;

    function automatic logic [15:1] forward(logic [15:1] state);
        return {state[14:1], state[15] ^ state[14]};
    endfunction

    function automatic logic [15:1] backward(logic [15:1] state);
        return {state[1] ^ state[15], state[15:2]};
    endfunction

    function automatic logic [GIANTS*15-1:0] giant_states();
        logic [15:1] state;
        logic [GIANTS*15-1:0] table_bits;
        state = '1;
        for (int giant = 0; giant < GIANTS; giant++) begin
            table_bits[giant*15 +: 15] = state;
            for (int step = 0; step < 15; step++)
                state = forward(state);
        end
        return table_bits;
    endfunction

    localparam logic [GIANTS*15-1:0] GIANT_STATES = giant_states();

    logic [15:1] probe;
    logic [TAG_BITS-1:0] tag;
    logic [3:0]  back_steps;
    logic        active;
    logic        found;
    logic [6:0]  giant;

    always_comb begin
        found = 1'b0;
        giant = '0;
        for (int index = GIANTS - 1; index >= 0; index--) begin
            if (probe == GIANT_STATES[index*15 +: 15]) begin
                found = 1'b1;
                giant = 7'(index);
            end
        end
    end

    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            probe <= '1;
            tag <= '0;
            back_steps <= '0;
            active <= 1'b0;
            READY <= 1'b0;
            FAILED <= 1'b0;
            COUNT <= '0;
            COUNT_TAG <= '0;
        end else begin
            READY <= 1'b0;
            FAILED <= 1'b0;
            if (active) begin
                COUNT_TAG <= tag;
                if (found) begin
                    READY <= 1'b1;
                    COUNT <= 11'(giant * 15 + back_steps);
                    active <= 1'b0;
                end else if (back_steps == 4'd14) begin
                    FAILED <= 1'b1;
                    active <= 1'b0;
                end else begin
                    probe <= backward(probe);
                    back_steps <= back_steps + 4'd1;
                end
            end
            if (LOAD) begin
                probe <= WORD;
                tag <= TAG;
                back_steps <= '0;
                active <= 1'b1;
            end
        end
    end

endmodule


// Target and decision
// The trim DAC adds to the trip point, so a pixel's edge falls as its code
// rises. The target is therefore the mean edge at code 4, and each pixel keeps
// the highest code whose edge is still at or above it, which is the code
// nearest the mean edge at mid scale (3.5). The mean edge at code 3 is the
// upper reach, and a pixel that ends outside the two is masked.
//
// The threshold code drives a DAC outside the engine, VTHR = code x
// THRESHOLD_STEP_UV. The sweep window is a register that resets to 290 to
// 345 mV in 1 mV steps, which holds the model's edges at codes 3 and 4 within
// 5 LSB of the baseline at every corner.
//
// Codes from an earlier run survive only a chain-check error. Any later stop
// loads the fallback (code 4, no mask) into every pixel and raises UNTRIMMED.
module trim_engine #(
    parameter int N = 64,
    parameter int THRESHOLD_BITS = 12,
    parameter int THRESHOLD_STEP_UV = 125,
    parameter int STEP_BITS = 7,
    parameter int DEFAULT_BOTTOM = 2320,
    parameter int DEFAULT_STEPS = 56,
    parameter int SWEEP_STRIDE = 8,
    parameter int TARGET_CODE = 4,
    parameter int BOUND_CODE = 3,
    parameter int FALLBACK_CODE = 4,
    parameter bit EDGES_FALL = 1'b1,
    parameter int LOAD_WAIT = 1500,
    parameter int STEP_WAIT = 100,
    localparam int INDEX_BITS = $clog2(N + 1),
    localparam int CODE_BITS = THRESHOLD_BITS
) (
    input  logic                  CLK,
    input  logic                  RESET_N,
    input  logic                  START,

    output logic                  BUSY,
    output logic                  DONE,
    output logic                  UNTRIMMED,
    output logic                  CHAIN_LENGTH_ERROR,
    output logic                  DOUT_STUCK_ERROR,
    output logic                  START_IGNORED,
    output logic                  WORD_ERROR,
    output logic                  NO_PIXEL_ERROR,
    output logic [INDEX_BITS-1:0] MASKED_COUNT,
    output logic [CODE_BITS-1:0]  TARGET,
    output logic [CODE_BITS-1:0]  BOUND,

    input  logic                  SET_WINDOW,
    input  logic [CODE_BITS-1:0]  SET_BOTTOM,
    input  logic [STEP_BITS-1:0]  SET_STEPS,
    output logic [CODE_BITS-1:0]  WINDOW_BOTTOM,
    output logic [STEP_BITS-1:0]  WINDOW_STEPS,

    input  logic [INDEX_BITS-1:0] READ_INDEX,
    output logic                  READ_VALID,
    output logic [2:0]            READ_CODE,
    output logic                  READ_MASK,

    output logic [CODE_BITS-1:0]  THRESHOLD,

    output logic                  PIXEL_CLK,
    output logic                  SHUTTER,
    output logic                  EQUALIZE,
    output logic                  LOAD,
    output logic                  DIN,
    input  logic                  DOUT
);

    localparam int WINDOW = 1024;
    localparam int HALF = 512;
    localparam int CHAIN = 15 * N;
    localparam int FILL = 2 * CHAIN;
    localparam int DEFAULT_TOP = DEFAULT_BOTTOM + (DEFAULT_STEPS - 1) * SWEEP_STRIDE;
    localparam int SUM_BITS = $clog2(N + 1) + STEP_BITS + $clog2(SWEEP_STRIDE + 1) + 2;
    localparam int WAIT_BITS = $clog2((LOAD_WAIT > STEP_WAIT ? LOAD_WAIT : STEP_WAIT) + 1) + 1;
    localparam int SHIFT_BITS = $clog2(FILL + 2) + 1;
    localparam int WIDE_BITS = CODE_BITS + STEP_BITS + 8;

    // Flip-flops of the engine as written, for its size at a given N (synthesis
    // drops a few that stay constant)
    localparam int STATE_BITS = 4 * N + 8 + 8
        + SHIFT_BITS + 4 + INDEX_BITS + WAIT_BITS + 11 + 3 + STEP_BITS + 2
        + 15 + 4 + 2 * INDEX_BITS + 1
        + SUM_BITS + INDEX_BITS + 2 * (SUM_BITS + 1) + 2 * (INDEX_BITS + 2) + $clog2(SUM_BITS + 2) + 1
        + 8 + INDEX_BITS + 4 * CODE_BITS + STEP_BITS
        + 33 + 2 * INDEX_BITS;

    // Stages of the procedure, in order
    typedef enum logic [3:0] {
        IDLE,
        CHECK_FILL,
        CHECK_MARK,
        SWEEP_TARGET,
        SWEEP_BOUND,
        SEARCH,
        REACH_LOW,
        REACH_HIGH,
        FINAL,
        FINISHED
    } stage_t;

    // Phases within a stage
    typedef enum logic [3:0] {
        WRITE,
        LOAD_ON,
        LOAD_OFF,
        REFILL,
        SETTLE,
        PRESAMPLE,
        COUNT,
        READ,
        DRAIN,
        DIVIDE,
        NEXT
    } phase_t;

    stage_t stage;
    phase_t phase;

    // Per-pixel state: trim code and mask
    logic [2:0] code_of [N];
    logic       mask_of [N];

    // Chain controls
    // SHUTTER and EQUALIZE change just after the rising edge, while CLK is
    // high, as the pixel logic needs. LOAD, DIN and the clock enable are
    // decided on the rising edge and driven on the falling one.
    logic load_next, din_next, clock_next;
    logic clock_on;

    logic [SHIFT_BITS-1:0]     shift_count;
    logic [3:0]                bit_index;
    logic [INDEX_BITS-1:0]     pixel_index;
    logic [WAIT_BITS-1:0]      settle;
    logic [10:0]               window_count;
    logic [2:0]                search_bit;
    logic [STEP_BITS-1:0]      sweep_step;
    logic                      start_seen;
    logic                      exit_pending;

    // Sweep window
    logic [CODE_BITS-1:0] window_top;
    logic                 window_fits;

    // Readout capture
    logic [15:1]           capture;
    logic [3:0]            capture_bits;
    logic [INDEX_BITS-1:0] capture_pixel;
    logic                  capture_load;
    logic [INDEX_BITS-1:0] capture_pixel_loaded;
    logic [INDEX_BITS-1:0] decode_pixel;
    logic                  decode_ready;
    logic                  decode_failed;
    logic [10:0]           decode_count;
    logic                  occupied;
    logic                  keep;

    // Edge sums and the divider
    logic [SUM_BITS-1:0]   edge_sum;
    logic [INDEX_BITS-1:0] good_count;
    logic [SUM_BITS:0]     numerator;
    logic [SUM_BITS:0]     quotient;
    logic [INDEX_BITS+1:0] divisor;
    logic [INDEX_BITS+1:0] remainder;
    logic [INDEX_BITS+2:0] partial;
    logic [$clog2(SUM_BITS+2):0] divide_step;

    trim_decoder #(.TAG_BITS(INDEX_BITS)) decoder (
        .CLK(CLK),
        .RESET_N(RESET_N),
        .LOAD(capture_load),
        .WORD(capture),
        .TAG(capture_pixel_loaded),
        .READY(decode_ready),
        .FAILED(decode_failed),
        .COUNT(decode_count),
        .COUNT_TAG(decode_pixel)
    );

    assign partial = {remainder, numerator[SUM_BITS]};

    assign occupied = decode_count >= 11'(HALF);
    assign keep = EDGES_FALL ? occupied : !occupied;

    // Configuration word of one pixel as it enters the chain, bit 15 first
    function automatic logic [15:1] config_word(logic [2:0] code, logic mask);
        return {10'h3ff, 1'b0, mask, code};
    endfunction

    function automatic logic [2:0] written_code(stage_t at, logic [2:0] decided, logic [2:0] trial_bit);
        case (at)
            SWEEP_TARGET: return 3'(TARGET_CODE);
            SWEEP_BOUND:  return 3'(BOUND_CODE);
            SEARCH:       return decided | (3'b001 << trial_bit);
            default:      return decided;
        endcase
    endfunction

    logic [15:1] outgoing_word;
    assign outgoing_word = (pixel_index < INDEX_BITS'(N))
        ? config_word(written_code(stage, code_of[pixel_index], search_bit), mask_of[pixel_index])
        : '1;

    assign window_top = WINDOW_BOTTOM + CODE_BITS'((WINDOW_STEPS - 1'b1) * SWEEP_STRIDE);

    // A window of fewer than two steps, or one whose top passes the last code, is refused
    assign window_fits = SET_STEPS >= STEP_BITS'(2)
        && WIDE_BITS'(SET_BOTTOM) + WIDE_BITS'(SET_STEPS - 1'b1) * SWEEP_STRIDE < WIDE_BITS'(1) << CODE_BITS;

    // Read port, valid only for codes of a completed run
    assign READ_VALID = READ_INDEX < INDEX_BITS'(N) && !BUSY && !UNTRIMMED;
    assign READ_CODE = READ_VALID ? code_of[READ_INDEX] : 3'b000;
    assign READ_MASK = READ_VALID ? mask_of[READ_INDEX] : 1'b0;

    always_ff @(negedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            LOAD <= 1'b0;
            DIN <= 1'b1;
            clock_on <= 1'b0;
        end else begin
            LOAD <= load_next;
            DIN <= din_next;
            clock_on <= clock_next;
        end
    end

    // The enable changes only while CLK is low, so the gated clock has no glitch
    assign PIXEL_CLK = CLK & clock_on;

    // Start a shift pass of the whole chain
    task automatic begin_shift(input phase_t next_phase);
        phase <= next_phase;
        shift_count <= '0;
        bit_index <= 4'd15;
        pixel_index <= INDEX_BITS'(N - 1);
    endtask

    // Start a measurement at the current codes and threshold
    task automatic begin_measure();
        phase <= SETTLE;
    endtask

    task automatic set_threshold(input logic [CODE_BITS-1:0] value);
        THRESHOLD <= value;
        if (settle < WAIT_BITS'(STEP_WAIT))
            settle <= WAIT_BITS'(STEP_WAIT);
    endtask

    // End of a run, good or refused
    // SHUTTER and EQUALIZE go to counting while the pixel clock is high, and
    // the clock stops only after one more whole pulse, because the pixels act
    // on the copies that they take at its falling edge.
    task automatic finish();
        stage <= FINISHED;
        BUSY <= 1'b0;
        DONE <= 1'b1;
        SHUTTER <= 1'b0;
        EQUALIZE <= 1'b0;
        exit_pending <= 1'b1;
    endtask

    // Stop after step 1: load the fallback into every pixel
    task automatic fall_back();
        for (int pixel = 0; pixel < N; pixel++) begin
            code_of[pixel] <= 3'(FALLBACK_CODE);
            mask_of[pixel] <= 1'b0;
        end
        MASKED_COUNT <= '0;
        stage <= FINAL;
        begin_shift(WRITE);
    endtask

    task automatic set_mask(input logic [INDEX_BITS-1:0] pixel);
        mask_of[pixel] <= 1'b1;
        MASKED_COUNT <= MASKED_COUNT + 1'b1;
    endtask

    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            stage <= IDLE;
            phase <= WRITE;
            for (int pixel = 0; pixel < N; pixel++) begin
                code_of[pixel] <= 3'b000;
                mask_of[pixel] <= 1'b0;
            end
            SHUTTER <= 1'b0;
            EQUALIZE <= 1'b0;
            load_next <= 1'b0;
            din_next <= 1'b1;
            clock_next <= 1'b1;
            exit_pending <= 1'b1;
            shift_count <= '0;
            bit_index <= 4'd15;
            pixel_index <= '0;
            settle <= '0;
            window_count <= '0;
            search_bit <= 3'd2;
            sweep_step <= '0;
            start_seen <= 1'b0;
            capture <= '1;
            capture_bits <= '0;
            capture_pixel <= '0;
            capture_load <= 1'b0;
            capture_pixel_loaded <= '0;
            edge_sum <= '0;
            good_count <= '0;
            numerator <= '0;
            remainder <= '0;
            quotient <= '0;
            divisor <= '0;
            divide_step <= '0;
            BUSY <= 1'b0;
            DONE <= 1'b0;
            UNTRIMMED <= 1'b1;
            CHAIN_LENGTH_ERROR <= 1'b0;
            DOUT_STUCK_ERROR <= 1'b0;
            START_IGNORED <= 1'b0;
            WORD_ERROR <= 1'b0;
            NO_PIXEL_ERROR <= 1'b0;
            MASKED_COUNT <= '0;
            TARGET <= '0;
            BOUND <= '0;
            THRESHOLD <= CODE_BITS'(DEFAULT_TOP);
            WINDOW_BOTTOM <= CODE_BITS'(DEFAULT_BOTTOM);
            WINDOW_STEPS <= STEP_BITS'(DEFAULT_STEPS);
        end else begin
            start_seen <= START;
            capture_load <= 1'b0;
            load_next <= 1'b0;
            if (settle != '0)
                settle <= settle - 1'b1;

            // Exit pulse, after a run and after reset
            // A reset stops the pixel clock at once, perhaps in a pulse and
            // together with SHUTTER and EQUALIZE, so clock_next resets high to
            // give one clean pulse at the idle levels after the release.
            if (exit_pending && clock_on) begin
                clock_next <= 1'b0;
                exit_pending <= 1'b0;
            end

            // Window write, ignored during a run
            if (SET_WINDOW && !BUSY && window_fits) begin
                WINDOW_BOTTOM <= SET_BOTTOM;
                WINDOW_STEPS <= SET_STEPS;
            end

            // Start, or a start that comes during a run
            if (START && !start_seen) begin
                if (BUSY) begin
                    START_IGNORED <= 1'b1;
                end else begin
                    BUSY <= 1'b1;
                    DONE <= 1'b0;
                    CHAIN_LENGTH_ERROR <= 1'b0;
                    DOUT_STUCK_ERROR <= 1'b0;
                    START_IGNORED <= 1'b0;
                    WORD_ERROR <= 1'b0;
                    NO_PIXEL_ERROR <= 1'b0;
                    stage <= CHECK_FILL;
                    shift_count <= '0;
                    din_next <= 1'b1;
                    clock_next <= 1'b1;
                    exit_pending <= 1'b0;
                end
            end

            // Readout of the chain, one counter word every 15 CLK
            if (phase == READ && stage != IDLE && stage != CHECK_FILL && stage != CHECK_MARK
                    && stage != FINISHED) begin
                capture <= {capture[14:1], DOUT};
                if (capture_bits == 4'd14) begin
                    capture_bits <= '0;
                    capture_load <= 1'b1;
                    capture_pixel_loaded <= capture_pixel;
                    capture_pixel <= capture_pixel - 1'b1;
                end else begin
                    capture_bits <= capture_bits + 4'd1;
                end
            end

            // Decisions on each decoded count
            // Only the code-4 sweep masks, so that both means are taken over the
            // same pixels. At code 3 a pixel whose edge lies above the window
            // is counted as sitting at its top.
            if (decode_failed && BUSY) begin
                WORD_ERROR <= 1'b1;
            end else if (decode_ready && BUSY && !mask_of[decode_pixel]) begin
                case (stage)
                    SWEEP_TARGET: begin
                        if (sweep_step == '0 && occupied) begin
                            set_mask(decode_pixel);
                        end else begin
                            if (occupied)
                                edge_sum <= edge_sum + 1'b1;
                            if (sweep_step == WINDOW_STEPS - 1'b1) begin
                                if (occupied)
                                    good_count <= good_count + 1'b1;
                                else
                                    set_mask(decode_pixel);
                            end
                        end
                    end
                    SWEEP_BOUND:
                        if (sweep_step != '0 && occupied)
                            edge_sum <= edge_sum + 1'b1;
                    SEARCH:
                        code_of[decode_pixel][search_bit] <= keep;
                    REACH_LOW:
                        if (code_of[decode_pixel] == 3'd0 && !keep)
                            set_mask(decode_pixel);
                    REACH_HIGH:
                        if (code_of[decode_pixel] == 3'd7 && keep)
                            set_mask(decode_pixel);
                    default: ;
                endcase
            end

            case (stage)
                IDLE, FINISHED: ;

                // Chain check: fill with ones, then time a single zero to DOUT
                CHECK_FILL: begin
                    // SHUTTER and EQUALIZE rise with the first pixel clock pulse, while it is high
                    if (shift_count == '0) begin
                        SHUTTER <= 1'b1;
                        EQUALIZE <= 1'b1;
                    end
                    shift_count <= shift_count + 1'b1;
                    if (shift_count == SHIFT_BITS'(FILL - 1)) begin
                        if (!DOUT) begin
                            DOUT_STUCK_ERROR <= 1'b1;
                            finish();
                        end else begin
                            stage <= CHECK_MARK;
                            din_next <= 1'b0;
                        end
                        shift_count <= '0;
                    end
                end

                CHECK_MARK: begin
                    din_next <= 1'b1;
                    shift_count <= shift_count + 1'b1;
                    if (!DOUT || shift_count == SHIFT_BITS'(FILL)) begin
                        if (DOUT)
                            DOUT_STUCK_ERROR <= 1'b1;
                        else if (shift_count != SHIFT_BITS'(CHAIN))
                            CHAIN_LENGTH_ERROR <= 1'b1;
                        if (DOUT || shift_count != SHIFT_BITS'(CHAIN)) begin
                            finish();
                        end else begin
                            // Chain is sound: the previous results are given up only now
                            for (int pixel = 0; pixel < N; pixel++) begin
                                code_of[pixel] <= 3'b000;
                                mask_of[pixel] <= 1'b0;
                            end
                            MASKED_COUNT <= '0;
                            UNTRIMMED <= 1'b1;
                            stage <= SWEEP_TARGET;
                            sweep_step <= '0;
                            edge_sum <= '0;
                            good_count <= '0;
                            set_threshold(window_top);
                            begin_shift(WRITE);
                        end
                    end
                end

                default: begin
                    case (phase)
                        // Configuration words into the chain
                        WRITE: begin
                            din_next <= outgoing_word[bit_index];
                            shift_count <= shift_count + 1'b1;
                            if (bit_index == 4'd1) begin
                                bit_index <= 4'd15;
                                pixel_index <= pixel_index - 1'b1;
                            end else begin
                                bit_index <= bit_index - 4'd1;
                            end
                            if (shift_count == SHIFT_BITS'(CHAIN - 1))
                                phase <= LOAD_ON;
                        end

                        // Stop the pixel clock and hold LOAD for one whole cycle
                        LOAD_ON: begin
                            din_next <= 1'b1;
                            clock_next <= 1'b0;
                            load_next <= 1'b1;
                            phase <= LOAD_OFF;
                        end

                        LOAD_OFF: begin
                            clock_next <= 1'b1;
                            if (settle < WAIT_BITS'(LOAD_WAIT))
                                settle <= WAIT_BITS'(LOAD_WAIT);
                            begin_shift(REFILL);
                        end

                        // Ones behind the written words, so that every counter starts from all ones
                        REFILL: begin
                            shift_count <= shift_count + 1'b1;
                            if (shift_count == SHIFT_BITS'(CHAIN - 1)) begin
                                if (stage == FINAL) begin
                                    finish();
                                    if (!WORD_ERROR && !NO_PIXEL_ERROR)
                                        UNTRIMMED <= 1'b0;
                                end else
                                    begin_measure();
                            end
                        end

                        SETTLE: begin
                            if (settle == '0 || settle == WAIT_BITS'(1)) begin
                                phase <= PRESAMPLE;
                                window_count <= '0;
                            end
                        end

                        // Two samples ahead of the window
                        PRESAMPLE: begin
                            window_count <= window_count + 1'b1;
                            if (window_count == 11'd1) begin
                                SHUTTER <= 1'b0;
                                window_count <= '0;
                                phase <= COUNT;
                            end
                        end

                        COUNT: begin
                            window_count <= window_count + 1'b1;
                            if (window_count == 11'(WINDOW - 1)) begin
                                SHUTTER <= 1'b1;
                                phase <= READ;
                                capture_bits <= '0;
                                capture_pixel <= INDEX_BITS'(N - 1);
                                shift_count <= '0;
                            end
                        end

                        READ: begin
                            shift_count <= shift_count + 1'b1;
                            if (shift_count == SHIFT_BITS'(CHAIN - 1)) begin
                                phase <= DRAIN;
                                window_count <= '0;
                            end
                        end

                        // Last word still in the decoder
                        DRAIN: begin
                            window_count <= window_count + 1'b1;
                            if (window_count == 11'd16)
                                phase <= NEXT;
                        end

                        // Long division, one quotient bit a cycle
                        DIVIDE: begin
                            if (divide_step == ($bits(divide_step))'(SUM_BITS + 1)) begin
                                if (stage == SWEEP_TARGET) begin
                                    TARGET <= WINDOW_BOTTOM + CODE_BITS'(quotient);
                                    stage <= SWEEP_BOUND;
                                    sweep_step <= '0;
                                    edge_sum <= '0;
                                    set_threshold(window_top);
                                end else begin
                                    BOUND <= WINDOW_BOTTOM + CODE_BITS'(quotient);
                                    stage <= SEARCH;
                                    search_bit <= 3'd2;
                                    set_threshold(TARGET);
                                end
                                begin_shift(WRITE);
                            end else begin
                                divide_step <= divide_step + 1'b1;
                                numerator <= numerator << 1;
                                if (partial >= {1'b0, divisor}) begin
                                    remainder <= (INDEX_BITS + 2)'(partial - {1'b0, divisor});
                                    quotient <= {quotient[SUM_BITS-1:0], 1'b1};
                                end else begin
                                    remainder <= partial[INDEX_BITS+1:0];
                                    quotient <= {quotient[SUM_BITS-1:0], 1'b0};
                                end
                            end
                        end

                        NEXT: begin
                            if (WORD_ERROR) begin
                                fall_back();
                            end else begin
                                case (stage)
                                    SWEEP_TARGET, SWEEP_BOUND: begin
                                        if (sweep_step != WINDOW_STEPS - 1'b1) begin
                                            sweep_step <= sweep_step + 1'b1;
                                            set_threshold(THRESHOLD - CODE_BITS'(SWEEP_STRIDE));
                                            begin_measure();
                                        end else if (good_count == '0) begin
                                            NO_PIXEL_ERROR <= 1'b1;
                                            fall_back();
                                        end else begin
                                            // Mean edge, rounded: bottom + stride x sum / pixels - stride / 2
                                            numerator <= (SUM_BITS + 1)'(2 * SWEEP_STRIDE) * edge_sum
                                                + good_count - (SUM_BITS + 1)'(SWEEP_STRIDE) * good_count;
                                            divisor <= {good_count, 1'b0};
                                            remainder <= '0;
                                            quotient <= '0;
                                            divide_step <= '0;
                                            phase <= DIVIDE;
                                        end
                                    end

                                    SEARCH: begin
                                        if (search_bit == 3'd0) begin
                                            stage <= REACH_LOW;
                                        end else begin
                                            search_bit <= search_bit - 1'b1;
                                        end
                                        begin_shift(WRITE);
                                    end

                                    REACH_LOW: begin
                                        stage <= REACH_HIGH;
                                        set_threshold(BOUND);
                                        begin_measure();
                                    end

                                    default: begin
                                        stage <= FINAL;
                                        begin_shift(WRITE);
                                    end
                                endcase
                            end
                        end

                        default: phase <= NEXT;
                    endcase
                end
            endcase
        end
    end

endmodule
