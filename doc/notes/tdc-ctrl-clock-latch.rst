Latched counter clock gate counting at rest
===========================================

Seen
  A counter clock gate whose enable was latched while the tap was low, as in
  a standard clock-gating cell, left the counts changing 1.2 ns after the stop
  and gave codes 24 high in two of six conversions (tt, hand-run deck of the
  whole TDC).

Cause
  The line rests with every node at vdd, so a tap that was high when ``en``
  fell stays high, the latch never opens again and the gate stays open. Edges
  from the line's return to rest and from the next start then reached the
  counter.

Fix
  The gate is a plain gate on ``en`` (see the note on the counter clock at
  ss and -40 °C), and the freeze is placed against the sampling instant by
  the delay of the stop pulse (see the note on codes one period short).
