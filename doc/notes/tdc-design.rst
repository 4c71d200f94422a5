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
comparator input. The comparator samples its inputs 63 ps after ``sclk``
crosses mid-rail at tt (39 ps at ff, 91 ps at ss), a constant that only adds
to the latency.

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
       at the start edge (a load whose bit is 0 is shorted by a transmission
       gate)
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

Figures from the tdc bench (``benches/tdc.py``) under
``signoff sim signoff/barley.toml tdc --corner tt,ss,ff --samples 0``, on the
schematic netlists with estimated wire loads, before any trim.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - step_ps
     - 17.58
     - 22.57
     - 13.25
   * - dnl_lsb
     - 0.30
     - 0.30
     - 0.33
   * - missing_codes
     - 0
     - 0
     - 0
   * - ring_period_ps
     - 421.9
     - 541.7
     - 317.9
   * - dither_step_ps
     - 4.17
     - 7.27
     - 2.11
   * - latency_codes
     - -38.1
     - -39.7
     - -38.4
   * - confirm_errors
     - 0
     - 2
     - 0
   * - tdc_power_mw
     - 1.61
     - 1.53
     - 1.79
   * - cpu_s
     - 296
     - 324
     - 316

Two mismatch samples at ss were run by hand, with the ss header of signoff
set to ``MC_MM_SWITCH=1``, seeds 11 and 12, and signoff's ngspice settings.
They gave dnl_lsb 0.29 and 0.30, missing_codes 0 and 0, step_ps 22.59 in both
and confirm_errors 2 and 19. The 19 errors of seed 12 all read one code low
(see the known limits).

The step meets the 35 ps limit at every corner and the 22 ps stretch target
at tt. The two ss errors are discussed under the known limits.

Bench
-----

The bench runs one ngspice session with two transients. The first holds a
conversion with dither word 7 and a 1.6 ns interval, then three 3 ns
conversions with dither word 0, stopped 8 ps apart. The transition times of
lap 1 are the crossings of each node pair in the first 3 ns conversion, with
comparators, counters and stop tree in place. The codes that the three 3 ns
conversions read bound the comparators' sampling instant, and the first
crossing of each conversion after its start gives the dither step. The
second transient converts at the centre of each code of lap 1 and at
position 0 of lap 2 (the wrap, where both counters step), with each stop
placed from the sampling instant, and reads every result from the bank as the
logic would. The centre conversions follow one conversion that is not
checked, and each starts as soon as the control cell has cleared (the
settling time found in the first transient plus 0.25 ns). ``tdc_step()`` runs
the first transient alone.

``latency_codes`` is the code at zero interval between the start and stop
ports, rounded down by the conversion, so a port interval of ``t`` reads
``floor(t / step + latency_codes)``. It is negative because the ring starts
about 0.9 ns after the start edge at tt, so intervals below 0.67 ns at tt and
0.90 ns at ss do not convert.

Hand runs of the bench must use the ngspice settings that signoff gives it
(``SPICE_USERINIT_DIR``, with ``ngbehavior=hsa``). Without them the ring
period came out 0.3 % shorter and the comparator sampled about 30 ps later at
tt.

The bench uses a 20 ps maximum step. In hand runs at tt, a 5 ps step moved
the transition times of one ring period against each other by no more than
0.3 ps, but gave a ring period 0.7 % shorter.

Known limits
------------

The comparator samples 39 to 91 ps after ``sclk``, three to four codes
depending on the corner. This adds only to the latency, but the latency then
follows the comparator's delay over corners.

The line swings only from 0.13 to 1.38 V around 0.75 V, so the comparator
inputs sit near mid-rail with little overdrive. This needs the low-threshold
input pair and is part of the comparator's delay.

The dither step follows the start inverter rather than the line, so the seven
steps of the word cover 1.7 codes at tt, 2.3 at ss and 1.1 at ff.

The transitions are taken from the crossing times of each node pair. The
code edges that comparator 0 produces (positions 0 and 12, nodes 0 and 12,
which also drive the counter taps) lag those crossings by at least 4 ps
(0.18 LSB) at ss, which is why two ss centre conversions read one code low.
The DNL of the codes on either side of those edges is larger than the
crossing times show. The lag has not been measured more closely.

The crossing times hold the mismatch of the line and its loads but not the
comparators' input offsets, which only the centre conversions see. The
sampling instant is bounded by three conversions that read neighbouring codes,
so it carries the offset of the one or two comparators at those codes. In the
seed 12 sample this moved the centre conversions by more than half a code, and
19 of 25 read one code low. A calibration over codes spread across the ring
period would average the comparators, and the centre conversions would then
show each comparator's own offset.

The bench takes about 300 CPU-s a run, of which about 45 s is the setup of
the netlist in ngspice (see the note on the setup time of the control cell)
and most of the rest is the 26 conversions of the second transient at a 20 ps
step.
