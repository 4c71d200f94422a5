Comb of stops in one ring run
=============================

Seen
  A bench variant held ``halt`` low through a kit NMOS, so that the ring kept
  running through a train of stops, and mapped each stop onto a plain
  conversion through the last line crossing before ``sclk`` rose. With stops
  0.5 to 0.8 ns apart, the reads of one edge disagreed by up to 3.5 steps from
  stop to stop, and plain conversions read two codes above the edges that the
  comb gave (tt, schematic). Each stop also delayed the ring by about 4.6 ps,
  because the comparator inputs load the line while ``sclk`` is high.

  A single stop with ``halt`` held low read the same fine code as a plain
  conversion at each of five intervals from 1105 to 1145 ps, so holding
  ``halt`` alone changes nothing.

Cause
  Not found. Judged against the running line, the comparators' sampling
  instant moved between 180 and 290 ps after the stop port from one stop to
  the next, with no clear dependence on the time since the previous stop
  (0.23 to 3.5 ns). An earlier stop therefore leaves a state behind, in the
  comparators or in the line, that a plain conversion does not have.

Fix
  The bench reads every edge with plain conversions, one start and one stop
  each, as the converter runs in the loop. This costs several times the CPU
  time that a comb would.

  The bench of the revised TDC uses a comb again. It takes the ring phase
  afresh at each stop and leaves the comparators time to precharge (see the
  note on the converter measurement by a comb of stops).
