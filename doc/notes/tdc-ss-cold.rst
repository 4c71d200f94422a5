TDC step and conversions at ss and -40 °C
=========================================

Seen
  In the crossing run at ss, 1.71 V and -40 °C (schematic, no mismatch), the
  ring period is 972 ps and the step 40.5 ps against 35 ps. At the ss
  sign-off corner (125 °C) the period is 542 ps. The bench puts the sampling
  instant 774 ps before ``sclk``, and from expected code 34 on every
  confirming conversion reads 33 (24 of 25 wrong).

Cause
  The phase nodes swing only to 1.05 V, against 1.31 V at ff, 1.71 V and
  125 °C. The likely cause is the line's supply header together with the
  strings' cross current, which leave the inverters little overdrive at cold
  ss thresholds. The wrong sampling instant was not analysed.

Fix
  None on this line. The revised line (strings of 2.5 to 3.5 kOhm, smaller
  inverters and node capacitors) draws much less cross current through the
  header, and the crossing is run again on it.
