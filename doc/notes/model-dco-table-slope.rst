Bandwidth spread from the straight-line tuning table
====================================================

Seen
  The whole CI run gave ``bandwidth_mhz`` 1.43 at tt, 2.34 at ss and 2.57
  at ff (model bench, model with parameters from the schematic), and model
  runs on the stored parameter files moved by up to 0.6 MHz between two
  revisions of the code refinement.

  The bandwidth case was run with ``Kdco`` (register ``0x09``) read after
  lock, on the three stored files and at nine ratios from 6.02 to 11.99
  (``modelrun.bandwidth``, Verilator, no noise). At N = 11.99 and 6.02 the
  logic's ``Kdco`` matched the table's secant over 128 codes either side of
  the chosen code within 0.9%. The model's DCO then ran with the slope of the
  table segment that held the lock code. That slope was 0.89 to 1.34 times
  the logic's ``Kdco``, and the bandwidth followed it.

  .. list-table:: Straight-line table, stored files before the held-out row correction
     :header-rows: 1

     * - Corner
       - Local slope over the logic's Kdco
       - Bandwidth (MHz)
     * - tt
       - 0.89 to 1.09
       - 1.39 to 2.17
     * - ss
       - 0.94 to 1.34
       - 1.82 to 3.04
     * - ff
       - 0.95 to 1.21
       - 1.77 to 2.62

  At ff and N = 11.99 (band 9, code 509) the slope was 1.21 times the secant
  and the bandwidth 2.62 MHz. Scaling the model's DAC gain by 0.825 about the
  lock code (``dac_gain``) brought it to 1.90 MHz. At ss no lock was found at
  N = 9.1 and 11.3, with and without the change below.

Cause
  The model interpolated each band's seven table codes in straight lines.
  The measured bands bend (at tt the slope falls from about 700 to 200 kHz a
  code across the DAC), so the straight-line slope steps by 10 to 26% at each
  table code, and calibration's secant over 256 codes averages two segments
  while the loop runs on one. The model therefore misrepresented the DCO
  between its table codes. The bands of 0 and 31 were run at all seven codes.
  Dropping each interior code in turn and predicting it from the other six
  gave an rms error of 0.81% (1.65% worst) for straight lines and 0.17%
  (0.54% worst) for a natural cubic spline, over both bands at the three
  corners. The spline also predicted the single-bit bands at code 512 at tt
  within 0.12%, against 0.8 to 1.3% low for straight lines.

  In the band of the held-out runs (band 3 at tt and ss, band 9 at ff) the
  runs at codes 320 and 700 replaced their fitted points, which missed by
  0.24 to 1.70%, so that row's slope zigzagged (at ss 494, 330, 383, 163,
  221 and 130 kHz a code). With the spline alone, ss at N = 9.8 in that band
  still ran at 1.09 times the secant and 2.24 MHz.

Fix
  The model's DCO follows a natural cubic spline through each row
  (``prepare`` in ``barley_dco_model``), and the runners' ideal calibration
  and the logic bench's reference take the same curve
  (``meas.model.tuning_slopes``). The model bench now divides the held-out
  band's fitted points by the fit's error at the runs, taken linearly in code
  between 320 and 700 and held beyond (``blocks.held_row``). The stored files
  were corrected the same way, with the fitted points rebuilt from their runs
  by ``blocks.fit_bank``, which reproduced every other fitted point exactly.
  After both changes the local slope lies within 0.98 to 1.01 of the
  logic's ``Kdco`` over the same ratios at all three corners.

  .. list-table:: Spline, before the held-out row correction (same runs as above)
     :header-rows: 1

     * - Corner
       - Local slope over the logic's Kdco
       - Bandwidth (MHz)
     * - tt
       - 0.99 to 1.00
       - 1.77 to 2.01
     * - ss
       - 0.98 to 1.09
       - 1.77 to 2.24
     * - ff
       - 1.00 to 1.01
       - 1.80 to 2.07

  .. list-table:: Spline, held-out row corrected, DAC word shaped (same ratios)
     :header-rows: 1

     * - Corner
       - Local slope over the logic's Kdco
       - Bandwidth (MHz)
     * - tt
       - 0.99 to 1.00
       - 1.81 to 1.95
     * - ss
       - 0.98 to 1.00
       - 1.79 to 1.95
     * - ff
       - 1.00 to 1.01
       - 1.86 to 1.98

  The DAC word's remainder (see the note on tones at harmonics of the
  fractional offset) took out part of the ripple described below. Before it
  the bandwidth still moved by about 10% between ratios with the slope
  matched. The sampled-loop formula gives 1.57 to 2.40 MHz for Tc and Kdco
  7% off (Logic timing, Filter gains), so a 1% slope error accounts for
  little of it. The rest is in the measurement. The closed-loop magnitude
  from four steps falls slowly through -3 dB between 1.8 and 2.2 MHz and
  carries a ripple of a few tenths of a dB, and the INL table's tone at
  twice the fractional offset adds a bump of about 1 dB at 2.0 MHz (see the
  note on tones at harmonics of the fractional offset). At tt and
  N = 11.99, with the shaped DAC word, DAC gains of 0.98, 1.01 and 1.02
  gave 1.80, 1.82 and 2.17 MHz, and 1.90, 1.94 and 1.98 MHz with the INL
  table off. The row takes the point farther from 2 MHz, so this ripple
  counts against it, and more steps or a fit of the sampled loop to the
  response would steady it.
