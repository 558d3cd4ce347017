// Occupancy walk of the pixel model

`timescale 1ns / 1ps

module model_walk_tb;

    localparam real CLK_HALF = 50.0;
    localparam int  BITS = 15;
    localparam int  WINDOW = 1024;
    localparam int  LEAD = 3;

    `include "model_pixel.svh"

    // One occupancy window of exactly 1,024 rising CLK edges with SHUTTER low,
    // entered and left with SHUTTER high. The threshold changes just before
    // the lead edges, and three of them keep a sample taken within the
    // discriminator's delay out of the count.
    task automatic occupancy_window(output logic [15:1] word);
        repeat (LEAD) @(posedge CLK);
        #5 SHUTTER = 1'b0;
        repeat (WINDOW) @(posedge CLK);
        shift_word(word, '1);
    endtask

    initial begin
        string parameters;
        string plan;
        int    file;
        int    code;
        int    steps;
        real   start;
        real   step;
        logic [15:1] word;
        logic [15:1] unused;

        if (!$value$plusargs("params=%s", parameters) || !$value$plusargs("plan=%s", plan))
            $fatal(1, "model_walk_tb: give +params=FILE and +plan=FILE");
        if ($value$plusargs("mismatch=%f", mismatch_v))
            $display("pixel threshold offset %.4f V", mismatch_v);
        pixel.load(parameters);
        file = $fopen(plan, "r");
        if (file == 0)
            $fatal(1, "model_walk_tb: cannot open walk plan %s", plan);

        pulse_reset();

        // Walk each planned code from its highest threshold down
        while ($fscanf(file, "%d %f %f %d", code, start, step, steps) == 4) begin
            $display("code %0d: walking from %.5f V in %0d steps of %.3f mV", code, start, steps, step * 1e3);
            write_code(code[2:0]);
            @(posedge CLK);
            #5 EQUALIZE = 1'b1;
            vthr = start;
            @(posedge CLK);
            shift_word(unused, '1);
            for (int k = 0; k < steps; k++) begin
                vthr = start - k * step;
                occupancy_window(word);
                $display("walk code %0d vthr %.7f dout %b", code, vthr, word);
            end
            #5 SHUTTER = 1'b0;
            @(posedge CLK);
            #5 EQUALIZE = 1'b0;
        end
        $fclose(file);
        $display("all walks finished");
        $finish;
    end

endmodule
