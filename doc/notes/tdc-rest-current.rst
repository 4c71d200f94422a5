Static current of the line at rest
==================================

Seen
  The line drew 1.5 to 3.4 mA between conversions, about 6 mW at tt, with the
  enable low (line alone, tt).

Cause
  The rest state is a frozen ring position, and a looped line always has two
  strings whose ends sit at opposite rails, whatever the position. Each of them
  carries the full supply across 0.8 kOhm.

Fix
  The line runs from its own supply ``vline`` behind a 60 um PMOS header
  (``power_n``). ``tdc_ctrl`` turns the header on when ``run`` rises and off
  when ``halt`` rises, and raises ``en`` only after ``run`` has passed a
  two-stage delay, so the gated stage has set the rest state before the ring
  starts. The counters are held until ``en`` rises, because node 12 rises
  while the line powers up.
