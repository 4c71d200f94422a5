Model bench over its CPU budget
===============================

Seen
  With the revised DCO the model bench took 2840 CPU-seconds at tt
  (``signoff sim signoff/barley.toml model --corner tt``, schematic, 36
  minutes of wall time), against about 12 CPU-minutes planned for a corner.
  The measurements took 2650 CPU-seconds and the model 190. The DCO table took
  about 1020 CPU-seconds in 33 runs, the impulse sensitivity 553, the ring
  and DAC noise 77, and the DAC step, divider and bias 100. The TDC's comb of
  stops ran beside them and took about 900.

Cause
  The revised ``dco_dac`` holds 519 devices against 119 before, and every
  DCO run carries it. A table run costs about 30 CPU-seconds, and the two
  transients of the impulse sensitivity (72 periods each, 100 steps a period)
  over nine minutes. Two of the 33 table runs were repeats at code 1023,
  three times as long, because the oscillator bench's first guess of the
  frequency there runs about 15% fast and the first runs ended too early.

Fix
  Each cut was measured against the full run at tt before it was taken.

  .. list-table::
     :header-rows: 1

     * - Cut
       - Before
       - After
       - Taken
     * - single band bits at codes 0 and 1023, not 0, 512 and 1023
       - 29 table runs and 2 held-out runs
       - 24 and 2. Against the runs left out, the fit is off by -0.04,
         0.10, 0.26, 0.05 and -0.75% for bands 1, 2, 4, 8 and 16 at code
         512, and by 0.82 and 0.28% (0.78 and 0.24 before) at the held-out
         band 3, codes 320 and 700. No entry of the 32 by 7 table moves by
         more than 0.75% (rms 0.17%). The band for 1200 MHz stays band 4,
         its code moves from 569 to 561, and Kdco from 377 to 375 kHz a code.
         At ss (the bits at 512 run afterwards for the check) the runs left
         out are off by 0.10, 0.10, 0.12, -0.11 and -0.76%, the held-out runs
         by 1.70 and 1.18% against 1.57 and 1.07% with all 29, no entry moves
         by more than 0.76% (rms 0.16%), and the code for 1200 MHz in band 1
         moves from 488 to 484.
       - yes
     * - first guess at the two ends of the code range 0.8 of the
         oscillator bench's
       - two repeats at code 1023, three times as long
       - none expected, each of the four first runs 25% longer
       - yes
     * - impulse sensitivity at 50 steps a period, not 100
       - 553 CPU-seconds, period jitter 421.6 fs, flicker corner 1.53 MHz,
         largest sensitivity 2.98 ps/fC, ring period 829.3 ps
       - 219 CPU-seconds, 398.5 fs, 1.37 MHz, 3.03 ps/fC, 831.4 ps. At 70
         steps: 267 CPU-seconds, 396.9 fs, 1.45 MHz, 2.72 ps/fC, 830.8 ps
       - no
     * - TDC transitions from the line's crossings less the common sampling
         delay, placed on edge 0 by ``tdc.quick`` (184 CPU-seconds)
       - the converter's comb, about 900 CPU-seconds
       - after the common offset is taken out, the 24 transitions differ from
         the comb's by up to 6.2 ps, and single steps by up to 7 ps
       - no

  The sensitivity cut lowered the period jitter by 5.5% and the flicker
  corner by 10%. Part of that may come from where the 20 kicks land, since
  the period moves with the time step and the kicks follow it, but the jitter
  estimate must not fall with a cut, so 100 steps stay. The crossing times
  cannot see the comparators' own offsets, which the comb measures. The model
  keeps the comb's transitions, and the comb stays beside the other runs,
  where it costs CPU but no wall time.

  The table cut saves seven runs, about 230 CPU-seconds. With it the whole
  bench took 2229 CPU-seconds at ss and 2515 at ff (26 table runs, no
  repeat), still far over its plan. The ring's impulse sensitivity and the
  TDC comb are the next parts to shorten.
  The planted DAC fault is aimed at the short ``dacloop`` bench instead
  (see the model bench note).

With the revised TDC and KLU
----------------------------

Seen
  In the CI run of the tree before the TDC revision the model bench took 13
  to 15 CPU-minutes a corner against about 12, and the converter measurement
  of the first TDC alone cost about 14 CPU-minutes when run by itself.

Cause
  The first TDC's converter measurement made plain conversions in up to six
  bisecting passes on its 1181 devices, and every transient deck of the
  bench ran with the default solver.

Fix
  The revised TDC's converter measurement (``tdc.converter``, 604 MOS
  devices, a comb of about 94 stops and two plain conversions) runs beside the
  DCO table as before. Every transient deck of the bench now uses KLU, which
  gave the same figures at tt and cut the impulse sensitivity run from 86.7
  to 70.6 CPU-s (see the note on KLU and bypass in the loop and model decks).
  Device bypass was tried and not kept.

Run
  ``signoff sim signoff/barley.toml model --corner C`` on the schematic
  netlists of this tree, one corner at a time:

  .. list-table::
     :header-rows: 1

     * - CPU-s so far as the bench prints it
       - tt
       - ss
       - ff
     * - DCO table, 26 runs, with the TDC converter beside it
       - 136
       - 149
       - 217
     * - impulse sensitivity
       - 234
       - 246
       - 323
     * - ring and DAC noise
       - 259
       - 277
       - 390
     * - DAC step, divider and bias start-up (``measure_cpu_s``)
       - 283
       - 296
       - 417
     * - model cases and the Verilator build (``cpu_s``)
       - 407
       - 396
       - 527

  The whole bench takes 6.6 to 8.8 CPU-minutes a corner. With the
  converter's own transitions the model reads ``spur_dbc`` -46.9 dBc at tt
  (at 1/2 + 2^-12) and -52.2 dBc at ff, and at ss no value, as before,
  because N = 11.2 and 11.37 lie in the gap between bands 1 and 2 there.
  ``bandwidth_mhz`` reads 1.87, 1.87 and 1.89, ``peaking_db`` 0.88, 0.93 and
  0.89, ``jitter_ps`` 9.86, 10.11 and 10.49 (estimates), and ``relock_us``
  3.84 at tt and 4.32 at ff, with three steps at ss that never relock, as
  before. Every corner makes four cold starts and no assertion.
