Presets not loaded by a case on strings
=======================================

The wrapper printed ``%cmp/u operand width mismatch`` from vvp for every
preset line and left the registers at their reset values.

Icarus 13 compiles a ``case`` statement whose expression is a ``string`` into
a vector comparison with a zero-width operand, so no item ever matches.

The wrapper now selects the register with an ``if`` chain of string
equalities. ``loop_tb`` starts from the preset DAC code and N, and
``tests/test_rtl.py`` checks that an unknown name stops the run.
