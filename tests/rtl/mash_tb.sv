`timescale 1ns/1ps

module mash_tb;

    logic               clk_div = 1'b0;
    logic               rst_n;
    logic [3:0]         n_integer_word = 4'd12;
    logic [15:0]        fraction_word = 16'd0;
    logic               dither_word = 1'b1;
    logic               update_request = 1'b0;
    logic               update_ack;
    logic [1:0]         mode_word = 2'd0;
    logic signed [3:0]  adjust_word = 4'sd0;
    logic [3:0]         modulus;
    logic [16:0]        first_accumulator;
    logic               second_carry;
    logic [13:0]        count_gray;
    logic signed [18:0] phase;

    assign phase = $signed({1'b0, second_carry, 17'd0}) - $signed({2'b00, first_accumulator});

    barley_divider_control divider (
        .clk_div       (clk_div),
        .rst_n         (rst_n),
        .n_integer_word(n_integer_word),
        .fraction_word (fraction_word),
        .dither_word   (dither_word),
        .mode_word     (mode_word),
        .adjust_word   (adjust_word),
        .update_request(update_request),
        .update_ack    (update_ack),
        .modulus       (modulus),
        .first_accumulator(first_accumulator),
        .second_carry  (second_carry),
        .count_gray    (count_gray)
    );

    always #5 clk_div = ~clk_div;

    integer passed = 0;
    integer failed = 0;

    task automatic check(input string name, input logic ok);
        if (ok)
            passed = passed + 1;
        else
            failed = failed + 1;
        if (!ok)
            $display("FAIL %s", name);
    endtask

    task automatic load(input integer n_integer, input integer fraction, input logic dither);
        n_integer_word = n_integer[3:0];
        fraction_word  = fraction[15:0];
        dither_word    = dither;
        update_request = ~update_request;
        wait (update_ack == update_request);
        @(posedge clk_div);
        #1;
    endtask

    // runs a word and checks every step; returns the mean of y
    task automatic run(input integer n_integer, input integer fraction, input logic dither,
                       input integer cycles, output real mean);
        integer             offset_sum;
        integer             step_errors;
        integer             range_errors;
        integer             offset;
        integer             expected_step;
        integer             step;
        logic signed [18:0] previous;
        load(n_integer, fraction, dither);
        offset_sum = 0;
        step_errors = 0;
        range_errors = 0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            previous = phase;
            @(posedge clk_div);
            #1;
            offset = modulus - n_integer;
            offset_sum = offset_sum + offset;

            // phase moves by y - x each edge, x with its dither bit, once the
            // previous word has left the pipeline
            step = phase - previous;
            expected_step = offset * 131072 - 2 * fraction;
            if (cycle >= 2 && !(step == expected_step || (dither && step == expected_step - 1)))
                step_errors = step_errors + 1;

            if (offset < -1 || offset > 2 || modulus < 4 || phase <= -131072 || phase > 131072)
                range_errors = range_errors + 1;
        end
        mean = $itor(offset_sum) / cycles;
        check($sformatf("phase step, N %0d + %0d/65536, dither %0d", n_integer, fraction, dither),
              step_errors == 0);
        check($sformatf("y, q and modulus in range, N %0d + %0d/65536, dither %0d", n_integer, fraction, dither),
              range_errors == 0);
    endtask

    // from a restart out of count mode the phase word is the divider's own phase,
    // the sum of (modulus - N) over the edges since the restart
    task automatic restart(input integer n_integer, input integer fraction, input integer cycles);
        integer phase_sum;
        integer errors;
        mode_word = 2'd1;
        load(n_integer, fraction, 1'b0);
        repeat (4) @(posedge clk_div);
        mode_word = 2'd0;
        load(n_integer, fraction, 1'b0);
        phase_sum = (modulus - n_integer) * 131072 - 2 * fraction;
        errors = phase != phase_sum;
        for (int cycle = 1; cycle < cycles; cycle++) begin
            @(posedge clk_div);
            #1;
            phase_sum = phase_sum + (modulus - n_integer) * 131072 - 2 * fraction;
            if (phase != phase_sum)
                errors = errors + 1;
        end
        check($sformatf("phase word from a restart, N %0d + %0d/65536", n_integer, fraction), errors == 0);
    endtask

    localparam integer CYCLES = 8192;

    integer words[0:6][0:1] = '{'{11, 16'hfd71}, '{6, 0}, '{12, 0}, '{11, 16'hffff}, '{7, 16'h4000},
                               '{9, 16'h8001}, '{6, 16'h0003}};

    initial begin
        real mean;
        real fraction;

        rst_n = 1'b0;
        #12 rst_n = 1'b1;
        repeat (3) @(posedge clk_div);

        check("modulus is the reset N before the first edge", modulus == 4'd12);

        for (int index = 0; index < 7; index++)
            for (int dither = 0; dither < 2; dither++) begin
                run(words[index][0], words[index][1], dither[0], CYCLES, mean);
                fraction = words[index][1] / 65536.0;
                check($sformatf("mean y %.6f for fraction %.6f, dither %0d", mean, fraction, dither),
                      mean - fraction < 3.0 / CYCLES && fraction - mean < 3.0 / CYCLES);
            end

        restart(11, 16'hfd71, 2000);
        restart(7, 16'h8001, 2000);
        restart(6, 16'h0003, 2000);

        // one known answer: a quarter gives 2048 carries in 8192 edges
        run(7, 16'h4000, 1'b0, CYCLES, mean);
        check($sformatf("mean y %.6f for a quarter", mean), mean == 0.25);

        $display("mash: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "mash test failed");
        $finish;
    end

endmodule
