module barley_tdc_calibration (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         clear_request,
    input  logic         run_request,
    input  logic         compute_request,
    input  logic         table_override,
    input  logic [9:0]   window_low,
    input  logic [9:0]   window_high,

    input  logic         conversion_valid,
    input  logic [9:0]   conversion_code,
    input  logic [4:0]   conversion_position,
    input  logic         conversion_first_lap,

    input  logic         table_write,
    input  logic [5:0]   table_index,
    input  logic [12:0]  table_data,

    output logic         busy,
    output logic [15:0]  tc_measured,
    output logic [15:0]  samples,
    output logic [47:0][12:0] inl_table
);

    localparam integer FIRST_LAP_MINIMUM = 64;
    localparam integer DENSITY_LAPS      = 11;

    // requests are taken a cycle late, from local flops that drive the whole table
    logic clear;
    logic run;
    logic compute;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clear   <= 1'b0;
            run     <= 1'b0;
            compute <= 1'b0;
        end else begin
            clear   <= clear_request;
            run     <= run_request;
            compute <= compute_request;
        end

    // table storage, which holds the code-density counts while they are gathered
    logic [12:0] entry [0:47];

    genvar position;
    generate
        for (position = 0; position < 48; position++) begin : flatten
            assign inl_table[position] = entry[position];
        end
    endgenerate

    // second differences of successive codes inside the window
    logic [9:0]  previous_code;
    logic [9:0]  older_code;
    logic        previous_ok;
    logic        older_ok;
    logic        code_ok;
    logic signed [10:0] difference_new;
    logic signed [10:0] difference_old;
    logic signed [11:0] second;
    logic [11:0] second_magnitude;
    logic        alternating;
    logic [27:0] second_sum;
    logic        accepted;
    logic [11:0] accepted_size;
    logic [15:0] main_total;
    logic [15:0] first_total;

    assign code_ok          = conversion_valid && conversion_code >= window_low && conversion_code <= window_high;
    assign difference_new   = $signed({1'b0, conversion_code}) - $signed({1'b0, previous_code});
    assign difference_old   = $signed({1'b0, previous_code}) - $signed({1'b0, older_code});
    assign second           = 12'(difference_new) - 12'(difference_old);
    assign second_magnitude = second[11] ? 12'(-second) : 12'(second);
    assign alternating      = difference_new != 11'sd0 && difference_old != 11'sd0
                           && difference_new[10] != difference_old[10];

    // density sums and table arithmetic
    typedef enum logic [2:0] {
        IDLE, PERIOD, RECIPROCAL, FETCH, ENTRY, STORE, COPY
    } step_t;

    step_t       step;
    logic [5:0]  index;
    logic [5:0]  slot;
    logic [12:0] fetched;
    logic [15:0] cumulative;
    logic [23:0] reciprocal;
    logic        first_lap_table;
    logic        arith_start;
    logic        arith_divide;
    logic [47:0] arith_a;
    logic [23:0] arith_b;
    logic        arith_busy;
    logic [47:0] arith_result;
    logic        launched;

    barley_arith arith (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (arith_start),
        .divide   (arith_divide),
        .operand_a(arith_a),
        .operand_b(arith_b),
        .busy     (arith_busy),
        .result   (arith_result)
    );

    logic [15:0] lap_total;
    logic [5:0]  lap_base;

    // only lap 0 and laps 1 to DENSITY_LAPS are counted, because a stop ahead of the ring's start
    // leaves the rest code (position 23 of lap 31) and stops beyond the shortest divided interval
    // thin out part of a lap, and either would tilt the table by up to 2 codes
    logic [9:0] lap_start;
    logic       density_lap;
    logic       density_valid;
    logic       density_first_lap;
    logic [5:0] density_slot;

    assign lap_start   = conversion_code - {5'd0, conversion_position};
    assign density_lap = lap_start <= 10'(24 * DENSITY_LAPS);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            density_valid     <= 1'b0;
            density_first_lap <= 1'b0;
            density_slot      <= 6'd0;
        end else begin
            density_valid     <= run && conversion_valid && density_lap && !table_override;
            density_first_lap <= conversion_first_lap;
            density_slot      <= conversion_first_lap ? 6'd24 + {1'b0, conversion_position} : {1'b0, conversion_position};
        end

    assign lap_total = first_lap_table ? first_total : main_total;
    assign lap_base  = first_lap_table ? 6'd24 : 6'd0;
    assign busy      = step != IDLE || compute;

    always_comb begin
        arith_start  = 1'b0;
        arith_divide = 1'b1;
        arith_a      = 48'd0;
        arith_b      = 24'd1;
        if (!launched)
            case (step)
                PERIOD: begin
                    arith_start = 1'b1;
                    arith_a     = {13'd0, second_sum, 7'd0};
                    arith_b     = {8'd0, samples};
                end
                RECIPROCAL: begin
                    arith_start = 1'b1;
                    arith_a     = 48'd24 << 23;
                    arith_b     = {8'd0, lap_total};
                end
                ENTRY: begin
                    arith_start  = 1'b1;
                    arith_divide = 1'b0;
                    arith_a      = {31'd0, cumulative, 1'b0} + {35'd0, fetched};
                    arith_b      = reciprocal;
                end
                default: ;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous_code   <= 10'd0;
            older_code      <= 10'd0;
            previous_ok     <= 1'b0;
            older_ok        <= 1'b0;
            second_sum      <= 28'd0;
            accepted        <= 1'b0;
            accepted_size   <= 12'd0;
            samples         <= 16'd0;
            main_total      <= 16'd0;
            first_total     <= 16'd0;
            tc_measured     <= 16'd0;
            step            <= IDLE;
            index           <= 6'd0;
            slot            <= 6'd0;
            fetched         <= 13'd0;
            cumulative      <= 16'd0;
            reciprocal      <= 24'd0;
            first_lap_table <= 1'b0;
            launched        <= 1'b0;
            for (int k = 0; k < 48; k++)
                entry[k] <= 13'(256 * (k % 24) + 128);
        end else if (clear) begin
            previous_ok <= 1'b0;
            older_ok    <= 1'b0;
            second_sum  <= 28'd0;
            accepted    <= 1'b0;
            samples     <= 16'd0;
            main_total  <= 16'd0;
            first_total <= 16'd0;
            step        <= IDLE;
            launched    <= 1'b0;
            if (!table_override)
                for (int k = 0; k < 48; k++)
                    entry[k] <= 13'd0;
        end else if (run) begin
            if (conversion_valid) begin
                previous_code <= conversion_code;
                older_code    <= previous_code;
            end
            previous_ok <= code_ok;
            older_ok    <= previous_ok;

            accepted      <= code_ok && previous_ok && older_ok && alternating;
            accepted_size <= second_magnitude;
            if (accepted && samples != 16'hffff) begin
                second_sum <= second_sum + {16'd0, accepted_size};
                samples    <= samples + 16'd1;
            end

            for (int k = 0; k < 48; k++)
                if (density_valid && density_slot == 6'(k) && entry[k] != 13'h1fff)
                    entry[k] <= entry[k] + 13'd1;
            if (density_valid) begin
                if (density_first_lap)
                    first_total <= first_total + 16'd1;
                else
                    main_total <= main_total + 16'd1;
            end
        end else if (table_write) begin
            for (int k = 0; k < 48; k++)
                if (table_index == 6'(k))
                    entry[k] <= table_data;
        end else begin
            // a pause in the run must not join codes from either side of it
            previous_ok <= 1'b0;
            older_ok    <= 1'b0;
            accepted    <= 1'b0;
            if (arith_start)
                launched <= 1'b1;

            case (step)
                IDLE:
                    if (compute) begin
                        step     <= PERIOD;
                        launched <= 1'b0;
                    end
                PERIOD:
                    if (launched && !arith_busy) begin
                        tc_measured     <= arith_result[47:16] != 32'd0 ? 16'hffff : arith_result[15:0];
                        first_lap_table <= 1'b0;
                        launched        <= 1'b0;
                        if (table_override)
                            step <= IDLE;
                        else
                            step <= RECIPROCAL;
                    end
                RECIPROCAL:
                    if (first_lap_table && first_total < 16'(FIRST_LAP_MINIMUM)) begin
                        index <= 6'd0;
                        step  <= COPY;
                    end else if (launched && !arith_busy) begin
                        reciprocal <= arith_result[47:24] != 24'd0 ? 24'hff_ffff : arith_result[23:0];
                        index      <= 6'd0;
                        slot       <= lap_base;
                        cumulative <= 16'd0;
                        launched   <= 1'b0;
                        step       <= FETCH;
                    end
                FETCH: begin
                    fetched  <= entry[slot];
                    launched <= 1'b0;
                    step     <= ENTRY;
                end
                ENTRY:
                    if (launched && !arith_busy)
                        step <= STORE;
                STORE: begin
                    cumulative <= cumulative + {3'd0, fetched};
                    for (int k = 0; k < 48; k++)
                        if (slot == 6'(k))
                            entry[k] <= arith_result[28:16];
                    launched   <= 1'b0;
                    if (index == 6'd23) begin
                        index <= 6'd0;
                        if (first_lap_table)
                            step <= IDLE;
                        else begin
                            first_lap_table <= 1'b1;
                            step            <= RECIPROCAL;
                        end
                    end else begin
                        index <= index + 6'd1;
                        slot  <= slot + 6'd1;
                        step  <= FETCH;
                    end
                end
                COPY: begin
                    for (int k = 0; k < 24; k++)
                        entry[k + 24] <= entry[k];
                    step <= IDLE;
                end
                default: step <= IDLE;
            endcase
        end

endmodule
