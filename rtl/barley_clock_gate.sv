module barley_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

`ifdef BARLEY_SYNTHESIS
    sky130_fd_sc_hd__dlclkp_4 gate (
        .CLK (clk),
        .GATE(enable),
        .GCLK(clk_gated)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign clk_gated = clk & enable_latched;
`endif

endmodule
