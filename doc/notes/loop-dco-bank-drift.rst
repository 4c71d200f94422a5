DCO drift from floating bank plates
===================================

Seen
  In the tt loop with the current-steering DAC in the transistor DCO, the
  transistor divider and the stand-in TDC, the phase error passed through zero
  after 11 reference cycles and went on to -10 codes at cycle 28, while the DAC
  code fell steadily from 537 to 527. The loop was chasing a frequency that
  kept rising.

  The DCO alone with ``bias_core`` and the oscillator bench's loads (band 3,
  code 532, tt, started from the ring's initial voltages) ran at 1197.9 MHz
  5 ns after start, 1199.8 MHz at 60 ns, 1201.2 MHz at 200 ns and 1203.2 MHz at
  1150 ns, and was still rising. The bias nodes ``vbp``, ``vbn``, ``vk`` and
  ``vdum`` stayed within their ripple.

Cause
  The plate node between a bank MIM and its off NMOS switch floats. The ring
  swing reaches it through the MIM, the switch's drain junction clamps it on
  each low swing, and its mean creeps with the leakage. ``cb24`` in band 3 went
  from a mean of 0.20 V (minimum -0.57 V) at start to 0.39 V after 300 ns.
  The effective load of every stage changes with it. A drift of 1 MHz/us needs
  about 0.35 DAC codes a reference cycle, which the integral path (Gi = Gp/64)
  follows only with a standing error of several codes, above the 2-code lock
  threshold.

Fix
  To be made in ``dco_ring``: every plate node must be held at a fixed level
  while its unit is off, for example by a small PMOS to ``vdd`` driven with the
  switch's gate, so that nothing is left to drift. The check is the same run
  at each corner, with the frequency moving less than 0.1 MHz from 20 ns to
  1 us after start. The oscillator bench's tuning table, taken a few periods
  after start, is moved by the same drift.
