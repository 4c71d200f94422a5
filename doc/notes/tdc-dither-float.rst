Floating dither capacitors
==========================

Seen
  Two conversions with dither word 0 in the same tdc bench run started the
  ring 8.6 ps apart (lap 0 at 1089.4 and 1080.8 ps after the start source
  edge), and the first centre conversion read one code low (tt). The bottom
  plates of the unused dither capacitors (``dc0`` to ``dc2``) swung from
  -0.77 to +1.0 V.

Cause
  A unit whose bit is 0 had its switch off, which left the capacitor's bottom
  plate floating. Each start edge pushed the plate below ground, where the
  switch's drain junction clamped it, so the charge left on the plate, and
  the load on the dither node, depended on earlier conversions.

Fix
  Each unit has a transmission gate that shorts the capacitor while its bit is
  0. In the next run the two conversions started within 0.2 ps of each other.
  The extra load lowers the dither step from 4.9 to 4.1 ps at tt and delays the
  ring start by 14 ps, which only adds to the latency.
