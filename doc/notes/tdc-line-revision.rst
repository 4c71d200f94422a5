TDC line revision
=================

The revised ``tdc_line`` is a three-stage differential inverter ring with no
supply header and no node capacitors. Its six stages are drawn in phase order
(nodes 0, 4, 8, 12, 16 and 20). Rail b runs 0, 16, 8 and back to 0, rail a runs
12, 4, 20 and back to 12, so node ``k`` is driven by node ``k + 8`` and rises
one stage delay after node ``k - 4``. Cross-coupled inverters of a quarter of
the main width tie node ``k`` to node ``k + 12``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - supply and ground of every device in the line
   * - ``en``
     - input
     - runs the ring while high, 42 to 48 fF of load
   * - ``enb``
     - input
     - complement of ``en`` from a matched driver, 8 to 9 fF of load
   * - ``node0`` to ``node23``
     - output
     - node ``k`` rises at position ``k`` and falls at position ``k + 12``
   * - ``tap0``, ``tap12``
     - output
     - buffered copies of nodes 0 and 12, same polarity, for the counters

Every phase node carries the same devices:

* a main inverter of a 2 um low-threshold NMOS and a 6 um PMOS,
* a 4 um footer under the main and cross-coupled NMOS,
* a cross-coupled inverter of a 0.5 um low-threshold NMOS and a 1.5 um
  low-threshold PMOS of 0.35 um length,
* a 1 um PMOS that holds the node at vdd at rest,
* a two-stage tap buffer of 0.42/0.84 um stages, whose output drives a
  counter (nodes 0 and 12) or an equal dummy load of 0.84/1.26 um gates
  (about 3 fF).

The low-threshold devices keep the stage gain at the mid-rail point at 3.9
at ss, 1.71 V and -40 °C, where regular devices gave 1.0 (see the note on the
line close to collapse at ss and -40 °C). The footers and pull-ups are
regular devices.

A ``res_high_po`` string of four segments joins each pair of neighbouring
phases, giving nodes 0 to 23. The segments are 1.41 um wide and 1.63, 1.63,
2.15 and 4.08 um long from the leading phase, because equal segments left
the taps lagging (see the note on uneven interpolated positions). A string
is 3.30 kOhm at tt, 3.88 at ss, 2.79 at ff and 3.64 at ss and -40 °C.

Rest and start
--------------

At rest (``en`` = 0, ``enb`` = 1) every footer is off and every pull-up is
on, so all 24 nodes sit at vdd and no string carries current. The line then
draws only device leakage. ``tap0`` and ``tap12`` are high.

``en`` gates nodes 0, 16 and 20. ``en_late``, which is ``enb`` through a 2/4 um
inverter inside the line, gates nodes 4, 8 and 12 about 70 ps later at tt.
When ``en`` rises, nodes 0 and 20 fall fully while their inputs are still
held high, and node 16 dips and recovers. When ``en_late`` rises, node 4
falls and the ring runs on from position 16. Node 0 makes its first rise at
position 0 from a full low level, and node 12 stays high until then, so the
first rising edge of ``tap0`` is position 0 and ``tap12`` has no edge at the
start (see the note on node 0 missing its first rise).

When ``en`` falls, every node returns to vdd, within 50 mV in 0.66 ns at tt
and 0.83 ns at ss and -40 °C. A low node 0 or node 12 therefore rises once
more after the stop, and so does its tap, so the counters must ignore their
clocks from the stop until they are cleared.

Wire estimates
--------------

The estimates take the drawn line as 70 x 140 um and 0.2 fF/um of metal 1 or
2. Each is a capacitor on the net in the schematic, marked as an estimate.

.. list-table::
   :header-rows: 1

   * - Net
     - Length, um
     - Estimate, fF
   * - phase node (stage output, next stage, cross partner, string ends, tap
       buffer)
     - 70
     - 14
   * - interpolated node (string tap to its comparator)
     - 15
     - 3
   * - ``en``, ``en_late`` (along the line)
     - 140
     - 28
   * - ``enb`` (to the local inverter)
     - 10
     - 2
   * - tap buffer output
     - 20
     - 4
   * - footer node, tap buffer middle node
     - local
     - 0.5

Results
-------

The figures come from a design deck run with ngspice, outside the
repository, on the schematic netlist ``build/netlist/tdc_line.spice`` (from
``make netlist``) with its estimated wire loads. Each corner used the SPICE
header that ``signoff sim`` writes (the div bench of ``signoff/barley.toml``
for tt, ss and ff, and case ss_cold of ``tests/crossings/crossings.toml``).
Every node drives one input of a ``tdc_saff`` comparator, twelve in all, whose
clock is held low (1.4 fF an input). ``tap0`` and ``tap12`` each drive a
0.84/1.26 um gate pair. ``en`` and ``enb`` come from complementary 50 Ohm
sources with 100 ps edges, each through inverters of 2/4 and 4/8 um. The line
runs for 3 ns three times, 10 ns apart, and the figures come from the second
run (trap, 1 ps steps, one thread).

The step is the steady ring period over 24. The positions are the
differential crossings of node ``k`` against node ``k + 12`` in one lap. The
spread is their peak-to-peak deviation from a uniform step, and the width
error is the largest deviation of a position's width from one step. Both are
an indication of linearity from the line's crossings, not the converter's DNL.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 1.71 V, -40 °C
   * - ring period, ps
     - 459.2
     - 579.2
     - 361.6
     - 592.0
   * - step, ps
     - 19.13
     - 24.13
     - 15.07
     - 24.67
   * - phase node swing, V
     - 0.18 to 1.60
     - 0.25 to 1.52
     - 0.15 to 1.67
     - 0.14 to 1.48
   * - interpolated node swing, V
     - 0.23 to 1.54
     - 0.30 to 1.47
     - 0.20 to 1.60
     - 0.17 to 1.43
   * - spread of the 24 positions, lap 1, ps
     - 0.23
     - 0.59
     - 0.12
     - 1.40
   * - largest width error, lap 1, steps
     - 0.011
     - 0.019
     - 0.008
     - 0.056
   * - spread of the 24 positions, lap 0, ps
     - 1.3
     - 4.4
     - 0.5
     - 1.9
   * - start latency, ``en`` to the first rise of node 0, ps
     - 271
     - 325
     - 219
     - 366
   * - ``en_late`` after ``en``, ps
     - 66
     - 71
     - 58
     - 93
   * - ``tap0`` after node 0, ps
     - 121
     - 159
     - 94
     - 179
   * - current while running, mA
     - 1.51
     - 1.11
     - 2.04
     - 1.06
   * - power, 3 ns runs every 10 ns, mW
     - 0.86
     - 0.61
     - 1.21
     - 0.58
   * - current at rest, nA
     - 142
     - 240
     - 99
     - 124
   * - CPU time of the deck, s
     - 60
     - 60
     - 62
     - 64

At tt the 0.86 mW divide into 0.16 mW in the strings, 0.14 mW in the tap
buffers and 0.57 mW in the ring and its node loads. The current at rest is
device leakage in the models, taken from 6 to 7 ns after the third run.

Mismatch samples (``MC_MM_SWITCH=1``, seeds 1 and 2) gave steps of 24.00 and
24.23 ps at ss and 24.50 and 24.80 ps at ss and -40 °C, spreads of 1.2 to
3.7 ps, width errors of 0.020 to 0.073 of a step and the same clean start.
With the supply lowered at ss and -40 °C the ring still ran at 1.62 V (step
28.3 ps) and 1.55 V (34.6 ps).

The line has 70 MOSFETs and 24 resistors. No extracted layout, converter
bench, loop run or mismatch run beyond these samples was made with it.

Design failures
---------------

Four failures were met and fixed, each in its own note. The first start
scheme left node 0 without a full first rise (node 0 missing its first rise
after the start). Equal string segments made the positions 0.59 to 1.24
steps wide (interpolated positions uneven with equal string segments). The
first cut drew 0.92 mW at 3 ns runs every 10 ns (line power near 1 mW in the
first cut). Regular-threshold devices left the ring barely oscillating at ss
and -40 °C (line close to collapse at ss and -40 °C).
