Phase word two fractions off after a MASH restart
=================================================

Seen
  With the MASH pipelined so that the second stage adds the first stage's
  registered word, the closed-loop testbench at N = 11.99 locked with the
  divided edge 0.02 T after the reference edge instead of about 2 T, and the
  phase word changed 0.6 ns before the edge that sampled it.

Cause
  Started from zero, the pipelined modulator applies two moduli of N_integer
  before its first carry reaches the modulus, while its phase word counts the
  fraction from the first edge. The word then differs from the divider's real
  phase by twice the fraction for as long as the modulator runs. The MASH
  testbench's step check had been relaxed for the two edges after a word
  change and did not see it.

Fix
  While the MASH is held (band search, TDC calibration and reset) its first
  stage holds the state of a modulator that has run with the current
  fraction, a1 = frac(2x), the previous a1 = x and c1 = 1 when 2x >= 1. The
  cosimulation presets load the same state. ``mash_tb`` now restarts the
  modulator three times and checks the phase word against the sum of
  (modulus - N) on every edge, and it fails when the preload is removed.
