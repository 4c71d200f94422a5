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

Two rails of three stages run side by side. Stage 0 is a NAND on rail a and a
NOR on rail b, both gated by the enable, and stages 1 and 2 are inverters.
Cross-coupled inverters of a quarter of the main width tie each stage of rail
a to the same stage of rail b. The six rail nodes rise one stage delay apart
and are nodes 0, 4, 8, 12, 16 and 20. A closed chain of 24 ``res_high_po``
segments (2.85 x 0.5 um, about 200 Ohm each at tt) runs through nodes 0 to 23,
so each string between neighbouring phases is about 0.8 kOhm. A 5 x 5 um MIM
capacitor on every phase node sets the stage delay. Small inverters on the six
phase nodes keep their loads equal, and those on nodes 0 and 12 clock the
counters.

The line is powered only during a conversion. A ring always has two strings
whose ends sit at opposite rails, so an idle line would draw about 3 mA. At
rest the gated stage holds node 12 high and node 0 low, which is position 23.

Comparators
-----------

Comparator ``k`` is a StrongARM stage with a low-threshold input pair and a
NAND set-reset latch, clocked by ``sclk``, with node ``k`` on its positive
input and node ``k + 12`` on its negative input. Every node drives exactly one
comparator input. The comparator decides about 90 ps after ``sclk`` crosses
mid-rail at tt, a constant that only adds to the latency.

Counters
--------

Each counter is a ripple of five TSPC toggle stages with a reset on every
dynamic node. Counter A is clocked by node 0 and counter B by node 12, each
through a NOR gate with ``hold``. ``hold`` rises two gates after the stop
edge, so a counter's last lap is settled before the other counter is chosen by
the decode, and it stays high until the line is powered down.

Control
-------

``tdc_ctrl`` is built from its own transistors (see the note on the setup
time of the control cell).

.. list-table::
   :header-rows: 1

   * - Signal
     - Function
   * - ``start_d``
     - ``start`` through the dither delay, three switched MIM loads of 1, 2 and
       4 units on a small inverter, set by ``dith`` held in latches that close
       at the start edge
   * - ``run``
     - set by ``start_d``, turns the line header on (``power_n``)
   * - ``en``, ``enb``
     - ``run`` after a two-stage delay and not ``halt``, starts the ring
   * - ``sclk``
     - ``stop`` through a two-inverter tree to the twelve comparators
   * - ``halt``
     - set by ``sclk``, powers the line down
   * - ``hold``
     - high from the stop edge (a pulse that outlasts ``halt``) or while
       ``en`` is low
   * - ``load0``, ``load1``
     - a pulse about 0.5 ns after ``halt``, into the bank not selected at the
       start edge
   * - ``clear``
     - after the load, resets ``run``, ``halt`` and both counters, and ends
       as soon as ``halt`` has fallen

``bank`` is sampled by a flop on the undelayed ``start``. Each bank is a row of
static transmission-gate latches, and the outputs are selected by the live
``bank`` input. ``done`` of a bank is a set-reset latch, reset while a
conversion into that bank runs and set by its load.

The state after power-up is undefined, so the first conversion after power-up
must be discarded. A stop edge with no conversion running clears it.

Results
-------

Figures from the first transient of the tdc bench (``benches/tdc.py``) on the
schematic netlists with estimated wire loads, at tt, before any trim. ss and
ff have not been run with the bench, and the confirming conversions have not
yet run to the end (see below).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - step_ps
     - 17.5
   * - dnl_lsb
     - 0.30
   * - missing_codes
     - 0
   * - ring_period_ps
     - 420
   * - dither_step_ps
     - 4.9
   * - tdc_power_mw
     - 1.75

The power figure comes from an earlier full run with a larger dither load. In
that run three of the 26 confirming conversions read a code one to five codes
from the prediction, because the stops were then placed from the mid-rail
crossing of ``sclk``. The second transient of the present bench stops with a
time step too small in ngspice about 50 ns into its run.

The ring alone (``tdc_line`` with 3 fF on every node) ran with periods of
431 ps at tt, 552 ps at ss and 308 ps at ff, a step of 23 ps at ss and a range
of 9.9 ns at ff.

Bench
-----

The bench runs one ngspice session in two transients. The first holds a
conversion with the largest dither word and then a 3.2 ns conversion, from
which the transition times of lap 2 are taken as the crossings of each node
pair, with comparators, counters and stop tree in place. The code that this
conversion reads places the comparators' sampling instant. The second
transient converts at the centre of each code of lap 2 and at position 0 of
lap 3, with the stop placed from that instant, and reads every result from the
bank as the logic would. ``tdc_step()`` runs the first transient alone.
