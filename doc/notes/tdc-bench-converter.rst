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
so the first 24 stops bracket every edge to about a step, and each later pass
halves the brackets that are still wide.

The ring phase of a stop is taken at the clock edge of comparator 0
(``sclk0``), from the last line crossing before it. The place of that crossing
in a lap comes from a lap run before the first stop. The phase therefore
includes the clock tree's delay, which is the same in both decks (133.7 ps at
ff to 265 ps at ss and -40 C). The line's crossings serve only as this time
reference. Each edge is decided by its comparator's own reads.

The plain deck gives what the comb cannot. Its 3 ns conversion places the
comb against the ports and fixes the lap from the counters, and its ring
period is the step's. Its 2 ns conversion with dither word 7 gives the dither
step, and the seven confirming conversions judge the comb's edges through the
whole TDC. One of them sits at the centre of the narrowest code that the comb
finds, where a comb that strays, or a code that is missing, shows first.

Results
-------

Figures of the tdc bench as ``signoff sim signoff/barley.toml tdc`` runs it
(``--samples 0 -j 1``, or ``--samples 2`` for the mismatch sample, which is
signoff's first sample at ss), on the schematic netlists with estimated wire
loads. The ss and -40 C column is the crossing run ``make crossing-tdc-ss_cold``.

RESULTS_TABLE

Checks
------

KLU and bypass
  At tt, a run without device bypass gave the same step (19.289 against
  19.291 ps), latency (-822.6 against -822.8 ps), dither step, power and
  confirm count as a run with it, but single edges moved by up to 4.5 ps and
  the DNL read 0.28 against 0.41 LSB, while bypass saved only 5 % of the CPU
  time. Bypass is therefore off. Without KLU as well, every figure was the
  same to the digits printed and the run took 56 CPU-s against 41.

Time step
  At tt, comb edges with a 24th of a ring period as the step limit differed
  from those with a 64th by 2.4 ps rms, and with a 40th by 1.3 ps rms. The
  comb uses a 32nd. The plain deck, whose conversions only confirm, uses a 24th.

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

CPU time
--------

CPU_TEXT
