`timescale 1ps/1fs

module barley_dco_model #(
    parameter int MAX_BANDS = 32,
    parameter int MAX_CODES = 16,
    parameter int OCTAVES   = 15
) (
    input  logic       run,
    input  logic [4:0] band,
    input  logic [9:0] dac,
    output logic       ck
);

    // tuning table and noise, written by the testbench before run
    int  band_count;
    int  code_count;
    int  band_word [MAX_BANDS];
    real codes [MAX_CODES];
    real f_hz [MAX_BANDS * MAX_CODES];
    real step_tau_s;
    real period_jitter_s;
    real flicker_corner_hz;
    real dac_noise_hz2_per_hz;
    real dac_gain;
    real dac_pivot;
    real offset_hz;
    int  seed;
    bit  white_on;
    bit  flicker_on;
    bit  dac_noise_on;

    // edge state, read by the testbench
    longint edges;
    real    last_edge_s;
    real    period_s;
    real    shift_s;
    real    settled_hz;
    bit     started;

    real flicker [OCTAVES];

    initial begin
        ck          = 1'b0;
        edges       = 0;
        last_edge_s = 0.0;
        period_s    = 1e-9;
        shift_s     = 0.0;
        dac_gain    = 1.0;
        dac_pivot   = 0.0;
        offset_hz   = 0.0;
        started     = 1'b0;
        for (int k = 0; k < OCTAVES; k++)
            flicker[k] = 0.0;
    end

    function automatic real gauss();
        return $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    function automatic real table_at(int row, real code);
        int k;
        k = 0;
        while (k < code_count - 2 && code > codes[k + 1])
            k++;
        return f_hz[row * MAX_CODES + k] + (code - codes[k]) *
               (f_hz[row * MAX_CODES + k + 1] - f_hz[row * MAX_CODES + k]) / (codes[k + 1] - codes[k]);
    endfunction

    function automatic real tuned_hz(logic [4:0] word, logic [9:0] code);
        int row;
        real base;
        row = -1;
        for (int i = 0; i < band_count; i++)
            if (band_word[i] == int'(word))
                row = i;
        if (row < 0)
            $fatal(1, "dco model: band %0d is not in the tuning table", word);
        base = table_at(row, dac_pivot);
        return base + dac_gain * (table_at(row, $itor(code)) - base) + offset_hz;
    endfunction

    // the octave sources sum to a 1/f spectrum of fractional frequency, scaled so that the flicker
    // term meets the white term at flicker_corner_hz
    function automatic real flicker_step(real frequency, real period);
        real total;
        real octave_rms;
        real corner;
        real pole;
        octave_rms = $sqrt(2.0 * period_jitter_s * period_jitter_s * frequency * flicker_corner_hz * $ln(2.0));
        total = 0.0;
        corner = 1e3;
        for (int k = 0; k < OCTAVES; k++) begin
            pole = $exp(-2.0 * 3.141592653589793 * corner * period);
            flicker[k] = pole * flicker[k] + $sqrt(1.0 - pole * pole) * octave_rms * gauss();
            total += flicker[k];
            corner *= 2.0;
        end
        return total;
    endfunction

    real target_hz;
    real frequency;
    real half_ps;

    always begin
        wait (run);

        // code step settling
        target_hz = tuned_hz(band, dac);
        if (!started) begin
            settled_hz = target_hz;
            started    = 1'b1;
        end
        settled_hz += (target_hz - settled_hz) * (1.0 - $exp(-period_s / step_tau_s));

        // device noise
        frequency = settled_hz;
        if (flicker_on)
            frequency += settled_hz * flicker_step(settled_hz, period_s);
        if (dac_noise_on)
            frequency += $sqrt(0.5 * dac_noise_hz2_per_hz * settled_hz) * gauss();
        period_s = 1.0 / frequency;
        if (white_on)
            period_s += period_jitter_s * gauss();

        // a phase step delays every later edge
        half_ps = 0.5e12 * period_s + 1e12 * shift_s;
        shift_s = 0.0;

        #(half_ps);
        ck          = 1'b1;
        edges       = edges + 1;
        last_edge_s = $realtime * 1e-12;
        #(0.5e12 * period_s);
        ck          = 1'b0;
    end

    // phase in periods at time t, counted from the first rising edge
    function automatic real phase_at(real t);
        return $itor(edges) + (t - last_edge_s) / period_s;
    endfunction

endmodule
