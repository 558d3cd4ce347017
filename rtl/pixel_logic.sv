// Pixel counter and configuration latches

`timescale 1ns / 1ps

module pixel_logic (
    input  logic HIT,
    input  logic CLK,
    input  logic SHUTTER,
    input  logic EQUALIZE,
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

    logic [1:0] hit_sync;
    logic       occupied;
    logic       shutter_held;
    logic       equalize_held;

    logic hit_enable;
    logic clk_enable;
    logic counter_clock;

    // Occupancy sampling
    // HIT is sampled on every rising CLK edge, so an equalization window of
    // 1,024 cycles counts the samples taken two cycles earlier.
    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N)
            hit_sync <= '0;
        else
            hit_sync <= {hit_sync[0], HIT};
    end

    // Mode held from the falling CLK edge
    always_ff @(negedge CLK or negedge RESET_N) begin
        if (!RESET_N)
            {shutter_held, equalize_held} <= '0;
        else
            {shutter_held, equalize_held} <= {SHUTTER, EQUALIZE};
    end

    assign occupied = equalize_held && !shutter_held && !MASK && hit_sync[1];

    // Clock selection
    // Each enable latch is transparent while its own clock is low, so an enable
    // changes only between pulses of that clock, and each is held off by the
    // other, which makes the changeover break-before-make. SHUTTER and EQUALIZE
    // must change while CLK is high, and every clocked use takes their copies
    // from the falling edge, which gives half a period of margin on both sides
    // whatever the skew of CLK along the chain. The direct SHUTTER and EQUALIZE
    // only close the HIT gate. A HIT that is still high at the falling edge has
    // its enable cleared there, which only ends its pulse, so a pixel whose HIT
    // sticks high still shifts on the first rising edge with the others. The
    // HIT gate opens again only after the copies have returned to counting.
    // The gate's data carries every term of its enable, so that a reset
    // released while HIT is high cannot race the latch into a runt.
    always_latch begin
        if (!RESET_N || shutter_held || equalize_held || !HIT)
            hit_enable <= RESET_N && !shutter_held && !equalize_held && !HIT
                          && !SHUTTER && !EQUALIZE && !MASK && !clk_enable;
    end

    always_latch begin
        if (!RESET_N)
            clk_enable <= 1'b0;
        else if (!CLK)
            clk_enable <= (shutter_held || occupied) && !hit_enable;
    end

    assign counter_clock = (HIT && hit_enable) || (CLK && clk_enable);

    // Counter and readout chain
    // All ones is the reset state because all zeros locks the XOR feedback.
    assign feedback = state[15] ^ state[14];
    assign shift_in = shutter_held ? DIN : feedback;

    always_ff @(posedge counter_clock or negedge RESET_N) begin
        if (!RESET_N)
            state <= '1;
        else
            state <= {state[14:1], shift_in};
    end

    assign DOUT = state[15];

    // Configuration latches
    // LOAD is honoured only in readout mode with CLK low, so the latches see a
    // stable chain and an ordinary readout never writes them. The reset goes
    // through the latch's own enable, and the data stays zero until the held
    // SHUTTER rises, so the release of RESET_N cannot race the chain's ones in.
    assign config_word = state[5:1];

    always_latch begin
        if (!RESET_N || (LOAD && shutter_held && !CLK))
            {TEN, MASK, T2, T1, T0} <= shutter_held ? config_word : 5'b0;
    end

endmodule
