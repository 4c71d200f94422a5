`timescale 1ns/1ps

module registers_tb;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic [5:0]  addr = 6'd0;
    logic [15:0] wdata = 16'd0;
    logic        write = 1'b0;
    logic        read = 1'b0;
    logic [15:0] rdata;
    logic [2:0]  dith;
    logic [4:0]  band;
    logic [9:0]  dac;
    logic [3:0]  mod;
    logic        lock;

    barley_core core (
        .clk_ref (clk_ref),
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .addr    (addr),
        .wdata   (wdata),
        .write   (write),
        .read    (read),
        .rdata   (rdata),
        .fine    (12'd0),
        .coarse_a(5'd0),
        .coarse_b(5'd0),
        .done    (1'b0),
        .dith    (dith),
        .band    (band),
        .dac     (dac),
        .mod     (mod),
        .lock    (lock)
    );

    always #5 clk_ref = ~clk_ref;
    always #5.47 clk_div = ~clk_div;

    `include "bus.svh"

    integer passed = 0;
    integer failed = 0;

    task automatic check(input string name, input logic ok);
        if (ok)
            passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL %s", name);
        end
    endtask

    task automatic expect_read(input logic [5:0] where, input logic [15:0] expected, input string name);
        logic [15:0] value;
        bus_read(where, value);
        check($sformatf("%s reads %h, expected %h", name, value, expected), value === expected);
    endtask

    // divider words after the transfer has had time to settle
    task automatic expect_divider(input logic [3:0] n_integer, input logic [15:0] fraction, input string name);
        repeat (12) @(posedge clk_div);
        #1;
        check($sformatf("%s: divider holds %0d + %h", name, core.divider.n_integer, core.divider.fraction),
              core.divider.n_integer == n_integer && core.divider.fraction == fraction);
    endtask

    // modulus stays within N_int - 1 .. N_int + 2 of the running word
    integer  modulus_errors = 0;
    logic    watch = 1'b0;

    always @(posedge clk_div) begin : watch_modulus
        logic [3:0] running;
        running = core.divider.n_integer;
        #1;
        if (watch && (mod < running - 4'd1 || mod > running + 4'd2))
            modulus_errors = modulus_errors + 1;
    end

    initial begin
        rst_n = 1'b0;
        #23 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        // reset values
        expect_read(CONTROL,         16'h007e, "control after reset");
        expect_read(N_INTEGER,       16'd12,   "n integer after reset");
        expect_read(FRACTION,        16'd0,    "fraction after reset");
        expect_read(OVERRIDE,        16'd0,    "override after reset");
        expect_read(STATUS,          16'd0,    "status after reset");
        expect_read(STATE,           16'd0,    "sequencer idle after reset");
        expect_read(BAND,            16'd16,   "band after reset");
        expect_read(DAC,             16'd512,  "dac after reset");
        expect_read(TC,              16'h2a00, "tc after reset");
        expect_read(GP,              16'h0f4e, "gp after reset");
        expect_read(GD,              16'hffc0, "gd after reset");
        expect_read(LOCK_THRESHOLDS, 16'h0024, "lock thresholds after reset");
        expect_read(LMS,             16'h0088, "lms steps after reset");
        expect_read(CALIBRATION,     16'h0ccc, "calibration settings after reset");
        expect_read(WINDOW_LOW,      16'd112,  "window low after reset");
        expect_read(WINDOW_HIGH,     16'd400,  "window high after reset");
        expect_read(DISAGREEMENTS,   16'd0,    "disagreement count after reset");
        expect_read(6'h3f,           16'd0,    "reserved address");

        // words the logic writes are read-only without their override bit
        bus_write(BAND, 16'd9);
        bus_write(DAC, 16'd700);
        bus_write(TC, 16'h29b3);
        bus_write(KDCO, 16'd201);
        bus_write(C0, 16'd4700);
        bus_write(GP, 16'h0b88);
        bus_write(GD, 16'hffb0);
        bus_write(INL_INDEX, 16'd5);
        bus_write(INL_DATA, 16'h0123);
        expect_read(BAND, 16'd16,   "band kept without override");
        expect_read(DAC,  16'd512,  "dac kept without override");
        expect_read(TC,   16'h2a00, "tc kept without override");
        expect_read(KDCO, 16'd0,    "kdco kept without override");
        expect_read(C0,   16'd0,    "c0 kept without override");
        expect_read(GP,   16'h0f4e, "gp kept without override");
        expect_read(GD,   16'hffc0, "gd kept without override");
        expect_read(INL_DATA, 16'd1408, "inl entry 5 kept without override");

        // and writable with it
        bus_write(OVERRIDE, 16'h007d);
        bus_write(BAND, 16'd9);
        bus_write(TC, 16'h29b3);
        bus_write(KDCO, 16'd201);
        bus_write(C0, 16'd4700);
        bus_write(GP, 16'h0b88);
        bus_write(GD, 16'hffb0);
        bus_write(INL_DATA, 16'h0123);
        expect_read(BAND, 16'd9,    "band under override");
        expect_read(TC,   16'h29b3, "tc under override");
        expect_read(KDCO, 16'd201,  "kdco under override");
        expect_read(C0,   16'd4700, "c0 under override");
        expect_read(GP,   16'h0b88, "gp under override");
        expect_read(GD,   16'hffb0, "gd under override");
        expect_read(INL_DATA, 16'h0123, "inl entry 5 under override");
        bus_write(INL_INDEX, 16'd29);
        expect_read(INL_DATA, 16'd1408, "first-lap inl entry 5 untouched");
        check("band output follows the override", band == 5'd9);
        bus_write(OVERRIDE, 16'h0000);

        watch = 1'b1;

        // an integer write alone is only staged
        bus_write(N_INTEGER, 16'd7);
        expect_read(N_INTEGER, 16'd12, "n integer before its fraction");
        expect_divider(4'd12, 16'd0, "integer staged only");

        // the fraction write commits the pair
        bus_write(FRACTION, 16'h8000);
        expect_read(N_INTEGER, 16'd7,    "n integer committed");
        expect_read(FRACTION,  16'h8000, "fraction committed");
        expect_divider(4'd7, 16'h8000, "pair committed");
        expect_read(STATUS, 16'd0, "status after an accepted N");

        // refused pairs leave the running word alone
        bus_write(N_INTEGER, 16'd12);
        bus_write(FRACTION, 16'd1);
        expect_read(STATUS, 16'h0004, "refused 12 + 1/65536");
        expect_read(FRACTION, 16'h8000, "fraction kept after refusal");
        expect_divider(4'd7, 16'h8000, "12 + 1/65536 refused");

        bus_write(STATUS, 16'h0004);
        expect_read(STATUS, 16'd0, "refusal flag cleared");

        bus_write(N_INTEGER, 16'd5);
        bus_write(FRACTION, 16'hffff);
        expect_read(STATUS, 16'h0004, "refused 5 + 65535/65536");
        expect_divider(4'd7, 16'h8000, "5.99998 refused");
        bus_write(STATUS, 16'h0004);

        bus_write(N_INTEGER, 16'h0016);
        bus_write(FRACTION, 16'h0000);
        expect_read(STATUS, 16'h0004, "refused 22");
        expect_read(N_INTEGER, 16'd7, "n integer kept after refusal");
        expect_divider(4'd7, 16'h8000, "22 refused");
        bus_write(STATUS, 16'h0004);

        // both ends of the range are taken
        bus_write(N_INTEGER, 16'd12);
        bus_write(FRACTION, 16'd0);
        expect_divider(4'd12, 16'd0, "12.0 accepted");
        bus_write(N_INTEGER, 16'd6);
        bus_write(FRACTION, 16'd0);
        expect_divider(4'd6, 16'd0, "6.0 accepted");
        bus_write(N_INTEGER, 16'd11);
        bus_write(FRACTION, 16'hfd71);
        expect_divider(4'd11, 16'hfd71, "11.99 accepted");
        expect_read(STATUS, 16'd0, "no refusal in range");

        // back-to-back commits end on the last pair
        bus_write(N_INTEGER, 16'd8);
        bus_write(FRACTION, 16'h1234);
        bus_write(N_INTEGER, 16'd9);
        bus_write(FRACTION, 16'h4321);
        expect_divider(4'd9, 16'h4321, "last of two quick commits");

        check("modulus always within the running word's offsets", modulus_errors == 0);

        // the dac override drives its word and holds the sequencer
        bus_write(OVERRIDE, 16'h0002);
        bus_write(DAC, 16'd700);
        bus_write(CONTROL, 16'h007f);
        repeat (3) @(posedge clk_ref);
        #1;
        check("override drives the dac word", dac == 10'd700);
        expect_read(STATE, 16'd0, "sequencer held under the dac override");

        // enabled without stops: the sequence runs, the loop never closes
        bus_write(OVERRIDE, 16'h0000);
        repeat (10) @(posedge clk_ref);
        expect_read(STATE, 16'd1, "bias settling after enable");
        check("no lock during calibration", lock == 1'b0);
        bus_write(CONTROL, 16'h007e);
        repeat (3) @(posedge clk_ref);
        expect_read(STATE, 16'd0, "idle once disabled");

        $display("registers: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "register test failed");
        $finish;
    end

endmodule
