Late word missed at ss and 1.5 GHz
==================================

Seen
  In the count run at ss and 1.5 GHz with the modulus changing every cycle,
  every count was right while the word reached the divider 1.48 ns after the
  rising edge of ``div``, and 7 of 18 were one short at 1.58 ns. The misses
  were the words that set ``mod0`` after a word that cleared it.

Cause
  The earliest sample of a new word is the first cell's swallow decision on
  the third ``ck`` edge after the one that launches ``div``. That leaves three
  ``ck`` periods less the delay to ``div`` (240 ps at ss) and the setup of
  ``mod0`` through the swallow NOR and three series PMOS of stage 1.

Fix
  The retime flop samples the true cycle-start signal, so ``div`` comes from
  one inverter instead of two, and ``ck`` to ``div`` drops to 140 ps at ss.
  The NOR pull-down for ``prog`` is low-threshold and the swallow pull-up is
  wider. The same run at ss and 1.5 GHz then counts right with the word
  1.69 ns late and misses at 1.79 ns.
