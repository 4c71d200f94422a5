INL table filled from a non-uniform sweep
=========================================

Seen
  In the model the 24 main entries of the INL table read back up to 1.7 codes
  (N = 11.2) and 2.3 codes (N = 11.500244) from the centres of a converter
  whose own INL is 0.4 codes. ``sequencer_tb`` with its ideal converter gives
  the same fault when its cold start is moved from N = 11.99 to
  N = 11.500244. The entries then lie up to 1.72 codes below the ideal
  centres, in two humps with their deepest points at positions 6 and 18.
  At N = 11.99 the same bench gives 0.21 codes.

  Read over the bus after a cold start on ``tests/cases/model/bench_tt.json``
  (model), the main entries less the centres of the model's positions fell
  almost linearly from -0.45 at position 0 to -2.17 codes at position 22,
  with position 23 alone back at -1.38 (N = 11.500244). N = 11.2 and
  N = 11.99 gave the same shape (-0.55 to -2.06 and -0.45 to -1.87 codes).
  The model bench's worst tone was -27.0 dBc at tt, -25.4 dBc at ss over the
  four fractions that lock, and -34.1 dBc at ff.

Cause
  Two faults, the first much the larger.

  A stop that comes before the ring starts leaves the rest state, which
  decodes as position 23 of lap 31 (code 767). The converter starts its ring
  0.68 ns after the start edge at tt (0.91 ns at ss, 0.51 ns at ff, the
  model's ``latency_s``), and in open loop the stops fall anywhere in the
  reference period, so 5 to 9% of the conversions were rest codes, and every
  one of them was counted in position 23. That entry's bin grew to nearly
  three positions and the other 23 entries were squeezed into about 21 codes,
  which is the tilt above. ``sequencer_tb`` did not show it, because its stand-in
  converter ignored a stop ahead of its start.

  The second fault is the sweep itself. With the modulus alternating one above
  and one below N, the reference moves against the divided edges by about
  2 (base - N) - 2 N d periods every two cycles (d the DAC offset's share of
  the frequency), so the stops walk through the ring in a pattern that nearly
  repeats whenever that step lies close to a simple fraction of the ring
  period. 512 cycles a side are too short for it to even out. This is the
  two-hump shape: ``sequencer_tb`` gave 0.97 codes near the half fraction
  with the rest code removed, and the model at ff, N = 11.499756, gave two
  humps 2.8 codes high (below).

Fix
  The density counts lap 0 for the first-lap entries and laps 1 to 11 for the
  others, and nothing else. That leaves out the rest code, and also the top
  of the range, where stops beyond the shortest divided interval thin out
  part of a lap. The count is taken from a register one cycle after the
  conversion, so the decode path gains no logic. ``CALIBRATION`` bits 7:4
  reset to 12 instead of 9 (4096 cycles a side), which adds 7168 reference
  cycles of calibration to every cold start. The model bench's cold starts
  lock after 735 to 739 us instead of 657 to 666 us. The stand-in converter of the RTL
  testbenches now starts its ring 300 ps after its start edge and leaves the
  rest code for an earlier stop, and ``sequencer_tb`` checks the table after a
  second cold start at N = 11.500244.

  Gathering the density with the MASH at the target fraction was not taken
  up. The walk is then slow and even, but at a few MHz of offset it passes the
  ring only a few times in a run. A simulation of the open-loop stops and the
  fill alone, outside the project, gave a median error of 0.15 to 0.21 codes
  that way against 0.11 to 0.13 codes with the alternating moduli, over 67
  values of N at 2^11 cycles a side and the three corners' converters.

Attempts
  Spur cases of ``benches/modelrun.py`` (each fraction of the sweep, INL
  table and dither on) on the stored parameter files, model. The old fill is
  the logic before this change.

  .. list-table::
     :header-rows: 1

     * - Logic
       - tt
       - ss (four fractions)
       - ff
     * - old fill, ``CALIBRATION`` bits 7:4 at 12 (earlier run on the example
         tt parameters, N = 11.5 + 2^-12 alone)
       - -22.9 dBc
       -
       -
     * - laps 0 to 11 alone, 2^9 cycles a side
       - -41.6 dBc at 1/2 - 2^-12
       - -39.4 dBc at 1 - 2^-12
       - -31.1 dBc at 1/2 - 2^-12
     * - laps 0 to 11 alone, 2^12 cycles a side (kept)
       - -47.0 dBc at 1 - 2^-12
       - -48.3 dBc at 1 - 2^-12
       - -41.0 dBc at 1 - 2^-12
     * - as above, first-lap entries copied below 1024 conversions
       - -46.9 dBc
       - -47.3 dBc
       - -39.4 dBc

  With 2^9 cycles a side the main entries at ff, N = 11.499756, spanned
  2.8 codes in two humps (1.3 codes at N = 11.500244). With 2^12 they spanned
  0.5 codes, and at tt and ss 0.2 codes or less, at N = 11.499756 and
  11.999756. The first-lap entries were left as they were, because copying
  them was no better.

  ``sequencer_tb``, largest distance of a main entry from the ideal centre:

  .. list-table::
     :header-rows: 1

     * - Logic and calibration
       - N = 11.99
       - N = 11.500244
     * - old fill, 2^9 cycles a side
       - 0.68 codes
       - 0.89 codes
     * - old fill, 2^12 cycles a side
       - 0.78 codes
       - 0.73 codes
     * - laps 0 to 11 alone, 2^9 cycles a side
       - 0.35 codes
       - 0.97 codes
     * - laps 0 to 11 alone, 2^12 cycles a side (kept)
       - 0.07 codes
       - 0.13 codes

Result
  ``PYTHONPATH=benches python3 benches/modelrun.py tests/cases/model/bench_C.json
  build/model-C`` at each corner, model, with the logic before and after the
  change.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt before, after
       - ss before, after
       - ff before, after
     * - ``spur_dbc``
       - -27.0, -47.0
       - no value (-25.4, -48.3 over the four that lock)
       - -34.1, -41.0
     * - ``spur_no_inl_dbc``
       - -38.4, -37.4
       - -35.6, -35.4
       - -40.0, -40.9
     * - ``cold_locks``
       - 4, 4
       - 4, 4
       - 4, 4
     * - ``bandwidth_mhz`` (N = 11.99, 6.02)
       - 1.93 and 2.17, 1.74 and 2.10
       - 1.94 and 2.18, 2.23 and 2.14
       - 2.62 and 2.11, 2.54 and 1.99
     * - ``jitter_ps``, estimate
       - 13.42, 10.18
       - 11.98, 9.69
       - 14.71, 14.73
     * - ``relock_failures``
       - 9, 10
       - 10, 10
       - 7, 8

  The spur row is met at tt and ff. At ss the cases at N = 11.2 and 11.37
  never lock, because the calibration fails in the gap between bands 1 and 2
  (design note on the spur cases at ss that never lock), so the row has no
  figure there. The deterministic part of the jitter fell from 8.47 to
  3.95 ps at tt and from 7.07 to 3.91 ps at ss. One 50 MHz step more fails to
  relock at tt and at ff.

  The bandwidth at N = 11.99 and tt fell from 1.93 to 1.74 MHz. The same
  case with the INL table off gives 1.66 MHz before the change and 1.69 MHz
  after it, so the higher figure came from the old table's error. At
  N = 8.3 with the DAC gain unscaled (the dacloop case before its transistor
  slope is applied) the bandwidth is 1.67, 1.85 and 1.77 MHz before and
  1.71, 1.72 and 1.75 MHz after, at tt, ss and ff. The dacloop bench itself
  (``signoff sim signoff/barley.toml dacloop --corner C -j 1 --samples 0``,
  DAC slope on the schematic) gives 1.68, 1.71 and 1.85 MHz after the change,
  against 1.69, 1.86 and 1.80 MHz in the whole CI run before it.
