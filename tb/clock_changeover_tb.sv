// Clock changeover sweep

`timescale 1ns / 1ps

module clock_changeover_tb;

    localparam real CLK_HALF = 50.0;
    localparam int  BITS = 15;
    localparam int  HITS = 5;
    localparam real STEP = 0.02;
    localparam real SPAN = 1.5;
    localparam real COINCIDENCE = 0.5;
    localparam logic [15:1] MARKER = 15'b101100111000101;

    logic HIT = 1'b0;
    logic CLK = 1'b0;
    logic SHUTTER = 1'b0;
    logic EQUALIZE = 1'b0;
    logic LOAD = 1'b0;
    logic RESET_N = 1'b1;
    logic DIN = 1'b1;
    logic DOUT, T0, T1, T2, MASK, TEN;

    string sdf_file;
    int    trials = 0;
    int    misses = 0;
    bit    reset_clear;
    bit    config_clear;

    pixel_logic dut (.*);

    initial begin
        if ($value$plusargs("sdf=%s", sdf_file))
            $sdf_annotate(sdf_file, dut);
    end

    always #(CLK_HALF) CLK = !CLK;

    // Counter decoding
    `include "lfsr.svh"

    // Count the hits ahead of the swept one
    task automatic send_hits();
        for (int i = 0; i < HITS; i++) begin
            #173.3 HIT = 1'b1;
            #20 HIT = 1'b0;
        end
    endtask

    // Shift a word in with SHUTTER high. DIN changes on the falling edge, and
    // DOUT is sampled just ahead of the rising edge.
    task automatic shift_word(input logic [15:1] din_word, output logic [15:1] word);
        for (int i = 0; i < BITS; i++) begin
            @(negedge CLK);
            #5 DIN = din_word[BITS - i];
            #(CLK_HALF - 10.0) word[BITS - i] = DOUT;
            @(posedge CLK);
        end
    endtask

    // Reset, then load a configuration of zeros and refill the chain with ones
    task automatic start_pixel();
        logic [15:1] unused;
        @(negedge CLK);
        #5 RESET_N = 1'b0;
        #20 RESET_N = 1'b1;
        #10;
        reset_clear = {TEN, MASK, T2, T1, T0} === 5'b0;
        $display("CHECK reset %b%b%b%b%b %s", TEN, MASK, T2, T1, T0, reset_clear ? "pass" : "MISS");
        @(posedge CLK);
        #5 SHUTTER = 1'b1;
        shift_word(15'b111111111100000, unused);
        @(negedge CLK);
        #5 LOAD = 1'b1;
        #10 LOAD = 1'b0;
        shift_word('1, unused);
        #5 SHUTTER = 1'b0;
        #20;
        config_clear = {TEN, MASK, T2, T1, T0} === 5'b0;
        $display("CHECK load %b%b%b%b%b %s", TEN, MASK, T2, T1, T0, config_clear ? "pass" : "MISS");
    endtask

    // Read the chain with the marker shifted in, then shift ones in and read
    // the marker back, which shows a lost or an extra shift.
    task automatic read_chain(output logic [15:1] word, output logic [15:1] marker);
        shift_word(MARKER, word);
        shift_word('1, marker);
        DIN = 1'b1;
        #5 SHUTTER = 1'b0;
        #20;
    endtask

    // One trial: the swept hit rises 20 ns into a high phase of CLK and falls
    // 20 ns later. SHUTTER rises at the chosen edge plus the offset.
    task automatic trial(string sweep, bit on_fall, real offset);
        logic [15:1] word, marker;
        int          count, sent;
        bit          near, good;

        send_hits();
        @(posedge CLK);
        fork
            begin
                #20 HIT = 1'b1;
                #20 HIT = 1'b0;
            end
            begin
                #(20.0 + (on_fall ? 20.0 : 0.0) + offset) SHUTTER = 1'b1;
            end
        join
        read_chain(word, marker);

        count = $isunknown(word) ? -1 : lfsr_decode(word);
        near = offset > -COINCIDENCE && offset < COINCIDENCE;
        sent = HITS + ((on_fall || offset > 0.0) ? 1 : 0);
        if (on_fall)
            good = count == sent || (near && count == sent + 1);
        else
            good = count == sent || (near && (count == HITS || count == HITS + 1));
        good = good && marker === MARKER;

        trials++;
        if (!good)
            misses++;
        $display("TRIAL %s %0d %0d %0d %b %b %s", sweep, $rtoi(offset * 1000.0 + (offset < 0 ? -0.5 : 0.5)),
                 sent, count, word, marker, good ? "pass" : "MISS");
    endtask

    initial begin
        int steps;
        steps = $rtoi(2.0 * SPAN / STEP + 0.5);
        $display("sweeping SHUTTER across HIT edges: %0d steps of %0.0f ps, %0d hits before the swept one",
                 steps + 1, STEP * 1000.0, HITS);
        if (sdf_file.len() > 0)
            $display("delays from %s", sdf_file);
        else
            $display("zero-delay models");
        start_pixel();

        // Across the rising edge of HIT
        for (int i = 0; i <= steps; i++)
            trial("rise", 1'b0, -SPAN + i * STEP);
        $display("rise sweep done");

        // Across the falling edge of HIT
        for (int i = 0; i <= steps; i++)
            trial("fall", 1'b1, -SPAN + i * STEP);
        $display("fall sweep done");

        trials += 2;
        misses += !reset_clear + !config_clear;
        $display("%0d passed, %0d failed", trials - misses, misses);
        $finish;
    end

endmodule
