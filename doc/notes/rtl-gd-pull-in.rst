Dither gain walked off during a fractional closure
==================================================

Seen
  The model bench at tt (schematic block parameters measured by the bench,
  model) gave no spur figure, because the cold start at N = 11.2 never
  locked. The sequencer reached track with frequency lock, and within 100
  cycles the learned dither gain ``GD`` went from -0.25 codes a step to
  -22 codes a step. The cancellation then subtracted up to 150 codes from
  the phase error, the DAC ran to 1011, and auto-relock restarted the
  sequence, again and again until the case timed out. With the stored tt
  parameter file the same start locked, with ``GD`` at -0.20 codes.

Cause
  The Gd trim stepped on every conversion after frequency lock. The phase
  error was then still pulling in (up to a whole TDC period), and at a
  fraction of 0.2 its pattern repeats every five cycles, so the product with
  the dither's sign did not average out over the pull-in and the steps added
  up. A run with ``CONTROL`` bit 6 clear (no Gd learning) locked after 1500
  cycles at code 525.

Fix
  A conversion whose error lies beyond the loss threshold (Tc/4) gives the Gd
  trim no step (``barley_trim``). The lock detector's comparison moved ahead
  of the trim in ``barley_loop``, which feeds it. With the fix the cold start
  at N = 11.2 on the measured tt parameters locks at code 525 and the stored
  file's start is unchanged. ``benches/modelrun.py`` on the parameters that
  ``signoff sim signoff/barley.toml model --corner C`` measured at each corner
  (schematic blocks, model), on the tree with this fix and before the
  integral snap of the retune (design note on relock after large fraction
  steps):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Spur (dBc)
       - Jitter (ps, estimate from device noise)
       - Relock failures of 18
     * - tt
       - -47.5
       - 9.73
       - 0
     * - ss
       - none (band gap, design note on the spur sweep at ss)
       - 10.13
       - 3
     * - ff
       - -48.0
       - 10.46
       - 1

  In the whole CI run of the tree with the integral snap the figures were the
  same, except relock failures of 0, 3 and 0 at tt, ss and ff.
