module barley_loop #(
    parameter logic [4:0] RESET_BAND = 5'd16,
    parameter logic [9:0] RESET_DAC  = 10'd512
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               loop_enable,
    input  logic               start_dither_enable,
    input  logic               dac_override,
    input  logic [4:0]         band_setting,
    input  logic [9:0]         dac_start,
    input  logic [15:0]        tc,
    input  logic [15:0]        gp,
    input  logic [15:0]        gi,
    input  logic [15:0]        gd,

    input  logic signed [18:0] phase,

    input  logic [11:0]        fine,
    input  logic [4:0]         coarse_a,
    input  logic [4:0]         coarse_b,
    input  logic               done,
    output logic               bank,
    output logic [2:0]         dith,

    output logic [4:0]         band,
    output logic [9:0]         dac,
    output logic               lock,
    output logic               missing_stop,
    output logic               lock_lost
);

    localparam logic signed [37:0] DAC_TOP = 38'sd1023 <<< 16;

    logic loop_active;

    assign loop_active = loop_enable && !dac_override;

    // conversion start: bank toggle, dither word, phase of the coming stop
    logic [14:0]        dither_lfsr;
    logic [14:0]        dither_lfsr_next;
    logic               started;
    logic signed [18:0] start_phase;
    logic [2:0]         start_dither;

    function automatic logic [14:0] advance(input logic [14:0] state);
        return {state[13:0], state[14] ^ state[13]};
    endfunction

    // three shifts a cycle so that successive words do not share bits
    assign dither_lfsr_next = advance(advance(advance(dither_lfsr)));

    // the phase word changes only at divided edges, so in lock it has settled at least 5 ns before
    // this edge and holds until the stop of the conversion that this edge starts
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bank         <= 1'b0;
            dither_lfsr  <= 15'd1;
            dith         <= 3'd0;
            started      <= 1'b0;
            start_phase  <= 19'sd0;
            start_dither <= 3'd0;
        end else begin
            bank         <= ~bank;
            dither_lfsr  <= dither_lfsr_next;
            dith         <= start_dither_enable ? dither_lfsr_next[2:0] : 3'd0;
            started      <= loop_active;
            start_phase  <= phase;
            start_dither <= dith;
        end

    // expected code Tc * (2 + q) + Gd * d, ready at the capture edge
    logic [18:0]        phase_offset;
    logic [34:0]        phase_product;
    logic [17:0]        phase_codes;
    logic signed [19:0] dither_codes;
    logic signed [20:0] expected_next;
    logic signed [20:0] expected;

    assign phase_offset  = $unsigned(start_phase) + 19'd262144;
    assign phase_product = tc * phase_offset;
    assign phase_codes   = 18'((phase_product + 35'd65536) >> 17);
    assign dither_codes  = 20'($signed(gd) * $signed({1'b0, start_dither}));
    assign expected_next = $signed({3'b000, phase_codes}) + dither_codes;

    // capture of the bank loaded by the previous conversion
    logic [11:0] captured_fine;
    logic [4:0]  captured_coarse_a;
    logic [4:0]  captured_coarse_b;
    logic        captured_done;
    logic        captured_valid;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            expected          <= 21'sd0;
            captured_fine     <= 12'd0;
            captured_coarse_a <= 5'd0;
            captured_coarse_b <= 5'd0;
            captured_done     <= 1'b0;
            captured_valid    <= 1'b0;
        end else begin
            expected          <= expected_next;
            captured_fine     <= fine;
            captured_coarse_a <= coarse_a;
            captured_coarse_b <= coarse_b;
            captured_done     <= done;
            captured_valid    <= started && loop_active;
        end

    // phase error in codes, 8 fractional bits
    logic [9:0]         code;
    logic signed [20:0] error;
    logic               measured;

    barley_tdc_decode decode (
        .fine    (captured_fine),
        .coarse_a(captured_coarse_a),
        .coarse_b(captured_coarse_b),
        .code    (code)
    );

    assign error    = $signed({3'b000, code, 8'd0}) - expected;
    assign measured = captured_valid && captured_done;

    // pi filter, integral with 16 fractional bits
    logic signed [37:0] integral;
    logic signed [37:0] proportional;
    logic signed [37:0] increment;
    logic signed [37:0] sum;
    logic signed [37:0] integral_next;
    logic [9:0]         dac_next;
    logic [9:0]         integral_code;

    assign proportional = ($signed({1'b0, gp}) * 38'(error)) >>> 4;
    assign increment    = ($signed({1'b0, gi}) * 38'(error)) >>> 8;
    assign sum          = integral + proportional;

    always_comb begin
        if (sum < 0)
            dac_next = 10'd0;
        else if (sum + 38'sd32768 > DAC_TOP)
            dac_next = 10'd1023;
        else
            dac_next = 10'((sum + 38'sd32768) >>> 16);

        // anti-windup: no integration further into a rail
        integral_next = integral;
        if (!(sum > DAC_TOP && increment > 0) && !(sum < 0 && increment < 0))
            integral_next = integral + increment;
        if (integral_next < 0)
            integral_next = 38'sd0;
        else if (integral_next > DAC_TOP)
            integral_next = DAC_TOP;
    end

    assign integral_code = 10'((integral + 38'sd32768) >>> 16);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integral <= $signed({12'd0, RESET_DAC, 16'd0});
            dac      <= RESET_DAC;
            band     <= RESET_BAND;
        end else begin
            band <= band_setting;
            if (!loop_active) begin
                integral <= $signed({12'd0, dac_start, 16'd0});
                dac      <= dac_start;
            end else if (measured) begin
                integral <= integral_next;
                dac      <= dac_next;
            end else begin
                dac      <= integral_code;
            end
        end

    // lock detector
    logic [19:0] error_magnitude;
    logic        error_small;
    logic        error_large;
    logic [5:0]  good_count;
    logic [3:0]  bad_count;
    logic        missed_last;

    assign error_magnitude = error[20] ? 20'(-error) : 20'(error);
    assign error_small     = error_magnitude < 20'd512;
    assign error_large     = error_magnitude > {6'd0, tc[15:2]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lock         <= 1'b0;
            good_count   <= 6'd0;
            bad_count    <= 4'd0;
            missed_last  <= 1'b0;
            missing_stop <= 1'b0;
            lock_lost    <= 1'b0;
        end else begin
            missing_stop <= 1'b0;
            lock_lost    <= 1'b0;

            if (!loop_active) begin
                lock        <= 1'b0;
                good_count  <= 6'd0;
                bad_count   <= 4'd0;
                missed_last <= 1'b0;
            end else if (captured_valid && !captured_done) begin
                missing_stop <= 1'b1;
                missed_last  <= 1'b1;
                good_count   <= 6'd0;
                if (missed_last && lock) begin
                    lock      <= 1'b0;
                    lock_lost <= 1'b1;
                end
            end else if (measured) begin
                missed_last <= 1'b0;

                if (!error_small)
                    good_count <= 6'd0;
                else if (good_count != 6'd63)
                    good_count <= good_count + 6'd1;
                else
                    lock <= 1'b1;

                if (!error_large)
                    bad_count <= 4'd0;
                else if (bad_count != 4'd15)
                    bad_count <= bad_count + 4'd1;
                else if (lock) begin
                    lock      <= 1'b0;
                    lock_lost <= 1'b1;
                end
            end
        end

endmodule
