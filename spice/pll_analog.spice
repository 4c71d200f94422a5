* analog part of the synthesiser, with the logic's ports brought out

.subckt pll_analog vdd vss en ref_in
+ band4 band3 band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ mod3 mod2 mod1 mod0 dith2 dith1 dith0
+ ref div
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0
+ coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done
+ clk_out

xbias vdd vss en ibias bias_core
xref_buf vdd vss ref_in ref ref_buf

xdco vdd vss en ibias band4 band3 band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ck dco

xdivider vdd vss ck mod3 mod2 mod1 mod0 div divider

xtdc vdd vss ref div dith2 dith1 dith0
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0
+ coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done tdc

xout_buf vdd vss ck clk_out out_buf

* wire estimates
cw_ibias ibias vss 5f
cw_ck ck vss 15f
cw_ref ref vss 10f
cw_div div vss 10f

.ends pll_analog
