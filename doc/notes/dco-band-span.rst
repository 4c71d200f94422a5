Fine tuning span of a band
==========================

Seen
  The osc bench of the whole CI run (schematic) read ``overlap_cal_pct`` at
  6.3, -26.0 and 19.3 at tt, ss and ff against at least 10, and
  ``room_up_pct`` at 5.9, 4.5 and 8.3 against at least 10. At ss a band
  spanned only 1.31:1 from code 0 to 1023 (band 1), and bands 1 and 2 left a
  gap of 28 MHz over codes 320 to 700.

Cause
  A design deck of the DCO with ``bias_core`` and the bench's loads was run
  at ss, 1.71 V and 125 °C (schematic, 14 periods at 50 points a period,
  the ring on its own supply so that its mean current can be read). The
  control current is the base plus the code, in DAC units.

  .. list-table::
     :header-rows: 1

     * - Band 1, code
       - Control current (units)
       - Frequency (MHz)
       - Ring current (uA)
       - Charge a cycle (pC)
       - Lowest drain of the PMOS starve device (V)
     * - 0
       - 800
       - 1003
       - 215.8
       - 0.215
       - 1.538
     * - 700
       - 1500
       - 1255
       - 295.4
       - 0.235
       - 1.575
     * - 1023
       - 1823
       - 1310
       - 311.5
       - 0.238
       - 1.587

  The control current rises 2.28 times from code 0 to 1023 while the ring's
  current rises only 1.44 times. The PMOS starve device comes within 0.12 to
  0.17 V of ``vdd`` while it charges its node, so it conducts in triode. The
  inverter PMOS in series with it (5/0.15 um against 72/0.3 um) is driven by
  the slow edge of the stage before and takes most of the drop, so in the fast
  bands the inverters and not the starve devices set the current. The ring
  nodes no longer reach the rails (0.23 to 1.52 V at code 0). The frequency
  follows the control current to a power of 0.36 from code 0 to 700 and of
  0.22 from 700 to 1023, where the base of 800 units leaves a current ratio
  of only 1.215. ``room_up_pct`` would need a power near 0.5.
  The slow corner, where the starve devices have the least headroom, is the
  worst.

Fix
  None is kept, and the DCO stays as it was. Wider inverters with a smaller
  DAC base meet both rows at tt and ss, but at ff the same ring no longer
  tunes monotonically near code 0 in the fast bands (below).

Attempts
  Design decks as above at ss, 1.71 V and 125 °C, and band 0 at 1.71 V and
  -40 °C, the worst extreme for ``osc_high_cal`` (at least 1320 MHz at code
  700). Every frequency is in MHz, and the room is f(1023) / f(700) - 1 in
  band 1. The DAC change keeps the current at code 700 while lowering the
  base: a base of 512 units with ``MREF`` at 96 units gives each unit 5/4 of
  its former current, and a base of 416 with ``MREF`` at 90 gives it 4/3.

  .. list-table::
     :header-rows: 1

     * - Ring and DAC
       - Band 1 at 320, 700, 1023
       - Band 2 at 700
       - Room (%)
       - Band 0 at 700, -40 °C
     * - as in the CI run
       - 1146, 1255, 1310
       - 1115
       - 4.4
       - 1335
     * - starve devices and their diodes twice as wide
       - 1270, 1361, 1415
       - 1208
       - 4.0
       - not run
     * - inverters twice as wide (PMOS 10 um, NMOS 5 um)
       - 1176, 1358, 1487
       - 1232
       - 9.5
       - 1373
     * - inverters 2.5 times as wide
       - 1130, 1315, 1453
       - 1199
       - 10.5
       - 1296
     * - inverters three times as wide
       - 1065, 1249, 1390
       - 1144
       - 11.3
       - not run
     * - inverter PMOS 15 um, NMOS 5 um
       - 1100, 1284, 1418
       - 1172
       - 10.4
       - 1285
     * - inverter PMOS 10 um, NMOS 2.5 um, base 416, 1.5 um bank units
       - not run, 1302, 1398
       - not run
       - 7.4
       - not run
     * - inverters twice as wide, base 512
       - 1153, 1380, 1531
       - 1253
       - 10.9
       - 1422
     * - the same with 1.5 um bank units
       - 1149, 1374, 1524
       - 1242
       - 10.9
       - 1423
     * - inverters twice as wide, base 416, 1.5 um bank units
       - 1128, 1370, 1529
       - 1238
       - 11.6
       - 1425.8 (bench)
     * - present ring, base 416
       - 1112, 1262, 1330
       - 1123
       - 5.4
       - not run

  Starve devices and diodes twice as wide ran band 1 faster at code 0 (1200
  MHz) and spanned only 1.18:1, because the drain capacitance of the starve
  devices feeds each edge directly. Wider inverters raise the room above code
  700 but load the ring, and beyond twice the width band 0 falls below 1320
  MHz at code 700 at -40 °C. Wider inverters also speed up the slow bands.
  With base 512 and 1.45 um bank units, band 31 at code 320 ran at 543.1 MHz
  at ff, 1.71 V and 125 °C against at most 540, and at 514.2 MHz with 1.5 um
  units.

  The last row went to the osc bench, ``signoff sim signoff/barley.toml osc
  --corner C -j 1 --samples 0`` (schematic).

  .. list-table::
     :header-rows: 1

     * - Row (figure)
       - Limit
       - tt, CI run and trial
       - ss, CI run and trial
     * - ``band_overlap_cal`` (``overlap_cal_pct``)
       - at least 10
       - 6.3, 57.1
       - -26.0, 45.0
     * - ``room_up`` (``room_up_pct``)
       - at least 10
       - 5.9, 14.9
       - 4.5, 11.7
     * - ``room_down`` (``room_down_pct``)
       - at least 10
       - 17.7, 18.6
       - 12.4, 15.3
     * - ``osc_low_cal`` (``f_low_cal_mhz``)
       - at most 540
       - 305.5, 300.6
       - 198.5, 193.9
     * - ``osc_high_cal`` (``f_high_cal_mhz``)
       - at least 1320
       - 1672.8, 1843.1
       - 1331.3, 1425.8
     * - ``band_overlap`` (``overlap_pct``)
       - at least 10
       - 64.7, 78.7
       - 54.6, 68.8
     * - ``drift`` (``drift_pct``)
       - at most 8
       - 10.5, 10.8
       - 14.4, 29.9
     * - ``device_voltage`` (``device_v_max``, V)
       - at most 1.95
       - 1.9549, 1.9682
       - 1.9564, 1.9821
     * - band and code for 1200 MHz
       -
       - 4 at 578.6, 4 at 474.2
       - 1 at 516.8, 1 at 435.0
     * - ``kdco_khz_per_code``
       -
       - 398.5, 803.8
       - 286.5, 624.4
     * - ``dco_power_mw``
       -
       - 1.475, 1.593
       - 1.125, 1.218

  At ff the bench stopped, because band 0 read 2373.8, 2216.7, 2603.0 and
  2929.5 MHz at codes 0, 320, 700 and 1023. Bands 1, 4 and 6 also read faster
  at code 0 than at code 320 in its walks. A design deck of band 0 at code 0
  (ff, 1.89 V, -40 °C, 40 periods) shows why. The ring node swings only from
  0.61 to 1.25 V, against 0.30 to 1.55 V with the present ring, and the period
  moves from 311 ps at 2.3 ns to 440 ps at 8 ns and back to 392 ps at 27 ns,
  while at code 320 it settles at 449 ps within 3.5 ns. With strong inverters
  and little current the ring runs in a small swing whose frequency no longer
  follows the current, and which follows the slow settling of the plates and
  of ``vmid``. The present ring settles at 508 ps within 3 ns there.

  Other rings were tried on that point alone (band 0, code 0, ff, 1.89 V,
  -40 °C). Each swing is that of ``n1`` from about 8 ns on. All but the
  first two have 1.5 um bank units. The rings with bases of 608 and 704 and
  the ring 1.6 times as wide were not run at ss.

  .. list-table::
     :header-rows: 1

     * - Ring and DAC
       - Swing (V)
       - Period at about 4, 8 and 19 ns (ps)
     * - present
       - 0.30 to 1.55
       - 509, 510, 508
     * - inverters twice as wide, present DAC
       - 0.43 to 1.48
       - 471, 473, 465
     * - inverters twice as wide, base 704 (``MREF`` 110)
       - 0.45 to 1.45
       - 467, 472, 463
     * - inverters twice as wide, base 608 (``MREF`` 105)
       - 0.50 to 1.40
       - 463, 471, 459
     * - inverters twice as wide, base 512 (``MREF`` 96)
       - 0.54 to 1.35
       - 466 (5 ns), 465 (11 ns), 453
     * - inverters 1.6 times as wide, base 416
       - 0.56 to 1.34
       - 462, 470, 453
     * - inverters twice as wide, base 416 (the bench's trial)
       - 0.61 to 1.25
       - 395, 437, 411

  With base 704 band 0 ran at 461 ps at code 128 and 439 ps at code 320, so
  that ring hardly tunes from code 0 to 128. The first band of a walk is
  read within its first 3 ns, while the ring still runs faster than it
  settles (8% faster for the present ring at 1 ns, 40% for the trial at
  2.3 ns). No ring tried gives the room at ss and keeps its low codes at ff.
  The trial also doubled ``kdco_khz_per_code``, which the model's DAC noise
  terms of the jitter estimate scale with, and it doubled the drift at ss.
  Band 1 at code 435 ran at 1070.7, 1203.3, 1134.1 and 1390.7 MHz at 1.71 V
  and -40 °C, 1.71 V and 125 °C, 1.89 V and -40 °C and 1.89 V and 125 °C.
  The stronger ring also raised the largest device voltage, now across
  ``XMB4[2]`` of ``dco_ring`` at tt and ss.

  The loop bench at ss on the trial (``signoff sim signoff/barley.toml loop
  --corner ss -j 1 --samples 0``) locked, and its settling run held within
  Tc/16 from cycle 47 with a largest error of 3.74% of T (cycle 52 and 5.92%
  in the CI run). The model run's error was 33.8% against at most 20 (74.8%
  in the CI run), and the transistor run read one captured code off the
  waveforms against none in the CI run, so ``loop_code_check`` would have
  been lost. The analog power was 4.26 mW there.

  The dacloop bench on the trial's DAC (``signoff sim signoff/barley.toml
  dacloop --corner C -j 1 --samples 0``) read 1.71, 1.85 and 1.81 MHz at tt,
  ss and ff against 1.69, 1.86 and 1.80 in the CI run.

  The present ring with the base of 416 units alone leaves bands 1 and 2
  overlapping by about 7% at ss (design deck), and at ff band 0 at code 0 it swings only from
  0.46 to 1.44 V and drifts from 531 ps at 8.7 ns to 522 ps at 21 ns.

  A ring that meets both rows at every corner needs its inverters strong
  against the current at ss and code 700 to 1023 and weak against it at ff
  and code 0. The starve devices' headroom at ss is what a cascoded or
  regulated starve supply would address.
