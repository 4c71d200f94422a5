Cosimulation wrapper left the logic unreset
===========================================

The first closed-loop run in Icarus gave unknown codes, ``lock`` and ``dith``
on every cycle, and only one conversion completed.

The wrapper declared its reset as ``logic rst_n = 1'b0``. Icarus applies a
declaration's initial value before time zero without an event, so no
asynchronous reset ever fired and every flip-flop stayed unknown.

The reset is now declared without a value and driven low by the wrapper's
initial block at time zero, then released 1 ps later. ``loop_tb`` (run by
``tests/test_rtl.py``) shows the loop locking from the first reference edge.
