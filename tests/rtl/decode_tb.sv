`timescale 1ns/1ps

module decode_tb;

    logic [11:0] fine;
    logic [4:0]  coarse_a;
    logic [4:0]  coarse_b;
    logic [4:0]  position;
    logic [4:0]  period;
    logic [9:0]  code;
    logic        disagreement;

    barley_tdc_decode decode (
        .fine        (fine),
        .coarse_a    (coarse_a),
        .coarse_b    (coarse_b),
        .position    (position),
        .period      (period),
        .code        (code),
        .disagreement(disagreement)
    );

    integer passed = 0;
    integer failed = 0;

    task automatic check(input string name, input logic ok);
        if (ok) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            if (failed <= 10)
                $display("FAIL %s", name);
        end
    endtask

    task automatic expect_code(input logic [11:0] f, input logic [4:0] a, input logic [4:0] b,
                               input integer expected, input logic flagged = 1'b0);
        fine = f;
        coarse_a = a;
        coarse_b = b;
        #1;
        check($sformatf("fine %b coarse_a %0d coarse_b %0d: code %0d flag %b, expected %0d flag %b",
                        f, a, b, code, disagreement, expected, flagged),
              code === expected[9:0] && position === 5'(expected % 24) && period === 5'(expected / 24)
              && disagreement === flagged);
    endtask

    function automatic logic [11:0] fine_word(input integer position);
        for (int k = 0; k < 12; k++)
            fine_word[k] = position >= k && position < k + 12;
    endfunction

    // flag and count through the core
    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic [5:0]  addr = 6'd0;
    logic [15:0] wdata = 16'd0;
    logic        write = 1'b0;
    logic        read = 1'b0;
    logic [15:0] rdata;
    logic [11:0] tdc_fine = 12'h03f;
    logic        tdc_done = 1'b0;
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
        .fine    (tdc_fine),
        .coarse_a(5'd3),
        .coarse_b(5'd2),
        .done    (tdc_done),
        .dith    (dith),
        .band    (band),
        .dac     (dac),
        .mod     (mod),
        .lock    (lock)
    );

    always #5 clk_ref = ~clk_ref;
    always #4.31 clk_div = ~clk_div;

    `include "bus.svh"

    localparam logic [15:0] DISAGREEMENT = 16'h0010;

    task automatic conversions(input logic [11:0] f, input logic stopped, input integer count);
        @(negedge clk_ref);
        tdc_fine = f;
        tdc_done = stopped;
        repeat (count) @(posedge clk_ref);
        @(negedge clk_ref);
        tdc_fine = 12'h03f;
        tdc_done = 1'b1;
        repeat (3) @(posedge clk_ref);
    endtask

    task automatic expect_read(input logic [5:0] where, input logic [15:0] mask, input logic [15:0] expected,
                               input string name);
        logic [15:0] value;
        bus_read(where, value);
        check($sformatf("%s reads %h, expected %h", name, value & mask, expected), (value & mask) === expected);
    endtask

    initial begin
        // known answers
        expect_code(12'h001, 5'd9,  5'd3,  72);
        expect_code(12'h000, 5'd9,  5'd5,  119);
        expect_code(12'hfff, 5'd1,  5'd9,  11);
        expect_code(12'hffe, 5'd1,  5'd9,  12);
        expect_code(12'h07f, 5'd0,  5'd9,  750);
        expect_code(12'h000, 5'd9,  5'd0,  767);
        expect_code(12'h001, 5'd9,  5'd0,  0);
        expect_code(12'h800, 5'd3,  5'd3,  70);

        // every period and position, with the counter that is not read at both of its unsettled values
        for (int period = 0; period < 32; period++)
            for (int position = 0; position < 24; position++)
                for (int late = 0; late < 2; late++) begin
                    integer count_a;
                    integer count_b;
                    count_a = period + 1;
                    count_b = position >= 12 ? period + 1 : period;
                    if (position <= 5)
                        count_a = period + late;
                    else if (position >= 18)
                        count_a = period + 1 + late;
                    else
                        count_b = period + late;
                    expect_code(fine_word(position), count_a[4:0], count_b[4:0], 24 * period + position);
                end

        // comparators 0 and 11 differ and agree with the rest: their half, no flag
        expect_code(12'h01f, 5'd3, 5'd2, 52);
        expect_code(12'hfe0, 5'd3, 5'd3, 64);

        // both read alike on a flat code, as the cyclic code allows at positions 11 and 23
        expect_code(12'hfff, 5'd3, 5'd3, 59);
        expect_code(12'h000, 5'd3, 5'd3, 71);

        // both read alike against comparators 1 and 10, which give the half, in both orders
        expect_code(12'h002, 5'd3, 5'd2, 49, 1'b1);
        expect_code(12'hffd, 5'd3, 5'd3, 61, 1'b1);
        expect_code(12'h7fc, 5'd3, 5'd3, 61, 1'b1);
        expect_code(12'h807, 5'd3, 5'd2, 50, 1'b1);

        // both read alike and comparators 1 and 10 abstain: comparator 0 decides
        expect_code(12'h7fe, 5'd3, 5'd3, 60, 1'b1);
        expect_code(12'h801, 5'd3, 5'd2, 48, 1'b1);

        // comparators 0 and 11 agree with each other against comparators 1 and 10: they keep the half
        expect_code(12'h83e, 5'd3, 5'd3, 60, 1'b1);
        expect_code(12'h7c1, 5'd3, 5'd2, 48, 1'b1);

        // a bubble inside the half: the first transition of its direction
        expect_code(12'h02f, 5'd3, 5'd2, 51, 1'b1);
        expect_code(12'hfd0, 5'd3, 5'd3, 63, 1'b1);

        // the flag is set for every code that is not a position's
        begin : every_code
            integer flagged;
            flagged = 0;
            for (int word = 0; word < 4096; word++) begin
                fine = 12'(word);
                #1;
                flagged = flagged + disagreement;
                if (^{position, period, code} === 1'bx || position > 5'd23)
                    check($sformatf("fine %b gives a position", fine), 1'b0);
            end
            check($sformatf("%0d codes flagged, expected 4072", flagged), flagged == 4072);
        end

        // flag and count through the core
        rst_n = 1'b0;
        #23 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        conversions(12'h03f, 1'b1, 20);
        expect_read(STATUS, DISAGREEMENT, 16'h0000, "no flag on valid codes");
        expect_read(DISAGREEMENTS, 16'hffff, 16'd0, "no count on valid codes");

        conversions(12'h002, 1'b1, 5);
        expect_read(STATUS, DISAGREEMENT, DISAGREEMENT, "flag after disagreements");
        expect_read(DISAGREEMENTS, 16'hffff, 16'd5, "five disagreements counted");
        expect_read(STATUS, DISAGREEMENT, DISAGREEMENT, "flag kept after a read");
        bus_write(DISAGREEMENTS, 16'd77);
        expect_read(DISAGREEMENTS, 16'hffff, 16'd5, "count kept after a write");

        conversions(12'h002, 1'b0, 5);
        expect_read(DISAGREEMENTS, 16'hffff, 16'd5, "no count without a stop");

        bus_write(STATUS, DISAGREEMENT);
        expect_read(STATUS, DISAGREEMENT, 16'h0000, "flag cleared");
        expect_read(DISAGREEMENTS, 16'hffff, 16'd0, "count cleared with the flag");

        core.registers.disagreements = 16'hfffd;
        conversions(12'h7fe, 1'b1, 5);
        expect_read(DISAGREEMENTS, 16'hffff, 16'hffff, "count saturates");

        $display("decode: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "decode test failed");
        $finish;
    end

endmodule
