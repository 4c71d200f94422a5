Model bench over its CPU budget
===============================

Seen
  With the revised DCO the model bench's measurements took 1774 CPU-seconds
  at tt (schematic), against about 7 CPU-minutes planned for a corner. The
  31 DCO runs of the table took 1014 CPU-seconds, the impulse sensitivity
  and the noise runs about 660, and the DAC step, divider and bias about
  100. The TDC's comb of stops ran beside them. With the first-cut DCO the
  same measurements took 954 CPU-seconds at ss.

Cause
  The revised ``dco_dac`` holds 519 devices against 119 before, and every
  DCO run carries it, so a table run costs about 33 CPU-seconds and the two
  transients of the impulse sensitivity (72 periods each, 100 steps a
  period) several minutes.

Fix
  Not done yet. The table can drop to fewer codes for bands 0 and 31 and to
  two codes for the single bits, and the impulse sensitivity to fewer steps
  a period, once their effect on the fit error and on the sensitivity has
  been measured. Until then the bench is too long for the planted DAC fault,
  which would rerun it at every corner.
