* behavioural TDC, ports and code format as the transistor TDC
* The ring is a twisted chain of twelve delays of one step, so node k rises at
* phase k and node k + 12 is its complement. The code is the interval plus
* tdc_latency, less the dither delay, over the step, rounded down. A bench fits
* the stand-in by defining tdc_step, tdc_latency and tdc_dither_step. They have no
* default, so a deck that leaves one out fails rather than running on a guess.
* The bridges take start and stop at the analog time points, so a code can be up
* to one time step late or early on top of its rounding.
* The outputs are loaded on the delayed stop and held until the next one, and done
* is cleared 0.5 ns after each start, so a conversion without a stop reads done = 0.

.subckt tdc vdd vss start stop dith2 dith1 dith0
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
.model tdc_window d_buffer rise_delay=500p fall_delay=500p
.model tdc_flop d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model tdc_enable d_dff clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model tdc_count d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

abridge [vdd start stop dith2 dith1 dith0] [one dstart dstop d2 d1 d0] tdc_in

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

* store on the delayed stop, then stop the ring
asample dstop strobe tdc_sample
astrobe1 strobe strobe1 tdc_wait
astrobe2 strobe1 strobe2 tdc_wait
aclear [strobe1 ~strobe2] clear tdc_and

* done falls in the hold window after each start
awindow dstart held tdc_window
aheld held held1 tdc_wait
aunload [held ~held1] unload tdc_and

* outputs
adone one strobe null unload qdone null tdc_flop
af11 n11 strobe null null qf11 null tdc_flop
af10 n10 strobe null null qf10 null tdc_flop
af9 n9 strobe null null qf9 null tdc_flop
af8 n8 strobe null null qf8 null tdc_flop
af7 n7 strobe null null qf7 null tdc_flop
af6 n6 strobe null null qf6 null tdc_flop
af5 n5 strobe null null qf5 null tdc_flop
af4 n4 strobe null null qf4 null tdc_flop
af3 n3 strobe null null qf3 null tdc_flop
af2 n2 strobe null null qf2 null tdc_flop
af1 n1 strobe null null qf1 null tdc_flop
af0 n0 strobe null null qf0 null tdc_flop
aa4 a4 strobe null null qa4 null tdc_flop
aa3 a3 strobe null null qa3 null tdc_flop
aa2 a2 strobe null null qa2 null tdc_flop
aa1 a1 strobe null null qa1 null tdc_flop
aa0 a0 strobe null null qa0 null tdc_flop
ab4 b4 strobe null null qb4 null tdc_flop
ab3 b3 strobe null null qb3 null tdc_flop
ab2 b2 strobe null null qb2 null tdc_flop
ab1 b1 strobe null null qb1 null tdc_flop
ab0 b0 strobe null null qb0 null tdc_flop

aout [qf11 qf10 qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 qa4 qa3 qa2 qa1 qa0 qb4 qb3 qb2 qb1 qb0 qdone]
+ [fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done]
+ tdc_out

.ends tdc
