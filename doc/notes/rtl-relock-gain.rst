Relock after large fraction steps
=================================

Seen
  The model's relock case (each step from its own cold start, parameter files
  ``tests/cases/model/bench_{tt,ss,ff}.json``, model) relocked 9, 8 and 9 of
  its 18 steps at tt, ss and ff in the last whole CI run. Steps of 1 MHz took
  about 1.6 us, and most steps of 50 and 100 MHz lost lock, above all with the
  DAC's gain scaled by 0.9 or 1.1 after calibration.

  The earlier figures at tt with the example parameters are kept below.

  .. list-table::
     :header-rows: 1

     * - Step
       - Before the gain and Tc mends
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

Cause
  A trace of the logic inside the model (sequencer step, integrator, DAC,
  phase error, divider words and TDC interval on every reference cycle, tt,
  100 MHz down at gain 1.0) shows three causes.

  The integrator was loaded three cycles after the divider request. The
  divider takes the words on its third edge after the request and runs the
  new modulus from its fourth, so the DAC moved three reference cycles after
  the first interval with the new modulus. With the old frequency and the new
  modulus each of those cycles moved the divided edge by N_new - N_old
  periods. The TDC interval fell from 2.4 ns to 0.33 ns, below the dead zone
  of 0.68 ns, and the following conversions read the rest state.

  The move followed one line of slope Kdco through the two table codes. The
  bands bend, and the codes that the steps reach lie up to 250 codes from the
  table. At tt the 100 MHz step up went from code 398 to 614 against 660 on the
  tuning curve, and the step down from 468 to 229 against 265, which leaves
  15 to 21 MHz for the loop to pull in.

  The residual of a step with the DAC's gain scaled by 0.9 or 1.1 (up to
  10 MHz) is not known to the feed-forward at all. With the integral path at
  Gp / 128 the phase error stayed above Tc / 4 when the hold-off of 100 cycles
  ended, or the error saturated at 64 codes and the proportional path could
  not stop the drift. Far from the table the slope is up to 35% lower than
  Kdco, so the loop there is slower still.

Fix
  Four changes in the sequencer and the loop were tried in turn on all 18
  steps at tt (model, ``modelrun.relock`` called for each step and gain on
  ``bench_tt.json``, seed 1).

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Change
       - Steps relocked at tt
       - Slowest relock
     * - 1
       - integrator loaded on the cycle after the request
       - 10 of 18
       - 4.78 us
     * - 2
       - and the move along the four-point table, outer lines at 320 and 700
       - 10 of 18
       - 4.83 us
     * - 3
       - and the integral path at Gp / 64 for 200 cycles after the retune,
         Gp / 16 while e is saturated and growing
       - 17 of 18
       - 3.96 us
     * - 4
       - and Gp scaled by the slope ratio where the new code lands
       - 18 of 18
       - 3.74 us

  The first attempt keeps every TDC interval above 2.2 ns after a 100 MHz
  step down. The outer lines bring the 100 MHz step up to code 646 against 660.
  The step down still lands at 229, because the bracket code 320 lies only
  19 codes below the table there and its count is too close to the table's to
  give a slope. An integral step of Gp / 8 while saturated overshot, and the
  loop swung early by more than 1.1 periods into the dead zone, so the faster
  step is limited to Gp / 16 and stops as soon as e turns.

  The final logic registers the segment choices a cycle ahead of the
  arithmetic, which moves every retune by two cycles and the noise with it,
  and waits two cycles more when only the fraction changes (see Open). Its
  figures (``modelrun.relock`` on each step, seed 1, model) are below, in us,
  with the three DAC gains.

  .. list-table::
     :header-rows: 1

     * - Step
       - tt 1.0, 0.9, 1.1
       - ss 1.0, 0.9, 1.1
       - ff 1.0, 0.9, 1.1
     * - 1 MHz up
       - 1.63, 1.63, 1.64
       - 1.65, 1.63, 1.63
       - 1.62, 1.66, 6.51
     * - 1 MHz down
       - 1.67, 1.63, 1.62
       - 1.64, 1.66, 1.66
       - 1.67, 1.63, 1.64
     * - 50 MHz up
       - 2.40, 2.76, 3.03
       - 3.42, 3.53, 3.10
       - 2.75, 3.40, 2.63
     * - 50 MHz down
       - 2.47, 2.24, 3.39
       - 3.36, 3.33, 3.91
       - 3.67, 2.32, 5.31
     * - 100 MHz up
       - 3.72, none, 3.61
       - 9.31, none, 3.08
       - 4.37, none, 3.52
     * - 100 MHz down
       - 3.27, 3.36, 5.74
       - no lock before the step
       - 3.37, 3.26, none
     * - relocked (of 18)
       - 17
       - 14
       - 16
     * - within 5 us
       - 16
       - 13
       - 14

  With the final logic the RTL benches pass (``tests/test_rtl.py``, 42
  tests), the logic bench reports no failure, and with the planted sign fault
  applied to a copy it reports 68. The full model run at tt
  (``modelrun.py bench_tt.json``) keeps 4 cold locks, and its loop figures are
  in the design note on loop figures that move with the start cycle. The
  synthesis estimate gives 8.16 ns in the reference domain against 8.14 ns
  before, on the loop's stage 4 multiplier, which the change does not touch,
  and 4.35 ns in the divider domain as before.

  In the attempts above, with the same logic but the segment choices taken in
  the cycle they are used, the step of 100 MHz up at gain 0.9 relocked in
  3.74 us and the step down at gain 1.1 in 3.57 us. These two steps are
  marginal, and a shift of the step by two cycles decides them.

Open
  The relock row stays missed at ss alone. No band there holds 1120.4 MHz
  within codes 320 to 700 (band 2 ends at 1114.5 MHz at code 700, band 1
  starts at 1147.9 MHz at code 320), so the three steps of 100 MHz down cannot
  lock before the step. With the integral snap below, every other step at the
  three corners relocks within 5 us on the measured parameter files. The
  figures on the bench parameter files in the table above predate the snap.

  The sequencer bench's check of the phase error after a 30 MHz step (below
  Tc / 4) failed with the load on the cycle after the request, at 25.8 codes
  against 10.9. A trace of that bench showed the divider loading the words and
  the DAC stepping on the same cycles as in the model, and the error rising
  two cycles' worth of the step later. Its step changes only the fraction,
  which the MASH passes on two divided edges after the integer part, while the
  model's steps of 50 and 100 MHz change the integer part. The load now waits
  two cycles more when only the fraction changes. The sequencer bench then
  leaves 2.43 codes after its step, and the model's relock figures above did
  not change at tt. A step that changes both parts still leaves a
  phase of twice the fraction change in periods, because the load follows the
  integer part alone.

Windup after the 100 MHz step up
--------------------------------

Seen
  On the parameter files that the model bench measures at each corner
  (``model_params_{tt,ss,ff}.json``), the relock case (``modelrun.relock``
  called for each step and gain, seed 1, model) relocked 17 of 18 steps at ff,
  the slowest in 3.98 us. The step of 100 MHz up with the DAC's gain at 0.9
  lost lock and restarted the calibration, so the row had no figure. At tt
  all 18 steps relocked, the slowest in 3.99 us.

Cause
  A per-cycle trace of the loop inside the model (ff, that step, seed 1,
  model) shows no conversion near the dead zone. Every TDC interval after the
  retune lies between 1.5 and 5.9 ns, and no stop goes missing. The integrator
  is loaded 220 cycles after the write and moves from code 493 to 712, while
  the loop settles near 763. The DCO starts about 16 MHz low, and e saturates
  at 64 codes 13 cycles after the load. While e is saturated and growing the
  integral moves at P / 16, and e turns about 50 cycles after the load at
  232 codes (3.6 periods), with the integral at 750.

  Saturated, the proportional path adds only 16 codes, so the phase comes
  back at about 0.05 periods a cycle. When the hold-off ended, 100 cycles
  after the load, e was still 141 codes (2.2 periods) against a loss
  threshold of Tc / 4 (16 codes), and lock was lost 16 conversions later.
  The boost itself ran for another 100 cycles.

  With only the loss count held while e closes during the boost, the loop
  pulled the phase in but overshot. The integral kept rising at P / 64 as
  long as e stayed saturated, and stood at 771 when e crossed zero, 6 codes
  above the code the loop needed. The error went to -29 codes (0.46 periods)
  and was still -23 codes when the boost ended, so lock was lost then.

Fix
  Two changes in the loop. When the saturated error first stops growing
  during the boost, the DCO is at the new frequency, so the integral takes
  the registered DAC word once, and it then holds while e stays saturated.
  While the boost runs, a conversion whose error is not growing does not
  count toward loss of lock. In the trace the snap moves the integral from
  750 to 765, e crosses zero about 128 cycles after the load, the overshoot is
  17 codes (0.26 periods), and the step relocks in 4.77 us.

  A first form of the snap loaded the integral from the stage 5 sum, which
  put the snap's range check behind that adder. The synthesis estimate then
  gave 8.79 ns in the reference domain against 8.71 ns before, and the
  registered word was taken instead. The relock figures of the two forms lie
  within 0.3 us of each other.

  The relock times below, in us, are from ``modelrun.relock`` on each step
  before the change and from the full model run (``modelrun.py`` on each
  measured parameter file) with it, both with seed 1 and from the model.
  Steps not listed did not move.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Step and DAC gain
       - Before
       - With the snap
     * - ff
       - 100 MHz up, 0.9
       - none
       - 4.77
     * - ff
       - 100 MHz up, 1.0
       - 3.98
       - 3.67
     * - ff
       - 50 MHz up, 0.9
       - 2.84
       - 3.40
     * - ff
       - 100 MHz down, 1.1
       - 3.07
       - 3.88
     * - tt
       - 50 MHz up, 1.0
       - 2.59
       - 3.27
     * - tt
       - 50 MHz up, 0.9
       - 3.38
       - 3.44
     * - tt
       - 100 MHz up, 0.9
       - 3.99
       - 4.02
     * - tt
       - 100 MHz down, 1.1
       - 3.36
       - 3.47
     * - ss
       - 100 MHz up, 0.9
       - 4.84
       - 4.47

  The slowest relock is then 4.77 us at ff and 4.02 us at tt, with all 18
  steps, and 4.47 us at ss over its 15 steps. Six steps of 50 and 100 MHz
  are slower than before, by up to 0.8 us for 100 MHz down at gain 1.1 at
  ff, and their traces have not been examined. The other figures of the same runs are
  unchanged, with 4 cold locks at each corner, bandwidth 1.87, 1.91 and
  1.88 MHz and jitter 9.73, 10.46 and 10.13 ps at tt, ff and ss, and spurs
  of -47.5 and -48.0 dBc at tt and ff. The jitter is the model's estimate
  from simulated sensitivities and device noise.

  With the change the RTL benches pass (``tests/test_rtl.py``, 42 tests) and
  the logic bench reports no failure. The synthesis estimate gives 8.39 ns
  in the reference domain against 8.71 ns before, and 4.35 ns in the divider
  domain as before.
