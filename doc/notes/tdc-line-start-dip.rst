Node 0 missing its first rise after the start
=============================================

Seen
  In the first start scheme, nodes 0, 4 and 8 were released by ``en`` and
  nodes 12, 16 and 20 one inverter later, all from the rest level at vdd.
  Node 0 fell only to 1.17 V before it rose again, so its first crossing of
  mid-rail came one lap after the ring had started (line deck, tt). ``tap0``
  would have given counter A no edge for lap 0.

Cause
  Node 0 is driven by node 8, and both fell together. The pull-down of node 0
  turned off as soon as node 8 dropped, after only a part of its fall. Any two
  release groups from a common rest level leave one node that falls together
  with its own input.

Fix
  ``en`` releases nodes 0, 16 and 20 and ``en_late`` releases nodes 4, 8 and
  12. Nodes 0 and 20 fall fully while their inputs (8 and 4) are still held
  high. The short fall moves to node 16, which drives no counter, and node 12
  stays high until position 0, so neither tap gives a stray edge. Node 0 now
  rises first from a full low level, 271 ps after ``en`` at tt.
