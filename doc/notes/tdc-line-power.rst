Line power near 1 mW in the first cut
=====================================

Seen
  The first cut of the gated line drew 9.2 pJ a 3 ns run at tt, 0.92 mW at
  one run every 10 ns, with a step of 18.5 ps. The tap buffers alone took
  0.64 mW while the ring ran.

Cause
  The main inverters (2.5/6 um) were sized for more speed than the step
  needs, and each tap buffer's second stage (0.84/1.68 um) drove a 2.52 um
  dummy load, larger than the counter's clock input.

Fix
  Main inverters of 2.2/6 um (step 19.1 ps), both tap stages 0.42/0.84 um and
  dummies of 0.84/1.26 um (about 3 fF) brought the line to 0.80 mW. The
  low-threshold devices that the ss, -40 °C corner then needed (see the note
  on the line close to collapse) add crossover current, and the final line
  takes 0.86 mW at tt. Of that the strings take 0.16 mW, the tap buffers
  0.14 mW and the ring with its node loads 0.57 mW. The wire estimates
  (138 fF on the 24 nodes) and the comparator inputs (1.4 fF each while the
  comparator clock is low) set much of the rest.
