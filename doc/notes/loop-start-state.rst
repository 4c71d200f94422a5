Loop start from the prerun state
================================

The loop run starts from node voltages taken in a prerun, halfway between two
divided edges, so the first divided edge should come where the prerun put it.
With the transistor divider and the stand-in oscillator at tt, the dry run gave
the first divided edge at 0.89 ns instead of 4.59 ns.

The logic's outputs in ``d_cosim`` read zero from the operating point until the
logic's first events, one logic delay (300 ps) later. For that time the band,
DAC and modulus buffers fell towards zero, so the oscillator ran fast and the
divider took a wrong word.

Each logic output now passes an XSPICE gate that holds it at its preset level
until 350 ps, after which the logic drives it. The dry run with the stand-in
oscillator and TDC and the transistor divider at tt then puts the oscillator
edges and the first divided edge within 8 ps of the prerun.
