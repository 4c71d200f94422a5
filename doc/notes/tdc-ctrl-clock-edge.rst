Comparator clock edge over 40 ps at ss
======================================

Seen
  With an unskewed tree (4/2 um stop buffer, 20/10 um trunk driver, 16/8 um
  branch drivers and 16/5 um local drivers), ``sclk`` took 48 ps from 10 to
  90 % at ss and 43 ps at ss and -40 °C (hand-run deck of the whole TDC).

Cause
  Each local driver's own drain capacitance is a large part of its load, so
  wider local drivers gained little, and the slow fall of the branch nets
  delayed the turn-on of the local PMOS.

Fix
  Every stage is skewed toward the rising edge of ``sclk``: 3/3 um stop
  buffer, 24/8 um trunk, 8/12 um branches and 20/3 um local drivers. The edge
  is now 30 to 37 ps at tt, ss, ff and ss at -40 °C in the same deck and 21
  to 32 ps at a 2 ps step, and it arrives 56 to 69 ps earlier at tt and ss at
  -40 °C. The falling edge, which only precharges the
  comparators, is slower.
