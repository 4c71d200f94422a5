Loop figures that move with the start cycle
===========================================

Seen
  The model's bandwidth, peaking and jitter at tt (``bench_tt.json``, noise
  seed 1, model) were run with the logic before the retune changes of the
  design note on relock, once as the bench runs them and once with every bus
  write of the cold start moved one or more cycles later. The logic and the
  parameters were the same.

  .. list-table::
     :header-rows: 1

     * - First bus write
       - Bandwidth at 11.99 (MHz)
       - Bandwidth at 6.02 (MHz)
       - Peaking (dB)
       - Jitter (ps)
     * - cycle 6, as in the bench
       - 1.93
       - 2.17
       - 0.94
       - 13.43
     * - cycle 7
       - 1.65
       - 2.11
       - 1.01
       - 11.97
     * - cycle 9
       - 1.64
       - 2.10
       - 1.05
       - not run

  With the retune changes, whose calibration runs about 300 cycles longer,
  the full model run at tt (``modelrun.py bench_tt.json``) gave 4 cold
  locks, a bandwidth of 1.58 MHz at 11.99 and 2.12 MHz at 6.02, 0.90 dB of
  peaking, 12.69 ps of jitter (an estimate from simulated sensitivities and
  device noise) and a worst spur of -27.4 dBc.

Cause
  Not traced. The calibration ends on a different cycle of the reference and
  of the MASH and dither sequences, so the loop locks with a different
  alignment of the fractional pattern, and the step response at 11.99 and the
  jitter record follow it.

Fix
  None. A figure from one start is one sample of a spread of about 0.3 MHz in
  bandwidth and 1.5 ps in jitter at tt, which is as large as the changes that
  the rows are meant to show.
