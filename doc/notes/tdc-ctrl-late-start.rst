Short conversion lost at ss and -40 °C
======================================

Seen
  The 1.7 ns conversion read code 758 at ss, where the line's crossings gave
  a code just below 0, and at ss and -40 °C ``en`` was still rising when the
  stop arrived, so the ring never started (hand-run deck of the whole TDC,
  schematic netlists).

Cause
  The start delay held four inverters of 0.3 um length before the dither
  node, and the run latch was set only after a halt window of three more
  gates. ``en`` rose 1.35 ns after start at tt and about 1.6 ns at ss and
  -40 °C, and the first lap needs another 0.3 to 0.5 ns.

Fix
  The start delay keeps one inverter of 0.3 um length, which still leaves the
  clear 0.42 ns after the start edge at ff. The halt of a line left running is
  done from the start edge by a stack on ``start`` and ``dly``, and the run
  latch is set between ``q3`` and ``q6``. ``en`` now rises 0.75 ns after start
  at tt and 0.99 ns at ss and -40 °C, and the 1.7 ns conversion reads its code
  at every corner.
