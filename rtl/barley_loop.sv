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
    input  logic               integral_fast,
    input  logic [3:0]         lock_shift,
    input  logic [3:0]         loss_shift,
    input  logic               start_dither_enable,
    input  logic               inl_enable,
    input  logic [47:0][12:0]  inl_table,

    // the five low bits are not sampled, see stage 1
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [16:0]        first_accumulator,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               second_carry,

    input  logic [11:0]        fine,
    input  logic [4:0]         coarse_a,
    input  logic [4:0]         coarse_b,
    input  logic               done,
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
    output logic               conversion_disagreement,
    output logic signed [21:0] error,
    output logic               error_valid
);

    localparam logic signed [27:0] INTEGRAL_TOP = (28'sd1024 <<< 16) - 28'sd1;
    localparam logic [15:0]        RESET_TC = 16'h2a00;
    localparam integer             BOOST_CYCLES = 200;
    localparam logic [15:0]        RESET_GD = 16'hffc0;

    // conversion start: dither word, phase of the coming stop
    logic [14:0]        dither_lfsr;
    logic [14:0]        dither_lfsr_next;
    logic               started;
    logic               started_cancel;
    logic [11:0]        start_accumulator;
    logic               start_carry;
    logic [2:0]         start_dither;

    function automatic logic [14:0] advance(input logic [14:0] state);
        return {state[13:0], state[14] ^ state[13]};
    endfunction

    assign dither_lfsr_next = advance(advance(advance(dither_lfsr)));

    // the divider registers change only at divided edges, which in lock come at least
    // 3 ns before this edge and hold until the stop of the conversion it starts, so they
    // are sampled with no logic in front of the flops
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dither_lfsr    <= 15'd1;
            dith           <= 3'd0;
            started        <= 1'b0;
            started_cancel <= 1'b0;
            start_accumulator <= 12'd0;
            start_carry       <= 1'b0;
            start_dither      <= 3'd0;
        end else begin
            dither_lfsr    <= dither_lfsr_next;
            dith           <= start_dither_enable ? dither_lfsr_next[2:0] : 3'd0;
            started        <= closed;
            started_cancel <= cancel;
            start_accumulator <= first_accumulator[16:5];
            start_carry       <= second_carry;
            start_dither      <= dith;
        end

    // local copies of the slowly changing words, a cycle late, so that each drives
    // few loads
    logic [15:0] tc_copy;
    logic [15:0] gp_copy;
    logic [15:0] lock_threshold;
    logic [15:0] loss_threshold;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tc_copy        <= RESET_TC;
            gp_copy        <= 16'd0;
            lock_threshold <= 16'd0;
            loss_threshold <= 16'd0;
        end else begin
            tc_copy        <= tc;
            gp_copy        <= gp;
            lock_threshold <= tc >> lock_shift;
            loss_threshold <= tc >> loss_shift;
        end

    // stage 1: capture, and Tc a1 in two halves, with q = c2 - a1; the five low bits
    // of a1 are dropped, at most 0.03 codes with the longest period
    logic [21:0]        part_high;
    logic [21:0]        part_low;
    logic signed [19:0] dither_codes;
    logic               carry_1;
    logic [11:0]        captured_fine;
    logic [4:0]         captured_coarse_a;
    logic [4:0]         captured_coarse_b;
    logic               captured_done;
    logic               valid_1;
    logic               cancel_1;
    logic               dither_high_1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            part_high         <= 22'd0;
            part_low          <= 22'd0;
            dither_codes      <= 20'sd0;
            carry_1           <= 1'b0;
            captured_fine     <= 12'd0;
            captured_coarse_a <= 5'd0;
            captured_coarse_b <= 5'd0;
            captured_done     <= 1'b0;
            valid_1           <= 1'b0;
            cancel_1          <= 1'b0;
            dither_high_1     <= 1'b0;
        end else begin
            part_high         <= tc_copy * start_accumulator[11:6];
            part_low          <= tc_copy * start_accumulator[5:0];
            dither_codes      <= gd * $signed({1'b0, start_dither});
            carry_1           <= start_carry;
            captured_fine     <= fine;
            captured_coarse_a <= coarse_a;
            captured_coarse_b <= coarse_b;
            captured_done     <= done;
            valid_1           <= started;
            cancel_1          <= started_cancel;
            dither_high_1     <= start_dither[2];
        end

    // stage 2: decode with the INL table, and the expected code
    logic [4:0]  position;
    logic [4:0]  period;
    logic [9:0]  code;
    logic        first_lap;
    logic        disagreement;
    logic [12:0] later_entry;
    logic [12:0] first_entry;
    logic [12:0] table_entry;
    logic [27:0] accumulator_product;
    logic [17:0] phase_base;
    logic [17:0] phase_correction;
    logic signed [21:0] expected_cancelled;
    logic signed [21:0] expected_plain;

    barley_tdc_decode decode (
        .fine        (captured_fine),
        .coarse_a    (captured_coarse_a),
        .coarse_b    (captured_coarse_b),
        .position    (position),
        .period      (period),
        .code        (code),
        .disagreement(disagreement)
    );

    assign first_lap = period == 5'd0;

    // one-hot select, which maps to a shallow and-or tree rather than a shifter
    always_comb begin
        later_entry = 13'd0;
        first_entry = 13'd0;
        for (int k = 0; k < 24; k++)
            if (position == 5'(k)) begin
                later_entry = later_entry | inl_table[k];
                first_entry = first_entry | inl_table[k + 24];
            end
    end

    assign table_entry = first_lap ? first_entry : later_entry;

    assign accumulator_product = {part_high, 6'd0} + {6'd0, part_low};
    assign phase_base          = carry_1 ? {2'b00, tc_copy} + {1'b0, tc_copy, 1'b0} : {1'b0, tc_copy, 1'b0};
    assign phase_correction    = 18'((accumulator_product + 28'd2048) >> 12);
    assign expected_cancelled  = $signed({4'd0, phase_base}) - $signed({4'd0, phase_correction})
                               + 22'(dither_codes);
    assign expected_plain      = $signed({5'd0, tc_copy, 1'b0}) + 22'(dither_codes);

    logic [9:0]         measured_period;
    logic [12:0]        measured_entry;
    logic signed [21:0] expected;
    logic               valid_2;
    logic               done_2;
    logic               cancel_2;
    logic               dither_high_2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            measured_period         <= 10'd0;
            measured_entry          <= 13'd0;
            expected                <= 22'sd0;
            valid_2                 <= 1'b0;
            done_2                  <= 1'b0;
            cancel_2                <= 1'b0;
            dither_high_2           <= 1'b0;
            conversion_valid        <= 1'b0;
            conversion_code         <= 10'd0;
            conversion_position     <= 5'd0;
            conversion_first_lap    <= 1'b0;
            conversion_disagreement <= 1'b0;
        end else begin
            measured_period         <= 10'(period * 5'd24);
            measured_entry          <= inl_enable ? table_entry : {position, 8'd128};
            expected                <= cancel_1 ? expected_cancelled : expected_plain;
            valid_2                 <= valid_1;
            done_2                  <= captured_done;
            cancel_2                <= cancel_1;
            dither_high_2           <= dither_high_1;
            conversion_valid        <= captured_done;
            conversion_code         <= code;
            conversion_position     <= position;
            conversion_first_lap    <= first_lap;
            conversion_disagreement <= captured_done && disagreement;
        end

    // stage 3: error, saturated at 64 codes with 4 fractional bits for the product
    logic signed [21:0] error_next;
    logic signed [10:0] error_limited;
    logic signed [10:0] error_saturated;
    logic               valid_3;
    logic               done_3;
    logic               cancel_3;
    logic               dither_high_3;

    // a table entry holds the centre of its position, half a code above the code
    assign error_next = $signed({4'd0, measured_period, 8'd0}) + $signed({9'd0, measured_entry}) - 22'sd128
                      - expected;

    always_comb
        if (error_next > 22'sd16383)
            error_limited = 11'sd1023;
        else if (error_next < -22'sd16383)
            error_limited = -11'sd1023;
        else
            error_limited = 11'(error_next >>> 4);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            error            <= 22'sd0;
            error_saturated  <= 11'sd0;
            valid_3          <= 1'b0;
            done_3           <= 1'b0;
            cancel_3         <= 1'b0;
            dither_high_3    <= 1'b0;
        end else begin
            error            <= error_next;
            error_saturated  <= error_limited;
            valid_3          <= valid_2;
            done_3           <= done_2;
            cancel_3         <= cancel_2;
            dither_high_3    <= dither_high_2;
        end

    assign error_valid = done_3;

    // stage 4: the single product P = Gp sat(e), in two halves that stage 5 adds
    logic signed [22:0] product_high;
    logic [22:0]        product_low;
    logic               valid_4;
    logic               done_4;
    logic               cancel_4;
    logic               saturated_4;
    logic               limited_4;
    logic signed [13:0] error_previous;
    logic               error_growing;

    assign error_growing = error[21] ? error[21:8] < error_previous : error[21:8] > error_previous;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            error_previous <= 14'sd0;
        else
            error_previous <= error[21:8];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            product_high <= 23'sd0;
            product_low  <= 23'd0;
            valid_4      <= 1'b0;
            done_4       <= 1'b0;
            cancel_4     <= 1'b0;
            saturated_4  <= 1'b0;
            limited_4    <= 1'b0;
        end else begin
            product_high <= $signed({1'b0, gp_copy}) * $signed(error_saturated[10:6]);
            product_low  <= gp_copy * error_saturated[5:0];
            valid_4      <= valid_3;
            done_4       <= done_3;
            cancel_4     <= cancel_3;
            saturated_4  <= error_growing && (error[21] ? error < -22'sd16383 : error > 22'sd16383);
            limited_4    <= error[21] ? error < -22'sd16383 : error > 22'sd16383;
        end

    // stage 5: integrate and clamp, integral with 16 fractional bits
    logic signed [27:0] integral;
    logic [5:0]         remainder;
    logic signed [27:0] shaped;
    logic signed [11:0] sum;
    logic signed [27:0] integral_sum;
    logic signed [27:0] integral_next;
    logic [9:0]         dac_next;
    logic               measured;
    logic               rail_high;
    logic               rail_low;
    logic               rising;

    // both sums in one adder tree each; the increment is P shifted right by 7, or by 6; the
    // clamps test the top bits alone, which holds the integrator below 1024 codes
    assign measured     = closed && valid_4 && done_4;

    // the word carries the top six bits of the fraction the last word dropped, because a word
    // rounded alone toggles in a pattern locked to the fraction, a tone of a few MHz; sixteen
    // bits lengthen this adder tree
    assign shaped       = integral + (28'(product_high) <<< 6) + $signed({5'd0, product_low})
                        + $signed({12'd0, remainder, 10'd0});
    assign sum          = 12'(shaped >>> 16);

    // for 200 cycles after a retune the integral takes P / 64, and P / 16 while e is saturated
    // and growing, so the feed-forward's residual is pulled in before loss is judged again
    logic [7:0] boost_timer;
    logic       boost;
    logic       snapped;
    logic       snap;
    logic       hold;

    assign boost = boost_timer != 8'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            boost_timer <= 8'd0;
        else if (integral_load && holdoff)
            boost_timer <= 8'(BOOST_CYCLES);
        else if (boost)
            boost_timer <= boost_timer - 8'd1;

    // when a saturated e first turns in the boost the DCO is at the new frequency, so the
    // integral takes the registered word once and holds while e stays saturated, to stop the
    // windup that overshot
    assign snap = measured && cancel_4 && boost && limited_4 && !saturated_4 && !snapped;
    assign hold = boost && limited_4 && snapped;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            snapped <= 1'b0;
        else if (integral_load || !boost)
            snapped <= 1'b0;
        else if (snap)
            snapped <= 1'b1;

    assign integral_sum = boost && saturated_4
                                        ? integral + 28'(product_high <<< 2) + $signed({9'd0, product_low[22:4]})
                        : boost || integral_fast
                                        ? integral + 28'(product_high) + $signed({11'd0, product_low[22:6]})
                                        : integral + 28'(product_high >>> 1) + $signed({12'd0, product_low[22:7]});
    assign rising       = !product_high[22];

    always_comb begin
        if (sum[11])
            dac_next = 10'd0;
        else if (sum[10])
            dac_next = 10'd1023;
        else
            dac_next = sum[9:0];

        if (integral_sum[27])
            integral_next = 28'sd0;
        else if (integral_sum[26])
            integral_next = INTEGRAL_TOP;
        else
            integral_next = integral_sum;
    end

    assign integral_code = 14'((integral + 28'sd2048) >>> 12);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integral  <= $signed({2'd0, RESET_DAC, 16'd0});
            remainder <= 6'h20;
            dac       <= RESET_DAC;
            rail_high <= 1'b0;
            rail_low  <= 1'b0;
        end else begin
            // no integration further into a rail, judged on the previous sum
            if (integral_load)
                integral <= $signed({2'd0, integral_load_value, 12'd0});
            else if (snap)
                integral <= $signed({2'd0, dac, 16'd0});
            else if (hold)
                integral <= integral;
            else if (measured && cancel_4 && !(rail_high && rising) && !(rail_low && !rising))
                integral <= integral_next;

            if (measured) begin
                remainder <= shaped[15:10];
                rail_high <= !sum[11] && sum[10];
                rail_low  <= sum[11];
            end

            if (!closed)
                dac <= dac_open;
            else if (measured)
                dac <= dac_next;
            else
                dac <= 10'((integral + 28'sd32768) >>> 16);
        end

    // background trims: Tc from the correlation of e with q, Gd from e with the dither
    logic [15:0]        tc_trimmed;
    logic signed [15:0] gd_step;
    logic               trimmed;

    // error against the lock and loss thresholds
    logic [20:0] error_magnitude;
    logic        error_small;
    logic        error_large;

    assign error_magnitude = error[21] ? 21'(-error) : 21'(error);
    assign error_small     = error_magnitude < {5'd0, lock_threshold};
    assign error_large     = error_magnitude > {5'd0, loss_threshold};

    barley_trim trim (
        .clk          (clk),
        .rst_n        (rst_n),
        .tc           (tc),
        .tc_load      (tc_load),
        .tc_trim      (tc_trim),
        .measured     (valid_3 && done_3 && cancel_3),
        .active       (closed && cancel),
        .error_limited(error_limited),
        .phase_low    (start_accumulator),
        .phase_carry  (start_carry),
        .error        (error),
        .error_large  (error_large),
        .dither_high  (dither_high_3),
        .tc_step_shift(tc_step_shift),
        .gd_step_shift(gd_step_shift),
        .tc_trimmed   (tc_trimmed),
        .gd_step      (gd_step),
        .trimmed      (trimmed)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tc <= RESET_TC;
            gd <= RESET_GD;
        end else begin
            if (tc_load)
                tc <= tc_load_value;
            else if (tc_trim && trimmed)
                tc <= tc_trimmed;

            if (gd_load)
                gd <= gd_load_value;
            else if (gd_learn && trimmed && start_dither_enable)
                gd <= gd + gd_step;
        end

    // lock detector, thresholds scaled by Tc
    logic [5:0]  good_count;
    logic [3:0]  bad_count;
    logic        missed_last;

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

                // a pull-in that is still closing during the boost does not count as a loss
                if (!error_large || holdoff || boost && !error_growing)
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
