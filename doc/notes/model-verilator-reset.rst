Divider domain never reset in Verilator
=======================================

The first model runs under Verilator stopped at once with a modulus of 0 from
the divider domain, while the same sources ran in Icarus.

Verilator starts every variable at zero. The testbench held ``rst_n`` low from
time zero, which is no edge, and the reset synchronisers also started low, so
no ``negedge`` reached the flops of either domain and the MASH kept its zero
start state.

The model build now uses ``--x-initial unique`` and every run starts its flops
at one (``+verilator+rand+reset+1``), and the testbench drives ``rst_n`` from
high to low 1 ps after time zero. The fall then reaches both synchronisers as
an edge, as it does from the unknown state in Icarus.
