Relock after large fraction steps with the corrected gain
=========================================================

Seen
  The model's relock case (tt example parameters, each step from its own cold
  start at N = 10.3966) was run before and after the gain and Tc mends.

  .. list-table::
     :header-rows: 1

     * - Step
       - Before the mends
       - Gain from the measured Tc
       - And the Tc mends
     * - 1 MHz up and down
       - 1.57 and 1.61 us
       - 1.57 and 1.62 us
       - 1.59 and 1.58 us
     * - 50 MHz up and down
       - 1.65 and 9.94 us
       - 1.65 and 10.52 us
       - 1.65 and 5.46 us
     * - 100 MHz up and down
       - 5.87 and 9.94 us
       - 6.13 and 9.99 us
       - 2.39 and 5.82 us
     * - steps that never relock (of 18)
       - 5
       - 6
       - 8

  The steps that never relock are all steps of 50 or 100 MHz with the DAC's
  gain scaled by 0.9 or 1.1 after calibration. With the nominal gain every
  step now relocks, but the steps down still take more than 5 us.

Cause
  The steps down still lose stops below the TDC's dead zone in the first
  cycles after the retune, as before the mends. The gain that follows the
  measured Tc is lower than the gain from the reset Tc (by 12% at 1.2 GHz),
  so the loop pulls the residual frequency error of a mis-scaled DAC in more
  slowly. This is the likely reason that more of those steps stay above
  Tc / 4 for 16 cycles once the hold-off of 100 cycles ends, but it has not
  been confirmed on a trace.

Fix
  None yet. The divider restart against the integral load, the hold-off
  length and the loss threshold while a step settles are the candidates. The
  relock row stays missed.
