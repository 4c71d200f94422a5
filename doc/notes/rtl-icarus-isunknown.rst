Icarus reports known concatenations as unknown
==============================================

The reset test failed its check for unknown outputs while every output printed
as a known value.

In Icarus 13, ``$isunknown`` of a concatenation returns 1 even when every bit
is known, while the same call on a single vector is correct.

The test now flags an unknown output when the reduction XOR of the outputs is
``x``, which catches both ``x`` and ``z``. ``reset_tb`` passes, and it fails
when a flip-flop loses its reset value.
