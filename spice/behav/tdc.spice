* behavioural TDC, ports and code format as the transistor TDC
* The ring is a twisted chain of twelve delays of one step, so node k rises at
* phase k and node k + 12 is its complement. The code is the interval plus
* tdc_latency, less the dither delay, over the step, rounded down. A bench fits
* the stand-in by defining tdc_step, tdc_latency and tdc_dither_step. They have no
* default, so a deck that leaves one out fails rather than running on a guess.
* The bridges take start and stop at the analog time points, so a code can be up
* to one time step late or early on top of its rounding.

.subckt tdc_behav_hold d load0 load1 sel q
.model hold_q d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model hold_and d_and rise_delay=1p fall_delay=1p
.model hold_or d_or rise_delay=1p fall_delay=1p
abank0 d load0 null null q0 null hold_q
abank1 d load1 null null q1 null hold_q
apick0 [q0 ~sel] p0 hold_and
apick1 [q1 sel] p1 hold_and
aout [p0 p1] q hold_or
.ends tdc_behav_hold

.subckt tdc vdd vss start stop dith2 dith1 dith0 bank
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0
+ coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done
+ step=tdc_step latency=tdc_latency dither_step=tdc_dither_step

.model tdc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tdc_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.model tdc_and d_and rise_delay=1p fall_delay=1p
.model tdc_or d_or rise_delay=1p fall_delay=1p
.model tdc_dither d_buffer rise_delay={dither_step} fall_delay={dither_step}
.model tdc_stage d_buffer rise_delay={step} fall_delay={step}
.model tdc_head d_and rise_delay={step} fall_delay={step}
* a negative latency delays the launch of the ring instead of the sampling
.model tdc_sample d_buffer rise_delay={max(latency+step+12p, 0)+1p} fall_delay={max(latency+step+12p, 0)+1p}
.model tdc_launch d_buffer rise_delay={max(-latency-step-12p, 0)+1p} fall_delay={max(-latency-step-12p, 0)+1p}
.model tdc_wait d_buffer rise_delay=20p fall_delay=20p
.model tdc_flop d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model tdc_enable d_dff clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model tdc_count d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

abridge [vdd start stop dith2 dith1 dith0 bank] [one dstart dstop d2 d1 d0 dbank] tdc_in

* start dither, d steps of dither_step
atap1 dstart s1 tdc_dither
atap2 s1 s2 tdc_dither
atap3 s2 s3 tdc_dither
atap4 s3 s4 tdc_dither
atap5 s4 s5 tdc_dither
atap6 s5 s6 tdc_dither
atap7 s6 s7 tdc_dither
apick0 [~d2 ~d1 ~d0 dstart] t0 tdc_and
apick1 [~d2 ~d1 d0 s1] t1 tdc_and
apick2 [~d2 d1 ~d0 s2] t2 tdc_and
apick3 [~d2 d1 d0 s3] t3 tdc_and
apick4 [d2 ~d1 ~d0 s4] t4 tdc_and
apick5 [d2 ~d1 d0 s5] t5 tdc_and
apick6 [d2 d1 ~d0 s6] t6 tdc_and
apick7 [d2 d1 d0 s7] t7 tdc_and
adither [t0 t1 t2 t3 t4 t5 t6 t7] dstart_dith tdc_or

* ring, running from the dithered start until the conversion is stored
alaunch dstart_dith launch tdc_launch
aenable one launch null clear run null tdc_enable
ahead [run ~n11] n0 tdc_head
an1 n0 n1 tdc_stage
an2 n1 n2 tdc_stage
an3 n2 n3 tdc_stage
an4 n3 n4 tdc_stage
an5 n4 n5 tdc_stage
an6 n5 n6 tdc_stage
an7 n6 n7 tdc_stage
an8 n7 n8 tdc_stage
an9 n8 n9 tdc_stage
an10 n9 n10 tdc_stage
an11 n10 n11 tdc_stage

* period counters, held clear while the ring is stopped
acount_a0 one n0 null ~run a0 null tdc_count
acount_a1 one ~a0 null ~run a1 null tdc_count
acount_a2 one ~a1 null ~run a2 null tdc_count
acount_a3 one ~a2 null ~run a3 null tdc_count
acount_a4 one ~a3 null ~run a4 null tdc_count
acount_b0 one ~n0 null ~run b0 null tdc_count
acount_b1 one ~b0 null ~run b1 null tdc_count
acount_b2 one ~b1 null ~run b2 null tdc_count
acount_b3 one ~b2 null ~run b3 null tdc_count
acount_b4 one ~b3 null ~run b4 null tdc_count

* bank written by this conversion, taken at the start edge
awrite ~dbank dstart null null wbank null tdc_flop
astart1 dstart dstart1 tdc_wait
astart2 dstart1 dstart2 tdc_wait
astart3 dstart2 dstart3 tdc_wait
astarted [dstart2 ~dstart3] started tdc_and
aclear0 [started ~wbank] clear0 tdc_and
aclear1 [started wbank] clear1 tdc_and

* store on the delayed stop, then stop the ring
asample dstop strobe tdc_sample
aload0 [strobe ~wbank] load0 tdc_and
aload1 [strobe wbank] load1 tdc_and
astrobe1 strobe strobe1 tdc_wait
astrobe2 strobe1 strobe2 tdc_wait
aclear [strobe1 ~strobe2] clear tdc_and

* hold banks and readout
adone0 one load0 null clear0 done0 null tdc_flop
adone1 one load1 null clear1 done1 null tdc_flop
adone_pick0 [done0 ~dbank] done_p0 tdc_and
adone_pick1 [done1 dbank] done_p1 tdc_and
adone [done_p0 done_p1] qdone tdc_or
xf11 n11 load0 load1 dbank qf11 tdc_behav_hold
xf10 n10 load0 load1 dbank qf10 tdc_behav_hold
xf9 n9 load0 load1 dbank qf9 tdc_behav_hold
xf8 n8 load0 load1 dbank qf8 tdc_behav_hold
xf7 n7 load0 load1 dbank qf7 tdc_behav_hold
xf6 n6 load0 load1 dbank qf6 tdc_behav_hold
xf5 n5 load0 load1 dbank qf5 tdc_behav_hold
xf4 n4 load0 load1 dbank qf4 tdc_behav_hold
xf3 n3 load0 load1 dbank qf3 tdc_behav_hold
xf2 n2 load0 load1 dbank qf2 tdc_behav_hold
xf1 n1 load0 load1 dbank qf1 tdc_behav_hold
xf0 n0 load0 load1 dbank qf0 tdc_behav_hold
xa4 a4 load0 load1 dbank qa4 tdc_behav_hold
xa3 a3 load0 load1 dbank qa3 tdc_behav_hold
xa2 a2 load0 load1 dbank qa2 tdc_behav_hold
xa1 a1 load0 load1 dbank qa1 tdc_behav_hold
xa0 a0 load0 load1 dbank qa0 tdc_behav_hold
xb4 b4 load0 load1 dbank qb4 tdc_behav_hold
xb3 b3 load0 load1 dbank qb3 tdc_behav_hold
xb2 b2 load0 load1 dbank qb2 tdc_behav_hold
xb1 b1 load0 load1 dbank qb1 tdc_behav_hold
xb0 b0 load0 load1 dbank qb0 tdc_behav_hold

aout [qf11 qf10 qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 qa4 qa3 qa2 qa1 qa0 qb4 qb3 qb2 qb1 qb0 qdone]
+ [fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done]
+ tdc_out

.ends tdc
