Capture to DAC path too long for one reference cycle
=====================================================

Seen
  A rough timing estimate (Yosys with ABC onto sky130_fd_sc_hd, OpenSTA with
  ideal clocks, no resizing) gave 19.3 ns at tt and about 40 ns at the slow
  library for the path from the TDC capture to the DAC word, against the
  10 ns reference period. The divider domain's phase adder gave 6.9 ns at tt
  against 5 ns.

Cause
  The capture, decode, cancellation, both filter products and the clamp sat
  in one cycle so that the loop kept the single cycle of latency that the
  first gain rule (0.73 and Gi = Gp/16) assumed.

Fix
  The datapath is now a pipeline of five registers from the start edge to the
  DAC: the sampled divider words, the capture with Tc a1 in two halves, the
  decode with the INL entry and the expected code, the saturated error, the
  product in two halves, then the integrator and clamp. The DAC moves four
  cycles after the capture, and the gain factor was derived again for that
  latency (0.52 with Gi = Gp/128). The MASH was rebuilt so that each
  divider-domain path holds one adder. ``make estimate`` now gives 8.25 ns in
  the reference domain and 4.35 ns in the divider domain at ss_100C_1v60,
  still over the 8 ns and 4 ns aimed at. The remaining paths are listed in
  the timing reference.
