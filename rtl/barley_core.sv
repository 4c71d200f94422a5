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
    output logic        bank,
    output logic [2:0]  dith,

    output logic [4:0]  band,
    output logic [9:0]  dac,
    output logic [3:0]  mod,
    output logic        lock
);

    localparam logic [3:0] RESET_N_INTEGER = 4'd12;
    localparam logic [4:0] RESET_BAND      = 5'd16;
    localparam logic [9:0] RESET_DAC       = 10'd512;

    logic rst_n_ref;

    barley_reset_sync reset_sync (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .rst_n_sync(rst_n_ref)
    );

    logic               loop_enable;
    logic               start_dither_enable;
    logic               dac_override;
    logic [4:0]         band_setting;
    logic [9:0]         dac_start;
    logic [15:0]        tc;
    logic [15:0]        gp;
    logic [15:0]        gi;
    logic [15:0]        gd;
    logic [3:0]         n_integer_held;
    logic [15:0]        fraction_held;
    logic               mash_dither_held;
    logic               update_request;
    logic               update_ack;
    logic               missing_stop;
    logic               lock_lost;
    logic signed [18:0] phase;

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
        .loop_enable        (loop_enable),
        .start_dither_enable(start_dither_enable),
        .dac_override       (dac_override),
        .band_setting       (band_setting),
        .dac_start          (dac_start),
        .tc                 (tc),
        .gp                 (gp),
        .gi                 (gi),
        .gd                 (gd),
        .n_integer_held     (n_integer_held),
        .fraction_held      (fraction_held),
        .mash_dither_held   (mash_dither_held),
        .update_request     (update_request),
        .update_ack         (update_ack),
        .lock               (lock),
        .missing_stop       (missing_stop),
        .lock_lost          (lock_lost),
        .band               (band),
        .dac                (dac)
    );

    barley_divider_control #(
        .RESET_N_INTEGER(RESET_N_INTEGER)
    ) divider (
        .clk_div        (clk_div),
        .rst_n          (rst_n),
        .n_integer_word (n_integer_held),
        .fraction_word  (fraction_held),
        .dither_word    (mash_dither_held),
        .update_request (update_request),
        .update_ack     (update_ack),
        .modulus        (mod),
        .phase          (phase)
    );

    barley_loop #(
        .RESET_BAND(RESET_BAND),
        .RESET_DAC (RESET_DAC)
    ) loop (
        .clk                (clk_ref),
        .rst_n              (rst_n_ref),
        .loop_enable        (loop_enable),
        .start_dither_enable(start_dither_enable),
        .dac_override       (dac_override),
        .band_setting       (band_setting),
        .dac_start          (dac_start),
        .tc                 (tc),
        .gp                 (gp),
        .gi                 (gi),
        .gd                 (gd),
        .phase              (phase),
        .fine               (fine),
        .coarse_a           (coarse_a),
        .coarse_b           (coarse_b),
        .done               (done),
        .bank               (bank),
        .dith               (dith),
        .band               (band),
        .dac                (dac),
        .lock               (lock),
        .missing_stop       (missing_stop),
        .lock_lost          (lock_lost)
    );

endmodule
