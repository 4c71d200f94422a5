Open-loop Tc that depends on the oscillator's history
=====================================================

Seen
  With a first version of the code refinement (one Newton step, rounded),
  the logic bench read Tc after calibration at 602 MHz and tt 0.56% low
  (limit 0.5%) when the calibration followed a reset in operation from
  1199 MHz. The same logic and target from power-up read 0.09% high. Before
  the refinement the case read 0.33% low, and with the final refinement the
  bench passes all its Tc checks.

Cause
  Not found. The DAC offset of 12 codes either side of the chosen code is
  too small for the band's curvature to explain 0.6%, so the open-loop
  period measurement itself appears to depend on the state the oscillator
  and TDC models start from, by about half a code in 94.

Fix
  None made. The case passes on the final logic, but the margin of the
  calibrated Tc at the low end of the range is not known, and a change of
  the code path before the calibration can move it again.

Run
  ``python3 benches/logic.py`` with the logic bench's stand-in parameter
  files of ``tests/cases/logic``, and a one-off script that read
  ``CHOSEN_CODE`` and ``TC`` from power-up at 602 and 900 MHz.
