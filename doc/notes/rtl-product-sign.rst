Proportional product lost its sign
==================================

Seen
  After the product P = Gp sat(e) was split into two halves, the closed-loop
  testbench drove the DAC to code 1023 and never locked.

Cause
  The upper half multiplied Gp by ``error_saturated[10:6]``. A part-select is
  unsigned even when the vector is signed, so the product of a negative error
  came out large and positive.

Fix
  The part-select is wrapped in ``$signed``. ``loop_tb`` locks again at
  cycle 293, and the Verilator lint does not report this case, so the
  closed-loop testbench is what guards it.
