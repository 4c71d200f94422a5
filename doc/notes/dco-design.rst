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

While a unit is off, its plate is held at ``vdd`` by a PMOS of 0.42/1 um
gated by the same band bit. Left floating, the plate was pumped by the
switch's junction and the frequency crept by about 1 MHz/us (see the note on
DCO bank plates held while off). The device is long enough that an off unit
still loads its stage mainly through the junctions, and short enough that
its gate does not.

When ``en`` is low, a small PMOS holds ``osc`` high, ``dco_dac`` turns the
starve devices off and ``ck`` rests low.

Fine tuning
-----------

``ibias`` (about 11 uA from ``bias_core``) enters MREF, 120 NMOS units of
1 x 2 um. A base source of 1000 units and the DAC's binary sources of 1 to 512
units sink the control current from the PMOS diode on ``vbp``, so the control
current runs from about 92 uA (code 0) to 186 uA (code 1023). A 1:1 PMOS copy
feeds the NMOS diode on ``vbn``. Each ring starve device mirrors its diode at
2.5:1.

The DAC steers its current, because the loop changes the code on every
reference cycle. Every unit has its own NMOS cascode (``vk``, 1.68/1 um for 32
units), and above it a pair of 0.84/0.15 um switches sends the current into
``vbp`` or into the dummy node ``vdum``. The unit drains therefore stay at about
0.19 V whatever the code, nothing couples into ``ibias``, and ``vbp`` sees only
the cascode and switch drains. The base current and the reference diode are
cascoded the same way, so every unit works at the reference's drain voltage.
``vk`` comes from a wide-swing bias (``MQN`` to ``MQB``) fed from ``ibias`` and
holds a 20 x 20 um cap_mim_m3_1.

``vdum`` is a PMOS diode sized to sit on ``vbp`` at mid-code. Away from
mid-code the two nodes part (by up to 0.1 V at the ends of the calibration
range), and a cascode drain that moves between them carries that difference
into ``vbp`` when its bit switches. The switch pair is driven by an inverter and
two drivers with a fast rise and a slow fall, so it makes before it breaks in
both directions.

The DAC code changes the frequency by about 1.4 (band 0) to 1.5 (band 31) times
at tt, which is above the 1.25 that the band plan asks for.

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
is the mean over the whole periods that follow (at least four), with about 50
time steps a period.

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

For the DAC steps, that band is run with the DAC bits driven through
``sky130_fd_sc_hd__buf_2`` from a PWL with 50 ps edges, as the loop's logic
drives them. Each step size of 1, 5, 64 and 512 codes is taken around mid-code
(511 to 512, 509 to 514, 480 to 544, 256 to 768), up and down, 3 ns after the
start. Every code is also held alone for a whole run, and the new frequency
is read from that held run over the same window, so any settling of the ring
after its start cancels.
``dac_step_settle_pct`` is the largest error, over the eight steps, of the mean
frequency over four periods from the first rising edge 5 ns after the step, as a
percent of the held run's. ``dac_step_overshoot_ratio`` is the largest excursion
beyond the held run in the direction of the step, over two-period windows that
start at each edge within those 5 ns, divided by the step's own frequency
change.

Results
-------

Schematic (transistors) with junction areas and wire estimates, from
``signoff sim signoff/barley.toml osc --corner CORNER`` with the cascoded
steering DAC. The tt column is from the ring with held bank plates. The ss and
ff columns are from the ring before that change (floating plates) and have not
been rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``f_low_mhz``
     - 256.8
     - 203.8
     - 340.3
   * - ``f_high_mhz``
     - 1822.3
     - 1451.4
     - 2183.9
   * - ``overlap_pct``
     - 63.3
     - 59.8
     - 78.7
   * - ``f_low_cal_mhz``
     - 280.9
     - 220.1
     - 374.7
   * - ``f_high_cal_mhz``
     - 1783.1
     - 1425.2
     - 2108.9
   * - ``overlap_cal_pct``
     - 51.6
     - 45.6
     - 72.2
   * - DAC range of a band, f(1023) / f(0)
     - 1.33 to 1.61
     - 1.32 to 1.42
     - 1.54 to 1.68
   * - band and code for 1200 MHz
     - 3, 337
     - 1, 544
     - 6, 516
   * - ``kdco_khz_per_code``
     - 466
     - 246
     - 489
   * - ``dco_power_mw``
     - 1.25
     - 1.17
     - 1.42
   * - ``drift_cold_mhz`` (1.89 V, -40 °C)
     - 1081.5
     - 945.1
     - 1201.0
   * - ``drift_hot_mhz`` (1.71 V, 125 °C)
     - 1301.2
     - 1201.8
     - 1454.2
   * - ``drift_pct``
     - 20.3
     - 27.2
     - 21.1
   * - ``drift_room_pct``
     - -17.8
     - -25.3
     - -17.1
   * - ``dac_step_settle_pct``
     - 0.019
     - 0.103
     - 0.022
   * - ``dac_step_overshoot_ratio``
     - 34.7
     - 6.9
     - 15.0
   * - ``cpu_s``
     - 760
     - 673
     - 1207

At tt the ring with held plates meets the rows of the band plan (``osc_low``,
``osc_high``, ``band_overlap`` and their ``_cal`` rows), and every band keeps a
DAC range above 1.25. Holding the plates made the fast bands faster (band 0
from 1773 to 1822 MHz at code 1023) and narrowed the DAC range of band 0 from
1.45 to 1.33, so the range of band 0 at ss, which was 1.32 with floating
plates, must be checked again. The DCO alone at band 3 no longer drifts after
start (see the note on DCO bank plates held while off).

The drift of a fixed band and code over supply and temperature is far larger
than the DAC range left outside codes 128 to 895, so a loop calibrated at one
end of the range can run out of DAC codes at the other. The cause has not been
analysed, and the design is not yet changed for it.

Every DAC step settles within 0.025% 5 ns after the step at tt and ff. At ss
the 512-code steps leave a slow tail of about 0.1% (see the note on DAC step
settling). In the 512 to 511 step, where every bit switches, ``vbp`` rises by
up to 24 mV for about 0.3 ns and the ring falls behind by 11 ps with held
plates and 12 ps with floating plates. The two-period windows that contain
this kick read about 9 MHz low at tt in both directions of the step, against a
step of 0.26 MHz.
Whether the first window after the step contains the kick depends on the
ring's phase at the step, which is why ``dac_step_overshoot_ratio`` moved from
3.6 to 34.7 when the plates were held.

The bench took 10 to 20 CPU minutes a corner against an aim of 3, of which the
DAC steps take about 1.5. The CPU time was measured on a shared machine, and the
same deck ran about 1.1 times slower with the new DAC than with the old one
when run alone.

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
