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

The crossings are corners of ``tests/crossings/crossings.toml``, which holds
only corners and benches, so CI never runs it. ``make crossings`` runs the
div, tdc and reach benches at every crossing, and
``make crossing-BENCH-CROSSING`` (for example ``crossing-tdc-ss_cold``) runs
one, the osc bench included. Each run leaves its log in
``build/crossings/BENCH-CROSSING.log``. The TDC runs without mismatch samples.
The div runs and the first TDC's runs at ss_cold and ff_hot_low below were
made from the ss and ff corners of ``signoff/barley.toml`` with supply and
temperature set by ``--at``, which gives the same models, supply and
temperature. The revised TDC's run is ``make crossing-tdc-ss_cold`` itself.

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

Run ``crossing-tdc-ss_cold`` of the tdc bench on the revised TDC (line,
comparators, clock tree, control and counters), one run, next to the same
bench at the ss sign-off corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ss
   * - step (ps)
     - at most 35
     - 24.84
     - 24.33
   * - DNL (LSB)
     - under 1
     - 0.75
     - 0.29
   * - missing codes
     - 0
     - 0
     - 0
   * - confirming conversions that read another code
     - 0
     - 4
     - 0
   * - confirming conversions
     -
     - 6
     - 6
   * - ring period (ps)
     -
     - 596.1
     - 583.8
   * - dither step (ps)
     -
     - 8.87
     - 9.74
   * - latency (ps)
     -
     - -1090
     - -1056
   * - power, a 3 ns conversion every 10 ns (mW)
     -
     - 1.16
     - 1.18
   * - latest output edge after the stop (ps)
     -
     - 1231
     - 1081
   * - bench CPU (s)
     -
     - 39
     - 42

The step holds the specification's 35 ps at ss_cold on the schematic, at
24.8 ps against the 28 ps that the schematic aims at, because the
line's low-threshold devices keep it about as fast cold as hot. The drawn line
runs slower than its schematic (an extracted ring runs at 0.45 to 0.8 of its
bare schematic), so the row must be shown again on the extracted line, which
is not drawn yet.

Four of the six confirming conversions at ss_cold read one code above the
comb's edges, so there the converter runs ahead of the comb by about half a
step. In three of the misses the last comparator decided 0.65 to 0.93 ns
after the stop, after the control had halted the line (0.57 ns after the
stop), and a comb, whose ring keeps running, cannot show an effect of that
halt. The cause was not separated further (note on the converter
measurement by a comb of stops). The outputs settled 1.23 ns after the stop, later than the 1.0 ns that
the interface gives.

The first TDC, before the revision, was run at all four crossings with the
bench of that time, which took its edges from the line's crossing times.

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

The first TDC stopped working at ss_cold. Its ring period was 972 ps against
542 ps at the ss sign-off corner, so the step missed its limit. The phase nodes
swung only to 1.05 V there (1.31 V at ff_hot_low and 1.42 V at tt_rc_high), most
likely because the line's supply header and the strings' cross current leave
the inverters little overdrive at cold thresholds. The bench then placed the
comparators' sampling instant 774 ps before ``sclk`` (52 to 59 ps after it at
the other crossings), most of a ring period away, and from expected code 34 on
every confirming conversion read code 33.

The passives moved the first TDC's step by 16% between tt_rc_high and
tt_rc_low, through the node capacitors and the strings, and it held its rows
at both.

Oscillator and bias
-------------------

The osc bench sweeps every band at four codes at the crossing and then runs
the chosen band at the four supply and temperature extremes of the process.
At ss_cold each of the first 32 runs of its band sweep ended with too few
edges at the first length and had to be repeated three times as long, so the
sweep alone would take over an hour. That run of the revised DCO (``crossing-osc-ss_cold``) was
stopped after 25 minutes with no figures. The reach bench
(``benches/reach.py``) runs only the two points that the rows osc_high_cal
and osc_low_cal hold, the fastest band at code 700 and the slowest band at
code 320, with the osc bench's loads and measurement. Its runs
(``crossing-reach-*``) are on the revised DCO.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
   * - band 0 at code 700 (MHz)
     - at least 1320
     - 1334.7
     - 2178.2
     - 1700.1
     - 1964.8
   * - band 31 at code 320 (MHz)
     - at most 540
     - 183.3
     - 485.3
     - 205.8
     - 430.5
   * - bench CPU (s)
     -
     - 243
     - 42
     - 66
     - 43

The revised DCO keeps its reach at every crossing. At ss_cold the fastest
band has only 1.1% above the 1320 MHz that the reach rule asks at code 700,
and at ff_hot_low the slowest band has 10% below 540 MHz. The passives move
the slowest band by a factor of 2.1 between tt_rc_high and tt_rc_low, and
the fastest by 16%. Both the bias resistors and the MIM bank take part, and
their shares were not analysed. Band overlap and
drift were not run at the crossings on the revised DCO.

The first-cut DCO, before the revision, was run through the whole osc bench
at two crossings (runs ``crossing-osc-ss_cold`` and ``crossing-osc-ff_hot_low``
on the tree before the revision). Its accepted codes were then 128 to 895.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit then
     - ss_cold
     - ff_hot_low
   * - lowest frequency, slowest band (MHz)
     - at most 600
     - 122.1
     - 497.8
   * - highest frequency, fastest band (MHz)
     - at least 1200
     - 1194.2 (missed)
     - 2246.8
   * - least band overlap (%)
     - at least 10
     - 64.2
     - 50.0
   * - highest frequency over codes 128 to 895 (MHz)
     - at least 1200
     - 1155.5 (missed)
     - 2220.9
   * - band overlap over codes 128 to 895 (%)
     - at least 10
     - 53.5
     - 31.2
   * - drift of a fixed band and code (%)
     -
     -
     - 18.8
   * - DAC room left for drift (%)
     - at least 0
     -
     - -17.3 (missed)
   * - bench CPU (s)
     -
     -
     - 1250

At ss_cold the first-cut bench stopped because no band reached 1200 MHz
within codes 128 to 895, so it printed no figures. The figures in that
column were taken from the run's own waveforms with the bench's measurement
functions (``benches/meas/osc.py``). This is the case of the design review's
row 16, and the revised DCO's reach above answers it.
