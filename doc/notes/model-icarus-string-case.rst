Model files unread by a case on strings
=======================================

The model testbench stopped in Icarus with ``%cmp/u operand width mismatch``
while reading its parameter file, and ran in Verilator.

This is the same fault as in the cosimulation wrapper (see the note on presets
not loaded by a case on strings). The parameter keys, case commands and noise
sources were chosen by ``case`` statements on ``string`` values.

Each name is now mapped to an index by a function made of ``if`` equalities,
and the ``case`` statements select on that index. ``tests/test_model.py``
runs the Icarus build on a presets case, which loads both files.
