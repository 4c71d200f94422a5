module barley_arith (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        divide,
    input  logic [47:0] operand_a,
    input  logic [31:0] operand_b,
    output logic        busy,
    output logic [47:0] result
);

    // one bit a cycle: a x b on 24 bits each, or a / b with a 48-bit quotient
    logic [5:0]  steps;
    logic        dividing;
    logic [47:0] shifted;
    logic [31:0] factor;
    logic [31:0] remainder;
    logic [32:0] trial;

    assign trial = {remainder, shifted[47]} - {1'b0, factor};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            steps     <= 6'd0;
            busy      <= 1'b0;
            dividing  <= 1'b0;
            shifted   <= 48'd0;
            factor    <= 32'd0;
            remainder <= 32'd0;
            result    <= 48'd0;
        end else if (start) begin
            busy      <= 1'b1;
            dividing  <= divide;
            steps     <= divide ? 6'd48 : 6'd24;
            shifted   <= divide ? operand_a : {24'd0, operand_a[23:0]};
            factor    <= operand_b;
            remainder <= 32'd0;
            result    <= 48'd0;
        end else if (busy) begin
            steps <= steps - 6'd1;
            busy  <= steps != 6'd1;
            if (dividing) begin
                shifted <= shifted << 1;
                if (!trial[32]) begin
                    remainder <= trial[31:0];
                    result    <= {result[46:0], 1'b1};
                end else begin
                    remainder <= {remainder[30:0], shifted[47]};
                    result    <= {result[46:0], 1'b0};
                end
            end else begin
                shifted <= shifted << 1;
                factor  <= factor >> 1;
                if (factor[0])
                    result <= result + shifted;
            end
        end

endmodule
