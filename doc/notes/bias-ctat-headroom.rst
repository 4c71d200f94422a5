CTAT share collapsing at low supply and cold
=============================================

Seen
  The first CTAT branch of ``bias_core`` (M6 2/1 um, M7 2/1 um, MC 8/1 um)
  gave a current that rose with temperature and with supply. At tt its gate
  node ``g6`` sat at 0.45 V at 1.71 V and -40 °C but at 0.61 V at 1.89 V and
  -40 °C, so the CTAT share moved 33% with supply alone (bias core alone,
  loaded by an NMOS diode, operating point at the four extremes).

Cause
  M6 ran in strong inversion on the PTAT copy, so its gate voltage hardly fell
  with temperature. At 1.71 V and -40 °C the stack of M7 over ``g6`` and the
  diode MC above it left no headroom, M7 fell into triode and M6P dropped out,
  so ``g6`` was set by the supply instead of by M6.

Fix
  M6 is 160 um wide at 1 um (weak inversion), M7 is a low-threshold NMOS of
  20/1 um and MC is 64/1 um. ``g6`` then falls from 0.57 V to 0.45 V from
  -40 to 125 °C and moves less than 5 mV with supply at tt, and the CTAT share
  falls 27% over temperature at every process corner.
