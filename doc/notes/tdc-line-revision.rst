TDC line revision
=================

The revised ``tdc_line`` is a three-stage differential inverter ring with no
supply header and no node capacitors. Its six stages are drawn in phase order
(nodes 0, 4, 8, 12, 16 and 20). Rail b runs 0, 16, 8 and back to 0, rail a runs
12, 4, 20 and back to 12, so node ``k`` is driven by node ``k + 8`` and rises
one stage delay after node ``k - 4``. Cross-coupled inverters of a quarter of
the main width tie node ``k`` to node ``k + 12``.

Every phase node carries the same devices:

* a main inverter of 2.2/6 um, with its NMOS and the cross-coupled NMOS on a
  footer of 4.4 um,
* a cross-coupled inverter of 0.55/1.5 um,
* a 1 um PMOS that holds the node at vdd at rest,
* a two-stage tap buffer of 0.42/0.84 um stages, whose output drives a
  counter (nodes 0 and 12) or an equal dummy load of 0.84/1.26 um gates
  (about 3 fF).

A ``res_high_po`` string of four segments joins each pair of neighbouring
phases, giving nodes 0 to 23. The segments are 1.41 um wide and 1.41, 1.41,
1.81 and 3.35 um long from the leading phase, because equal segments left the
taps lagging (see the note on uneven interpolated positions). A string is
2.95 kOhm at tt, 3.46 at ss, 2.50 at ff and 3.25 at ss and -40 °C.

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

When ``en`` falls, every node returns to vdd, within 50 mV in 0.67 ns at tt
and 0.86 ns at ss and -40 °C. A low node 0 or node 12 therefore rises once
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

The figures come from a design deck run by hand with ngspice, outside the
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
     - 457.9
     - 576.6
     - 362.0
     - 613.8
   * - step, ps
     - 19.08
     - 24.02
     - 15.09
     - 25.58
   * - phase node swing, V
     - 0.21 to 1.58
     - 0.28 to 1.51
     - 0.17 to 1.65
     - 0.20 to 1.40
   * - interpolated node swing, V
     - 0.26 to 1.53
     - 0.33 to 1.47
     - 0.23 to 1.59
     - 0.24 to 1.35
   * - spread of the 24 positions, lap 1, ps
     - 0.39
     - 0.42
     - 0.59
     - 1.75
   * - largest width error, lap 1, steps
     - 0.020
     - 0.016
     - 0.027
     - 0.060
   * - spread of the 24 positions, lap 0, ps
     - 1.8
     - 5.3
     - 1.1
     - 4.4
   * - start latency, ``en`` to the first rise of node 0, ps
     - 268
     - 322
     - 216
     - 380
   * - ``en_late`` after ``en``, ps
     - 67
     - 72
     - 58
     - 94
   * - ``tap0`` after node 0, ps
     - 122
     - 157
     - 94
     - 195
   * - current while running, mA
     - 1.40
     - 1.06
     - 1.86
     - 0.90
   * - power, 3 ns runs every 10 ns, mW
     - 0.80
     - 0.58
     - 1.11
     - 0.50
   * - current at rest, nA
     - 151
     - 249
     - 108
     - 141
   * - CPU time of the deck, s
     - 54
     - 53
     - 55
     - 52

Two mismatch samples at ss (``MC_MM_SWITCH=1``, seeds 1 and 2) gave steps of
23.97 and 24.40 ps, spreads of 3.2 and 4.2 ps, width errors of 0.031 and
0.044 of a step and the same clean start. At tt the 0.80 mW divide into
0.16 mW in the strings, 0.14 mW in the tap buffers and 0.51 mW in the ring
and its node loads. The current at rest is device leakage in the models,
taken from 6 to 7 ns after the third run.

The line has 70 MOSFETs and 24 resistors. No extracted layout, converter
bench, loop run or mismatch run beyond the two samples was made with it.

Design failures
---------------

Three failures were met and fixed, each in its own note. The first start
scheme left node 0 without a full first rise (node 0 missing its first rise
after the start). Equal string segments made the positions 0.59 to 1.24
steps wide (interpolated positions uneven with equal string segments). The
first cut drew 0.92 mW at 3 ns runs every 10 ns (line power near 1 mW in the
first cut).
