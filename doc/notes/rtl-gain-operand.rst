Gain computed from the reset Tc
===============================

Seen
  After a cold start the proportional gain ``GP`` followed the reset value of
  ``TC`` (0x2A00, 42 codes) rather than the Tc that the TDC calibration had
  measured. The model read 1751 where the rule gives 1561 at N = 11.99 and
  2993 where it gives 1335 at N = 6.02, with 5.37 MHz of bandwidth and
  3.52 dB of peaking at the lower N.

Cause
  ``TDC_CHECK`` asserts ``tc_load`` with ``tc_measured`` and moves to
  ``GAIN_MULTIPLY`` in the same cycle. The multiplier takes its operand in
  the first cycle of ``GAIN_MULTIPLY``, when the loop's ``tc`` still holds
  the old value.

Fix
  The gain multiply takes ``tc_measured`` directly, and the loop's ``tc``
  only when ``TC`` is overridden. ``gains_tb`` runs a cold start at
  N = 6.02 with ``TC`` left to the calibration (about 82.6 codes) and checks
  ``GP`` within one LSB of the rule for the ``TC`` and ``KDCO`` read back
  over the bus. The check fails on the earlier logic, where ``GP`` read about
  twice that value. In the model the bandwidth is now 1.72 MHz at N = 11.99
  and 1.85 MHz with 0.86 dB of peaking at N = 6.02.
