module barley_divider_control #(
    parameter logic [3:0] RESET_N_INTEGER = 4'd12
) (
    input  logic               clk_div,
    input  logic               rst_n,

    input  logic [3:0]         n_integer_word,
    input  logic [15:0]        fraction_word,
    input  logic               dither_word,
    input  logic [1:0]         mode_word,
    input  logic signed [3:0]  adjust_word,
    input  logic               update_request,
    output logic               update_ack,

    output logic [3:0]         modulus,
    output logic [16:0]        first_accumulator,
    output logic               second_carry,
    output logic [13:0]        count_gray
);

    localparam logic [1:0] MODE_FRACTIONAL = 2'd0;
    localparam logic [1:0] MODE_COUNT      = 2'd1;
    localparam logic [1:0] MODE_ALTERNATE  = 2'd2;
    localparam logic [3:0] COUNT_MODULUS   = 4'd12;

    logic rst_n_div;
    logic request_synced;

    barley_reset_sync reset_sync (
        .clk       (clk_div),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_div)
    );

    barley_sync request_sync (
        .clk   (clk_div),
        .rst_n (rst_n_div),
        .data  (update_request),
        .synced(request_synced)
    );

    // held words from the reference domain
    logic [3:0]        n_integer;
    logic [15:0]       fraction;
    logic              dither_enable;
    logic [1:0]        mode;
    logic [3:0]        n_adjusted;
    logic              adjust_pending;
    logic              load;

    assign load = request_synced != update_ack;

    always_ff @(posedge clk_div or negedge rst_n_div)
        if (!rst_n_div) begin
            n_integer      <= RESET_N_INTEGER;
            fraction       <= 16'd0;
            dither_enable  <= 1'b1;
            mode           <= MODE_FRACTIONAL;
            n_adjusted     <= RESET_N_INTEGER;
            adjust_pending <= 1'b0;
            update_ack     <= 1'b0;
        end else if (load) begin
            n_integer      <= n_integer_word;
            fraction       <= fraction_word;
            dither_enable  <= dither_word;
            mode           <= mode_word;
            n_adjusted     <= n_integer_word + adjust_word;
            adjust_pending <= adjust_word != 4'sd0;
            update_ack     <= request_synced;
        end else begin
            adjust_pending <= 1'b0;
        end

    // mash 1-1 on 17 bits, the fraction and one lfsr bit; the second stage adds the
    // first stage's registered word, so no path holds more than one adder
    logic [22:0]       lfsr;
    logic              dither_bit;
    logic [16:0]       second_accumulator;
    logic [16:0]       first_previous;
    logic [16:0]       first_delayed;
    logic              first_carry;
    logic              first_carry_previous;
    logic              second_carry_now;
    logic              second_carry_previous;
    logic [16:0]       increment;
    logic [17:0]       first_sum;
    logic [17:0]       second_sum;
    logic              running;
    logic signed [2:0] offset;

    logic [15:0]       preload_fraction;

    assign running          = mode == MODE_FRACTIONAL;
    assign preload_fraction = load ? fraction_word : fraction;
    assign increment  = {fraction, dither_bit};
    assign first_sum  = {1'b0, first_previous} + {1'b0, increment};
    assign second_sum = {1'b0, second_accumulator} + {1'b0, first_previous};

    // y[n] = c1[n-1] + c2[n] - c2[n-1], all from registers
    assign offset = $signed({2'b00, first_carry_previous}) + $signed({2'b00, second_carry_now})
                  - $signed({2'b00, second_carry_previous});

    // modulus for the coming interval
    logic              alternate_high;
    logic [3:0]        base;
    logic [3:0]        modulus_next;

    assign base = n_integer + {3'd0, fraction[15]};

    // an alignment step changes one modulus in fractional mode, and its sum with N
    // is formed when the words are loaded
    always_comb
        case (mode)
            MODE_FRACTIONAL: modulus_next = (adjust_pending ? n_adjusted : n_integer) + {offset[2], offset};
            MODE_ALTERNATE:  modulus_next = alternate_high ? base + 4'd1 : base - 4'd1;
            MODE_COUNT:      modulus_next = COUNT_MODULUS;
            default:         modulus_next = n_integer;
        endcase

    // the phase word of the edge that the new modulus ends, q = c2[n] - a1[n-1]
    always_ff @(posedge clk_div or negedge rst_n_div)
        if (!rst_n_div) begin
            lfsr                  <= 23'd2;
            dither_bit            <= 1'b0;
            first_previous        <= 17'd0;
            first_delayed         <= 17'd0;
            second_accumulator    <= 17'd0;
            first_carry           <= 1'b0;
            first_carry_previous  <= 1'b0;
            second_carry_now      <= 1'b0;
            second_carry_previous <= 1'b0;
            first_accumulator     <= 17'd0;
            second_carry          <= 1'b0;
            alternate_high        <= 1'b0;
            modulus               <= RESET_N_INTEGER;
        end else begin
            lfsr           <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            dither_bit     <= dither_enable & lfsr[0];
            alternate_high <= ~alternate_high;
            modulus        <= modulus_next;
            if (running) begin
                first_previous        <= first_sum[16:0];
                first_carry           <= first_sum[17];
                second_accumulator    <= second_sum[16:0];
                second_carry_now      <= second_sum[17];
                first_carry_previous  <= first_carry;
                second_carry_previous <= second_carry_now;
                first_delayed         <= first_previous;
                first_accumulator     <= first_delayed;
                second_carry          <= second_carry_now;
            end else begin
                // state of a modulator that has run with this fraction for ever, so the
                // phase word starts on the divider's real phase rather than 2x periods off
                first_previous        <= {preload_fraction[14:0], 2'b00};
                first_delayed         <= {preload_fraction, 1'b0};
                first_carry           <= preload_fraction[15];
                second_accumulator    <= 17'd0;
                second_carry_now      <= 1'b0;
                first_carry_previous  <= 1'b0;
                second_carry_previous <= 1'b0;
                first_accumulator     <= 17'd0;
                second_carry          <= 1'b0;
            end
        end

    // count of divided edges for the band search
    logic [13:0] count;

    always_ff @(posedge clk_div or negedge rst_n_div)
        if (!rst_n_div) begin
            count      <= 14'd0;
            count_gray <= 14'd0;
        end else begin
            count      <= count + 14'd1;
            count_gray <= count ^ (count >> 1);
        end

endmodule
