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

The bench in CI
---------------

CI runs ``benches/tdc_crossing.py`` as the tdc bench, not the converter
measurement described below. That bench takes the edges from the line's
crossing times and confirms them with conversions at code centres and across
a wrap. Both kinds of conversion run in one transient from one operating
point: the transient pauses after the crossing runs, the confirming edges are
put into the sources, and it resumes (see the note on the tdc bench CPU
time). A run costs about 4 to 5 CPU-minutes. A mismatch sample (``SIGNOFF_SEED``
set, ``MC_MM_SWITCH=1`` in the header) runs the same bench and prints every
figure, because its rows (tdc_dnl, tdc_missing, tdc_confirm_mismatch) need
both the crossing runs and the confirming conversions.

The converter measurement finds every edge from plain conversions read at the
comparators, which is what the step, DNL and missing-code rows should judge,
but it costs 16 to 20 CPU-minutes a run, and the tdc bench runs 23 times
(three corners and 20 mismatch samples at ss), so CI would exceed its time
limit. The converter measurement stays in ``benches/tdc.py``: the model bench
calls its ``converter()`` for the 24 transitions of the model's TDC, the loop
bench calls its ``quick()`` for the stand-in's step, latency and dither step,
and ``python3 benches/tdc.py`` runs it alone with signoff's header and
netlist. The rows tdc_confirm and tdc_confirm_mismatch therefore still judge
the conversions against the crossing times, and both miss at ss as before
(pending list). The TDC revision, with fewer devices, must bring the converter
measurement within the budget so that CI can judge the converter.

Results
-------

Figures from the tdc bench (``benches/tdc.py``), run by hand with the headers
and ngspice settings that ``signoff sim signoff/barley.toml tdc`` gives it, on
the schematic netlists with estimated wire loads, before any trim. The
mismatch column is one sample at ss (``MC_MM_SWITCH=1``, seed 1, as signoff's
first sample), not the run of twenty that the rows ask for. signoff had not
written an ff header, so the ff run used one made from the ss header by the
same rules (ff models, low resistors and capacitors, 1.89 V, -40 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, sample 1
   * - ``step_ps``
     - 17.58
     - 22.57
     - 13.25
     - 22.59
   * - ``dnl_lsb``
     - 0.46
     - 0.38
     - 0.44
     - 0.41
   * - ``missing_codes``
     - 0
     - 0
     - 0
     - 0
   * - ``confirm_errors``
     - 0
     - 0
     - 0
     - 0
   * - ``confirm_margin_lsb``
     - 0.27
     - 0.36
     - 0.28
     - 0.29
   * - ``edge_uncertainty_lsb``
     - 0.25
     - 0.25
     - 0.25
     - 0.24
   * - ``edge_conversions``
     - 85
     - 84
     - 85
     - 84
   * - ``ring_period_ps``
     - 421.9
     - 541.7
     - 317.9
     - 542.1
   * - ``dither_step_ps``
     - 4.08
     - 6.86
     - 1.99
     - 6.97
   * - ``latency_ps``
     - -678
     - -907
     - -514
     - -879
   * - ``tdc_power_mw``
     - 2.62
     - 2.08
     - 3.40
     - 2.10
   * - ``cpu_s``
     - 1093
     - 1239
     - 972
     - 1242

The two ss runs used the bench before the three 3 ns conversions were added,
with one 3 ns conversion for the sampling delay. The machine ran about twelve
other simulations on eight cores at the time, so the CPU times are high.

The step meets the 35 ps limit at every corner and the 22 ps stretch target at
tt. DNL and missing codes meet their limits in every run, and every
confirming conversion read the code that the edges give. Every edge is known
to a quarter of a step, so each DNL figure is good to about a quarter of a
step as well. The power at 3 ns intervals exceeds the 2.0 mW budget at tt and
ff, because the 0.8 kOhm strings draw cross current for as long as the ring
runs.

Bench
-----

The tdc bench (``benches/tdc.py``) drives the whole TDC in one ngspice
session. Every input comes through a kit buffer, every output is loaded with
2 fF, and every transient starts from power-up, followed by a stop that clears
the control cell (see the note on the operating point of the TDC deck).

An interval is the time from the start port to the stop port, both taken at
mid-rail. Edge ``p`` is the interval at which fine position ``p`` of lap 1
begins (codes 24 to 47), so position 23 ends at edge 0 plus one ring period.
Every edge is found with plain conversions, one start and one stop each, as
the converter runs in the loop, and each conversion is read at the twelve
comparator outputs (``sfine``). Comparator ``p mod 12`` alone decides edge
``p``, so a conversion near an edge bounds that edge from one side, with the
comparator's own offset and sampling instant included.

The first transient holds four conversions: 1.3 ns with dither word 7, then
three with word 0, stopped 3 ns, 3.006 ns and 3.012 ns after their starts.
The first 3 ns conversion gives the line's crossing times in lap 1, the ring
period and the power. The positions that the three read bound the
comparators' sampling delay after the stop port to about a third of a step,
and the lap starts of the first two conversions give the dither step.

Every further transient is one pass of conversions. The first pass converts at
each line crossing less the sampling delay. A later pass converts at the middle
of every bracket wider than a quarter step, and 0.9 of a quarter step beyond the bound
of an edge that has a bound on one side only, twice as far for each pass that
left it open. Edges still open move by the median offset of the bracketed ones.
A run ends after six passes, and an edge that then lacks a bound on either
side fails it. Each edge is the middle of its bracket.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``step_ps``
     - ring period over 24
   * - ``dnl_lsb``
     - largest magnitude of a position's width over the step, less 1, over
       the 24 positions of lap 1
   * - ``missing_codes``
     - positions of lap 1 whose width is zero or negative
   * - ``edge_uncertainty_lsb``
     - widest bracket left, in steps
   * - ``edge_conversions``
     - conversions spent on the edges
   * - ``confirm_errors``
     - conversions at the centres of positions 0, 11, 12 and 23 of lap 1 and
       of the code nearest 3 ns, read from the hold banks as the logic reads
       them, whose code differs from the one the edges give
   * - ``confirm_margin_lsb``
     - least distance of a confirming conversion from an edge, in steps
   * - ``latency_ps``
     - the interval at which code 0 begins, negated (edge 0 less the length of
       lap 0 on the line), so that an even converter reads
       ``floor((t + latency) / step)``
   * - ``dither_step_ps``
     - ring start with dither word 7 less that with word 0, over 7
   * - ``tdc_power_mw``
     - energy of the 3 ns conversion from its start to the end of its clear,
       plus the idle power for the rest of 10 ns, at 100 MHz

``converter(header, netlist, folder, vdd)`` runs the same measurement without
the confirming conversions and returns the step, the latency, the dither step,
the ring period and the 24 edges (``transitions_s``) in seconds, for the model
and loop benches.

``quick(header, netlist, folder, vdd)`` returns the same step, latency, dither
step and ring period for the loop bench's TDC stand-in, without the edges. It
runs the first transient above and then bisects edge 0 alone, from four
conversions within a step of its prediction, to a quarter step. The latency is
edge 0 less the length of lap 0 on the line, as in the full measurement.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - ``latency_ps``, quick
     - -675.5
     - -908.2
   * - ``latency_ps``, full
     - -678.5
     - -907.4
   * - edge 0 bracket, steps
     - 0.24
     - 0.12
   * - conversions on edge 0
     - 5
     - 6
   * - ``cpu_s``, quick
     - 145
     - 170

Both quick runs used the signoff headers and netlists of the full tt and ss
runs above, on the schematic netlists. Step, ring period and dither step come
from the same transient as in the full runs and agree with them exactly.

Hand runs of the bench must use the ngspice settings that signoff gives it
(``SPICE_USERINIT_DIR``, with ``ngbehavior=hsa``). Without them the ring
period came out 0.3 % shorter and the comparator sampled about 30 ps later at
tt.

The bench uses a 20 ps maximum step. In hand runs at tt, a 5 ps step moved
the line's crossing times of one ring period against each other by no more
than 0.3 ps but gave a ring period 0.7 % shorter, and a 40 ps step gave a ring
period 2 % longer.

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

The converter's edges do not follow the line's crossing times less one common
sampling delay. Against that estimate they spread over about half a step, each
comparator by its own amount (0.33 to 0.87 of a step late in the ss run, 0.11
to 0.64 early in the mismatch sample). Comparator 0, on nodes 0 and 12 that
also carry the counter taps, gives the two latest edges in the ss run.

The bench takes about 80 conversions a run, each of which costs about 10 to
15 CPU-s at ss, because the whole control cell is simulated through the 2.5 ns
that it needs to clear before the next start. This is far over the one
CPU-minute a run that the CI budget gives the bench. A comb of stops in one ring run would cost a fraction
of it but does not agree with plain conversions (see the note on the comb of
stops in one ring run). Conversions started one by one from a stored rest state cost
about a third less, but moved the falling edges by up to half a step against conversions in
sequence (see the note on edge conversions from a stored rest state).
