module barley_sequencer #(
    parameter logic [4:0] RESET_BAND      = 5'd16,
    parameter logic [9:0] RESET_DAC       = 10'd512,
    parameter logic [3:0] RESET_N_INTEGER = 4'd12
) (
    input  logic               clk,
    input  logic               clk_gated,
    input  logic               rst_n,

    input  logic               enable,
    input  logic               auto_relock,
    input  logic               mash_dither_enable,
    input  logic               integral_fast,
    input  logic [3:0]         n_integer,
    input  logic [15:0]        fraction,
    input  logic               n_commit,

    input  logic               band_override,
    input  logic [4:0]         band_value,
    input  logic               dac_override,
    input  logic [9:0]         dac_value,
    input  logic               kdco_override,
    input  logic               kdco_write,
    input  logic [15:0]        kdco_value,
    input  logic               c0_write,
    input  logic [15:0]        c0_value,
    input  logic               tc_override,
    input  logic               gain_override,
    input  logic               gp_write,
    input  logic [15:0]        gp_value,
    input  logic [3:0]         count_length,
    input  logic [3:0]         calibration_length,
    input  logic [7:0]         dac_offset,

    input  logic [13:0]        count_gray,
    output logic [3:0]         divider_n_integer,
    output logic [15:0]        divider_fraction,
    output logic               divider_dither,
    output logic [1:0]         divider_mode,
    output logic signed [3:0]  divider_adjust,
    output logic               divider_request,
    input  logic               divider_ack,

    input  logic               lock,
    input  logic               lock_lost,
    input  logic signed [21:0] error,
    input  logic               error_valid,
    input  logic [9:0]         conversion_code,
    input  logic [9:0]         window_low,
    input  logic [9:0]         window_high,
    input  logic [13:0]        integral_code,
    input  logic [15:0]        tc,

    output logic               tdc_clear,
    output logic               tdc_run,
    output logic               tdc_compute,
    input  logic               tdc_busy,
    input  logic [15:0]        tc_measured,
    input  logic [15:0]        tdc_samples,

    output logic [4:0]         band,
    output logic [9:0]         dac_open,
    output logic               closed,
    output logic               cancel,
    output logic               holdoff,
    output logic               integral_load,
    output logic [13:0]        integral_load_value,
    output logic               tc_load,
    output logic [15:0]        tc_load_value,
    output logic               trims,
    output logic [15:0]        gp,
    output logic [15:0]        kdco,
    output logic [15:0]        c0,

    output logic [3:0]         state,
    output logic               calibration_fail,
    output logic               frequency_locked,
    output logic               busy,
    output logic [13:0]        count_last,
    output logic [15:0]        count_target,
    output logic [4:0]         bracket_low,
    output logic [4:0]         bracket_high,
    output logic [3:0][13:0]   bracket_counts,
    output logic [1:0][9:0]    predicted,
    output logic [9:0]         chosen_code,
    output logic [1:0][13:0]   table_counts
);

    localparam logic [1:0] MODE_FRACTIONAL = 2'd0;
    localparam logic [1:0] MODE_COUNT      = 2'd1;
    localparam logic [1:0] MODE_ALTERNATE  = 2'd2;

    localparam logic [3:0] STATE_IDLE    = 4'd0;
    localparam logic [3:0] STATE_BIAS    = 4'd1;
    localparam logic [3:0] STATE_SEARCH  = 4'd2;
    localparam logic [3:0] STATE_BRACKET = 4'd3;
    localparam logic [3:0] STATE_TABLE   = 4'd4;
    localparam logic [3:0] STATE_TDC     = 4'd5;
    localparam logic [3:0] STATE_GAINS   = 4'd6;
    localparam logic [3:0] STATE_ALIGN   = 4'd7;
    localparam logic [3:0] STATE_CLOSE   = 4'd8;
    localparam logic [3:0] STATE_TRACK   = 4'd9;
    localparam logic [3:0] STATE_LOCKED  = 4'd10;
    localparam logic [3:0] STATE_RETUNE  = 4'd11;
    localparam logic [3:0] STATE_FAIL    = 4'd15;

    localparam integer     BIAS_CYCLES      = 256;
    localparam integer     SETTLE_CYCLES    = 64;
    localparam integer     ALIGN_TRIES      = 6;
    localparam integer     HOLDOFF_CYCLES   = 100;
    localparam integer     FRACTION_LAG     = 2;
    localparam logic [9:0] WINDOW_LOW_CODE  = 10'd320;
    localparam logic [9:0] WINDOW_HIGH_CODE = 10'd700;
    localparam logic [9:0] MID_CODE         = 10'd510;
    localparam logic [9:0] TABLE_SPAN       = 10'd128;
    localparam logic [9:0] SEARCH_CODE      = 10'd512;
    localparam logic [4:0] FREQUENCY_WINDOW = 5'd7;
    localparam logic [22:0] GAIN_CONSTANT   = 23'd1461746;
    localparam logic [22:0] GAIN_FAST       = 23'd1405525;
    localparam integer      REFINE_LIMIT    = 96;
    localparam integer      REFINE_SETTLED  = 8;
    localparam integer      REFINE_PASSES   = 2;
    localparam logic [13:0] SHAPE_COUNTS    = 14'd24;
    localparam logic [15:0] SHAPE_UNITY     = 16'd4096;

    typedef enum logic [5:0] {
        IDLE, BIAS, TARGET, SEARCH_SET, SEARCH_WAIT, BRACKET_SET, BRACKET_WAIT,
        PREDICT_CHECK, PREDICT_MULTIPLY, PREDICT_DIVIDE, PREDICT_DONE, CHOOSE, TABLE_SET, TABLE_WAIT,
        KDCO_DIVIDE, C0_DIVIDE, REFINE_SET, REFINE_WAIT, REFINE_MULTIPLY, REFINE_DIVIDE,
        SHAPE_SELECT, SHAPE_OUTER, SHAPE_MIDDLE, SHAPE_RATIO, SHAPE_INVERSE, TDC_SET, TDC_SETTLE, TDC_RUN, TDC_COMPUTE, TDC_CHECK,
        GAIN_MULTIPLY, GAIN_DIVIDE, ALIGN_SET, ALIGN_WAIT, ALIGN_MEASURE, ALIGN_DIVIDE,
        ALIGN_ADJUST, CLOSE_SET, CLOSE_WAIT, TRACK, LOCKED, RETUNE_SELECT, RETUNE_ORIGIN, RETUNE_MULTIPLY,
        RETUNE_DIVIDE, RETUNE_RANGE, RETUNE_DESTINATION, RETUNE_GAIN_ORIGIN, RETUNE_GAIN_DESTINATION, RETUNE_TC_MULTIPLY, RETUNE_TC_DIVIDE,
        RETUNE_SEND, RETUNE_LOAD, FAIL
    } step_t;

    step_t step;

    // read only by the cosimulation's presets, which enter closed-loop tracking here
    /* verilator lint_off UNUSEDPARAM */
    localparam step_t PRESET_STEP = TRACK;
    /* verilator lint_on UNUSEDPARAM */

    // divider words, sent with a toggle handshake
    logic ack_synced;
    logic divider_busy;

    barley_sync ack_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .data  (divider_ack),
        .synced(ack_synced)
    );

    assign divider_busy = divider_request != ack_synced;

    // frequency count over 2^L reference cycles, from the divider's gray count
    logic [13:0] gray_meta;
    logic [13:0] gray_synced;
    logic [13:0] count_now;
    logic [13:0] count_start_value;
    logic [15:0] count_timer;
    logic        counting;
    logic        count_request;
    logic        count_done;
    logic [4:0]  count_exponent;
    logic        count_settle;
    logic [4:0]  candidate_next;

    always_comb
        for (int k = 0; k < 14; k++)
            count_now[k] = ^(gray_synced >> k);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta   <= 14'd0;
            gray_synced <= 14'd0;
        end else begin
            gray_meta   <= count_gray;
            gray_synced <= gray_meta;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counting          <= 1'b0;
            count_settle      <= 1'b0;
            count_timer       <= 16'd0;
            count_start_value <= 14'd0;
            count_done        <= 1'b0;
            count_last        <= 14'd0;
        end else begin
            count_done <= 1'b0;
            if (count_request) begin
                counting     <= 1'b1;
                count_settle <= 1'b1;
                count_timer  <= count_exponent == FREQUENCY_WINDOW ? 16'd0 : 16'(SETTLE_CYCLES);
            end else if (counting) begin
                if (count_timer != 16'd0)
                    count_timer <= count_timer - 16'd1;
                else if (count_settle) begin
                    count_settle      <= 1'b0;
                    count_start_value <= count_now;
                    count_timer       <= (16'd1 << count_exponent) - 16'd1;
                end else begin
                    counting   <= 1'b0;
                    count_done <= 1'b1;
                    count_last <= count_now - count_start_value;
                end
            end
        end

    // serial arithmetic, behind the clock gate
    logic        arith_start;
    logic        arith_divide;
    logic [47:0] arith_a;
    logic [23:0] arith_b;
    logic        arith_busy;
    logic [47:0] arith_result;
    logic        launched;

    barley_arith arith (
        .clk      (clk_gated),
        .rst_n    (rst_n),
        .start    (arith_start),
        .divide   (arith_divide),
        .operand_a(arith_a),
        .operand_b(arith_b),
        .busy     (arith_busy),
        .result   (arith_result)
    );

    logic        arith_ready;
    assign arith_ready = launched && !arith_busy;

    logic [19:0] c0_fine;

    assign c0 = c0_fine[19:4];

    // working values
    logic [19:0] n_word;
    logic [19:0] n_running;
    logic [20:0] target;
    logic [4:0]  candidate;
    logic [2:0]  search_bit;
    logic        measurement;
    logic        side;
    logic [9:0]  table_low;
    logic [9:0]  table_high;
    logic [2:0]  tries;
    logic        tdc_low_side;
    logic [15:0] timer;
    logic [12:0] track_timer;
    logic [19:0] table_delta;
    logic [19:0] table_base;
    logic        refine_down;
    logic [20:0] refine_magnitude;
    logic [17:0] table_span_count;
    logic [1:0]  refine_passes;
    logic [9:0]  refine_step;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            table_span_count <= 18'd0;
        else
            table_span_count <= {table_counts[1] - table_counts[0], 4'd0};

    assign refine_step      = arith_result > 48'(REFINE_LIMIT) ? 10'(REFINE_LIMIT) : arith_result[9:0];
    logic        frequency_good;
    logic [13:0] retune_origin;
    logic [19:0] retune_value;
    logic signed [20:0] retune_code;
    logic [15:0] retune_tc;
    logic [15:0] retune_gp;
    logic        retune_origin_outer;
    logic        retune_destination_outer;
    logic        retune_destination_low;
    logic [1:0]  valid_side;
    logic [1:0][9:0] distance;
    logic signed [21:0] align_error;
    logic        code_delayed_ok;
    logic        n_pending;

    // counts are kept in their own window, Kdco and c0 as for 4096 cycles
    logic [3:0] length;
    logic [3:0] length_short;

    assign length       = count_length > 4'd12 ? 4'd12 : count_length < 4'd6 ? 4'd6 : count_length;
    assign length_short = 4'd12 - length;
    assign n_word = {n_integer, fraction};
    assign candidate_next = {3'd0, count_last, 4'd0} >= target ? band : candidate;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_delayed_ok <= 1'b0;
        end else begin
            code_delayed_ok <= conversion_code >= window_low && conversion_code <= window_high;
        end

    // predicted code of a bracketing band from its counts at 320 and 700
    logic [13:0] side_low_count;
    logic [13:0] side_high_count;
    logic [20:0] side_low_scaled;
    logic [20:0] side_high_scaled;
    logic        side_in_window;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            side_low_count  <= 14'd0;
            side_high_count <= 14'd0;
        end else begin
            side_low_count  <= bracket_counts[{side, 1'b0}];
            side_high_count <= bracket_counts[{side, 1'b1}];
        end

    assign side_low_scaled  = {3'd0, side_low_count, 4'd0};
    assign side_high_scaled = {3'd0, side_high_count, 4'd0};
    assign side_in_window   = side_high_count > side_low_count
                           && target >= side_low_scaled && target <= side_high_scaled;

    // tuning curve around the table: a line of slope Kdco through the table codes, and beyond
    // each of them a line through the bracket count at 320 or 700, kept as its slope over
    // Kdco and the inverse, with 12 fractional bits
    logic        chosen_side;
    logic        shape_upper;
    logic        shape_low_valid;
    logic        shape_high_valid;
    logic [15:0] shape_low;
    logic [15:0] shape_low_inverse;
    logic [15:0] shape_high;
    logic [15:0] shape_high_inverse;
    logic [23:0] shape_outer_product;
    logic [23:0] shape_middle_product;
    logic [13:0] outer_count_low;
    logic [13:0] outer_count_high;
    logic        outer_usable;
    logic [13:0] outer_count_delta;
    logic [9:0]  outer_code_delta;

    // registered a cycle ahead of their step, off the path into the arithmetic's start
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            outer_count_low   <= 14'd0;
            outer_count_high  <= 14'd0;
            outer_usable      <= 1'b0;
            outer_count_delta <= 14'd0;
            outer_code_delta  <= 10'd0;
        end else begin
            outer_count_low   <= bracket_counts[{chosen_side, 1'b0}];
            outer_count_high  <= bracket_counts[{chosen_side, 1'b1}];
            outer_count_delta <= shape_upper ? outer_count_high - table_counts[1] : table_counts[0] - outer_count_low;
            outer_code_delta  <= shape_upper ? WINDOW_HIGH_CODE - table_high : table_low - WINDOW_LOW_CODE;
            outer_usable      <= (shape_upper ? table_high < WINDOW_HIGH_CODE && outer_count_high > table_counts[1]
                                              : table_low > WINDOW_LOW_CODE && table_counts[0] > outer_count_low)
                                 && (shape_upper ? outer_count_high - table_counts[1] : table_counts[0] - outer_count_low)
                                    >= SHAPE_COUNTS;
        end

    // the move is scaled from the present code: v = (c + c0) on the middle line, extended along
    // the outer lines, goes to v N_new / N_old and back to a code
    logic [19:0] anchor_low;
    logic [19:0] anchor_high;
    logic [19:0] value_low;
    logic [19:0] value_high;
    logic        origin_low;
    logic        origin_high;
    logic        destination_low;
    logic        destination_high;
    logic [13:0] origin_offset;
    logic [19:0] destination_offset;

    assign anchor_low  = {6'd0, table_low, 4'd0};
    assign anchor_high = {6'd0, table_high, 4'd0};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            value_low          <= 20'd0;
            value_high         <= 20'd0;
            origin_low         <= 1'b0;
            origin_high        <= 1'b0;
            origin_offset      <= 14'd0;
            destination_low    <= 1'b0;
            destination_high   <= 1'b0;
            destination_offset <= 20'd0;
        end else begin
            value_low          <= anchor_low + c0_fine;
            value_high         <= anchor_high + c0_fine;
            origin_low         <= shape_low_valid && {6'd0, retune_origin} < anchor_low;
            origin_high        <= shape_high_valid && {6'd0, retune_origin} > anchor_high;
            origin_offset      <= {6'd0, retune_origin} < anchor_low ? 14'(anchor_low) - retune_origin
                                                                     : retune_origin - 14'(anchor_high);
            destination_low    <= shape_low_valid && retune_value < value_low;
            destination_high   <= shape_high_valid && retune_value > value_high;
            destination_offset <= retune_value < value_low ? value_low - retune_value : retune_value - value_high;
        end

    // operands for each step
    logic        align_negative;
    logic [21:0] align_magnitude;

    assign align_negative  = align_error < 0;
    assign align_magnitude = align_negative ? 22'(-align_error) : 22'(align_error);

    always_comb begin
        arith_start  = 1'b0;
        arith_divide = 1'b1;
        arith_a      = 48'd0;
        arith_b      = 24'd1;
        if (!launched)
            case (step)
                TARGET: begin
                    arith_start = 1'b1;
                    arith_a     = {12'd0, n_word, 16'd0};
                    arith_b     = 24'd786432;
                end
                PREDICT_MULTIPLY: begin
                    arith_start  = 1'b1;
                    arith_divide = 1'b0;
                    arith_a      = {27'd0, target - side_low_scaled};
                    arith_b      = 24'd380;
                end
                PREDICT_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = arith_result;
                    arith_b     = {3'd0, side_high_scaled - side_low_scaled};
                end
                KDCO_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = {20'd0, table_delta, 8'd0};
                    arith_b     = {14'd0, table_high - table_low};
                end
                C0_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = {16'd0, table_base, 12'd0};
                    arith_b     = {8'd0, kdco};
                end
                REFINE_MULTIPLY: begin
                    arith_start  = 1'b1;
                    arith_divide = 1'b0;
                    arith_a      = {27'd0, refine_magnitude};
                    arith_b      = {14'd0, table_high - table_low};
                end
                REFINE_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = arith_result;
                    arith_b     = 24'(table_span_count);
                end
                // the loop's tc takes tc_measured a cycle after TDC_CHECK, too late for this operand
                GAIN_MULTIPLY: begin
                    arith_start  = 1'b1;
                    arith_divide = 1'b0;
                    arith_a      = {32'd0, tc_override ? tc : tc_measured};
                    arith_b      = {8'd0, kdco};
                end
                GAIN_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = {13'd0, integral_fast ? GAIN_FAST : GAIN_CONSTANT, 12'd0};
                    arith_b     = arith_result[47:24] != 24'd0 ? 24'hff_ffff : arith_result[23:0];
                end
                ALIGN_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = {26'd0, align_magnitude} + {33'd0, tc[15:1]};
                    arith_b     = {8'd0, tc};
                end
                SHAPE_OUTER: begin
                    arith_start  = outer_usable;
                    arith_divide = 1'b0;
                    arith_a      = {34'd0, outer_count_delta};
                    arith_b      = {14'd0, table_high - table_low};
                end
                SHAPE_MIDDLE: begin
                    arith_start  = 1'b1;
                    arith_divide = 1'b0;
                    arith_a      = {38'd0, outer_code_delta};
                    arith_b      = {10'd0, table_counts[1] - table_counts[0]};
                end
                SHAPE_RATIO: begin
                    arith_start = 1'b1;
                    arith_a     = {12'd0, shape_outer_product, 12'd0};
                    arith_b     = shape_middle_product;
                end
                SHAPE_INVERSE: begin
                    arith_start = 1'b1;
                    arith_a     = {12'd0, shape_middle_product, 12'd0};
                    arith_b     = shape_outer_product;
                end
                RETUNE_ORIGIN: begin
                    arith_start  = origin_low || origin_high;
                    arith_divide = 1'b0;
                    arith_a      = {34'd0, origin_offset};
                    arith_b      = {8'd0, origin_low ? shape_low : shape_high};
                end
                RETUNE_MULTIPLY: begin
                    arith_start  = 1'b1;
                    arith_divide = 1'b0;
                    arith_a      = {28'd0, retune_value};
                    arith_b      = {4'd0, n_word};
                end
                RETUNE_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = arith_result;
                    arith_b     = {4'd0, n_running};
                end
                RETUNE_DESTINATION: begin
                    arith_start  = destination_low || destination_high;
                    arith_divide = 1'b0;
                    arith_a      = {28'd0, destination_offset};
                    arith_b      = {8'd0, destination_low ? shape_low_inverse : shape_high_inverse};
                end
                RETUNE_GAIN_ORIGIN: begin
                    arith_start  = retune_origin_outer && !gain_override;
                    arith_divide = 1'b0;
                    arith_a      = {32'd0, gp};
                    arith_b      = {8'd0, origin_low ? shape_low : shape_high};
                end
                RETUNE_GAIN_DESTINATION: begin
                    arith_start  = retune_destination_outer && !gain_override;
                    arith_divide = 1'b0;
                    arith_a      = {32'd0, retune_gp};
                    arith_b      = {8'd0, retune_destination_low ? shape_low_inverse : shape_high_inverse};
                end
                RETUNE_TC_MULTIPLY: begin
                    arith_start  = 1'b1;
                    arith_divide = 1'b0;
                    arith_a      = {32'd0, tc};
                    arith_b      = {4'd0, n_running};
                end
                RETUNE_TC_DIVIDE: begin
                    arith_start = 1'b1;
                    arith_a     = arith_result;
                    arith_b     = {4'd0, n_word};
                end
                default: ;
            endcase
    end

    // coarse state for the status register
    always_comb
        case (step)
            IDLE:                                           state = STATE_IDLE;
            BIAS:                                           state = STATE_BIAS;
            TARGET, SEARCH_SET, SEARCH_WAIT:                state = STATE_SEARCH;
            BRACKET_SET, BRACKET_WAIT, PREDICT_CHECK, PREDICT_MULTIPLY,
            PREDICT_DIVIDE, PREDICT_DONE, CHOOSE:           state = STATE_BRACKET;
            TABLE_SET, TABLE_WAIT, KDCO_DIVIDE, C0_DIVIDE,
            REFINE_SET, REFINE_WAIT, REFINE_MULTIPLY,
            REFINE_DIVIDE, SHAPE_SELECT, SHAPE_OUTER,
            SHAPE_MIDDLE, SHAPE_RATIO, SHAPE_INVERSE:       state = STATE_TABLE;
            TDC_SET, TDC_SETTLE, TDC_RUN, TDC_COMPUTE,
            TDC_CHECK:                                      state = STATE_TDC;
            GAIN_MULTIPLY, GAIN_DIVIDE:                     state = STATE_GAINS;
            ALIGN_SET, ALIGN_WAIT, ALIGN_MEASURE,
            ALIGN_DIVIDE, ALIGN_ADJUST:                     state = STATE_ALIGN;
            CLOSE_SET, CLOSE_WAIT:                          state = STATE_CLOSE;
            TRACK:                                          state = STATE_TRACK;
            LOCKED:                                         state = STATE_LOCKED;
            RETUNE_SELECT, RETUNE_ORIGIN, RETUNE_MULTIPLY,
            RETUNE_DIVIDE, RETUNE_RANGE, RETUNE_DESTINATION, RETUNE_GAIN_ORIGIN,
            RETUNE_GAIN_DESTINATION, RETUNE_TC_MULTIPLY,
            RETUNE_TC_DIVIDE, RETUNE_SEND, RETUNE_LOAD:     state = STATE_RETUNE;
            default:                                        state = STATE_FAIL;
        endcase

    assign busy = !(step == IDLE || step == TRACK || step == LOCKED || step == FAIL);

    // divider word request
    task automatic send_divider(input logic [1:0] mode, input logic signed [3:0] adjust);
        divider_n_integer <= n_word[19:16];
        divider_fraction  <= n_word[15:0];
        divider_dither    <= mash_dither_enable;
        divider_mode      <= mode;
        divider_adjust    <= adjust;
        divider_request   <= ~divider_request;
    endtask

    // allowed modulus adjustment keeps the divider within 4 to 15
    logic signed [4:0] adjust_least;
    logic signed [4:0] adjust_most;
    logic signed [4:0] adjust_wanted;
    logic signed [3:0] adjust_applied;

    assign adjust_least   = 5'sd5 - $signed({1'b0, n_word[19:16]});
    assign adjust_most    = 5'sd13 - $signed({1'b0, n_word[19:16]}) > 5'sd7 ? 5'sd7
                          : 5'sd13 - $signed({1'b0, n_word[19:16]});
    assign adjust_wanted  = align_negative ? 5'(arith_result[4:0]) : -5'(arith_result[4:0]);
    assign adjust_applied = 4'(arith_result[47:4] != 44'd0 ? (align_negative ? adjust_most : adjust_least)
                          : adjust_wanted < adjust_least ? adjust_least
                          : adjust_wanted > adjust_most ? adjust_most : adjust_wanted);

    logic [10:0] offset_code;
    logic [9:0]  chosen_plus_offset;
    logic [9:0]  chosen_minus_offset;

    assign offset_code         = {1'b0, chosen_code} + {3'd0, dac_offset};
    assign chosen_plus_offset  = offset_code[10] ? 10'd1023 : offset_code[9:0];
    assign chosen_minus_offset = chosen_code < {2'd0, dac_offset} ? 10'd0 : chosen_code - {2'd0, dac_offset};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step                <= IDLE;
            launched            <= 1'b0;
            divider_n_integer   <= RESET_N_INTEGER;
            divider_fraction    <= 16'd0;
            divider_dither      <= 1'b1;
            divider_mode        <= MODE_FRACTIONAL;
            divider_adjust      <= 4'sd0;
            divider_request     <= 1'b0;
            n_running           <= {RESET_N_INTEGER, 16'd0};
            n_pending           <= 1'b0;
            count_request       <= 1'b0;
            count_exponent      <= 5'd12;
            band                <= RESET_BAND;
            dac_open            <= RESET_DAC;
            closed              <= 1'b0;
            cancel              <= 1'b0;
            holdoff             <= 1'b0;
            integral_load       <= 1'b0;
            integral_load_value <= {RESET_DAC, 4'd0};
            tc_load             <= 1'b0;
            tc_load_value       <= 16'd0;
            trims               <= 1'b0;
            gp                  <= 16'h0f4e;
            kdco                <= 16'd0;
            c0_fine                  <= 20'd0;
            calibration_fail    <= 1'b0;
            frequency_locked    <= 1'b0;
            count_target        <= 16'd0;
            target              <= 21'd0;
            candidate           <= 5'd0;
            search_bit          <= 3'd0;
            measurement         <= 1'b0;
            side                <= 1'b0;
            bracket_low         <= 5'd0;
            bracket_high        <= 5'd0;
            bracket_counts      <= '0;
            predicted           <= '0;
            valid_side          <= '0;
            distance            <= '0;
            chosen_code         <= 10'd0;
            table_counts        <= '0;
            table_low           <= 10'd0;
            table_high          <= 10'd0;
            tries               <= 3'd0;
            timer               <= 16'd0;
            track_timer         <= 13'd0;
            table_delta         <= 20'd0;
            table_base          <= 20'd0;
            refine_down         <= 1'b0;
            refine_magnitude    <= 21'd0;
            refine_passes       <= 2'd0;
            frequency_good      <= 1'b0;
            retune_origin       <= 14'd0;
            retune_value        <= 20'd0;
            retune_code         <= 21'sd0;
            retune_tc           <= 16'd0;
            retune_gp           <= 16'd0;
            retune_origin_outer      <= 1'b0;
            retune_destination_outer <= 1'b0;
            retune_destination_low   <= 1'b0;
            chosen_side         <= 1'b0;
            shape_upper         <= 1'b0;
            shape_low_valid     <= 1'b0;
            shape_high_valid    <= 1'b0;
            shape_low           <= SHAPE_UNITY;
            shape_low_inverse   <= SHAPE_UNITY;
            shape_high          <= SHAPE_UNITY;
            shape_high_inverse  <= SHAPE_UNITY;
            shape_outer_product  <= 24'd0;
            shape_middle_product <= 24'd0;
            align_error         <= 22'sd0;
            tdc_clear           <= 1'b0;
            tdc_run             <= 1'b0;
            tdc_compute         <= 1'b0;
            tdc_low_side        <= 1'b0;
        end else begin
            count_request <= 1'b0;
            integral_load <= 1'b0;
            tc_load       <= 1'b0;
            tdc_clear     <= 1'b0;
            tdc_compute   <= 1'b0;
            if (arith_start)
                launched <= 1'b1;
            if (timer != 16'd0)
                timer <= timer - 16'd1;

            // words written over the bus
            if (kdco_override && kdco_write)
                kdco <= kdco_value;
            if (kdco_override && c0_write)
                c0_fine <= {c0_value, 4'd0};
            if (gain_override && gp_write)
                gp <= gp_value;
            if (band_override)
                band <= band_value;

            if (n_commit)
                n_pending <= 1'b1;

            if (!enable || dac_override) begin
                step             <= IDLE;
                closed           <= 1'b0;
                cancel           <= 1'b0;
                trims            <= 1'b0;
                holdoff          <= 1'b0;
                tdc_run          <= 1'b0;
                frequency_locked <= 1'b0;
                launched         <= 1'b0;
                if (dac_override)
                    dac_open <= dac_value;
                if (n_pending || divider_mode != MODE_FRACTIONAL) begin
                    if (!divider_busy) begin
                        send_divider(MODE_FRACTIONAL, 4'sd0);
                        n_running <= n_word;
                        n_pending <= 1'b0;
                    end
                end
            end else
                case (step)
                    IDLE: begin
                        calibration_fail <= 1'b0;
                        track_timer      <= 13'd0;
                        timer            <= 16'(BIAS_CYCLES);
                        step             <= BIAS;
                    end

                    BIAS:
                        if (timer == 16'd0 && !divider_busy) begin
                            send_divider(MODE_COUNT, 4'sd0);
                            n_running <= n_word;
                            n_pending <= 1'b0;
                            launched  <= 1'b0;
                            step      <= TARGET;
                        end

                    // band search at mid-code, fastest band first
                    TARGET:
                        if (arith_ready) begin
                            target       <= 21'(arith_result[24:0] >> length_short);
                            count_target <= 16'(arith_result[24:0] >> (length_short + 4'd4));
                            launched     <= 1'b0;
                            candidate    <= 5'd0;
                            search_bit   <= 3'd4;
                            if (band_override)
                                step <= BRACKET_SET;
                            else
                                step <= SEARCH_SET;
                            if (band_override) begin
                                bracket_low  <= band_value;
                                bracket_high <= band_value;
                                side         <= 1'b0;
                                measurement  <= 1'b0;
                            end
                        end

                    SEARCH_SET: begin
                        band           <= candidate | (5'd1 << search_bit);
                        dac_open       <= SEARCH_CODE;
                        count_exponent <= {1'b0, length};
                        count_request  <= 1'b1;
                        step           <= SEARCH_WAIT;
                    end

                    SEARCH_WAIT:
                        if (count_done) begin
                            candidate <= candidate_next;
                            if (search_bit == 3'd0) begin
                                bracket_low  <= candidate_next == 5'd31 ? 5'd30 : candidate_next;
                                bracket_high <= candidate_next == 5'd31 ? 5'd31 : candidate_next + 5'd1;
                                side         <= 1'b0;
                                measurement  <= 1'b0;
                                step         <= BRACKET_SET;
                            end else begin
                                search_bit <= search_bit - 3'd1;
                                step       <= SEARCH_SET;
                            end
                        end

                    // both bracketing bands at codes 320 and 700
                    BRACKET_SET: begin
                        band           <= side ? bracket_high : bracket_low;
                        dac_open       <= measurement ? WINDOW_HIGH_CODE : WINDOW_LOW_CODE;
                        count_exponent <= {1'b0, length};
                        count_request  <= 1'b1;
                        step           <= BRACKET_WAIT;
                    end

                    BRACKET_WAIT:
                        if (count_done) begin
                            bracket_counts[{side, measurement}] <= count_last;
                            if (measurement) begin
                                measurement <= 1'b0;
                                launched    <= 1'b0;
                                step        <= PREDICT_CHECK;
                            end else begin
                                measurement <= 1'b1;
                                step        <= BRACKET_SET;
                            end
                        end

                    // the side's counts are registered here, off the path from side
                    PREDICT_CHECK:
                        step <= PREDICT_MULTIPLY;

                    PREDICT_MULTIPLY:
                        if (!side_in_window) begin
                            valid_side[side] <= 1'b0;
                            step             <= PREDICT_DONE;
                        end else if (arith_ready) begin
                            launched <= 1'b0;
                            step     <= PREDICT_DIVIDE;
                        end

                    PREDICT_DIVIDE:
                        if (arith_ready) begin
                            predicted[side]  <= WINDOW_LOW_CODE + arith_result[9:0];
                            distance[side]   <= WINDOW_LOW_CODE + arith_result[9:0] > MID_CODE
                                              ? WINDOW_LOW_CODE + arith_result[9:0] - MID_CODE
                                              : MID_CODE - WINDOW_LOW_CODE - arith_result[9:0];
                            valid_side[side] <= 1'b1;
                            step             <= PREDICT_DONE;
                        end

                    PREDICT_DONE: begin
                        launched <= 1'b0;
                        if (side || band_override)
                            step <= CHOOSE;
                        else begin
                            side <= 1'b1;
                            step <= BRACKET_SET;
                        end
                    end

                    // the band whose predicted code is nearest mid-code
                    CHOOSE: begin
                        side             <= 1'b0;
                        refine_passes    <= 2'd0;
                        shape_low_valid  <= 1'b0;
                        shape_high_valid <= 1'b0;
                        if (valid_side[0] && (!valid_side[1] || band_override || distance[0] <= distance[1])) begin
                            chosen_side <= 1'b0;
                            band        <= bracket_low;
                            chosen_code <= predicted[0];
                            if (kdco_override)
                                step <= TDC_SET;
                            else
                                step <= TABLE_SET;
                        end else if (valid_side[1] && !band_override) begin
                            chosen_side <= 1'b1;
                            band        <= bracket_high;
                            chosen_code <= predicted[1];
                            if (kdco_override)
                                step <= TDC_SET;
                            else
                                step <= TABLE_SET;
                        end else
                            step <= FAIL;
                        measurement <= 1'b0;
                    end

                    // tuning table: DAC gain between the codes 128 either side
                    TABLE_SET: begin
                        table_low      <= chosen_code > TABLE_SPAN ? chosen_code - TABLE_SPAN : 10'd0;
                        table_high     <= chosen_code < 10'd1023 - TABLE_SPAN ? chosen_code + TABLE_SPAN : 10'd1023;
                        dac_open       <= measurement
                                        ? (chosen_code < 10'd1023 - TABLE_SPAN ? chosen_code + TABLE_SPAN : 10'd1023)
                                        : (chosen_code > TABLE_SPAN ? chosen_code - TABLE_SPAN : 10'd0);
                        count_exponent <= {1'b0, length};
                        count_request  <= 1'b1;
                        step           <= TABLE_WAIT;
                    end

                    TABLE_WAIT:
                        if (count_done) begin
                            table_counts[measurement] <= count_last;
                            table_delta               <= 20'(count_last - table_counts[0]) << length_short;
                            table_base                <= 20'(table_counts[0]) << length_short;
                            if (measurement) begin
                                launched <= 1'b0;
                                step     <= KDCO_DIVIDE;
                            end else begin
                                measurement <= 1'b1;
                                step        <= TABLE_SET;
                            end
                        end

                    KDCO_DIVIDE:
                        if (table_counts[1] <= table_counts[0])
                            step <= FAIL;
                        else if (arith_ready) begin
                            kdco     <= arith_result[47:16] != 32'd0 ? 16'hffff : arith_result[15:0];
                            launched <= 1'b0;
                            step     <= C0_DIVIDE;
                        end

                    C0_DIVIDE:
                        if (arith_ready) begin
                            c0_fine       <= arith_result[19:0] > {6'd0, table_low, 4'd0} ? arith_result[19:0] - {6'd0, table_low, 4'd0}
                                      : 20'd0;
                            launched <= 1'b0;
                            step     <= REFINE_SET;
                        end

                    // The bands bend, so the chord between 320 and 700 misses the target's code by
                    // up to 40 codes, more than the proportional closure pulls in. A Newton step
                    // from a count at the predicted code, on the table's slope, corrects it.
                    REFINE_SET: begin
                        dac_open       <= chosen_code;
                        count_exponent <= {1'b0, length};
                        count_request  <= 1'b1;
                        step           <= REFINE_WAIT;
                    end

                    REFINE_WAIT:
                        if (count_done) begin
                            refine_down      <= {3'd0, count_last, 4'd0} > target;
                            refine_magnitude <= {3'd0, count_last, 4'd0} > target ? {3'd0, count_last, 4'd0} - target
                                                                                 : target - {3'd0, count_last, 4'd0};
                            launched         <= 1'b0;
                            step             <= REFINE_MULTIPLY;
                        end

                    REFINE_MULTIPLY:
                        if (arith_ready) begin
                            launched <= 1'b0;
                            step     <= REFINE_DIVIDE;
                        end

                    // a large step moves the code off the table's centre, so the table is taken
                    // again around the new code and Kdco follows the slope where the loop runs
                    REFINE_DIVIDE:
                        if (arith_ready) begin
                            if (refine_down)
                                chosen_code <= chosen_code > refine_step ? chosen_code - refine_step : 10'd0;
                            else
                                chosen_code <= 10'd1023 - chosen_code > refine_step ? chosen_code + refine_step : 10'd1023;
                            launched <= 1'b0;
                            if (refine_step > 10'(REFINE_SETTLED) && refine_passes < 2'(REFINE_PASSES)) begin
                                refine_passes <= refine_passes + 2'd1;
                                measurement   <= 1'b0;
                                step          <= TABLE_SET;
                            end else begin
                                shape_upper <= 1'b0;
                                step        <= SHAPE_SELECT;
                            end
                        end

                    // outer slope over Kdco from (dcount_outer dcode_middle) / (dcode_outer dcount_middle),
                    // used only where the bracket count lies SHAPE_COUNTS or more beyond the table's
                    SHAPE_SELECT:
                        step <= SHAPE_OUTER;

                    SHAPE_OUTER:
                        if (!outer_usable) begin
                            shape_upper <= 1'b1;
                            if (shape_upper)
                                step <= TDC_SET;
                            else
                                step <= SHAPE_SELECT;
                        end else if (arith_ready) begin
                            shape_outer_product <= arith_result[23:0];
                            launched            <= 1'b0;
                            step                <= SHAPE_MIDDLE;
                        end

                    SHAPE_MIDDLE:
                        if (arith_ready) begin
                            shape_middle_product <= arith_result[23:0];
                            launched             <= 1'b0;
                            step                 <= SHAPE_RATIO;
                        end

                    SHAPE_RATIO:
                        if (arith_ready) begin
                            if (shape_upper)
                                shape_high <= arith_result[47:16] != 32'd0 ? 16'hffff : arith_result[15:0];
                            else
                                shape_low  <= arith_result[47:16] != 32'd0 ? 16'hffff : arith_result[15:0];
                            launched <= 1'b0;
                            step     <= SHAPE_INVERSE;
                        end

                    SHAPE_INVERSE:
                        if (arith_ready) begin
                            if (shape_upper) begin
                                shape_high_inverse <= arith_result[47:16] != 32'd0 ? 16'hffff : arith_result[15:0];
                                shape_high_valid   <= 1'b1;
                                step               <= TDC_SET;
                            end else begin
                                shape_low_inverse <= arith_result[47:16] != 32'd0 ? 16'hffff : arith_result[15:0];
                                shape_low_valid   <= 1'b1;
                                step              <= SHAPE_SELECT;
                            end
                            shape_upper <= 1'b1;
                            launched    <= 1'b0;
                        end

                    // open-loop TDC period and code density, with the DAC a few MHz above the
                    // target and then as far below, so that the mean period is the target's own
                    TDC_SET:
                        if (!divider_busy) begin
                            dac_open     <= chosen_plus_offset;
                            tdc_low_side <= 1'b0;
                            send_divider(MODE_ALTERNATE, 4'sd0);
                            tdc_clear <= 1'b1;
                            timer     <= 16'(SETTLE_CYCLES);
                            step      <= TDC_SETTLE;
                        end

                    TDC_SETTLE:
                        if (timer == 16'd0) begin
                            tdc_run <= 1'b1;
                            timer   <= 16'd1 << calibration_length;
                            step    <= TDC_RUN;
                        end

                    TDC_RUN:
                        if (timer == 16'd0) begin
                            tdc_run <= 1'b0;
                            if (!tdc_low_side) begin
                                dac_open     <= chosen_minus_offset;
                                tdc_low_side <= 1'b1;
                                timer        <= 16'(SETTLE_CYCLES);
                                step         <= TDC_SETTLE;
                            end else begin
                                tdc_compute <= 1'b1;
                                step        <= TDC_COMPUTE;
                            end
                        end

                    TDC_COMPUTE:
                        if (!tdc_compute && !tdc_busy)
                            step <= TDC_CHECK;

                    TDC_CHECK: begin
                        launched <= 1'b0;
                        if (!tc_override && (tdc_samples < 16'd16 || tc_measured == 16'd0
                                             || tc_measured == 16'hffff))
                            step <= FAIL;
                        else if (gain_override)
                            step <= ALIGN_SET;
                        else
                            step <= GAIN_MULTIPLY;
                        if (!tc_override) begin
                            tc_load       <= 1'b1;
                            tc_load_value <= tc_measured;
                        end
                    end

                    // Gp = 0.52 x 2 pi x 2 MHz / (Tc Kdco), 0.50 with the integral path at Gp/64
                    GAIN_MULTIPLY:
                        if (arith_ready) begin
                            launched <= 1'b0;
                            step     <= GAIN_DIVIDE;
                        end

                    GAIN_DIVIDE:
                        if (arith_ready) begin
                            gp                <= arith_result[47:16] != 32'd0 ? 16'hffff : arith_result[15:0];
                            step              <= ALIGN_SET;
                        end

                    // divided edge moved by whole periods to t0 = 2 T
                    ALIGN_SET:
                        if (!divider_busy) begin
                            dac_open <= chosen_code;
                            send_divider(MODE_FRACTIONAL, 4'sd0);
                            tries    <= 3'd0;
                            timer    <= 16'd16;
                            cancel   <= 1'b1;
                            step     <= ALIGN_WAIT;
                        end

                    ALIGN_WAIT:
                        if (timer == 16'd0 && !divider_busy) begin
                            timer <= 16'd32;
                            step  <= ALIGN_MEASURE;
                        end

                    ALIGN_MEASURE:
                        if (error_valid && code_delayed_ok) begin
                            align_error <= error;
                            launched    <= 1'b0;
                            step        <= ALIGN_DIVIDE;
                        end else if (timer == 16'd0) begin
                            step <= CLOSE_SET;
                        end

                    ALIGN_DIVIDE:
                        if (arith_ready) begin
                            launched <= 1'b0;
                            if (arith_result == 48'd0 || tries == 3'(ALIGN_TRIES))
                                step <= CLOSE_SET;
                            else
                                step <= ALIGN_ADJUST;
                        end

                    ALIGN_ADJUST:
                        if (!divider_busy) begin
                            send_divider(MODE_FRACTIONAL, adjust_applied);
                            tries <= tries + 3'd1;
                            timer <= 16'd16;
                            step  <= ALIGN_WAIT;
                        end

                    // proportional path alone until two counts agree within 1%
                    CLOSE_SET: begin
                        cancel              <= 1'b0;
                        closed              <= 1'b1;
                        integral_load       <= 1'b1;
                        integral_load_value <= {chosen_code, 4'd0};
                        frequency_good      <= 1'b0;
                        count_exponent      <= FREQUENCY_WINDOW;
                        count_request       <= 1'b1;
                        step                <= CLOSE_WAIT;
                    end

                    CLOSE_WAIT:
                        if (count_done) begin
                            if (count_last >= 14'd127 && count_last <= 14'd129) begin
                                frequency_good <= 1'b1;
                                if (frequency_good) begin
                                    frequency_locked <= 1'b1;
                                    cancel           <= 1'b1;
                                    trims            <= 1'b1;
                                    step             <= TRACK;
                                end else
                                    count_request <= 1'b1;
                            end else begin
                                frequency_good <= 1'b0;
                                count_request  <= 1'b1;
                            end
                        end

                    TRACK: begin
                        if (timer == 16'd0)
                            holdoff <= 1'b0;
                        if (!lock)
                            track_timer <= track_timer + 13'd1;
                        if (n_pending) begin
                            retune_origin <= integral_code;
                            launched      <= 1'b0;
                            step          <= RETUNE_SELECT;
                        end else if (lock) begin
                            track_timer <= 13'd0;
                            step        <= LOCKED;
                        end else if (auto_relock && (lock_lost || &track_timer)) begin
                            closed           <= 1'b0;
                            cancel           <= 1'b0;
                            trims            <= 1'b0;
                            frequency_locked <= 1'b0;
                            step             <= IDLE;
                        end
                    end

                    LOCKED: begin
                        if (timer == 16'd0)
                            holdoff <= 1'b0;
                        if (n_pending) begin
                            retune_origin <= integral_code;
                            launched      <= 1'b0;
                            step          <= RETUNE_SELECT;
                        end else if (lock_lost) begin
                            if (auto_relock) begin
                                closed           <= 1'b0;
                                cancel           <= 1'b0;
                                trims            <= 1'b0;
                                frequency_locked <= 1'b0;
                                step             <= IDLE;
                            end else
                                step <= TRACK;
                        end
                    end

                    // fraction write inside the band: c_new = (c_old + c0) N_new / N_old - c0 along the curve
                    RETUNE_SELECT:
                        step <= RETUNE_ORIGIN;

                    RETUNE_ORIGIN:
                        if (!origin_low && !origin_high) begin
                            retune_value        <= {6'd0, retune_origin} + c0_fine;
                            retune_origin_outer <= 1'b0;
                            step                <= RETUNE_MULTIPLY;
                        end else if (arith_ready) begin
                            retune_origin_outer <= 1'b1;
                            retune_value <= origin_low ? value_low - arith_result[31:12] : value_high + arith_result[31:12];
                            launched     <= 1'b0;
                            step         <= RETUNE_MULTIPLY;
                        end

                    RETUNE_MULTIPLY:
                        if (arith_ready) begin
                            launched <= 1'b0;
                            step     <= RETUNE_DIVIDE;
                        end

                    RETUNE_DIVIDE:
                        if (arith_ready) begin
                            retune_value <= arith_result[47:20] != 28'd0 ? 20'hfffff : arith_result[19:0];
                            launched     <= 1'b0;
                            step         <= RETUNE_RANGE;
                        end

                    RETUNE_RANGE:
                        step <= RETUNE_DESTINATION;

                    RETUNE_DESTINATION:
                        if (!destination_low && !destination_high || arith_ready) begin
                            if (destination_low)
                                retune_code <= $signed({1'b0, anchor_low}) - $signed({1'b0, arith_result[31:12]});
                            else if (destination_high)
                                retune_code <= $signed({1'b0, anchor_high}) + $signed({1'b0, arith_result[31:12]});
                            else
                                retune_code <= $signed({1'b0, retune_value}) - $signed({1'b0, c0_fine});
                            retune_destination_outer <= destination_low || destination_high;
                            retune_destination_low   <= destination_low;
                            retune_tc <= tc;
                            launched  <= 1'b0;
                            step      <= RETUNE_GAIN_ORIGIN;
                        end

                    // Gp follows the slope where the loop lands, by the ratio of the two lines
                    RETUNE_GAIN_ORIGIN:
                        if (!retune_origin_outer || gain_override) begin
                            retune_gp <= gp;
                            step      <= RETUNE_GAIN_DESTINATION;
                        end else if (arith_ready) begin
                            retune_gp <= arith_result[47:28] != 20'd0 ? 16'hffff : arith_result[27:12];
                            launched  <= 1'b0;
                            step      <= RETUNE_GAIN_DESTINATION;
                        end

                    RETUNE_GAIN_DESTINATION:
                        if (!retune_destination_outer || gain_override || arith_ready) begin
                            if (retune_destination_outer && !gain_override)
                                retune_gp <= arith_result[47:28] != 20'd0 ? 16'hffff : arith_result[27:12];
                            launched <= 1'b0;
                            if (tc_override)
                                step <= RETUNE_SEND;
                            else
                                step <= RETUNE_TC_MULTIPLY;
                        end

                    RETUNE_TC_MULTIPLY:
                        if (arith_ready) begin
                            launched <= 1'b0;
                            step     <= RETUNE_TC_DIVIDE;
                        end

                    RETUNE_TC_DIVIDE:
                        if (arith_ready) begin
                            retune_tc <= arith_result[15:0];
                            step      <= RETUNE_SEND;
                        end

                    RETUNE_SEND:
                        if (retune_code < 21'sd0 || retune_code > 21'sh3ff0) begin
                            closed           <= 1'b0;
                            cancel           <= 1'b0;
                            trims            <= 1'b0;
                            frequency_locked <= 1'b0;
                            step             <= IDLE;
                        end else if (!divider_busy) begin
                            send_divider(MODE_FRACTIONAL, 4'sd0);
                            n_running <= n_word;
                            n_pending <= 1'b0;
                            holdoff   <= 1'b1;
                            timer     <= n_word[19:16] != n_running[19:16] ? 16'd0 : 16'(FRACTION_LAG);
                            step      <= RETUNE_LOAD;
                        end

                    // the divider runs a new integer part from its fourth edge after the request
                    // and the MASH a new fraction two edges later, so the load follows the request
                    // by one cycle, or by three for a fraction alone
                    RETUNE_LOAD: if (timer == 16'd0) begin
                        integral_load       <= 1'b1;
                        integral_load_value <= 14'(retune_code);
                        if (!gain_override)
                            gp <= retune_gp;
                        tc_load             <= !tc_override;
                        tc_load_value       <= retune_tc;
                        timer               <= 16'(HOLDOFF_CYCLES);
                        step                <= TRACK;
                    end

                    FAIL: begin
                        calibration_fail <= 1'b1;
                        closed           <= 1'b0;
                        cancel           <= 1'b0;
                        trims            <= 1'b0;
                        dac_open         <= SEARCH_CODE;
                        if (n_pending) begin
                            calibration_fail <= 1'b0;
                            step             <= IDLE;
                        end
                    end

                    default: step <= IDLE;
                endcase

            // a new N during calibration restarts the sequence
            if (enable && !dac_override && n_pending && busy && step != BIAS
                && state != STATE_RETUNE) begin
                closed           <= 1'b0;
                cancel           <= 1'b0;
                trims            <= 1'b0;
                frequency_locked <= 1'b0;
                tdc_run          <= 1'b0;
                step             <= IDLE;
            end
        end

endmodule
