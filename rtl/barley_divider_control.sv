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
    logic signed [3:0] adjust;
    logic              adjust_pending;
    logic              load;

    assign load = request_synced != update_ack;

    always_ff @(posedge clk_div or negedge rst_n_div)
        if (!rst_n_div) begin
            n_integer      <= RESET_N_INTEGER;
            fraction       <= 16'd0;
            dither_enable  <= 1'b1;
            mode           <= MODE_FRACTIONAL;
            adjust         <= 4'sd0;
            adjust_pending <= 1'b0;
            update_ack     <= 1'b0;
        end else if (load) begin
            n_integer      <= n_integer_word;
            fraction       <= fraction_word;
            dither_enable  <= dither_word;
            mode           <= mode_word;
            adjust         <= adjust_word;
            adjust_pending <= adjust_word != 4'sd0;
            update_ack     <= request_synced;
        end else begin
            adjust_pending <= 1'b0;
        end

    // mash 1-1 on 17 bits, the fraction and one lfsr bit
    logic [22:0]       lfsr;
    logic [16:0]       second_accumulator;
    logic [16:0]       increment;
    logic [17:0]       first_sum;
    logic [18:0]       three_sum;
    logic              second_carry_next;
    logic              running;
    logic signed [2:0] offset;

    assign running   = mode == MODE_FRACTIONAL;
    assign increment = {fraction, dither_enable & lfsr[0]};
    assign first_sum = {1'b0, first_accumulator} + {1'b0, increment};

    // both carry chains side by side: the second stage adds all three words and
    // removes the first carry afterwards
    assign three_sum         = {2'b00, second_accumulator} + {2'b00, first_accumulator} + {2'b00, increment};
    assign second_carry_next = three_sum[18] | (three_sum[17] & ~first_sum[17]);

    assign offset = $signed({2'b00, first_sum[17]}) + $signed({2'b00, second_carry_next})
                  - $signed({2'b00, second_carry});

    // modulus for the coming interval
    logic              alternate_high;
    logic [3:0]        base;
    logic [3:0]        modulus_next;

    assign base = n_integer + {3'd0, fraction[15]};

    always_comb begin
        case (mode)
            MODE_FRACTIONAL: modulus_next = n_integer + {offset[2], offset};
            MODE_ALTERNATE:  modulus_next = alternate_high ? base + 4'd1 : base - 4'd1;
            MODE_COUNT:      modulus_next = COUNT_MODULUS;
            default:         modulus_next = n_integer;
        endcase
        if (adjust_pending)
            modulus_next = modulus_next + adjust;
    end

    always_ff @(posedge clk_div or negedge rst_n_div)
        if (!rst_n_div) begin
            lfsr               <= 23'd1;
            first_accumulator  <= 17'd0;
            second_accumulator <= 17'd0;
            second_carry       <= 1'b0;
            alternate_high     <= 1'b0;
            modulus            <= RESET_N_INTEGER;
        end else begin
            lfsr           <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            alternate_high <= ~alternate_high;
            modulus        <= modulus_next;
            if (running) begin
                first_accumulator  <= first_sum[16:0];
                second_accumulator <= three_sum[16:0];
                second_carry       <= second_carry_next;
            end else begin
                first_accumulator  <= 17'd0;
                second_accumulator <= 17'd0;
                second_carry       <= 1'b0;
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
