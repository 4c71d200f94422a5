Osc bench CPU time
==================

Seen
  The first osc bench took 10 to 20 CPU-minutes a corner against a budget of
  8, and the thermometer DAC tripled the DCO's device count. A bench that ran
  every band and code as its own run took about 7 CPU-s a run, so the 128 runs
  of the band table alone would have cost about 15 CPU-minutes. The bench was
  then rebuilt around band walks (below). On the merged tree it still took
  3701 CPU-s at tt and 3095 at ff (schematic, loaded machine), and at ss it
  did not end within its 150 minutes.

Cause
  Every run starts with an operating point, which needs gmin stepping with the
  DAC's logic, and every ngspice process reads the kit's models first. On one
  walk at tt (bands 0 to 7, code 0, 1809 time points) the process took 97 CPU-s:
  about 28 to start and read the models, 5 for the operating point and 64 for
  the transient, 35 CPU-ms a point.

  A walk held each band for 3.5 periods at the low end of its window
  (0.85 of the estimate). A span of n periods may hold only n rising edges,
  so a band that ran a little slower than its estimate got three edges where
  it needs four (the skipped one and two periods), and it was run again alone,
  three times as long, with its own operating point. At tt 27 of the 128 table
  points went that way, and their 27 runs cost more time points (22831) than
  the 16 walks themselves (24699). At ss, where the estimate runs up to 1.4
  times the frequency near code 1023, 52 points went that way.

Fix
  The band table runs as walks. At one code a run visits eight bands in
  Gray-code order, so one bank bit changes at each step. That pays one
  operating point for eight bands. Each band now holds for the skipped edge,
  the two measured periods, one more period and half a period to spare, at
  the low end of the window. That low end falls with the code (0.85 of the
  estimate at code 0, 0.68 at code 1023) to cover ss. A band still reads
  exactly the two periods after its skipped edge, as before, and the retry
  alone stays for a band that gets too few edges. The band switch times are
  written to six digits, because at four a long walk's 50 ps edges collapsed
  into steps.

  ngspice uses KLU in place of its own sparse solver. On the walk above, run
  outside signoff (without its ``ngbehavior=hsa``, which moved that walk's
  frequencies by less than 0.005%), KLU gave the same waveform to the last
  printed digit in 57 CPU-s against 77. The corner runs are spread evenly over
  the two processes (the stress run and the runs at three of the four
  extremes in one, the fourth extreme and the four DAC step runs in the
  other). The extremes stay at the
  points that the rows name: the band and code for 1200 MHz, band 0 at code
  700 and band 31 at code 320. The bench prints its CPU time for the table and
  for the corner runs.

  The step is 30 points of the window's upper end a period, about 36 at the
  estimate, and 50 for the stress run (see below).

Result
  Schematic, ``signoff sim signoff/barley.toml osc --corner tt -j 1 --samples
  0``, before (the merged tree) and after the change, both on a loaded
  machine.

  .. list-table::
     :header-rows: 1

     * - Phase at tt
       - Before
       - After
     * - band walks
       - 16 runs, 24699 points
       - 16 runs, 39637 points, 1016 CPU-s
     * - retries alone
       - 27 runs, 22831 points
       - none
     * - extremes, stress, DAC step
       - 17 runs, 7973 points
       - 17 runs, 9189 points, 316 CPU-s
     * - whole bench
       - 3701 CPU-s
       - 1332 CPU-s

  .. list-table::
     :header-rows: 1

     * - Figure at tt
       - Before
       - After
       - Change
     * - ``f_low_mhz``
       - 217.105
       - 217.047
       - -0.03%
     * - ``f_high_mhz``
       - 1903.66
       - 1903.87
       - +0.01%
     * - ``overlap_pct``
       - 64.53
       - 64.72
       - +0.19 points
     * - ``f_low_cal_mhz``
       - 305.072
       - 305.476
       - +0.13%
     * - ``f_high_cal_mhz``
       - 1671.49
       - 1672.76
       - +0.08%
     * - ``overlap_cal_pct``
       - 4.14
       - 6.27
       - +2.13 points
     * - ``code_1200`` (band 4)
       - 579.90
       - 578.60
       - -1.30 codes
     * - ``kdco_khz_per_code``
       - 398.35
       - 398.49
       - +0.04%
     * - drift at 1.71 V -40 °C, 1.71 V 125 °C, 1.89 V -40 °C, 1.89 V 125 °C (MHz)
       - 1116.47, 1171.99, 1207.30, 1233.44
       - 1117.00, 1172.64, 1207.56, 1234.57
       - +0.02% to +0.09%
     * - ``drift_pct``
       - 10.48
       - 10.53
       - +0.05 points
     * - ``room_up_pct``
       - 5.97
       - 5.87
       - -0.10 points
     * - ``room_down_pct``
       - 17.45
       - 17.66
       - +0.21 points
     * - ``device_v_max``
       - 1.9508 V
       - 1.9549 V
       - +0.0041 V
     * - ``dco_power_mw``
       - 1.4751
       - 1.4746
       - -0.03%

  Every frequency stays within 0.13% and the device voltage within 4.1 mV.
  ``overlap_cal_pct`` is the shared part of bands 1 and 2 over codes 320 to
  700, 7 to 11 MHz of about 170, so a change of 0.1% to 0.3% in two
  frequencies moves it by points. Band 2 at code 700 came from a retry alone
  before (1503.79 MHz, the mean of about 15 periods) and from its walk after
  (1509.12 MHz, +0.35%). The drift runs sit one code lower, because the
  predicted code moved from 579.9 to 578.6.

  The table points themselves moved by up to 0.56% (band 19 at code 0) where
  both runs read them from a walk, and by up to 0.71% (band 20 at code 700)
  where the run before read them from a retry alone. Two periods right after
  a bank change read a little differently when the edges fall elsewhere in
  the step grid, because the ring has not fully settled.

  The DAC step figures are below the bench's resolution. A one-code step at
  mid-code changes the frequency by about 0.4 MHz (0.03%), and the held runs
  at 511 and 512 differed by 0.98 MHz before and 0.25 MHz after over the same
  two-period window, so ``dac_step_overshoot_ratio`` went from 9.0 to 36.8 and
  ``dac_step_settle_pct`` from 0.011 to 0.020. Neither has a row.

Time steps
  The tool notes ask for 50 steps a period for frequency. The same decks were
  run again with the step scaled to 50 points a period (outside signoff, see
  above), against the bench's own runs at tt.

  .. list-table::
     :header-rows: 1

     * - Figure at tt
       - 25 points
       - 30 points
       - 50 points
     * - ``f_low_mhz`` (band 31, code 0)
       - 217.10 (-0.06%)
       - 216.76 (-0.15%)
       - 216.98, 217.09
     * - ``f_high_mhz`` (band 0, code 1023)
       - 1903.66 (-0.19%)
       - 1903.87 (-0.10%)
       - 1907.21, 1905.81
     * - ``f_low_cal_mhz`` (band 31, code 320, 1.71 V, 125 °C)
       - 305.07 (-0.31%)
       - 305.48 (-0.18%)
       - 306.02
     * - ``f_high_cal_mhz`` (band 0, code 700, 1.71 V, -40 °C)
       - 1671.49 (-0.18%)
       - 1672.76 (-0.10%)
       - 1674.46
     * - ``overlap_cal_pct`` (bands 1 and 2)
       - no figure, band 2 at code 700 was a retry
       - 6.07
       - 6.18

  At 25 points ``f_low_cal_mhz`` read 0.31% below 50 points, more than the
  0.3% that the bench's figures are held to, so the step went to 30 points,
  which reads every figure within 0.18% of 50. Where two figures are given at
  50 points, the first is the 50-point run of the bench before and the second
  of the bench after, and each percentage is against the run of its own
  bench. Walk points at 25 points read up to 0.38% low (band 29 at code 320)
  and at 30 points up to 0.17% low (band 0 at code 320).

  The stress run's peak falls between time points. Its run alone at ff read
  1.9551 V at 25 points a period, 1.9498 at 30 and 1.9554 at 50, so that run
  steps at 50 points. It is 4.3 ns long, so that costs little.

Corners
  The bench as it stands, schematic, ``signoff sim signoff/barley.toml osc
  --corner C -j 1 --samples 0`` at each corner, on a loaded machine. The ss
  column had not been seen on this tree before. At ff the bench before read
  every frequency within 0.14% of these (``kdco_khz_per_code`` 545.7, a slope,
  0.65% higher) and 1.9551 V.

  .. list-table::
     :header-rows: 1

     * - Row (figure)
       - Limit
       - tt
       - ss
       - ff
     * - ``osc_low`` (``f_low_mhz``)
       - at most 600
       - 217.0
       - 149.4
       - 315.2
     * - ``osc_high`` (``f_high_mhz``)
       - at least 1200
       - 1903.9
       - 1436.8
       - 2574.3
     * - ``band_overlap`` (``overlap_pct``)
       - at least 10
       - 64.7
       - 54.6
       - 66.9
     * - ``osc_low_cal`` (``f_low_cal_mhz``)
       - at most 540
       - 305.5
       - 198.5
       - 484.8
     * - ``osc_high_cal`` (``f_high_cal_mhz``)
       - at least 1320
       - 1672.8
       - 1331.3
       - 2128.8
     * - ``band_overlap_cal`` (``overlap_cal_pct``)
       - at least 10
       - 6.3 (missed)
       - -26.0 (missed)
       - 19.3
     * - ``drift`` (``drift_pct``)
       - at most 8
       - 10.5 (missed)
       - 14.4 (missed)
       - 9.2 (missed)
     * - ``room_up`` (``room_up_pct``)
       - at least 10
       - 5.9 (missed)
       - 4.5 (missed)
       - 8.3 (missed)
     * - ``room_down`` (``room_down_pct``)
       - at least 10
       - 17.7
       - 12.4
       - 21.9
     * - ``device_voltage`` (``device_v_max``, V)
       - at most 1.95
       - 1.9549 (missed)
       - 1.9564 (missed)
       - 1.9545 (missed)
     * - band and code for 1200 MHz
       -
       - 4, 578.6
       - 1, 516.8
       - 9, 549.5
     * - ``kdco_khz_per_code``
       -
       - 398.5
       - 286.5
       - 542.1
     * - ``dco_power_mw``
       -
       - 1.475
       - 1.125
       - 1.836
     * - ``cpu_s``
       -
       - 1332
       - 1224
       - 1030

  At ss (1.71 V, 125 °C) the fastest band reaches 1331.3 MHz at code 700 at
  its worst extreme (1.71 V, -40 °C). The DAC spans less of a band there
  (f(1023) / f(0) is 1.31 in band 1 against 1.46 in band 4 at tt), while band
  1 still runs 13% above band 2 at code 320. Bands 1 and 2 therefore
  leave a gap of 28 MHz between 1115.3 and 1143.6 MHz over codes 320 to 700,
  and band 1 gains only 4.5% above code 700. Band 1 at code 517 runs from
  1133.7 MHz at 1.71 V and -40 °C to 1297.2 MHz at 1.89 V and 125 °C, so
  supply and temperature add up there. The largest device voltage at ss lies
  across ``XMB4[2]`` of ``dco_ring`` (a bit 4 bank switch, off in band 0),
  and at tt and ff across ``XMN3`` of ``dco_buf``.

DAC bench
  The dac bench was not cut. A sample is one DC sweep over the 72 codes of the
  carries, and its cost depends on the sample: 147 CPU-s for sample 1 and 39
  for sample 2 (``signoff sim signoff/barley.toml dac --corner tt --samples 2
  -j 1``). Sample 1 falls back to gmin stepping at all 72 points, sample 2 only
  at the first. With KLU (same decks, same ``.spiceinit``) sample 1 needed no
  gmin stepping but took 172 CPU-s, and sample 2 took 40. Both read the same
  currents to within 3e-7% (no backward carry, smallest carry step 0.593 and
  0.343 of a mean LSB), so the cost lies in the Newton iterations of each
  point and not in the solver. The bench stays as it was.
