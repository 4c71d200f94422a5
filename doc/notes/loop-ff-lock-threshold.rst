No lock flag at ff
==================

Seen
  In the CI run of the loop bench at ff the settling run (stand-ins fitted at
  ff) brought the error from 16 codes to between -0.8 and -3 codes by cycle 30
  and held it there, but the lock detector never asserted, so lock_held is 0.
  The phase error over the last 20 cycles was 2.0% of the period. The
  transistor run at ff also had one captured code more than a code away from
  the waveform interval; that one is not analysed yet.

Cause
  The lock threshold is a fixed 2 codes, while Tc is 63 codes at ff against
  about 47 at tt, so the same residual in periods is more codes at ff. A
  residual of 1 to 3 codes remains because the cancellation uses the preset Tc
  with no background trim.

Fix
  Not made yet. The threshold must scale with Tc, and the background LMS trim
  of Tc must take the residual down. The row lock stays pending until then.
