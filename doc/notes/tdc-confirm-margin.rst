Confirm count near an edge
==========================

Seen
  The confirm count at ss and on the first mismatch sample at ss changed
  with the history of the confirming conversions, although step, DNL,
  missing codes and the crossing waveform did not. Every run used the
  schematic netlists and signoff's headers (sample 1 for the sample).

  .. list-table::
     :header-rows: 1

     * - Bench
       - ss
       - ss, sample 1
     * - two transients, the second with a power-up clear and an unchecked
         leading conversion
       - 2 (codes 24 and 36)
       - 0
     * - one transient, no leading conversion
       - 2 (codes 24 and 36)
       - 2 (codes 24 and 36)
     * - one transient, no leading conversion, bypass
       - 2 (codes 24 and 36)
       - 1 (code 24)
     * - one transient, leading conversion
       - 1 (code 36)
       - 0
     * - one transient, leading conversion, bypass
       - 1 (code 36)
       - 0

  Every miss is a conversion at the centre of the code that reads one code
  low. At tt every run gave 0.

Cause
  Codes 24 and 36 begin at edges 0 and 12, which comparator 0 decides (nodes
  0 and 12, which also clock the counters). Its edges lie about half a step
  later than the crossing times predict, so the conversions at the centres of these
  codes fall within a small fraction of a picosecond of the real edge. With a
  leading conversion and no bypass, the confirming conversions drew the same
  energy as in a transient of their own to four digits, yet code 24 at ss
  read differently. The count at these two conversions therefore turns on
  differences far below what the bench resolves elsewhere.

Fix
  None in the bench. It keeps one transient without the leading conversion,
  which gives the old counts at tt and ss (0 and 2), and the sample counts
  may differ by one or two from the old bench at these two codes. The rows
  tdc_confirm and tdc_confirm_mismatch miss either way. The converter
  measurement by plain conversions read at the comparators does not depend on
  this margin, and the TDC revision puts equal loads on the six phase nodes,
  nodes 0 and 12 included.
