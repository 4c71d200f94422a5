Divider domain left unreset under Verilator
===========================================

Seen
  The first Verilator build of the logic bench stopped at the first divided
  edge with the divider model reporting a modulus of 0. The same case ran
  cleanly in Icarus.

Cause
  Verilator is a two-state simulator and starts every variable at zero. The
  divider domain's flip-flops are reset by the output of its reset
  synchroniser, which already starts low, so asserting ``rst_n`` gave them no
  falling edge and they kept their zero start (``mod`` = 0) instead of N = 12.

Fix
  The bench is built with ``--x-initial unique`` and run with
  ``+verilator+rand+reset+1``, so every variable starts at ones and every
  synchroniser output falls when the reset is asserted. The reset is also
  asserted 1 ps after time zero so that the edge is an event in any
  simulator. Unknown states after reset are still the Icarus reset test's
  job, which this does not replace.

Run
  ``python3 benches/logic.py`` on the merged model and logic, register case
  at tt, model with the tt parameter file.
