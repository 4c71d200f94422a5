Tdc bench CPU time
==================

Seen
  The tdc bench (crossing times and confirming conversions) took 395 CPU-s at
  tt and 431 CPU-s at ss, about 6.6 and 7.2 CPU-minutes, against about 2 a run
  that CI can give it over its 23 runs.

Cause
  The deck holds 6490 unknowns. Every time point is set by the 20 ps maximum
  step, in the quiet gaps as much as while the ring runs, and a Newton
  iteration costs about 10 CPU-ms, most of it in the device loads. A profile
  of the crossing transient with pauses at each phase (tt, no bypass) gave
  these costs.

  .. list-table::
     :header-rows: 1

     * - Phase
       - Iterations per time point
       - CPU-s per simulated ns
     * - ring running
       - 4.3
       - 2.6 to 3.0
     * - stop to 0.3 ns after it
       - 4.5
       - 3.3 to 4.0
     * - clear sequence, to 2.1 ns after the stop
       - 4.3
       - 2.6 to 2.7
     * - quiet, to the next start
       - 3.25
       - 1.9 to 2.1

  Reading the kit models took 5 to 7 CPU-s. The old bench ran two transients,
  each with its own operating point (70 to 530 iterations without mismatch,
  about 2700 on a mismatch sample), and the second began with a power-up
  clear before its leading conversion. The maximum step of an ngspice
  transient is fixed when it starts, so the quiet gaps cannot be stepped
  faster than the ring.

Fix
  The crossing and confirming conversions run in one transient. It pauses
  after the crossing runs (``stop when``), the confirming edges are put into
  the sources with ``alter``, and it resumes. ngspice sets the next
  breakpoint of a pwl source only at one of that source's own corners, so
  every source holds a corner 0.1 ns after the pause, and the new edges begin
  after it. In a small test deck without that corner, the first new edge was
  stepped over. The confirming conversions follow the crossing runs, so the
  unchecked conversion that led them is dropped. Only the probes are saved,
  and device bypass is on.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, before
       - tt, after
       - ss, before
       - ss, after
       - ss sample 1, before
       - ss sample 1, after
     * - ``step_ps``
       - 17.5795
       - 17.5798
       - 22.5720
       - 22.5725
       - 22.5895
       - 22.5898
     * - ``dnl_lsb``
       - 0.30162
       - 0.30174
       - 0.29719
       - 0.29719
       - 0.27656
       - 0.27683
     * - ``missing_codes``
       - 0
       - 0
       - 0
       - 0
       - 0
       - 0
     * - ``confirm_errors``
       - 0
       - 0
       - 2
       - 2
       - 0
       - 1
     * - ``dither_step_ps``
       - 4.173
       - 4.161
       - 7.272
       - 7.261
       - 7.417
       - 7.376
     * - ``latency_codes``
       - -38.110
       - -38.106
       - -39.730
       - -39.730
       - -38.556
       - -38.569
     * - ``cpu_s``
       - 395
       - 239
       - 431
       - 314
       - 391
       - 323

  Every run is of the schematic netlists with signoff's headers. The
  sample's before run was made by hand with the old bench and the header of
  signoff's sample 1. Bypass moved every crossing by about 0.05 ps, which
  accounts for the changes in step, DNL and latency. The confirm count of the
  sample changed from 0 to 1 (see the note on the confirm count near an
  edge). Without bypass, the crossing waveform of one transient matched the
  old bench's point for point (tt). On the sample, the old bench took 39153 Newton iterations and the new
  one 34536. In two runs side by side on that sample, one with bypass and one
  without, an iteration cost about 18 % less with it.

  The runs had three to six other simulations beside them on eight cores. A
  time point costs more CPU time on a loaded machine: the same bench took
  239 and 292 CPU-s for the same 28740 iterations at tt at different times, so
  CPU times of runs made at different times agree only to about 20 %. Run
  side by side at tt with the same header, the old bench took 310 CPU-s and
  the new one 234 CPU-s, 24 % less, with the figures of the table.

  The bench as kept was run with ``signoff sim`` on the schematic netlists at
  each corner and on the first two mismatch samples at ss.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
       - ss, sample 1
       - ss, sample 2
     * - ``step_ps``
       - 17.580
       - 22.573
       - 13.246
       - 22.590
       - 22.609
     * - ``dnl_lsb``
       - 0.302
       - 0.297
       - 0.329
       - 0.277
       - 0.287
     * - ``missing_codes``
       - 0
       - 0
       - 0
       - 0
       - 0
     * - ``confirm_errors``
       - 0
       - 2
       - 0
       - 1
       - 2
     * - ``dither_step_ps``
       - 4.16
       - 7.26
       - 2.09
       - 7.38
       - 7.44
     * - ``latency_codes``
       - -38.11
       - -39.73
       - -38.43
       - -38.57
       - -39.02
     * - ``tdc_power_mw``
       - 1.60
       - 1.52
       - 1.78
       - 1.55
       - 1.57
     * - ``cpu_s``
       - 239
       - 314
       - 222
       - 323
       - 311

  Three other changes were tried and not kept.

  - Starting from ramped supplies with ``uic`` saves the operating point but
    moved the dither step by 0.12 ps at tt and 0.17 ps at ss, because the
    dithered conversion is the first after power-up.
  - Keeping the leading conversion (about 10 CPU-s) kept the sample's count
    at 0 but changed the count at ss from 2 to 1.
  - The 3 ns rest before each crossing run cannot shrink, because the clear
    ends 2.67 ns after the stop at ss.

  With bypass on, the operating point took about 2000 to 2400 iterations
  (20 to 25 CPU-s) against 70 to 530 without it. Switching bypass on only
  after the operating point, during a pause, was not tried.

  The bench still costs about 4 to 5 CPU-minutes a run. At about 2.2 CPU-s a
  simulated nanosecond, 2 CPU-minutes hold about 50 ns, while the 25
  confirming conversions alone take 93 ns at tt and 122 ns at ss (each its
  interval, the 2.0 to 2.7 ns clear and 0.25 ns to spare), and the crossing
  runs another 26 ns. Reaching the budget needs a cheaper time point or a
  shorter clear, which the TDC revision (fewer devices, counters cleared
  before the start) is to give.

Converter measurement
  ``benches/tdc.py`` already starts every transient from ramped supplies with
  ``uic`` and runs with bypass. In a hand run at tt it spent 58 CPU-s on
  loading and its four characterising conversions, then 211 and 202 CPU-s on
  its first two passes of 24 conversions, about 8.5 CPU-s a conversion,
  before it was stopped. Its 85 edge and 5 confirming conversions come to
  about 14 CPU-minutes a run at that rate. One transient for all passes would
  save the 3.5 ns power-up of each of its seven transients (about 50 CPU-s),
  and saving only the probes a few percent more, so it would still cost about
  12 CPU-minutes, and CI keeps the crossing bench.
