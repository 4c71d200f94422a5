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
  Not done yet. The measured Tc can be corrected for the offset times Kdco,
  which the tuning table already gives, or the offset can be made smaller. The background trim brings Tc
  within 0.5% at fractional N in lock, so the error lasts until then.

Run
  ``python3 benches/logic.py`` on the merged logic and model, tc case, model
  with the parameter files of ``tests/cases/logic``.
