module barley_trim (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               measured,
    input  logic               active,
    input  logic signed [10:0] error_limited,
    input  logic signed [6:0]  phase_word,
    input  logic signed [21:0] error,
    input  logic               dither_high,
    input  logic [3:0]         tc_step_shift,
    input  logic [3:0]         gd_step_shift,

    output logic signed [24:0] tc_step,
    output logic signed [15:0] gd_step,
    output logic               trimmed
);

    logic signed [10:0] trim_error;
    logic signed [17:0] tc_product;
    logic signed [15:0] gd_term;
    logic [1:0]         trim_valid;

    // the Tc trim weighs e by q to 1/32 and runs 16 times slower than the Gd trim. With
    // the sign of q alone, a fraction near an integer or a half keeps q on one side for
    // thousands of cycles, and the trim follows the loop's own residue into a limit cycle.
    // trim_error has its own flops to keep this multiplier off the Gp product's path
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim_valid <= 2'd0;
            trim_error <= 11'sd0;
            tc_product <= 18'sd0;
            tc_step    <= 25'sd0;
            gd_term    <= 16'sd0;
            gd_step    <= 16'sd0;
        end else begin
            trim_valid <= {trim_valid[0] && active, measured && active};
            trim_error <= error_limited;
            tc_product <= trim_error * phase_word;
            tc_step    <= $signed({tc_product, 7'd0}) >>> tc_step_shift;
            gd_term    <= dither_high ? 16'(error >>> gd_step_shift) : -16'(error >>> gd_step_shift);
            gd_step    <= gd_term;
        end

    assign trimmed = trim_valid[1] && active;

endmodule
