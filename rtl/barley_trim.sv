module barley_trim (
    input  logic               clk,
    input  logic               rst_n,

    input  logic [15:0]        tc,
    input  logic               tc_load,
    input  logic               tc_trim,

    input  logic               measured,
    input  logic               active,
    input  logic signed [10:0] error_limited,
    input  logic [11:0]        phase_low,
    input  logic               phase_carry,
    input  logic signed [21:0] error,
    input  logic               error_large,
    input  logic               dither_high,
    input  logic [3:0]         tc_step_shift,
    input  logic [3:0]         gd_step_shift,

    output logic [15:0]        tc_trimmed,
    output logic signed [15:0] gd_step,
    output logic               trimmed
);

    logic [5:0]         phase_rounded;
    logic [2:0][6:0]    phase_word;
    logic signed [10:0] trim_error;
    logic signed [24:0] tc_step;
    logic [11:0]        tc_fraction;
    logic [27:0]        tc_sum;
    logic signed [17:0] tc_product;
    logic signed [15:0] gd_term;
    logic [1:0]         trim_valid;

    // q = c2 - a1 to 1/32, taken at the conversion start and delayed to meet its error
    assign phase_rounded = 6'(({1'b0, phase_low} + 13'd64) >> 7);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            phase_word <= '0;
        else
            phase_word <= {phase_word[1:0], phase_carry ? 7'd32 - {1'b0, phase_rounded} : -{1'b0, phase_rounded}};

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
            tc_product <= trim_error * $signed(phase_word[2]);
            tc_step    <= $signed({tc_product, 7'd0}) >>> tc_step_shift;
            // an error beyond the loss threshold is pull-in or a slip, and its steps walked Gd
            // to -22 codes while a fractional closure pulled in, so the Gd trim skips it
            if (error_large)
                gd_term <= 16'sd0;
            else
                gd_term <= dither_high ? 16'(error >>> gd_step_shift) : -16'(error >>> gd_step_shift);
            gd_step    <= gd_term;
        end

    assign trimmed = trim_valid[1] && active;

    // the loop holds the top 16 bits of Tc, which the presets load by name, and the 12
    // bits below them are kept here
    assign tc_sum     = {tc, tc_fraction} + 28'(tc_step);
    assign tc_trimmed = tc_sum[27:12];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            tc_fraction <= 12'd0;
        else if (tc_load)
            tc_fraction <= 12'd0;
        else if (tc_trim && trimmed)
            tc_fraction <= tc_sum[11:0];

endmodule
