Drift of a fixed band and code over supply and temperature
==========================================================

Seen
  A fixed band and code moved 58% from 1.71 V and -40 °C to 1.89 V and
  125 °C at tt. The bench's old drift pair (1.89 V and -40 °C against 1.71 V
  and 125 °C) let the supply and temperature terms cancel and showed 20%.
  With the held plates of the new ring and the old PTAT bias, band 3 at code
  512 ran at 681, 950, 751 and 1054 MHz at the four extremes (1.71 V and
  -40 °C, 1.71 V and 125 °C, 1.89 V and -40 °C, 1.89 V and 125 °C), a spread
  of 55%.

Cause
  The beta multiplier's current rises 56% over temperature. At a fixed
  11 uA into ``ibias`` the ring itself still speeds up by 14% over supply and
  by 20% over temperature (band 3, code 512, tt, new DAC, 4:1 ring mirrors),
  because its stages switch at device thresholds and the inverters share the
  delay with the starve devices. Frequency follows only about the 0.4th power of the
  control current there (0.2 to 0.6 over the designs tried), so the bias must
  move much further than the drift it cancels.

Fix
  ``bias_core`` sums three currents into ``ibias_dco``: a share of the PTAT
  current, a larger CTAT share (the gate voltage of a weakly inverted NMOS
  across a res_high_po), and less a share that rises with supply (a
  res_high_po from ``vdd`` into an NMOS diode). The CTAT share sets the
  temperature slope and the subtracted share the supply slope. The shares were
  fitted by linear solves on the measured sensitivities and then checked at
  the four extremes.

Attempts
  Design decks with ``bias_core`` and the DCO (schematic, ``ck`` loaded by
  30 fF), spread over the four extremes.

  .. list-table::
     :header-rows: 1

     * - Shares (PTAT, CTAT, supply)
       - DCO
       - Spread
     * - 1, 0, 0 (old bias)
       - band 3, code 512, tt
       - 55%
     * - 0.66, 2.35, -1.93, first CTAT branch
       - band 3, code 512, tt
       - 16.6%
     * - 0.47, 2.18, -1.34, CTAT branch in weak inversion
       - band 3, code 512, tt
       - 8.6%
     * - 0.66, 3.0, -2.44, earlier DAC and 2.5:1 ring mirrors
       - band 3, code 512 at tt, ss and ff
       - 3.0%, 5.7%, 2.7%
     * - same, new DAC and 4:1 ring mirrors for the reach
       - band 3, code 512, tt
       - 15.1%
     * - 0.48, 3.5, -2.69
       - tt band 3 and band 5 at code 512, ss band 1, ff band 8
       - 4.8%, 4.8%, 6.6%, 6.2%

  With the final ring (18 and 9 finger starve devices, 1.45 um bank units) the
  osc bench at tt put the band for 1200 MHz at band 4, code 599, which ran at
  1118.9, 1171.6, 1189.6 and 1196.8 MHz at the four extremes, a spread of
  7.0%. The ss and ff corners have not been run with the final design.
