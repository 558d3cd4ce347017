// Threshold scan of a pixel model array

`timescale 1ns / 1ps

module model_array_tb;

    localparam real CLK_HALF = 50.0;
    localparam int  BITS = 15;
    localparam int  WINDOW = 1024;
    localparam int  LEAD = 3;
    localparam int  PIXELS = 64;

    logic CLK = 1'b0;
    logic SHUTTER = 1'b0;
    logic EQUALIZE = 1'b0;
    logic LOAD = 1'b0;
    logic RESET_N = 1'b1;
    logic [PIXELS-1:0] DIN = '1;
    logic [PIXELS-1:0] HIT, DOUT, T0, T1, T2, MASK, TEN;

    real vthr = 1.0;
    real mismatch_v [PIXELS];

    // Array of pixels with their own logic, sharing the threshold and controls
    for (genvar k = 0; k < PIXELS; k++) begin : column
        pixel_model #(.SEED(k + 1)) pixel (
            .vthr(vthr), .t0(T0[k]), .t1(T1[k]), .t2(T2[k]), .mismatch_v(mismatch_v[k]), .hit(HIT[k])
        );
        pixel_logic counter (
            .HIT(HIT[k]), .CLK(CLK), .SHUTTER(SHUTTER), .EQUALIZE(EQUALIZE), .LOAD(LOAD), .RESET_N(RESET_N),
            .DIN(DIN[k]), .DOUT(DOUT[k]), .T0(T0[k]), .T1(T1[k]), .T2(T2[k]), .MASK(MASK[k]), .TEN(TEN[k])
        );

        initial begin
            string parameters;
            if ($value$plusargs("params=%s", parameters))
                pixel.load(parameters);
        end
    end

    always #(CLK_HALF) CLK = !CLK;

    task automatic pulse_reset();
        @(negedge CLK);
        RESET_N = 1'b0;
        #37;
        RESET_N = 1'b1;
        #13;
    endtask

    // Chain words of every pixel, shifted in and read out together
    logic [15:1] din_words [PIXELS];
    logic [15:1] read_words [PIXELS];
    int          codes [PIXELS];

    // Shift every pixel's chain from a high CLK phase, bit 15 first out, and
    // return 5 ns after the 15th rising edge with SHUTTER still high.
    task automatic shift_words();
        #5 SHUTTER = 1'b1;
        for (int i = 0; i < BITS; i++) begin
            @(negedge CLK);
            for (int k = 0; k < PIXELS; k++)
                DIN[k] = din_words[k][BITS - i];
            #10;
            for (int k = 0; k < PIXELS; k++)
                read_words[k][BITS - i] = DOUT[k];
            @(posedge CLK);
        end
        #5 DIN = '1;
    endtask

    task automatic shift_ones();
        for (int k = 0; k < PIXELS; k++)
            din_words[k] = '1;
        shift_words();
    endtask

    task automatic write_codes();
        for (int k = 0; k < PIXELS; k++)
            din_words[k] = {10'b0, 2'b00, codes[k][2:0]};
        @(posedge CLK);
        shift_words();
        @(negedge CLK);
        #5 LOAD = 1'b1;
        #10 LOAD = 1'b0;
        @(posedge CLK);
        shift_ones();
        #5 SHUTTER = 1'b0;
    endtask

    // One occupancy window of exactly 1,024 rising CLK edges with SHUTTER low,
    // entered and left with SHUTTER high, as in the single-pixel walk.
    task automatic occupancy_window();
        repeat (LEAD) @(posedge CLK);
        #5 SHUTTER = 1'b0;
        repeat (WINDOW) @(posedge CLK);
        shift_ones();
    endtask

    initial begin
        string parameters;
        string offsets;
        string plan;
        int    file;
        int    walk;
        int    steps;
        real   start;
        real   step;

        if (!$value$plusargs("params=%s", parameters) || !$value$plusargs("offsets=%s", offsets)
                || !$value$plusargs("plan=%s", plan))
            $fatal(1, "model_array_tb: give +params, +offsets and +plan");

        // Load every pixel and its own threshold offset
        file = $fopen(offsets, "r");
        if (file == 0)
            $fatal(1, "model_array_tb: cannot open offsets %s", offsets);
        for (int k = 0; k < PIXELS; k++)
            if ($fscanf(file, "%f", mismatch_v[k]) != 1)
                $fatal(1, "model_array_tb: %s holds fewer than %0d offsets", offsets, PIXELS);
        $fclose(file);

        file = $fopen(plan, "r");
        if (file == 0)
            $fatal(1, "model_array_tb: cannot open walk plan %s", plan);
        pulse_reset();

        // Walk the array at each planned set of codes
        walk = 0;
        while ($fscanf(file, "%f %f %d", start, step, steps) == 3) begin
            for (int k = 0; k < PIXELS; k++)
                if ($fscanf(file, "%d", codes[k]) != 1)
                    $fatal(1, "model_array_tb: walk %0d gives fewer than %0d codes", walk, PIXELS);
            $display("walk %0d: from %.5f V in %0d steps of %.3f mV", walk, start, steps, step * 1e3);
            write_codes();
            @(posedge CLK);
            #5 EQUALIZE = 1'b1;
            vthr = start;
            @(posedge CLK);
            shift_ones();
            for (int s = 0; s < steps; s++) begin
                vthr = start - s * step;
                occupancy_window();
                for (int k = 0; k < PIXELS; k++)
                    $display("scan %0d vthr %.7f pixel %0d dout %b", walk, vthr, k, read_words[k]);
            end
            #5 SHUTTER = 1'b0;
            @(posedge CLK);
            #5 EQUALIZE = 1'b0;
            walk++;
        end
        $fclose(file);
        $display("all walks finished");
        $finish;
    end

endmodule
