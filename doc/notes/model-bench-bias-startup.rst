Bias start-up run with the ring running
=======================================

Seen
  The first bias start-up run of the model bench had the whole DCO on
  ``bias_core``, with the ring's enable tied low so that it would rest. It
  took 5.8 CPU-minutes for 6 us at tt (schematic), and ``vbp`` and ``vbn``
  wandered by about 1% around their final values to the end of the run, so
  the 1% settling test never passed.

Cause
  The ring's own enable only holds ``osc`` high through a small PMOS. With
  ``dco_dac`` enabled the starve devices conduct, the third stage overrides
  the hold device and the ring runs. Its ripple on the starve biases is what
  wandered, and its edges held the time step to about 0.1 ns.

Fix
  The run holds ``bias_core`` and ``dco_dac`` alone, and the gates of the
  ring's starve devices stand in as capacitors on ``vbp`` and ``vbn``.
  It takes about 6 CPU-seconds, and the biases settle within 1% in 1.1 us at
  tt. In the same run the current into ``ibias`` still falls by about 4%
  between 1 and 10 us while the biases stay put. That slow tail is not
  understood yet and is not part of ``bias.settle_s``.
