`timescale 1ps/1fs

module dco_model #(
    parameter real F_BAND_HZ      = 1.08e9,
    parameter real KDCO_HZ        = 230e3,
    parameter real FIRST_EDGE_PS  = 1000.0
) (
    input  logic [9:0] dac,
    output logic       ck
);

    realtime period;

    initial begin
        ck = 1'b0;
        #(FIRST_EDGE_PS);
        forever begin
            period = 1.0e12 / (F_BAND_HZ + KDCO_HZ * dac);
            ck = 1'b1;
            #(period / 2.0);
            ck = 1'b0;
            #(period / 2.0);
        end
    end

endmodule

// 32 bands, band 0 fastest, each tuned 0.8 to 1.2 times its centre over the DAC codes
module dco_bands_model #(
    parameter real F_TOP_HZ      = 1.75e9,
    parameter real BAND_RATIO    = 1.047,
    parameter real CURVE         = 0.05,
    parameter real FIRST_EDGE_PS = 1000.0
) (
    input  logic [4:0] band,
    input  logic [9:0] dac,
    output logic       ck
);

    real     scale = 1.0;
    realtime period;

    function automatic real frequency(input integer band_word, input integer code);
        real x;
        x = code / 1023.0;
        return scale * F_TOP_HZ / (BAND_RATIO ** band_word) * (0.8 + 0.4 * x + CURVE * x * (1.0 - x));
    endfunction

    initial begin
        ck = 1'b0;
        #(FIRST_EDGE_PS);
        forever begin
            period = 1.0e12 / frequency(band, dac);
            ck = 1'b1;
            #(period / 2.0);
            ck = 1'b0;
            #(period / 2.0);
        end
    end

endmodule

// divided edge on the ck edge after the count, retimed; the modulus is taken 1.5 ns after each edge
module divider_model #(
    parameter real RETIME_PS = 80.0
) (
    input  logic       ck,
    input  logic [3:0] mod,
    output logic       div
);

    integer  count = 0;
    integer  target = 0;
    integer  completed = 0;
    integer  edges = 0;
    integer  violations = 0;
    realtime last_edge = -1.0e9;

    initial div = 1'b0;

    always @(posedge ck) begin
        count = count + 1;
        if (edges == 0 || count == target) begin
            completed = count;
            count = 0;
            div <= #(RETIME_PS) 1'b1;
            div <= #(RETIME_PS + 1000.0) 1'b0;
        end
    end

    always @(posedge div) begin
        edges = edges + 1;
        last_edge = $realtime;
        #1500.0;
        target = mod;
    end

    always @(mod)
        if (edges > 0 && $realtime > last_edge + 1500.0)
            violations = violations + 1;

endmodule

// outputs settle SETTLE_PS after the stop and hold until HOLD_PS after the next start, with the
// counter that is not read left unsettled
module tdc_model #(
    parameter real STEP_PS        = 20.0,
    parameter real LATENCY_PS     = 50.0,
    parameter real DITHER_STEP_PS = 5.0,
    parameter real SETTLE_PS      = 1000.0,
    parameter real HOLD_PS        = 300.0
) (
    input  logic        start,
    input  logic        stop,
    input  logic [2:0]  dith,
    output logic [11:0] fine,
    output logic [4:0]  coarse_a,
    output logic [4:0]  coarse_b,
    output logic        done
);

    logic        armed = 1'b0;
    realtime     start_time;
    realtime     reference_time;
    integer      conversion = -1;
    integer      seed = 7;

    // last completed conversion, for the testbench
    integer      last_conversion = -1;
    integer      last_code;
    realtime     last_interval;
    realtime     last_reference;
    realtime     last_stop;

    initial begin
        fine     = 12'd0;
        coarse_a = 5'd0;
        coarse_b = 5'd0;
        done     = 1'b0;
    end

    always @(posedge start) begin
        reference_time = $realtime;
        start_time = $realtime + dith * DITHER_STEP_PS;
        conversion = conversion + 1;
        armed = 1'b1;
        coarse_a <= #(HOLD_PS) 5'd0;
        coarse_b <= #(HOLD_PS) 5'd0;
        done     <= #(HOLD_PS) 1'b0;
    end

    // a stop ahead of the ring's start leaves the rest state, position 23 with both counters clear
    always @(posedge stop)
        if (armed && $realtime > reference_time && $realtime - start_time + LATENCY_PS < 0.0) begin
            fine     <= #(SETTLE_PS) 12'd0;
            coarse_a <= #(SETTLE_PS) 5'd0;
            coarse_b <= #(SETTLE_PS) 5'd0;
            done     <= #(SETTLE_PS) 1'b1;
            armed = 1'b0;

            last_conversion = conversion;
            last_code = 31 * 24 + 23;
            last_interval = $realtime - reference_time;
            last_reference = reference_time;
            last_stop = $realtime;
        end

    always @(posedge stop)
        if (armed && $realtime > reference_time && $realtime - start_time + LATENCY_PS >= 0.0) begin : convert
            integer total;
            integer period;
            integer position;
            integer count_a;
            integer count_b;
            logic [11:0] word;
            total    = $rtoi(($realtime - start_time + LATENCY_PS) / STEP_PS);
            period   = total / 24;
            position = total % 24;
            for (int k = 0; k < 12; k++)
                word[k] = position >= k && position < k + 12;

            count_a = period + 1;
            count_b = position >= 12 ? period + 1 : period;
            if (position <= 5)
                count_a = period + ($random(seed) & 1);
            else if (position >= 18)
                count_a = period + 1 + ($random(seed) & 1);
            else
                count_b = period + ($random(seed) & 1);

            fine     <= #(SETTLE_PS) word;
            coarse_a <= #(SETTLE_PS) count_a[4:0];
            coarse_b <= #(SETTLE_PS) count_b[4:0];
            done     <= #(SETTLE_PS) 1'b1;
            armed = 1'b0;

            last_conversion = conversion;
            last_code = (period % 32) * 24 + position;
            last_interval = $realtime - reference_time;
            last_reference = reference_time;
            last_stop = $realtime;
        end

endmodule
