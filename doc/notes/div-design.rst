Divider
=======

The divider (``spice/divider.spice``) is a chain of three 2/3 cells
(``div23_cell``) after Vaucher, followed by ``div_retime``. The first cell
runs on ``ck`` and takes ``mod0``, the second runs on the first cell's output
``ck2`` and takes ``mod1``, and the third runs on ``ck3`` and takes ``mod2``.
The end-of-cycle signal travels back from the third cell, whose ``mod_in`` is
tied high, to the first.

Each cell holds two TSPC flops on its own clock, with the logic in stage 1.
The state flop drives ``ck_out`` and the end-of-cycle flop drives ``mod_out``:

* ``ck_out+ = not (ck_out or mod_out and (prog or hold))``
* ``mod_out+ = ck_out and mod_in or mod_out and hold``

A cell divides by 2, and by 3 once in each cycle in which ``mod_in`` is high
and ``prog`` is set. ``mod_out`` is high for one input period a cycle. With
``hold`` high a cell stays in its end-of-cycle state with ``mod_out`` high.

Range extension
---------------

``div_retime`` drives ``hold3`` with the inverse of ``mod3``. With ``mod3`` low
the third cell rests with ``mod_out`` high, so the first two cells divide by 4
to 7. The third cell leaves that state on the first ``ck3`` edge after
``mod3`` rises, which is the edge at which it would have left it in a 8 to 15
cycle, so a word that crosses between 7 and 8 gives the right count in that
very cycle. An OR gate on the second cell's ``mod_in`` would restart the
third cell at whatever phase it had run to.

Output and retiming
-------------------

A TSPC flop in ``div_retime`` runs on ``ck2`` and rises together with ``ck3``
at the edge that starts a cycle: the second cell enters the period in which
its ``mod_in`` is high, and the third cell ends its high phase or is held. A
TSPC flop on ``ck`` retimes it, and one inverter drives ``div``, which is high
for two ``ck`` periods. The delay from ``ck`` to ``div`` (both at half
supply, ``ck`` driven by a kit ``clkbuf_4``) is 108 ps at tt, 140 ps at ss
and 87 ps at ff.

The first cell uses nfet_01v8_lvt in its flops and output inverters. The
other two cells are the same schematic and carry them too. Static gates use
nfet_01v8.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports, in order
   * - ``divider``
     - ``vdd vss ck mod3 mod2 mod1 mod0 div``
   * - ``div23_cell``
     - ``vdd vss ck_in mod_in prog hold ck_out mod_out``
   * - ``div_retime``
     - ``vdd vss ck ck2 ck3 mo2 prog2 out3 mod3 hold3 div``

Word timing
-----------

The first bit of a new word that is sampled is ``mod0``, on the third ``ck``
edge after the edge that launches ``div``. ``mod1``, ``mod2`` and ``mod3``
are sampled later in the same cycle, the last of them on the ``ck3`` edge
that ends it, about one ``ck`` period before the next ``div`` edge. The word
must therefore settle within three ``ck`` periods less the ``ck`` to ``div``
delay and about 0.1 ns of setup.

The table gives the latest change of the word, from ``div`` to the ``mod``
pins at half supply, with which the count run still counted every cycle
right, and the next step of 0.1 ns, with which it missed. The runs are the
div bench's count run at a fixed frequency with the 16-word sequence, the
flop delay of the word sequencer stepped by 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ck``
     - Counts right up to
     - Misses at
   * - tt
     - 1.5 GHz
     - 1.75 ns
     - 1.85 ns
   * - tt
     - 1.2 GHz
     - 2.25 ns
     - 2.35 ns
   * - ss
     - 1.5 GHz
     - 1.69 ns
     - 1.79 ns
   * - ss
     - 1.2 GHz
     - 2.19 ns
     - 2.29 ns

A word that changes 0.19 ns (ss) or 0.13 ns (ff) after ``div`` also counts
right at 1.5 GHz. Earlier changes were not run.

Results
-------

Schematic (transistors) with junction areas and wire estimates, from the div
bench (``benches/div.py``) run by hand with the header that signoff writes
for each corner. ``ck`` comes from a kit ``clkbuf_4``, the word from XSPICE
flops clocked by ``div`` through kit ``buf_2`` cells, and ``div`` is loaded
with two ``inv_4``, one ``buf_2`` and 10 fF. ``count_errors`` covers the
16-word sequence (every modulus from 4 to 15, both range crossings) at 1.5
and 1.2 GHz, with the word changing ``word_late_ns`` after ``div``.
``f_max_mhz`` is the highest of 1750, 2000, 2400 and 2800 MHz at which the
words 11 12 13 14 11 10, changed 0.33 to 0.38 ns after ``div``, count right.
The divider power is taken at 1.2 GHz over the same 16-word run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``count_errors``
     - 0
     - 0
     - 0
   * - ``word_late_ns``
     - 1.55
     - 1.59
     - 1.52
   * - ``f_max_mhz``
     - 2400
     - 2000
     - 2800 (top of the list)
   * - ``div_power_mw``
     - 0.38
     - 0.35
     - 0.40
   * - ``cpu_s`` (whole bench)
     - 126
     - 157
     - 155

The same count run at 300 MHz and 1.5 GHz also counted every cycle right at
ss and -40 °C, and at ff, 125 °C and 1.71 V. The divider contains no kit
passives, only wire estimates, so no run set passives against transistors.
No mismatch run and no layout were made.
