Edge conversions from a stored rest state
=========================================

Seen
  To cut the cost of the edge conversions, a bench variant stored every node
  voltage of the TDC at rest, 3.4 ns after power-up and the clearing stop, and
  started each edge conversion from it in a transient of its own (``.ic`` with
  ``uic`` and constant supplies), with no clear to simulate. Both runs used the
  signoff headers of the tt and ss runs in the design note, on the schematic
  netlists, with the confirming conversions run in sequence from power-up as
  before.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, in sequence
       - tt, from rest
       - ss, in sequence
       - ss, from rest
     * - ``step_ps``
       - 17.58
       - 17.58
       - 22.57
       - 22.57
     * - ``dnl_lsb``
       - 0.46
       - 0.43
       - 0.38
       - 0.38
     * - ``missing_codes``
       - 0
       - 0
       - 0
       - 0
     * - ``confirm_errors``
       - 0
       - 0
       - 0
       - 0
     * - ``confirm_margin_lsb``
       - 0.27
       - 0.34
       - 0.36
       - 0.31
     * - ``latency_ps``
       - -678.5
       - -678.5
       - -907.4
       - -910.5
     * - ``edge_conversions``
       - 85
       - 86
       - 84
       - 65
     * - ``cpu_s``
       - 1093
       - 762
       - 1239
       - 658

  The falling edges (positions 12 to 23) came out earlier from rest than in
  sequence, by 2.7 ps on average at tt (at most 4.9 ps, 0.28 of a step) and
  by 8.1 ps on average at ss (2.8 to 10.9 ps, up to 0.48 of a step). The
  rising edges agreed within a quarter step (0.23 of a step at most). The
  in-sequence runs had fewer other simulations beside them, so their CPU
  times are high by an unknown amount.

  With the comparators read 0.6 ns after the stop, one ss run failed because
  comparators 0 and 1 were still undecided far from their edges. Reading them
  0.9 ns after the stop passed.

Cause
  Not found. The ``.ic`` values of the internal body nodes of the kit
  transistors were ignored by ngspice (3558 warnings of an IC on a
  non-existent node), so those nodes start from 0 V. A conversion from rest
  also meets comparators that have made no decision since power-up, unlike a
  conversion in the loop, which follows one every reference cycle.

Fix
  None. The bench keeps the conversions in sequence from power-up, because
  the shift of the falling edges is larger than the quarter-step bracket that
  the measurement gives, and the saving (to 11 to 13 CPU-minutes a run) does
  not reach the CI budget.
