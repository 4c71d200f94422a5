TDC control revision
====================

The revised control side of the TDC has no hold banks. The comparators hold
the fine code until the next stop, the counters hold their count until they
are cleared after the next start, and ``done`` is a latch of its own. Four
leaf cells make it up, all instantiated from ``spice/tdc.spice``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Function
   * - ``tdc_ctrl``
     - 80 MOS, 3 MIM
     - start delay with the dither load, start sequence, run latch, matched
       ``en`` and ``enb`` drivers, stop pulse, ``done`` latch
   * - ``tdc_dith``
     - 8 MOS
     - one dither bit, a latch that is open while ``start`` is low
   * - ``tdc_clock``
     - 36 MOS
     - comparator clock tree: stop buffer, trunk, four branches and one local
       driver for each comparator
   * - ``tdc_count``
     - 86 MOS
     - clock gate and five TSPC toggle stages with reset

The whole TDC holds 610 MOS devices, 24 resistors and 3 MIM capacitors, against
1181 devices before, 714 of them in the old ``tdc_ctrl``.

Start
-----

``start`` goes through a small inverter (``start_n``, which also clocks the
three bit latches), one inverter of 0.3 um length and a 4/2 um inverter that
drives the dither node ``dly``. Each bit switches a MIM load of 1, 2 or 4
units (1x1, 1x2 and 2x2 um) onto ``dly`` through a transmission gate scaled
with the load. A load whose bit is 0 is parked at vdd by a minimum PMOS, which
is the level of ``dly`` while ``start`` is low, so a bit that changes while the
latch is open moves no charge onto the node. The bits are latched at the
rising edge of ``start`` and follow ``dith2..0`` again from its falling edge.

The falling edge of ``dly`` starts a chain of eight inverters (``o1``,
``q1`` to ``q7``). A NAND of ``o1`` and ``q7`` gives ``clear_n``, and ``clear``
resets both counters and the ``done`` latch. A PMOS stack on ``q3`` and ``q6``
sets the run latch ``go`` in the middle of the clear. ``go`` drives ``en``
through two inverters and ``enb`` through an always-on transmission gate and
one inverter, and a small cross-coupled pair ties the two outputs together.
The counters' clock gates open with ``en``, while ``clear`` still holds them,
and the clear ends before the first rising edge of ``tap0``.

A line left running by a missing stop is halted by an NMOS stack on ``start``
and ``dly``, from the start edge until ``dly`` falls. This happens before the
clear, so the outputs of the previous conversion are untouched, and the line
has about 0.4 ns to return to rest before ``go`` is set again.

Stop
----

``stop`` drives the clock tree. Its buffered complement ``stop_n`` passes
three inverters (``ga``, ``gb``, ``g1``) and two inverters of 0.3 um length,
and a NOR of ``gb`` and ``g3`` gives a pulse ``hp`` of about 120 ps at tt. The
pulse resets ``go`` through a single 3 um NMOS and sets ``done``. A stop with
no conversion running finds ``go`` already reset, so it leaves the control
ready for the next start.

``en`` falling freezes the counters. Their clock is a NAND of the tap and
``en`` followed by an inverter, which restores a full-swing clock from the tap
buffer and holds it low while ``en`` is low, so a tap edge from the line's
return to rest or from power-up never reaches the counter. The delay of
``ga`` and ``gb`` is chosen so that the freeze, taken back to the line through
the tap delay, falls near the comparators' sampling instant. The decode uses counter A for positions 6 to 17 and counter B
otherwise, so the freeze may lie from 6 positions before to 7 after the
sampling instant, less the time a clock pulse needs to toggle the first
stage.

Comparator clock
----------------

``tdc_clock`` is a tapered tree of four inverting stages: a 3/3 um stop buffer,
a 24/8 um trunk driver for the 140 um trunk, four 8/12 um branch drivers and
twelve 20/3 um local drivers, one at each comparator. The stages are skewed
toward the rising edge of ``sclk``, which starts the comparators; the falling
edge only precharges them. The wire estimates are 28 fF on the trunk, 7 fF on
each 35 um branch and 1 fF on each local net.

Sequence
--------

Times from the rising edge of ``start`` or ``stop`` at the TDC's ports, at
tt, from the hand-run deck below with dither word 0 (word 7 delays ``en`` by
49 ps).

.. list-table::
   :header-rows: 1

   * - Event
     - Time, ps
   * - ``clear`` rises, outputs of the last conversion still valid
     - 534 to 583 after start
   * - ``en`` rises, ``enb`` falls 6 ps earlier
     - 739 after start
   * - ``clear`` falls
     - 1033 to 1083 after start
   * - first rising edge of ``tap0`` (position 0)
     - 1160 to 1208 after start
   * - ``sclk`` crosses mid-rail at every comparator
     - 165 after stop
   * - comparators sample (middle of the code read)
     - 42 to 59 after ``sclk``
   * - ``en`` falls, counters frozen
     - 443 to 464 after stop
   * - every output settled
     - 902 after stop at most

Interface timing
----------------

The logic may rely on the following.

* ``fine``, ``coarse_a``, ``coarse_b`` and ``done`` are valid from 1.0 ns after
  the rising edge of ``stop`` until at least 0.3 ns after the next rising edge
  of ``start``. The first output to change after the start edge is a counter
  bit or ``done``, 516 ps after it at ff and later at the other corners.
* ``dith2..0`` is taken at the rising edge of ``start``. A change while
  ``start`` is high acts at the next start edge, so the logic changes it right
  after the reference edge, as before.
* ``done`` is 1 when a stop arrived after the last start, and 0 otherwise.
* A stop with no conversion running clocks the comparators on a line at rest,
  so ``fine`` then holds no code, and it sets ``done``. The control is left
  ready for the next start.
* The state after power-up is undefined until the first stop or start.
* ``stop`` may stay high across the next start edge. Only its rising edge acts.

Results
-------

Every figure comes from a hand-run ngspice deck of the whole TDC
(``spice/tdc.spice`` with the schematic netlists of ``make netlist``, estimated
wire loads, no extraction). ``start`` comes from ``ref_buf``, driven from a
50 Ohm source with 100 ps edges, and ``stop`` from a 50 Ohm source with 100 ps
edges, each with 10 fF of wire. Every output carries 2 fF. The headers are
signoff's for tt, ss and ff and the crossing case ss_cold, the options are
``method=trap``, KLU and ``bypass=1``, with a 20 ps maximum step. The first
deck holds seven starts 10 ns apart with stops 1.7, 3.0, 4.6, 6.1 and 7.5 ns
after them, a missing stop and a 2.35 ns stop, with the dither word changing
every cycle and every stop 5 ns wide, so that two stops overlap the next
start. The second deck holds eight 3.0 ns conversions for the power.

Every conversion read the code that the line's own crossings give at the
sampling instant, at every corner, and the read at 1.0 ns after the stop
equalled the read 0.3 ns after the next start. ``done`` read 0 after the
missing stop and 1 otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
   * - hold after the start edge, ps
     - 655
     - 833
     - 518
     - 854
   * - outputs settled after the stop, ps
     - 902
     - 875
     - 515
     - 1196
   * - ``sclk`` delay from the stop, ps
     - 165
     - 201
     - 132
     - 200
   * - ``sclk`` edge, 10 to 90 %, ps
     - 25.6
     - 32.2
     - 20.6
     - 27.2
   * - freeze against sampling, positions
     - 1.0 to 2.9
     - 0.9 to 2.7
     - 2.4 to 4.1
     - 0.3 to 1.9
   * - ``en`` after start, dither word 0, ps
     - 739
     - 949
     - 579
     - 981
   * - dither range, word 7 less word 0, ps
     - 49
     - 68
     - 36
     - 64
   * - power at 3 ns intervals, mW
     - 1.48
     - 1.14
     - 1.94
     - 1.05
   * - CPU a reference cycle, s
     - 3.2
     - 2.3
     - 2.8
     - 2.4

The ``sclk`` figures come from a third deck with two conversions (3.0 and
1.7 ns) at a 2 ps maximum step and are the worst of the twelve comparators. At the
20 ps step of the other decks the edges read 30 to 37 ps, because the steps
are coarser than the edge. The dither range is the delay of ``en`` and
covers 2.3 to 2.8 codes at the four corners. The CPU time is the
transient analysis time of the first deck over its 7.45 reference periods, on
a machine shared with up to eight other simulations, so the figures vary by
about a third from run to run (the tt deck took 16.5 CPU-s in a quieter
run). Run side by side at tt, the deck took 21.5 CPU-s with KLU and bypass
and 30.8 CPU-s without them, with every code the same and the start and stop
timings within 0.1 ps.

The slowest output is a counter whose last clock edge came shortly before the
freeze. At ss_cold the counter that the decode does not choose settled 1.2 ns
after the stop in a conversion at position 11, where its edge at position 12
came between the sampling instant and the freeze. The chosen counter and every
other output settled within 0.9 ns there. The logic captures the outputs at
the next start edge, at least 2.5 ns after the stop.

Known limits
------------

The freeze depends on the delay from node 0 to the counter clock (the line's
tap buffer and the counter's gate), which is 155 ps at ff, 200 ps at tt,
260 ps at ss and 285 ps at ss_cold, while the gates of the stop path slow
down less. The freeze therefore moves by about 2 positions between ss_cold and
ff, and a line with a faster or slower tap buffer needs ``ga`` and ``gb``
resized.

``enb`` falls 6 to 8 ps before ``en`` rises at tt and ff, 3 ps before at
ss_cold and together with it at ss.

The tap buffers reach only about 1.4 V at ss_cold while the ring runs, and
their high pulse is narrow there, so each counter restores a full-swing clock
with its own gate.

The power at 3 ns intervals is 1.94 mW at ff, close to the 2.0 mW budget. Most
of it is the line's, which runs from the start sequence to the stop pulse.
