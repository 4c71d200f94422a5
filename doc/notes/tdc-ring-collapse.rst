Looped line settling at mid-rail
================================

Seen
  With main inverters of 4/8 um at 0.3 um length and the 0.8 kOhm
  interpolating strings, the line swung only between 0.3 and 1.2 V at rest and,
  once enabled, decayed within two laps to every node at about 0.8 V (line
  alone, each node loaded with 3 fF, tt).

Cause
  Each phase node drives two strings into neighbours that lead and lag it by
  one stage, which loads it with roughly the string resistance. The inverter
  gain at mid-rail fell below what a three-stage ring needs, so the mid-rail
  point was stable.

Fix
  The main inverters are 8/28 um at minimum length, which keeps the ring
  oscillating with a swing of 0.13 to 1.38 V at tt. The stage delay that this
  leaves (about 37 ps) is raised to the planned value with a 5 x 5 um
  ``cap_mim_m3_1`` on each of the six phase nodes. The same deck then runs
  with a 431 ps period at tt, 552 ps at ss and 308 ps at ff.
