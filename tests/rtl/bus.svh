// register addresses
localparam logic [5:0] CONTROL         = 6'h00;
localparam logic [5:0] N_INTEGER       = 6'h01;
localparam logic [5:0] FRACTION        = 6'h02;
localparam logic [5:0] OVERRIDE        = 6'h03;
localparam logic [5:0] STATUS          = 6'h04;
localparam logic [5:0] STATE           = 6'h05;
localparam logic [5:0] BAND            = 6'h06;
localparam logic [5:0] DAC             = 6'h07;
localparam logic [5:0] TC              = 6'h08;
localparam logic [5:0] KDCO            = 6'h09;
localparam logic [5:0] C0              = 6'h0a;
localparam logic [5:0] GP              = 6'h0b;
localparam logic [5:0] GD              = 6'h0c;
localparam logic [5:0] LOCK_THRESHOLDS = 6'h0e;
localparam logic [5:0] LMS             = 6'h0f;
localparam logic [5:0] CALIBRATION     = 6'h10;
localparam logic [5:0] WINDOW_LOW      = 6'h11;
localparam logic [5:0] WINDOW_HIGH     = 6'h12;
localparam logic [5:0] CHOSEN_CODE     = 6'h1c;
localparam logic [5:0] INL_INDEX       = 6'h20;
localparam logic [5:0] INL_DATA        = 6'h21;
localparam logic [5:0] DISAGREEMENTS   = 6'h22;

// bus cycles on the including module's clk_ref, addr, wdata, write, read and rdata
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
