Model against the settling run at tt
====================================

Seen
  The model, run on the settling run's own phase step with the stand-ins'
  parameters, settled to T/16 in 153.2 ns at tt against 205.2 ns in the
  settling run, 25.3% short. At ss it was 146.6 against 165.2 ns (-11.3%) and
  at ff 167.9 against 166.2 ns (+1.0%).

Cause
  The settling run starts from an integer DAC code, and the DCO stand-in's
  frequency at that code is off the target by what is left of a code: at tt
  1198.79 MHz at code 335, 0.21 MHz (0.45 codes) low, against 0.03 MHz at
  ss and 0.08 MHz at ff. The run therefore answers a small frequency step as
  well as the phase step. Its error rose by 1.8 ps a cycle over the first five
  cycles, and from cycle 21 it fell by only about 2 ps a cycle while the
  integral path took up the offset, so it crossed T/16 (52 ps) late. The model
  settles from its own lock, with no frequency offset. The model's first
  error is also 195 ps against the step of 209 ps that it was given.

Fix
  Not made. The settling run must start in frequency lock, for example by
  moving the DCO stand-in's table by the frequency left at the preset code,
  so that both runs answer the phase step alone. The model's first value
  should be the error at the first divided edge after the step, as the
  settling run's is.

Run
  ``signoff sim signoff/barley.toml loop`` at tt, ss and ff, schematic, with
  the model comparison of ``benches/loop.py`` (``model_comparison``) made on
  each settling run's ``errors_ps``, ``presets.txt`` and fit.
