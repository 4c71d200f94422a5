localparam real F_REF_HZ   = 100.0e6;
localparam real F_TOP_HZ   = 1.75e9;
localparam real BAND_RATIO = 1.047;
localparam real CURVE      = 0.05;

logic        clk_ref = 1'b0;
logic        rst_n;
logic        ck;
logic        div;
logic [5:0]  addr = 6'd0;
logic [15:0] wdata = 16'd0;
logic        write = 1'b0;
logic        read = 1'b0;
logic [15:0] rdata;
logic [11:0] fine;
logic [4:0]  coarse_a;
logic [4:0]  coarse_b;
logic        done;
logic [2:0]  dith;
logic [4:0]  band;
logic [9:0]  dac;
logic [3:0]  mod;
logic        lock;

barley_core core (
    .clk_ref (clk_ref),
    .clk_div (div),
    .rst_n   (rst_n),
    .addr    (addr),
    .wdata   (wdata),
    .write   (write),
    .read    (read),
    .rdata   (rdata),
    .fine    (fine),
    .coarse_a(coarse_a),
    .coarse_b(coarse_b),
    .done    (done),
    .dith    (dith),
    .band    (band),
    .dac     (dac),
    .mod     (mod),
    .lock    (lock)
);

dco_bands_model #(
    .F_TOP_HZ  (F_TOP_HZ),
    .BAND_RATIO(BAND_RATIO),
    .CURVE     (CURVE)
) dco (
    .band(band),
    .dac (dac),
    .ck  (ck)
);

`include "stand_ins.svh"

always #(0.5e12 / F_REF_HZ) clk_ref = ~clk_ref;
