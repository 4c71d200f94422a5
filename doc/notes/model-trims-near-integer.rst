Fractional spurs from the Tc trim and the INL table
===================================================

The spur sweep gives -20.3 dBc at 11 + 1/2 + 2^-12, -21.1 dBc at 11 + 2^-12
and -22.2 dBc at 11 + 1 - 2^-12 (tt example parameters, model), against the
specification's -35 dBc. The fractions 0.2 and 0.37 give -48 and -49 dBc.
The table below comes from the logic one revision earlier, whose tones were
within 0.4 dB of these.

The same cases with the background Tc trim or the INL table turned off over
``CONTROL`` show where the tones come from (no random noise, start dither on).

.. list-table::
   :header-rows: 1

   * - N
     - everything on
     - Tc trim off
     - Tc trim and INL table off
   * - 11 + 2^-12
     - -20.8 dBc, 24.5 ps
     - -28.8 dBc, 8.9 ps
     - -42.2 dBc, 4.3 ps
   * - 11 + 1/2 + 2^-12
     - -20.5 dBc, 19.2 ps
     - -25.3 dBc, 11.5 ps
     - -43.5 dBc, 4.7 ps
   * - 11.99
     - -29.1 dBc, 8.0 ps
     - -28.8 dBc, 8.1 ps
     - -39.7 dBc, 4.7 ps

The picoseconds are the record's integrated jitter from 10 kHz to 50 MHz.

Near an integer or a half fraction the phase word q creeps through its range
once in 4096 cycles, so it keeps one sign for about 2000 cycles. The Tc trim
correlates the error with the sign of q and moves ``TC`` by ``e / 256`` codes
a cycle, so it follows the loop's own residue for the whole half period and
sets up a limit cycle at the fractional rate. The trim also answers a
reference phase step of half a period by moving ``TC`` about 2%, which shifts
the lock point by 15% of the step (for this reason the bandwidth case freezes
both trims while it applies its steps).

Read over the bus after calibration, the 24 main entries of the INL table lie
up to 1.7 codes (N = 11.2) and 2.3 codes (N = 11.500244) from the centres of
the model's positions, whose own INL is at most 0.4 codes, so the table adds
more error than it removes. A longer TDC calibration (``CALIBRATION`` bits 7:4
at 12 or 14 instead of 9) moved the tone at 1/2 + 2^-12 only to -22.9 and
-23.5 dBc. Why the fill goes wrong has not been found.

These are faults of the logic, which the model only shows. The Tc trim needs a
much smaller step, or a correlation with the mean of q removed, and the INL
table's fill needs checking against a known converter. The spur row stays
missed until then.

The fill has since been mended (design note on the INL table filled from a
non-uniform sweep), and the spur sweep now gives -47.0 dBc at tt and
-41.0 dBc at ff.
