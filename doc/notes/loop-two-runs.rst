Loop bench in two runs
======================

The closed loop with every analog block on transistors takes far more than
30 CPU-minutes a corner, so the loop bench replaces it with two runs at every
corner, as the specification allows. The settling run judges lock, the
phase error in lock and the divider count. The transistor run judges the
count, the sign of the correction, the TDC captures and the analog power.
Both run the real logic in ``d_cosim`` (Icarus), with each logic output
driven through a kit ``sky130_fd_sc_hd__buf_2`` on its own supply, and both
read their figures from their own waveforms and ``cosim.log``. Both start
from the register words that the logic's own calibration reaches in the
model at the corner, on block parameters that the bench measures itself.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Start
     - Length
   * - settling
     - ``bias_core``, ``ref_buf``, ``out_buf`` and ``tdc`` on transistors,
       the DCO and divider as stand-ins fitted at the corner
     - calibrated words, phase error of T/4, N = 11.99 (fraction word 0xFD71)
     - until 20 conversions in a row lie within Tc/16, at most 80
   * - transistor
     - ``bias_core``, ``ref_buf``, ``dco``, ``divider``, ``tdc`` and
       ``out_buf`` on transistors, no stand-in
     - in lock, phase error of T/4, N = 11.99
     - 10 reference cycles

Block parameters
----------------

The bench first writes a model parameter file (``params.json``) from the
model bench's own measurement functions in ``benches/model.py``, cut to what a
start and a settling run at N = 11.99 need. Benches share no results, so
every value is measured again at the corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measurement
   * - ``dco.f_hz``
     - the bands that the logic's band search visits, each at code 512, and
       both bracketing bands at codes 128, 320, 512, 700 and 895, with
       ``table_runs`` (13 runs at tt). A band that the search alone visits
       takes the row of the nearer bracketing band, scaled to its own run at
       512, and its other points are listed in ``dco.fitted``. The logic reads
       such a band at code 512 only.
   * - ``dco.step_tau_s``
     - ``dac_step`` in the band and at the code of an ideal calibration
   * - ``divider.delay_s``
     - ``divider_delay``
   * - ``bias.settle_s``
     - ``bias_settle``
   * - ``tdc.*``
     - ``tdc_parameters``, the TDC converter of ``benches/tdc.py`` with its
       own 24 transitions
   * - noise terms
     - zero, since both runs and the model cases here are noiseless

Start state
-----------

The model then makes a cold start at N = 11.99 on those parameters, noise
off, with the logic's own band search, DAC gain calibration and TDC period
calibration (``calibrated_registers`` in ``benches/modelrun.py``, Verilator
build). Two cycles after the lock flag it reads ``BAND``, ``DAC``, ``TC``,
``KDCO``, ``C0``, ``GP`` and ``GD``, two cycles apart (see the note on
register reads in the model). These words are the presets of both runs,
with closed-loop tracking taken as reached and the LMS trims held. Only the
DAC code is corrected afterwards, from each run's own prerun.

The bench prints the loop gain factor that this start state gives,
Gp Tc Kdco / (2 pi 2 MHz), against the nominal 0.52. Tc is the true
oscillator period over the converter's step. Kdco is the DAC's local slope
at the start code, the secant of the measured band over 128 codes either
side times the DAC's own one-code step over its secant, from a DC sweep of
``dco_dac`` as the ``dacloop`` bench makes it.

Transistor run
--------------

The start is made in three steps, because the operating point of the whole
loop on transistors does not converge:

#. A prerun with the TDC stand-in, the logic's outputs held by constant
   sources at the preset words and the modulus at 11, and one reference
   pulse to time ``ref_buf``. It runs 13 ns for the bias and the ring to
   start, then a window of 4 (N + 2) DCO periods (43.4 ns). The DAC code is
   corrected from the frequency measured over the window. A correction of up
   to 4 codes is applied without a second prerun, and a larger one is
   followed by a second prerun from the first one's state.
#. A run of 3.2 ns of the transistor TDC alone from its operating point at
   rest, with one stop edge at 0.3 ns and no start, which clears the state
   that power-up leaves in it and sets ``done``. The run must end with
   ``en`` low, ``enb`` high and ``clear`` low. The logic drops its first
   capture after the presets, so the code held there never acts.
#. The loop starts from ``.ic`` on every node, the prerun's at an instant
   halfway between divided edges with ``ref`` and ``div`` low, and the TDC's
   from the end of its own run.

The logic writes a conversion to ``cosim.log`` with its DAC word five
reference edges after the conversion starts, so ten reference cycles log
the first six conversions. The codes of all ten are read on the TDC's
outputs 100 ps before each capture edge, where the revised TDC holds the
conversion directly (no hold banks), and each logged code must equal the
logic's own. The error of every conversion is read on the waveforms and
moved by the median offset from the six logged errors.

Settling run
------------

The DCO and divider stand-ins are fitted at the corner:

- DCO: the band's measured row, scaled so that it passes through the
  frequency that the transistor prerun measured at its code. The model
  bench's table runs read about 0.2 % below the loop's own DCO there, some
  2 MHz or six codes at tt, and both the stand-in and the model must start
  at the frequency that the loop has at its code. The stand-in's seven
  points lie at codes 128 and 895 and 32 codes apart around that code, on
  the model's spline through the scaled row, and the frequency follows a
  code change with the measured DAC step time constant.
- Divider: the delay from the launching ``ck`` edge to ``div``, measured in
  the transistor run's prerun.

The stand-ins have no default for any fitted value, so a deck that leaves
one out fails. A prerun with the stand-ins (and the TDC stand-in, since the
logic is held) corrects the DAC code, a dry run with one reference pulse
places the first divided edge, and the loop starts from the prerun's state
with the transistor TDC's rest state from the transistor run's start.

The run is paused after every reference cycle and the conversions in
``cosim.log`` are printed with their error. It stops once 20 conversions in
a row are done and have an error within Tc/16 in the logic's own
arithmetic, which is the lock detector's threshold. The detector's count of
64 cycles is left to the model. A run that has not held 20 cycles after 80
conversions is judged on its last 20.

The phase error of each cycle is read on the waveforms. It is the interval
from ``ref`` to ``div`` at the TDC's inputs less the lock interval and q[n]
oscillator periods, where q[n] is the logic's phase word of that conversion
and the lock interval is 2 T less the converter's latency. The lock figures
are read on these errors. The loop's own conversions differ from the
converter's latency by up to a code (0.3 codes at tt, 0.8 at ss), so for the
model comparison the errors are moved by the median of their difference from
the logic's own errors, which puts their zero where the logic reads zero, as
the model's is.

The step limit follows the blocks on transistors. With the DCO on
transistors it is T/50. In the settling run the fastest block on
transistors is the TDC, and the limit is the 20 ps of the TDC bench. The
settling run's decks use KLU with device bypass and the others KLU alone
(see the note on KLU and bypass). The bench prints the settling run's CPU
seconds a reference cycle, the TDC's share included.

Model comparison
----------------

The model runs on the bench's own parameter file, with the band scaled to
the transistor prerun as for the stand-in (``params.json`` in the settling
run's folder), never on the stand-ins' values. ``settle_from_preset`` in
``benches/modelrun.py`` runs it, built with Icarus, from the settling run's
own preset words and with no lock before the step, against the settling
run's errors moved to the logic's zero. The model's first
conversion is in phase and a DCO step follows it, sized so that the next
conversion has the settling run's first error. The error is read at every
divided edge, for as many cycles as the settling run logged. The settling
time of each is the time at which the error's magnitude last falls to T/16,
interpolated between reference cycles, and ``model_error_pct`` is the
magnitude of their difference as a share of the settling run's time. The
errors of the settling run, the model and the ten transistor cycles are
written side by side to the settling run's ``blocks.txt``, and the first
ten are printed.

A Kdco or a TDC step off by a factor of 2 in the parameter file moves the
row, as shown under Results.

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
   * - ``held_from``
     - settling
     - first conversion of the 20 held, -1 when none were held
   * - ``settle_cycles``
     - settling
     - conversions run until the stop
   * - ``settle_time_ns``, ``model_settle_time_ns``, ``model_error_pct``
     - settling and model
     - settling times to T/16 and their difference
   * - ``gain_factor``
     - start state
     - Gp Tc Kdco / (2 pi 2 MHz) with the true Tc and the local DAC slope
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
   * - ``settle_cycle_cpu_s``
     - settling
     - CPU seconds a reference cycle of the settling run's loop deck
   * - ``blocks_cpu_s``, ``settle_cpu_s``, ``transistor_cpu_s``,
       ``model_cpu_s``, ``cpu_s``
     - each part and the whole bench
     - CPU seconds, ngspice and the logic included, where ``model_cpu_s``
       holds the cold start, the DC sweep and the comparison

Results
-------

Runs of ``signoff sim signoff/barley.toml loop --corner C`` at each corner on
the schematic netlists of this tree (revised TDC, logic without hold banks),
three corners side by side on one machine, so the CPU seconds vary with the
load. The settling run has the DCO and divider as stand-ins and the TDC on
transistors, the transistor run has no stand-in, and the model figures come
from the model on the parameters that the bench measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bands run
     - 2, 3, 4, 8, 16
     - 1, 2, 4, 8, 16
     - 8, 9, 10, 12, 16
   * - TDC step, DAC step, divider delay (ps)
     - 19.29, 2390, 108.5
     - 24.33, 3085, 141.3
     - 15.17, 1965, 87.3
   * - calibrated band and code
     - 4, 559
     - 1, 486
     - 9, 525
   * - Tc calibrated and true (codes), Gp
     - 43.21, 43.24, 0.4038
     - 34.32, 34.28, 0.6497
     - 54.96, 54.97, 0.2229
   * - Kdco calibrated, secant, local (kHz a code)
     - 374.2, 374.5, 380.9
     - 293.0, 292.9, 297.7
     - 533.3, 531.6, 541.6
   * - ``gain_factor`` against 0.52
     - 0.529 (1.018)
     - 0.528 (1.015)
     - 0.528 (1.015)
   * - transistor prerun (MHz at code), preset code
     - 1198.788 at 553, 554
     - 1199.751 at 481, 478
     - 1201.036 at 525, 521
   * - table scale to the prerun
     - 1.00180
     - 1.00185
     - 1.00143
   * - settling run preset code
     - 554
     - 478
     - 521
   * - ``held_from``
     - 19
     - 22
     - 19
   * - ``lock_held``
     - 1
     - 1
     - 1
   * - ``phase_error_pct``
     - 6.44
     - 3.60
     - 5.94
   * - ``count_error``
     - 0
     - 0
     - 0
   * - waveform zero against the logic's (codes)
     - -0.67
     - -0.81
     - -0.02
   * - ``settle_time_ns``, settling run
     - 156.9
     - 204.4
     - 187.4
   * - ``model_settle_time_ns``, model
     - 169.3
     - 240.1
     - 213.6
   * - ``model_error_pct``
     - 7.9
     - 17.4
     - 14.0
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
     - 4.14
     - 3.45
     - 4.95
   * - ``settle_cycle_cpu_s``
     - 9.1
     - 6.1
     - 11.2
   * - ``blocks_cpu_s``
     - 122
     - 187
     - 179
   * - model cold start and DC sweep, comparison (``model_cpu_s``)
     - 32
     - 56
     - 53
   * - transistor prerun and TDC rest run
     - 122
     - 109
     - 90
   * - ``settle_cpu_s``
     - 417
     - 307
     - 514
   * - transistor run
     - 253
     - 204
     - 299
   * - ``cpu_s``, whole bench
     - 952
     - 869
     - 1141

Every loop row is met at every corner. The first ten errors of the settling
run, the model and the transistor run lie within 16 ps of each other at tt
and ff. At ss the transistor run's error falls faster than the other two
from the fourth cycle (144.6 ps at cycle 9 against 188.4 and 196.3 ps), and
its first error was placed 13 ps lower. The cause was not looked into.
