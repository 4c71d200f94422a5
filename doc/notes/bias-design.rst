Bias core
=========

``bias_core`` is a beta multiplier. M1 is the diode-connected NMOS, M2 is four
times wider with a res_high_po of 1 x 25 um in its source, and the PMOS mirror
M3 and M4 closes the loop. M5 copies the PMOS current 1:1 and sources it into
``ibias_dco``, which the DCO takes into its diode-connected NMOS (MREF in
``dco_dac``). All mirror devices are 1 um long for matching.

The start-up leg is an inverter made of a 8 um long PMOS (MSP) and MSN, which
senses the NMOS gate ``vn``. While ``vn`` is low the inverter output ``st``
turns on MST, which pulls the PMOS gate ``vp`` down until current flows.
Once the core runs, MSN holds ``st`` near ground and the leg draws about 1 uA.

When ``en`` is low, MOFFP pulls ``vp`` to ``vdd``, MOFFN pulls ``vn`` to
``vss`` and MSC clamps ``st``, so the core and the start-up leg draw only
leakage.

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
     - current sourced into the DCO's NMOS diode

Results
-------

Schematic (transistors) with junction areas and wire estimates, loaded by an
NMOS diode of the DCO's reference size (1 x 2 um, 240 in parallel), with
``en`` rising at 100 ns in 10 ns. These are design runs outside the benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ibias_dco``
     - Supply current
     - 90% of final after ``en``
   * - tt
     - 11.1 uA
     - 34.7 uA (62 uW)
     - 13 ns
   * - ss
     - 11.4 uA
     - 34.9 uA (60 uW)
     - 17 ns
   * - ff
     - 11.1 uA
     - 34.1 uA (64 uW)
     - 10 ns

The current holds within 3% over the three corners. Settling is measured
from the start of the ``en`` edge and is well inside the 2 us budget. The
power is 0.06 mW against the 0.3 mW budget.
