`timescale 1ps/1fs

module sequencer_tb;

    localparam integer COUNT_LENGTH = 10;

    `include "core_bench.svh"
    `include "checks.svh"
    `include "bus.svh"

    // sequencer states in the order they are entered, and flags never seen together
    logic [3:0] state_log [0:63];
    integer     states = 0;
    logic [3:0] last_state = 4'd0;
    integer     fail_with_lock = 0;
    integer     lock_drops = 0;
    logic       watch_drops = 1'b0;

    real tc_open_loop = 0.0;

    real step_error = 0.0;

    always @(posedge clk_ref) begin
        #1;
        if (watch_drops && core.loop.error_valid && core.loop.closed) begin
            if ($itor(core.loop.error) / 256.0 > step_error)
                step_error = $itor(core.loop.error) / 256.0;
            if (-$itor(core.loop.error) / 256.0 > step_error)
                step_error = -$itor(core.loop.error) / 256.0;
        end
        if (core.state == 4'd6 && last_state == 4'd5)
            tc_open_loop = core.tc_measured / 256.0;
        if (core.state != last_state && states < 64) begin
            state_log[states] = core.state;
            states = states + 1;
        end
        last_state = core.state;
        if (core.calibration_fail && lock)
            fail_with_lock = fail_with_lock + 1;
        if (watch_drops && !lock)
            lock_drops = lock_drops + 1;
    end

    function automatic real true_frequency(input integer band_word, input integer code);
        real x;
        x = code / 1023.0;
        return dco.scale * F_TOP_HZ / (BAND_RATIO ** band_word) * (0.8 + 0.4 * x + CURVE * x * (1.0 - x));
    endfunction

    task automatic wait_lock(input integer cycles, output integer taken);
        taken = -1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk_ref);
            if (lock && taken < 0) begin
                taken = cycle;
                break;
            end
        end
    endtask

    task automatic table_error(output real worst);
        logic [15:0] value;
        worst = 0.0;
        for (int position = 0; position < 24; position++) begin
            bus_write(INL_INDEX, 16'(position));
            bus_read(INL_DATA, value);
            if (value / 256.0 - position - 0.5 > worst)
                worst = value / 256.0 - position - 0.5;
            if (position + 0.5 - value / 256.0 > worst)
                worst = position + 0.5 - value / 256.0;
        end
    endtask

    task automatic wait_state(input logic [3:0] wanted, input integer cycles, output integer taken);
        taken = -1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk_ref);
            if (core.state == wanted) begin
                taken = cycle;
                break;
            end
        end
    endtask

    initial begin
        logic [15:0] value;
        integer      taken;
        integer      chosen_band;
        integer      chosen_code;
        real         target_hz;
        real         code_fraction;
        real         tc_true;
        real         tc_read;
        real         kdco_true;
        real         gp_read;
        real         gp_rule;
        logic [3:0]  expected_order [0:10];
        logic        order_ok;
        real         worst_entry;

        rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        // cold start at N = 11.99
        target_hz = 11.99 * F_REF_HZ;
        bus_write(CALIBRATION, {8'd12, 4'd12, 4'(COUNT_LENGTH)});
        write_n(11.99);
        bus_write(CONTROL, 16'h007f);
        wait_lock(40000, taken);
        $display("cold start: lock after %0d cycles", taken);
        check("cold start reaches lock", taken >= 0);
        repeat (4) @(posedge clk_ref);

        expected_order = '{4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd10};
        order_ok = states >= 10;
        for (int k = 0; k < 10 && k < states; k++)
            order_ok = order_ok && state_log[k] == expected_order[k];
        for (int k = 0; k < states; k++)
            $write("%0d ", state_log[k]);
        $display("");
        check("states in order: bias, search, bracket, table, tdc, gains, align, close, track, locked",
              order_ok);

        // the band holds the target with its predicted code in 320 to 700
        bus_read(BAND, value);
        chosen_band = value;
        bus_read(CHOSEN_CODE, value);
        chosen_code = value;
        $display("band %0d, predicted code %0d, band covers %.1f to %.1f MHz at 320 and 700",
                 chosen_band, chosen_code, true_frequency(chosen_band, 320) / 1e6,
                 true_frequency(chosen_band, 700) / 1e6);
        check("chosen band holds the target within codes 320 to 700",
              true_frequency(chosen_band, 320) <= target_hz && true_frequency(chosen_band, 700) >= target_hz);
        check("predicted code within 320 to 700", chosen_code >= 320 && chosen_code <= 700);

        // refined code against the best code on the curved tuning
        begin : refined
            integer best_code;
            best_code = 0;
            for (int code = 1; code < 1024; code++)
                if ((true_frequency(chosen_band, code) - target_hz) ** 2
                    < (true_frequency(chosen_band, best_code) - target_hz) ** 2)
                    best_code = code;
            $display("refined code %0d, best code %0d", chosen_code, best_code);
            check("refined code within one code of the best", chosen_code - best_code <= 1
                                                            && best_code - chosen_code <= 1);
        end

        // the tdc period against the oscillator period, after the trim has run
        repeat (2000) @(posedge clk_ref);
        tc_true = 1.0e12 / target_hz / STEP_PS;
        bus_read(TC, value);
        tc_read = value / 256.0;
        $display("tc %.3f codes against %.3f", tc_read, tc_true);
        check("tc within 0.5% after calibration and trim", tc_read / tc_true - 1.0 < 0.005
                                                         && 1.0 - tc_read / tc_true < 0.005);

        // the open-loop measurement alone, and the code density of an ideal converter
        $display("tc %.3f codes from the open-loop measurement", tc_open_loop);
        check("open-loop tc within 0.3%", tc_open_loop / tc_true - 1.0 < 0.003 && 1.0 - tc_open_loop / tc_true < 0.003);
        table_error(worst_entry);
        $display("inl table within %.3f codes of an ideal converter", worst_entry);
        check("inl table of an ideal converter within 0.25 codes", worst_entry < 0.25);

        // the proportional gain against the rule, with the secant between the table codes
        kdco_true = (true_frequency(chosen_band, chosen_code + 128)
                     - true_frequency(chosen_band, chosen_code - 128)) / 256.0;
        bus_read(GP, value);
        gp_read = value / 4096.0;
        gp_rule = 0.52 * 2.0 * 3.14159265 * 2.0e6 / (tc_true * kdco_true);
        $display("gp %.4f against %.4f (Kdco %.1f kHz a code)", gp_read, gp_rule, kdco_true / 1e3);
        check("gp within 3% of the rule", gp_read / gp_rule - 1.0 < 0.03 && 1.0 - gp_read / gp_rule < 0.03);

        // fraction step of 30 MHz inside the band, lock held through the hold-off
        watch_drops = 1'b1;
        write_n(11.69);
        wait_state(4'd10, 200, taken);
        repeat (600) @(posedge clk_ref);
        watch_drops = 1'b0;
        $display("fraction step: %0d cycles without lock, state %0d, largest error %.2f codes",
                 lock_drops, core.state, step_error);
        check("fraction step inside the band keeps lock", lock && core.state == 4'd10);
        check("lock lost for at most 5 us after the step", lock_drops <= 500);
        check("phase error after the fraction step below Tc / 4", step_error < tc_true / 4.0);

        // a refused N leaves the locked loop alone
        lock_drops = 0;
        watch_drops = 1'b1;
        write_n(12.5);
        repeat (300) @(posedge clk_ref);
        watch_drops = 1'b0;
        bus_read(STATUS, value);
        check("N = 12.5 refused and flagged", value[2] == 1'b1);
        check("refused N leaves lock", lock_drops == 0 && lock);

        // tc trim held near a half fraction, where q keeps one sign for 2000 cycles
        write_n(11.5 + 1.0 / 4096.0);
        wait_state(4'd10, 2000, taken);
        repeat (2000) @(posedge clk_ref);
        begin : half_fraction
            real tc_lowest;
            real tc_highest;
            real tc_half;
            tc_half    = 1.0e12 / ((11.5 + 1.0 / 4096.0) * F_REF_HZ) / STEP_PS;
            tc_lowest  = 1.0e9;
            tc_highest = 0.0;
            for (int cycle = 0; cycle < 12288; cycle++) begin
                @(posedge clk_ref);
                if (core.tc / 256.0 < tc_lowest)
                    tc_lowest = core.tc / 256.0;
                if (core.tc / 256.0 > tc_highest)
                    tc_highest = core.tc / 256.0;
            end
            $display("near the half fraction: tc %.3f to %.3f codes against %.3f, lock %0d", tc_lowest,
                     tc_highest, tc_half, lock);
            check("tc trim near the half fraction within 0.3% of the period",
                  lock && tc_highest / tc_half - 1.0 < 0.003 && 1.0 - tc_lowest / tc_half < 0.003);
        end

        // cold start near the half fraction, where the open-loop stops walk through the ring
        // in a pattern that repeats after a few hundred cycles
        bus_write(CONTROL, 16'h007e);
        repeat (4) @(posedge clk_ref);
        bus_write(CONTROL, 16'h007f);
        wait_lock(40000, taken);
        table_error(worst_entry);
        $display("cold start near the half fraction: lock after %0d cycles, inl table within %.3f codes",
                 taken, worst_entry);
        check("inl table near the half fraction within 0.25 codes", taken >= 0 && worst_entry < 0.25);

        // an oscillator too slow for the target: calibration fails, never locks
        dco.scale = 0.3;
        write_n(11.0);
        wait_state(4'd15, 40000, taken);
        repeat (500) @(posedge clk_ref);
        bus_read(STATUS, value);
        $display("slow oscillator: fail state after %0d cycles, status %h", taken, value);
        check("unreachable target ends in the calibration-fail flag", taken >= 0 && value[5] == 1'b1);
        check("no lock with the calibration-fail flag", fail_with_lock == 0 && !lock);

        $display("sequencer: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer test failed");
        $finish;
    end

endmodule
