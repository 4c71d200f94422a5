Jitter row held up by a tone at twice the fractional offset
===========================================================

Seen
  The model bench at tt (schematic parameter file, model) gives
  ``jitter_ps`` = 15.6 ps at N = 11.99 against 12 ps. The record with no
  random source gives 8.0 ps, and the shares of the random sources through
  the measured loop response add up to 10.0 ps (DCO 8.67, DAC 3.54, DAC code
  step 3.07, TDC 1.13 ps), all estimates from simulated sensitivities and
  device noise.

  Split by octaves of offset, the record with every source on holds 11.9 ps
  between 1 and 3 MHz and 7.4 ps between 0.3 and 1 MHz. A single tone near
  2.0 MHz carries 7.8 ps in one bin (5.4 ps with no random source), which is
  twice the fractional offset of N = 11.99 from 12 and lies at the loop's
  bandwidth, where 1 - H peaks.

Cause
  The tone is deterministic and comes from the logic, as the record without
  noise shows. The note on fractional spurs from the Tc trim and the INL
  table traces tones of this kind to the background Tc trim, which follows the
  sign of the phase word near an integer and sets up a limit cycle at the
  fractional rate. With the random sources on, the tone grows from 5.4 to
  7.8 ps, so the noise drives the trim as well. The DCO's own share of 8.7 ps
  is dominated by its flicker corner of 1.5 MHz.

Fix
  None in the model. The Tc trim's step or its correlation needs changing in
  the logic, and the DCO's flicker corner must come down, before the row can
  be met. The row stays missed.
