Converter measurement by a comb of stops
========================================

The tdc bench measures step, DNL and missing codes at the comparators of the
revised TDC, with its clock tree, in one run of the ring. The bench section
of the TDC design note describes the decks and defines the figures. This note
gives the method's reasons, the runs and the failures met on the way.

Method
------

A plain conversion costs the whole control and counters for the interval and
the time to the next start, 10 to 15 CPU-s each in the old bench, and 80 of
them were needed to place 24 edges. The comb deck leaves the control and
counters out and keeps the ring running, so one stop costs 1.8 ring periods
of a deck of about 350 transistors. Each stop reads all twelve comparators,
so the first 16 to 24 stops bracket every edge to a step and a half or less,
and each later pass halves the brackets that are still wide.

The ring phase of a stop is taken at the clock edge of comparator 0
(``sclk0``), from the last line crossing before it. The place of that crossing
in a lap comes from a lap run before the first stop. The phase therefore
includes the clock tree's delay, which is the same in both decks (133.7 ps at
ff to 265 ps at ss and -40 C). The line's crossings serve only as this time
reference. Each edge is decided by its comparator's own reads.

The plain deck gives what the comb cannot. Its 3 ns conversion places the
comb against the ports and fixes the lap from the counters, and its ring
period is the step's. Its 2 ns conversion with dither word 7 gives the dither
step, and the six confirming conversions judge the comb's edges through the
whole TDC. One of them sits at the centre of the narrowest code that the comb
finds, where a comb that strays, or a code that is missing, shows first.

Results
-------

Figures of the tdc bench as ``signoff sim signoff/barley.toml tdc`` runs it
(``--samples 0 -j 1``, and ``--samples 2`` for the two mismatch samples,
signoff's first two at ss), on the schematic netlists with estimated wire
loads. Two runs went side by side. The ss and -40 C column is the crossing run
``make crossing-tdc-ss_cold``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, sample 1
     - ss, sample 2
     - ss, 1.71 V, -40 C
   * - ``step_ps``
     - 19.29
     - 24.33
     - 15.17
     - 24.42
     - 24.31
     - 24.84
   * - ``dnl_lsb``
     - 0.36
     - 0.29
     - 0.36
     - 0.39
     - 0.50
     - 0.75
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
     - 0
     - 0
     - 0
     - 4
   * - ``confirm_conversions``
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
   * - ``confirm_margin_lsb``
     - 0.35
     - 0.38
     - 0.35
     - 0.34
     - 0.32
     - 0.24
   * - ``edge_uncertainty_lsb``
     - 0.27
     - 0.24
     - 0.24
     - 0.21
     - 0.31
     - 0.21
   * - ``comb_stops``
     - 94
     - 94
     - 91
     - 91
     - 94
     - 90
   * - ``ring_period_ps``
     - 462.9
     - 583.8
     - 364.2
     - 586.1
     - 583.5
     - 596.1
   * - ``dither_step_ps``
     - 6.82
     - 9.74
     - 4.86
     - 9.91
     - 8.90
     - 8.87
   * - ``latency_ps``
     - -819
     - -1056
     - -637
     - -1052
     - -1027
     - -1090
   * - ``tdc_power_mw``
     - 1.45
     - 1.18
     - 1.82
     - 1.19
     - 1.17
     - 1.16
   * - ``output_settle_ps``
     - 829
     - 1081
     - 706
     - 1101
     - 1049
     - 1231
   * - ``cpu_s``
     - 49
     - 42
     - 51
     - 42
     - 46
     - 39

Every row holds at tt, ss and ff and on both samples. The rows with samples
(tdc_dnl, tdc_missing, tdc_confirm_mismatch) ask for twenty, and only the first
two were run. The 3 ns conversion read codes 103, 71 and 146 at tt, ss and ff.
The confirming margin is smallest at the narrowest code, as expected. The
output edges come latest at ss and -40 C, 1.23 ns after the stop.

With the swapped tap of ``tests/faults/tdc_tap.patch`` (a copy of the tree,
``make netlist``, the same ``signoff sim`` runs) the bench gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``step_ps``
     - 19.29
     - 24.33
     - 15.17
   * - ``dnl_lsb``
     - 1.55
     - 1.97
     - 1.68
   * - ``missing_codes``
     - 1
     - 1
     - 1
   * - ``confirm_errors``
     - 1
     - 1
     - 1
   * - ``confirm_conversions``
     - 6
     - 6
     - 6
   * - ``cpu_s``
     - 44
     - 37
     - 49

The comb finds the missing code at every corner, and the conversion at the
centre of the narrowest code reads another code, so the tdc_confirm row fails
at each corner, which is the row the fault names.

Checks
------

KLU and bypass
  At tt, with the bench of an earlier state (a 32nd of a ring period as the
  step limit and four passes), a run without device bypass gave the same step
  (19.289 against 19.291 ps), latency (-822.6 against -822.8 ps), dither step,
  power and confirm count as a run with it, but single edges moved by up to 4.5
  ps and the DNL read 0.28 against 0.41 LSB, while bypass saved only 5 % of the
  CPU time. Bypass is therefore off. Without KLU as well, every figure was the
  same to the digits printed and the run took 56 CPU-s against 41.

Time step
  At tt, comb edges with a 24th of a ring period as the step limit differed
  from those with a 64th by 2.4 ps rms, and with a 40th by 1.3 ps rms. The
  comb uses a 28th, for its CPU time. In the plain deck a 20th moved the
  latency by 2.3 ps and the ring period by 0.2 % against a 24th and saved
  only 9 % of its CPU time, so it keeps a 24th.

Spacing of the stops
  At ss and -40 C, combs with stops 1.7 and 1.9 ring periods apart gave edges
  3.5 ps rms apart (up to 8.4 ps), about a third of a step at most, with
  brackets of an eighth of a step in each. The spread does not shrink with
  longer spacings (2.0 against 2.6 ring periods gave 5.4 ps rms with the
  older 24th step limit), so it is taken as the method's own uncertainty.

Failures met
------------

Stops lost after a pause
  Seen
    After the fifth chunk, ten stops of 127 gave no clock edge (tt, first cut
    of the line, a kit buffer in place of the clock tree).
  Cause
    Every chunk rewrote the stop source with all stops from time 0, and
    ngspice dropped the end of the ``alter`` line once it had grown to a few
    thousand characters.
  Fix
    Each chunk writes only its own stops, after a corner just past the pause.

Stops placed off their phase
  Seen
    Within a chunk of twelve, stops landed up to 22 ps from their target
    phase, more with each stop (tt, first cut of the line, a kit buffer in
    place of the clock tree).
  Cause
    Each stop delays the ring by 35 to 90 ps, and the delay grows with the
    time to the next stop (45 ps at 1.0 ns, 48 ps at 1.45 ns at tt), because
    the line recovers slowly after the comparators have loaded it.
  Fix
    The delay is fitted as a straight line in the time between stops, and
    stops then land within about 2 ps. The sweep fills the widest gaps between
    the phases already read rather than assuming where its stops land, and a
    bracket that holds several edges gets one stop for each.

Comb and converter a code apart far from the placing conversion
  Seen
    Confirming conversions at 4.7 and 6.4 ns read one code below the comb's
    edges, while those near 2 and 3 ns read right (tt).
  Cause
    The comb's free ring ran 460.6 ps and the whole TDC's 461.9 ps, so edges
    carried from the 3 ns conversion by whole comb periods fell 11 ps early
    eight laps later.
  Fix
    The comb's phases are scaled to the converter's own ring period, and the
    bench fails when the two differ by more than 2 %.

Comparators stuck high
  Seen
    With stops 1.3 ring periods wide and 2 apart (0.6 and 0.92 ns), runs of up
    to three stops read every comparator high, and the 3 ns conversion read
    position 7 where the comb gave 11 (tt, revised control and clock tree).
  Cause
    The clock tree holds ``sclk`` high about 0.22 ns longer than the stop, so
    the comparators had about 0.1 ns to precharge, and the set-reset latch kept
    its last state.
  Fix
    A stop lasts 0.7 ring periods and the next follows 1.8 or more later. With
    the first cut of the line at ss and -40 C, 0.4 ns stops 0.8 ns apart had
    left brackets overlapping by up to 0.54 steps, and 0.2 ns stops by up to
    1.8 steps.

Output still moving at the read
  Seen
    ``coarse_a2`` was at 0.52 V 1.1 ns after the stop, when the bench read it,
    in a conversion of the first mismatch sample at ss (first cut of the
    control).
  Cause
    The counters still rippled after the stop.
  Fix
    None in the bench. An output that is not settled 1.1 ns after the stop
    breaks the interface (valid from 1.0 ns) and counts as a wrong read, and
    ``output_settle_ps`` gives the latest output edge of every run.

Swapped tap hidden by the port order
  Seen
    The planted swap of the labels of nodes 2 and 3 left every figure equal
    to the unpatched run.
  Cause
    xschem orders a cell's ports by its pins, so the swapped labels swapped
    the ports as well, and the parent connected the same nodes as before.
  Fix
    The patch swaps the two pins' places on the string and keeps their
    labels, so the string runs node 1, 3, 2, 4. The comb's lap map had then
    refused a lap whose positions are crossed out of order, and it now only
    asks that each is crossed once.

Comb and converter on different mismatch
  Seen
    On the first mismatch sample at ss, the input device of comparator 0 had
    a threshold of 684.6 mV in the comb deck and 697.0 mV in the plain deck at
    the same bias.
  Cause
    The kit draws each device's mismatch in the order of the instances. The
    comb deck placed the enable stage and its own cells in another order than
    the plain deck, so its comparators, line and clock tree were another
    sample than the converter that the confirming conversions test.
  Fix
    Both decks place the reference buffer and the three dither buffers first
    and then the TDC's line, comparators and clock tree, which the comb deck
    takes from ``spice/tdc.spice`` in its order. The thresholds then agree to
    the last digit, and the bench fails if ``spice/tdc.spice`` no longer
    begins with those fourteen instances. On that sample the DNL read 0.39
    LSB, against 0.63 with the comb on its own draws.

Converter ahead of the comb at ss and -40 C
  Seen
    Four of six confirming conversions read one code above the comb's edges
    at ss, 1.71 V and -40 C (``make crossing-tdc-ss_cold``), while every one
    read right at tt, ss and ff.
  Cause
    Not separated. In three of the four misses the last comparator decided
    0.65 to 0.93 ns after the stop, after the control had halted the line
    (0.57 ns after the stop), and the comb's ring is never halted. In the
    fourth it decided 0.47 ns after the stop. A plain stop 0.8 ns long gave three
    misses, and one of them kept the previous conversion's code in every
    comparator, so a comparator that has not decided when its clock falls
    keeps its last state.
  Fix
    None in the bench. The plain stop stays high until 0.3 ns before the next
    start, as the divider's edge does in the loop. The case is the control's
    and the comparators' (halt after the comparators have decided, or a
    comparator that decides faster when cold).

CPU time
--------

A run took 39 to 51 CPU-s in the runs above, and 37 to 49 CPU-s in the fault
runs, comb and plain deck together, against the one CPU-minute that the CI
budget gives a run. The comb takes about 60 % of it. Two benches ran side by
side, beside other simulations on the eight cores. A time point of the comb
at tt cost 3.2 ms in one run and 4.3 ms in another an hour later, so CPU times
of runs made at different times agree only to about a third. The 23 runs of CI
take about 15 to 20 CPU-minutes.
