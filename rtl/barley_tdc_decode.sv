module barley_tdc_decode (
    input  logic [11:0] fine,
    input  logic [4:0]  coarse_a,
    input  logic [4:0]  coarse_b,
    output logic [9:0]  code
);

    logic [3:0] ones;
    logic [4:0] position;
    logic [4:0] period;

    assign ones = 4'($countones(fine));

    // ring position
    assign position = fine[0] ? {1'b0, ones} - 5'd1 : 5'd23 - {1'b0, ones};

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
