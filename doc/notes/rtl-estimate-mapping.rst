Synthesis estimate dominated by shifters and ripple carries
===========================================================

Seen
  The first ``make estimate`` of the pipelined RTL gave 53.5 ns in the
  reference domain and 12.8 ns in the divider domain at ss_100C_1v60, with
  26000 cells.

Cause
  Two things. The INL table was read with a variable part-select of a packed
  vector (``inl_table[13 * index +: 13]``), which Yosys builds as a 624-bit
  shifter. And ABC's default mapping kept every adder as a ripple of majority
  gates, about 0.85 ns a bit at the slow library, because the whole design
  was flattened and mapped against one delay target.

Fix
  The table is read through one-hot and-or selects, written per entry, and
  the code density counts each entry with its own incrementer. The estimate
  keeps the hierarchy, so ABC maps each module on its own, and uses a
  delay-driven script with upsizing. The same RTL then gives 9.74 ns and
  4.49 ns. With the hierarchy kept, a start or clear signal that crosses a
  module port into a hundred flops is left unbuffered (4 ns on one gate), so
  the serial arithmetic and the TDC calibration now take their requests
  through local flops, which gives 8.93 ns and 4.35 ns. Local copies of Tc
  and Gp, the dither term a stage earlier and clamps on the top bits of the
  integrator's sum then gave 8.25 ns. The first-lap
  entries were also found to be read at index 32 + p rather than 24 + p,
  which the one-hot select corrected.
