`timescale 1ps/1fs

module barley_divider_model (
    input  logic       run,
    input  logic       ck,
    input  logic [3:0] mod,
    output logic       div
);

    real delay_s;
    int  count;
    int  modulus;

    initial begin
        div     = 1'b0;
        count   = 0;
        modulus = 12;
    end

    // the word is taken on the third clock after the divided edge, as in the divider's own
    // pipeline, so the logic has three DCO periods to change it
    always @(posedge ck)
        if (run) begin
            count = count + 1;
            if (count == 3) begin
                modulus = int'(mod);
                if (modulus < 4)
                    $fatal(1, "divider model: modulus %0d is below 4", modulus);
            end

            if (count == modulus) begin
                count = 0;
                div <= #(1e12 * delay_s) 1'b1;
            end else if (count == 2) begin
                div <= #(1e12 * delay_s) 1'b0;
            end
        end

endmodule
