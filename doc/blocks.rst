Blocks and interfaces
=====================

Every analog block runs from ``vdd`` and ``vss`` (1.71 to 1.89 V). Buses are
written bit by bit, most significant bit first, as ``band4 band3 ... band0``.
Every digital input of an analog block is driven by a ``sky130_fd_sc_hd__buf_2``
from the logic and switches rail to rail. Leaf cells are xschem schematics in
``xschem/``; the levels above them are SPICE subcircuits in ``spice/``.

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - File
     - Ports, in order
   * - ``bias_core``
     - xschem/bias_core.sch
     - ``vdd vss en ibias_dco``
   * - ``ref_buf``
     - xschem/ref_buf.sch
     - ``vdd vss ref_in ref``
   * - ``dco``
     - spice/dco.spice
     - ``vdd vss en ibias band4..band0 dac9..dac0 ck``
   * - ``divider``
     - spice/divider.spice
     - ``vdd vss ck mod3..mod0 div``
   * - ``tdc``
     - spice/tdc.spice
     - ``vdd vss start stop dith2..dith0 fine11..fine0 coarse_a4..coarse_a0 coarse_b4..coarse_b0 done``
   * - ``out_buf``
     - xschem/out_buf.sch
     - ``vdd vss ck clk_out``
   * - ``pll_analog``
     - spice/pll_analog.spice
     - ``vdd vss en ref_in band4..band0 dac9..dac0 mod3..mod0 dith2..dith0 ref div fine11..fine0 coarse_a4..coarse_a0 coarse_b4..coarse_b0 done clk_out``

``en`` is active high. ``ibias_dco`` is a current that ``bias_core`` sources
into the diode-connected NMOS input of the DCO's mirrors.

Bias
----

``bias_core`` sources ``ibias_dco`` into the DCO's reference diode, about
11 uA at tt (design deck of the bias core alone, schematic). The current is the
sum of a PTAT share, a share that falls with temperature and a share that falls
as the supply rises. The three are set so that a fixed band and code of the DCO
holds its frequency over supply and temperature. The current is not a reference
for any other block.

DCO
---

The DCO is a single-ended ring of three current-starved inverters. It is
built from three leaf cells: ``dco_ring`` (the stages, their band banks and the
plate rail ``vmid``), ``dco_dac`` (the current DAC that sets the starve biases
``vbp`` and ``vbn`` from ``ibias``) and ``dco_buf`` (the clock buffer that
drives ``ck``).

``band4..band0`` chooses the number of MIM bank units switched onto each ring
node, so band 0 is the fastest and band 31 the slowest. The plate of a unit
that is switched off is held at ``vmid``, about 0.47 of the supply, so it
swings about mid-rail rather than above ``vdd``. ``dac9..dac0`` is the fine code,
and the frequency rises with it. The five MSBs drive 31 thermometer-decoded
segments of 32 units and the five LSBs binary units of 1 to 16. Every unit has
its own cascode and steers its current either to the ring's bias or to a
replica node, so its drain hardly moves when it switches. Calibration accepts a band only when its predicted code for the
target lies within 320 to 700, which leaves DAC range above and below for
drift. A code step settles with a time constant of about 2 ns at tt (model
bench at tt, schematic). ``ck`` rests low while ``en`` is low.

Divider
-------

``mod3..mod0`` is the modulus in binary, 4 to 15. ``div`` is the divided
output, retimed by a TSPC flop on ``ck``, and rises once a cycle. The word
present from 1.5 ns after a rising edge of ``div`` until the next edge sets the
number of ``ck`` cycles to that next edge. The logic changes the word right
after each rising edge of ``div``.

TDC
---

The TDC measures the time from the rising edge of ``start`` (the buffered
reference) to the rising edge of ``stop`` (``div``). The looped line has 24
interpolated nodes a ring period. Node ``k`` rises at phase ``k`` (in steps of
a ring period over 24) and falls at phase ``k + 12``, and node ``k + 12`` is
its complement. Comparator ``k`` (0 to 11) gives ``fine[k] = 1`` when node
``k`` lies above node ``k + 12`` at the stop edge, so at position ``p``
(0 to 23) of the ring

* ``fine[k] = 1`` for ``k <= p < k + 12`` (modulo 24),
* ``p = ones - 1`` when ``fine[0] = 1``, else ``p = 23 - ones``, where
  ``ones`` is the number of ones in ``fine``.

Only these 24 codes are valid. The logic finds ``p`` as a transition encoder
on the 24-node cyclic code that ``fine`` and its complement form. A valid code
has exactly one falling edge in it, at ``p``.

Counter A counts rising edges of node 0 and counter B rising edges of node 12,
both from the start edge, five bits each and wrapping. The first rising edge
of node 0 after start is position 0 of period 0 and counts. The period ``m``
is

* ``coarse_a - 1`` for ``p`` in 6 to 17,
* ``coarse_b - 1`` for ``p`` in 18 to 23,
* ``coarse_b`` for ``p`` in 0 to 5,

taken modulo 32, and the code is ``c = 24 m + p``. A constant latency between
start and position 0 adds to every code and is left in it. The tdc bench gives
the interval at which each position of lap 1 begins, comparators included, and
the latency as the negated interval at which code 0 begins, so that an even
converter reads ``floor((t + latency) / step)`` for an interval ``t``.

There are no hold banks. ``fine``, ``coarse_a``, ``coarse_b`` and ``done``
are valid from 1.0 ns after the stop edge until at least 0.3 ns after the next
start edge, so the logic captures conversion ``n`` directly on reference edge
``n + 1``. The counters and ``done`` are cleared after that hold window and
before the ring's first lap of the next conversion. ``done`` is 1 when the
conversion's stop arrived and 0 when no stop came, so a missing stop reads as
``done = 0``. A stop must therefore come at least 1.0 ns before the next
reference edge, which leaves intervals up to 9.0 ns at 100 MHz against the
7.5 ns range.

``dith2..dith0`` adds ``d`` steps of the dither delay to the start edge. It is
taken at the start edge, so the logic sets it for conversion ``n + 1`` right
after edge ``n``.

The state after power-up is undefined, so the first conversion after
power-up must be discarded. A stop edge with no conversion running clears it.

Half of the ring
~~~~~~~~~~~~~~~~

Comparators 0 and 11 decide the half together. On a valid code they read
differently except at positions 11 (both 1) and 23 (both 0), where the code is
flat and the half follows them. Any other code, left by a comparator that
is late, early or wrong, is decoded from three votes for the upper half
(positions 12 to 23):

.. list-table::
   :header-rows: 1

   * - Vote
     - Upper half
     - Lower half
   * - comparator 0
     - ``fine[0] = 0``
     - ``fine[0] = 1``
   * - comparator 11
     - ``fine[11] = 1``
     - ``fine[11] = 0``
   * - comparators 1 and 10
     - ``fine[1] = 0`` and ``fine[10] = 1``
     - ``fine[1] = 1`` and ``fine[10] = 0``

The half is the one that two votes give. Comparators 1 and 10 abstain when
they read alike, and comparator 0 then decides. The same vote on a valid code
gives the half that the code implies, so the logic applies it to every code.
Within the half, ``p`` is the first falling edge of the cyclic code from the
start of the half. In the lower half that is the lowest ``k`` with
``fine[k] = 1`` and ``fine[k + 1] = 0``, or 11 where ``fine[11]`` and
``fine[0]`` are both 1. In the upper half it is 12 plus the lowest ``k`` with
``fine[k] = 0`` and ``fine[k + 1] = 1``, or 23 where ``fine[11]`` and
``fine[0]`` are both 0. The first edge is taken because an or of the indices
of all edges can point outside the half on a code with a bubble. A single
comparator that reads its old value up to two positions after its own
crossing moves ``p`` by at most that much. A code that is not valid sets the
disagreement flag (``STATUS`` bit 4 and the ``DISAGREEMENTS`` count in the
register reference).

.. list-table:: Examples with ``coarse_a = 3`` and ``coarse_b = 2``
   :header-rows: 1

   * - ``fine[11:0]``
     - Case
     - ``p``
     - Code
     - Flag
   * - ``0x01f``
     - comparators 0 and 11 differ, valid
     - 4
     - 52
     - 0
   * - ``0xfff``
     - both 1, flat
     - 11
     - 59
     - 0
   * - ``0x002``
     - both 0, comparators 1 and 10 give the lower half
     - 1
     - 49
     - 1
   * - ``0xffd``
     - both 1, comparators 1 and 10 give the upper half
     - 13
     - 61
     - 1
   * - ``0x7fe``
     - both 0, comparators 1 and 10 abstain, comparator 0 decides
     - 12
     - 60
     - 1
   * - ``0x02f``
     - bubble in the lower half
     - 3
     - 51
     - 1

The counter windows above leave three positions between the end of a
counter's switching and the start of the window in which it is read, and
seven at the other end. The buffered taps make each counter switch up to
about three positions after its node's edge, so the windows still hold
without moving.

The tdc bench measures the converter as the logic reads it. Its transitions
come from a comb of stop edges placed around each position in one run of the
ring, with the comparators, stop tree and counters in place, so each
comparator's own offset and sampling instant count. Step, DNL and missing
codes are taken from these transitions. Plain conversions at the centres of
chosen codes, read after the stop has settled and before the next start as the
logic reads them, must then give the codes that the transitions predict.

Logic ports
-----------

The logic's top module is ``barley_core`` in ``rtl/``. In the loop bench it
runs in ngspice's ``d_cosim`` under Icarus, wrapped by
``benches/cosim/pll_cosim.sv`` with one input vector and one output vector. The
logic bench and the real-number model run it under Verilator with the block
models of ``model/``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - ``clk_ref``
     - in
     - reference
     - buffered 100 MHz reference
   * - ``clk_div``
     - in
     - divider
     - ``div``, the retimed divided edge
   * - ``rst_n``
     - in
     - both
     - asynchronous reset, synchronised release
   * - ``addr[5:0] wdata[15:0] write read``
     - in
     - reference
     - register bus
   * - ``rdata[15:0]``
     - out
     - reference
     - register read data
   * - ``fine[11:0] coarse_a[4:0] coarse_b[4:0] done``
     - in
     - reference
     - TDC conversion, captured on the next reference edge
   * - ``dith[2:0]``
     - out
     - reference
     - start dither word
   * - ``band[4:0] dac[9:0]``
     - out
     - reference
     - DCO band and fine code
   * - ``mod[3:0]``
     - out
     - divider
     - divider modulus
   * - ``lock``
     - out
     - reference
     - lock flag
