`timescale 1ps/1fs

module tdc_model_tb;

    logic        start;
    logic        stop;
    logic [2:0]  dith;
    logic [11:0] fine;
    logic [4:0]  coarse_a;
    logic [4:0]  coarse_b;
    logic        done;
    logic [9:0]  code;
    int          errors;

    barley_tdc_model tdc (
        .run     (1'b1),
        .start   (start),
        .stop    (stop),
        .dith    (dith),
        .fine    (fine),
        .coarse_a(coarse_a),
        .coarse_b(coarse_b),
        .done    (done)
    );

    barley_tdc_decode decode (
        .fine    (fine),
        .coarse_a(coarse_a),
        .coarse_b(coarse_b),
        .code    (code)
    );

    // one conversion a 10 ns cycle, read at the next start as the logic does
    task automatic convert(input real interval_ps, input int word, input int want, input bit stopped);
        dith = 3'(word);
        start = 1'b1;
        #(interval_ps);
        if (stopped)
            stop = 1'b1;
        #200 stop = 1'b0;
        #(10000.0 - interval_ps - 200.0 - 100.0);
        start = 1'b0;
        #100;
        if (stopped && want >= 0 && (code != 10'(want) || !done)) begin
            errors++;
            $display("interval %.1f ps dither %0d: code %0d done %0d, expected %0d", interval_ps, word, code,
                     done, want);
        end
        if (!stopped && done) begin
            errors++;
            $display("a missing stop left done set");
        end
    endtask

    initial begin
        start = 1'b0;
        stop  = 1'b0;
        dith  = 3'd0;
        errors = 0;
        tdc.step_s        = 20e-12;
        tdc.latency_s     = -0.9e-9;
        tdc.dither_step_s = 5e-12;
        tdc.noise_s       = 0.0;
        tdc.range_s       = 7.5e-9;
        tdc.noise_on      = 1'b0;
        tdc.nonlinear_on  = 1'b0;
        tdc.seed          = 1;
        for (int p = 0; p < 24; p++)
            tdc.transitions_s[p] = p * 20e-12;
        tdc.prepare();
        #1000;

        // code = floor((t + latency - d * dither_step) / step), through every position and a wrap
        for (int k = 0; k < 60; k++)
            convert(910.0 + 20.0 * k + 3.0, 0, k, 1'b1);
        convert(910.0 + 20.0 * 300 + 3.0, 0, 300, 1'b1);
        convert(910.0 + 20.0 * 40 + 3.0, 4, 39, 1'b1);
        convert(910.0 + 20.0 * 40 + 3.0, 7, 38, 1'b1);
        convert(3000.0, 0, 0, 1'b0);
        convert(1203.0, 0, 15, 1'b1);
        if (tdc.missing_stops != 1) begin
            errors++;
            $display("missing stops counted %0d, expected 1", tdc.missing_stops);
        end

        // a stop so late that its outputs are still settling when the next start captures them
        convert(9700.0, 0, -1, 1'b1);
        convert(1203.0, 0, 15, 1'b1);
        if (tdc.hold_violations != 1) begin
            errors++;
            $display("hold violations counted %0d, expected 1", tdc.hold_violations);
        end

        // position 5 begins half a step late in every lap, so its first half reads as position 4
        tdc.nonlinear_on = 1'b1;
        tdc.transitions_s[5] = 110e-12;
        tdc.prepare();
        convert(900.0 + 105.0, 0, 4, 1'b1);
        convert(900.0 + 112.0, 0, 5, 1'b1);
        convert(900.0 + 20.0 * 29 + 5.0, 0, 28, 1'b1);
        convert(900.0 + 20.0 * 29 + 12.0, 0, 29, 1'b1);

        $display("errors %0d", errors);
        $finish;
    end

endmodule
