Loop gain set from the reset Tc
===============================

The model's bandwidth after calibration came out at 1.95 MHz at N = 11.99 but
5.37 MHz with 3.5 dB of peaking at N = 6.02 (tt example parameters, model).

Reading the registers after lock showed that ``GP`` does not follow the
sequencer's own rule ``GP = 1461746 * 2^12 / (TC * KDCO)`` for the ``TC`` and
``KDCO`` it measured. At N = 11.99 the rule gives 1561 and the register holds
1751, and at N = 6.02 the rule gives 1335 and the register holds 2993. Both values
are what the rule gives with ``TC`` at its reset value 0x2A00 (42 codes). A
watch on ``TC``, ``GP`` and ``STATE`` through a cold start at N = 6.99 showed
``TC`` loaded with the measured 81.3 codes when the TDC calibration ends, and
``GP`` computed after that from 42 codes. The loop gain is therefore too high
by the measured Tc over 42 codes, which is 12% at 1.2 GHz and 2.2 times at
602 MHz.

In ``barley_sequencer`` the step ``TDC_CHECK`` asks the loop to load the
measured Tc and moves to ``GAIN_MULTIPLY`` in the same cycle, whose operand is
the loop's ``tc`` before that load has landed. The gain step must take the Tc
that the TDC calibration has just measured (``tc_measured``).
The logic is outside the model, so the fix is left to the sequencer, and the
bandwidth and peaking rows stay missed until it lands. The model reports the
bandwidth at both N = 11.99 and N = 6.02, and the rows take the point farther
from its target.
