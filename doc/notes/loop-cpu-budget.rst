CPU time of the loop bench
==========================

Seen
  On the merged tree the loop bench took 3540 CPU-s at tt: 633 for the block
  fits, 568 for the transistor preruns and the TDC rest run, 462 for the
  settling run, 1816 for the transistor run and 52 for the model comparison.
  At ff the block fits alone took 1262 CPU-s. The bench's share of the CI
  budget is about 23 CPU-minutes.

Cause
  The transistor TDC (about 1180 devices) is evaluated at every time point of
  the transistor run, so a reference cycle with every block on transistors
  costs about 180 CPU-s. The block fits ran 17 DCO points a corner, two of
  them twice. The model comparison built the model with Verilator.

Fix
  Every cut below was checked against the run before it at the same corner
  (schematic). A cut is kept only where no figure moved.

  .. list-table::
     :header-rows: 1

     * - Change
       - Before
       - After
       - Figures
     * - DCO table at codes 128, 512 and 895 instead of also 0 and 1023, and
         the band search's mid-code points reused (11 DCO points instead of
         17)
       - block fits 633 CPU-s at tt, 843 at ss, 1262 at ff
       - 355 at tt, 446 at ss, 832 at ff
       - band, preset code, Kdco and the table at 128, 512 and 895 identical
         at every corner (tt band 4, code 577, 365.2 kHz a code; ss band 1,
         code 501, 286.1 kHz; ff band 9, code 536, 531.9 kHz, table 939.17,
         1190.73 and 1351.47 MHz)
     * - model comparison on an Icarus build instead of Verilator
       - 52 CPU-s at tt
       - 0.4 at tt
       - the comparison itself changed (note on the model against the
         settling run)

  The prerun window of 4 (N + 2) DCO periods (note on the prerun window at
  ff) adds to the transistor preruns: 604 CPU-s at tt with the TDC rest run
  against 568 before, and 915 at ff.

  These were tried and not kept, because the waveforms moved:

  .. list-table::
     :header-rows: 1

     * - Change, tried on the stored tt decks
       - CPU-s before
       - CPU-s after
       - Waveforms
     * - ``set xtrtol=7``, which keeps ngspice's usual trtol instead of the
         1 that it sets when XSPICE devices are present, transistor run, first
         32.5 ns
       - 528
       - 410
       - DCO edges moved by up to 2.9 ps and the divided edges by 2.5 ps
     * - the same in the settling run, first 160 ns
       - 87.6
       - 66.0
       - DCO edges moved by up to 12.3 ps and the first TDC codes by one
     * - step limit T/25 instead of T/50, transistor run, first 32.5 ns
       - 528
       - 510
       - DCO edges moved by up to 7.1 ps and the divided edges by 4.8 ps
     * - step limit T/35, the same
       - 528
       - 502
       - DCO edges moved by up to 6.1 ps and the divided edges by 4.5 ps

  The ten-cycle transistor run and the settling run's stop after 20
  conversions within Tc/16 are kept. The transistor run stays the largest
  part of the bench until the TDC revision cuts the TDC's own cost.

  The CPU seconds depend on the machine's load, which differed between the
  runs before and after. The transistor run at tt, whose deck and settings
  did not change, took 1481 CPU-s after against 1816 before, so the block
  fits' share of the cut is better judged by the DCO points run, 11 against
  17.

Run
  ``signoff sim signoff/barley.toml loop --corner C -j 1 --samples 0`` at
  tt, ss and ff, schematic, with the CPU seconds that the bench prints for
  each part:

  .. list-table::
     :header-rows: 1

     * - Part (CPU-s)
       - tt before
       - tt
       - ss before
       - ss
       - ff
     * - block fits
       - 633
       - 355
       - 843
       - 446
       - 832
     * - transistor preruns and TDC rest run
       - 568
       - 604
       - 446
       - 476
       - 915
     * - settling run
       - 462
       - 290
       - 336
       - 220
       - 383
     * - transistor run
       - 1816
       - 1481
       - 1403
       - 1212
       - 1945
     * - model comparison
       - 52
       - 0.4
       - 58
       - 0.3
       - 0.3
     * - whole bench
       - 3540
       - 2741
       - 3094
       - 2363
       - 4088

  The whole bench still takes 39 to 68 CPU-minutes a corner against its
  share of about 23.

With the revised TDC
--------------------

Seen
  Before the TDC revision the loop bench took 14 to 20 CPU-minutes a corner
  in the CI run of that tree, with the TDC as a stand-in in the settling run.
  The transistor TDC cost 32 to 54 CPU-s a reference cycle in a loop deck, so
  a settling run of about 40 cycles with it would have added about 25
  CPU-minutes a corner.

Cause
  The first TDC held 1181 devices, 714 of them in its control, and every loop
  deck ran with the default solver at a step limit of T/50.

Fix
  The revised TDC holds 604 MOS devices and idles between conversions. The
  loop decks use KLU, and the settling run's decks also device bypass, with
  the TDC bench's step limit of 20 ps (see the note on KLU and bypass). The
  block measurements run 13 DCO points, the converter, the DAC step, the
  divider and the bias, and the model's cold start (a Verilator build) and
  the DC sweep of the DAC add about 40 CPU-s.

Run
  ``signoff sim signoff/barley.toml loop --corner C`` on the schematic
  netlists of this tree, the three corners side by side, CPU seconds as the
  bench prints them:

  .. list-table::
     :header-rows: 1

     * - Part (CPU-s)
       - tt
       - ss
       - ff
     * - block measurements (``blocks_cpu_s``)
       - 122
       - 187
       - 179
     * - model cold start and DC sweep
       - 32
       - 56
       - 53
     * - transistor prerun and TDC rest run
       - 122
       - 109
       - 90
     * - settling run with its stand-in prerun and dry run (``settle_cpu_s``)
       - 417
       - 307
       - 514
     * - the same a reference cycle (``settle_cycle_cpu_s``)
       - 9.1 over 44 cycles
       - 6.1 over 47
       - 11.2 over 44
     * - transistor run, 10 cycles
       - 253
       - 204
       - 299
     * - model comparison
       - 0.4
       - 0.3
       - 0.4
     * - whole bench (``cpu_s``)
       - 952
       - 869
       - 1141

  The whole bench takes 14.5 to 19 CPU-minutes a corner against its share of
  about 23. The TDC's share of a settling cycle is 5 to 10 CPU-s, since the
  same blocks with the TDC stand-in (the settling run's prerun, operating
  point included) cost 1.0 to 1.4 CPU-s a reference cycle. An earlier tt run
  on a less loaded machine read 8.1 CPU-s a settling cycle and 917 for the
  whole bench. A reference cycle with every block on transistors now
  costs 20 to 30 CPU-s (the transistor run), so a settling run of about 45
  cycles all on transistors would take about 15 to 23 CPU-minutes.
