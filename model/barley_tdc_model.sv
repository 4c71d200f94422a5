`timescale 1ps/1fs

module barley_tdc_model #(
    parameter int POSITIONS = 24
) (
    input  logic        run,
    input  logic        start,
    input  logic        stop,
    input  logic [2:0]  dith,
    output logic [11:0] fine,
    output logic [4:0]  coarse_a,
    output logic [4:0]  coarse_b,
    output logic        done
);

    // the outputs change this long after the stop and hold until this long after the next start
    localparam real SETTLE_S = 1.0e-9;
    localparam real HOLD_S   = 0.3e-9;

    real step_s;
    real latency_s;
    real dither_step_s;
    real noise_s;
    real range_s;
    real transitions_s [POSITIONS];
    int  seed;
    bit  noise_on;
    bit  nonlinear_on;

    // counts read by the testbench
    int  missing_stops;
    int  hold_violations;
    int  out_of_range;
    real last_interval_s;

    // position edges within a ring period
    real edge_s [POSITIONS];

    task automatic prepare();
        real slope;
        real mean;
        real spread;
        slope  = 0.0;
        spread = 0.0;
        for (int p = 0; p < POSITIONS; p++) begin
            slope  += (p - 0.5 * (POSITIONS - 1)) * (transitions_s[p] - transitions_s[0]);
            spread += (p - 0.5 * (POSITIONS - 1)) * (p - 0.5 * (POSITIONS - 1));
        end
        slope /= spread;
        mean = 0.0;
        for (int p = 0; p < POSITIONS; p++)
            mean += (transitions_s[p] - transitions_s[0] - p * slope) / POSITIONS;
        for (int p = 0; p < POSITIONS; p++)
            edge_s[p] = p * step_s + (nonlinear_on ? transitions_s[p] - transitions_s[0] - p * slope - mean : 0.0);
    endtask

    function automatic real gauss();
        return $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    // rest state, position 23 with both counters clear
    initial begin
        fine            = 12'd0;
        coarse_a        = 5'd0;
        coarse_b        = 5'd0;
        done            = 1'b0;
        missing_stops   = 0;
        hold_violations = 0;
        out_of_range    = 0;
    end

    bit  active;
    int  dither_word;
    real start_s;
    bit  clear_pending;
    bit  load_pending;
    logic [11:0] load_fine;
    logic [4:0]  load_coarse_a;
    logic [4:0]  load_coarse_b;

    initial begin
        active        = 1'b0;
        clear_pending = 1'b0;
        load_pending  = 1'b0;
    end

    // conversion start, while this edge captures the previous conversion
    always @(posedge start)
        if (run) begin
            if (load_pending)
                hold_violations++;

            if (active)
                missing_stops++;

            active        = 1'b1;
            dither_word   = int'(dith);
            start_s       = $realtime * 1e-12;
            clear_pending = 1'b1;
        end

    // the counters and done are cleared once the capture's hold time has passed
    always begin
        wait (clear_pending);
        #(1e12 * HOLD_S);
        coarse_a      = 5'd0;
        coarse_b      = 5'd0;
        done          = 1'b0;
        clear_pending = 1'b0;
    end

    real interval;
    real ring;
    real rest;
    int  lap;
    int  position;

    always @(posedge stop)
        if (run && active) begin
            active = 1'b0;
            last_interval_s = $realtime * 1e-12 - start_s;
            if (last_interval_s > range_s)
                out_of_range++;

            interval = last_interval_s + latency_s - dither_word * dither_step_s;
            if (noise_on)
                interval += noise_s * gauss();

            // lap and position
            ring = POSITIONS * step_s;
            lap  = $rtoi($floor(interval / ring));
            rest = interval - lap * ring;
            if (rest < edge_s[0]) begin
                lap  = lap - 1;
                rest = rest + ring;
            end
            position = 0;
            for (int p = 1; p < POSITIONS; p++)
                if (rest >= edge_s[p])
                    position = p;

            if (interval < 0.0) begin
                load_fine     = 12'd0;
                load_coarse_a = 5'd0;
                load_coarse_b = 5'd0;
            end else begin
                for (int k = 0; k < 12; k++)
                    load_fine[k] = ((position - k + POSITIONS) % POSITIONS) < 12;
                load_coarse_a = 5'(lap + 1);
                load_coarse_b = position < 12 ? 5'(lap) : 5'(lap + 1);
            end
            load_pending = 1'b1;
        end

    always begin
        wait (load_pending);
        #(1e12 * SETTLE_S);
        fine         = load_fine;
        coarse_a     = load_coarse_a;
        coarse_b     = load_coarse_b;
        done         = 1'b1;
        load_pending = 1'b0;
    end

endmodule
