Prerun window at ff
===================

Seen
  ``signoff sim signoff/barley.toml loop --corner ff`` on the merged tree
  (schematic) stopped in its first prerun with "2 divided and 33 clock edges
  in the prerun1 window". The blocks had been fitted (band 9, code 536,
  Kdco 531.9 kHz a code, TDC step 13.25 ps, Tc 63.0 codes, 1262 CPU-s), so
  no settling or transistor run was made at ff.

Cause
  The prerun keeps a window of 2.5 (N + 2) DCO periods, about 32 periods at
  N = 11.99, and needs three divided edges in it. With a modulus of 12 or 13
  that window holds two or three divided edges depending on where the first
  falls, so the check passes or fails by the phase of the divided edge. At tt
  and ss it held three.

Fix
  Not made yet. The window must hold at least four divided periods, so
  4 (N + 2) DCO periods. The change moves the prerun's frequency estimate at
  tt and ss slightly, so it needs the loop bench rerun at every corner, which
  did not fit before this tree was submitted.
