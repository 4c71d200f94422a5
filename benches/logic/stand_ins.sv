`timescale 1ps/1fs

// Divided edges straight from the DCO's phase, with no DCO edge simulated. The
// phase is integrated across every band or code change, and each count starts from
// the modulus that the logic sets at the edge before.
module bench_dco_divider (
    input  logic [4:0] band,
    input  logic [9:0] dac,
    input  logic [3:0] mod,
    output logic       div
);

    localparam real START_PS = 1000.0;

    integer  code_count;
    real     codes[0:15];
    real     table_hz[0:31][0:15];
    logic    present[0:31];

    real     freq = 0.0;
    real     cycles_left = 0.0;
    realtime last_update = 0.0;
    integer  generation = 0;
    logic    running = 1'b0;

    initial begin : load
        integer file;
        integer entry;
        integer row;
        real    value;
        for (int b = 0; b < 32; b++)
            present[b] = 1'b0;
        file = $fopen("dco.txt", "r");
        if (file == 0)
            $fatal(1, "dco.txt not found");
        if ($fscanf(file, "%d", code_count) != 1 || code_count < 2 || code_count > 16)
            $fatal(1, "dco.txt: bad code count");
        for (int k = 0; k < code_count; k++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "dco.txt: bad code list");
            codes[k] = value;
        end
        while ($fscanf(file, "%d", row) == 1) begin
            if (row < 0 || row > 31)
                $fatal(1, "dco.txt: bad band %0d", row);
            for (int k = 0; k < code_count; k++) begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "dco.txt: short row for band %0d", row);
                table_hz[row][k] = value;
            end
            present[row] = 1'b1;
        end
        $fclose(file);
    end

    function automatic real frequency(input logic [4:0] b, input logic [9:0] c);
        integer k;
        real    share;
        if ($isunknown(b) || $isunknown(c) || !present[b])
            $fatal(1, "dco: no frequency for band %b code %b", b, c);
        k = 0;
        while (k < code_count - 2 && c > codes[k + 1])
            k = k + 1;
        share = (c - codes[k]) / (codes[k + 1] - codes[k]);
        return table_hz[b][k] + share * (table_hz[b][k + 1] - table_hz[b][k]);
    endfunction

    task automatic schedule();
        integer  mine;
        realtime delay;
        generation = generation + 1;
        mine = generation;
        delay = cycles_left / freq * 1.0e12;
        fork
            begin
                #(delay);
                if (mine == generation)
                    fire();
            end
        join_none
    endtask

    task automatic fire();
        div = 1'b1;
        last_update = $realtime;
        cycles_left = 0.0;
        #1;
        if ($isunknown(mod) || mod < 4)
            $fatal(1, "dco: modulus %b", mod);
        cycles_left = mod;
        schedule();
        #999;
        div = 1'b0;
    endtask

    initial begin
        div = 1'b0;
        #(START_PS);
        freq = frequency(band, dac);
        last_update = $realtime;
        cycles_left = mod;
        running = 1'b1;
        schedule();
    end

    always @(band or dac)
        if (running) begin
            cycles_left = cycles_left - ($realtime - last_update) * 1.0e-12 * freq;
            last_update = $realtime;
            freq = frequency(band, dac);
            schedule();
        end

endmodule

// Conversions into two hold banks, with the counter that is not read left unsettled.
// A port interval t reads floor((t + latency) / step), as the tdc bench defines its
// latency, so a negative latency leaves short intervals unconverted.
module bench_tdc (
    input  logic        start,
    input  logic        stop,
    input  logic [2:0]  dith,
    input  logic        bank,
    output logic [11:0] fine,
    output logic [4:0]  coarse_a,
    output logic [4:0]  coarse_b,
    output logic        done
);

    real     step_ps;
    real     latency_ps;
    real     dither_step_ps;
    real     range_ps;
    real     transitions_ps[0:23];

    logic [11:0] bank_fine[0:1];
    logic [4:0]  bank_coarse_a[0:1];
    logic [4:0]  bank_coarse_b[0:1];
    logic        bank_done[0:1];
    logic        target;
    logic        armed = 1'b0;
    realtime     start_time;
    integer      seed = 7;
    integer      conversions = 0;
    integer      missing = 0;

    initial begin : load
        integer file;
        real    value;
        file = $fopen("tdc.txt", "r");
        if (file == 0)
            $fatal(1, "tdc.txt not found");
        if ($fscanf(file, "%f %f %f %f", step_ps, latency_ps, dither_step_ps, range_ps) != 4)
            $fatal(1, "tdc.txt: bad first line");
        for (int k = 0; k < 24; k++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "tdc.txt: short transition list");
            transitions_ps[k] = value;
        end
        $fclose(file);
        for (int k = 0; k < 2; k++) begin
            bank_fine[k] = 12'd0;
            bank_coarse_a[k] = 5'd0;
            bank_coarse_b[k] = 5'd0;
            bank_done[k] = 1'b0;
        end
    end

    assign fine     = bank_fine[bank];
    assign coarse_a = bank_coarse_a[bank];
    assign coarse_b = bank_coarse_b[bank];
    assign done     = bank_done[bank];

    always @(posedge start) begin
        if (armed)
            missing = missing + 1;
        target = ~bank;
        bank_done[target] = 1'b0;
        start_time = $realtime + dith * dither_step_ps;
        armed = 1'b1;
    end

    always @(posedge stop)
        if (armed && $realtime - start_time + latency_ps >= 0.0
                && $realtime - start_time <= range_ps) begin : convert
            real    ring_ps;
            real    offset;
            integer period;
            integer position;
            integer count_a;
            integer count_b;
            ring_ps  = 24.0 * step_ps;
            offset   = $realtime - start_time + latency_ps;
            period   = $rtoi(offset / ring_ps);
            offset   = offset - period * ring_ps;
            position = 0;
            while (position < 23 && offset >= transitions_ps[position + 1] - transitions_ps[0])
                position = position + 1;
            for (int k = 0; k < 12; k++)
                bank_fine[target][k] = position >= k && position < k + 12;

            count_a = period + 1;
            count_b = position >= 12 ? period + 1 : period;
            if (position <= 5)
                count_a = period + ($random(seed) & 1);
            else if (position >= 18)
                count_a = period + 1 + ($random(seed) & 1);
            else
                count_b = period + ($random(seed) & 1);

            bank_coarse_a[target] = count_a[4:0];
            bank_coarse_b[target] = count_b[4:0];
            bank_done[target] = 1'b1;
            armed = 1'b0;
            conversions = conversions + 1;
        end

endmodule
