Loop bench in two runs
======================

The closed loop on transistors takes far more than 30 CPU-minutes a corner,
so the loop bench replaces it with two runs at every corner, as the
specification allows. The settling run judges lock and the phase error in
lock. The transistor run judges the divider count, the sign of the correction,
the TDC captures and the analog power. Both run the real logic in
``d_cosim`` (Icarus), with each logic output driven through a kit
``sky130_fd_sc_hd__buf_2`` on its own supply, and both read their figures
from their own waveforms and ``cosim.log``.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Start
     - Length
     - Figures
   * - settling
     - ``bias_core``, ``ref_buf`` and ``out_buf`` on transistors, the DCO,
       divider and TDC as stand-ins fitted at the corner
     - preset codes, phase error of T/4, N = 11.99 (fraction word 0xFD71)
     - 150 reference cycles
     - ``lock_held``, ``phase_error_pct``, ``settle_cpu_s``
   * - transistor
     - ``bias_core``, ``ref_buf``, ``dco``, ``divider``, ``tdc`` and
       ``out_buf`` on transistors, no stand-in
     - in lock, phase step of T/8, N = 11.99
     - the first conversion, which is discarded, and 10 more
     - ``count_error``, ``correction_ok``, ``code_check_errors``,
       ``analog_power_mw``, ``transistor_cpu_s``

``cpu_s`` is the whole bench, with the block measurements, and ``mode`` is 2
for this scheme.

The settling run uses the TDC stand-in as well as the oscillator and divider
stand-ins. The transistor TDC alone costs about 54 CPU-s a reference cycle
(about 1175 devices), so 150 cycles would take about 2.3 CPU-hours. The
transistor run at tt took 1448 CPU-s for its preruns and about 12 reference
cycles, so 150 cycles with every block on transistors would take more than
3 CPU-hours. The whole bench took 2330 CPU-s at tt on a loaded machine, above
the aim of 30 minutes a corner.

Fitting the stand-ins
---------------------

Every fit is made at the bench's own corner before the runs:

- DCO: the band is found as the logic finds it (a binary search at mid-code,
  then the better of the two bracketing bands), its tuning table is taken at
  codes 0, 128, 512, 895 and 1023 with the oscillator bench's ``tuning``, and
  Kdco from codes 128 either side of the predicted code.
- TDC: step, latency and dither step from the TDC bench's ``tdc_step``. The
  bench gives the latency of a rounding down, and the stand-in uses the mean,
  half a code lower.
- Divider: the delay from the launching ``ck`` edge to ``div``, measured in
  the transistor run's prerun.

In the settling run the preset code is then corrected from the stand-in's
frequency in a prerun, as in the transistor run.

Start of the transistor run
---------------------------

The operating point of the whole loop on transistors fails gmin and source
stepping and falls back to a transient operating point of 7 to 17 minutes. The
TDC is the block that breaks it: with the TDC stand-in in place, the operating
point of the other blocks converges by gmin stepping with the ring's start
voltages of the oscillator bench. The start is therefore made in three steps:

#. A prerun of 40 ns with the TDC stand-in, the logic's outputs held by
   constant sources at the preset words and the modulus at 11, and one
   reference pulse to time ``ref_buf``. The DAC code is corrected from the
   frequency measured over the last 27 ns, and the prerun is repeated from its
   own state until the correction is zero (at most twice).
#. An operating point of the TDC alone at rest (start, stop, dither and bank
   low), which converges.
#. The run starts from ``.ic`` on every node, the prerun's at an instant
   halfway between divided edges with ``ref`` and ``div`` low, and the TDC's
   from its rest state.

The first reference edge is placed so that the first interval is the lock
point plus T/8, where the lock point is 2 T less the TDC latency. A start from
``uic`` at zero volts was tried and dropped, because ``bias_core`` had not
started 60 ns later (``ibias`` at 0.07 V).

The state of the TDC after power-up is undefined (see the TDC design note),
so the first conversion is discarded. At tt it read 75 where the waveform
interval gives 100, about one ring period (24 codes) low. The logic acts on it, so the DAC sits
8 codes low for one cycle and the error of the next conversions is about 5
codes instead of 6.

Correction check
----------------

``correction_ok`` is 1 when the 10 conversions after the discarded one are
all done, the first has an error of the step's sign (positive, a late divided
edge) and at least 2 codes, every error of at least 2 codes finds the DAC word
on the side of the preset code that its sign asks for (higher for a positive
error), and the mean magnitude of the last three errors lies at least 1 code
below that of the first three. The proportional path moves the DAC by about
0.42 codes a code of error, so a step of T/8 (about 6 codes) moves it by 2 to
3 codes.

Results
-------

Schematic (transistors) for every block of the transistor run, stand-ins for
the DCO, divider and TDC in the settling run, as in the table above. Runs of
``signoff sim signoff/barley.toml loop`` at tt and ss with the DCO netlist
after the fix of its bank plates. CPU seconds were taken while the machine ran
about ten other ngspice processes. A run of the transistor part alone at tt
under lighter load took 975 CPU-s with the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss
   * - ``lock_held``
     - settling
     - 1
     - 1
   * - ``phase_error_pct``
     - settling
     - 0.63
     - 1.20
   * - ``count_error``
     - transistor
     - 0
     - 0
   * - ``correction_ok``
     - transistor
     - 1
     - 0
   * - ``code_check_errors``
     - transistor
     - 0
     - 0
   * - ``analog_power_mw``
     - transistor
     - 4.67
     - 4.19
   * - ``settle_cpu_s``
     - settling
     - 689
     - 551
   * - ``transistor_cpu_s``
     - transistor
     - 1448
     - 1166
   * - ``cpu_s``
     - whole bench
     - 2330
     - 1887

At tt the band is 3, the preset code 335 from the table and 326 after the
transistor prerun (1199.06 MHz), Kdco 462 kHz a code, the TDC step 17.58 ps
and Tc 47.4 codes. After the discarded conversion the error of the transistor
run fell from 5.1 to 2.6 codes over 10 cycles with the DAC 1 to 2 codes above
the preset code, and the divider counted the words 11, 13 and then 12 in
every interval without a miss.

At ss the DAC stayed on the right side of the preset code through the run,
but the error fell by only 0.7 codes from the first three conversions to the
last three, short of the 1 code asked, because the discarded first conversion
kicked the DAC (see the note on the first TDC conversion).

The ff run was stopped in its settling run at cycle 100. By then the error had
fallen from 16.1 codes to between -0.8 and -3.0 codes (Tc is 63 codes at ff)
and stayed there from cycle 30 on, about the 2-code threshold of the lock
detector, which had not yet asserted.
