// Real-number pixel model

`timescale 1ns / 1ps

module pixel_model #(
    parameter int SEED = 1
) (
    input  real  vthr,        // global threshold at the pixel, V
    input  logic t0, t1, t2,  // trim code from pixel_logic
    input  real  mismatch_v,  // own threshold offset, V, added to the trip point
    output logic hit
);

    // Parameters of the analog pixel, SI units
    // The defaults are the plan's budgets and the review's hand figures, not
    // measurements. A testbench that needs a corner's figures calls load() with
    // the file that the model bench writes.
    real gain_v_per_e   = 19e-6;
    real baseline_v     = 0.315;
    real rise_s         = 13.5e-9;
    real discharge_v_per_s = 0.875e6;
    real offset_v       = -11.55e-3;
    real trim_shift_v [0:7] = '{0.0, 3.3e-3, 6.6e-3, 9.9e-3, 13.2e-3, 16.5e-3, 19.8e-3, 23.1e-3};
    real delay_s        = 50e-9;
    real pulse_offset_v = 17e-3;
    real enc_e          = 120.0;

    // Noise redraw interval
    // The output noise is band-limited by the discharge loop (about 70 ns, and
    // a pulse returns to half height in about 100 ns), so draws 100 ns apart
    // are close to independent, and a finer draw would only slow the array
    // testbenches. The noise is interpolated linearly between draws, because
    // a step in the noise on the falling edge of a pulse would fire the
    // discriminator a second time, which the band-limited noise does not do.
    localparam real NOISE_INTERVAL_NS = 100.0;

    // Amplifier step while a pulse is present
    localparam real PULSE_STEP_NS = 1.0;

    localparam int RAMPS = 16;

    integer seed = SEED;
    real noise_now = 0.0;
    real noise_next = 0.0;
    real noise_drawn_ns = 0.0;
    real height_v = 0.0;
    real ramp_v_per_ns [0:RAMPS-1];
    real ramp_start_ns [0:RAMPS-1];
    real ramp_end_ns [0:RAMPS-1];
    real rise_end_ns = 0.0;
    int  next_ramp = 0;
    bit  pulse_running = 1'b0;
    logic firing = 1'b0;
    event pulse_start;

    initial
        for (int k = 0; k < RAMPS; k++) begin
            ramp_v_per_ns[k] = 0.0;
            ramp_start_ns[k] = 0.0;
            ramp_end_ns[k] = 0.0;
        end

    initial hit = 1'b0;

    // Amplifier output and discriminator
    // A pulse reaches the discriminator less the overdrive that a short pulse
    // needs (pulse_offset_v), while DC and noise reach it in full, so the
    // model's pulse threshold sits above its noise edge as the transistors' does.
    function automatic real amplifier_v();
        return baseline_v + noise_v() + height_v;
    endfunction

    function automatic real trip_v();
        return vthr + offset_v + trim_shift_v[{t2, t1, t0}] + mismatch_v;
    endfunction

    function automatic real discriminator_input_v();
        return amplifier_v() - (height_v < pulse_offset_v ? height_v : pulse_offset_v);
    endfunction

    // An unknown trim code gives an unknown HIT, as an unconfigured pixel would
    task automatic decide();
        logic level;
        if ((t0 ^ t1 ^ t2) === 1'bx)
            level = 1'bx;
        else
            level = discriminator_input_v() > trip_v();
        if (level !== firing) begin
            firing = level;
            hit <= #(delay_s * 1e9) level;
        end
    endtask

    // Gaussian noise on the amplifier output
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_v();
        real share;
        share = ($realtime - noise_drawn_ns) / NOISE_INTERVAL_NS;
        return enc_e * gain_v_per_e * (noise_now + share * (noise_next - noise_now));
    endfunction

    // Draw the noise in units of its sigma, one interval ahead
    initial begin
        noise_now = gaussian();
        noise_next = gaussian();
        decide();
        forever begin
            #(NOISE_INTERVAL_NS);
            noise_now = noise_next;
            noise_next = gaussian();
            noise_drawn_ns = $realtime;
            decide();
        end
    end

    always @(vthr or mismatch_v or t0 or t1 or t2)
        decide();

    // Charge deposit
    // The output rises linearly over the full ramp, whose 10 to 90% part is
    // rise_s, to the charge times the gain. It falls at the constant discharge
    // rate while no ramp is rising, until it reaches the baseline.
    task deposit(input real electrons);
        real ramp_ns;
        ramp_ns = rise_s * 1e9 / 0.8;
        ramp_v_per_ns[next_ramp] = electrons * gain_v_per_e / ramp_ns;
        ramp_start_ns[next_ramp] = $realtime;
        ramp_end_ns[next_ramp] = $realtime + ramp_ns;
        next_ramp = (next_ramp + 1) % RAMPS;
        if ($realtime + ramp_ns > rise_end_ns)
            rise_end_ns = $realtime + ramp_ns;
        if (!pulse_running)
            -> pulse_start;
    endtask

    function automatic bit rising(real now_ns);
        return rise_end_ns > now_ns;
    endfunction

    // Charge of every ramp within one step
    function automatic real ramp_rise_v(real from_ns, real to_ns);
        real total;
        real overlap;
        total = 0.0;
        for (int k = 0; k < RAMPS; k++) begin
            overlap = (to_ns < ramp_end_ns[k] ? to_ns : ramp_end_ns[k])
                    - (from_ns > ramp_start_ns[k] ? from_ns : ramp_start_ns[k]);
            if (overlap > 0.0)
                total = total + ramp_v_per_ns[k] * overlap;
        end
        return total;
    endfunction

    always @(pulse_start) begin
        real now_ns;
        pulse_running = 1'b1;
        now_ns = $realtime;
        while (height_v > 0.0 || rising(now_ns)) begin
            #(PULSE_STEP_NS);
            now_ns = $realtime;
            if (rising(now_ns - PULSE_STEP_NS))
                height_v = height_v + ramp_rise_v(now_ns - PULSE_STEP_NS, now_ns);
            else
                height_v = height_v - discharge_v_per_s * PULSE_STEP_NS * 1e-9;
            if (height_v < 0.0)
                height_v = 0.0;
            decide();
        end
        pulse_running = 1'b0;
    end

    // Parameter file
    // Lines of 'name value' in SI units, '#' starts a comment. Every name
    // must be given exactly once, and anything else stops the run.
    localparam int PARAMETERS = 15;

    function automatic string parameter_name(int index);
        case (index)
            0:  return "gain_v_per_e";
            1:  return "baseline_v";
            2:  return "rise_s";
            3:  return "discharge_v_per_s";
            4:  return "offset_v";
            12: return "delay_s";
            13: return "pulse_offset_v";
            14: return "enc_e";
            default: return $sformatf("trim_shift_c%0d_v", index - 4);
        endcase
    endfunction

    task automatic set_parameter(int index, real value);
        case (index)
            0:  gain_v_per_e = value;
            1:  baseline_v = value;
            2:  rise_s = value;
            3:  discharge_v_per_s = value;
            4:  offset_v = value;
            12: delay_s = value;
            13: pulse_offset_v = value;
            14: enc_e = value;
            default: trim_shift_v[index - 4] = value;
        endcase
    endtask

    task load(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string rest;
        real   value;
        bit    seen [0:PARAMETERS-1];

        for (int k = 0; k < PARAMETERS; k++)
            seen[k] = 1'b0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pixel_model: cannot open parameter file %s", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2)
                $fatal(1, "pixel_model: %s line %0d is not 'name value': %s", path, line_number, line);
            index = -1;
            for (int k = 0; k < PARAMETERS; k++)
                if (name == parameter_name(k))
                    index = k;
            if (index < 0)
                $fatal(1, "pixel_model: %s line %0d names an unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "pixel_model: %s gives %s twice", path, name);
            seen[index] = 1'b1;
            set_parameter(index, value);
        end
        $fclose(file);

        for (int k = 0; k < PARAMETERS; k++)
            if (!seen[k])
                $fatal(1, "pixel_model: %s does not give %s", path, parameter_name(k));

        // Check the figures that the model divides by or waits on
        if (!(gain_v_per_e > 0.0) || !(rise_s > 0.0) || !(discharge_v_per_s > 0.0) || !(delay_s >= 0.0) || !(enc_e >= 0.0))
            $fatal(1, "pixel_model: %s gives a gain, rise, discharge rate, delay or ENC out of range", path);

        trim_shift_v[0] = 0.0;
        decide();
    endtask

endmodule
