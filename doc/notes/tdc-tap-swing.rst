Counter missing the first lap
=============================

Seen
  Counter A read 1 where node 0 had risen twice before the stop (first
  conversion deck, tt, 1.5 ns interval). Its first stage output reached only
  0.8 V after the first clock.

Cause
  The line then swung only up to 1.26 V, so the tap inverter's PMOS stayed on
  and ``tap0_n`` fell no lower than 0.35 V. The counter's clock gate passed a
  1.2 V pulse about 100 ps wide, too weak for the TSPC stage.

Fix
  The line's PMOS were widened from 16 to 28 um, which lifts the high level to
  1.38 V and the common level towards mid-rail, and the tap inverters were
  skewed to 1.0/0.84 um so that they switch near the middle of the line's
  swing. The same deck then counts every lap on both counters.
