`timescale 1ps/1fs

module logic_tb;

    localparam real REF_PERIOD_PS = 10000.0;
    localparam real FIRST_REF_PS  = 5000.0;

    logic        clk_ref = 1'b0;
    logic        clk_div;
    logic        rst_n = 1'b1;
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

    logic run = 1'b0;
    logic ck;

    barley_core core (.*);

    barley_dco_model dco (
        .run (run),
        .band(band),
        .dac (dac),
        .ck  (ck)
    );

    barley_divider_model divider (
        .run(run),
        .ck (ck),
        .mod(mod),
        .div(clk_div)
    );

    barley_tdc_model tdc (
        .run     (run),
        .start   (clk_ref),
        .stop    (clk_div),
        .dith    (dith),
        .fine    (fine),
        .coarse_a(coarse_a),
        .coarse_b(coarse_b),
        .done    (done)
    );

    // model parameters, as name, count and values
    real settle_s;

    task automatic load_parameters(input string path);
        integer file;
        integer count;
        integer codes;
        integer bands;
        integer found;
        real    value;
        string  key;

        codes = 0;
        bands = 0;
        found = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s not found", path);
        while ($fscanf(file, "%s %d", key, count) == 2) begin
            for (int i = 0; i < count; i++) begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "%s: value %0d of %s unreadable", path, i, key);
                if (key == "bias_settle_s")
                    settle_s = value;
                else if (key == "dco_bands") begin
                    dco.band_word[i] = $rtoi(value);
                    bands = i + 1;
                end else if (key == "dco_codes") begin
                    dco.codes[i] = value;
                    codes = i + 1;
                end else if (key == "dco_f_hz") begin
                    if (codes == 0 || i >= bands * codes)
                        $fatal(1, "%s: dco_f_hz before its bands and codes, or too long", path);
                    dco.f_hz[(i / codes) * dco.MAX_CODES + i % codes] = value;
                end else if (key == "dco_step_tau_s")
                    dco.step_tau_s = value;
                else if (key == "divider_delay_s")
                    divider.delay_s = value;
                else if (key == "tdc_step_s")
                    tdc.step_s = value;
                else if (key == "tdc_latency_s")
                    tdc.latency_s = value;
                else if (key == "tdc_dither_step_s")
                    tdc.dither_step_s = value;
                else if (key == "tdc_range_s")
                    tdc.range_s = value;
                else if (key == "tdc_transitions_s")
                    tdc.transitions_s[i] = value;
                else
                    $fatal(1, "%s: unknown key %s", path, key);
            end
            found = found + 1;
        end
        $fclose(file);
        if (found != 11 || codes < 2 || bands < 1)
            $fatal(1, "%s: %0d keys, %0d bands, %0d codes", path, found, bands, codes);
        dco.band_count = bands;
        dco.code_count = codes;
        dco.prepare();
        dco.white_on = 1'b0;
        dco.flicker_on = 1'b0;
        dco.dac_noise_on = 1'b0;
        tdc.noise_on = 1'b0;
        tdc.nonlinear_on = 1'b1;
        tdc.prepare();
    endtask

    initial begin
        #(FIRST_REF_PS);
        forever begin
            clk_ref = 1'b1;
            #(REF_PERIOD_PS / 2.0);
            clk_ref = 1'b0;
            #(REF_PERIOD_PS / 2.0);
        end
    end

    integer cycle = 0;

    always @(posedge clk_ref)
        cycle <= cycle + 1;

    // watch window
    logic   watching = 1'b0;
    logic   lock_seen;
    integer watch_start;
    integer lock_rises;
    integer lock_falls;
    integer dac_min;
    integer dac_max;
    integer div_edges;
    integer missing_start;
    integer hold_start;

    task automatic watch_begin();
        watch_start   = cycle;
        lock_seen     = lock;
        lock_rises    = 0;
        lock_falls    = 0;
        dac_min       = dac;
        dac_max       = dac;
        div_edges     = 0;
        missing_start = tdc.missing_stops;
        hold_start    = tdc.hold_violations;
        watching      = 1'b1;
    endtask

    always @(posedge clk_ref)
        if (watching) begin
            #1;
            if (lock && !lock_seen)
                lock_rises = lock_rises + 1;
            if (!lock && lock_seen)
                lock_falls = lock_falls + 1;
            lock_seen = lock;
            if (dac < dac_min)
                dac_min = dac;
            if (dac > dac_max)
                dac_max = dac;
        end

    always @(posedge clk_div)
        if (watching)
            div_edges = div_edges + 1;

    // register bus, driven between reference edges
    task automatic bus_write(input integer address, input integer data);
        @(negedge clk_ref);
        addr  = address[5:0];
        wdata = data[15:0];
        write = 1'b1;
        @(negedge clk_ref);
        write = 1'b0;
    endtask

    task automatic bus_read(input integer address, output integer data);
        @(negedge clk_ref);
        addr = address[5:0];
        read = 1'b1;
        @(negedge clk_ref);
        read = 1'b0;
        data = rdata;
    endtask

    // case script
    integer script;
    integer status;
    integer address;
    integer data;
    integer mask;
    integer count;
    integer limit;
    string  line;
    string  command;
    string  label;
    string  relation;
    string  path;

    function automatic logic holds(input integer value, input string relation, input integer data);
        if (relation == "eq")
            return value == data;
        else if (relation == "ne")
            return value != data;
        else if (relation == "ge")
            return value >= data;
        $fatal(1, "unknown relation %s", relation);
        return 1'b0;
    endfunction

    initial begin
        if (!$value$plusargs("case=%s", path))
            $fatal(1, "no +case given");
        script = $fopen(path, "r");
        if (script == 0)
            $fatal(1, "case %s not found", path);

        load_parameters("model.txt");

        // a reset edge after time zero, so that every simulator sees it
        #1;
        rst_n = 1'b0;
        #(FIRST_REF_PS / 2.0);
        rst_n = 1'b1;
        fork
            begin
                #(1e12 * settle_s);
                run = 1'b1;
            end
        join_none

        while ($fgets(line, script) > 0) begin
            status = $sscanf(line, "%s", command);
            if (status != 1 || command.substr(0, 0) == "#") begin
            end else if (command == "write") begin
                if ($sscanf(line, "%s %d %d", command, address, data) != 3)
                    $fatal(1, "bad line: %s", line);
                bus_write(address, data);
            end else if (command == "read") begin
                if ($sscanf(line, "%s %s %d", command, label, address) != 3)
                    $fatal(1, "bad line: %s", line);
                bus_read(address, data);
                $display("read %0s %0d %0d", label, cycle, data);
            end else if (command == "wait") begin
                if ($sscanf(line, "%s %d", command, count) != 2)
                    $fatal(1, "bad line: %s", line);
                repeat (count) @(posedge clk_ref);
            end else if (command == "until") begin
                if ($sscanf(line, "%s %s %d %d %s %d %d", command, label, address, mask, relation,
                            data, limit) != 7)
                    $fatal(1, "bad line: %s", line);
                count = cycle;
                bus_read(address, status);
                while (!holds(status & mask, relation, data) && cycle - count < limit)
                    bus_read(address, status);
                $display("until %0s %0s %0d", label, holds(status & mask, relation, data)
                         ? "met" : "timeout", cycle);
            end else if (command == "watch") begin
                if ($sscanf(line, "%s %s", command, label) != 2)
                    $fatal(1, "bad line: %s", line);
                watch_begin();
            end else if (command == "endwatch") begin
                if ($sscanf(line, "%s %s", command, label) != 2 || !watching)
                    $fatal(1, "bad line: %s", line);
                watching = 1'b0;
                $display("watch %0s cycles %0d lock_rises %0d lock_falls %0d dac_min %0d dac_max %0d div_edges %0d missing %0d hold %0d",
                         label, cycle - watch_start, lock_rises, lock_falls, dac_min, dac_max,
                         div_edges, tdc.missing_stops - missing_start,
                         tdc.hold_violations - hold_start);
            end else if (command == "reset") begin
                @(negedge clk_ref);
                rst_n = 1'b0;
                @(negedge clk_ref);
                rst_n = 1'b1;
            end else begin
                $fatal(1, "unknown command: %s", line);
            end
        end
        $fclose(script);
        $display("end %0d", cycle);
        $finish;
    end

endmodule
