Osc bench CPU time
==================

Seen
  The osc bench took 10 to 20 CPU-minutes a corner against a budget of 8, and
  the thermometer DAC tripled the DCO's device count. A bench that ran every
  band and code as its own run took about 7 CPU-s a run, so the 128 runs of the
  band table alone would have cost about 15 CPU-minutes.

Cause
  Every run starts with an operating point, which needs about 400 Newton
  iterations and gmin stepping with the DAC's logic (about 3.5 CPU-s), and a
  time point costs about 17 CPU-ms (a run alone on an idle core, tt). Every
  ngspice process also spends about 20 CPU-s reading the kit's models.

Fix
  The band table runs as walks: at one code, a run visits eight bands in
  Gray-code order, so one bank bit changes at each step, and each band holds
  for one skipped edge, two measured periods and half a period to spare. That
  pays one operating point for eight bands. Each phase (table, then the
  extremes, stress and DAC step runs) shares two ngspice processes. The step
  is 25 points a period. At 30 points band 0 at code 0 read 0.2% below a run
  at 50 points (tt), and 25 points were not compared. The DAC step runs only
  the 511 to 512 step each way.

  The figure at each corner is ``cpu_s`` from the osc bench, given in the DCO
  design note. On a loaded machine a time point cost up to three times as
  much CPU time as on an idle one.
