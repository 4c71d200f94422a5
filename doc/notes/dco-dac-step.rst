DCO settling after a DAC code step
==================================

Seen
  The loop moves the DAC code on every reference cycle, and each move kicked the
  DCO far past its new frequency (see the loop note on the DAC step). The same
  kick was reproduced on the DCO alone at tt, band 3, with the osc bench's loads
  and the DAC bits driven through ``sky130_fd_sc_hd__buf_2``. A step from 511 to
  512 raised the frequency from 1218 MHz to 1636 MHz within two periods, and it
  was still at 1340 MHz 13 ns later. ``vbp`` fell from 0.49 V to 0.24 V and
  ``ibias`` rose by 9 mV.

Cause
  Three effects added up.

  * A unit that was switched off let its drain fall towards ``vss``, and a unit
    switched on had to charge its drain from ``vbp`` again.
  * The drains of all 2023 base and DAC units, about 2 pF, hung on ``vbp``, so
    the PMOS diode settled ``vbp`` with a time constant of about 4 ns. With plain
    current steering a 512-code step was still about 1% away from its new frequency
    10 ns later.
  * Every swing of a unit drain reached ``ibias`` through the units' gate-drain
    capacitance. ``ibias`` carries 18 pF of unit gates on a diode of about
    11 uA, so such a disturbance took about 100 ns to fade.

Fix
  ``dco_dac`` is now a cascoded current-steering DAC. Every unit has its own
  NMOS cascode (``vk``, length 1 um), and a switch pair above the cascode steers
  its current either into ``vbp`` or into the dummy node ``vdum``. ``vdum`` is a
  PMOS diode scaled to sit at ``vbp`` at mid-code. The unit drains stay at
  about 0.19 V (tt), so nothing collapses and nothing couples into ``ibias``,
  and ``vbp`` sees only the small cascode and switch drains. The base current and the reference diode are cascoded the
  same way, so every unit works at the reference's drain voltage. A wide-swing
  bias (``MQN`` to ``MQB``) sets ``vk``, which holds a 20 x 20 um cap_mim_m3_1.

  The reference was halved to 120 units and the PMOS and NMOS diodes doubled, so
  the DAC current doubles and the ring mirrors drop from 5:1 to 2.5:1. This
  halves the time constant of ``vbp``, at a cost of about 0.35 mW.

  Each bit is driven by an inverter and two drivers that rise fast and fall
  slowly, so the switch pair makes before it breaks in both directions. With a
  plain inverter the cascode drain floated for an inverter delay on every falling
  bit, and the switch released its charge into ``vbp``, which gave 0.3% of extra
  frequency for two periods after a 1-code step.

Run
  ``signoff sim signoff/barley.toml osc --corner CORNER`` (schematic, with
  junction areas and wire estimates), at band 3 for tt. The figures are defined
  in the DCO design note. "First two periods" is the error of the mean frequency
  over the first two periods after the step, against the run held at the new
  code.

  .. list-table::
     :header-rows: 1

     * - Step (codes), tt
       - Change
       - First two periods
       - 5 ns after the step
     * - 511 to 512
       - +0.31 MHz
       - -0.07%
       - +0.001%
     * - 512 to 511
       - -0.31 MHz
       - -0.10%
       - -0.016%
     * - 509 to 514
       - +2.18 MHz
       - -0.13%
       - -0.004%
     * - 514 to 509
       - -2.18 MHz
       - +0.003%
       - -0.001%
     * - 480 to 544
       - +27.9 MHz
       - -0.30%
       - -0.006%
     * - 544 to 480
       - -27.9 MHz
       - +0.41%
       - +0.009%
     * - 256 to 768
       - +224.7 MHz
       - -7.1%
       - +0.010%
     * - 768 to 256
       - -224.7 MHz
       - +5.8%
       - +0.003%

  The old DAC gave 1636 MHz against 1218 MHz for the 511 to 512 step in the same
  setup, so the first two periods moved by 34%.

Limits
  A 1-code step still moves the frequency by 0.1% (tt) to 0.33% (ff) for two
  periods at mid-code, which is more than the step's own change
  (``dac_step_overshoot_ratio`` 3.6 at tt, 6.9 at ss, 15 at ff). That is 0.002
  to 0.007 periods of phase. Away from mid-code ``vdum`` and ``vbp`` part, and an
  ad hoc run at tt gave 0.8% to 1.2% for two periods on the 639 to 640 carry,
  against the same run 8 ns later.
  At ss a 512-code step leaves a tail of 0.1% that fades slowly, because
  ``vdum`` moves by about 0.2 V with such a step and the cascodes pass a little
  of that to the unit drains and so into ``ibias``. A ``vdum`` that does not
  move with the code would remove both.
