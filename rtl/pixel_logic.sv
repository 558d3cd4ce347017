// Pixel counter and configuration latches

`timescale 1ns / 1ps

module pixel_logic (
    input  logic HIT,
    input  logic CLK,
    input  logic SHUTTER,
    input  logic LOAD,
    input  logic RESET_N,
    input  logic DIN,
    output logic DOUT,
    output logic T0,
    output logic T1,
    output logic T2,
    output logic MASK,
    output logic TEN
);

    // Bits are numbered 1 to 15 to match the polynomial x^15 + x^14 + 1
    logic [15:1] state;
    logic        feedback;
    logic        shift_in;
    logic [4:0]  config_word;

    logic hit_enable;
    logic clk_enable;
    logic counter_clock;

    // Clock selection
    // Each enable latch is transparent while its own clock is low, so an enable
    // changes only between pulses of that clock. Each enable is also held off
    // by the other latch, which makes the changeover break-before-make. The HIT
    // latch follows SHUTTER at once while HIT idles low, so the readout clock
    // never waits for a hit.
    always_latch begin
        if (!RESET_N)
            hit_enable <= 1'b0;
        else if (!HIT)
            hit_enable <= !SHUTTER && !MASK && !clk_enable;
    end

    always_latch begin
        if (!RESET_N)
            clk_enable <= 1'b0;
        else if (!CLK)
            clk_enable <= SHUTTER && !hit_enable;
    end

    assign counter_clock = (HIT && hit_enable) || (CLK && clk_enable);

    // Counter and readout chain
    // All ones is the reset state because all zeros locks the XOR feedback.
    assign feedback = state[15] ^ state[14];
    assign shift_in = SHUTTER ? DIN : feedback;

    always_ff @(posedge counter_clock or negedge RESET_N) begin
        if (!RESET_N)
            state <= '1;
        else
            state <= {state[14:1], shift_in};
    end

    assign DOUT = state[15];

    // Configuration latches
    // LOAD is honoured only in readout mode with CLK low, so the latches see a
    // stable chain and an ordinary readout never writes them.
    assign config_word = state[5:1];

    always_latch begin
        if (!RESET_N)
            {TEN, MASK, T2, T1, T0} <= '0;
        else if (LOAD && SHUTTER && !CLK)
            {TEN, MASK, T2, T1, T0} <= config_word;
    end

endmodule
