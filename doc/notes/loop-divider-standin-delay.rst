Divider stand-in slower than its fit
====================================

Seen
  Every deck with the divider stand-in at tt printed "Value -1.3474e-11 below
  limit 1e-12 for parameter 'clk_delay' of model 'xpll.xdivider:div_q'". The
  transistor prerun measured a divider delay of 86.5 ps from the launching
  ``ck`` edge to ``div``, and the stand-in's prerun with that fit read
  126.5 ps.

Cause
  The stand-in's flop delay is the fitted delay less 100 ps, taken as the
  delay of its bridges and its kit ``buf_4``, which in fact take about
  125 ps into the TDC's stop input. A fit under about 100 ps asks for a
  negative flop delay, which ngspice holds at its 1 ps limit, so the
  stand-in cannot run faster than about 126 ps at tt (and at ff, where the
  transistor divider takes 66 ps).

Fix
  None made. The extra delay of about 40 ps is the same on every divided
  edge. The loop takes it up in the DCO's phase in lock, while the
  interval that the TDC converts, and so the lock point, the phase error
  and the settling, do not move. The settling run's figures therefore hold,
  but the stand-in is not fitted in this one value, and the transistor run
  carries the divider's own delay.
