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

#. A prerun of 40 ns with the TDC stand-in, the logic's outputs held by
   constant sources at the preset words and the modulus at 11, and one
   reference pulse to time ``ref_buf``. The DAC code is corrected from the
   frequency measured over the last 27 ns. A correction of up to 4 codes is
   applied without a second prerun, because the DAC settles such a step
   within a reference cycle.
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
  codes 0, 128, 512, 895 and 1023 with the oscillator bench's ``tuning``, and
  Kdco from codes 128 either side of the predicted code. The preset code is
  placed between those two codes.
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
the stand-in's buffered code bits. ``benches/modelrun.py`` runs the model
from the same presets with the settling run's own first error as a phase step,
for as many cycles as the settling run logged. The settling time of each is
the time at which |error| last falls to T/16, interpolated between reference
cycles, and ``model_error_pct`` is the magnitude of their difference as a
share of the settling run's time.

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
       ask for, and the mean |error| of the last three conversions lies at
       least 1 code below that of the first three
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

Runs of ``signoff sim signoff/barley.toml loop`` at each corner with the
sequencer logic, the TDC converter's fit and the trims held, on the
schematic netlists. The settling run has the DCO, divider and TDC as
stand-ins. The model figures come from the model comparison made on each
settling run's own errors and fit. CPU seconds were taken while the machine
ran about twelve other simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - held from conversion
     - 22
     - 16
     - 17
   * - ``lock_held``
     - 1
     - 1
     - 1
   * - ``phase_error_pct``
     - 5.15
     - 6.73
     - 5.18
   * - ``count_error``
     - 0
     - 0
     - 0
   * - largest waveform error against the logic's (codes)
     - 0.59
     - 0.93
     - 0.73
   * - ``settle_time_ns``, settling run
     - 205.2
     - 165.2
     - 166.2
   * - ``model_settle_time_ns``, model
     - 153.2
     - 146.6
     - 167.9
   * - ``model_error_pct``
     - 25.3
     - 11.3
     - 1.0
   * - ``blocks_cpu_s`` (DCO table and TDC converter)
     - 658
     - 685
     - 804
   * - transistor prerun and TDC rest run (CPU-s)
     - 232
     - 257
     - 316
   * - ``settle_cpu_s``
     - 479
     - 394
     - 430
   * - model comparison, Verilator build included (CPU-s)
     - 50
     - 48
     - 50

At tt the band is 3, the code placed from the gain codes 328 and 326 after
the transistor prerun (1199.95 MHz at 328), Kdco 461.5 kHz a code, the TDC
step 17.58 ps with a latency of -38.84 codes (mean) and Tc 47.4 codes. The
TDC converter's comb measurement costs about 400 CPU-s more a corner than
the crossing-time measurement it replaced.

The transistor runs of these three bench runs did not finish. Under that
load the whole bench took more than an hour of wall time, and signoff ended
each run at its bench time-out, then 60 minutes (now 100 again), with no
figure recorded. At ss the transistor run had logged its first two
conversions: errors of +8.10 and +7.68 codes for a placed step of T/4 (9.2
codes at Tc 37.0), with the DAC word at 386 against the preset 381.
``count_error``, ``correction_ok``, ``code_check_errors`` and
``analog_power_mw`` of the transistor run are therefore not measured with
this bench at any corner.
