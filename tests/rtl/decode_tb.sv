`timescale 1ns/1ps

module decode_tb;

    logic [11:0] fine;
    logic [4:0]  coarse_a;
    logic [4:0]  coarse_b;
    logic [4:0]  position;
    logic [4:0]  period;
    logic [9:0]  code;

    barley_tdc_decode decode (
        .fine    (fine),
        .coarse_a(coarse_a),
        .coarse_b(coarse_b),
        .position(position),
        .period  (period),
        .code    (code)
    );

    integer passed = 0;
    integer failed = 0;

    task automatic expect_code(input logic [11:0] f, input logic [4:0] a, input logic [4:0] b,
                               input integer expected);
        fine = f;
        coarse_a = a;
        coarse_b = b;
        #1;
        if (code === expected[9:0] && position === 5'(expected % 24) && period === 5'(expected / 24)) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            if (failed <= 10)
                $display("FAIL fine %b coarse_a %0d coarse_b %0d: code %0d, expected %0d",
                         f, a, b, code, expected);
        end
    endtask

    function automatic logic [11:0] fine_word(input integer position);
        for (int k = 0; k < 12; k++)
            fine_word[k] = position >= k && position < k + 12;
    endfunction

    initial begin
        // known answers
        expect_code(12'h001, 5'd9,  5'd3,  72);
        expect_code(12'h000, 5'd9,  5'd5,  119);
        expect_code(12'hfff, 5'd1,  5'd9,  11);
        expect_code(12'hffe, 5'd1,  5'd9,  12);
        expect_code(12'h07f, 5'd0,  5'd9,  750);
        expect_code(12'h000, 5'd9,  5'd0,  767);
        expect_code(12'h001, 5'd9,  5'd0,  0);
        expect_code(12'h800, 5'd3,  5'd3,  70);

        // every period and position, with the counter that is not read at both of its unsettled values
        for (int period = 0; period < 32; period++)
            for (int position = 0; position < 24; position++)
                for (int late = 0; late < 2; late++) begin
                    integer count_a;
                    integer count_b;
                    count_a = period + 1;
                    count_b = position >= 12 ? period + 1 : period;
                    if (position <= 5)
                        count_a = period + late;
                    else if (position >= 18)
                        count_a = period + 1 + late;
                    else
                        count_b = period + late;
                    expect_code(fine_word(position), count_a[4:0], count_b[4:0], 24 * period + position);
                end

        $display("decode: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "decode test failed");
        $finish;
    end

endmodule
