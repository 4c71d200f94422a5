`timescale 1ps/1fs

module barley_tdc_model #(
    parameter int POSITIONS = 24
) (
    input  logic        run,
    input  logic        start,
    input  logic        stop,
    input  logic [2:0]  dith,
    input  logic        bank,
    output logic [11:0] fine,
    output logic [4:0]  coarse_a,
    output logic [4:0]  coarse_b,
    output logic        done
);

    // the bank is written this long after the stop, and the capture edge must not come
    // within CAPTURE_SETUP_S of that write
    localparam real LOAD_DELAY_S    = 0.5e-9;
    localparam real CAPTURE_SETUP_S = 0.1e-9;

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

    logic [11:0] bank_fine [2];
    logic [4:0]  bank_coarse_a [2];
    logic [4:0]  bank_coarse_b [2];
    logic        bank_done [2];

    assign fine     = bank_fine[bank];
    assign coarse_a = bank_coarse_a[bank];
    assign coarse_b = bank_coarse_b[bank];
    assign done     = bank_done[bank];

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
        for (int b = 0; b < 2; b++) begin
            bank_fine[b]     = 12'd0;
            bank_coarse_a[b] = 5'd0;
            bank_coarse_b[b] = 5'd0;
            bank_done[b]     = 1'b0;
        end
        missing_stops   = 0;
        hold_violations = 0;
        out_of_range    = 0;
    end

    bit  active;
    int  write_bank;
    int  dither_word;
    real start_s;
    bit  load_pending;
    int  load_bank;
    real load_s [2];
    logic [11:0] load_fine;
    logic [4:0]  load_coarse_a;
    logic [4:0]  load_coarse_b;

    initial begin
        active       = 1'b0;
        load_pending = 1'b0;
        load_s[0]    = -1.0;
        load_s[1]    = -1.0;
    end

    // conversion start, while this edge captures the previous conversion's bank
    always @(posedge start)
        if (run) begin
            if ((load_pending && load_bank == int'(bank))
                || $realtime * 1e-12 - load_s[bank] < CAPTURE_SETUP_S)
                hold_violations++;

            if (active)
                missing_stops++;

            active      = 1'b1;
            write_bank  = bank ? 0 : 1;
            dither_word = int'(dith);
            start_s     = $realtime * 1e-12;
            bank_done[write_bank] = 1'b0;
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
            load_bank    = write_bank;
            load_pending = 1'b1;
        end

    always begin
        wait (load_pending);
        #(1e12 * LOAD_DELAY_S);
        bank_fine[load_bank]     = load_fine;
        bank_coarse_a[load_bank] = load_coarse_a;
        bank_coarse_b[load_bank] = load_coarse_b;
        bank_done[load_bank]     = 1'b1;
        load_s[load_bank]        = $realtime * 1e-12;
        load_pending             = 1'b0;
    end

endmodule
