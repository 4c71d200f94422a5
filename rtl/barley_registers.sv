module barley_registers #(
    parameter logic [3:0] RESET_N_INTEGER = 4'd12,
    parameter logic [4:0] RESET_BAND      = 5'd16,
    parameter logic [9:0] RESET_DAC       = 10'd512
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic [5:0]         addr,
    input  logic [15:0]        wdata,
    input  logic               write,
    input  logic               read,
    output logic [15:0]        rdata,

    // configuration
    output logic               enable,
    output logic               start_dither_enable,
    output logic               mash_dither_enable,
    output logic               inl_enable,
    output logic               auto_relock,
    output logic               tc_trim_enable,
    output logic               gd_learn_enable,
    output logic               integral_fast,
    output logic [3:0]         n_integer,
    output logic [15:0]        fraction,
    output logic               n_commit,
    output logic [6:0]         override,
    output logic [4:0]         band_value,
    output logic [9:0]         dac_value,
    output logic [3:0]         lock_shift,
    output logic [3:0]         loss_shift,
    output logic [3:0]         tc_step_shift,
    output logic [3:0]         gd_step_shift,
    output logic [3:0]         count_length,
    output logic [3:0]         calibration_length,
    output logic [7:0]         dac_offset,
    output logic [9:0]         window_low,
    output logic [9:0]         window_high,
    output logic [5:0]         inl_index,

    // words the logic writes, loaded over the bus only under their override bit
    output logic               tc_write,
    output logic               kdco_write,
    output logic               c0_write,
    output logic               gp_write,
    output logic               gd_write,
    output logic               inl_write,

    // readback
    input  logic               lock,
    input  logic               missing_stop,
    input  logic               disagreement,
    input  logic               lock_lost,
    input  logic               calibration_fail,
    input  logic               frequency_locked,
    input  logic               calibrating,
    input  logic [3:0]         state,
    input  logic [4:0]         band,
    input  logic [9:0]         dac,
    input  logic [15:0]        tc,
    input  logic [15:0]        kdco,
    input  logic [15:0]        c0,
    input  logic [15:0]        gp,
    input  logic [15:0]        gd,
    input  logic [15:0]        count_target,
    input  logic [13:0]        count_last,
    input  logic [4:0]         bracket_low,
    input  logic [4:0]         bracket_high,
    input  logic [3:0][13:0]   bracket_counts,
    input  logic [1:0][9:0]    predicted,
    input  logic [9:0]         chosen_code,
    input  logic [1:0][13:0]   table_counts,
    input  logic [15:0]        tc_samples,
    input  logic [47:0][12:0]  inl_table
);

    localparam logic [5:0] ADDR_CONTROL         = 6'h00;
    localparam logic [5:0] ADDR_N_INTEGER       = 6'h01;
    localparam logic [5:0] ADDR_FRACTION        = 6'h02;
    localparam logic [5:0] ADDR_OVERRIDE        = 6'h03;
    localparam logic [5:0] ADDR_STATUS          = 6'h04;
    localparam logic [5:0] ADDR_STATE           = 6'h05;
    localparam logic [5:0] ADDR_BAND            = 6'h06;
    localparam logic [5:0] ADDR_DAC             = 6'h07;
    localparam logic [5:0] ADDR_TC              = 6'h08;
    localparam logic [5:0] ADDR_KDCO            = 6'h09;
    localparam logic [5:0] ADDR_C0              = 6'h0a;
    localparam logic [5:0] ADDR_GP              = 6'h0b;
    localparam logic [5:0] ADDR_GD              = 6'h0c;
    localparam logic [5:0] ADDR_LOCK_THRESHOLDS = 6'h0e;
    localparam logic [5:0] ADDR_LMS             = 6'h0f;
    localparam logic [5:0] ADDR_CALIBRATION     = 6'h10;
    localparam logic [5:0] ADDR_WINDOW_LOW      = 6'h11;
    localparam logic [5:0] ADDR_WINDOW_HIGH     = 6'h12;
    localparam logic [5:0] ADDR_COUNT_TARGET    = 6'h13;
    localparam logic [5:0] ADDR_COUNT_LAST      = 6'h14;
    localparam logic [5:0] ADDR_BRACKET         = 6'h15;
    localparam logic [5:0] ADDR_BRACKET_COUNT   = 6'h16;
    localparam logic [5:0] ADDR_PREDICTED_LOW   = 6'h1a;
    localparam logic [5:0] ADDR_PREDICTED_HIGH  = 6'h1b;
    localparam logic [5:0] ADDR_CHOSEN_CODE     = 6'h1c;
    localparam logic [5:0] ADDR_TABLE_LOW       = 6'h1d;
    localparam logic [5:0] ADDR_TABLE_HIGH      = 6'h1e;
    localparam logic [5:0] ADDR_TC_SAMPLES      = 6'h1f;
    localparam logic [5:0] ADDR_INL_INDEX       = 6'h20;
    localparam logic [5:0] ADDR_INL_DATA        = 6'h21;
    localparam logic [5:0] ADDR_DISAGREEMENTS   = 6'h22;

    localparam integer OVERRIDE_BAND  = 0;
    localparam integer OVERRIDE_DAC   = 1;
    localparam integer OVERRIDE_TC    = 2;
    localparam integer OVERRIDE_KDCO  = 3;
    localparam integer OVERRIDE_GAIN  = 4;
    localparam integer OVERRIDE_GD    = 5;
    localparam integer OVERRIDE_TABLE = 6;

    logic [3:0]  n_integer_staged;
    logic        staged_too_large;
    logic        n_refused;
    logic        missing_stop_seen;
    logic        disagreement_seen;
    logic [15:0] disagreements;
    logic        lock_lost_seen;
    logic        fraction_accepted;

    // N is 6.0 to 12.0 inclusive
    always_comb begin
        fraction_accepted = 1'b0;
        if (!staged_too_large) begin
            if (n_integer_staged >= 4'd6 && n_integer_staged <= 4'd11)
                fraction_accepted = 1'b1;
            else if (n_integer_staged == 4'd12 && wdata == 16'd0)
                fraction_accepted = 1'b1;
        end
    end

    logic selected;
    assign selected = write;

    assign tc_write   = selected && addr == ADDR_TC       && override[OVERRIDE_TC];
    assign kdco_write = selected && addr == ADDR_KDCO     && override[OVERRIDE_KDCO];
    assign c0_write   = selected && addr == ADDR_C0       && override[OVERRIDE_KDCO];
    assign gp_write   = selected && addr == ADDR_GP       && override[OVERRIDE_GAIN];
    assign gd_write   = selected && addr == ADDR_GD       && override[OVERRIDE_GD];
    assign inl_write  = selected && addr == ADDR_INL_DATA && override[OVERRIDE_TABLE];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable              <= 1'b0;
            start_dither_enable <= 1'b1;
            mash_dither_enable  <= 1'b1;
            inl_enable          <= 1'b1;
            auto_relock         <= 1'b1;
            tc_trim_enable      <= 1'b1;
            gd_learn_enable     <= 1'b1;
            integral_fast       <= 1'b0;
            n_integer           <= RESET_N_INTEGER;
            fraction            <= 16'd0;
            n_integer_staged    <= RESET_N_INTEGER;
            staged_too_large    <= 1'b0;
            n_commit            <= 1'b0;
            override            <= 7'd0;
            band_value          <= RESET_BAND;
            dac_value           <= RESET_DAC;
            lock_shift          <= 4'd4;
            loss_shift          <= 4'd2;
            tc_step_shift       <= 4'd8;
            gd_step_shift       <= 4'd8;
            count_length        <= 4'd12;
            calibration_length  <= 4'd12;
            dac_offset          <= 8'd12;
            window_low          <= 10'd112;
            window_high         <= 10'd400;
            inl_index           <= 6'd0;
            n_refused           <= 1'b0;
            missing_stop_seen   <= 1'b0;
            disagreement_seen   <= 1'b0;
            disagreements       <= 16'd0;
            lock_lost_seen      <= 1'b0;
        end else begin
            n_commit <= 1'b0;
            if (missing_stop)
                missing_stop_seen <= 1'b1;
            if (disagreement) begin
                disagreement_seen <= 1'b1;
                if (disagreements != 16'hffff)
                    disagreements <= disagreements + 16'd1;
            end
            if (lock_lost)
                lock_lost_seen <= 1'b1;

            if (write)
                case (addr)
                    ADDR_CONTROL: begin
                        enable              <= wdata[0];
                        start_dither_enable <= wdata[1];
                        mash_dither_enable  <= wdata[2];
                        inl_enable          <= wdata[3];
                        auto_relock         <= wdata[4];
                        tc_trim_enable      <= wdata[5];
                        gd_learn_enable     <= wdata[6];
                        integral_fast       <= wdata[7];
                        if (wdata[2] != mash_dither_enable)
                            n_commit <= 1'b1;
                    end
                    ADDR_N_INTEGER: begin
                        n_integer_staged <= wdata[3:0];
                        staged_too_large <= |wdata[15:4];
                    end
                    ADDR_FRACTION:
                        if (fraction_accepted) begin
                            n_integer <= n_integer_staged;
                            fraction  <= wdata;
                            n_commit  <= 1'b1;
                        end else begin
                            n_refused <= 1'b1;
                        end
                    ADDR_OVERRIDE: override <= wdata[6:0];
                    ADDR_BAND:
                        if (override[OVERRIDE_BAND])
                            band_value <= wdata[4:0];
                    ADDR_DAC:
                        if (override[OVERRIDE_DAC])
                            dac_value <= wdata[9:0];
                    ADDR_LOCK_THRESHOLDS: begin
                        lock_shift <= wdata[3:0];
                        loss_shift <= wdata[7:4];
                    end
                    ADDR_LMS: begin
                        tc_step_shift <= wdata[3:0];
                        gd_step_shift <= wdata[7:4];
                    end
                    ADDR_CALIBRATION: begin
                        count_length       <= wdata[3:0];
                        calibration_length <= wdata[7:4];
                        dac_offset         <= wdata[15:8];
                    end
                    ADDR_WINDOW_LOW:  window_low  <= wdata[9:0];
                    ADDR_WINDOW_HIGH: window_high <= wdata[9:0];
                    ADDR_INL_INDEX:   inl_index   <= wdata[5:0];
                    ADDR_STATUS: begin
                        if (wdata[1]) missing_stop_seen <= missing_stop;
                        if (wdata[2]) n_refused         <= 1'b0;
                        if (wdata[3]) lock_lost_seen    <= lock_lost;
                        if (wdata[4]) begin
                            disagreement_seen <= disagreement;
                            disagreements     <= {15'd0, disagreement};
                        end
                    end
                    default: ;
                endcase
        end

    // read data, one cycle after read
    logic [15:0] read_word;
    logic [12:0] inl_entry;

    always_comb begin
        inl_entry = 13'd0;
        for (int k = 0; k < 48; k++)
            if (inl_index == 6'(k))
                inl_entry = inl_entry | inl_table[k];
    end

    always_comb
        case (addr)
            ADDR_CONTROL:         read_word = {8'd0, integral_fast, gd_learn_enable, tc_trim_enable, auto_relock, inl_enable,
                                               mash_dither_enable, start_dither_enable, enable};
            ADDR_N_INTEGER:       read_word = {12'd0, n_integer};
            ADDR_FRACTION:        read_word = fraction;
            ADDR_OVERRIDE:        read_word = {9'd0, override};
            ADDR_STATUS:          read_word = {8'd0, calibrating, frequency_locked, calibration_fail, disagreement_seen,
                                               lock_lost_seen, n_refused, missing_stop_seen, lock};
            ADDR_STATE:           read_word = {12'd0, state};
            ADDR_BAND:            read_word = {11'd0, band};
            ADDR_DAC:             read_word = {6'd0, dac};
            ADDR_TC:              read_word = tc;
            ADDR_KDCO:            read_word = kdco;
            ADDR_C0:              read_word = c0;
            ADDR_GP:              read_word = gp;
            ADDR_GD:              read_word = gd;
            ADDR_LOCK_THRESHOLDS: read_word = {8'd0, loss_shift, lock_shift};
            ADDR_LMS:             read_word = {8'd0, gd_step_shift, tc_step_shift};
            ADDR_CALIBRATION:     read_word = {dac_offset, calibration_length, count_length};
            ADDR_WINDOW_LOW:      read_word = {6'd0, window_low};
            ADDR_WINDOW_HIGH:     read_word = {6'd0, window_high};
            ADDR_COUNT_TARGET:    read_word = count_target;
            ADDR_COUNT_LAST:      read_word = {2'd0, count_last};
            ADDR_BRACKET:         read_word = {3'd0, bracket_high, 3'd0, bracket_low};
            ADDR_BRACKET_COUNT,
            ADDR_BRACKET_COUNT + 6'd1,
            ADDR_BRACKET_COUNT + 6'd2,
            ADDR_BRACKET_COUNT + 6'd3: read_word = {2'd0, bracket_counts[addr[1:0] - 2'd2]};
            ADDR_PREDICTED_LOW:   read_word = {6'd0, predicted[0]};
            ADDR_PREDICTED_HIGH:  read_word = {6'd0, predicted[1]};
            ADDR_CHOSEN_CODE:     read_word = {6'd0, chosen_code};
            ADDR_TABLE_LOW:       read_word = {2'd0, table_counts[0]};
            ADDR_TABLE_HIGH:      read_word = {2'd0, table_counts[1]};
            ADDR_TC_SAMPLES:      read_word = tc_samples;
            ADDR_INL_INDEX:       read_word = {10'd0, inl_index};
            ADDR_INL_DATA:        read_word = {3'd0, inl_entry};
            ADDR_DISAGREEMENTS:   read_word = disagreements;
            default:              read_word = 16'd0;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= 16'd0;
        else if (read)
            rdata <= read_word;

endmodule
