Prerun window at ff
===================

Seen
  ``signoff sim signoff/barley.toml loop --corner ff`` on the merged tree
  (schematic) stopped in its first prerun with "2 divided and 33 clock edges
  in the prerun1 window". The blocks had been fitted (band 9, code 536,
  Kdco 531.9 kHz a code, TDC step 13.25 ps, Tc 63.0 codes, 1262 CPU-s), so
  no settling or transistor run was made at ff.

Cause
  The prerun kept a window of 2.5 (N + 2) DCO periods, about 27 ns at
  N = 11.99, and needs three divided edges in it. With a modulus of 12 or 13
  that window holds two or three divided edges depending on where the first
  falls, so the check passed or failed by the phase of the divided edge. At
  tt and ss it held three.

Fix
  The window is now 4 (N + 2) DCO periods (43.4 ns), which holds at least
  three divided edges at any phase. The time before the window is kept at
  13 ns for a prerun from the operating point, about what the 40 ns prerun
  left before its window, and 5 ns for a prerun that starts from an earlier
  prerun's state. The two transistor preruns at ff then cost 820 CPU-s.

Run
  ``signoff sim signoff/barley.toml loop --corner ff -j 1 --samples 0``
  (schematic). The first transistor prerun at code 536 ran at a frequency
  that asked for code 521. The second prerun at 521 found three divided
  edges and a quiet instant in its window and ran at 1198.853 MHz, which asks
  for no further correction, with a divider delay of 66 ps. The settling
  prerun with the stand-ins ran at 1199.120 MHz at code 532. Every loop row
  was then met at ff: lock held from conversion 20 with a largest error of
  5.98% of T and no count error, the model 3.1% from the settling run, and
  the transistor run with the right correction, no count error, no code off
  the waveforms and 5.97 mW.
