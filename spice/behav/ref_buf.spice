* kit buffer in place of the reference buffer

.subckt ref_buf vdd vss ref_in ref
xbuf ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_4
.ends ref_buf
