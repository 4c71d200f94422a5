Jitter row held up by tones at harmonics of the fractional offset
=================================================================

Seen
  The model bench at tt (schematic parameter file, model) gave
  ``jitter_ps`` = 15.6 ps at N = 11.99 against 12 ps, with a single tone
  near 2.0 MHz of 7.8 ps (5.4 ps with no random source). In the whole CI
  run ff gave 13.89 ps, and its record with no random source held 9.4 ps in
  a tone near 2 MHz. The offset of N = 11.99 from 12 is 1 MHz, and every tone
  seen since lies on a harmonic of it, at 1 to 3 MHz, where 1 - H peaks.

  The runs below are the jitter record of ``modelrun.record_case`` at
  N = 11.99 with no random source (400 us from 400 cycles after lock, Hann
  PSD from 10 kHz to 50 MHz, Verilator), on the stored files of each corner
  with the spline DCO. The tone is the largest three-bin sum. The trims were
  frozen 300 cycles after lock where marked.

  .. list-table:: ff, table before the held-out row correction
     :header-rows: 1

     * - Case
       - Total (ps)
       - Tone at 3.0 MHz (ps)
     * - as built, DAC word rounded
       - 8.37
       - 6.03
     * - trims frozen
       - 8.25
       - 6.09
     * - TDC position edges evenly spaced
       - 8.53
       - 6.33
     * - start dither off
       - 7.99
       - 6.07
     * - DCO driven by the unrounded word (a copy of the RTL for the test)
       - 2.26
       - 1.37

  The DAC sat on two codes (508 for 54% of cycles, 509 for 46%). Moving the
  whole table by steps of 0.2 codes gave 5.5 to 8.5 ps with the rounded word
  and 1.9 to 2.2 ps with the unrounded one. On the same file with the
  straight-line DCO the loop happened to need code 509.0, the word never
  moved and the record held 3.0 ps with no tone. At tt the record held
  9.40 ps, 8.40 ps of it in a tone at 2.0 MHz, and 5.23 ps with the
  unrounded word.

Cause
  There are two sources. The first is the DAC word. Rounded on its own each
  reference cycle, it toggles between the two codes on either side of the
  code that the loop needs, in a pattern that locks to the fractional phase,
  and one code is 370 kHz at tt and 540 kHz at ff. The Tc trim has no part
  in it, since freezing the trims moves the tone by less than 0.1 ps.

  The second is the INL table. With the DAC word mended (below) the records
  held 5.30 ps at tt and 7.41 ps at ss. With the trims frozen and the table
  off as well they held 1.88 and 2.24 ps, and with the TDC's edges evenly
  spaced besides, tt held 1.37 ps and no tone above 0.15 ps. The ring period
  of 24 steps is close to half a DCO period at 1.2 GHz, so an error in the
  table that repeats every ring period comes round twice as the fractional
  phase sweeps one period, which puts it at twice the offset. The table's
  fill is the subject of the note on the INL table filled from a non-uniform
  sweep.

Fix
  Each DAC word now adds the top six bits of the fraction that the previous
  word dropped and hands its own on (``barley_loop``, stage 5), a
  first-order shaping at the reference rate. Shaping at the reference rate
  leaves the code step's noise inside the 50 MHz band but breaks the pattern,
  which is what held the row. Carrying all 16 bits gave the same records
  (ff 2.50 ps, tt 5.32 ps) but made stage 5 the worst path of the synthesis
  estimate at 8.28 ns against 8.14. With six bits the estimate is 8.11 ns
  and stage 5 is not among its five worst endpoints. Widths of 2, 4, 8, 10
  and 12 bits gave 8.37, 8.27, 8.23, 8.20 and 8.36 ns. Where the worst
  paths were traced (2, 4, 6, 10 and 12 bits) they lay in stages 1, 2 and 4,
  which the mapping changes on every edit of the
  module, so six bits were kept for the faster run as much as for the
  adder. ``jitter_dac_step_ps`` is now computed with the same shaping.

  .. list-table:: Model bench figures on the stored files (``modelrun.py``, Verilator)
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
     * - ``jitter_ps`` before, straight-line DCO and rounded word
       - 13.42
       - 11.98
       - 14.71
     * - ``jitter_deterministic_ps`` before
       - 8.48
       - 7.07
       - 3.02
     * - ``jitter_ps`` after, spline DCO, corrected held-out row, shaped word
       - 11.05
       - 12.17 (missed)
       - 11.10
     * - ``jitter_deterministic_ps`` after
       - 6.46
       - 7.41
       - 2.48
     * - DCO, DAC, TDC and DAC step shares after
       - 8.87, 3.51, 1.17, 0.74
       - 8.71, 4.02, 1.51, 0.58
       - 10.09, 3.14, 0.88, 1.06

  The "before" runs used the stored files before the held-out row
  correction. On the corrected ss file the rounded word gave 12.81 ps and
  the shaped one 12.17 ps, and the row stays missed there by the INL table's
  tones at 1 and 2 MHz. Every figure here is an estimate from simulated sensitivities
  and device noise.
