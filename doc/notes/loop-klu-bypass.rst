KLU and device bypass in the loop and model decks
=================================================

Seen
  With ``.option klu bypass=1`` in every loop deck, the transistor prerun at
  tt (band 4, code 559, schematic) read 1433.7 MHz where the same deck with
  the default solver reads 1201.1 MHz, and the bench then corrected the code
  to 0. In the model bench, the impulse sensitivity run with KLU and bypass
  stopped with "the kicked run slipped a period against the reference".

Cause
  Device bypass keeps a device's last evaluation while its terminal voltages
  move less than the tolerances. The starved ring's bias nodes and the DAC's
  mirrors move slowly and by little within a period, so bypassed devices hold
  stale currents and the ring runs at the wrong frequency. KLU alone changes
  only the linear solver.

Fix
  KLU is used in every transient deck of both benches. Bypass is used only
  in the decks whose DCO is the stand-in: the settling run, its prerun and
  its dry run, where the transistors are the TDC, ``bias_core``,
  ``ref_buf`` and ``out_buf``. The noise decks of the model bench keep the
  default solver, because KLU breaks ``.noise``. Each choice was checked at
  tt against the default solver on the same deck:

  .. list-table::
     :header-rows: 1

     * - Deck (tt, schematic)
       - Figures, default solver
       - Figures, with the option
       - CPU-s, default and with
     * - loop prerun, every block but the TDC on transistors, 56.4 ns, KLU
       - 1201.139 MHz, 52 clock and 5 divided edges
       - every clock and divided edge within 0.001 ps
       - 62.0, 50.7
     * - loop prerun, the same, KLU and bypass
       - 1201.139 MHz
       - 1433.7 MHz
       - 62.0, not kept
     * - model bench impulse sensitivity, KLU
       - period jitter 402.018 fs, flicker corner 1.5693 MHz, largest
         sensitivity 2.9824 ps/fC, period 832.649 ps
       - the same to the last digit shown
       - 86.7, 70.6
     * - model bench DAC step, divider and bias start-up, KLU
       - 2374.58 ps, 108.535 ps, 2.4900 us
       - the same
       - 25.0, 25.0
     * - model bench impulse sensitivity, KLU and bypass
       - as above
       - the kicked run slipped a period
       - not kept


Run
  The settling run's loop deck at tt (schematic, TDC on transistors, DCO and
  divider stand-ins, the run of ``signoff sim signoff/barley.toml loop
  --corner tt``) was run again in batch for 460 ns, 41 conversions, once with
  KLU, bypass and the 20 ps step limit of the bench and once with the default
  solver and the former limit of T/50 (16.7 ps):

  .. list-table::
     :header-rows: 1

     * - Figure
       - Default solver, T/50
       - KLU, bypass, 20 ps
     * - 20 conversions within Tc/16 from conversion
       - 21
       - 21
     * - largest error in those 20 (codes, Tc 43.35)
       - 2.16
       - 2.16
     * - codes that differ
       -
       - 13 of 41, each by one code
     * - DAC words
       -
       - within one code
     * - divided edges
       -
       - within 18.8 ps
     * - CPU-s
       - 391
       - 256

  The codes that differ lie on transitions that the start dither moves by a
  fraction of a code, and any change of the time steps flips them. The same
  deck run by the bench itself, paused after every reference cycle, held from
  conversion 19 with a largest error of 5.65 % of T. The lock figures are the
  same with and without the options, so the bench keeps them.

Initial conditions under KLU
----------------------------

Seen
  With KLU, the stand-in prerun that was started with ``.nodeset`` from the
  last prerun, and a transistor prerun started with ``.ic`` from the last
  one, both ended with "The needed element doesn't exist in the matrix, but
  KLU mode cannot create a new element" and no transient.

Cause
  ``.ic`` and ``.nodeset`` add a conductance on the node's diagonal, which
  KLU's fixed matrix must already hold. The nodes at fault, found by halving
  the ``.ic`` lines, were ``bank``, then held by an ideal source alone, and
  the DCO stand-in's ``code`` and ``band``, driven by B sources alone.

Fix
  The port is driven through a kit buffer like every logic output, and the
  stand-in's two words carry 1 MOhm each, so every node has its diagonal. A
  stand-in prerun after a code correction starts afresh instead of from node
  sets, which it does not need.
