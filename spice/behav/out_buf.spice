* kit buffer in place of the output buffer

.subckt out_buf vdd vss ck clk_out
xbuf ck vss vss vdd vdd clk_out sky130_fd_sc_hd__buf_8
.ends out_buf
