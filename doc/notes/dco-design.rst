Digitally controlled oscillator
===============================

The DCO (``spice/dco.spice``) is a single-ended ring of three current-starved
inverters. It is built from three leaf cells:

* ``dco_ring`` holds the three stages and their band banks,
* ``dco_dac`` turns ``ibias`` and the fine code into the starve biases
  ``vbp`` and ``vbn``,
* ``dco_buf`` restores the ring node ``osc`` to the rail-to-rail clock ``ck``.

Ring
----

Each stage is an inverter (PMOS 5 um, NMOS 2.5 um, minimum length) between a
PMOS and an NMOS starve device of five fingers each (4 um and 2 um at
0.3 um). The starve devices set the current and so most of the flicker
noise, so they are kept at twice the minimum length. The inverters are at
minimum length because the top band needs the speed.

Every stage output carries a binary bank of cap_mim_m3_1 units
(1.2 x 1.2 um, 3.6 fF at tt) weighted 1, 2, 4, 8 and 16, each switched to
``vss`` by an NMOS of 0.5 um per unit. ``band4..band0`` is the number of
units switched in, so band 0 is the fastest and band 31 the slowest. An off
switch leaves its drain junction in series with the MIM, which sets part
of the fixed node load.

When ``en`` is low, a small PMOS holds ``osc`` high, ``dco_dac`` turns the
starve devices off and ``ck`` rests low.

Fine tuning
-----------

``ibias`` (about 11 uA from ``bias_core``) enters MREF, 240 NMOS units of
1 x 2 um. A base source of 1000 units and the DAC's binary sources of 1 to
512 units sink the control current from the PMOS diode on ``vbp``, so the
control current runs from 46 uA (code 0) to 93 uA (code 1023). A 1:1 PMOS
copy feeds the NMOS diode on ``vbn``. Each ring starve device mirrors its
diode at 5:1. The DAC switches are in series with their sources and see a
static code, so their size is not critical.

The DAC code changes the frequency by about 1.4 (band 0) to 1.53 (band 31)
times at tt, which is above the 1.25 that the band plan asks for.

Clock buffer
------------

``dco_buf`` has three inverters of 1/0.5 um, 3/1.5 um and 8/4 um at minimum
length. The first is small to load one ring node lightly. ``ck`` drives the
first divider cell, the retime flop and ``out_buf``.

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
   * - ``ibias``
     - in
     - current from ``bias_core``, into an NMOS diode
   * - ``band4..band0``
     - in
     - coarse band, 0 fastest
   * - ``dac9..dac0``
     - in
     - fine code, frequency rises with code
   * - ``ck``
     - out
     - rail-to-rail clock

Osc bench
---------

``benches/osc.py`` runs the DCO with ``bias_core``, a ``sky130_fd_sc_hd__buf_2``
on ``en`` and on each band bit, a ``sky130_fd_sc_hd__inv_1`` on each DAC bit,
one ``div23_cell`` dividing by two on ``ck`` and ``out_buf`` into 100 fF.
The clock input of the retime flop stands as a 6 fF wire estimate. The ring
is started by ``.ic`` (``n1`` low, ``n2`` high, ``osc`` low), the first two
rising crossings of ``ck`` at half the supply are skipped, and the frequency
is the mean over the whole periods that follow (at least five), with about 50 time steps a period.

Every band is run at codes 0, 128, 512, 895 and 1023. Overlap of two
adjacent bands is the shared part of their frequency ranges over the wider
band's range, and the ``_cal`` figures take the range over codes 128 to 895
only. The band for 1200 MHz is the one whose predicted code (linear between
the simulated codes) lies nearest mid-code within 128 to 895. The DAC gain
is the slope between the simulated codes on either side of that code.
``dco_power_mw`` is the mean power from the DCO's own supply at that code.

For drift, that band and the rounded predicted code are run again at
1.89 V, -40 °C and at 1.71 V, 125 °C with the corner's process.
``drift_pct`` is the higher of the two frequencies over the lower, less 1,
because calibration may have been taken at either end.
``drift_room_pct`` is the smaller of f(1023)/f(895) - 1 and
1 - f(0)/f(128) at the corner's own supply and temperature, less the drift.

Results
-------

Schematic (transistors) with junction areas and wire estimates, from
``signoff sim signoff/barley.toml osc --corner CORNER``. The ss and ff runs
were made before the 0.5 fF wire estimates on the band switch nodes
(``cb``) were added, which lowered band 0 by 7% at tt and left band 31
unchanged. They must be run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, before ``cb`` estimates
     - ff, before ``cb`` estimates
   * - ``f_low_mhz``
     - 267.8
     - 214.0
     - 350.9
   * - ``f_high_mhz``
     - 1794.2
     - 1567.0
     - 2382.6
   * - ``overlap_pct``
     - 70.8
     - 48.0
     - 73.4
   * - ``f_low_cal_mhz``
     - 292.0
     - 229.7
     - 385.3
   * - ``f_high_cal_mhz``
     - 1750.6
     - 1541.7
     - 2308.3
   * - ``overlap_cal_pct``
     - 61.3
     - 29.0
     - 65.0
   * - band and code for 1200 MHz
     - 3, 475
     - 1, 291
     - 7, 543
   * - ``kdco_khz_per_code``
     - 488
     - 357
     - 459
   * - ``dco_power_mw``
     - 0.93
     - 0.78
     - 1.08
   * - ``drift_cold_mhz`` (1.89 V, -40 °C)
     - 1047.3
     - not printed
     - not printed
   * - ``drift_hot_mhz`` (1.71 V, 125 °C)
     - 1301.8
     - not printed
     - not printed
   * - ``drift_pct``
     - 24.3
     - 29.6
     - 18.7
   * - ``drift_room_pct``
     - -21.6
     - -27.9
     - -15.0
   * - ``cpu_s``
     - 287
     - 324
     - 508

The drift of a fixed band and code over supply and temperature is far
larger than the DAC range left outside codes 128 to 895, so a loop
calibrated at one end of the range can run out of DAC codes at the other.
The cause has not been analysed, and the design is not yet changed for it.

The bench takes 4.8 to 8.5 CPU minutes a corner against an aim of 3, about 40%
of it in the toggling divider cell and output buffer on ``ck``.

Not run
-------

No phase noise or jitter estimate, no mismatch run and no crossing runs
(ss cold, ff hot at low supply) have been made for the DCO yet.

Loop interface
--------------

``tuning(run_dir, header, netlist, band, codes, vdd=None, temp=None)`` in
``benches/osc.py`` returns the frequencies in MHz of one band at the given
codes with the bench's loads, and ``choose_band(table, target_mhz)`` in
``benches/meas/osc.py`` picks the band from a table ``{band: {code: MHz}}``
as the bench does. ``start_voltages(vdd, instance)`` gives the ``.ic``
values that start the ring at once.
