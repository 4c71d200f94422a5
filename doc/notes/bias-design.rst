Bias core
=========

``bias_core`` sources ``ibias_dco`` into the DCO's reference diode (MREF in
``dco_dac``). The current is the sum of three shares, chosen so that a fixed
band and code of the DCO holds its frequency over supply and temperature (see
the note on drift of a fixed band and code).

* A beta multiplier makes the PTAT current. M1 is the diode-connected NMOS, M2
  is four times wider with a res_high_po of 1 x 25 um in its source, and the
  PMOS mirror M3 and M4 closes the loop. M5 copies 0.48 of it to the output.
* M6P feeds a copy of the PTAT current into M6, a 160 um NMOS in weak
  inversion. The low-threshold follower M7 holds the gate of M6 across R2
  (res_high_po, 0.35 x 75 um), so R2 carries the gate voltage of M6 over its
  resistance, a current that falls 27% from -40 to 125 °C. MC takes it and MOC
  copies 3.5 of it to the output.
* R3 (res_high_po, 0.35 x 150 um) from ``vdd`` into the diode MS carries a
  current that rises with supply, and MSO sinks 2.69 of it from the output,
  so the output falls as the supply rises.

Every mirror device is 1 um long or longer. The start-up leg is an inverter
made of an 8 um long PMOS (MSP) and MSN, which senses ``vn``. While ``vn`` is
low, ``st`` turns on MST, which pulls ``vp`` down until current flows.

When ``en`` is low, MOFFP pulls ``vp`` to ``vdd``, MOFFN pulls ``vn`` to
``vss``, MSC clamps ``st``, MOFF6 clamps the gate of M7 and MRE opens the
supply share, so the core draws only leakage.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V
   * - ``en``
     - in
     - enable, active high
   * - ``ibias_dco``
     - out
     - current sourced into the DCO's NMOS diode, about 11 uA at tt

Shares
------

Operating points of the bias core alone at tt, loaded by an NMOS diode (design
deck, schematic). Currents in uA.

.. list-table::
   :header-rows: 1

   * - Conditions
     - PTAT (M4)
     - CTAT (MC)
     - Supply (MS)
   * - 1.71 V, -40 °C
     - 8.76
     - 7.71
     - 6.44
   * - 1.71 V, 125 °C
     - 13.69
     - 5.64
     - 6.29
   * - 1.89 V, -40 °C
     - 9.10
     - 7.74
     - 7.59
   * - 1.89 V, 125 °C
     - 14.13
     - 5.66
     - 7.32
   * - 1.8 V, 27 °C
     - 11.23
     - 6.89
     - 6.99

The output is the difference of large shares, so it moves more with process
than the PTAT current alone did. The DCO's frequency at each corner comes from
the osc bench, and the settling after ``en`` has not been measured since the
CTAT and supply shares were added.
