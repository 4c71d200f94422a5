module barley_registers #(
    parameter logic [3:0] RESET_N_INTEGER = 4'd12,
    parameter logic [4:0] RESET_BAND      = 5'd16,
    parameter logic [9:0] RESET_DAC       = 10'd512
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    output logic        loop_enable,
    output logic        start_dither_enable,
    output logic        dac_override,
    output logic [4:0]  band_setting,
    output logic [9:0]  dac_start,
    output logic [15:0] tc,
    output logic [15:0] gp,
    output logic [15:0] gi,
    output logic [15:0] gd,

    output logic [3:0]  n_integer_held,
    output logic [15:0] fraction_held,
    output logic        mash_dither_held,
    output logic        update_request,
    input  logic        update_ack,

    input  logic        lock,
    input  logic        missing_stop,
    input  logic        lock_lost,
    input  logic [4:0]  band,
    input  logic [9:0]  dac
);

    localparam logic [5:0] ADDR_CONTROL   = 6'h00;
    localparam logic [5:0] ADDR_N_INTEGER = 6'h01;
    localparam logic [5:0] ADDR_FRACTION  = 6'h02;
    localparam logic [5:0] ADDR_BAND      = 6'h03;
    localparam logic [5:0] ADDR_DAC_START = 6'h04;
    localparam logic [5:0] ADDR_TC        = 6'h05;
    localparam logic [5:0] ADDR_GP        = 6'h06;
    localparam logic [5:0] ADDR_GI        = 6'h07;
    localparam logic [5:0] ADDR_GD        = 6'h08;
    localparam logic [5:0] ADDR_STATUS    = 6'h09;
    localparam logic [5:0] ADDR_BAND_READ = 6'h0a;
    localparam logic [5:0] ADDR_DAC_READ  = 6'h0b;

    logic        mash_dither_enable;
    logic [3:0]  n_integer;
    logic [15:0] fraction;
    logic [3:0]  n_integer_staged;
    logic        staged_too_large;
    logic        n_refused;
    logic        missing_stop_seen;
    logic        lock_lost_seen;
    logic        ack_synced;
    logic        transfer_pending;
    logic        transfer_busy;
    logic        fraction_accepted;

    barley_sync ack_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .data  (update_ack),
        .synced(ack_synced)
    );

    // N is 6.0 to 12.0 inclusive
    always_comb begin
        fraction_accepted = 1'b0;
        if (!staged_too_large) begin
            if (n_integer_staged >= 4'd6 && n_integer_staged <= 4'd11)
                fraction_accepted = 1'b1;
            else if (n_integer_staged == 4'd12 && wdata == 16'd0)
                fraction_accepted = 1'b1;
        end
    end

    assign transfer_busy = update_request != ack_synced;

    // register writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            loop_enable         <= 1'b0;
            start_dither_enable <= 1'b1;
            mash_dither_enable  <= 1'b1;
            dac_override        <= 1'b0;
            n_integer           <= RESET_N_INTEGER;
            fraction            <= 16'd0;
            n_integer_staged    <= RESET_N_INTEGER;
            staged_too_large    <= 1'b0;
            band_setting        <= RESET_BAND;
            dac_start           <= RESET_DAC;
            tc                  <= 16'h2a00;
            gp                  <= 16'h1000;
            gi                  <= 16'h0400;
            gd                  <= 16'hffc0;
            n_refused           <= 1'b0;
            missing_stop_seen   <= 1'b0;
            lock_lost_seen      <= 1'b0;
            transfer_pending    <= 1'b0;
        end else begin
            if (missing_stop)
                missing_stop_seen <= 1'b1;
            if (lock_lost)
                lock_lost_seen <= 1'b1;

            if (write) begin
                case (addr)
                    ADDR_CONTROL: begin
                        loop_enable         <= wdata[0];
                        start_dither_enable <= wdata[1];
                        mash_dither_enable  <= wdata[2];
                        dac_override        <= wdata[3];
                        if (wdata[2] != mash_dither_enable)
                            transfer_pending <= 1'b1;
                    end
                    ADDR_N_INTEGER: begin
                        n_integer_staged <= wdata[3:0];
                        staged_too_large <= |wdata[15:4];
                    end
                    ADDR_FRACTION:
                        if (fraction_accepted) begin
                            n_integer        <= n_integer_staged;
                            fraction         <= wdata;
                            transfer_pending <= 1'b1;
                        end else begin
                            n_refused <= 1'b1;
                        end
                    ADDR_BAND:      band_setting <= wdata[4:0];
                    ADDR_DAC_START: dac_start    <= wdata[9:0];
                    ADDR_TC:        tc           <= wdata;
                    ADDR_GP:        gp           <= wdata;
                    ADDR_GI:        gi           <= wdata;
                    ADDR_GD:        gd           <= wdata;
                    ADDR_STATUS: begin
                        if (wdata[1]) missing_stop_seen <= missing_stop;
                        if (wdata[2]) n_refused         <= 1'b0;
                        if (wdata[3]) lock_lost_seen    <= lock_lost;
                    end
                    default: ;
                endcase
            end

            if (transfer_pending && !transfer_busy && !write)
                transfer_pending <= 1'b0;
        end

    // held words for the divider domain, changed only while no transfer is in flight
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            n_integer_held   <= RESET_N_INTEGER;
            fraction_held    <= 16'd0;
            mash_dither_held <= 1'b1;
            update_request   <= 1'b0;
        end else if (transfer_pending && !transfer_busy && !write) begin
            n_integer_held   <= n_integer;
            fraction_held    <= fraction;
            mash_dither_held <= mash_dither_enable;
            update_request   <= ~update_request;
        end

    // read data, one cycle after read
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= 16'd0;
        else if (read)
            case (addr)
                ADDR_CONTROL:   rdata <= {12'd0, dac_override, mash_dither_enable, start_dither_enable, loop_enable};
                ADDR_N_INTEGER: rdata <= {12'd0, n_integer};
                ADDR_FRACTION:  rdata <= fraction;
                ADDR_BAND:      rdata <= {11'd0, band_setting};
                ADDR_DAC_START: rdata <= {6'd0, dac_start};
                ADDR_TC:        rdata <= tc;
                ADDR_GP:        rdata <= gp;
                ADDR_GI:        rdata <= gi;
                ADDR_GD:        rdata <= gd;
                ADDR_STATUS:    rdata <= {11'd0, transfer_busy | transfer_pending, lock_lost_seen,
                                          n_refused, missing_stop_seen, lock};
                ADDR_BAND_READ: rdata <= {11'd0, band};
                ADDR_DAC_READ:  rdata <= {6'd0, dac};
                default:        rdata <= 16'd0;
            endcase

endmodule
