// Photon counting of the pixel model

`timescale 1ns / 1ps

module model_count_tb;

    localparam real CLK_HALF = 50.0;
    localparam int  BITS = 15;
    localparam real CHARGE_E = 6100.0;
    localparam real SETTLE_NS = 2000.0;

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

    initial begin
        string parameters;
        string plan;
        int    file;
        int    code;
        int    photons;
        integer seed;
        int    gap_ps;
        real   rate_hz;
        real   first_ns;
        real   elapsed_ns;
        logic [15:1] word;

        if (!$value$plusargs("params=%s", parameters) || !$value$plusargs("plan=%s", plan)
                || !$value$plusargs("vthr=%f", vthr) || !$value$plusargs("code=%d", code)
                || !$value$plusargs("seed=%d", seed))
            $fatal(1, "model_count_tb: give +params, +plan, +vthr, +code and +seed");
        pixel.load(parameters);
        file = $fopen(plan, "r");
        if (file == 0)
            $fatal(1, "model_count_tb: cannot open rate plan %s", plan);

        pulse_reset();
        write_code(code[2:0]);

        // Send each planned rate as one frame of Poisson arrivals
        while ($fscanf(file, "%f %d", rate_hz, photons) == 2) begin
            $display("counting %0d photons at %.3g Hz, VTHR %.4f V", photons, rate_hz, vthr);
            first_ns = $realtime;
            for (int k = 0; k < photons; k++) begin
                gap_ps = $dist_exponential(seed, $rtoi(1e12 / rate_hz));
                #(gap_ps / 1000.0);
                pixel.deposit(CHARGE_E);
            end
            elapsed_ns = $realtime - first_ns;
            #(SETTLE_NS);
            @(posedge CLK);
            shift_word(word, '1);
            #5 SHUTTER = 1'b0;
            $display("frame rate %.6e photons %0d elapsed_ns %.3f dout %b", rate_hz, photons, elapsed_ns, word);
        end
        $fclose(file);
        $display("all frames finished");
        $finish;
    end

endmodule
