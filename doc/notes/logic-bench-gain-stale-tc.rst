Loop gain computed from the reset Tc
====================================

Seen
  In the logic bench's tc case the gain that the sequencer computes after
  calibration disagrees with its own calibrated Tc and Kdco at every corner
  and target: 0.452 against 0.401 at 1199 MHz and 0.777 against 0.347 at
  602 MHz at tt, 0.761 against 0.256 at 602 MHz at ff. The gains case, with
  Tc and Kdco written under their override bits, agrees within 0.1%.

Cause
  ``TDC_CHECK`` raises ``tc_load`` and moves to ``GAIN_MULTIPLY`` in the same
  cycle. The multiplier starts on the next edge, which is the edge that loads
  the measured Tc into the loop's register, so it takes the reset value of
  42.0 codes (``0x2A00``). Every failing figure equals
  0.55 x 2 pi x 2 MHz / (42.0 x Kdco) within 0.1%. Under override the
  register already holds the written Tc, so those checks pass. The loop then
  runs with its gain scaled by Tc / 42.0, 2.2 times too high near 600 MHz at
  tt and 0.9 times its value at 1.17 GHz at ss.

Fix
  Not done yet. The product must take the measured Tc, either one cycle
  later or from ``tc_measured`` when Tc is not overridden.

Run
  ``python3 benches/logic.py`` on the merged logic and model, model with the
  parameter files of ``tests/cases/logic``.
