Loop bench in two runs
======================

The closed loop on transistors takes far more than 30 CPU-minutes a corner,
so the loop bench replaces it with two runs at every corner, as the
specification allows. The settling run judges lock, the phase error in lock
and the divider count. The transistor run judges the count, the sign of the
correction, the TDC captures and the analog power. Both run the real logic in
``d_cosim`` (Icarus), with each logic output driven through a kit
``sky130_fd_sc_hd__buf_2`` on its own supply, and both read their figures
from their own waveforms and ``cosim.log``. The logic starts from the
register presets of ``benches/meas/presets.py``, which put its sequencer
straight into closed-loop tracking with frequency lock taken as reached.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Start
     - Length
   * - settling
     - ``bias_core``, ``ref_buf`` and ``out_buf`` on transistors, the DCO,
       divider and TDC as stand-ins fitted at the corner
     - preset codes, phase error of T/4, N = 11.99 (fraction word 0xFD71)
     - until 20 conversions in a row lie within Tc/16, at most 80
   * - transistor
     - ``bias_core``, ``ref_buf``, ``dco``, ``divider``, ``tdc`` and
       ``out_buf`` on transistors, no stand-in
     - in lock, phase error of T/4, N = 11.99
     - 10 reference cycles

Settling run
------------

The run is paused after every reference cycle and the conversions in
``cosim.log`` are printed with their error. It stops once 20 conversions in a
row are done and have an error within Tc/16 in the logic's own arithmetic,
which is the lock detector's threshold. The detector's count of 64 cycles is
left to the model. A run that has not held 20 cycles after 80 conversions is
judged on its last 20.

The phase error of each cycle is read on the waveforms. It is the interval
from ``ref`` to ``div`` at the TDC's inputs less the lock interval and q[n]
oscillator periods, where q[n] is the logic's phase word of that conversion
and the lock interval is the one at which the TDC stand-in gives 2 Tc. At tt
it agrees with the logic's error within 0.6 codes over the run.

Transistor run
--------------

The logic writes a conversion to ``cosim.log`` together with its DAC word,
five reference edges after the conversion starts, so ten reference cycles
log the first six conversions. The codes of all ten are read on the TDC's
outputs 100 ps before each capture edge, and each of the six logged codes must
equal the logic's own. The error of every conversion is read on the waveforms
(interval less q[n] periods, with q[n] carried on from the logic's first
phase word by the modulus words on the ``mod`` nets) and moved by the median
offset from the six logged errors.

The start is made in three steps, because the operating point of the whole
loop on transistors does not converge:

#. A prerun with the TDC stand-in, the logic's outputs held by constant
   sources at the preset words and the modulus at 11, and one reference
   pulse to time ``ref_buf``. It runs 13 ns for the bias and the ring to
   start, then a window of 4 (N + 2) DCO periods (43.4 ns), which holds at
   least three divided edges at any phase. The DAC code is corrected from
   the frequency measured over the window. A correction of up to 4 codes is
   applied without a second prerun, because the DAC settles such a step
   within a reference cycle. A larger one is followed by a second prerun
   from the first one's state, 5 ns and then the same window.
#. A run of 3.2 ns of the TDC alone, from its operating point at rest, with
   one stop edge and no start. The stop clears the state that power-up leaves
   in the TDC (see the note on the first conversion).
#. The loop starts from ``.ic`` on every node, the prerun's at an instant
   halfway between divided edges with ``ref`` and ``div`` low, and the TDC's
   from the end of its own run.

Fitting the stand-ins
---------------------

Every fit is made at the bench's own corner before the runs:

- DCO: the band is found as the logic finds it (a binary search at mid-code,
  then the better of the two bracketing bands), its tuning table is taken at
  codes 128, 512 and 895 with the oscillator bench's ``tuning``, and Kdco
  from codes 128 either side of the predicted code. The preset code is placed
  between those two codes. The search's own mid-code points are reused in the
  table. Codes 0 and 1023 are not run, because every code that the band
  choice accepts (320 to 700) lies between 128 and 895, and neither the band
  choice nor the stand-in's frequency in that span depends on them.
  The stand-in's table has five codes: 128 and 895, the two Kdco codes, and
  the code of the transistor run's last prerun with the frequency that
  prerun read. At ss that prerun read 1199.737 MHz at code 481, 5.5 MHz
  (19 codes) above the straight line between the Kdco codes 364 and 620, so
  without its point the stand-in would lock far from the transistor DCO's
  code. Code 512 is left out of the stand-in, because for any accepted code
  a Kdco code or the prerun's code lies within 64 codes of it.
- TDC: step, latency and dither step from the TDC bench. The bench gives the
  latency of a rounding down, and the stand-in's ``tdc_latency`` is the
  latency of the mean, half a code lower.
- Divider: the delay from the launching ``ck`` edge to ``div``, measured in
  the transistor run's prerun.

The stand-ins have no default for any fitted value, so a deck that leaves one
out fails.

Model comparison
----------------

The stand-ins' fitted values are written as a model parameter file for the
chosen band (``params.json`` in the settling run's folder). The model has no
noise, as the stand-ins have none, and its DAC time constant is the 50 ps of
the stand-in's buffered code bits. ``settle_from_preset`` in
``benches/modelrun.py`` runs the model, built with Icarus, from the settling
run's own preset words, so at the same DAC code and with the same frequency
left at it, and with no lock before the step. The model's first conversion
is in phase and a DCO step follows it, sized so that the next conversion has
the settling run's first error. The error is read at every divided edge, for
as many cycles as the settling run logged. The settling time of each is the
time at which the error's magnitude last falls to T/16, interpolated between
reference cycles, and ``model_error_pct`` is the magnitude of their
difference as a share of the settling run's time (see the note on the model
against the settling run).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - ``lock_held``
     - settling
     - 1 when 20 conversions in a row were within Tc/16 with no slip and no
       missing stop
   * - ``phase_error_pct``
     - settling
     - largest phase error over those 20 cycles, as a share of T
   * - ``count_error``
     - settling
     - oscillator cycles counted less the modulus words over those cycles
   * - ``settle_cycles``
     - settling
     - conversions run until the stop
   * - ``settle_time_ns``, ``model_settle_time_ns``, ``model_error_pct``
     - settling and model
     - settling times to T/16 and their difference
   * - ``transistor_count_error``
     - transistor
     - oscillator cycles counted less the modulus words over the run
   * - ``correction_ok``
     - transistor
     - 1 when the first error has the step's sign and at least 2 codes, the
       DAC words of the logged conversions lie on the side that their errors
       ask for, and the mean error magnitude of the last three conversions
       lies at least 1 code below that of the first three
   * - ``code_check_errors``
     - transistor
     - conversions whose code is not done, differs from the logic's capture,
       or lies more than a code from the interval on the waveforms
   * - ``analog_power_mw``
     - transistor
     - mean power of ``vdd_ana`` over the run
   * - ``settle_cpu_s``, ``transistor_cpu_s``, ``blocks_cpu_s``,
       ``model_cpu_s``, ``cpu_s``
     - each run and the whole bench
     - CPU seconds, ngspice and the logic included

Results
-------

Runs of ``signoff sim signoff/barley.toml loop --corner C -j 1 --samples 0``
at each corner on the schematic netlists, with the sequencer logic, the TDC
converter's fit and the trims held. The settling run has the DCO, divider
and TDC as stand-ins, and the model figures come from the model comparison
on each settling run. CPU seconds were taken while the machine ran other
simulations on every core, so they vary by a tenth or more with the load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, code placed from the gain codes
     - 4, 577
     - 1, 501
     - 9, 536
   * - Kdco (kHz a code)
     - 365.2
     - 286.1
     - 531.9
   * - last transistor prerun (MHz), preset code
     - 1198.767, 554
     - 1199.744, 478
     - 1198.853, 521
   * - settling run preset code
     - 578
     - 495
     - 532
   * - held from conversion
     - 26
     - 13
     - 20
   * - ``lock_held``
     - 1
     - 1
     - 1
   * - ``phase_error_pct``
     - 5.65
     - 6.51
     - 5.98
   * - ``count_error``
     - 0
     - 0
     - 0
   * - largest waveform error against the logic's (codes)
     - 0.60
     - 0.77
     - 0.76
   * - ``settle_time_ns``, settling run
     - 248.5
     - 131.5
     - 197.0
   * - ``model_settle_time_ns``, model
     - 262.7
     - 145.5
     - 203.2
   * - ``model_error_pct``
     - 5.7
     - 10.7
     - 3.1
   * - ``transistor_count_error``
     - 0
     - 0
     - 0
   * - ``correction_ok``
     - 1
     - 1
     - 1
   * - ``code_check_errors``
     - 0
     - 0
     - 0
   * - ``analog_power_mw``
     - 4.97
     - 4.21
     - 5.97
   * - ``blocks_cpu_s``
     - 355
     - 446
     - 832
   * - transistor preruns and TDC rest run (CPU-s)
     - 604
     - 476
     - 915
   * - ``settle_cpu_s``
     - 290
     - 220
     - 383
   * - transistor run (CPU-s)
     - 1482
     - 1212
     - 1945
   * - ``model_cpu_s``
     - 0.4
     - 0.3
     - 0.3
   * - ``cpu_s``, whole bench
     - 2741
     - 2363
     - 4088

Every loop row is met at every corner. The settling run at tt held from the
same conversion with the same largest error as before the prerun window was
lengthened. At ss the stand-in prerun's frequency at code 495 came out
1199.060 MHz over the longer window against 1199.095 MHz before, so the
settling run started from a slightly different state and its largest error
is 6.51% of T against 6.28%.
