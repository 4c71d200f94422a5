`timescale 1ps/1fs

module gains_tb;

    localparam real    F_REF_HZ       = 100.0e6;
    localparam real    STEP_PS        = 20.0;
    localparam real    LATENCY_PS     = 50.0;
    localparam real    DITHER_STEP_PS = 5.0;
    localparam real    RETIME_PS      = 80.0;
    localparam real    F_TOP_HZ       = 1.75e9;
    localparam real    BAND_RATIO     = 1.047;
    localparam real    CURVE          = 0.05;
    localparam integer COUNT_LENGTH   = 8;

    localparam logic [5:0] CONTROL     = 6'h00;
    localparam logic [5:0] N_INTEGER   = 6'h01;
    localparam logic [5:0] FRACTION    = 6'h02;
    localparam logic [5:0] STATUS      = 6'h04;
    localparam logic [5:0] STATE       = 6'h05;
    localparam logic [5:0] BAND        = 6'h06;
    localparam logic [5:0] TC          = 6'h08;
    localparam logic [5:0] KDCO        = 6'h09;
    localparam logic [5:0] GP          = 6'h0b;
    localparam logic [5:0] CALIBRATION = 6'h10;
    localparam logic [5:0] CHOSEN_CODE = 6'h1c;
    localparam logic [5:0] OVERRIDE    = 6'h03;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        ck;
    logic        div;
    logic [5:0]  addr = 6'd0;
    logic [15:0] wdata = 16'd0;
    logic        write = 1'b0;
    logic        read = 1'b0;
    logic [15:0] rdata;
    logic [11:0] fine;
    logic [4:0]  coarse_a;
    logic [4:0]  coarse_b;
    logic        done;
    logic        bank;
    logic [2:0]  dith;
    logic [4:0]  band;
    logic [9:0]  dac;
    logic [3:0]  mod;
    logic        lock;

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
        .bank    (bank),
        .dith    (dith),
        .band    (band),
        .dac     (dac),
        .mod     (mod),
        .lock    (lock)
    );

    dco_bands_model #(
        .F_TOP_HZ  (F_TOP_HZ),
        .BAND_RATIO(BAND_RATIO),
        .CURVE     (CURVE)
    ) dco (
        .band(band),
        .dac (dac),
        .ck  (ck)
    );

    divider_model #(
        .RETIME_PS(RETIME_PS)
    ) divider (
        .ck (ck),
        .mod(mod),
        .div(div)
    );

    tdc_model #(
        .STEP_PS       (STEP_PS),
        .LATENCY_PS    (LATENCY_PS),
        .DITHER_STEP_PS(DITHER_STEP_PS)
    ) tdc (
        .start   (clk_ref),
        .stop    (div),
        .dith    (dith),
        .bank    (bank),
        .fine    (fine),
        .coarse_a(coarse_a),
        .coarse_b(coarse_b),
        .done    (done)
    );

    always #(0.5e12 / F_REF_HZ) clk_ref = ~clk_ref;

    integer passed = 0;
    integer failed = 0;

    task automatic check(input string name, input logic ok);
        if (ok)
            passed = passed + 1;
        else
            failed = failed + 1;
        $display("%s %s", ok ? "pass" : "FAIL", name);
    endtask

    task automatic bus_write(input logic [5:0] where, input logic [15:0] value);
        @(negedge clk_ref);
        addr  = where;
        wdata = value;
        write = 1'b1;
        @(negedge clk_ref);
        write = 1'b0;
    endtask

    task automatic bus_read(input logic [5:0] where, output logic [15:0] value);
        @(negedge clk_ref);
        addr = where;
        read = 1'b1;
        @(negedge clk_ref);
        read = 1'b0;
        value = rdata;
    endtask

    task automatic write_n(input real n);
        integer word;
        word = $rtoi(n * 65536.0 + 0.5);
        bus_write(N_INTEGER, 16'(word / 65536));
        bus_write(FRACTION, 16'(word % 65536));
    endtask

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
