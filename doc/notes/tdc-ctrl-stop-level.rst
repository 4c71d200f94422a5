Start moved by the level of stop
================================

Seen
  With dither word 0, ``en`` rose 22 ps earlier after a start at which
  ``stop`` was still high than after a start at which it was low (tt,
  hand-run deck of the whole TDC).

Cause
  The run latch was reset by a two-transistor stack driven by ``g1`` and
  ``g4``. With ``stop`` low, the device next to ``go`` was on, so the stack's
  middle node and its junctions added to the load that the set had to charge.
  With ``stop`` high that device was off.

Fix
  A NOR of ``gb`` and ``g3`` makes the stop pulse, and a single NMOS resets
  the latch, so ``go`` sees the same load in both cases. The two starts with
  word 0 now give ``en`` within 0.7 ps of each other.
