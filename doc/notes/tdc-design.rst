TDC
===

The TDC (``spice/tdc.spice``) follows the local passive interpolation scheme of
Henzler et al., "A Local Passive Time Interpolation Concept for
Variation-Tolerant High-Resolution Time-to-Digital Conversion" (IEEE JSSC,
July 2008), Sections III and IV, with the line closed into a ring and a loop
counter as in Section II-E. It contains the looped line ``tdc_line``, twelve
comparators ``tdc_saff``, two period counters ``tdc_count`` and the control
and hold banks ``tdc_ctrl``. The code format and bank protocol are those of
the TDC section of the block interfaces.

Line
----

``tdc_line`` is a three-stage differential inverter ring with ports ``vdd vss
en enb node0 ... node23 tap0 tap12``. Rail b runs through nodes 0, 16 and 8,
rail a through nodes 12, 4 and 20, and cross-coupled inverters of a quarter of
the main width tie node ``k`` to node ``k + 12``. The six phase nodes rise one
stage delay apart in the order 0, 4, 8, 12, 16, 20. A ``res_high_po`` string of
four segments (3.3 kOhm at tt) joins each pair of neighbouring phases and
gives the nodes between them. The segments are weighted toward the leading
phase so that the interpolated nodes cross one step apart. There is no supply
header and no node capacitor.

Every phase node carries the same devices: a 2/6 um main inverter, a footer
in series with its NMOS, a 1 um pull-up to vdd, the cross-coupled inverter and
a two-stage tap buffer. The NMOS of both inverters and the cross-coupled PMOS
are low-threshold devices, because at ss and -40 °C the regular thresholds
add up to the supply and the ring then barely oscillates. ``tap0`` and
``tap12`` are buffered copies of nodes 0 and 12 for the counters, and the
other four tap buffers drive dummy loads equal to a counter's clock input.

At rest (``en`` low, ``enb`` high) every node is held at vdd, so no string
carries current and the line draws only leakage. ``en`` releases nodes 0, 16
and 20, and ``enb`` through an inverter in the line releases nodes 4, 8 and
12 about 70 ps later. Node 0 falls first and makes its first rise at position
0, which is the first rising edge of ``tap0``. Node 12 stays high until
position 0, so ``tap12`` gives no edge at the start. When ``en`` falls, every
node returns to vdd within 1 ns, and a low node 0 or 12 then gives its counter
one more rising edge, which the counters must ignore.

The note on the TDC line revision gives the wire estimates, the deck and the
line's figures at tt, ss, ff and ss at -40 °C, on the schematic netlist with
its comparators.

Comparators
-----------

Comparator ``k`` is a StrongARM stage with a low-threshold input pair and a
NAND set-reset latch, clocked by its own local clock ``sclk<k>``, with node
``k`` on its positive input and node ``k + 12`` on its negative input. Every
node drives exactly one comparator input. The latch holds the decision until
the next rising edge of ``sclk``, so the comparator outputs are the ``fine``
outputs of the TDC. The comparators sample their inputs 42 to 59 ps after
``sclk`` crosses mid-rail at tt (32 to 36 ps at ff, 55 to 77 ps at ss), a
constant that only adds to the latency.

The clock comes from ``tdc_clock``, a tree of four inverting stages: a stop
buffer, a trunk driver for the 140 um trunk along the line, four branch
drivers and one local driver at each comparator. Every stage is skewed toward
the rising edge of ``sclk``. The edge at every comparator is 21 to 32 ps from
10 to 90 % at tt, ss, ff and ss at -40 °C, and ``sclk`` reaches mid-rail 132
to 201 ps after ``stop``.

Counters
--------

Each counter is a ripple of five TSPC toggle stages with a reset on every
dynamic node. Counter A is clocked by ``tap0`` and counter B by ``tap12``,
each through a NAND gate with ``en`` and an inverter, which give a full-swing
clock and hold it low while ``en`` is low. A tap edge at power-up or while
the line returns to rest therefore never reaches a counter. The first stage
keeps minimum sizes because it is clocked by the tap buffer, and the later
stages have wider carry devices. A carry through all five stages (15 to 16)
reaches the last output 0.58 ns after the first stage's clock at tt and
0.74 ns at ss and -40 °C (a counter alone, clocked through a buffer like the
line's tap).

The counters hold their count after the stop until ``clear``, which rises 0.42
to 0.76 ns after the next start edge and ends before the first rising edge of
``tap0``. The clock gates open while ``clear`` is still high, because both taps
are high at rest and opening a gate on a high tap gives a rising edge.

The freeze at the stop must fall between 6 positions before and 7 positions
after the comparators' sampling instant, as the line sees it, because the
decode takes counter A for positions 6 to 17 and counter B otherwise. It lies
0.9 to 4.1 positions after it at tt, ss and ff and 0.3 to 1.9 after it at
ss and -40 °C.

Control
-------

``tdc_ctrl`` is a sequencer of 80 transistors and three MIM capacitors, with
three ``tdc_dith`` bit cells beside it in ``spice/tdc.spice``. The note on the
TDC control revision gives the circuit, the sequence and its figures.

.. list-table::
   :header-rows: 1

   * - Signal
     - Function
   * - ``start_n``
     - ``start`` inverted, clocks the bit latches, which are open while
       ``start`` is low
   * - ``dly``
     - ``start`` through the dither delay, three MIM loads of 1, 2 and 4 units
       switched by the latched bits (a load whose bit is 0 is parked at vdd)
   * - ``clear``, ``clear_n``
     - a window from the fall of ``dly`` to seven gates later, resets both
       counters and ``done``
   * - ``go``
     - run latch, reset at the start edge if still set, set in the middle of
       the clear, reset by the stop pulse
   * - ``en``, ``enb``
     - ``go`` through matched drivers, start and halt the line and open the
       counters' clock gates
   * - ``stop_n``
     - ``stop`` buffered, from the clock tree
   * - ``hp``
     - a pulse of about 120 ps from five gates after the stop edge, resets
       ``go`` and sets ``done``
   * - ``done``
     - latch set by the stop pulse and reset by the clear

There are no hold banks. The outputs are valid from 1.0 ns after the stop
edge until at least 0.3 ns after the next start edge (0.52 ns at ff), so the
logic captures them directly on the next reference edge. The state after
power-up is undefined until the first start or stop, and a stop with no
conversion running leaves the control at rest with ``done`` set.

Bench
-----

The tdc bench (``benches/tdc.py``, bench tdc of ``signoff/barley.toml``)
measures the converter, comparators and clock tree included, in two decks that
share signoff's header and netlist. The reference edge enters ``ref_buf`` and
the stop enters ``stop``, each from a 50 Ohm source with 100 ps edges.

The comb deck holds ``tdc_line``, the twelve ``tdc_saff`` and ``tdc_clock``,
instantiated as ``spice/tdc.spice`` does and after the same reference and
dither buffers, so that a mismatch sample gives them the same draws in both decks.
``en`` and ``enb`` come from a copy of the control's output stage (the ``x_n``
inverter and transmission gate, the 8/4 and 2/1 um drivers and the keeper pair)
and the counters' clock inputs as 3 fF on the taps. The ring is started once
and is never halted. Stops then fire the clock tree, each placed so that the
clock edge at comparator 0 falls at a chosen phase of the ring, and each is
read at the twelve comparator outputs just before the next clock edge. A stop
lasts 0.7 ring periods and the next follows 1.8 periods or more later. Each
stop delays the ring by 35 to 90 ps, so the ring phase of a stop is taken from
the last line crossing before its clock edge, with that crossing's place in a
lap run before the first stop. The stops are placed in chunks of twelve, and
the delay that a stop leaves, a straight line in the time to the next stop, is
fitted from the chunks already run.

The first 16 stops spread over one ring period, with more wherever
neighbouring phases lie more than a step apart. Each of up to three further
passes places one stop inside every bracket wider than an eighth of a step
(for each edge that the bracket holds). Comparator ``k`` rises at edge ``k``
and falls at edge ``k + 12``, and each edge is the middle of its bracket.

The plain deck holds the whole TDC (``spice/tdc.spice``) with the dither bits
from kit buffers and 2 fF on every output. A 2 ns conversion with dither word 7
and a 3 ns conversion with word 0 come first. The 3 ns conversion places the
comb against the ports. Its clock edge lies a known time after the start of its
lap on the line, which fixes the comb's edges as intervals, and its code gives
the lap. When it reads no clean code, a conversion half a step longer takes its
place. The comb's phases are scaled to the converter's own ring period, which
differs from the comb's by up to 0.5 %. Six conversions then confirm the edges
at code centres, each read 0.1 ns before the next start, 1.5 ns after its stop.
The stop stays high until 0.3 ns before the next start, as the divider's edge
does in the loop. The transient pauses between the groups and resumes with the
new source edges.

The time step is limited to a 28th of the ring period in the comb and a 24th
in the plain deck, from a 5 ns free run of the ring before the comb.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``step_ps``
     - ring period of the whole TDC over 24
   * - ``dnl_lsb``
     - largest magnitude of a code's width over the step, less 1, over the
       24 codes of one ring period
   * - ``missing_codes``
     - codes of one ring period whose width is zero or negative
   * - ``confirm_errors``
     - confirming conversions that read another code than the edges give,
       a bubble, an output not settled at the read or no ``done``
   * - ``confirm_conversions``
     - conversions at the centres of positions 23 and 0 across a wrap near
       2 ns, 11 and 12 near 3.5 ns, 5 near 5.5 ns and the narrowest code
       near 2.5 ns
   * - ``confirm_margin_lsb``
     - least distance of a confirming interval from an edge, in steps
   * - ``edge_uncertainty_lsb``
     - widest bracket left, in steps (negative where reads overlap)
   * - ``comb_stops``
     - stops in the comb
   * - ``latency_ps``
     - the interval at which code 0 of a steadily running ring begins,
       negated (one ring period less edge 0 of lap 1), so that an even
       converter reads ``floor((t + latency) / step)``
   * - ``dither_step_ps``
     - start of the ring with word 7 less that with word 0, over 7
   * - ``tdc_power_mw``
     - energy from the start of the 3 ns conversion to the next start, with
       the power of the 0.2 ns before the stop falls (1.1 to 1.3 ns after it
       rose) for the rest of 10 ns, at 100 MHz
   * - ``output_settle_ps``
     - latest output edge after a stop, over every plain conversion
   * - ``cpu_s``
     - CPU time of the bench and its ngspice runs

The note on the converter measurement by a comb of stops gives the figures of
every run, the checks of the method and its CPU time.

``converter(header, netlist, folder, vdd)`` runs the same measurement without
the confirming conversions and returns the step, ring period, latency, dither
step, power and the 24 edges of lap 1 as intervals (``transitions_s``), in
seconds, for the model bench. ``quick(header, netlist, folder, vdd)`` stops
after one further pass and returns the same fields for the loop bench.

Known limits
------------

The comparator samples 39 to 91 ps after ``sclk``, three to four codes
depending on the corner. This adds only to the latency, but the latency then
follows the comparator's delay over corners.

The line swings only from 0.13 to 1.38 V around 0.75 V, so the comparator
inputs sit near mid-rail with little overdrive. This needs the low-threshold
input pair and is part of the comparator's delay.

The dither step follows the start inverter rather than the line, so the seven
steps of the word cover about 1.6 codes at tt and 2.1 at ss.

The comb's comparators were clocked 1.8 ring periods before each stop, while
a plain conversion follows a long rest, and each stop leaves the ring's shape
disturbed for several nanoseconds. Runs that differed only in the spacing of
the stops moved single edges by 1.3 to 3.5 ps rms (up to 8 ps at ss and
-40 C). The confirming conversions check the edges at the code centres and at
the narrowest code, so a comb that strays by half a code is caught.
