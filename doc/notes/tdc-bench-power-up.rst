Operating point of the TDC deck
===============================

Seen
  The operating point of the TDC deck took about 3800 Newton iterations, about
  33 s of the 47 s that a 3 ns transient took in all (tt, signoff header
  without mismatch). The bench repeats it for every transient.

Cause
  The control cell holds many latches and set-reset pairs, and the operating
  point reached them only through gmin stepping.

Fix
  Every transient starts with ``uic`` from supplies that ramp up in 0.5 ns,
  followed by a stop that clears the control cell before the first start. The
  same 3 ns transient then took 9.6 s, power-up included. Device bypass is also
  on, which took that to 5.6 s and moved the line's crossing times by 0.3 ps.
