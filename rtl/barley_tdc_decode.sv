module barley_tdc_decode (
    input  logic [11:0] fine,
    input  logic [4:0]  coarse_a,
    input  logic [4:0]  coarse_b,
    output logic [4:0]  position,
    output logic [4:0]  period,
    output logic [9:0]  code
);

    // transition encoder over the cyclic code
    logic [10:0] transition;
    logic [3:0]  index;
    logic        flat;

    assign transition = fine[10:0] ^ fine[11:1];
    assign flat       = ~|transition;

    always_comb begin
        index = 4'd0;
        for (int k = 0; k < 11; k++)
            if (transition[k])
                index = index | 4'(k);
    end

    always_comb
        if (fine[0])
            position = flat ? 5'd11 : {1'b0, index};
        else
            position = flat ? 5'd23 : {1'b0, index} + 5'd12;

    // counter that was quiet at the stop
    always_comb
        if (position >= 5'd6 && position <= 5'd17)
            period = coarse_a - 5'd1;
        else if (position >= 5'd18)
            period = coarse_b - 5'd1;
        else
            period = coarse_b;

    assign code = {period, 4'd0} + {1'b0, period, 3'd0} + {5'd0, position};

endmodule
