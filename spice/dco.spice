.subckt dco vdd vss en ibias band4 band3 band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ck

xdac vdd vss en ibias dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vbp vbn dco_dac
xring vdd vss en vbp vbn band4 band3 band2 band1 band0 osc dco_ring
xbuf vdd vss osc ck dco_buf

* wire estimates
cwbp vbp vss 10f
cwbn vbn vss 10f
cwosc osc vss 2f
cwck ck vss 5f

.ends dco
