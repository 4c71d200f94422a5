Model bench
===========

``benches/model.py`` is the command bench ``model``, with every leaf cell in
its ``cell`` list. At each corner it measures the blocks through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with every block on
transistors, junction areas and the wire estimates that the schematics
carry. It writes the model parameter file ``model_params_CORNER.json`` in
the run folder, checks it (``blocks.check_params``), then runs the
real-number model through ``benches/modelrun.py`` and prints every figure as
``name = number``. Each step is announced on stderr as it starts and ends,
and the bench exits non-zero when a simulation, a fit or the model's build
fails. A model figure without a value (a case that never locks) is named on
stderr and left unprinted, so its row fails as not measured while the rows
that did get a value are judged. An exit status would void every row of the
bench.

The TDC runs beside the other measurements, which take one ngspice at a
time, so the bench never holds more than two simulators. Every transient
deck uses KLU, and the ``.noise`` decks, which KLU breaks, keep the default
solver.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measurement
   * - ``dco.f_hz``, ``dco.fitted``
     - every band at codes 0, 128, 320, 512, 700, 895 and 1023, from the
       runs and the bank fit below
   * - ``dco.step_tau_s``
     - DAC step of 128 codes around the operating code
   * - ``dco.period_jitter_s``, ``dco.flicker_corner_hz``
     - ring impulse sensitivity and device noise (see the note on DCO and
       DAC noise for the model)
   * - ``dco.dac_freq_noise_hz2_per_hz``
     - ``.noise`` of the starve biases, referred to the code, times Kdco²
   * - ``divider.delay_s``
     - divider at 1200 MHz with the word at 12
   * - ``tdc.step_s``, ``latency_s``, ``transitions_s``, ``dither_step_s``
     - the tdc bench's converter measurement (``tdc.converter``)
   * - ``tdc.noise_s``
     - estimate from kT/C of the interpolated nodes
   * - ``tdc.range_s``
     - 768 steps less the latency
   * - ``bias.settle_s``
     - start-up of ``bias_core`` and ``dco_dac`` after ``en``

DCO table
---------

The DCO deck is the osc bench's, with ``bias_core``, kit buffers on ``en``
and the band bits, kit inverters on the DAC bits, and the divider's first
cell and ``out_buf`` with 100 fF on ``ck``. Its frequency is read as in the
osc bench.

Bands 0 and 31 are run at all seven codes, and each band bit alone (bands 1,
2, 4, 8 and 16) at codes 0 and 1023, which is 24 runs. The first four runs
(bands 0 and 31 at codes 0 and 1023) are sized from 0.8 of the oscillator
bench's guess, which runs fast near code 1023, and the later runs from the
table so far. A band's period
is that of band 0 plus (1 - r) C + r C² times the step from band 0 to band
31, where C is the sum of its bits' capacitances, scaled so that the five
add up to one. At each bit code, r and the five capacitances are solved so
that every single bit and the full bank are met exactly, and both are
interpolated linearly in code in between. The bank is not quite additive
(at tt the single bits add up to 0.95 to 0.98 of the full step, and r is
0.03 to 0.08), and scaling the single bits' shares to one instead left an
error of 0.9% at the held-out runs, with kinks in the bit bands' rows where
runs and fitted points meet. Fitted points are listed in ``dco.fitted``.
Running the bits at code 512 as well moved no table entry by more than 0.75%
at tt (see the note on the bench's CPU time).

The fit is checked against two held-out runs at codes 320 and 700 in the
band for 1200 MHz (or the nearest band that was not run).
``dco_fit_error_pct`` is the larger error of the fit against those runs, in
percent. The held-out runs then replace their fitted points, and the band's
other fitted points are divided by the fit's error at the runs, taken
linearly in code between them and held beyond, so that the row does not bend
where runs and fitted points meet (see the note on the bandwidth spread from
the straight-line tuning table). The band
for 1200 MHz is the one whose linear prediction lies nearest mid-code within
codes 320 to 700, and ``kdco_khz_per_code`` is the table's secant over
128 codes either side of the predicted code.

DAC step
--------

The band for 1200 MHz is started 64 codes below the predicted code, and the
bits that differ step 5 ns into the run to the code 64 above it, through the
same kit inverters with 50 ps source edges. The step instant is the median
crossing of the stepped bits at the DCO's ports. Lines through the rising
edges of ``ck`` over the five periods before the step, and from 4 ns after
it to the end, give the old and new frequency and phase. The new phase lags
a step at that instant by Δf τ, so τ is that lag over the change of
frequency. The DAC's own delay is part of τ.

Divider
-------

The divider runs at 1200 MHz from a kit clkbuf_4, with the modulus word 12
held by kit buffers, and its output carries the TDC stop and the logic
clock (two kit inv_4, a buf_2 and 10 fF), as in the div bench. The first
divided edge is dropped, every later interval must count 12 clock periods,
and ``divider.delay_s`` is the median delay from the clock's rising edge
before each divided edge to that edge.

TDC
---

The TDC parameters come from the tdc bench's converter measurement of the
revised TDC (``tdc.converter``), a comb of stops around each transition read
at the comparators, with the comparator clock tree, the control and the
counters in place. ``transitions_s`` holds the interval at which each
position of one ring period begins, so every comparator's own offset and
sampling instant count, and the model's spur cases see the converter's own
nonlinearity. The latency
follows the convention of the TDC stand-in and the model: a conversion
reads the interval plus ``latency_s``, over the step, rounded down.
``range_s`` is the longest interval before the 5-bit counters wrap, 768
steps less the latency.

``tdc.noise_s`` is an estimate, not a simulation. The kT/C noise of the two
nodes that a comparator compares (about 5 fF each, from the line's wire
estimate, a comparator input and the string taps, since the revised line has
no node capacitor) is doubled in power for the comparator's own input pair
and divided by the slope of the node pair, taken as vdd over four steps.

Bias start-up
-------------

``bias_core`` feeds ``dco_dac`` at the operating code, and ``en`` rises
20 ns into a run of 6 us through a kit buffer. The running ring would hold
the time step to a few ps for microseconds, so the starve devices' gates
stand in as 560 fF on ``vbp`` and 140 fF on ``vbn`` beside the wire
estimates. ``bias.settle_s`` is the time from ``en`` until ``vdd - vbp``
and ``vbn`` stay within 1% of their final values.

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``dco_fit_error_pct``
     - bank fit against the held-out runs
   * - ``dco_runs``
     - DCO runs in the table
   * - ``band_1200``, ``code_1200``, ``kdco_khz_per_code``
     - operating point of the noise, step and model runs
   * - ``dco_period_jitter_fs``, ``dco_flicker_corner_mhz``
     - ring noise estimates
   * - ``dco_isf_peak_ps_per_fc``
     - largest measured sensitivity
   * - ``dac_freq_noise_hz2_per_hz``, ``dac_freq_flicker_hz2``
     - DAC frequency noise, white part and 1/f coefficient
   * - ``dco_step_tau_ps``, ``divider_delay_ps``, ``bias_settle_us``
     - block timing
   * - ``tdc_step_ps``, ``tdc_latency_ps``
     - TDC
   * - ``measure_cpu_s``
     - CPU seconds of the measurements
   * - the model's figures
     - from ``modelrun.figures``, among them ``bandwidth_mhz``,
       ``peaking_db``, ``jitter_ps``, ``spur_dbc`` and ``relock_us``
   * - ``cpu_s``, ``wall_s``
     - the whole bench

The bench can also take a stored parameter file (``--params FILE``) in
place of the measurements, and ``--short`` runs the model's bandwidth,
peaking and relock cases alone.

DAC gain in lock
----------------

``python3 benches/model.py --dac-loop`` is the short command bench
``dacloop``, which carries only ``bias_core`` and ``dco_dac``. It takes the
corner's stored parameter file ``tests/cases/model/bench_CORNER.json``, which
is a copy of the parameter file that the model bench wrote at that corner,
and finds the operating code for N = 8.3 as calibration does. That ratio
locks at every corner's file, which 9.3 and 10.7 did not at ff with the
straight-line DCO. A DC sweep of
the DAC, read by a ring starve device as in the dac bench, gives the current
at the codes 128 either side, which calibration uses for Kdco, and at every
code within 16 of the operating code. The median one-code step over the
secant is the DAC's gain in lock relative to what calibration assumed. The
model's bandwidth case then runs at N = 8.3 with the DAC's gain scaled by
that ratio 100 cycles after lock (``modelrun.bandwidth`` with ``gain``).

The table's seven codes cannot show the DAC's structure within a segment, so
a DAC whose segments are too weak or too strong for its binary LSBs would
leave the model's own bandwidth unchanged. The ratio carries it into the loop.
The median passes over one segment carry, so a weak segment reads as the LSB
slope against a smaller secant. The row ``dac_loop_bandwidth`` holds the
result to the bandwidth limits, and the planted fault ``dac_unit.patch``
(every segment unit at half width) is aimed at it. The bench takes about
55 to 106 CPU-seconds a corner, of which the Verilator build is about 50.

The figures at each corner are under Results.

Results
-------

Block figures from ``signoff sim signoff/barley.toml model --corner CORNER``,
on the schematics with junction areas and estimated wire loads. The tt run
was made before the table cut (31 runs and two repeats), the ss and ff runs
after it (26 runs). The parameter files of these runs are kept as
``tests/cases/model/bench_CORNER.json``. The noise figures are estimates from
simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band and code for 1200 MHz
     - 4, 569
     - 1, 484
     - 9, 511
   * - ``kdco_khz_per_code``
     - 377
     - 287
     - 536
   * - ``dco_fit_error_pct`` (held-out band 3, codes 320 and 700)
     - 0.78
     - 1.70
     - 1.14
   * - ``dco_period_jitter_fs`` (estimate)
     - 422
     - 508
     - 433
   * - ``dco_flicker_corner_mhz`` (estimate)
     - 1.53
     - 0.81
     - 2.41
   * - ``dco_isf_peak_ps_per_fc``
     - 2.98
     - 4.01
     - 2.51
   * - ``dac_freq_noise_hz2_per_hz`` (estimate)
     - 315
     - 416
     - 258
   * - ``dco_step_tau_ps``
     - 2373
     - 3085
     - 1963
   * - ``divider_delay_ps``
     - 108.5
     - 141.3
     - 87.3
   * - ``bias_settle_us``
     - 2.49
     - 3.02
     - 2.03
   * - ``tdc_step_ps``, ``tdc_latency_ps``
     - 17.58, -678
     - 22.57, -908
     - 13.25, -514
   * - ``measure_cpu_s``
     - 2650
     - 2134
     - 2287
   * - whole bench, CPU-seconds and wall seconds
     - 2840, 2165
     - 2229, 1341
     - 2515, 1896

The model figures below come from ``benches/modelrun.py`` with the runner
and RTL of this tree on each stored parameter file, after the held-out row
correction (model, parameters from the schematic). The model's DCO follows
a spline through the table, and the DAC word carries the previous word's
remainder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``cold_locks``
     - 4
     - 4
     - 4
     - 4
   * - ``bandwidth_mhz`` (N = 11.99 and 6.02)
     - 1.5 to 2.5
     - 1.81 (1.83)
     - 1.79 (1.91)
     - 1.98 (1.98)
   * - ``peaking_db``
     - at most 2
     - 0.96
     - 0.88
     - 0.90
   * - ``jitter_ps`` (estimate)
     - at most 12
     - 11.05
     - 12.17 (missed)
     - 11.10
   * - ``jitter_deterministic_ps``
     -
     - 6.46
     - 7.41
     - 2.48
   * - DCO, DAC, TDC and DAC step shares (ps, estimates)
     -
     - 8.87, 3.51, 1.17, 0.74
     - 8.71, 4.02, 1.51, 0.58
     - 10.09, 3.14, 0.88, 1.06
   * - ``spur_dbc``
     - at most -35
     - -25.7 at 1 - 2^-12 (-38.5 with the INL table off)
     - no value: 11.2 and 11.37 never lock; -27.5 at 1/2 - 2^-12 over the
       rest (-34.6 with the INL table off)
     - -34.4 at 2^-12 (-41.7 with the INL table off)
   * - ``relock_us``
     - at most 5
     - no value: 9 of 18 steps never relock; 1.6 for 1 MHz, 4.66 and 5.24
       for 50 MHz up and down
     - no value: 10 of 18; the base for 100 MHz (N = 11.2044) never locks;
       1.6 for 1 MHz
     - no value: 7 of 18; 3.87 and 4.06 for 50 MHz up and down
   * - ``model_cpu_s`` and the runner's CPU-seconds
     -
     - 93, 130
     - 66, 108
     - 102, 140

The cases that never lock slip on the proportional closure (see the note on
cold starts that slip). The jitter at ss is held up by the INL table's tones
at 1 and 2 MHz (see the note on tones at harmonics of the fractional
offset), and the spur by the INL table's fill.

.. list-table:: ``dacloop`` at each corner, N = 8.3 (schematic sweep, model on the stored file, spline DCO and shaped DAC word)
   :header-rows: 1

   * - Corner
     - Code
     - Local gain over the secant
     - Bandwidth (MHz)
     - CPU-seconds
   * - tt
     - 531
     - 1.017
     - 2.01
     - 53
   * - ss
     - 613
     - 1.016
     - 1.95
     - 93
   * - ff
     - 564
     - 1.019
     - 2.04
     - 80

With the halved segment unit (``dac_unit.patch`` on a copy of the tree) the
bench at tt reads a local gain of 2.357 and 5.51 MHz with the spline DCO.
With the straight-line DCO and the rounded DAC word, by hand on the netlist,
it read 2.357, 2.547 and 2.128 and 5.17, 5.62 and 5.07 MHz at tt, ss and ff.
