Tc low at first lock and a Tc trim that limit-cycles
====================================================

Seen
  In the model (tt example parameters) the Tc read after the first lock lay
  0.3 to 1.0% below the oscillator period in TDC codes, against the 0.5% that
  the model asserts. Near an integer or a half fraction the worst fractional
  spur was -20.3 dBc with the Tc trim on and -42 to -44 dBc with both trims
  off. A reference phase step of half a period moved Tc by about 2%.
  ``sequencer_tb`` read the open-loop Tc 0.57% low, and Tc moved between
  43.1 and 43.7 codes (0.8% either way) at N = 11.500244.

Cause
  The open-loop measurement ran with the DAC 12 codes above the chosen code,
  so it measured the period of an oscillator a few MHz fast. The share is
  Kdco times the offset over the output frequency, which is largest at the
  low end of the range.

  The trim stepped Tc by ``e sign(q) / 2^8``. Near an integer or a half
  fraction q keeps one sign for about 2000 cycles while its size creeps from
  0 to 1, so the trim integrated the loop's residue with full weight even
  where q carries no information about Tc, and it set up a limit cycle at the
  fractional rate.

Fix
  The TDC calibration now runs for 2^M cycles with the DAC the offset above
  the chosen code and for 2^M cycles the same offset below, and the mean
  period comes out within 0.03% in ``sequencer_tb``. The calibration drops
  its code history while the run pauses, so no second difference spans the
  DAC change.

  The trim weighs e by q rounded to 1/32 (``e q / 2^(S+4)``, S from ``LMS``
  bits 3:0), which removes the bias of a slow q and gives a time constant of
  about 12000 cycles at the default shift. Tc is held with 12 more fractional
  bits, so the truncated step biases it by about 0.006 codes. A first
  version with the full 12-bit q, a rounded step and 16 more bits put a
  multiplier and two long adders behind a flop with 30 loads and took the
  reference-domain estimate from 8.25 to 10.69 ns. The trim now takes its
  own copy of the error, sits in its own module (``barley_trim``) and applies
  its steps two cycles after the error.

  ``sequencer_tb`` checks the open-loop Tc within 0.2% and Tc within 0.3% for
  12288 cycles at N = 11.500244 (0.06 to 0.04% low), and both checks fail on
  the earlier logic.
