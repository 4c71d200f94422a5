module barley_arith (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        divide,
    input  logic [47:0] operand_a,
    input  logic [23:0] operand_b,
    output logic        busy,
    output logic [47:0] result
);

    // one bit a cycle: a x b on 24 bits each, or a / b with a 48-bit quotient and a
    // divisor below 2^24
    logic [5:0]  steps;
    logic        dividing;
    logic [47:0] numerator;
    logic [23:0] factor;
    logic [23:0] remainder;
    logic [24:0] trial;
    logic [24:0] partial;

    assign trial   = {remainder, numerator[47]} - {1'b0, factor};
    assign partial = {1'b0, result[47:24]} + (result[0] ? {1'b0, factor} : 25'd0);

    // the request is registered first and the operands on every cycle, so that start
    // drives two flops rather than every operand register
    logic        requested;
    logic        request_divide;
    logic [47:0] request_a;
    logic [23:0] request_b;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            requested      <= 1'b0;
            request_divide <= 1'b0;
            request_a      <= 48'd0;
            request_b      <= 24'd0;
        end else begin
            requested      <= start;
            request_divide <= divide;
            request_a      <= operand_a;
            request_b      <= operand_b;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            steps     <= 6'd0;
            busy      <= 1'b0;
            dividing  <= 1'b0;
            numerator <= 48'd0;
            factor    <= 24'd0;
            remainder <= 24'd0;
            result    <= 48'd0;
        end else if (start) begin
            busy <= 1'b1;
        end else if (requested) begin
            dividing  <= request_divide;
            steps     <= request_divide ? 6'd48 : 6'd24;
            numerator <= request_a;
            factor    <= request_divide ? request_b : request_a[23:0];
            remainder <= 24'd0;
            result    <= request_divide ? 48'd0 : {24'd0, request_b};
        end else if (busy) begin
            steps <= steps - 6'd1;
            busy  <= steps != 6'd1;
            if (dividing) begin
                numerator <= numerator << 1;
                if (!trial[24]) begin
                    remainder <= trial[23:0];
                    result    <= {result[46:0], 1'b1};
                end else begin
                    remainder <= {remainder[22:0], numerator[47]};
                    result    <= {result[46:0], 1'b0};
                end
            end else begin
                result <= {partial, result[23:1]};
            end
        end

endmodule
