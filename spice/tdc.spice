.subckt tdc vdd vss start stop dith2 dith1 dith0 bank fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0
+ coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done

* looped line
xline vdd vss power_n en enb
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14 node15 node16 node17 node18 node19 node20 node21 node22 node23
+ tap0_n tap12_n tdc_line

* comparators, node k against node k+12
xsaff0 vdd vss sclk node0 node12 sfine0 tdc_saff
xsaff1 vdd vss sclk node1 node13 sfine1 tdc_saff
xsaff2 vdd vss sclk node2 node14 sfine2 tdc_saff
xsaff3 vdd vss sclk node3 node15 sfine3 tdc_saff
xsaff4 vdd vss sclk node4 node16 sfine4 tdc_saff
xsaff5 vdd vss sclk node5 node17 sfine5 tdc_saff
xsaff6 vdd vss sclk node6 node18 sfine6 tdc_saff
xsaff7 vdd vss sclk node7 node19 sfine7 tdc_saff
xsaff8 vdd vss sclk node8 node20 sfine8 tdc_saff
xsaff9 vdd vss sclk node9 node21 sfine9 tdc_saff
xsaff10 vdd vss sclk node10 node22 sfine10 tdc_saff
xsaff11 vdd vss sclk node11 node23 sfine11 tdc_saff

* period counters on nodes 0 and 12
xcount_a vdd vss tap0_n hold clear clear_n count_a4 count_a3 count_a2 count_a1 count_a0 tdc_count
xcount_b vdd vss tap12_n hold clear clear_n count_b4 count_b3 count_b2 count_b1 count_b0 tdc_count

* control and hold banks
xctrl vdd vss start stop dith2 dith1 dith0 bank
+ sfine11 sfine10 sfine9 sfine8 sfine7 sfine6 sfine5 sfine4 sfine3 sfine2 sfine1 sfine0
+ count_a4 count_a3 count_a2 count_a1 count_a0
+ count_b4 count_b3 count_b2 count_b1 count_b0
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done
+ sclk power_n en enb hold clear clear_n tdc_ctrl
.ends tdc
