// the including module must declare clk_ref, ck, mod, div, dith, fine, coarse_a, coarse_b
// and done first, because an undeclared name here would become an implicit net

localparam real STEP_PS        = 20.0;
localparam real LATENCY_PS     = -300.0;
localparam real DITHER_STEP_PS = 5.0;
localparam real RETIME_PS      = 80.0;

divider_model #(
    .RETIME_PS(RETIME_PS)
) divider (
    .ck (ck),
    .mod(mod),
    .div(div)
);

tdc_model #(
    .STEP_PS       (STEP_PS),
    .LATENCY_PS    (LATENCY_PS),
    .DITHER_STEP_PS(DITHER_STEP_PS)
) tdc (
    .start   (clk_ref),
    .stop    (div),
    .dith    (dith),
    .fine    (fine),
    .coarse_a(coarse_a),
    .coarse_b(coarse_b),
    .done    (done)
);
