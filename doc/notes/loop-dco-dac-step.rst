DCO frequency kick on a DAC step
================================

Seen
  In the tt loop with the transistor DCO and divider and the stand-in TDC, the
  phase error went from +10.6 to -12 codes within 7 reference cycles and then
  stayed near -10 codes, so lock never came. The DAC moved by 1 to 5 codes a
  cycle, which should move the DCO by at most 2.2 MHz.

  A DAC step from 461 to 466 on band 3 at tt, alone with its bias, buffers and
  loads, raised the frequency from 1197.7 to 1224 MHz within two periods. It was
  still 1215 MHz 4 ns later and 1203.4 MHz 24 ns later, against a settled
  1199.9 MHz. Each step of the loop's DAC therefore adds a phase kick of several
  TDC codes, about 0.2 oscillator periods for this step.

Cause
  A unit that is switched off leaves its source node ``du`` to fall towards
  ``vss`` with the unit's own small current. A unit that is switched on must
  first charge that node from ``vbp``, the PMOS diode node, which dips by
  10 mV and recovers over about 10 ns. The DAC was sized for a static code,
  but the loop changes it on every reference cycle.

Fix
  To be made in ``dco_dac``: each unit's current must keep flowing when the
  unit is off (steered into a node held near ``vbp``), so that ``du`` never
  collapses, and the switching charge must not reach ``vbp``. The DAC step
  above is the check, with the frequency settled within one reference cycle.
