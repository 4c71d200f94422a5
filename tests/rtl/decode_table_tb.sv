`timescale 1ns/1ps

module decode_table_tb;

    logic [11:0] fine;
    logic [4:0]  position;
    logic [4:0]  period;
    logic [9:0]  code;
    logic        disagreement;

    barley_tdc_decode decode (
        .fine        (fine),
        .coarse_a    (5'd3),
        .coarse_b    (5'd2),
        .position    (position),
        .period      (period),
        .code        (code),
        .disagreement(disagreement)
    );

    initial begin
        for (int word = 0; word < 4096; word++) begin
            fine = 12'(word);
            #1;
            $display("%0d %0d %0d", word, position, disagreement);
        end
        $finish;
    end

endmodule
