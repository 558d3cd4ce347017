// Counter reference

    function automatic logic [15:1] lfsr_step(logic [15:1] state);
        return {state[14:1], state[15] ^ state[14]};
    endfunction

    // Steps from all ones to the word, or -1 for a word outside the sequence
    function automatic int lfsr_decode(logic [15:1] state);
        logic [15:1] probe = '1;
        for (int steps = 0; steps < 32767; steps++) begin
            if (probe === state)
                return steps;
            probe = lfsr_step(probe);
        end
        return -1;
    endfunction
