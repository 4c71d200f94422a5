Off bank plates above the supply
================================

Seen
  With the hold PMOS to ``vdd`` of the earlier ring, an off plate swung from
  0.91 to 2.33 V at tt, so the off switch saw about 2.3 V from gate to drain
  and the hold PMOS clamped the plate through its drain junction into the
  n-well on every cycle.

Cause
  The plate follows the ring node through the MIM. Held at ``vdd``, its mean
  sits at ``vdd`` and its swing reaches about half the ring swing above it.

Fix
  Every off plate is held at ``vmid``, half the supply from a divider of two
  100 kohm res_high_po resistors with a 200 fF MIM, through an NMOS gated by
  the inverted band bit. The plate then swings around ``vdd``/2 and stays
  within the rails. The channel of an on hold device loads its plate, so its
  length is a trade. At 4 um the fastest band at code 1023 ran at 1157 to
  1315 MHz over the four supply and temperature extremes at tt, against 1300
  to 1530 MHz at 1 um (design deck with ``bias_core`` and the earlier DAC),
  and the length is now 0.5 um.
  The osc bench reports the largest voltage between the terminals of any DCO
  transistor over a cycle (``device_v_max``), in the fastest band with every
  plate off, at 1.89 V.

Attempts
  The osc bench at tt read 2.27 V across the bit 4 switch of an off unit
  (``XMB4[0]``, band 0, code 700, 1.89 V) with an NMOS hold alone. It conducts
  better when the plate is below ``vmid`` than above it, so the plate's mean
  settled above ``vmid`` and its peaks rose above the supply. A PMOS gated by
  the band bit now sits beside each hold NMOS, so the pair passes both ways
  alike, and the plate of ``cb14`` swings 0.53 to 1.90 V against 0.59 to 2.19 V
  (design deck, band 0, code 700, 1.89 V, -40 °C). The stress run of the osc
  bench then read 1.974 V across ``XMB4[2]``. With ``vmid`` lowered to 0.47 of
  the supply (90 kohm below, 100 kohm above) it reads 1.951 V, now across the
  last NMOS of ``dco_buf`` (``XMN3``), whose output ``ck`` overshoots the rails
  (stress run alone at tt and 27 °C, not the whole bench).
