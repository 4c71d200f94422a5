Interpolated positions uneven with equal string segments
========================================================

Seen
  With four equal segments (1.41 x 2.0 um) in each 2.95 kOhm string, the
  positions of every string were 1.21, 1.24, 0.96 and 0.59 steps wide (line
  deck, tt, steady lap), and the same pattern held at ss. The taps crossed
  0.2 to 0.45 of a step later than a linear interpolation.

Cause
  Each tap carries about 5 fF (comparator input, wire estimate and the
  resistors' own capacitance), which the string charges with a delay of about
  a fifth of a step. Near the later phase the earlier phase has already
  flattened at its rail, so the interpolation is not linear in resistance
  either. The taps next to the later phase lag most.

Fix
  The segments are weighted toward the leading phase. With the final 3.3 kOhm
  strings they are 1.63, 1.63, 2.15 and 4.08 um long. Every position is then
  within 0.06 of a step of the mean width at tt, ss, ff and ss at -40 °C, and
  within 0.08 in two mismatch samples at each of the two ss temperatures.
