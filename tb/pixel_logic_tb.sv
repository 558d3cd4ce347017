// Pixel logic testbench

`timescale 1ns / 1ps

module pixel_logic_tb;

    localparam real CLK_HALF = 50.0;
    localparam int  BITS = 15;

    logic HIT = 1'b0;
    logic CLK = 1'b0;
    logic SHUTTER = 1'b0;
    logic EQUALIZE = 1'b0;
    logic LOAD = 1'b0;
    logic RESET_N = 1'b1;
    logic DIN = 1'b1;
    logic DOUT, T0, T1, T2, MASK, TEN;

    int passed = 0;
    int failed = 0;

    pixel_logic dut (.*);

    // Second pixel whose CLK arrives 8 ns late, as at the far end of a chain,
    // so that SHUTTER changes just ahead of its rising edges
    logic CLK_LATE;
    logic DOUT_LATE;
    logic [15:1] late_word;
    assign #8 CLK_LATE = CLK;

    pixel_logic late (.HIT(HIT), .CLK(CLK_LATE), .SHUTTER(SHUTTER), .EQUALIZE(EQUALIZE), .LOAD(LOAD),
                      .RESET_N(RESET_N), .DIN(DIN), .DOUT(DOUT_LATE), .T0(), .T1(), .T2(), .MASK(), .TEN());

    always #(CLK_HALF) CLK = !CLK;

    // Reference model
    `include "lfsr.svh"

    task automatic check(string name, bit condition);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic check_int(string name, int got, int want);
        if (got == want) begin
            passed++;
            $display("PASS %s: %0d", name, got);
        end else begin
            failed++;
            $display("FAIL %s: got %0d, expected %0d", name, got, want);
        end
    endtask

    // Stimulus
    task automatic pulse_reset();
        @(negedge CLK);
        RESET_N = 1'b0;
        #37;
        RESET_N = 1'b1;
        #13;
    endtask

    // Hit spacing is chosen unrelated to CLK so that hits land in both clock phases.
    task automatic send_hits(int count);
        for (int i = 0; i < count; i++) begin
            #17.3 HIT = 1'b1;
            #9.1  HIT = 1'b0;
        end
        #20;
    endtask

    // Open SHUTTER with CLK high, sample DOUT ahead of every rising edge, and
    // leave the chain refilled from DIN after exactly 15 rising edges, 5 ns
    // after the last one.
    task automatic read_frame(output logic [15:1] word, input logic [15:1] din_word);
        @(posedge CLK);
        read_now(word, din_word);
    endtask

    // Open SHUTTER in the high phase that has just begun
    task automatic read_now(output logic [15:1] word, input logic [15:1] din_word);
        #5 SHUTTER = 1'b1;
        for (int i = 0; i < BITS; i++) begin
            @(negedge CLK);
            DIN = din_word[BITS - i];
            #10 word[BITS - i] = DOUT;
            late_word[BITS - i] = DOUT_LATE;
            @(posedge CLK);
        end
        #5 DIN = 1'b1;
    endtask

    // Close SHUTTER early in a high phase of CLK; counting resumes at the
    // falling edge that follows
    task automatic close_frame();
        if (!CLK)
            @(posedge CLK);
        #5 SHUTTER = 1'b0;
        @(negedge CLK);
        #5;
    endtask

    task automatic count_frame(string name, int hits, int want);
        logic [15:1] word;
        send_hits(hits);
        read_frame(word, '1);
        close_frame();
        $display("read %b after %0d hits", word, hits);
        check_int(name, lfsr_decode(word), want);
        check_int({name, ", CLK 8 ns late"}, lfsr_decode(late_word), want);
    endtask

    task automatic write_config(logic [4:0] config_bits);
        logic [15:1] word;
        logic [15:1] unused;
        word = {10'b1010011010, config_bits};
        read_frame(unused, word);
        @(negedge CLK);
        #5 LOAD = 1'b1;
        #10 LOAD = 1'b0;

        // Flush the word with ones so that the next frame counts from all ones
        for (int i = 0; i < BITS; i++)
            @(posedge CLK);
        close_frame();
    endtask

    // Occupancy pattern, sample by sample
    function automatic logic occupancy_level(int sample, int high_samples, bit alternate);
        if (sample < 0 || sample >= 1024)
            return 1'b0;
        if (alternate)
            return sample % 2 == 0 && sample / 2 < high_samples;
        return sample < high_samples;
    endfunction

    // Run one window with EQUALIZE high. The two rising edges after the
    // readout take the first two samples, SHUTTER then falls, each window edge
    // w counts sample w, and SHUTTER rises right after the 1,024th. With hold
    // set, HIT is left as it is.
    task automatic occupancy_window(string name, int high_samples, bit alternate, bit hold);
        logic [15:1] word;
        read_frame(word, '1);
        for (int sample = 0; sample < 2; sample++) begin
            @(negedge CLK);
            if (!hold)
                HIT = occupancy_level(sample, high_samples, alternate);
            @(posedge CLK);
        end
        #5 SHUTTER = 1'b0;
        run_window(high_samples, alternate, 2, hold);
        read_now(word, '1);
        if (!hold)
            HIT = 1'b0;
        $display("read %b after %0d of 1024 samples high", word, high_samples);
        check_int(name, lfsr_decode(word), high_samples);
        check_int({name, ", CLK 8 ns late"}, lfsr_decode(late_word), high_samples);
    endtask

    // Give the 1,024 rising edges of a window from CLK high, HIT set ahead of
    // each edge as the pattern's sample at that edge plus the offset, and
    // return at the last edge
    task automatic run_window(int high_samples, bit alternate, int offset, bit hold);
        for (int window_edge = 0; window_edge < 1024; window_edge++) begin
            @(negedge CLK);
            if (!hold)
                HIT = occupancy_level(window_edge + offset, high_samples, alternate);
            @(posedge CLK);
        end
    endtask

    // Reduce with XOR instead of $isunknown, which reads a concatenation of
    // port nets as unknown in this Icarus release.
    function automatic bit outputs_known();
        return (^{DOUT, T2, T1, T0, MASK, TEN}) !== 1'bx;
    endfunction

    function automatic logic [4:0] config_now();
        return {TEN, MASK, T2, T1, T0};
    endfunction

    initial begin
        logic [15:1] word;

        $display("pixel_logic testbench");

        // Reset state
        pulse_reset();
        check("outputs known after reset", outputs_known());
        check("chain is all ones after reset", dut.state == 15'h7fff);
        check("configuration clear after reset", config_now() == 5'b00000);

        // Counting
        count_frame("count of 0 hits", 0, 0);
        count_frame("count of 1 hit", 1, 1);
        count_frame("count of 16 hits", 16, 16);
        count_frame("count of 100 hits", 100, 100);

        // Successive frames without reset
        pulse_reset();
        count_frame("first frame of 16 hits", 16, 16);
        count_frame("second frame of 16 hits", 16, 16);
        check("chain refilled with ones after readout", dut.state == 15'h7fff);

        // Shutter opened while a hit is in progress
        send_hits(5);
        @(posedge CLK);
        #2 HIT = 1'b1;
        read_frame(word, '1);
        HIT = 1'b0;
        close_frame();
        check_int("count of 6 hits, shutter opened during the sixth", lfsr_decode(word), 6);

        // Configuration load
        write_config(5'b01010);
        check_int("TEN, MASK, T2, T1, T0 after LOAD of 01010", config_now(), 5'b01010);
        write_config(5'b10101);
        check_int("TEN, MASK, T2, T1, T0 after LOAD of 10101", config_now(), 5'b10101);
        check("chain flushed to all ones after LOAD", dut.state == 15'h7fff);

        // Readout keeps the configuration
        read_frame(word, '1);
        close_frame();
        check_int("configuration after a plain readout", config_now(), 5'b10101);

        // LOAD with the shutter closed is ignored
        LOAD = 1'b1;
        send_hits(3);
        LOAD = 1'b0;
        read_frame(word, '1);
        close_frame();
        check_int("configuration after LOAD with SHUTTER low", config_now(), 5'b10101);
        check_int("count of 3 hits with LOAD held", lfsr_decode(word), 3);

        // Masked pixel
        write_config(5'b01000);
        check("MASK set", MASK == 1'b1);
        count_frame("count of 20 hits while masked", 20, 0);
        write_config(5'b00000);
        count_frame("count of 20 hits after unmasking", 20, 20);

        // Occupancy counts of known duty cycles
        pulse_reset();
        @(posedge CLK);
        #5 EQUALIZE = 1'b1;
        occupancy_window("occupancy of 0 in 1024", 0, 0, 0);
        occupancy_window("occupancy of 1 in 1024", 1, 0, 0);
        occupancy_window("occupancy of 512 in 1024, first half", 512, 0, 0);
        occupancy_window("occupancy of 512 in 1024, every other cycle", 512, 1, 0);
        occupancy_window("occupancy of 1023 in 1024", 1023, 0, 0);
        occupancy_window("occupancy of 1024 in 1024", 1024, 0, 0);
        close_frame();
        check("chain all ones between windows", dut.state == 15'h7fff);

        // Counting to equalization, with HIT high at the change
        @(posedge CLK);
        #5 EQUALIZE = 1'b0;
        @(negedge CLK);
        send_hits(7);
        repeat (3) @(negedge CLK);
        @(posedge CLK);
        #2 HIT = 1'b1;
        #5 EQUALIZE = 1'b1;
        #20 HIT = 1'b0;
        run_window(300, 0, -2, 0);
        read_now(word, '1);
        HIT = 1'b0;
        check_int("8 hits, the last at the change, then occupancy of 300", lfsr_decode(word), 308);

        // Equalization to counting, with HIT high at the change
        #5 SHUTTER = 1'b0;
        run_window(40, 0, -2, 0);
        #2 HIT = 1'b1;
        #5 EQUALIZE = 1'b0;
        #30 HIT = 1'b0;
        send_hits(9);
        read_frame(word, '1);
        close_frame();
        check_int("occupancy of 40, then 9 hits after EQUALIZE fell", lfsr_decode(word), 49);

        // Readout of a pixel whose HIT sticks high
        send_hits(4);
        #10 HIT = 1'b1;
        #300;
        read_frame(word, '1);
        check_int("count of 5 hits, readout with HIT stuck high", lfsr_decode(word), 5);
        close_frame();
        HIT = 1'b0;
        #20;

        // Noisy pixel equalized with HIT stuck high
        @(posedge CLK);
        #5 EQUALIZE = 1'b1;
        HIT = 1'b1;
        occupancy_window("occupancy of 1024 with HIT stuck high", 1024, 0, 1);
        HIT = 1'b0;
        close_frame();
        @(posedge CLK);
        #5 EQUALIZE = 1'b0;
        read_frame(word, '1);
        close_frame();

        // Masked pixel does not count occupancy
        write_config(5'b01000);
        @(posedge CLK);
        #5 EQUALIZE = 1'b1;
        read_frame(word, '1);
        #5 SHUTTER = 1'b0;
        run_window(1024, 0, 0, 0);
        read_now(word, '1);
        HIT = 1'b0;
        close_frame();
        check_int("masked pixel with HIT high through a window", lfsr_decode(word), 0);
        @(posedge CLK);
        #5 EQUALIZE = 1'b0;
        write_config(5'b00000);

        // Reset clears the configuration
        write_config(5'b11111);
        pulse_reset();
        check_int("configuration after RESET_N", config_now(), 5'b00000);
        check("outputs known after second reset", outputs_known());

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pixel_logic testbench failed");
        $finish;
    end

endmodule
