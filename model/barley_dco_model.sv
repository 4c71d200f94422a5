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
    real slope_hz [MAX_BANDS * MAX_CODES];
    bit  straight;
    bit  prepared;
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
        straight    = 1'b0;
        prepared    = 1'b0;
        for (int k = 0; k < OCTAVES; k++)
            flicker[k] = 0.0;
    end

    function automatic real gauss();
        return $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    // A natural cubic spline through each row, so that the slope is continuous across the table's
    // codes. Straight segments put a step in the slope at every table code, and the secant that
    // calibration takes over 128 codes either side then misses the slope in lock by up to a third.
    real lower [MAX_CODES];
    real diagonal [MAX_CODES];
    real upper [MAX_CODES];
    real right [MAX_CODES];

    task automatic prepare();
        int  base;
        int  last;
        real below;
        real above;
        real share;
        last = code_count - 1;
        for (int row = 0; row < band_count; row++) begin
            base = row * MAX_CODES;

            // slope equations, free curvature at both ends
            for (int k = 0; k <= last; k++) begin
                below = k > 0 ? (f_hz[base + k] - f_hz[base + k - 1]) / (codes[k] - codes[k - 1]) : 0.0;
                above = k < last ? (f_hz[base + k + 1] - f_hz[base + k]) / (codes[k + 1] - codes[k]) : 0.0;
                if (k == 0 || k == last) begin
                    lower[k]    = 1.0;
                    diagonal[k] = 2.0;
                    upper[k]    = 1.0;
                    right[k]    = 3.0 * (below + above);
                end else begin
                    lower[k]    = codes[k + 1] - codes[k];
                    diagonal[k] = 2.0 * (codes[k + 1] - codes[k - 1]);
                    upper[k]    = codes[k] - codes[k - 1];
                    right[k]    = 3.0 * ((codes[k + 1] - codes[k]) * below + (codes[k] - codes[k - 1]) * above);
                end
            end

            // tridiagonal elimination
            for (int k = 1; k <= last; k++) begin
                share        = lower[k] / diagonal[k - 1];
                diagonal[k] -= share * upper[k - 1];
                right[k]    -= share * right[k - 1];
            end
            slope_hz[base + last] = right[last] / diagonal[last];
            for (int k = last - 1; k >= 0; k--)
                slope_hz[base + k] = (right[k] - upper[k] * slope_hz[base + k + 1]) / diagonal[k];

            for (int k = 0; k <= last; k++)
                if (!straight && !(slope_hz[base + k] > 0.0))
                    $fatal(1, "dco model: band %0d does not rise with the code at code %0.0f", band_word[row], codes[k]);
        end
        prepared = 1'b1;
    endtask

    // straight on beyond the end codes; straight lines throughout where a stand-in has them
    function automatic real table_at(int row, real code);
        int  k;
        int  base;
        real width;
        real t;
        if (!prepared)
            $fatal(1, "dco model: tuning table used before prepare");
        base = row * MAX_CODES;
        k = 0;
        while (k < code_count - 2 && code > codes[k + 1])
            k++;
        width = codes[k + 1] - codes[k];
        if (straight)
            return f_hz[base + k] + (code - codes[k]) * (f_hz[base + k + 1] - f_hz[base + k]) / width;
        if (code <= codes[0])
            return f_hz[base] + (code - codes[0]) * slope_hz[base];
        if (code >= codes[code_count - 1])
            return f_hz[base + code_count - 1] + (code - codes[code_count - 1]) * slope_hz[base + code_count - 1];
        t = (code - codes[k]) / width;
        return (2.0 * t * t * t - 3.0 * t * t + 1.0) * f_hz[base + k]
             + (t * t * t - 2.0 * t * t + t) * width * slope_hz[base + k]
             + (3.0 * t * t - 2.0 * t * t * t) * f_hz[base + k + 1]
             + (t * t * t - t * t) * width * slope_hz[base + k + 1];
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
