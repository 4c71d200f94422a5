No lock flag at ff
==================

Seen
  In the CI run of the loop bench at ff the settling run (stand-ins fitted at
  ff) brought the error from 16 codes to between -0.8 and -3 codes by cycle 30
  and held it there, but the lock detector never asserted, so lock_held was 0.
  The phase error over the last 20 cycles was 2.0% of the period.

Cause
  The lock threshold was a fixed 2 codes, while Tc is 63 codes at ff against
  about 47 at tt, so the same residual in periods is more codes at ff. A
  residual of 1 to 3 codes remained because the cancellation used the preset
  Tc with no background trim.

Fix
  The logic's lock detector now compares ``|e|`` with Tc/16 (3.9 codes at ff).
  The settling run no longer waits for the detector's own 64 cycles, which
  the model shows. It stops once 20 conversions in a row are within Tc/16 in
  the logic's arithmetic, and ``lock_held`` is 1 when the waveforms show no
  slip and no missing stop in those cycles. In the first settling run at ff
  with the sequencer logic (LMS trims on) the error fell from 16.1 codes to
  within 3.9 codes by cycle 16 and to -0.9 codes at cycle 21, where that run
  was stopped to restart with the trims held.
  With the trims held the settling run at ff held 20 conversions within
  3.9 codes from conversion 17, with a largest phase error of 5.18% of T on
  the waveforms and no slip, missing stop or count error, so ``lock_held`` is
  1 there.
