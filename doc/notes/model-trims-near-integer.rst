Fractional spurs from the Tc trim and the DAC step
==================================================

The spur sweep gave -20.3 dBc at a fraction of 2^-12 and -25.8 dBc at N =
11.99 (tt example parameters, model), against the specification's -35 dBc.
Neither spur moves with the TDC's nonlinearity: with a linear TDC, no random
noise and the start dither on, the levels stay within 0.5 dB.

Near an integer the phase word q creeps through its whole range once in 4096
cycles, so it keeps one sign for about 2000 cycles. The background Tc trim
correlates the error with the sign of q and moves ``TC`` by ``e / 256`` codes
a cycle, so it follows the loop's own residue for the whole half period and
sets up a limit cycle at the fractional rate. With the trim off the same run
gives -29.8 dBc, and the record's jitter falls from 25.6 to 8.1 ps. The trim
also answers a reference phase step of half a period by moving ``TC`` about 2%,
which shifts the lock point by 15% of the step (for this reason the bandwidth
case freezes both trims while it applies its steps).

At N = 11.99 the worst tone lies at 2 MHz and is the same with the trims off.
It is the DAC's last bit toggling in a pattern set by the fraction. One code
is about 360 kHz here, and a toggle of half a code at 2 MHz is a phase tone of
about 0.09 rad, which accounts for the level. The plan already names this
source and its remedy (two more DAC bits, or a noise-shaped LSB clocked faster
than the reference).

Both are faults of the logic and the DAC, which the model only shows. The Tc
trim needs a step that is much smaller, or a correlation with the mean of q
removed, and the spur row stays missed until then.
