module barley_loop #(
    parameter logic [9:0] RESET_DAC = 10'd512
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               closed,
    input  logic               cancel,
    input  logic               holdoff,
    input  logic [9:0]         dac_open,
    input  logic               integral_load,
    input  logic [13:0]        integral_load_value,

    input  logic               tc_load,
    input  logic [15:0]        tc_load_value,
    input  logic               tc_trim,
    input  logic [3:0]         tc_step_shift,
    input  logic               gd_load,
    input  logic [15:0]        gd_load_value,
    input  logic               gd_learn,
    input  logic [3:0]         gd_step_shift,
    input  logic [15:0]        gp,
    input  logic [3:0]         integral_shift,
    input  logic [3:0]         lock_shift,
    input  logic [3:0]         loss_shift,
    input  logic               start_dither_enable,
    input  logic               inl_enable,
    input  logic [47:0][12:0]  inl_table,

    input  logic [16:0]        first_accumulator,
    input  logic               second_carry,

    input  logic [11:0]        fine,
    input  logic [4:0]         coarse_a,
    input  logic [4:0]         coarse_b,
    input  logic               done,
    output logic               bank,
    output logic [2:0]         dith,

    output logic [9:0]         dac,
    output logic [13:0]        integral_code,
    output logic [15:0]        tc,
    output logic signed [15:0] gd,
    output logic               lock,
    output logic               lock_lost,
    output logic               missing_stop,

    output logic               conversion_valid,
    output logic [9:0]         conversion_code,
    output logic [4:0]         conversion_position,
    output logic               conversion_first_lap,
    output logic signed [21:0] error,
    output logic               error_valid
);

    localparam logic signed [27:0] DAC_TOP = 28'sd1023 <<< 16;
    localparam logic [15:0]        RESET_TC = 16'h2a00;
    localparam logic [15:0]        RESET_GD = 16'hffc0;

    // conversion start: bank toggle, dither word, phase of the coming stop
    logic [14:0]        dither_lfsr;
    logic [14:0]        dither_lfsr_next;
    logic               started;
    logic               started_cancel;
    logic signed [18:0] start_phase;
    logic [2:0]         start_dither;

    function automatic logic [14:0] advance(input logic [14:0] state);
        return {state[13:0], state[14] ^ state[13]};
    endfunction

    assign dither_lfsr_next = advance(advance(advance(dither_lfsr)));

    // the divider registers change only at divided edges, which in lock come at least
    // 3 ns before this edge and hold until the stop of the conversion it starts
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bank           <= 1'b0;
            dither_lfsr    <= 15'd1;
            dith           <= 3'd0;
            started        <= 1'b0;
            started_cancel <= 1'b0;
            start_phase    <= 19'sd0;
            start_dither   <= 3'd0;
        end else begin
            bank           <= ~bank;
            dither_lfsr    <= dither_lfsr_next;
            dith           <= start_dither_enable ? dither_lfsr_next[2:0] : 3'd0;
            started        <= closed;
            started_cancel <= cancel;
            start_phase    <= $signed({1'b0, second_carry, 17'd0}) - $signed({2'b00, first_accumulator});
            start_dither   <= dith;
        end

    // stage 1: capture, and the two halves of Tc * (2 + q)
    logic [18:0]        phase_offset;
    logic [25:0]        part_high;
    logic [24:0]        part_low;
    logic signed [19:0] dither_product;
    logic [11:0]        captured_fine;
    logic [4:0]         captured_coarse_a;
    logic [4:0]         captured_coarse_b;
    logic               captured_done;
    logic               valid_1;
    logic               cancel_1;
    logic               phase_positive_1;
    logic               dither_high_1;

    assign phase_offset = started_cancel ? $unsigned(start_phase) + 19'd262144 : 19'd262144;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            part_high         <= 26'd0;
            part_low          <= 25'd0;
            dither_product    <= 20'sd0;
            captured_fine     <= 12'd0;
            captured_coarse_a <= 5'd0;
            captured_coarse_b <= 5'd0;
            captured_done     <= 1'b0;
            valid_1           <= 1'b0;
            cancel_1          <= 1'b0;
            phase_positive_1  <= 1'b0;
            dither_high_1     <= 1'b0;
        end else begin
            part_high         <= tc * phase_offset[18:9];
            part_low          <= tc * phase_offset[8:0];
            dither_product    <= gd * $signed({1'b0, start_dither});
            captured_fine     <= fine;
            captured_coarse_a <= coarse_a;
            captured_coarse_b <= coarse_b;
            captured_done     <= done;
            valid_1           <= started;
            cancel_1          <= started_cancel;
            phase_positive_1  <= start_phase > 19'sd0;
            dither_high_1     <= start_dither[2];
        end

    // stage 2: decode with the INL table, and the expected code
    logic [4:0]  position;
    logic [4:0]  period;
    logic [9:0]  code;
    logic        first_lap;
    logic [12:0] table_entry;
    logic [34:0] phase_product;

    barley_tdc_decode decode (
        .fine    (captured_fine),
        .coarse_a(captured_coarse_a),
        .coarse_b(captured_coarse_b),
        .position(position),
        .period  (period),
        .code    (code)
    );

    assign first_lap     = period == 5'd0;
    // one-hot select, which maps to a shallow and-or tree rather than a shifter
    always_comb begin
        table_entry = 13'd0;
        for (int k = 0; k < 24; k++)
            if (position == 5'(k))
                table_entry = table_entry | (first_lap ? inl_table[k + 24] : inl_table[k]);
    end

    assign phase_product = {part_high, 9'd0} + {10'd0, part_low};

    logic signed [21:0] measured_code;
    logic signed [21:0] expected;
    logic               valid_2;
    logic               done_2;
    logic               cancel_2;
    logic               phase_positive_2;
    logic               dither_high_2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            measured_code        <= 22'sd0;
            expected             <= 22'sd0;
            valid_2              <= 1'b0;
            done_2               <= 1'b0;
            cancel_2             <= 1'b0;
            phase_positive_2     <= 1'b0;
            dither_high_2        <= 1'b0;
            conversion_valid     <= 1'b0;
            conversion_code      <= 10'd0;
            conversion_position  <= 5'd0;
            conversion_first_lap <= 1'b0;
        end else begin
            if (inl_enable)
                measured_code <= $signed({4'd0, 10'(period * 5'd24), 8'd0}) + $signed({9'd0, table_entry})
                               - 22'sd128;
            else
                measured_code <= $signed({4'd0, code, 8'd0});
            expected             <= $signed({4'd0, 18'((phase_product + 35'd65536) >> 17)})
                                  + 22'(dither_product);
            valid_2              <= valid_1;
            done_2               <= captured_done;
            cancel_2             <= cancel_1;
            phase_positive_2     <= phase_positive_1;
            dither_high_2        <= dither_high_1;
            conversion_valid     <= captured_done;
            conversion_code      <= code;
            conversion_position  <= position;
            conversion_first_lap <= first_lap;
        end

    // stage 3: error, saturated
    logic signed [21:0] error_next;
    logic signed [15:0] error_limited;
    logic signed [15:0] error_saturated;
    logic               valid_3;
    logic               done_3;
    logic               cancel_3;
    logic               phase_positive_3;
    logic               dither_high_3;

    assign error_next = measured_code - expected;

    always_comb
        if (error_next > 22'sd32767)
            error_limited = 16'sd32767;
        else if (error_next < -22'sd32767)
            error_limited = -16'sd32767;
        else
            error_limited = 16'(error_next);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            error            <= 22'sd0;
            error_saturated  <= 16'sd0;
            valid_3          <= 1'b0;
            done_3           <= 1'b0;
            cancel_3         <= 1'b0;
            phase_positive_3 <= 1'b0;
            dither_high_3    <= 1'b0;
        end else begin
            error            <= error_next;
            error_saturated  <= error_limited;
            valid_3          <= valid_2;
            done_3           <= done_2;
            cancel_3         <= cancel_2;
            phase_positive_3 <= phase_positive_2;
            dither_high_3    <= dither_high_2;
        end

    assign error_valid = done_3;

    // stage 4: the single product P = Gp sat(e)
    logic signed [31:0] product;
    logic               valid_4;
    logic               done_4;
    logic               cancel_4;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            product  <= 32'sd0;
            valid_4  <= 1'b0;
            done_4   <= 1'b0;
            cancel_4 <= 1'b0;
        end else begin
            product  <= $signed({1'b0, gp}) * error_saturated;
            valid_4  <= valid_3;
            done_4   <= done_3;
            cancel_4 <= cancel_3;
        end

    // stage 5: integrate and clamp, integral with 16 fractional bits
    logic signed [27:0] integral;
    logic signed [27:0] proportional;
    logic signed [27:0] increment;
    logic signed [27:0] sum;
    logic signed [27:0] integral_next;
    logic [9:0]         dac_next;
    logic               measured;

    assign measured     = closed && valid_4 && done_4;
    assign proportional = 28'(product >>> 4);
    assign increment    = cancel_4 ? proportional >>> integral_shift : 28'sd0;
    assign sum          = integral + proportional;

    always_comb begin
        if (sum < 0)
            dac_next = 10'd0;
        else if (sum + 28'sd32768 > DAC_TOP)
            dac_next = 10'd1023;
        else
            dac_next = 10'((sum + 28'sd32768) >>> 16);

        // no integration further into a rail
        integral_next = integral;
        if (!(sum > DAC_TOP && increment > 0) && !(sum < 0 && increment < 0))
            integral_next = integral + increment;
        if (integral_next < 0)
            integral_next = 28'sd0;
        else if (integral_next > DAC_TOP)
            integral_next = DAC_TOP;
    end

    assign integral_code = 14'((integral + 28'sd2048) >>> 12);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integral <= $signed({2'd0, RESET_DAC, 16'd0});
            dac      <= RESET_DAC;
        end else begin
            if (integral_load)
                integral <= $signed({2'd0, integral_load_value, 12'd0});
            else if (measured)
                integral <= integral_next;

            if (!closed)
                dac <= dac_open;
            else if (measured)
                dac <= dac_next;
            else
                dac <= 10'((integral + 28'sd32768) >>> 16);
        end

    // background trims: Tc from the correlation of e with q, Gd from e with the dither
    logic signed [15:0] tc_step;
    logic signed [15:0] gd_step;
    logic               trimmed;

    assign trimmed = closed && valid_3 && done_3 && cancel_3 && cancel;
    assign tc_step = 16'(error >>> tc_step_shift);
    assign gd_step = 16'(error >>> gd_step_shift);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tc <= RESET_TC;
            gd <= RESET_GD;
        end else begin
            if (tc_load)
                tc <= tc_load_value;
            else if (tc_trim && trimmed)
                tc <= phase_positive_3 ? tc + tc_step : tc - tc_step;

            if (gd_load)
                gd <= gd_load_value;
            else if (gd_learn && trimmed && start_dither_enable)
                gd <= dither_high_3 ? gd + gd_step : gd - gd_step;
        end

    // lock detector, thresholds scaled by Tc
    logic [20:0] error_magnitude;
    logic        error_small;
    logic        error_large;
    logic [5:0]  good_count;
    logic [3:0]  bad_count;
    logic        missed_last;

    assign error_magnitude = error[21] ? 21'(-error) : 21'(error);
    assign error_small     = error_magnitude < {5'd0, tc >> lock_shift};
    assign error_large     = error_magnitude > {5'd0, tc >> loss_shift};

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

            if (!closed || !cancel) begin
                lock        <= 1'b0;
                good_count  <= 6'd0;
                bad_count   <= 4'd0;
                missed_last <= 1'b0;
            end else if (valid_3 && !done_3) begin
                missing_stop <= 1'b1;
                missed_last  <= 1'b1;
                good_count   <= 6'd0;
                if (missed_last && lock && !holdoff) begin
                    lock      <= 1'b0;
                    lock_lost <= 1'b1;
                end
            end else if (closed && valid_3 && done_3 && cancel_3) begin
                missed_last <= 1'b0;

                if (!error_small)
                    good_count <= 6'd0;
                else if (good_count != 6'd63)
                    good_count <= good_count + 6'd1;
                else
                    lock <= 1'b1;

                if (!error_large || holdoff)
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
