Capture to DAC path too long for one reference cycle
=====================================================

Seen
  A rough timing estimate (Yosys with ABC onto sky130_fd_sc_hd, OpenSTA with
  ideal clocks, no resizing) gave 19.3 ns at tt and about 40 ns at the slow
  library for the path from the TDC capture to the DAC word, against the
  10 ns reference period. The divider domain's phase adder gave 6.9 ns at tt
  against 5 ns.

Cause
  The capture, decode, cancellation, both filter products and the clamp sit
  in one cycle so that the loop keeps the single cycle of latency that the
  gain rule (0.73 and Gi = Gp/64) assumes.

Fix
  Not done yet. Either a second pipeline stage, with the gain factor
  derived again for two cycles of latency in the model, or a narrower
  datapath that saturates e near 64 codes. The divider domain needs a fast
  adder mapping in the flow. The OpenROAD flow rows stay pending until then.
