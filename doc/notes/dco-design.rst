Digitally controlled oscillator
===============================

The DCO (``spice/dco.spice``) is a single-ended ring of three current-starved
inverters, built from three leaf cells:

* ``dco_ring`` holds the three stages, their band banks and the plate rail,
* ``dco_dac`` turns ``ibias`` and the fine code into the starve biases
  ``vbp`` and ``vbn``,
* ``dco_buf`` restores the ring node ``osc`` to the rail-to-rail clock ``ck``.

Ring
----

Each stage is an inverter (PMOS 5 um, NMOS 2.5 um, minimum length for the top
band) between a PMOS starve device of 18 fingers of 4 um and an NMOS starve
device of 9 fingers of 2 um, both at 0.3 um, twice the minimum length, because
the devices that set the current set most of the flicker noise.

Every ring node carries a binary bank of cap_mim_m3_1 units (1.45 x 1.45 um)
weighted 1, 2, 4, 8 and 16, each switched to ``vss`` by an NMOS of 0.5 um a
unit. ``band4..band0`` is the number of units switched in, so band 0 is the
fastest. An off unit's plate is held at ``vmid`` through an NMOS of
0.42/0.5 um gated by the inverted band bit and a PMOS of the same size gated
by the band bit, so the plate swings about ``vmid`` (see the note on off bank
plates above the supply). ``vmid`` comes from res_high_po resistors of
100 kohm above and 90 kohm below, and holds a 200 fF MIM. Every plate net carries a wire estimate of
0.75 to 4.5 fF by its weight.

When ``en`` is low, a small PMOS holds ``osc`` high, ``dco_dac`` turns the
starve devices off and ``ck`` rests low.

Fine tuning
-----------

``ibias`` enters MREF, 120 NMOS units of 2/4 um behind their cascode. A base of
800 units (of half the area, because the base needs no matching) and the DAC's
1023 units sink the control current from ``so``, the source of the common-gate
device MCO, whose drain is the PMOS diode on ``vbp`` (16/0.3 um). A 1:1 PMOS
copy feeds the NMOS diode on ``vbn`` (4/0.3 um). Each ring starve device
mirrors its diode at 4.5:1. The control current runs from about 74 uA at code
0 to 168 uA at code 1023 at tt.

The five MSBs drive 31 segments of 32 units and the five LSBs binary units of
1 to 16. Every unit or segment has its own NMOS cascode (``vk``, 1.68/1 um) and
a switch pair that steers its current to ``so`` or to ``sd``. ``sd`` is the
source of MCD, a replica of MCO with its drain on ``vdd``, and carries a bleed
of 800 units, so ``so`` and ``sd`` match at mid-code and stay within 25 mV over
the accepted codes. The gates of MCO and MCD are set by MCGR and the long
triode MQR, which put ``so`` and ``sd`` near 0.4 V. ``vk`` comes from the
wide-swing bias MQN to MQB and holds a 20 x 20 um MIM (see the notes on DAC
step settling and on DAC steps backwards over mismatch).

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
on ``en`` and on every band and DAC bit, one ``div23_cell`` dividing by two on
``ck`` and ``out_buf`` into 100 fF. The clock input of the retime flop stands
as a 6 fF wire estimate. The ring is started by ``.ic`` (``n1`` low, ``n2``
high, ``osc`` low), the first rising crossing of ``ck`` at half the supply is
skipped, and the frequency is the mean over the whole periods that follow (at
least two). The band table runs as walks of eight bands at one code, and there
a band reads the two periods after the first edge that follows its bank
change. The step is about 36 points a period at the estimated frequency. All
runs of a phase share two ngspice processes, one a worker, and use KLU.

Every band is run at codes 0, 320, 700 and 1023 at the corner's own supply and
temperature. Overlap of two adjacent bands is the shared part of their
frequency ranges over the wider band's range, and the ``_cal`` overlap takes
the range over codes 320 to 700 only. The band for 1200 MHz is the one whose
predicted code (linear between the simulated codes) lies nearest mid-code
within 320 to 700, and ``kdco_khz_per_code`` is the slope between the codes
that bracket it. ``dco_power_mw`` is the mean power from the DCO's own supply
there.

That band at the rounded predicted code, band 0 at code 700 and band 31 at code
320 are run again at 1.71 and 1.89 V, each at -40 and 125 °C, with the corner's
process. ``drift_pct`` is the highest frequency of the fixed band and code over
the lowest, less 1. ``f_high_cal_mhz`` is the lowest of band 0 at code 700 at
the corner and at the four extremes, and ``f_low_cal_mhz`` the highest of band
31 at code 320. ``room_up_pct`` is f(1023) / f(700) - 1 and ``room_down_pct``
is 1 - f(0) / f(320) in the band for 1200 MHz.

``device_v_max`` is the largest voltage between any two terminals of any
transistor of ``dco_ring``, ``dco_dac`` and ``dco_buf`` over one cycle, in
band 0 (every plate off) at code 700 and 1.89 V. The limit is the kit's
operating range for its 1.8 V devices, 1.95 V for drain to source, gate to
source and bulk (SkyWater SKY130 PDK documentation, Device Details, sections
"1.8V NMOS FET" and "1.8V PMOS FET", "Operating Voltages where SPICE models are
valid").

For the DAC step, the band for 1200 MHz is run with codes 511 and 512 held and
with a step each way, 3 ns after the start. ``dac_step_settle_pct`` is the
largest error of the mean frequency over four periods from the first rising
edge 5 ns after the step, against the run held at the new code.
``dac_step_overshoot_ratio`` is the largest excursion beyond the held run in
the direction of the step, over two-period windows from each edge within those
5 ns, divided by the step's own frequency change.

Loop interface
--------------

``tuning(run_dir, header, netlist, band, codes, vdd=None, temp=None)`` in
``benches/osc.py`` returns the frequencies in MHz of one band at the given
codes with the bench's loads, at the corner's supply and temperature unless
given. ``choose_band(table, target_mhz)`` in ``benches/meas/osc.py`` picks the
band from a table ``{band: {code: MHz}}`` as the bench does, and
``start_voltages(vdd, instance)`` gives the ``.ic`` values that start the ring
at once.

Results
-------

Schematic (transistors) with junction areas and wire estimates, at tt (1.8 V,
27 °C). The band table comes from the walks of ``signoff sim
signoff/barley.toml osc --corner tt``. That run stopped on a short extreme run
before its figures were printed, so the extremes, stress and step figures are
read by the bench's own functions from the waveforms it wrote (band 0 at code
700, 1.71 V and -40 °C, held only two periods, and its figure is their mean).
ss and ff have not been run with this design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - ``f_low_mhz`` (band 31, code 0)
     - 216.6
   * - ``f_high_mhz`` (band 0, code 1023)
     - 1926.3
   * - ``overlap_pct``
     - 69.5
   * - ``f_low_cal_mhz`` (band 31, code 320, highest of corner and extremes)
     - 306.1
   * - ``f_high_cal_mhz`` (band 0, code 700, lowest of corner and extremes)
     - 1693.8
   * - ``overlap_cal_pct``
     - 16.6
   * - DAC range of a band, f(1023) / f(0)
     - 1.41 (band 0) to 1.83 (band 31)
   * - band and code for 1200 MHz
     - 4, 599
   * - ``kdco_khz_per_code``
     - 438
   * - ``dco_power_mw``
     - 1.47
   * - band 4, code 599 at 1.71 V and -40 °C, 1.71 V and 125 °C, 1.89 V and -40 °C, 1.89 V and 125 °C (MHz)
     - 1118.9, 1171.6, 1189.6, 1196.8
   * - ``drift_pct``
     - 7.0
   * - ``room_up_pct``
     - 6.5
   * - ``room_down_pct``
     - 20.2
   * - ``device_v_max`` (``XMB4[0]`` of ``dco_ring``, NMOS hold alone)
     - 2.27 V
   * - ``dac_step_settle_pct``
     - 0.021
   * - ``dac_step_overshoot_ratio``
     - 3.5

The band plan holds at tt, and so do drift, reach and the overlap over the
accepted codes. Two figures miss. ``room_up_pct`` is 6.5% against 10%, because
the frequency follows the control current more weakly near the top of the DAC
(f(1023) / f(700) is 1.065 for a current ratio of 1.21), and band 0 spans only
1.41:1. A smaller base, so that the DAC carries a larger share of the current,
is the next step. ``device_v_max`` was 2.27 V against 1.95 V across the bit 4
switch of an off unit, because the hold NMOS alone passes a low plate better
than a high one. The hold is now a pair and ``vmid`` sits at 0.47 of the
supply. The stress run alone then reads 1.951 V, across the last NMOS of
``dco_buf``, and the rest of the table above has not been rerun with that ring
(see the note on off bank plates above the supply).

That osc run took 29 CPU-minutes for its band walks alone on a loaded machine,
and the retries of 14 short bands and the extremes added about 18 CPU-minutes,
against the budget of 8. The bench now holds every band of a walk long enough
for its edges and takes about 22 CPU-minutes a corner (see the note on osc
bench CPU time, which also gives the tt, ss and ff figures of the bench as it
stands).
