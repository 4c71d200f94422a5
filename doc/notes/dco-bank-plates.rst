DCO bank plates held while off
==============================

Seen
  The DCO alone with ``bias_core`` and the oscillator bench's loads (band 3,
  code 532, tt) kept speeding up for more than a microsecond after start, from
  1197.9 MHz at 5 ns to 1203.2 MHz at 1150 ns, which the closed loop could not
  follow (see the loop note on DCO drift from floating bank plates).

Cause
  While a band unit is off, the plate between its MIM and its NMOS switch had
  no DC path. The ring swing reaches the plate through the MIM, the switch's
  drain junction clamps it on every low swing, and nothing pulls it back, so
  its mean rises slowly and the load of every stage changes with it.

Fix
  Every plate now has a PMOS of 0.42/1 um to ``vdd`` (``MH11`` to ``MH34``,
  one per bit and stage), gated by the same band bit as its switch. It
  conducts only while the switch is off, so no inverted band bit is needed.
  The off plate then rides the ring swing around about 1.63 V (0.91 to
  2.33 V for ``cb24`` at tt). Its mean settles within a few nanoseconds,
  because the PMOS gives it a DC path to ``vdd`` and the PMOS drain junction
  clamps its peaks.

  The length is a trade, taken from short tt runs at band 0, code 512. A
  0.15 um device is strong enough to make every off unit a full, lossy load,
  and the ring stopped oscillating. At 2 um the gate loads the plate and the
  frequency fell from 1550 MHz (floating plates) to 1384 MHz. At 1 um it rose
  to 1633 MHz, probably because the switch's drain junction now sits at a
  high reverse bias.

  The off plate rises about 0.5 V above ``vdd``, so the off switch and the
  hold device see about 2.3 V from gate to drain at tt. This has not been
  checked against the kit's oxide limits.

Run
  Schematic (transistors), tt, 1.8 V, 27 °C, a 1 us transient with a 25 ps
  maximum step (at least 30 points a period), the bench's loads and ``.ic``
  start. The frequency is the slope of the rising crossings of ``ck`` over
  each window.

  .. list-table::
     :header-rows: 1

     * - Band, code
       - 20 to 120 ns
       - 900 to 1000 ns
       - 20 to 40 ns
       - 980 to 1000 ns
     * - 3, 532
       - 1285.802 MHz
       - 1285.802 MHz
       - 1285.792 MHz
       - 1285.792 MHz
     * - 3, 337
       - 1201.997 MHz
       - 1201.995 MHz
       - 1201.969 MHz
       - 1201.997 MHz
     * - 4, 660
       - 1189.664 MHz
       - 1189.664 MHz
       - 1189.652 MHz
       - 1189.657 MHz

  Band 3 near code 337 is the tt band and code for 1200 MHz of the
  oscillator bench after the fix. The drift check was not run at ss or ff.
