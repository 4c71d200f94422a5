`timescale 1ps/1fs

module barley_model_tb;

    localparam int MAX_COMMANDS = 4096;
    localparam int MAX_BANDS    = 32;
    localparam int MAX_CODES    = 16;

    // operation codes of the case file
    localparam int OP_WRITE    = 1;
    localparam int OP_READ     = 2;
    localparam int OP_REF_STEP = 3;
    localparam int OP_DCO_STEP = 4;
    localparam int OP_DAC_GAIN = 5;
    localparam int OP_NOISE    = 6;
    localparam int OP_RECORD   = 7;
    localparam int OP_TARGET   = 8;
    localparam int OP_TC_CHECK = 9;
    localparam int OP_FINISH   = 10;
    localparam int OP_SEED     = 11;
    localparam int OP_NONLINEAR = 12;
    localparam int OP_PRESET    = 13;
    localparam int OP_WAIT_LOCK = 14;
    localparam int OP_DRIFT     = 15;

    logic        clk_ref;
    logic        rst_n;
    logic        run;
    logic [5:0]  addr;
    logic [15:0] wdata;
    logic        write;
    logic        read;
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
    logic        ck;
    logic        div;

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

    barley_dco_model #(.MAX_BANDS(MAX_BANDS), .MAX_CODES(MAX_CODES)) dco (
        .run (run),
        .band(band),
        .dac (dac),
        .ck  (ck)
    );

    barley_divider_model divider (
        .run(run),
        .ck (ck),
        .mod(mod),
        .div(div)
    );

    barley_tdc_model tdc (
        .run     (run),
        .start   (clk_ref),
        .stop    (div),
        .dith    (dith),
        .fine    (fine),
        .coarse_a(coarse_a),
        .coarse_b(coarse_b),
        .done    (done)
    );

    // parameter file
    real reference_hz;
    real settle_s;
    int  parameters_found;

    task automatic need(input int found, input int count, input string key);
        if (found != count)
            $fatal(1, "model parameters: %s has %0d values, %0d expected", key, found, count);
    endtask

    // Icarus 13 cannot take a case statement on a string, so names go through if chains
    function automatic int key_index(input string key);
        if (key == "reference_hz") return 0;
        if (key == "bias_settle_s") return 1;
        if (key == "dco_bands") return 2;
        if (key == "dco_codes") return 3;
        if (key == "dco_f_hz") return 4;
        if (key == "dco_step_tau_s") return 5;
        if (key == "dco_period_jitter_s") return 6;
        if (key == "dco_flicker_corner_hz") return 7;
        if (key == "dco_dac_freq_noise_hz2_per_hz") return 8;
        if (key == "divider_delay_s") return 9;
        if (key == "tdc_step_s") return 10;
        if (key == "tdc_latency_s") return 11;
        if (key == "tdc_dither_step_s") return 12;
        if (key == "tdc_noise_s") return 13;
        if (key == "tdc_range_s") return 14;
        if (key == "tdc_transitions_s") return 15;
        if (key == "dco_curve") return 16;
        return -1;
    endfunction

    task automatic load_parameters(input string path);
        int    file;
        int    fields;
        int    count;
        real   value;
        string key;
        int    codes;
        int    bands;

        codes = 0;
        bands = 0;
        parameters_found = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: %s not found", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d", key, count);
            if (fields == -1 || (fields == 0 && $feof(file)))
                break;
            if (fields != 2)
                $fatal(1, "model parameters: unreadable line after %s", key);
            for (int i = 0; i < count; i++) begin
                fields = $fscanf(file, "%f", value);
                if (fields != 1)
                    $fatal(1, "model parameters: %s value %0d unreadable", key, i);
                case (key_index(key))
                    0:            reference_hz = value;
                    1:           settle_s = value;
                    2: begin
                        if (i >= MAX_BANDS) $fatal(1, "model parameters: too many bands");
                        dco.band_word[i] = $rtoi(value);
                        bands = i + 1;
                    end
                    3: begin
                        if (i >= MAX_CODES) $fatal(1, "model parameters: too many codes");
                        dco.codes[i] = value;
                        codes = i + 1;
                    end
                    4: begin
                        if (codes == 0 || i >= bands * codes)
                            $fatal(1, "model parameters: dco_f_hz before its bands and codes or too long");
                        dco.f_hz[(i / codes) * MAX_CODES + i % codes] = value;
                    end
                    5:                dco.step_tau_s = value;
                    6:           dco.period_jitter_s = value;
                    7:         dco.flicker_corner_hz = value;
                    8: dco.dac_noise_hz2_per_hz = value;
                    9:               divider.delay_s = value;
                    10:                    tdc.step_s = value;
                    11:                 tdc.latency_s = value;
                    12:             tdc.dither_step_s = value;
                    13:                   tdc.noise_s = value;
                    14:                   tdc.range_s = value;
                    15: begin
                        if (i >= 24) $fatal(1, "model parameters: more than 24 transitions");
                        tdc.transitions_s[i] = value;
                    end
                    16:                   dco.straight = value != 0.0;
                    default: $fatal(1, "model parameters: unknown key %s", key);
                endcase
            end
            parameters_found++;
        end
        $fclose(file);
        if (parameters_found != 17)
            $fatal(1, "model parameters: %0d keys, 17 expected", parameters_found);
        if (codes < 2 || bands < 1)
            $fatal(1, "model parameters: the tuning table needs a band and two codes");
        dco.band_count = bands;
        dco.code_count = codes;
        dco.prepare();
    endtask

    // case file
    bit    preset_wanted;
    bit    waits;
    int    command_count;
    int    command_cycle [MAX_COMMANDS];
    int    command_op [MAX_COMMANDS];
    int    command_word [MAX_COMMANDS];
    int    command_data [MAX_COMMANDS];
    real   command_value [MAX_COMMANDS];

    function automatic int command_index(input string name);
        if (name == "write") return 0;
        if (name == "read") return 1;
        if (name == "ref_step") return 2;
        if (name == "dco_step") return 3;
        if (name == "dac_gain") return 4;
        if (name == "target") return 5;
        if (name == "tc_check") return 6;
        if (name == "noise") return 7;
        if (name == "nonlinear") return 8;
        if (name == "record") return 9;
        if (name == "seed") return 10;
        if (name == "finish") return 11;
        if (name == "preset") return 12;
        if (name == "wait_lock") return 13;
        if (name == "drift") return 14;
        return -1;
    endfunction

    function automatic int source_index(input string name);
        if (name == "white") return 0;
        if (name == "flicker") return 1;
        if (name == "dac") return 2;
        if (name == "tdc") return 3;
        return -1;
    endfunction

    task automatic load_case(input string path);
        int    file;
        int    fields;
        int    cycle_at;
        int    last_cycle;
        string name;
        string source;

        command_count = 0;
        last_cycle = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model case: %s not found", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %s", cycle_at, name);
            if (fields == -1 || (fields == 0 && $feof(file)))
                break;
            if (fields != 2 || cycle_at < last_cycle || command_count == MAX_COMMANDS)
                $fatal(1, "model case: unreadable or unordered line %0d", command_count + 1);
            last_cycle = cycle_at;
            command_cycle[command_count] = cycle_at;
            command_word[command_count]  = 0;
            command_data[command_count]  = 0;
            command_value[command_count] = 0.0;
            case (command_index(name))
                0: begin
                    command_op[command_count] = OP_WRITE;
                    fields = $fscanf(file, "%d %d", command_word[command_count], command_data[command_count]) - 2;
                end
                1: begin
                    command_op[command_count] = OP_READ;
                    fields = $fscanf(file, "%d", command_word[command_count]) - 1;
                end
                2: begin
                    command_op[command_count] = OP_REF_STEP;
                    fields = $fscanf(file, "%f", command_value[command_count]) - 1;
                end
                3: begin
                    command_op[command_count] = OP_DCO_STEP;
                    fields = $fscanf(file, "%f", command_value[command_count]) - 1;
                end
                4: begin
                    command_op[command_count] = OP_DAC_GAIN;
                    fields = $fscanf(file, "%f", command_value[command_count]) - 1;
                end
                5: begin
                    command_op[command_count] = OP_TARGET;
                    fields = $fscanf(file, "%f", command_value[command_count]) - 1;
                end
                6: begin
                    command_op[command_count] = OP_TC_CHECK;
                    fields = $fscanf(file, "%d %f", command_word[command_count], command_value[command_count]) - 2;
                end
                7: begin
                    command_op[command_count] = OP_NOISE;
                    fields = $fscanf(file, "%s %d", source, command_data[command_count]) - 2;
                    command_word[command_count] = source_index(source);
                    if (command_word[command_count] < 0)
                        $fatal(1, "model case: unknown noise source %s", source);
                end
                8: begin
                    command_op[command_count] = OP_NONLINEAR;
                    fields = $fscanf(file, "%d", command_data[command_count]) - 1;
                end
                9: begin
                    command_op[command_count] = OP_RECORD;
                    fields = $fscanf(file, "%d", command_data[command_count]) - 1;
                end
                10: begin
                    command_op[command_count] = OP_SEED;
                    fields = $fscanf(file, "%d", command_data[command_count]) - 1;
                end
                11: begin
                    command_op[command_count] = OP_FINISH;
                    fields = 0;
                end
                14: begin
                    command_op[command_count] = OP_DRIFT;
                    fields = $fscanf(file, "%f", command_value[command_count]) - 1;
                end
                13: begin
                    command_op[command_count] = OP_WAIT_LOCK;
                    waits = 1'b1;
                    fields = $fscanf(file, "%d", command_data[command_count]) - 1;
                    last_cycle = 0;
                end
                12: begin
                    if (cycle_at != 0)
                        $fatal(1, "model case: presets load at cycle 0 only");
                    command_op[command_count] = OP_PRESET;
                    preset_wanted = 1'b1;
                    fields = 0;
                end
                default: $fatal(1, "model case: unknown command %s", name);
            endcase
            if (fields != 0)
                $fatal(1, "model case: arguments of %s at cycle %0d unreadable", name, cycle_at);
            command_count++;
        end
        $fclose(file);
    endtask

    // presets, the same words and state as the cosimulation wrapper loads

    task automatic preset(input string key, input int word);
        if (key == "control") begin
            core.registers.enable              = word[0];
            core.registers.start_dither_enable = word[1];
            core.registers.mash_dither_enable  = word[2];
            core.registers.inl_enable          = word[3];
            core.registers.auto_relock         = word[4];
            core.registers.tc_trim_enable      = word[5];
            core.registers.gd_learn_enable     = word[6];
            core.registers.integral_fast       = word[7];
            core.sequencer.divider_dither      = word[2];
            core.divider.dither_enable         = word[2];
            if (word[0]) begin
                core.sequencer.step             = core.sequencer.PRESET_STEP;
                core.sequencer.closed           = 1'b1;
                core.sequencer.cancel           = 1'b1;
                core.sequencer.trims            = 1'b1;
                core.sequencer.frequency_locked = 1'b1;
            end
        end else if (key == "override") begin
            core.registers.override = word[6:0];
        end else if (key == "n_integer") begin
            core.registers.n_integer         = word[3:0];
            core.registers.n_integer_staged  = word[3:0];
            core.sequencer.divider_n_integer = word[3:0];
            core.sequencer.n_running[19:16]  = word[3:0];
            core.divider.n_integer           = word[3:0];
            core.divider.modulus             = word[3:0];
            divider.modulus                  = word;
        end else if (key == "fraction") begin
            core.registers.fraction         = word[15:0];
            core.sequencer.divider_fraction = word[15:0];
            core.sequencer.n_running[15:0]  = word[15:0];
            core.divider.fraction           = word[15:0];
            core.divider.first_previous     = {word[14:0], 2'b00};
            core.divider.first_delayed      = {word[15:0], 1'b0};
            core.divider.first_carry        = word[15];
        end else if (key == "band") begin
            core.registers.band_value = word[4:0];
            core.sequencer.band       = word[4:0];
        end else if (key == "dac_start") begin
            core.registers.dac_value   = word[9:0];
            core.sequencer.dac_open    = word[9:0];
            core.sequencer.chosen_code = word[9:0];
            core.loop.dac              = word[9:0];
            core.loop.integral         = $signed({2'd0, word[9:0], 16'd0});
        end else if (key == "tc") begin
            core.loop.tc = word[15:0];
        end else if (key == "gp") begin
            core.sequencer.gp = word[15:0];
        end else if (key == "gd") begin
            core.loop.gd = word[15:0];
        end else if (key == "kdco") begin
            core.sequencer.kdco = word[15:0];
        end else if (key == "c0") begin
            core.sequencer.c0_fine = {word[15:0], 4'd0};
        end else begin
            $fatal(1, "presets.txt: unknown register %s", key);
        end
    endtask

    task automatic load_presets(input string path);
        int    file;
        int    fields;
        int    value;
        string key;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s not found", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d", key, value);
            if (fields == -1 || (fields == 0 && $feof(file)))
                break;
            if (fields != 2)
                $fatal(1, "%s: unreadable line after %s", path, key);
            preset(key, value);
        end
        $fclose(file);
    endtask

    // the first divided edge is placed where conversion 1 meets its expected code (q = 0), by a
    // preloaded divider count and a delayed first DCO edge
    task automatic align_start();
        real period;
        real target;
        int  edges_before;
        period = 1.0 / dco.tuned_hz(core.band, core.dac);
        target = 0.5 / reference_hz + 2.0 * period - tdc.latency_s - divider.delay_s - 0.5 * period;
        target = target - 1e-12 * $realtime;
        edges_before = $rtoi($floor(target / period));
        if (edges_before > divider.modulus - 1)
            edges_before = divider.modulus - 1;
        divider.count = divider.modulus - 1 - edges_before;
        dco.period_s  = period;
        dco.shift_s   = target - edges_before * period;
    endtask

    // run state
    int     log_file;
    int     cycle;
    int     cycle_base;
    int     next_command;
    int     failures;
    real    ref_shift_s;
    real    drift_hz;
    real    target_ratio;
    real    expected_periods;
    bit     recording;
    bit     logging;
    bit     finishing;
    int     tc_address;
    real    tc_limit;
    bit     tc_checked;
    bit     tc_reading;
    int     read_address;
    bit     read_pending;
    int     missing_seen;
    int     holds_seen;

    task automatic fail(input string name, input string detail);
        failures++;
        $fdisplay(log_file, "a %0d %s %s", cycle, name, detail);
    endtask

    task automatic execute();
        write = 1'b0;
        read  = 1'b0;
        while (next_command < command_count && command_cycle[next_command] <= cycle - cycle_base) begin
            if (command_op[next_command] == OP_WAIT_LOCK) begin
                if (!lock && !core.sequencer.calibration_fail
                    && cycle - cycle_base < command_cycle[next_command] + command_data[next_command])
                    break;
                if (!lock) begin
                    fail("no_lock", core.sequencer.calibration_fail ? "calibration failed" : "time-out");
                    finishing = 1'b1;
                end
                $fdisplay(log_file, "l %0d", cycle);
                cycle_base = cycle;
                logging    = 1'b1;
                next_command++;
                continue;
            end
            case (command_op[next_command])
                OP_WRITE: begin
                    if (write)
                        $fatal(1, "model case: two writes at cycle %0d", cycle);
                    write = 1'b1;
                    addr  = 6'(command_word[next_command]);
                    wdata = 16'(command_data[next_command]);
                end
                OP_READ: begin
                    read = 1'b1;
                    addr = 6'(command_word[next_command]);
                    read_address = command_word[next_command];
                end
                OP_REF_STEP: ref_shift_s = command_value[next_command];
                OP_DCO_STEP: dco.shift_s = command_value[next_command];
                // the gain turns about the present code, so the frequency does not jump
                OP_DAC_GAIN: begin
                    dco.dac_gain  = command_value[next_command];
                    dco.dac_pivot = $itor(dac);
                end
                OP_DRIFT:    drift_hz = command_value[next_command];
                OP_TARGET:   target_ratio = command_value[next_command];
                OP_TC_CHECK: begin
                    tc_address = command_word[next_command];
                    tc_limit   = command_value[next_command];
                    tc_checked = 1'b0;
                end
                OP_NOISE:
                    case (command_word[next_command])
                        0: dco.white_on     = command_data[next_command] != 0;
                        1: dco.flicker_on   = command_data[next_command] != 0;
                        2: dco.dac_noise_on = command_data[next_command] != 0;
                        3: tdc.noise_on     = command_data[next_command] != 0;
                    endcase
                OP_NONLINEAR: begin
                    tdc.nonlinear_on = command_data[next_command] != 0;
                    tdc.prepare();
                end
                OP_RECORD: recording = command_data[next_command] != 0;
                OP_SEED: begin
                    dco.seed = command_data[next_command];
                    tdc.seed = command_data[next_command] + 7919;
                end
                OP_FINISH: finishing = 1'b1;
                OP_PRESET: ;
            endcase
            next_command++;
        end

        // a Tc read on the first lock
        if (!write && !read && tc_address >= 0 && !tc_checked && lock && !read_pending) begin
            read  = 1'b1;
            addr  = 6'(tc_address);
            read_address = tc_address;
            tc_reading = 1'b1;
        end
    endtask

    // reference clock, bus inputs on its falling edge
    initial begin
        clk_ref = 1'b0;
        rst_n   = 1'b1;
        run     = 1'b0;
        addr    = 6'd0;
        wdata   = 16'd0;
        write   = 1'b0;
        read    = 1'b0;
        cycle   = 0;
        cycle_base = 0;
        failures = 0;
        next_command = 0;
        ref_shift_s = 0.0;
        drift_hz = 0.0;
        target_ratio = 0.0;
        expected_periods = 0.0;
        recording = 1'b0;
        logging = 1'b0;
        finishing = 1'b0;
        tc_address = -1;
        tc_checked = 1'b0;
        tc_reading = 1'b0;
        read_pending = 1'b0;
        missing_seen = 0;
        holds_seen = 0;
        dco.white_on = 1'b0;
        dco.flicker_on = 1'b0;
        dco.dac_noise_on = 1'b0;
        dco.seed = 1;
        tdc.noise_on = 1'b0;
        tdc.nonlinear_on = 1'b1;
        tdc.seed = 7920;
        preset_wanted = 1'b0;
        waits = 1'b0;

        load_parameters("model_params.txt");
        load_case("model_case.txt");
        tdc.prepare();
        logging = !waits;
        log_file = $fopen("model.log", "w");
        $fdisplay(log_file, "# c cycle theta lock band dac missing interval_ps; p sample theta; r address data; a cycle name detail");

        // an edge on rst_n, because a reset that starts low is no event in Verilator
        #1;
        rst_n = 1'b0;

        if (preset_wanted) begin
            // release both reset synchronisers at once and enter tracking from the first edge
            #1;
            rst_n = 1'b1;
            #1;
            core.reset_sync.release_first         = 1'b1;
            core.reset_sync.rst_n_sync            = 1'b1;
            core.divider.reset_sync.release_first = 1'b1;
            core.divider.reset_sync.rst_n_sync    = 1'b1;
            load_presets("presets.txt");
            #1;
            align_start();
            run = 1'b1;
        end else begin
            fork
                begin
                    #(1e12 * settle_s);
                    run = 1'b1;
                end
            join_none
        end

        forever begin
            #(0.5e12 / reference_hz + 1e12 * ref_shift_s);
            ref_shift_s = 0.0;
            clk_ref = 1'b1;
            cycle = cycle + 1;
            dco.offset_hz += drift_hz;
            if (cycle == 2 && !preset_wanted)
                rst_n = 1'b1;
            #(0.5e12 / reference_hz);
            clk_ref = 1'b0;
            execute();
            if (finishing) begin
                $fdisplay(log_file, "end %0d %0d %0d %0d", cycle, failures, tdc.hold_violations, tdc.out_of_range);
                $fclose(log_file);
                $finish;
            end
        end
    end

    // read data is valid one cycle after the request
    always @(posedge clk_ref) begin
        if (read_pending) begin
            $fdisplay(log_file, "r %0d %0d", read_address, rdata);
            read_pending <= 1'b0;
            if (tc_reading) begin
                tc_reading <= 1'b0;
                tc_checked <= 1'b1;
                check_tc(rdata);
            end
        end
        if (read)
            read_pending <= 1'b1;
    end

    function automatic real true_tc();
        return dco.period_s / tdc.step_s;
    endfunction

    task automatic check_tc(input logic [15:0] word);
        real error;
        string detail;
        error = ($itor(word) / 256.0) / true_tc() - 1.0;
        $sformat(detail, "%.5f", error);
        $fdisplay(log_file, "t %0d %s", cycle, detail);
        assert ((error < 0.0 ? -error : error) <= tc_limit)
        else fail("tc_error", detail);
    endtask

    // phase is sampled four times a reference period, an eighth of a period after the nominal
    // edges, so that no sample shares a time step with a clock edge
    int    sample;
    real   theta;
    string detail;

    initial begin
        sample = 0;
        #(0.125e12 / reference_hz);
        forever begin
            #(0.25e12 / reference_hz);
            sample++;
            expected_periods += 0.25 * target_ratio;
            theta = run ? dco.phase_at($realtime * 1e-12) - expected_periods : 0.0;
            if (recording)
                $fdisplay(log_file, "p %0d %.9f", sample, theta);
            if (sample % 4 == 0) begin
                if (logging)
                    $fdisplay(log_file, "c %0d %.9f %0d %0d %0d %0d %.2f", cycle, theta, lock, band, dac,
                              tdc.missing_stops, 1e12 * tdc.last_interval_s);

                // checks in lock
                if (lock) begin
                    assert (dac != 10'd0 && dac != 10'd1023)
                    else begin
                        $sformat(detail, "dac %0d", dac);
                        fail("dac_rail", detail);
                    end
                    assert (tdc.missing_stops == missing_seen)
                    else fail("missing_stop", "in lock");
                end
                // outside lock the open loop lets stops fall anywhere, so those captures are only counted
                if (lock)
                    assert (tdc.hold_violations == holds_seen)
                    else fail("hold_window", "capture before the outputs settled");
                holds_seen   = tdc.hold_violations;
                missing_seen = tdc.missing_stops;
            end
        end
    end

endmodule
