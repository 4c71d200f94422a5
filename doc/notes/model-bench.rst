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
and the bench exits non-zero when a simulation, a fit or the model fails,
or when a model figure has no value (a case that never locks). The figures
that do have values are printed first.

The TDC runs beside the other measurements, which take one ngspice at a
time, so the bench never holds more than two simulators.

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
2, 4, 8 and 16) at codes 0, 512 and 1023, which is 29 runs. A band's period
is that of band 0 plus (1 - r) C + r C² times the step from band 0 to band
31, where C is the sum of its bits' capacitances, scaled so that the five
add up to one. At each bit code, r and the five capacitances are solved so
that every single bit and the full bank are met exactly, and both are
interpolated linearly in code in between. The bank is not quite additive
(at tt the single bits add up to 0.95 to 0.98 of the full step, and r is
0.03 to 0.08), and scaling the single bits' shares to one instead left an
error of 0.9% at the held-out runs, with kinks in the bit bands' rows where
runs and fitted points meet. Fitted points are listed in ``dco.fitted``.

The fit is checked against two held-out runs at codes 320 and 700 in the
band for 1200 MHz (or the nearest band that was not run).
``dco_fit_error_pct`` is the larger error of the fit against those runs, in
percent, and the held-out runs then replace their fitted points. The band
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

The TDC parameters come from the tdc bench's converter measurement
(``tdc.converter``), a comb of stops around each transition read at the
comparators, with the stop tree and counters in place. ``transitions_s``
holds the interval at which each position of one ring period begins, so
every comparator's own offset and sampling instant count. The latency
follows the convention of the TDC stand-in and the model: a conversion
reads the interval plus ``latency_s``, over the step, rounded down.
``range_s`` is the longest interval before the 5-bit counters wrap, 768
steps less the latency.

``tdc.noise_s`` is an estimate, not a simulation. The kT/C noise of the two
nodes that a comparator compares (50 fF, the MIM on every phase node) is
doubled in power for the comparator's own input pair and divided by the
slope of the node pair, taken as vdd over four steps.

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

Results
-------

Block figures from ``signoff sim signoff/barley.toml model --corner tt``, on
the schematics with junction areas and estimated wire loads, with the
revised DCO (CTAT bias, thermometer DAC). The parameter file of this run is
kept as ``tests/cases/blocks/params_tt_schematic.json``. The noise figures
are estimates from simulated sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - band and code for 1200 MHz
     - 4, 606
   * - ``kdco_khz_per_code``
     - 382
   * - ``dco_fit_error_pct`` (held-out band 5, codes 320 and 700)
     - 0.38
   * - ``dco_period_jitter_fs`` (estimate)
     - 406
   * - ``dco_flicker_corner_mhz`` (estimate)
     - 1.69
   * - ``dco_isf_peak_ps_per_fc``
     - 2.65
   * - ``dac_freq_noise_hz2_per_hz`` (estimate)
     - 329
   * - ``dac_freq_flicker_hz2`` (estimate)
     - 5.3e10
   * - ``dco_step_tau_ps``
     - 2010
   * - ``divider_delay_ps``
     - 108.5
   * - ``bias_settle_us``
     - 2.49
   * - ``tdc_step_ps``
     - 17.58
   * - ``tdc_latency_ps``
     - -674
   * - ``measure_cpu_s``
     - 1774

The same run gave these model figures from that parameter file (model,
parameters from the schematic). The whole bench took 1905 CPU-seconds, of
which the model took 131.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - ``bandwidth_mhz`` (worst of N = 6.02 and 11.99)
     - 1.5 to 2.5
     - 5.72 (2.40 at N = 11.99)
   * - ``peaking_db``
     - at most 2
     - 4.84 (1.20 at N = 11.99)
   * - ``jitter_ps`` (estimate)
     - at most 12
     - 12.68
   * - ``spur_dbc``
     - at most -35
     - -21.5
   * - ``relock_us``
     - at most 5
     - no value (the model's relock case stopped with an empty error record)
   * - ``cold_locks``
     -
     - 4 of 4

The measurements take about 30 CPU-minutes at tt against the 7 planned (see
the note on the model bench's CPU time), so ss and ff have not been run with
the revised DCO.
