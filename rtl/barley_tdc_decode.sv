module barley_tdc_decode (
    input  logic [11:0] fine,
    input  logic [4:0]  coarse_a,
    input  logic [4:0]  coarse_b,
    output logic [4:0]  position,
    output logic [4:0]  period,
    output logic [9:0]  code,
    output logic        disagreement
);

    // falling edges of the 24-node cyclic code: fall[k] is position k, rise[k] position k + 12
    logic [11:0] fall;
    logic [11:0] rise;

    assign fall = {fine[11] & fine[0], fine[10:0] & ~fine[11:1]};
    assign rise = {~fine[11] & ~fine[0], ~fine[10:0] & fine[11:1]};

    // half from two of three votes: comparator 0, comparator 11, and comparators 1 and 10
    // as a pair, which abstains when they read alike and leaves the tie to comparator 0
    logic upper;

    assign upper = fine[1] ^ fine[10] ? (~fine[0] & fine[11]) | ((~fine[0] | fine[11]) & fine[10])
                                      : ~fine[0];

    // first transition of each direction, both found before the half is known
    logic [11:0] first_fall;
    logic [11:0] first_rise;
    logic [3:0]  fall_index;
    logic [3:0]  rise_index;

    always_comb begin
        first_fall[0] = fall[0];
        first_rise[0] = rise[0];
        for (int k = 1; k < 12; k++) begin
            first_fall[k] = fall[k] && !(|(fall & ((12'd1 << k) - 12'd1)));
            first_rise[k] = rise[k] && !(|(rise & ((12'd1 << k) - 12'd1)));
        end
    end

    always_comb begin
        fall_index = 4'd0;
        rise_index = 4'd0;
        for (int k = 0; k < 12; k++) begin
            if (first_fall[k])
                fall_index = fall_index | 4'(k);
            if (first_rise[k])
                rise_index = rise_index | 4'(k);
        end
    end

    assign position = upper ? {1'b0, rise_index} + 5'd12 : {1'b0, fall_index};

    // a valid code has one transition among the twelve slots, the seam included
    logic [11:0] slots;
    logic        seen;

    assign slots = fall | rise;

    always_comb begin
        seen         = 1'b0;
        disagreement = 1'b0;
        for (int k = 0; k < 12; k++) begin
            disagreement = disagreement | (seen & slots[k]);
            seen         = seen | slots[k];
        end
    end

    // counter that was quiet at the stop: A for positions 6 to 17, B otherwise
    logic counter_a;
    logic counter_b_late;

    assign counter_a      = upper ? |first_rise[5:0] : |first_fall[11:6];
    assign counter_b_late = upper && |first_rise[11:6];

    always_comb
        if (counter_a)
            period = coarse_a - 5'd1;
        else if (counter_b_late)
            period = coarse_b - 5'd1;
        else
            period = coarse_b;

    assign code = {period, 4'd0} + {1'b0, period, 3'd0} + {5'd0, position};

endmodule
