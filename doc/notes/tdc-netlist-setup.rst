Setup time of the control cell
==============================

Seen
  A 12 ns conversion run spent about 45 s before the first time step, and
  ``tdc_ctrl`` alone, built from kit standard cells, took 43 s to load (tt
  header of signoff).

Cause
  Every kit transistor is a subcircuit that carries its own binned models, and
  ngspice takes a time that grows with the square of the transistor count to
  expand them (3.3 s for 300 transistors, 39 s for 1200, with the same
  header).

Fix
  ``tdc_ctrl`` is drawn with its own transistors. Its banks use
  transmission-gate latches and a transmission-gate select, which halves the
  count of the kit cells they replace. The TDC now holds about 1140
  transistors, and the bench loads in about 40 s, which is still the largest
  part of its run time.
