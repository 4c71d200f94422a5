module barley_divider_control #(
    parameter logic [3:0] RESET_N_INTEGER = 4'd12
) (
    input  logic               clk_div,
    input  logic               rst_n,
    input  logic [3:0]         n_integer_word,
    input  logic [15:0]        fraction_word,
    input  logic               dither_word,
    input  logic               update_request,
    output logic               update_ack,
    output logic [3:0]         modulus,
    output logic signed [18:0] phase
);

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
    logic [3:0]  n_integer;
    logic [15:0] fraction;
    logic        dither_enable;

    always_ff @(posedge clk_div or negedge rst_n_div)
        if (!rst_n_div) begin
            n_integer     <= RESET_N_INTEGER;
            fraction      <= 16'd0;
            dither_enable <= 1'b1;
            update_ack    <= 1'b0;
        end else if (request_synced != update_ack) begin
            n_integer     <= n_integer_word;
            fraction      <= fraction_word;
            dither_enable <= dither_word;
            update_ack    <= request_synced;
        end

    // mash 1-1, fraction extended by one dithered bit
    logic [22:0]       lfsr;
    logic [16:0]       first_accumulator;
    logic [16:0]       second_accumulator;
    logic              second_carry;
    logic [16:0]       increment;
    logic [17:0]       first_sum;
    logic [18:0]       three_sum;
    logic [16:0]       second_next;
    logic              second_carry_next;
    logic [18:0]       minus_sum;
    logic [1:0]        carries;
    logic signed [2:0] offset;

    assign increment = {fraction, dither_enable & lfsr[0]};
    assign first_sum = {1'b0, first_accumulator} + {1'b0, increment};

    // the second stage adds all three words at once and takes the first carry off afterwards,
    // so the two carry chains run side by side rather than one after the other
    assign three_sum         = {2'b00, second_accumulator} + {2'b00, first_accumulator} + {2'b00, increment};
    assign second_next       = three_sum[16:0];
    assign second_carry_next = three_sum[18] | (three_sum[17] & ~first_sum[17]);

    // phase c2 - a1 rebuilt as (c1 + c2) * 2^17 - (a1 + x), again without chaining two adders
    assign minus_sum = 19'd0 - ({2'b00, first_accumulator} + {2'b00, increment});
    assign carries   = {1'b0, first_sum[17]} + {1'b0, second_carry_next};

    assign offset = $signed({2'b00, first_sum[17]}) + $signed({2'b00, second_carry_next})
                  - $signed({2'b00, second_carry});

    // modulus for the coming interval and the phase of the edge that ends it
    always_ff @(posedge clk_div or negedge rst_n_div)
        if (!rst_n_div) begin
            lfsr               <= 23'd1;
            first_accumulator  <= 17'd0;
            second_accumulator <= 17'd0;
            second_carry       <= 1'b0;
            modulus            <= RESET_N_INTEGER;
            phase              <= 19'sd0;
        end else begin
            lfsr               <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            first_accumulator  <= first_sum[16:0];
            second_accumulator <= second_next;
            second_carry       <= second_carry_next;
            modulus            <= n_integer + {offset[2], offset};
            phase              <= $signed({minus_sum[18:17] + carries, minus_sum[16:0]});
        end

endmodule
