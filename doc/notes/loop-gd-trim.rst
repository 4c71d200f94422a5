Dither gain trim during settling
================================

Seen
  In the settling run at tt with the sequencer logic and its LMS trims on,
  the logic's error rose above Tc/16 (2.96 codes) on single cycles long after
  the phase on the waveforms had settled: +4.50 codes at cycle 24 and +3.45
  and +3.73 at cycles 34 and 35, where the waveforms gave +2.0, -0.1 and -0.2
  codes. The 20 held cycles came only from cycle 36 on. The TDC stand-in's
  codes lay within a code of the waveform interval on every cycle.

Cause
  The difference between the logic's error and the waveforms follows the
  start dither word, at +0.45 codes a dither step over the run. The logic's
  dither correction Gd started at the measured -0.24 codes a step and moved to
  about -0.4 by cycle 5 and -0.63 by cycle 24. The Gd trim steps Gd by the
  error at every conversion, up or down with the dither word's top bit, so
  while the error after the phase step is still 10 codes or more the trim
  takes steps of 0.04 codes a cycle and walks away from the measured value.

Fix
  The loop bench presets the sequencer with its LMS trims held, so the run
  uses the Tc and Gd measured by the TDC bench, as the model's bandwidth case
  does. In the logic, the trims must not act on an error that large (for
  example only after lock, or with the step limited); this is left to the
  logic's own revision and its bench.

Run
  ``signoff sim signoff/barley.toml loop --corner tt``, schematic, settling run
  (stand-ins for DCO, divider and TDC), ``cosim.log`` and the dither nets of
  ``loop.raw``.
