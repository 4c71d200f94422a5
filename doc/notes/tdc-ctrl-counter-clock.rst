Counter clock at half level at ss and -40 °C
============================================

Seen
  With the line's low-threshold revision, counter A read 0 in five of six
  conversions at ss, 1.71 V and -40 °C, and its first stage output stopped at
  0.78 V (hand-run deck of the whole TDC, schematic netlists). The other
  corners read every code.

Cause
  The counter's clock was the tap through a 1/1 um transmission gate. The
  tap buffer reached only 1.4 V at that corner, and behind the gate the clock
  rose to 1.14 V within the half period, so the first TSPC stage's clocked
  NMOS hardly turned on.

Fix
  The clock gate is a NAND of the tap and ``en`` (2 um series NMOS) and a
  3/1.5 um inverter, which give a full-swing clock. A NOR of the inverted tap
  and ``enb`` was tried first and still lost a count at that corner, because
  its series PMOS rose too slowly on the tap's narrow high pulse. Every
  conversion then read the line's code at every corner.
