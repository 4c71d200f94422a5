Latency of the TDC stand-in
===========================

Seen
  The design review (finding 32) read the TDC stand-in's latency as +50 ps,
  against a start latency of about -0.9 ns from the TDC bench, which would
  place the loop's lock point about 0.9 ns early in the settling run.

Cause
  ``spice/behav/tdc.spice`` carried defaults for its fit (``tdc_latency=40p``
  among them) for any deck that did not set them. The loop bench has always
  set them from the TDC bench at its corner: at tt the bench gives -38.6
  codes of 17.58 ps, so the stand-in adds -679 ps to every interval and the
  loop locks with the divided edge 2 T + 0.68 ns after the reference edge, as
  the transistor TDC asks. The default was never used by the bench, but it
  could not be told from the fit by reading the stand-in.

Fix
  The stand-ins keep no default for any fitted value (TDC step, latency and
  dither step, DCO table and band, divider delay), so a deck that leaves one
  out fails in ngspice. The model parameter file that the loop bench writes
  for its comparison carries the same value as ``latency_s``, which the
  model adds to the interval as the stand-in does.

Run
  ``signoff sim signoff/barley.toml loop`` at tt, schematic, ``blocks.txt``
  of the settling run (``latency_codes``).
