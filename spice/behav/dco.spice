* behavioural DCO, ports as the transistor DCO
* dco_f0..dco_f6 are the tuning table of band dco_band_fit at the rising codes
* dco_c0..dco_c6, between which the frequency runs in straight lines. The loop bench
* places them at 128 and 895 and 32 codes apart around the code where the loop runs,
* on the curve of the band that its model runs on.
* Other bands scale it by dco_band_ratio a band step, falling as the band word rises.
* The frequency follows a code change with the time constant dco_step_tau of the DAC
* step measured on transistors.
* A bench fits the stand-in by defining the table, dco_band_fit and dco_step_tau,
* which have no default.

.param dco_band_ratio=1.05 dco_phase_init=0

.subckt dco vdd vss en ibias band4 band3 band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ck
+ c0=dco_c0 c1=dco_c1 c2=dco_c2 c3=dco_c3 c4=dco_c4 c5=dco_c5 c6=dco_c6
+ f0=dco_f0 f1=dco_f1 f2=dco_f2 f3=dco_f3 f4=dco_f4 f5=dco_f5 f6=dco_f6
+ band_fit=dco_band_fit band_ratio=dco_band_ratio
+ phase_init=dco_phase_init tau=dco_step_tau

* bias input, the diode of the current mirrors
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
cload ibias vss 2f

* tuning words, in GHz for the oscillator
bcode code vss v = 512*u(v(dac9,vss)-v(vdd,vss)/2) + 256*u(v(dac8,vss)-v(vdd,vss)/2)
+ + 128*u(v(dac7,vss)-v(vdd,vss)/2) + 64*u(v(dac6,vss)-v(vdd,vss)/2)
+ + 32*u(v(dac5,vss)-v(vdd,vss)/2) + 16*u(v(dac4,vss)-v(vdd,vss)/2)
+ + 8*u(v(dac3,vss)-v(vdd,vss)/2) + 4*u(v(dac2,vss)-v(vdd,vss)/2)
+ + 2*u(v(dac1,vss)-v(vdd,vss)/2) + u(v(dac0,vss)-v(vdd,vss)/2)
bband band vss v = 16*u(v(band4,vss)-v(vdd,vss)/2) + 8*u(v(band3,vss)-v(vdd,vss)/2)
+ + 4*u(v(band2,vss)-v(vdd,vss)/2) + 2*u(v(band1,vss)-v(vdd,vss)/2)
+ + u(v(band0,vss)-v(vdd,vss)/2)

* The loop bench sets every node by .ic, which KLU takes only on a node whose
* diagonal is in the matrix, so the two words carry a load.
rcode code vss 1meg
rband band vss 1meg
bfreq tuned vss v = 1 + 1e-9 * pwl(v(code,vss), {c0}, {f0}, {c1}, {f1}, {c2}, {f2}, {c3}, {f3}, {c4}, {f4},
+ {c5}, {f5}, {c6}, {f6}) * pow({band_ratio}, {band_fit} - v(band,vss)) * u(v(en,vss)-v(vdd,vss)/2) + 1e-6

* first-order lag of the DAC step
rlag tuned freq 1k
clag freq vss {tau/1k}

* oscillator and output driver
* d_osc refuses a table entry of zero frequency, so the control is offset by 1 V
aosc freq ckd dco_osc
.model dco_osc d_osc cntl_array=[1 11] freq_array=[1e-3 10e9] duty_cycle=0.5
+ init_phase={phase_init} rise_delay=1p fall_delay=1p
aout [ckd] [cka] dco_out
.model dco_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
xout cka vss vss vdd vdd ck sky130_fd_sc_hd__buf_4

.ends dco
