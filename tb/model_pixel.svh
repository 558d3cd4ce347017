// One model pixel behind its pixel logic

    logic CLK = 1'b0;
    logic SHUTTER = 1'b0;
    logic EQUALIZE = 1'b0;
    logic LOAD = 1'b0;
    logic RESET_N = 1'b1;
    logic DIN = 1'b1;
    logic HIT, DOUT, T0, T1, T2, MASK, TEN;

    real vthr = 1.0;
    real mismatch_v = 0.0;

    pixel_model #(.SEED(1)) pixel (
        .vthr(vthr), .t0(T0), .t1(T1), .t2(T2), .mismatch_v(mismatch_v), .hit(HIT)
    );

    pixel_logic counter (.*);

    always #(CLK_HALF) CLK = !CLK;

    task automatic pulse_reset();
        @(negedge CLK);
        RESET_N = 1'b0;
        #37;
        RESET_N = 1'b1;
        #13;
    endtask

    // Shift a word through the chain from a high CLK phase, bit 15 first out,
    // and return 5 ns after the 15th rising edge with SHUTTER still high.
    task automatic shift_word(output logic [15:1] word, input logic [15:1] din_word);
        #5 SHUTTER = 1'b1;
        for (int i = 0; i < BITS; i++) begin
            @(negedge CLK);
            DIN = din_word[BITS - i];
            #10 word[BITS - i] = DOUT;
            @(posedge CLK);
        end
        #5 DIN = 1'b1;
    endtask

    task automatic write_code(logic [2:0] code);
        logic [15:1] unused;
        @(posedge CLK);
        shift_word(unused, {10'b0, 2'b00, code});
        @(negedge CLK);
        #5 LOAD = 1'b1;
        #10 LOAD = 1'b0;
        @(posedge CLK);
        shift_word(unused, '1);
        #5 SHUTTER = 1'b0;
    endtask
