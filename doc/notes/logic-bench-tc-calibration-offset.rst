Calibrated Tc short by the DAC offset
=====================================

Seen
  The Tc that the TDC calibration loads lies 0.58% below the oscillator
  period at 602 MHz at tt, 0.70% below at 1169 MHz at ss and 0.53% below at
  1199 MHz at ff, against 0.5% allowed. Every other calibrated Tc of the
  logic bench is short too, by 0.26 to 0.48%.

Cause
  The open-loop measurement runs with the DAC 12 codes above the chosen code,
  so that the divided edges sweep through the ring, and measures the period
  at that frequency. With the tuning tables' DAC gain this accounts for
  0.42%, 0.32% and 0.44% of the three errors. The rest has not been analysed.

Fix
  The calibration now measures for the same time with the DAC the offset
  above and below the chosen code (see the logic's note on Tc low at first
  lock and a Tc trim that limit-cycles). In the last run every calibrated Tc
  lies within 0.33% of the period, and the calibrated checks pass.

Run
  ``python3 benches/logic.py`` on the merged logic and model, tc case, model
  with the parameter files of ``tests/cases/logic``.
