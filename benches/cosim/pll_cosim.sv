`timescale 1ps/1ps

module pll_cosim (
    input  [24:0] din,
    output [22:0] dout
);

    logic        rst_n;
    logic [15:0] rdata;
    logic [2:0]  dith;
    logic [4:0]  band;
    logic [9:0]  dac;
    logic [3:0]  mod;
    logic        lock;

    barley_core core (
        .clk_ref (din[24]),
        .clk_div (din[23]),
        .rst_n   (rst_n),
        .addr    (6'd0),
        .wdata   (16'd0),
        .write   (1'b0),
        .read    (1'b0),
        .rdata   (rdata),
        .fine    (din[22:11]),
        .coarse_a(din[10:6]),
        .coarse_b(din[5:1]),
        .done    (din[0]),
        .dith    (dith),
        .band    (band),
        .dac     (dac),
        .mod     (mod),
        .lock    (lock)
    );

    assign dout = {band, dac, mod, dith, lock};

    // preset
    integer file;
    integer fields;
    integer value;
    string  name;

    task automatic preset(input string key, input integer word);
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
            core.registers.n_integer          = word[3:0];
            core.registers.n_integer_staged   = word[3:0];
            core.sequencer.divider_n_integer  = word[3:0];
            core.sequencer.n_running[19:16]   = word[3:0];
            core.divider.n_integer            = word[3:0];
            core.divider.modulus              = word[3:0];
        end else if (key == "fraction") begin
            core.registers.fraction          = word[15:0];
            core.sequencer.divider_fraction  = word[15:0];
            core.sequencer.n_running[15:0]   = word[15:0];
            core.divider.fraction            = word[15:0];
            core.divider.first_previous      = {word[14:0], 2'b00};
            core.divider.first_delayed       = {word[15:0], 1'b0};
            core.divider.first_carry         = word[15];
        end else if (key == "band") begin
            core.registers.band_value = word[4:0];
            core.sequencer.band       = word[4:0];
        end else if (key == "dac_start") begin
            core.registers.dac_value    = word[9:0];
            core.sequencer.dac_open     = word[9:0];
            core.sequencer.chosen_code  = word[9:0];
            core.loop.dac               = word[9:0];
            core.loop.integral          = $signed({2'd0, word[9:0], 16'd0});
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

    initial begin
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #1;

        // release both reset synchronisers at once so that the loop runs from the first reference edge
        core.reset_sync.release_first           = 1'b1;
        core.reset_sync.rst_n_sync              = 1'b1;
        core.divider.reset_sync.release_first   = 1'b1;
        core.divider.reset_sync.rst_n_sync      = 1'b1;

        file = $fopen("presets.txt", "r");
        if (file == 0)
            $fatal(1, "presets.txt not found");
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d\n", name, value);
            if (fields != 2)
                $fatal(1, "presets.txt: unreadable line after %s", name);
            preset(name, value);
        end
        $fclose(file);
    end

    // one line a conversion, written when its dac word and lock flag are out
    integer      log_file;
    integer      cycle = 0;
    logic        line_ready [0:7];
    integer      line_code [0:7];
    logic        line_done [0:7];
    real         line_phase [0:7];
    real         line_error [0:7];
    realtime     line_start [0:7];
    real         phase_held;

    initial begin
        log_file = $fopen("cosim.log", "w");
        $fdisplay(log_file, "# cycle code q e dac lock done t_start_ns");
        for (int k = 0; k < 8; k++)
            line_ready[k] = 1'b0;
    end

    // conversion c starts at edge c, is captured at c+1, decoded at c+2, gives e at c+3,
    // its product at c+4 and its dac word at c+5
    always @(posedge din[24]) begin
        phase_held = core.loop.start_carry - $itor(core.loop.start_accumulator) / 4096.0;
        line_start[cycle % 8] = $realtime;
        #1;
        if (cycle >= 5 && line_ready[(cycle - 5) % 8]) begin
            $fdisplay(log_file, "%0d %0d %.6f %.4f %0d %0d %0d %.4f", cycle - 5, line_code[(cycle - 5) % 8],
                      line_phase[(cycle - 5) % 8], line_error[(cycle - 5) % 8], dac, lock,
                      line_done[(cycle - 5) % 8], line_start[(cycle - 5) % 8] / 1000.0);
            line_ready[(cycle - 5) % 8] = 1'b0;
        end
        if (cycle >= 3)
            line_error[(cycle - 3) % 8] = $itor(core.loop.error) / 256.0;
        if (cycle >= 2)
            line_code[(cycle - 2) % 8] = core.loop.conversion_code;
        if (cycle >= 1) begin
            line_ready[(cycle - 1) % 8] = core.loop.valid_1;
            line_done[(cycle - 1) % 8]  = core.loop.captured_done;
            line_phase[(cycle - 1) % 8] = phase_held;
        end
        cycle = cycle + 1;
        $fflush(log_file);
    end

endmodule
