Top band too slow and fine tuning without effect
================================================

Seen
  The first DCO schematic ran at 716 MHz in its fastest band at tt, and
  the full DAC span moved it by 3% (design deck with ``bias_core``, band 0,
  codes 0 and 1023, ck loaded with 20 fF).

Cause
  The ring inverters were 2 x 1 um and 1 x 1 um at 0.3 um length, so their
  own drive and the fixed load on each node (next gates, off band switches,
  buffer input) set the delay. The starve devices, 3 x 4 um PMOS and
  3 x 2 um NMOS at a control current of 14 to 35 uA, were not the limit, so
  the DAC current hardly reached the delay.

Fix
  The inverters are 5 um and 2.5 um at minimum length, and each starve
  device is five 4 um (PMOS) or 2 um (NMOS) fingers at 0.3 um, which keeps
  the devices that set the current at twice the minimum length. The control
  current is a base of 1000 units plus the DAC's 1023, from a 240 unit
  reference, and the MIM unit is 1.2 x 1.2 um. The osc bench at tt then gives
  1374 to 1926 MHz in band 0 and 268 to 411 MHz in band 31, before the
  wire estimates on the band switch nodes took band 0 down by 7%.
