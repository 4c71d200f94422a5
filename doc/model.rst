Real-number model
=================

The model is the real logic (``barley_core`` and everything below it in
``rtl``) closed around real-number models of the DCO, the divider and the
TDC. The block models are in ``model``, and ``barley_model_tb`` joins them,
drives the reference and the register bus, and checks the assertions. The
model builds in Verilator 5.046 (``--binary --timing --timescale 1ps/1fs``) for the long runs and
in Icarus 13 for a check. ``benches/modelrun.py`` builds it, writes the cases
and reduces the logs to figures, and ``benches/meas/model.py`` holds the
spectral arithmetic.

Every value comes from the model parameter file of one corner, which the model
bench makes from the block benches at that corner. A value that a case needs
and the file lacks stops that case. Every noise source uses ``$dist_normal``
from a fixed seed, so a run repeats exactly on the same simulator (Verilator
and Icarus draw different sequences from the same seed).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Behaviour
   * - DCO
     - ``barley_dco_model.sv``
     - Frequency from the band's row of the tuning table, on a natural cubic
       spline through the table's codes, so that its slope has no step at a
       table code. The frequency follows a code step with
       the time constant ``step_tau_s``. Each period takes the device noise
       below. The output ``ck`` is a stream of edges.
   * - divider
     - ``barley_divider_model.sv``
     - Counts rising DCO edges. The divided edge (``div``, both the TDC stop
       and ``clk_div``) rises ``delay_s`` after the DCO edge that ends the
       count. The modulus ``mod`` is taken at the third DCO edge after a
       divided edge and ends the next count.
   * - TDC
     - ``barley_tdc_model.sv``
     - Starts at the reference edge, delayed by ``dith`` dither steps, and
       stops at the next divided edge. Gives the same words and output
       timing as the transistor TDC (below).

A conversion of interval ``t`` with dither word ``d`` reads the ring time
``u = t + latency_s - d * dither_step_s``, plus comparator noise. The lap
``m`` and position ``p`` are found from the position edges ``p * step_s +
inl[p]`` of one ring period of ``24 * step_s``, where ``inl`` is
``transitions_s`` less its fitted slope and its mean. For a linear line the code
``24 m + p`` is ``floor(u / step_s)``, so code 0 begins at the interval
``-latency_s``.

.. list-table::
   :header-rows: 1

   * - Output
     - Value
   * - ``fine[k]``
     - 1 where ``(p - k) mod 24 < 12``, so ``barley_tdc_decode`` reads ``p``
   * - ``coarse_a``
     - ``m + 1`` modulo 32
   * - ``coarse_b``
     - ``m`` for ``p < 12``, ``m + 1`` otherwise, modulo 32
   * - ``done``
     - set with the other outputs, cleared with the counters
   * - timing
     - The outputs change 1.0 ns after the stop. The counters and ``done``
       clear 0.3 ns after the next start edge, after the logic has captured
       them on that edge, and ``fine`` holds until the next stop's outputs.
   * - rest state
     - a conversion whose ``u`` is negative writes position 23 with both
       counters clear

A start that finds the previous conversion without its stop counts a missing
stop, and the capture on that start reads ``done`` low.

Parameters
----------

The runner takes the JSON parameter file of the corner and writes it for the
testbench as one key a line. Every key below is required except
``dco.curve``.

.. list-table::
   :header-rows: 1

   * - Key
     - Use in the model
   * - ``dco.bands``, ``dco.codes``, ``dco.f_hz``
     - Tuning table. A band that the sequencer selects and the table lacks
       stops the run, and so does a row whose spline does not rise at every
       table code.
   * - ``dco.curve``
     - ``spline`` (the default) or ``straight``, for straight lines between the
       table's codes as the loop bench's DCO stand-in draws them
   * - ``dco.step_tau_s``
     - first-order settling of the frequency after a code step
   * - ``dco.period_jitter_s``
     - white period jitter, one normal draw a period
   * - ``dco.flicker_corner_hz``
     - flicker frequency noise, equal to the white part at this offset
   * - ``dco.dac_freq_noise_hz2_per_hz``
     - one-sided PSD of white frequency noise from the DAC
   * - ``divider.delay_s``
     - DCO edge to the divided edge
   * - ``tdc.step_s``, ``tdc.latency_s``, ``tdc.dither_step_s``
     - conversion as above
   * - ``tdc.transitions_s``
     - shape of the position edges within a ring period (24 values)
   * - ``tdc.noise_s``
     - rms comparator noise a conversion
   * - ``tdc.range_s``
     - intervals above it are counted
   * - ``bias.settle_s``
     - the DCO starts this long after reset release

``tests/cases/model/params_tt.json`` is an example file for tt. Its tuning
table is a stand-in fitted to the README's tt results, its TDC step and
latency are the tdc bench's, and its noise figures are placeholders. It serves
the tests and ``make model``, and it is not a corner's measurement.

Testbench
---------

The reference is an ideal 100 MHz clock. Bus inputs change on its falling
edge, and ``rst_n`` is released at the second reference cycle. A case file
holds one command a line, with the reference cycle at which it acts.

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``write A D``, ``read A``
     - One bus access. Read data is logged a cycle later.
   * - ``preset``
     - load ``presets.txt`` (the words of ``benches/meas/presets.py``) as the
       cosimulation wrapper does, start in closed-loop tracking and place the
       first divided edge at its lock point
   * - ``wait_lock L``
     - Hold the later commands until lock, or fail after ``L`` cycles or on a
       calibration failure. Later cycles count from the lock.
   * - ``ref_step S``, ``dco_step S``
     - delay every later reference or DCO edge by ``S`` seconds
   * - ``dac_gain G``
     - scale the DAC's frequency slope by ``G`` about the code in use
   * - ``drift H``
     - move the whole tuning table by ``H`` Hz every reference cycle
   * - ``noise SOURCE 0|1``, ``seed N``, ``nonlinear 0|1``
     - noise sources, their seed, and the TDC's position edges from
       ``transitions_s`` or evenly spaced
   * - ``target N``, ``record 0|1``
     - ratio for the phase record, and phase samples on or off
   * - ``tc_check A limit``
     - on the first lock, read ``TC`` at ``A`` and check it
   * - ``finish``
     - end the run

The DCO phase is sampled four times a reference period at nominal instants,
an eighth of a period after the reference edges, less the phase of an ideal
DCO at N times the reference. One sample a cycle goes to the log with lock,
band, DAC code, the count of missing stops and the last TDC interval.

Assertions
----------

A failed assertion is logged with its cycle and counted. It does not stop the
run, and the runner reports the count.

.. list-table::
   :header-rows: 1

   * - Name
     - Fails when
   * - ``hold_window``
     - in lock, a reference edge captures a conversion whose stop came less
       than 1.0 ns before it, while the outputs are still changing (captures
       outside lock are only counted)
   * - ``tc_error``
     - on the first lock, ``TC`` differs from the DCO period over
       ``tdc.step_s`` by more than 0.5%
   * - ``dac_rail``
     - in lock, ``dac`` is 0 or 1023
   * - ``missing_stop``
     - in lock, a conversion has no stop
   * - ``no_lock``
     - ``wait_lock`` runs out of cycles

Noise sources
-------------

.. list-table::
   :header-rows: 1

   * - Source
     - Model
   * - DCO white noise
     - a normal draw of ``period_jitter_s`` added to every period
   * - DCO flicker noise
     - 15 octave-spaced first-order sources (1 kHz to 16 MHz) of fractional
       frequency, summed to a 1/f spectrum that meets the white part at
       ``flicker_corner_hz``
   * - DAC noise
     - white frequency noise of ``dac_freq_noise_hz2_per_hz``, one draw a
       period
   * - comparator noise
     - a normal draw of ``noise_s`` added to every TDC interval

TDC quantisation and nonlinearity, the DAC code step and the cancellation
residue need no source, because the logic and the block models produce them.
Every jitter figure is an estimate from simulated sensitivities and device
noise, since the block figures come from ``.noise`` and the impulse
sensitivity function and ngspice has no periodic noise analysis.

Cases and figures
-----------------

``figures(params, folder)`` runs every case below at the corner of the
parameter file, each from reset through the sequencer, and builds the model
into ``folder`` when it is not built. ``short_figures`` runs the bandwidth
case and the relock case with the DAC unscaled. ``bandwidth`` takes a DAC
gain as well, applied 100 cycles after lock, which the ``dacloop`` bench
uses. A case whose wait for lock ends on the time-out counts as no lock, even
though the testbench logs the end of the wait as it does for a lock.
``settle(params, presets, phase_step_s, cycles, folder)`` starts from the
presets, holds lock for 400 cycles, steps the DCO phase and returns the phase
error of each following reference cycle in seconds, with the mean of the 20
cycles before the step taken off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case
   * - ``lock_us_6p02``, ``lock_us_6p99``, ``lock_us_11p02``,
       ``lock_us_11p99``, ``cold_locks``
     - cold start from reset with all noise on, time from reset release to
       the lock flag, and the number of starts that lock and hold it
   * - ``bandwidth_mhz``, ``peaking_db`` (and each point's own figure)
     - At N = 11.99 and 6.02, four reference steps of half a DCO period,
       alternately up and down, 500 cycles apart, with the background trims
       frozen. The averaged step response gives the closed-loop transfer, and
       the rows take the point farther from 2 MHz and the larger peaking.
   * - ``jitter_ps``, ``jitter_deterministic_ps``
     - 400 us of phase at N = 11.99, from 400 cycles after lock, with every
       noise source on and with none, as a Hann PSD integrated from 10 kHz to
       50 MHz
   * - ``jitter_dco_ps``, ``jitter_dac_ps``, ``jitter_tdc_ps``,
       ``jitter_dac_step_ps``, ``jitter_cancel_ps``
     - Each source's noise through the measured transfer (1 - H for the DCO
       and DAC, H for the TDC), integrated over the same band. The DAC step
       and the cancellation residue are taken as white before their shaping,
       which is 1 - z^-1 for both, plus the white bits below the six that
       each DAC word hands on.
   * - ``spur_dbc``, ``spur_fraction``
     - worst tone from 20 kHz to 50 MHz (flat-top window, 400 us, no random
       noise) over N = 11 plus 2^-12, 1/2 - 2^-12, 1/2 + 2^-12, 1 - 2^-12,
       0.2 and 0.37
   * - ``spur_no_inl_dbc``, ``spur_no_dither_dbc``
     - the same over the three fractions near 0, 1/2 and 1, with the INL table
       or the start dither off
   * - ``spur_FRACTION_dbc``, ``spur_noinl_FRACTION_dbc``,
       ``spur_nodither_FRACTION_dbc``
     - each case's own tone. A case that never locks has no value, and
       neither has the worst over its set, but the other cases still run.
   * - ``relock_us``, ``relock_failures`` (and each step's own figure)
     - A fraction step of 1, 50 and 100 MHz up and down from lock, from
       half the step below mid-code to half above it (or the reverse) in the
       highest band that holds the step between codes 128 and 895, with the
       DAC's gain scaled by 1, 0.9 and 1.1. At ss no band holds 100 MHz
       either side of mid-code within those codes, which a common start at
       mid-code needed. The time runs
       from the write until the phase stays within T / 16 to the end of a
       12 us segment, and lock must be set at its end. A step that does not
       relock leaves ``relock_us`` without a value.
   * - ``tc_error_pct``, ``assertions``, ``model_cpu_s``
     - Tc error at the first lock of the 11.99 bandwidth case, failed
       assertions over every case, and simulator CPU time

Results
-------

From ``make model`` (``benches/modelrun.py`` on the example tt parameter file,
Verilator), model, at the RTL of this tree, with the TDC captured without hold
banks. The example file's rows are straight, so the spline DCO follows them
as the straight-line one did. The same run on the tree before that change gave
the same figures except a few of the spur and 100 MHz relock cases (worst spur
-45.7 dBc, ``relock_us`` 3.88). A capture now needs its stop 1.0 ns ahead
rather than 0.6 ns, so a few more conversions of the open-loop calibration and
of the large relock steps read as missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - ``lock_us_6p02`` / ``6p99`` / ``11p02`` / ``11p99``
     -
     - 612.1 / 612.1 / 610.4 / 611.2 (all four hold lock)
   * - ``bandwidth_mhz`` (N = 11.99, 6.02)
     - 1.5 to 2.5
     - 1.88, 1.85
   * - ``peaking_db`` (N = 11.99, 6.02)
     - at most 2
     - 0.87, 0.87
   * - ``tc_error_pct`` at the first lock (N = 11.99)
     - 0.5 (assertion)
     - -0.01
   * - ``jitter_ps``, estimate
     - at most 12
     - 7.37, of which 2.00 with no random source
   * - ``jitter_dco_ps`` / ``dac`` / ``tdc`` / ``dac_step`` / ``cancel``, estimates
     -
     - 3.56 / 6.19 / 1.18 / 0.73 / 0.001
   * - ``spur_dbc`` (worst at 11.5 - 2^-12)
     - at most -35
     - -45.6
   * - ``spur_no_inl_dbc``, ``spur_no_dither_dbc``
     -
     - -36.2, -46.3
   * - ``relock_us``
     - at most 5
     - 3.84, every one of the 18 steps relocks (1.64 to 1.66 for 1 MHz
       steps, 2.23 to 2.33 for 50 and 100 MHz with the DAC unscaled, up to
       3.84 with its gain at 0.9 or 1.1)
   * - ``assertions``
     -
     - 0
   * - ``model_cpu_s``
     -
     - 64, and about 25 for the Verilator build

.. list-table:: Worst tone of each spur case (dBc)
   :header-rows: 1

   * - N - 11
     - INL table and dither on
     - INL table off
     - dither off
   * - 2^-12
     - -50.6
     - -44.2
     - -47.1
   * - 1/2 - 2^-12
     - -45.6
     -
     -
   * - 1/2 + 2^-12
     - -51.9
     - -41.6
     - -47.0
   * - 1 - 2^-12
     - -50.3
     - -36.2
     - -46.3
   * - 0.2
     - -53.8
     -
     -
   * - 0.37
     - -51.6
     -
     -

The jitter split uses the example file's placeholder noise figures, so only
the total and the deterministic part say something about the logic at this
stage. The DCO and DAC shares, and the comparator part of the TDC share, come
from the parameter file alone and must be read again with a corner's measured
file.
