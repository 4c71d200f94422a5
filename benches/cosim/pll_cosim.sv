`timescale 1ps/1ps

module pll_cosim (
    input  [24:0] din,
    output [23:0] dout
);

    logic        rst_n;
    logic [15:0] rdata;
    logic        bank;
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
        .bank    (bank),
        .dith    (dith),
        .band    (band),
        .dac     (dac),
        .mod     (mod),
        .lock    (lock)
    );

    assign dout = {band, dac, mod, dith, bank, lock};

    // preset
    integer file;
    integer fields;
    integer value;
    string  name;

    task automatic preset(input string key, input integer word);
        if (key == "control") begin
            core.registers.loop_enable         = word[0];
            core.registers.start_dither_enable = word[1];
            core.registers.mash_dither_enable  = word[2];
            core.registers.dac_override        = word[3];
            core.registers.mash_dither_held    = word[2];
            core.divider.dither_enable         = word[2];
        end else if (key == "n_integer") begin
            core.registers.n_integer        = word[3:0];
            core.registers.n_integer_staged = word[3:0];
            core.registers.n_integer_held   = word[3:0];
            core.divider.n_integer          = word[3:0];
            core.divider.modulus            = word[3:0];
        end else if (key == "fraction") begin
            core.registers.fraction      = word[15:0];
            core.registers.fraction_held = word[15:0];
            core.divider.fraction        = word[15:0];
        end else if (key == "band") begin
            core.registers.band_setting = word[4:0];
            core.loop.band              = word[4:0];
        end else if (key == "dac_start") begin
            core.registers.dac_start = word[9:0];
            core.loop.dac            = word[9:0];
            core.loop.integral       = $signed({12'd0, word[9:0], 16'd0});
        end else if (key == "tc") begin
            core.registers.tc = word[15:0];
        end else if (key == "gp") begin
            core.registers.gp = word[15:0];
        end else if (key == "gi") begin
            core.registers.gi = word[15:0];
        end else if (key == "gd") begin
            core.registers.gd = word[15:0];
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
    logic        line_ready = 1'b0;
    integer      line_cycle;
    realtime     line_start;
    integer      line_code;
    logic        line_done;
    real         line_phase;
    real         line_error;
    realtime     start_time[0:1];
    logic signed [18:0] phase_held;

    initial begin
        log_file = $fopen("cosim.log", "w");
        $fdisplay(log_file, "# cycle code q e dac lock done t_start_ns");
    end

    always @(posedge din[24]) begin
        phase_held = core.loop.start_phase;
        start_time[cycle % 2] = $realtime;
        #1;
        if (line_ready)
            $fdisplay(log_file, "%0d %0d %.6f %.4f %0d %0d %0d %.4f", line_cycle, line_code,
                      line_phase, line_error, dac, lock, line_done, line_start / 1000.0);
        line_ready = core.loop.captured_valid;
        line_cycle = cycle - 1;
        line_start = start_time[(cycle + 1) % 2];
        line_code  = core.loop.code;
        line_done  = core.loop.captured_done;
        line_phase = $itor(phase_held) / 131072.0;
        line_error = $itor(core.loop.error) / 256.0;
        cycle      = cycle + 1;
        $fflush(log_file);
    end

endmodule
