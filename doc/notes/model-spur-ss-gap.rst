Spur cases at ss that never lock
================================

Seen
  In the model bench at ss the spur cases at N = 11.2 and N = 11.37 end
  without lock, so ``spur_dbc`` has no value there although the four other
  fractions lock. ``benches/modelrun.py`` on ``tests/cases/model/bench_ss.json``
  gives "no lock at N = 11.200000" and "no lock at N = 11.370000" (model).
  The same happens to three relock cases, whose base N is 11.204.

Cause
  The calibration fails as specified, with the flag set and no lock. A cold
  start at N = 11.2 on the same file searches down to band 1, counts bands 1
  and 2 at codes 320 and 700, and enters ``STATE`` 15 at cycle 37802 with
  ``calibration_fail`` set. In ``bench_ss.json`` band 2 reaches only
  1114.5 MHz at code 700 and band 1 starts at 1147.9 MHz at code 320, so a
  target from 1114.5 to 1147.9 MHz (N = 11.145 to 11.479) has no band whose
  predicted code lies within 320 to 700. The predicted codes at N = 11.2 are
  254 in band 1 and 733 in band 2. This is the gap between bands 1 and 2
  over the accepted codes that the osc bench shows at ss (28 MHz,
  ``overlap_cal_pct`` of -26%).

Fix
  None in the logic. Accepting predicted codes outside 320 to 700 would give
  up the drift margin that the window keeps, so the gap must be closed in
  the DCO's band plan. Until then the spur row has no figure at ss, and the
  tones of the four fractions that lock are given on their own.
