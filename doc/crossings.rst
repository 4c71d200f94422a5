Crossings
=========

The sign-off corners pair slow devices with high temperature and low supply,
and fast devices with low temperature and high supply. The specified ranges
allow other combinations, and some of them are worse for a block than either
sign-off corner. Each block's shortest bench is therefore run once, outside
CI, at the four crossings below. All figures on this page come from the
schematics (transistors with junction areas and estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - tt_rc_high
     - tt
     - 1.8
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.8
     - 27
     - low

The first two keep the ss and ff corners of ``signoff/barley.toml`` and move
supply and temperature with ``--at``. The passives cases are corners of
``tests/crossings/crossings.toml``, which holds only corners and benches, so
CI never runs it. ``make crossings`` runs every block at every crossing, and
``make crossing-BLOCK-CROSSING`` (for example ``crossing-tdc-ss_cold``) runs
one. Each run leaves its log in ``build/crossings/BLOCK-CROSSING.log``. The TDC
runs without mismatch samples.

Divider and buffers
-------------------

Runs ``crossing-div-*`` of the div bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
   * - count errors, word changing every cycle
     - 0
     - 0
     - 0
     - 0
     - 0
   * - highest clean input (MHz)
     - at least 1500
     - 1750
     - 2800
     - 2400
     - 2400
   * - latest word arrival after ``div`` (ns)
     -
     - 1.60
     - 1.54
     - 1.55
     - 1.55
   * - divider power at 1.2 GHz (mW)
     -
     - 0.32
     - 0.37
     - 0.38
     - 0.38
   * - output buffer power at 1.2 GHz (mW)
     -
     - 0.61
     - 0.64
     - 0.69
     - 0.69
   * - output swing (% of vdd)
     -
     - 99.7
     - 99.9
     - 99.9
     - 99.9
   * - bench CPU (s)
     -
     - 352
     - 310
     - 374
     - 285

The divider and buffers hold their rows at every crossing. Note that ss_cold
is the divider's slowest case, slower than the ss sign-off corner (2000 MHz),
because at 1.71 V and -40 °C the higher thresholds outweigh the faster
carriers. The divider carries no kit resistor or capacitor, so both passives
cases give the same figures.

TDC
---

Runs ``crossing-tdc-*`` of the tdc bench, one run each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
   * - step (ps)
     - at most 35
     - 40.49 (missed)
     - 15.23
     - 18.87
     - 16.30
   * - DNL from crossing times (LSB)
     - under 1
     - 0.74
     - 0.30
     - 0.31
     - 0.28
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - 0
   * - conversions off the crossing times
     - 0
     - 24 of 25 (missed)
     - 0
     - 0
     - 0
   * - ring period (ps)
     -
     - 972
     - 366
     - 453
     - 391
   * - dither step (ps)
     -
     - 8.17
     - 2.02
     - 5.65
     - 2.51
   * - start latency (codes)
     -
     - -43.0
     - -42.8
     - -36.0
     - -41.1
   * - power, a conversion every 10 ns (mW)
     -
     - 0.94
     - 1.60
     - 1.66
     - 1.54
   * - bench CPU (s)
     -
     - 490
     - 389
     - 440
     - 353

The TDC stops working at ss_cold. The ring period is 972 ps against 542 ps at
the ss sign-off corner, so the step misses its limit. The phase nodes swing
only to 1.05 V there (1.31 V at ff_hot_low and 1.42 V at tt_rc_high), most
likely because the line's supply header and the strings' cross current leave
the inverters little overdrive at cold thresholds. The bench then places the comparators'
sampling instant 774 ps before ``sclk`` (52 to 59 ps after it at the other
crossings), most of a ring period away, and from expected code 34 on every
confirming conversion reads code 33. The revised line (strings of 2.5 to
3.5 kΩ with smaller inverters and node capacitors) draws far less cross
current, so the crossing must be run again on it. The case stays listed in
``signoff/pending`` until then.

The passives move the step by 16% between tt_rc_high and tt_rc_low, through
the node capacitors and the strings, and the TDC holds its rows at both.
