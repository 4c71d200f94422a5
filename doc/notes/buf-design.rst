Reference and output buffers
============================

``ref_buf`` and ``out_buf`` are chains of four inverters at minimum length,
each about 2.5 times the one before, so the output has the polarity of the
input. The first inverter is 1 um PMOS and 0.5 um NMOS, which keeps the load
on ``ref_in`` and on ``ck`` light. The last stage of ``ref_buf`` is 10 um and
5 um, sized for the TDC start path and the logic clock (about 35 fF). The
last stage of ``out_buf`` is 14 um and 7 um for 100 fF. Large devices are
single fingers repeated with ``mult``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports, in order
   * - ``ref_buf``
     - ``vdd vss ref_in ref``
   * - ``out_buf``
     - ``vdd vss ck clk_out``

Results
-------

Schematic (transistors) with junction areas and wire estimates, from the div
bench. ``ref_buf`` is driven at 100 MHz by a source with 300 ps edges through
100 ohm and 1 pF, and loaded with two ``inv_4``, one ``buf_2`` and 10 fF.
``out_buf`` is driven at 1.2 GHz by a kit ``clkbuf_4`` and loaded with
100 fF. The swing is the lowest high level less the highest low level,
each taken halfway between crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``ref_buf_power_mw``
     - 0.029
     - 0.027
     - 0.032
   * - ``out_buf_power_mw``
     - 0.69
     - 0.63
     - 0.75
   * - ``out_swing_pct``
     - 99.9
     - 99.6
     - 100.0

At ss the 10 to 90% rise time is 68 ps at ``ref`` and 126 ps at ``clk_out``.
