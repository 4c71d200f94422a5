Time step too small at a stop edge
==================================

Seen
  The second transient of the tdc bench stopped at 49.609 ns with "Timestep
  too small" and ``vd0#branch`` as the trouble node (tt, schematic netlists).
  The same sources in a single transient stopped at the same instant, also
  with a 0.5 Ohm resistance in every supply, a 50 Ohm resistance in every
  input source, the sources moved after the instances, and without KLU.

Cause
  The instant is the end of a 50 ps stop edge of the source. After the corner
  at the start of that edge, ngspice took steps of 2, 4, 8, 16 and 20 ps, which
  add up to the edge exactly, so the next time point fell within rounding of
  the second corner. Newton iteration then failed at every step down to
  2.5e-23 s. The trouble node is only the first unknown checked, an input
  source whose current is zero to within rounding. Moving that one corner by
  0.5 ps, or a maximum step of 19 ps, lets the same deck run through.

Fix
  The bench sources use 45 ps edges, which no sum of those steps reaches. The
  input of every source still goes through a kit buffer, so the edges that the
  TDC sees are unchanged.

  The circuit was checked at the same time: every net of the four cells has a
  DC path, and no net has two drivers. One floating node was found and fixed
  (see the note on the dither capacitors), but it did not cause the abort.
