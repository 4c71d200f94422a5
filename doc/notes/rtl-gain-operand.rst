Gain computed from the reset Tc
===============================

After a cold start the proportional gain ``GP`` followed the reset value of
``TC`` (0x2A00, 42 codes) rather than the Tc that the TDC calibration had
measured. The model showed 1751 where the rule gives 1561 at N = 11.99 and
2993 where it gives 1335 at N = 6.02, with 5.37 MHz of bandwidth and 3.52 dB
of peaking at the lower N.

``TDC_CHECK`` asserts ``tc_load`` with ``tc_measured`` and moves to
``GAIN_MULTIPLY`` in the same cycle. The multiplier takes its operand in the
first cycle of ``GAIN_MULTIPLY``, when the loop's ``tc`` still holds the old
value. The gain multiply now takes ``tc_measured`` directly, and the loop's
``tc`` only when ``TC`` is overridden.

The gain testbench covers this with a cold start at N = 6.02 and ``TC`` left to
the calibration, where the measured Tc is about 82 codes. ``GP`` must then lie
within one LSB of the rule for the ``TC`` and ``KDCO`` read back over the bus.
Before the fix it read about twice that value.
