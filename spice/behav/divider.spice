* behavioural divider, ports as the transistor divider
* div_delay is the delay from a rising edge of ck to the rising edge of div, of which
* about 100 ps is in the bridges and the kit buffer. A bench fits the stand-in by
* defining div_delay, which has no default, and sets the state it starts in.

.param div_mod_init=12 div_count_init=0

.subckt divider vdd vss ck mod3 mod2 mod1 mod0 div
+ tq={div_delay-100p} mod_init=div_mod_init count_init=div_count_init

.model div_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model div_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.model div_gate d_and rise_delay=1p fall_delay=1p
.model div_xor d_xor rise_delay=1p fall_delay=1p
.model div_xnor d_xnor rise_delay=1p fall_delay=1p
.model div_not d_inverter rise_delay=1p fall_delay=1p
.model div_or d_or rise_delay=1p fall_delay=1p
.model div_q d_dff clk_delay={tq} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* the same flop with a set power-up state, one model per state bit
.model div_q3 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(mod_init/8)-2*floor(mod_init/16)}
.model div_q2 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(mod_init/4)-2*floor(mod_init/8)}
.model div_q1 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(mod_init/2)-2*floor(mod_init/4)}
.model div_q0 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={mod_init-2*floor(mod_init/2)}
.model div_c3 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count_init/8)-2*floor(count_init/16)}
.model div_c2 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count_init/4)-2*floor(count_init/8)}
.model div_c1 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={floor(count_init/2)-2*floor(count_init/4)}
.model div_c0 d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={count_init-2*floor(count_init/2)}

abridge [ck mod3 mod2 mod1 mod0] [dck m3 m2 m1 m0] div_in

* count plus one
ainc0 c0 i0 div_not
ainc1 [c1 c0] i1 div_xor
acarry2 [c1 c0] k2 div_gate
ainc2 [c2 k2] i2 div_xor
acarry3 [c2 k2] k3 div_gate
ainc3 [c3 k3] i3 div_xor

* terminal count when count plus one equals the held word
aeq3 [i3 r3] e3 div_xnor
aeq2 [i2 r2] e2 div_xnor
aeq1 [i1 r1] e1 div_xnor
aeq0 [i0 r0] e0 div_xnor
aterm [e3 e2 e1 e0] term div_gate

* count register
anext3 [i3 ~term] n3 div_gate
anext2 [i2 ~term] n2 div_gate
anext1 [i1 ~term] n1 div_gate
anext0 [i0 ~term] n0 div_gate
acount3 n3 dck null null c3 null div_c3
acount2 n2 dck null null c2 null div_c2
acount1 n1 dck null null c1 null div_c1
acount0 n0 dck null null c0 null div_c0

* the word is taken on the third clock after the divided edge, which is at least
* 1.5 ns after that edge below 1.8 GHz, and is used from the fourth clock on
aload [~c3 ~c2 c1 ~c0] load div_gate
ahold3a [m3 load] h3a div_gate
ahold3b [r3 ~load] h3b div_gate
ahold3 [h3a h3b] s3 div_or
ahold2a [m2 load] h2a div_gate
ahold2b [r2 ~load] h2b div_gate
ahold2 [h2a h2b] s2 div_or
ahold1a [m1 load] h1a div_gate
ahold1b [r1 ~load] h1b div_gate
ahold1 [h1a h1b] s1 div_or
ahold0a [m0 load] h0a div_gate
ahold0b [r0 ~load] h0b div_gate
ahold0 [h0a h0b] s0 div_or
aword3 s3 dck null null r3 null div_q3
aword2 s2 dck null null r2 null div_q2
aword1 s1 dck null null r1 null div_q1
aword0 s0 dck null null r0 null div_q0

* retimed output
aretime term dck null null q null div_q
aout [q] [qa] div_out
xout qa vss vss vdd vdd div sky130_fd_sc_hd__buf_4

.ends divider
