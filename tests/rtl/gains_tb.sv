`timescale 1ps/1fs

module gains_tb;

    localparam integer COUNT_LENGTH = 8;

    `include "core_bench.svh"
    `include "checks.svh"
    `include "bus.svh"

    // Gp words worked by hand from 0.52 x 2 pi x 2 MHz / (Tc Kdco), with
    // Tc = TC / 256 codes and Kdco = KDCO x 1.2 GHz / 2^20 Hz a code
    localparam integer CORNERS = 3;

    integer tc_words [0:2]   = '{10675, 9452, 16100};
    integer kdco_words [0:2] = '{201, 140, 288};
    integer gp_words [0:2]   = '{2790, 4525, 1291};
    string  names [0:2]      = '{"tt", "ss", "ff"};

    initial begin
        logic [15:0] value;
        integer      gp_logic;

        for (int corner = 0; corner < CORNERS; corner++) begin
            rst_n = 1'b0;
            #20000 rst_n = 1'b1;
            repeat (4) @(posedge clk_ref);

            bus_write(CALIBRATION, {8'd12, 4'd9, 4'(COUNT_LENGTH)});
            bus_write(OVERRIDE, 16'h000d);
            bus_write(BAND, 16'd8);
            bus_write(TC, 16'(tc_words[corner]));
            bus_write(KDCO, 16'(kdco_words[corner]));
            write_n(11.99);
            bus_write(CONTROL, 16'h0001);

            for (int cycle = 0; cycle < 20000 && core.state != 4'd7 && core.state != 4'd15; cycle++)
                @(posedge clk_ref);
            bus_read(GP, value);
            gp_logic = value;
            $display("%s: tc %0d, kdco %0d, gp %0d against %0d worked by hand", names[corner],
                     tc_words[corner], kdco_words[corner], gp_logic, gp_words[corner]);
            check($sformatf("gp at %s within one LSB of the hand value", names[corner]),
                  core.state == 4'd7 && gp_logic - gp_words[corner] <= 1 && gp_words[corner] - gp_logic <= 1);
        end

        // the integral path at Gp/64 takes the factor 0.50
        rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        bus_write(CALIBRATION, {8'd12, 4'd9, 4'(COUNT_LENGTH)});
        bus_write(OVERRIDE, 16'h000d);
        bus_write(BAND, 16'd8);
        bus_write(TC, 16'd10675);
        bus_write(KDCO, 16'd201);
        write_n(11.99);
        bus_write(CONTROL, 16'h0081);
        for (int cycle = 0; cycle < 20000 && core.state != 4'd7 && core.state != 4'd15; cycle++)
            @(posedge clk_ref);
        bus_read(GP, value);
        $display("tt with the integral at Gp/64: gp %0d against 2683 worked by hand", value);
        check("gp at tt with the integral at Gp/64", core.state == 4'd7 && value >= 16'd2682 && value <= 16'd2684);

        // tc from the tdc calibration at 602 MHz, about twice the reset value
        rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        bus_write(CALIBRATION, {8'd12, 4'd9, 4'(COUNT_LENGTH)});
        bus_write(OVERRIDE, 16'h0008);
        bus_write(KDCO, 16'd201);
        write_n(6.02);
        bus_write(CONTROL, 16'h0001);
        for (int cycle = 0; cycle < 40000 && core.state != 4'd7 && core.state != 4'd15; cycle++)
            @(posedge clk_ref);
        begin : measured_tc
            logic [15:0] tc_value;
            integer      gp_rule;
            bus_read(TC, tc_value);
            bus_read(GP, value);
            gp_rule = (1461746 * 4096.0) / (real'(tc_value) * 201.0) + 0.5;
            $display("measured tc %.2f codes, gp %0d against %0d from the rule", tc_value / 256.0, value,
                     gp_rule);
            check("measured tc near 83 codes", core.state == 4'd7 && tc_value > 16'd20480 && tc_value < 16'd22016);
            check("gp from the measured tc within one LSB of the rule",
                  integer'(value) - gp_rule <= 1 && gp_rule - integer'(value) <= 1);
        end

        $display("gains: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "gain test failed");
        $finish;
    end

endmodule
