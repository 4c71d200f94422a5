DAC steps backwards over mismatch
=================================

Seen
  Over 20 tt mismatch samples at DC, the step from code 511 to 512 of the
  binary DAC had a spread of 2.35 LSB and went backwards in 8 samples.
  Counting the carries at 128, 256 and 768 as well, 11 of 20 samples went
  backwards somewhere.

Cause
  At the MSB carry 512 units turn on while 511 others turn off, so the
  mismatch of about a thousand units of 1/2 um lands on a single step.

Fix
  The five MSBs drive 31 equal segments of 32 units through a row and column
  decoder (rows from ``dac9`` and ``dac8``, columns from ``dac7`` to ``dac5``),
  so a segment carry turns on one segment of 32 units while 31 LSB units turn
  off. The units are 2/4 um, four times the old area. The five LSBs stay
  binary. Each segment's switch pair is driven by an AOI21 and an inverter
  whose rising edges are fast and falling edges slow, so the pair makes before
  it breaks.

  The current that a unit steers away from ``vbp`` goes to ``sd``, the source
  of MCD, a replica of the common-gate device MCO that feeds the diode on
  ``vbp``. A bleed of 800 units into ``sd`` equals the base into ``so``, so
  the two sources carry equal currents at mid-code and sit within 14 mV of
  each other at code 320 and 24 mV at code 700 (tt, DC). A unit's cascode
  drain therefore hardly moves when its segment switches.

  The dac bench sweeps all 1024 codes in one DC analysis with the bits driven
  through kit inverters and reads the current of a ring starve device on
  ``vbp``. ``dac_monotonic`` holds every step positive over 20 mismatch
  samples at tt.

Result
  The dac bench without mismatch at tt (``signoff sim signoff/barley.toml dac
  --corner tt --samples 0``) reads no backward carry, and the smallest carry
  step is 0.70 of a mean LSB. The run over 20 mismatch samples (``--samples
  20``) was stopped after 8 samples for lack of time. None of them went
  backwards, and the smallest carry step was 0.17 of a mean LSB (sample 3).
  The row is not yet shown over all 20 samples.
