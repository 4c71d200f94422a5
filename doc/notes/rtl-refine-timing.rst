Reference-domain estimate after the code refinement
===================================================

Seen
  With the refinement steps added to the sequencer, ``make estimate`` gave
  9.90 ns in the reference domain at ss_100C_1v60, against 8.19 ns before
  and the 8 ns aim. The worst path ran from the ``side`` flip-flop (fan-out
  70, 2.2 ns on its output alone) through the bracket counts' multiplexer
  and the window compare into the next-state logic.

Cause
  The new states enlarged the next-state logic behind ``side_in_window``.
  Registering only that compare moved the worst path to the multiplexer
  feeding the arithmetic operands (9.60 ns), and then to the table's count
  difference and a 48-bit rounding add in front of the divider's operand
  (9.74 ns).

Fix
  The side's two counts are registered, with one more state
  (``PREDICT_CHECK``) before they are used, and the table's count
  difference is registered too. The Newton step is truncated instead of
  rounded, which leaves at most one code that the next count or the loop
  removes. The estimate then gave 8.14 ns in the reference domain and
  4.35 ns in the divider domain, both still over their aims
  (doc/timing.rst).

Run
  ``make estimate`` after each change, worst paths read from
  ``build/estimate/sta.log``.
