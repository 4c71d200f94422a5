.subckt tdc vdd vss start stop dith2 dith1 dith0
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0
+ coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done

* looped line
xline vdd vss en enb
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11
+ node12 node13 node14 node15 node16 node17 node18 node19 node20 node21 node22 node23
+ tap0 tap12 tdc_line

* comparators, node k against node k+12
xsaff0 vdd vss sclk0 node0 node12 fine0 tdc_saff
xsaff1 vdd vss sclk1 node1 node13 fine1 tdc_saff
xsaff2 vdd vss sclk2 node2 node14 fine2 tdc_saff
xsaff3 vdd vss sclk3 node3 node15 fine3 tdc_saff
xsaff4 vdd vss sclk4 node4 node16 fine4 tdc_saff
xsaff5 vdd vss sclk5 node5 node17 fine5 tdc_saff
xsaff6 vdd vss sclk6 node6 node18 fine6 tdc_saff
xsaff7 vdd vss sclk7 node7 node19 fine7 tdc_saff
xsaff8 vdd vss sclk8 node8 node20 fine8 tdc_saff
xsaff9 vdd vss sclk9 node9 node21 fine9 tdc_saff
xsaff10 vdd vss sclk10 node10 node22 fine10 tdc_saff
xsaff11 vdd vss sclk11 node11 node23 fine11 tdc_saff

* comparator clock
xclock vdd vss stop stop_n
+ sclk0 sclk1 sclk2 sclk3 sclk4 sclk5 sclk6 sclk7 sclk8 sclk9 sclk10 sclk11 tdc_clock

* period counters on nodes 0 and 12
xcount_a vdd vss tap0 en clear clear_n coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 tdc_count
xcount_b vdd vss tap12 en clear clear_n coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 tdc_count

* dither bits, closed while start is high
xdith2 vdd vss dith2 start_n start dq2 dq2_n tdc_dith
xdith1 vdd vss dith1 start_n start dq1 dq1_n tdc_dith
xdith0 vdd vss dith0 start_n start dq0 dq0_n tdc_dith

* sequencer
xctrl vdd vss start stop_n dq2 dq2_n dq1 dq1_n dq0 dq0_n start_n en enb clear clear_n done tdc_ctrl

* wire estimates, 0.2 fF/um
cw_enb enb vss 4f
cw_clear clear vss 6f
cw_clear_n clear_n vss 6f
cw_start_n start_n vss 2f
cw_stop_n stop_n vss 4f
cw_dq2 dq2 vss 1f
cw_dq2_n dq2_n vss 1f
cw_dq1 dq1 vss 1f
cw_dq1_n dq1_n vss 1f
cw_dq0 dq0 vss 1f
cw_dq0_n dq0_n vss 1f
.ends tdc
