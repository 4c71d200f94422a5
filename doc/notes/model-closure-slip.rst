Cold starts that slip on the proportional closure
=================================================

Seen
  On the model bench's tt parameter file (schematic), cold starts at some
  ratios never lock within 150000 reference cycles. N = 11 + 2^-12 (the
  first spur case), N = 8.02 and the relock base N = 10.8894 restart the
  sequence every 57000 cycles or so. N = 11.02 locks only on its second
  attempt (1074 us). The example tt file locks at all of them on the first
  attempt. Swapping single groups of the schematic file into the example file
  does not isolate one value, and any one of them can move a start from one
  attempt to the next. On the ff file no start above about N = 10.8 locks,
  N = 11.02 and 11.99 among them.

Cause
  At N = 11 + 2^-12 the sequencer loads the integrator with the code that its
  tuning table predicts (566 in band 5) and closes the proportional path
  alone (``CLOSE_SET``), with ``cancel`` low, so the integrator holds. The
  DCO needs about 541 there, so the load leaves about 8 MHz (0.8%). The
  tuning table interpolates linearly between four codes 128 apart, and the
  schematic DCO's bands bend strongly over that span (band 5 rises 95 MHz
  from code 320 to 512 and 68 MHz from 512 to 700), so its chord misses
  by about 25 codes. With the error saturated at 64 codes the proportional
  path moves the DAC only about 20 codes below the load, so the phase keeps
  running ahead. When the divided edge passes the start of the conversion,
  the error wraps from -64 codes to +64 and drives the DAC up again. The
  count of divided edges never agrees twice, ``cancel`` stays low, and the
  code climbs to 1023 until the sequencer restarts. At ff and N = 11.99 the
  load (547 in band 9) leaves the DCO about 22 MHz fast, some 40 codes, and
  the same slip follows. The watch was a copy of
  the testbench that prints ``error``, ``integral``, ``gp`` and ``cancel``
  from ``barley_loop``. It was not committed.

Fix
  The sequencer now corrects the predicted code before it closes the loop.
  After the tuning table it counts at the predicted code and takes a Newton
  step on the table's slope. A step of more than 8 codes moves the code off
  the table's centre, so the table is taken again around the new code, at
  most twice, and Kdco then follows the slope where the loop runs
  (``REFINE_SET`` to ``REFINE_DIVIDE`` in ``barley_sequencer``). The model
  runner, run alone on the model bench's stored parameter files of this
  tree, then reaches lock from the reset values at all four cold starts at
  tt, ss and ff.

  With a single Newton step and no second table, the bandwidth at N = 11.99
  at ff came out at 2.82 MHz, because Kdco was still taken around the old
  code. With the table taken again it was 2.38 MHz, and 2.62 MHz after the
  rounding of the Newton step was dropped to shorten the path into the
  divider's operand (model runner on the stored ff file). The bandwidth row
  stays open at ff.

  The runner also judges a case's lock on the testbench's time-out
  assertion, so a start that never locks fails with "no lock" instead of
  an empty record.
