// Photon counting of the pixel model

`timescale 1ns / 1ps

module model_count_tb;

    localparam real CLK_HALF = 50.0;
    localparam int  BITS = 15;
    localparam real CHARGE_E = 6100.0;
    localparam real SETTLE_NS = 2000.0;

    `include "model_pixel.svh"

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
