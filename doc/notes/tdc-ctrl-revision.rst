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
     - 83 MOS
     - clock gate and five TSPC toggle stages with reset

The whole TDC holds 604 MOS devices, 24 resistors and 3 MIM capacitors, against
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
no conversion running only sets ``done`` again, so it leaves the control in a
clean state.

``en`` falling freezes the counters. Their clock is the line's tap through a
1/1 um transmission gate, with a pull-down while ``enb`` is high, so a tap
edge from the line's return to rest or from power-up never reaches the
counter. The delay of ``ga`` and ``gb`` is chosen so that the freeze, taken
back to the line through the tap delay, falls near the comparators' sampling
instant. The decode uses counter A for positions 6 to 17 and counter B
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
47 ps).

.. list-table::
   :header-rows: 1

   * - Event
     - Time, ps
   * - ``clear`` rises, outputs of the last conversion still valid
     - 534 to 583 after start
   * - ``en`` rises, ``enb`` falls 6 ps earlier
     - 745 after start
   * - ``clear`` falls
     - 1033 to 1082 after start
   * - first rising edge of ``tap0`` (position 0)
     - 1187 to 1234 after start
   * - ``sclk`` crosses mid-rail at every comparator
     - 160 after stop
   * - comparators sample (middle of the code read)
     - 46 to 65 after ``sclk``
   * - ``enb`` rises, counters frozen
     - 445 to 466 after stop
   * - every output settled
     - 444 to 829 after stop

Interface timing
----------------

The logic may rely on the following.

* ``fine``, ``coarse_a``, ``coarse_b`` and ``done`` are valid from 1.0 ns after
  the rising edge of ``stop`` until at least 0.3 ns after the next rising edge
  of ``start``. The first output to change after the start edge is a counter
  bit or ``done``, 516 ps after it at ff and later at the other corners.
* ``dith2..0`` must be stable from the falling edge of ``start`` to its next
  rising edge. It may change at any time while ``start`` is high.
* ``done`` is 1 when a stop arrived after the last start, and 0 otherwise.
  A stop with no conversion running sets ``done`` and does nothing else.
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
     - 516
     - 854
   * - outputs settled after the stop, ps
     - 829
     - 921
     - 458
     - 972
   * - ``sclk`` delay from the stop, ps
     - 160
     - 196
     - 128
     - 195
   * - ``sclk`` edge, 10 to 90 %, ps
     - 25.6
     - 32.1
     - 20.5
     - 27.2
   * - freeze against sampling, positions
     - 1.6 to 3.1
     - 2.2 to 3.7
     - 2.1 to 4.8
     - -1.0 to -0.1
   * - ``en`` after start, dither word 0, ps
     - 745
     - 958
     - 583
     - 990
   * - dither range, word 7 less word 0, ps
     - 47
     - 65
     - 35
     - 61
   * - power at 3 ns intervals, mW
     - 1.4
     - 1.1
     - 1.7
     - 0.9
   * - CPU a reference cycle, s
     - 2.15
     - 1.98
     - 2.39
     - 2.23

The ``sclk`` figures come from a third deck with two conversions (3.0 and
1.7 ns) at a 2 ps maximum step, the worst of the twelve comparators. At the
20 ps step of the other decks the edges read 30 to 37 ps, because the steps
are coarser than the edge. The dither range is the delay of ``en`` and
covers 2.3 to 2.7 codes at the four corners. The CPU time is the
transient analysis time of the first deck over its 7.45 reference periods, on
a machine shared with other simulations. Without KLU and bypass the same tt
deck took 27.1 CPU-s (3.6 s a cycle) against 16.1, with every code the same and
the start and stop timings within 0.1 ps.

At ss_cold one conversion at position 6, the edge of counter A's range, had
one counter bit still moving 972 ps after the stop, because that counter's
last clock edge came 5 positions before the freeze.

Known limits
------------

The freeze depends on the line's tap delay, which is 195 ps at tt and 323 ps
at ss_cold, while the gates of the stop path slow down less. The freeze
therefore moves by about 4 positions between ff and ss_cold, and a line with
a faster or slower tap buffer needs ``ga`` and ``gb`` resized.

``enb`` falls 6 to 8 ps before ``en`` rises at tt, ff and ss_cold and together
with it at ss.

The tap buffers swing from about 0.14 to 1.53 V at tt while the ring runs, so
the counters' first stage keeps its minimum sizes and sees a slow clock.
