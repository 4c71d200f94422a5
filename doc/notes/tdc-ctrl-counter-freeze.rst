Codes one period short
======================

Seen
  Four of six conversions read 24 codes below the code that the line's
  crossings gave, with ``en`` falling 290 ps after the stop (tt, hand-run deck
  of the whole TDC). After a first correction, ss at -40 °C still read one
  period short in most conversions.

Cause
  The counters stop at ``en``, but they see the line through the tap buffer
  and their clock gate, 195 ps after the node at tt and 323 ps at ss and
  -40 °C. Taken back to the line, the freeze came 4 to 5 positions before the
  comparators' sampling instant at tt and 8 to 9 before it at ss and -40 °C,
  so the counter chosen by the decode lost its last edge. A freeze only just
  after a clock edge also cut the clock pulse short, and the first stage then
  settled late.

Fix
  The stop pulse passes two more inverters (``ga``, ``gb``) before the reset.
  The freeze now lies 0.3 to 4.1 positions after the sampling instant at tt,
  ss, ff and ss at -40 °C, inside the range of 6 before to 7 after that the
  decode allows, and every conversion reads the line's code.
