INL table filled from a non-uniform sweep
=========================================

Seen
  In the model the 24 main entries of the INL table read back up to 1.7 codes
  (N = 11.2) and 2.3 codes (N = 11.500244) from the centres of a converter
  whose own INL is 0.4 codes. ``sequencer_tb`` with its ideal converter gives
  the same fault when its cold start is moved from N = 11.99 to
  N = 11.500244. The entries then lie up to 1.72 codes below the ideal
  centres, in two humps with their deepest points at positions 6 and 18.
  At N = 11.99 the same bench gives 0.21 codes.

Cause
  Not found. The table arithmetic is correct for a uniform code density, and
  a calibration eight times longer (``CALIBRATION`` bits 7:4 at 12) still
  leaves 1.40 codes, so the error is systematic rather than a shortage of
  samples. The error follows N and not the converter, which points at the
  stop phases that the open-loop run produces. In ``MODE_ALTERNATE`` the
  divider alternates between ``N_INTEGER`` + 1 and ``N_INTEGER`` - 1, so the
  divided edge slips by the fraction of N times the oscillator period every
  reference cycle, and near a half fraction that slip and the alternation
  are close to whole and half ring periods of the converter. The first stop
  after each start is then not spread evenly over the positions.

Next step
  The density run needs a stop phase that walks slowly and evenly through
  the ring, for example with the MASH running at the target fraction while
  the density is gathered and the alternate moduli kept for the period
  measurement alone. The spur row stays missed until then. With the Tc trim
  mended the model's worst tone is -25.8 dBc with the table and -36.2 dBc
  without it.
