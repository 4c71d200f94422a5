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
  The trim steps Tc by e times q (see the logic's note on Tc low at first
  lock and a Tc trim that limit-cycles). With that alone the trimmed Tc at
  900 MHz lay within +0.12% at tt and +0.37% at ff, but reached +0.61% at ss
  between 36000 and 44000 cycles after lock. At N = 9.0 only the MASH's LSB
  dither moves the accumulator, so q ramps from 0 to 1 over about 2^17
  cycles. The loop follows a ramp that slow and removes the Tc residue
  itself, so what the trim correlates with q is the TDC's nonlinearity over
  the part of the range that q sweeps.

  The Tc trim now holds while the fraction lies within 2^-10 of an integer
  (``fraction_moves`` in ``barley_core``). There q ramps over more than 1024
  cycles, and a Tc error leaves a residue that the loop removes. The trimmed
  Tc at 900 MHz then stays at its calibrated value (-0.03% tt, -0.08% ss,
  -0.01% ff), and the logic bench counts no failure.

Run
  ``python3 benches/logic.py`` on the merged logic and model, tc case at tt,
  ss and ff, model with the parameter files of ``tests/cases/logic``.
