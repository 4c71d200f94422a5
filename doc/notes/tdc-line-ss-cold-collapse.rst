Line close to collapse at ss and -40 °C
=======================================

Seen
  The line with regular-threshold devices (2.2/6 um main inverters,
  2.95 kOhm strings) ran at ss, 1.71 V and -40 °C with a step of 25.6 ps, but
  stopped oscillating at 1.68 V and settled with every node near 0.75 V
  (line deck, ss at -40 °C with the supply lowered). A smaller variant
  (2/5.5 um, cross-coupled inverters of a fifth of the main width) collapsed
  at 1.71 V.
  At its mid-rail operating point the stage gain was 1.0, where a three-stage
  ring needs 2.

Cause
  At ss and -40 °C the thresholds are 0.82 V (NMOS) and 0.89 V (PMOS), which
  add up to the supply. Both devices of an inverter sit below threshold at
  mid-rail, while the strings load each phase node with about one string
  resistance in the ring's mode. The ring then oscillated only from the large
  swing that the start gives it, with almost no margin.

Fix
  The main and cross-coupled NMOS are low-threshold devices, the
  cross-coupled PMOS is a low-threshold device of 0.35 um length, and the
  strings are 3.3 kOhm at tt. The stage gain at the mid-rail point is 3.9 at
  ss, 1.71 V and -40 °C, and the ring still runs at 1.55 V there (step
  34.6 ps). The footers and pull-ups stay regular devices, so the line's
  leakage at rest does not change.
