Tc trim runs away at an integer N
=================================

Seen
  At 900 MHz (N = 9.0) the trimmed Tc leaves the 0.5% window within 8000
  cycles in lock and reaches +12% at tt, +15% at ss and +7% at ff (an earlier
  revision of the logic reached +202% at ff). After a change to N = 9.18 it
  is still 4 to 9% off. Lock holds throughout. At fractional N (1199 and
  602 MHz) the same trim stays within 1%.

Cause
  The trim steps Tc by e / 256 with the sign of the phase word, and
  ``start_phase > 0`` counts q = 0 as negative. At an integer N, q is zero
  on almost every cycle (only the MASH's dither bit moves it), so every
  update moves Tc against the error. The loop then shifts the divided edge to
  follow the new Tc, which keeps the error small and lock asserted while Tc
  walks away.

Fix
  Not done yet. The trim must skip cycles with q = 0, or step by e times q
  rather than by its sign.

Run
  ``python3 benches/logic.py`` on the merged logic and model, tc case at tt,
  ss and ff, model with the parameter files of ``tests/cases/logic``.
