module barley_core (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,

    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    input  logic [11:0] fine,
    input  logic [4:0]  coarse_a,
    input  logic [4:0]  coarse_b,
    input  logic        done,
    output logic [2:0]  dith,

    output logic [4:0]  band,
    output logic [9:0]  dac,
    output logic [3:0]  mod,
    output logic        lock
);

    localparam logic [3:0] RESET_N_INTEGER = 4'd12;
    localparam logic [4:0] RESET_BAND      = 5'd16;
    localparam logic [9:0] RESET_DAC       = 10'd512;

    localparam integer OVERRIDE_BAND  = 0;
    localparam integer OVERRIDE_DAC   = 1;
    localparam integer OVERRIDE_TC    = 2;
    localparam integer OVERRIDE_KDCO  = 3;
    localparam integer OVERRIDE_GAIN  = 4;
    localparam integer OVERRIDE_GD    = 5;
    localparam integer OVERRIDE_TABLE = 6;

    logic rst_n_ref;
    logic clk_calibration;
    logic calibration_clock_on;

    barley_reset_sync reset_sync (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_ref)
    );

    // configuration and status
    logic               enable;
    logic               start_dither_enable;
    logic               mash_dither_enable;
    logic               inl_enable;
    logic               auto_relock;
    logic               tc_trim_enable;
    logic               gd_learn_enable;
    logic               integral_fast;
    logic [3:0]         n_integer;
    logic [15:0]        fraction;
    logic               n_commit;
    logic [6:0]         override;
    logic [4:0]         band_value;
    logic [9:0]         dac_value;
    logic [3:0]         lock_shift;
    logic [3:0]         loss_shift;
    logic [3:0]         tc_step_shift;
    logic [3:0]         gd_step_shift;
    logic [3:0]         count_length;
    logic [3:0]         calibration_length;
    logic [7:0]         dac_offset;
    logic [9:0]         window_low;
    logic [9:0]         window_high;
    logic [5:0]         inl_index;
    logic               tc_write;
    logic               kdco_write;
    logic               c0_write;
    logic               gp_write;
    logic               gd_write;
    logic               inl_write;

    // sequencer and loop
    logic               missing_stop;
    logic               lock_lost;
    logic               calibration_fail;
    logic               frequency_locked;
    logic               calibrating;
    logic [3:0]         state;
    logic [15:0]        tc;
    logic signed [15:0] gd;
    logic [15:0]        gp;
    logic [15:0]        kdco;
    logic [15:0]        c0;
    logic [15:0]        count_target;
    logic [13:0]        count_last;
    logic [4:0]         bracket_low;
    logic [4:0]         bracket_high;
    logic [3:0][13:0]   bracket_counts;
    logic [1:0][9:0]    predicted;
    logic [9:0]         chosen_code;
    logic [1:0][13:0]   table_counts;
    logic [15:0]        tc_samples;
    logic [15:0]        tc_measured;
    logic [47:0][12:0]  inl_table;
    logic               tdc_clear;
    logic               tdc_run;
    logic               tdc_compute;
    logic               tdc_busy;

    logic               closed;
    logic               cancel;
    logic               holdoff;
    logic [9:0]         dac_open;
    logic               integral_load;
    logic [13:0]        integral_load_value;
    logic [13:0]        integral_code;
    logic               sequencer_tc_load;
    logic [15:0]        sequencer_tc_value;
    logic               trims;
    logic               fraction_moves;
    logic               conversion_valid;
    logic [9:0]         conversion_code;
    logic [4:0]         conversion_position;
    logic               conversion_first_lap;
    logic               conversion_disagreement;
    logic signed [21:0] error;
    logic               error_valid;

    // divider domain words
    logic [3:0]         divider_n_integer;
    logic [15:0]        divider_fraction;
    logic               divider_dither;
    logic [1:0]         divider_mode;
    logic signed [3:0]  divider_adjust;
    logic               divider_request;
    logic               divider_ack;
    logic [16:0]        first_accumulator;
    logic               second_carry;
    logic [13:0]        count_gray;

    barley_registers #(
        .RESET_N_INTEGER(RESET_N_INTEGER),
        .RESET_BAND     (RESET_BAND),
        .RESET_DAC      (RESET_DAC)
    ) registers (
        .clk                (clk_ref),
        .rst_n              (rst_n_ref),
        .addr               (addr),
        .wdata              (wdata),
        .write              (write),
        .read               (read),
        .rdata              (rdata),
        .enable             (enable),
        .start_dither_enable(start_dither_enable),
        .mash_dither_enable (mash_dither_enable),
        .inl_enable         (inl_enable),
        .auto_relock        (auto_relock),
        .tc_trim_enable     (tc_trim_enable),
        .gd_learn_enable    (gd_learn_enable),
        .integral_fast      (integral_fast),
        .n_integer          (n_integer),
        .fraction           (fraction),
        .n_commit           (n_commit),
        .override           (override),
        .band_value         (band_value),
        .dac_value          (dac_value),
        .lock_shift         (lock_shift),
        .loss_shift         (loss_shift),
        .tc_step_shift      (tc_step_shift),
        .gd_step_shift      (gd_step_shift),
        .count_length       (count_length),
        .calibration_length (calibration_length),
        .dac_offset         (dac_offset),
        .window_low         (window_low),
        .window_high        (window_high),
        .inl_index          (inl_index),
        .tc_write           (tc_write),
        .kdco_write         (kdco_write),
        .c0_write           (c0_write),
        .gp_write           (gp_write),
        .gd_write           (gd_write),
        .inl_write          (inl_write),
        .lock               (lock),
        .missing_stop       (missing_stop),
        .disagreement       (conversion_disagreement),
        .lock_lost          (lock_lost),
        .calibration_fail   (calibration_fail),
        .frequency_locked   (frequency_locked),
        .calibrating        (calibrating),
        .state              (state),
        .band               (band),
        .dac                (dac),
        .tc                 (tc),
        .kdco               (kdco),
        .c0                 (c0),
        .gp                 (gp),
        .gd                 (gd),
        .count_target       (count_target),
        .count_last         (count_last),
        .bracket_low        (bracket_low),
        .bracket_high       (bracket_high),
        .bracket_counts     (bracket_counts),
        .predicted          (predicted),
        .chosen_code        (chosen_code),
        .table_counts       (table_counts),
        .tc_samples         (tc_samples),
        .inl_table          (inl_table)
    );

    // calibration logic is clocked only while it works
    assign calibration_clock_on = calibrating || tdc_busy || inl_write;

    barley_clock_gate calibration_gate (
        .clk      (clk_ref),
        .enable   (calibration_clock_on),
        .clk_gated(clk_calibration)
    );

    barley_sequencer #(
        .RESET_BAND     (RESET_BAND),
        .RESET_DAC      (RESET_DAC),
        .RESET_N_INTEGER(RESET_N_INTEGER)
    ) sequencer (
        .clk                (clk_ref),
        .clk_gated          (clk_calibration),
        .rst_n              (rst_n_ref),
        .enable             (enable),
        .auto_relock        (auto_relock),
        .mash_dither_enable (mash_dither_enable),
        .integral_fast      (integral_fast),
        .n_integer          (n_integer),
        .fraction           (fraction),
        .n_commit           (n_commit),
        .band_override      (override[OVERRIDE_BAND]),
        .band_value         (band_value),
        .dac_override       (override[OVERRIDE_DAC]),
        .dac_value          (dac_value),
        .kdco_override      (override[OVERRIDE_KDCO]),
        .kdco_write         (kdco_write),
        .kdco_value         (wdata),
        .c0_write           (c0_write),
        .c0_value           (wdata),
        .tc_override        (override[OVERRIDE_TC]),
        .gain_override      (override[OVERRIDE_GAIN]),
        .gp_write           (gp_write),
        .gp_value           (wdata),
        .count_length       (count_length),
        .calibration_length (calibration_length),
        .dac_offset         (dac_offset),
        .count_gray         (count_gray),
        .divider_n_integer  (divider_n_integer),
        .divider_fraction   (divider_fraction),
        .divider_dither     (divider_dither),
        .divider_mode       (divider_mode),
        .divider_adjust     (divider_adjust),
        .divider_request    (divider_request),
        .divider_ack        (divider_ack),
        .lock               (lock),
        .lock_lost          (lock_lost),
        .error              (error),
        .error_valid        (error_valid),
        .conversion_code    (conversion_code),
        .window_low         (window_low),
        .window_high        (window_high),
        .integral_code      (integral_code),
        .tc                 (tc),
        .tdc_clear          (tdc_clear),
        .tdc_run            (tdc_run),
        .tdc_compute        (tdc_compute),
        .tdc_busy           (tdc_busy),
        .tc_measured        (tc_measured),
        .tdc_samples        (tc_samples),
        .band               (band),
        .dac_open           (dac_open),
        .closed             (closed),
        .cancel             (cancel),
        .holdoff            (holdoff),
        .integral_load      (integral_load),
        .integral_load_value(integral_load_value),
        .tc_load            (sequencer_tc_load),
        .tc_load_value      (sequencer_tc_value),
        .trims              (trims),
        .gp                 (gp),
        .kdco               (kdco),
        .c0                 (c0),
        .state              (state),
        .calibration_fail   (calibration_fail),
        .frequency_locked   (frequency_locked),
        .busy               (calibrating),
        .count_last         (count_last),
        .count_target       (count_target),
        .bracket_low        (bracket_low),
        .bracket_high       (bracket_high),
        .bracket_counts     (bracket_counts),
        .predicted          (predicted),
        .chosen_code        (chosen_code),
        .table_counts       (table_counts)
    );

    barley_tdc_calibration tdc_calibration (
        .clk                 (clk_calibration),
        .rst_n               (rst_n_ref),
        .clear_request       (tdc_clear),
        .run_request         (tdc_run),
        .compute_request     (tdc_compute),
        .table_override      (override[OVERRIDE_TABLE]),
        .window_low          (window_low),
        .window_high         (window_high),
        .conversion_valid    (conversion_valid),
        .conversion_code     (conversion_code),
        .conversion_position (conversion_position),
        .conversion_first_lap(conversion_first_lap),
        .table_write         (inl_write),
        .table_index         (inl_index),
        .table_data          (wdata[12:0]),
        .busy                (tdc_busy),
        .tc_measured         (tc_measured),
        .samples             (tc_samples),
        .inl_table           (inl_table)
    );

    // Within 2^-10 of an integer q ramps far inside the loop bandwidth, so the loop itself
    // takes out the Tc residue and the trim would only follow the TDC's nonlinearity. Tc holds.
    assign fraction_moves = |fraction[15:6] && !(&fraction[15:6]);

    barley_loop #(
        .RESET_DAC(RESET_DAC)
    ) loop (
        .clk                    (clk_ref),
        .rst_n                  (rst_n_ref),
        .closed                 (closed),
        .cancel                 (cancel),
        .holdoff                (holdoff),
        .dac_open               (dac_open),
        .integral_load          (integral_load),
        .integral_load_value    (integral_load_value),
        .tc_load                (sequencer_tc_load || tc_write),
        .tc_load_value          (tc_write ? wdata : sequencer_tc_value),
        .tc_trim                (trims && tc_trim_enable && fraction_moves && !override[OVERRIDE_TC]),
        .tc_step_shift          (tc_step_shift),
        .gd_load                (gd_write),
        .gd_load_value          (wdata),
        .gd_learn               (trims && gd_learn_enable && !override[OVERRIDE_GD]),
        .gd_step_shift          (gd_step_shift),
        .gp                     (gp),
        .integral_fast          (integral_fast),
        .lock_shift             (lock_shift),
        .loss_shift             (loss_shift),
        .start_dither_enable    (start_dither_enable),
        .inl_enable             (inl_enable),
        .inl_table              (inl_table),
        .first_accumulator      (first_accumulator),
        .second_carry           (second_carry),
        .fine                   (fine),
        .coarse_a               (coarse_a),
        .coarse_b               (coarse_b),
        .done                   (done),
        .dith                   (dith),
        .dac                    (dac),
        .integral_code          (integral_code),
        .tc                     (tc),
        .gd                     (gd),
        .lock                   (lock),
        .lock_lost              (lock_lost),
        .missing_stop           (missing_stop),
        .conversion_valid       (conversion_valid),
        .conversion_code        (conversion_code),
        .conversion_position    (conversion_position),
        .conversion_first_lap   (conversion_first_lap),
        .conversion_disagreement(conversion_disagreement),
        .error                  (error),
        .error_valid            (error_valid)
    );

    barley_divider_control #(
        .RESET_N_INTEGER(RESET_N_INTEGER)
    ) divider (
        .clk_div          (clk_div),
        .rst_n            (rst_n),
        .n_integer_word   (divider_n_integer),
        .fraction_word    (divider_fraction),
        .dither_word      (divider_dither),
        .mode_word        (divider_mode),
        .adjust_word      (divider_adjust),
        .update_request   (divider_request),
        .update_ack       (divider_ack),
        .modulus          (mod),
        .first_accumulator(first_accumulator),
        .second_carry     (second_carry),
        .count_gray       (count_gray)
    );

endmodule
