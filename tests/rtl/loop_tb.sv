`timescale 1ps/1fs

module loop_tb;

    localparam real    F_REF_HZ       = 100.0e6;
    localparam real    F_TARGET_HZ    = 1199.0e6;
    localparam real    KDCO_HZ        = 230.0e3;
    localparam real    LOCK_CODE      = 505.3;
    localparam real    N_NOMINAL      = 11.0 + 64881.0 / 65536.0;
    localparam real    FIRST_REF_PS   = 5000.0;
    localparam real    PERIOD_PS      = 1.0e12 / F_TARGET_HZ;
    localparam real    INITIAL_ERROR  = 0.25;
    localparam integer CYCLES         = 1500;

    logic        clk_ref = 1'b0;
    logic        ck;
    logic        div;
    logic [11:0] fine;
    logic [4:0]  coarse_a;
    logic [4:0]  coarse_b;
    logic        done;
    logic [22:0] dout;
    logic [4:0]  band;
    logic [9:0]  dac;
    logic [3:0]  mod;
    logic [2:0]  dith;
    logic        lock;

    pll_cosim dut (
        .din ({clk_ref, div, fine, coarse_a, coarse_b, done}),
        .dout(dout)
    );

    assign {band, dac, mod, dith, lock} = dout;

    `include "stand_ins.svh"

    dco_model #(
        .F_BAND_HZ    (F_TARGET_HZ - LOCK_CODE * KDCO_HZ),
        .KDCO_HZ      (KDCO_HZ),
        .FIRST_EDGE_PS(FIRST_REF_PS + (2.0 + INITIAL_ERROR) * PERIOD_PS - LATENCY_PS - RETIME_PS)
    ) dco (
        .dac(dac),
        .ck (ck)
    );

    initial begin
        #(FIRST_REF_PS);
        forever begin
            clk_ref = 1'b1;
            #(0.5e12 / F_REF_HZ);
            clk_ref = 1'b0;
            #(0.5e12 / F_REF_HZ);
        end
    end

    // phase of each divided edge from the counts alone
    real    phase_model = 0.0;
    integer div_edges = 0;

    always @(posedge div) begin
        if (div_edges > 0)
            phase_model = phase_model + divider.completed - N_NOMINAL;
        div_edges = div_edges + 1;
    end

    // per conversion: phase pairing and phase error
    real    phase_error[0:CYCLES];
    real    first_error;
    integer pairing_errors = 0;
    integer conversions = 0;

    always @(posedge div) begin
        #1;
        if (tdc.last_stop == $realtime - 1.0) begin
            real phase_logic;
            phase_logic = dut.core.loop.start_carry - $itor(dut.core.loop.start_accumulator) / 4096.0;
            if (phase_logic - phase_model > 0.02 || phase_model - phase_logic > 0.02) begin
                if (pairing_errors < 5)
                    $display("conversion %0d: logic phase %.4f, divider phase %.4f",
                             tdc.last_conversion, phase_logic, phase_model);
                pairing_errors = pairing_errors + 1;
            end
            phase_error[tdc.last_conversion] =
                (tdc.last_interval - ((2.0 + phase_model) * PERIOD_PS - LATENCY_PS)) / PERIOD_PS;
            if (tdc.last_conversion == 0)
                first_error = phase_error[0];
            conversions = tdc.last_conversion + 1;
        end
    end

    // margins of the phase word at the reference edge that samples it
    realtime phase_change = 0.0;
    realtime reference_edge = 0.0;
    realtime setup_margin = 1.0e9;
    realtime hold_margin = 1.0e9;

    always @(dut.core.divider.first_accumulator or dut.core.divider.second_carry) begin
        phase_change = $realtime;
        if (reference_edge > 0.0 && $realtime - reference_edge < hold_margin)
            hold_margin = $realtime - reference_edge;
    end

    always @(posedge clk_ref) begin
        reference_edge = $realtime;
        if (phase_change > 0.0 && $realtime - phase_change < setup_margin)
            setup_margin = $realtime - phase_change;
    end

    // per capture: code seen by the logic against the conversion
    integer capture_errors = 0;
    integer captures = 0;
    integer lock_cycle = -1;
    integer lock_drops = 0;
    integer cycle = 0;

    always @(posedge clk_ref) begin
        #1;
        if (dut.core.loop.valid_1) begin
            captures = captures + 1;
            if (tdc.last_conversion != cycle - 1) begin
                if (dut.core.loop.captured_done)
                    capture_errors = capture_errors + 1;
            end else if (!dut.core.loop.captured_done || dut.core.loop.code != tdc.last_code) begin
                if (capture_errors < 5)
                    $display("cycle %0d: logic code %0d, conversion code %0d",
                             cycle, dut.core.loop.code, tdc.last_code);
                capture_errors = capture_errors + 1;
            end
        end
        if (lock && lock_cycle < 0)
            lock_cycle = cycle;
        if (!lock && lock_cycle >= 0)
            lock_drops = lock_drops + 1;
        cycle = cycle + 1;
    end

    `include "checks.svh"

    initial begin : finish
        real worst;
        #(FIRST_REF_PS + CYCLES * 1.0e12 / F_REF_HZ + 100.0);

        worst = 0.0;
        for (int n = conversions - 20; n < conversions; n++)
            if (n >= 0 && (phase_error[n] > worst || -phase_error[n] > worst))
                worst = phase_error[n] < 0.0 ? -phase_error[n] : phase_error[n];

        $display("conversions %0d, captures %0d, lock at cycle %0d, first error %.3f T, last 20 within %.4f T",
                 conversions, captures, lock_cycle, first_error, worst);
        $display("final dac %0d, expected near %.1f", dac, LOCK_CODE);
        $display("phase word setup %.3f ns, hold %.3f ns", setup_margin / 1000.0, hold_margin / 1000.0);

        check("start phase error is a quarter period", first_error > 0.22 && first_error < 0.28);
        check("every conversion completed", conversions >= CYCLES - 1);
        check("phase of the measured edge paired with its conversion", pairing_errors == 0 && conversions > 0);
        check("captured code equals the conversion", capture_errors == 0 && captures >= CYCLES - 2);
        check("modulus held from 1.5 ns after each divided edge", divider.violations == 0);
        check("phase word settled 4 ns before the reference edge", setup_margin >= 4000.0);
        check("lock reached", lock_cycle >= 0);
        check("lock held once reached", lock_drops == 0);
        check("phase error under 0.1 T in the last 20 cycles", conversions >= 20 && worst < 0.1);

        $display("loop: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "loop test failed");
        $finish;
    end

endmodule
