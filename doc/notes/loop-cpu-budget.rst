CPU time of the loop bench
==========================

Seen
  The loop bench took about 38 CPU-minutes a corner (the transistor run alone
  21 to 29), against a budget of about 23 CPU-minutes for the whole bench.

Cause
  The transistor TDC (about 1180 devices) is evaluated at every time point
  of the transistor run, whose step is capped at T/50 for the DCO ring, so a
  reference cycle with every block on transistors costs 50 to 90 CPU-s. The
  settling run ran a fixed 150 cycles. Each transistor prerun at a corrected
  DAC code cost about 100 CPU-s.

Fix
  The following are made:

  - The settling run stops once 20 conversions in a row lie within Tc/16
    (36 to 56 conversions at tt and ss instead of 150).
  - The preset code is placed from the two DAC gain codes, which lie 128
    codes either side of the target, instead of from the tuning table. A
    remaining correction of up to 4 codes is applied without a second
    prerun.
  - The transistor run is exactly ten reference cycles. The logic logs a
    conversion five edges after it starts, so the errors of the last four
    conversions are read on the waveforms rather than by running five more
    cycles.
  - The TDC's rest state comes from a 3.2 ns run of the TDC alone.

  The TDC's own cost of 15 CPU-s a reference cycle, which finding 24 of the
  design review asks for, needs the TDC revision (counters cleared before the
  next start, a smaller control block). Until then the transistor run stays
  the largest part of the bench. The step limit cannot follow the blocks in
  the transistor run, because the DCO ring is on transistors throughout.

Run
  ``signoff sim signoff/barley.toml loop`` at tt, ss and ff, schematic; the
  CPU figures of each part are printed by the bench and given in the note on
  the two runs.
