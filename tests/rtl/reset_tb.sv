`timescale 1ns/1ps

module reset_tb;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        clocks_on = 1'b0;
    logic        rst_n;
    logic [5:0]  addr = 6'd0;
    logic [15:0] wdata = 16'd0;
    logic        write = 1'b0;
    logic        read = 1'b0;
    logic [11:0] fine = 12'd0;
    logic [4:0]  coarse_a = 5'd0;
    logic [4:0]  coarse_b = 5'd0;
    logic        done = 1'b0;
    logic [15:0] rdata;
    logic [2:0]  dith;
    logic [4:0]  band;
    logic [9:0]  dac;
    logic [3:0]  mod;
    logic        lock;

    barley_core core (.*);

    always #5 if (clocks_on) clk_ref = ~clk_ref;
    always #4.31 if (clocks_on) clk_div = ~clk_div;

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

    function automatic logic outputs_known();
        return (^{rdata, dith, band, dac, mod, lock}) !== 1'bx;
    endfunction

    function automatic logic outputs_at_reset();
        return rdata == 16'd0 && dith == 3'd0 && band == 5'd16 && dac == 10'd512
            && mod == 4'd12 && lock == 1'b0;
    endfunction

    // every output known on every edge once reset has been applied
    integer unknown_edges = 0;
    logic   watching = 1'b0;
    logic [38:0] unknown_bits = '0;

    always @(clk_ref or clk_div) begin
        #0.1;
        if (watching && !outputs_known())
            unknown_edges = unknown_edges + 1;
        if (watching)
            mark_unknown({rdata, dith, band, dac, mod, lock});
    end

    task automatic mark_unknown(input logic [38:0] outputs);
        for (int bit_index = 0; bit_index < 39; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits[bit_index] = 1'b1;
    endtask

    // a plausible conversion each cycle, so that the loop path runs too
    always @(posedge clk_ref) begin
        fine     <= {fine[10:0], ~fine[11]};
        coarse_a <= 5'd4;
        coarse_b <= 5'd4;
        done     <= 1'b1;
    end

    initial begin
        // reset with no clock at all
        rst_n = 1'b0;
        #1;
        check("outputs known under reset without clocks", outputs_known());
        check("outputs at their reset values without clocks", outputs_at_reset());
        watching = 1'b1;

        clocks_on = 1'b1;
        #50;
        check("outputs held in reset with clocks", outputs_at_reset());

        // release between edges; the reference domain leaves reset on its second edge
        #2.5 rst_n = 1'b1;
        @(posedge clk_ref);
        @(posedge clk_ref);
        #1;
        check("dither sequence held through the synchroniser", core.loop.dither_lfsr == 15'd1);
        @(posedge clk_ref);
        #1;
        check("dither sequence runs once reset has been released", core.loop.dither_lfsr == 15'd8);

        // loop on, running on the stand-in codes
        @(negedge clk_ref);
        addr = 6'h00;
        wdata = 16'h0007;
        write = 1'b1;
        @(negedge clk_ref);
        write = 1'b0;
        read = 1'b1;
        addr = 6'h0b;
        repeat (300) @(posedge clk_ref);
        read = 1'b0;

        // reset in the middle of a cycle acts at once
        #2.2 rst_n = 1'b0;
        #0.1;
        check("outputs back at reset values at once", outputs_at_reset());
        repeat (20) @(posedge clk_ref);
        check("outputs held at reset values", outputs_at_reset());

        #3.3 rst_n = 1'b1;
        repeat (50) @(posedge clk_ref);
        check("no unknown output on any edge after reset", unknown_edges == 0);

        $display("unknown output bits after reset: %0d", $countones(unknown_bits));
        $display("reset: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
