Second cell toggling inside its own clock phase
===============================================

Seen
  The first divider netlist divided by 6 with the word 12 at tt and 1.2 GHz
  (design deck with the modulus held, ``div`` loaded with 20 fF). The output
  of the second cell fell about 700 ps after its clock rose, with the clock
  still high.

Cause
  Stage 1 of each TSPC flop had its clock PMOS at the supply end of the
  pull-up, so the node between it and the logic PMOS stayed charged while the
  clock was high. When the flop's own output switched a logic PMOS on, that
  charge was shared onto X, which rose far enough to discharge Y through the
  low-threshold evaluate device.

Fix
  The clock PMOS sits next to X in every stage 1 (``div23_cell``, both flops
  of ``div_retime``), so a logic PMOS that turns on while the clock is high
  only reaches an internal node. The same deck then counts 12.
