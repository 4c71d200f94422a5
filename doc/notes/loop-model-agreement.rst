Model against the settling run at tt
====================================

Seen
  The model, run on the settling run's own phase step with the stand-ins'
  parameters, settled to T/16 in 177.5 ns at tt against 248.5 ns in the
  settling run, 28.6% short (loop bench at tt on the merged tree, schematic).
  At ss it was 131.1 against 130.2 ns (+0.7%). Its first error was 193.6 ps
  where the settling run's was 208.6 ps.

Cause
  The settling run starts from an integer DAC code, and the DCO stand-in's
  frequency at that code is off the target by what is left of a code: at tt
  1198.87 MHz at code 578, 0.13 MHz (0.36 codes) low. The run therefore
  answers a small frequency step as well as the phase step, and its error
  rose by about 1.1 ps a reference cycle until the integral path took up the
  offset. The model instead settled from 400 cycles of its own lock, in which
  the integral path had already taken up the offset, and its first value was
  read against the mean phase of the last 20 locked cycles, not at the first
  divided edge after the step.

Fix
  The model now starts as the settling run does (``settle_from_preset`` in
  ``benches/modelrun.py``). It loads the settling run's preset words, so it
  runs at the same DAC code on the same fitted table and keeps the same
  frequency offset, and it has no lock before the step. Its first conversion
  is in phase, the DCO step follows it, and the phase error is read at every
  divided edge from the DCO phase, interpolated between the model's quarter
  period samples. A first run sizes the step so that the conversion after it
  has exactly the settling run's first error (within 0.1 ps), and a second
  run gives the errors that are compared.

  The loop bench builds the model with Icarus for this comparison. The
  Verilator build of that time gave every interval in whole picoseconds, and
  its drift at code 578 was 0.147 ps/ns against 0.110 ps/ns in Icarus, where
  0.110 ps/ns is what the 0.13 MHz offset gives. The RTL files carry no
  timescale, and Verilator warned TIMESCALEMOD for each. Both Verilator builds
  (the model and the logic bench) now pass ``--timescale 1ps/1fs``. With it
  the model at tt on ``tests/cases/model/bench_tt.json`` gave the same
  figures to the last digit as without it (bandwidth 1.86 MHz, jitter
  9.50 ps, spur -46.6 dBc, ten relock failures), so the model bench's figures
  did not depend on the resolution. The drift at code 578 was not measured
  again.

  On the stored settling run at tt the model's errors lie within 0.4 ps of
  the settling run's until the DAC first moves (cycle 6) and within 12 ps
  after.

Run
  ``signoff sim signoff/barley.toml loop --corner C -j 1 --samples 0``,
  schematic, with the model comparison of ``benches/loop.py``:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Settling run (ns)
       - Model (ns)
       - Difference
     * - tt
       - 248.5
       - 262.7
       - +5.7%
     * - ss
       - 131.5
       - 145.5
       - +10.7%
     * - ff
       - 197.0
       - 203.2
       - +3.1%

Miss at ss in the CI run
------------------------

Seen
  The whole CI run of the tree with the revised osc bench (30 points a
  period, KLU) moved the fits slightly, and at ss the settling run then held
  its 20 conversions within Tc/16 only from cycle 52 (513.6 ns) while the
  model settled in 129.2 ns (-74.8%). From cycle 21 the settling run's error
  stays between -1.2 and -3.0 codes, about -2.2 codes on average, against a
  threshold of 2.3 codes (Tc 37 codes), with the DAC at 492. The integral
  path (Gi = Gp/128) takes that offset out only over some hundreds of
  cycles, so the crossing of the threshold is set by noise on an error
  that sits at it. The model, started from the same preset words, shows no
  such offset. The same run gave +13.7% at tt (283.1 against 249.1 ns) and
  -3.2% at ff (233.8 against 241.7 ns).

Cause
  The DCO stand-in of that run held band 1 at codes 128, 512 and 895 only
  (1064.02, 1206.40 and 1288.51 MHz) and interpolated in straight lines. It
  reached 1199 MHz only at code 492, on a slope of 0.371 MHz a code against
  the preset Kdco of 0.289 MHz a code. The transistor DCO in the loop
  reaches that frequency 14 codes lower: its prerun read 1199.737 MHz at
  code 481, and the transistor run starts at code 478. The settling run therefore locked a
  stand-in some 14 codes away from the transistor DCO's operating code, with
  28% more loop gain than the presets assume, and its error sat at the lock
  threshold. Which of the two held the error there was not isolated, since
  the fix removes both.

  The band is curved more than any straight line over a few hundred codes
  follows. In the run below, the Kdco codes at ss were 364 and 620 (1160.368
  and 1234.394 MHz), and the prerun's point at 481 lies 5.5 MHz, some 19
  codes, above the line between them.

Fix
  The stand-in's table now has five codes (``spice/behav/dco.spice``): 128
  and 895 from the band table, the two Kdco codes, and the code of the
  transistor run's last prerun with the frequency that prerun read
  (``through_operating_point`` in ``benches/loop.py``). Code 512 is left out.
  The stand-in therefore runs at the transistor DCO's frequency where the
  loop runs, and the settling run's own correction places its preset code
  at the transistor run's. The model is given the same five-point table. No
  run was added: the prerun is the one the transistor run already makes.

Run
  ``signoff sim signoff/barley.toml loop --corner C -j 1 --samples 0``,
  schematic, every loop row met at each corner:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Preset code, transistor and settling run
       - Stand-in prerun (MHz)
       - Held from cycle
       - Settling run (ns)
       - Model (ns)
       - Difference
     * - tt
       - 554, 554
       - 1199.099
       - 19
       - 186.4
       - 202.4
       - +8.6%
     * - ss
       - 478, 478
       - 1198.704
       - 22
       - 210.2
       - 233.0
       - +10.9%
     * - ff
       - 521, 521
       - 1198.848
       - 23
       - 225.3
       - 238.9
       - +6.1%

  At ss the model's error falls as fast as the settling run's for the first
  20 cycles, and from cycle 31 it lingers between 27 and 22 ps (about one
  code), while the settling run's DAC has come down from 484 to 479, one
  above its preset, and its error is within 10 ps. The stand-in at the preset
  code ran 0.30 MHz, about one code, below the target: the bench's correction
  went from code 498 to 481 and then 478 in its two further preruns and
  stopped there, so the integral path still has one code to take up.

Model on its own stand-ins
--------------------------

Seen
  The design review's finding on the model's agreement: the loop bench built
  the model's parameters from the stand-ins' fit (straight lines, a linear
  TDC) and compared the model with a settling run of those same stand-ins,
  so a Kdco or a TDC step off by a factor of 2 in the model bench's
  parameters left ``model_agreement`` unchanged.

Cause
  The comparison held the model against a copy of itself. Neither the
  transistor TDC nor any parameter that the model bench measures entered it.

Fix
  The loop bench now measures the model's parameters itself with the model
  bench's functions (see the loop bench note), starts both runs from the
  registers of the model's own calibration on them, and holds the model
  against the settling run with the TDC on transistors. Two further steps
  were needed:

  - The model at the preset code 554 ran 2.1 MHz slow against the loop's
    own DCO at tt, because the model bench's table runs read 0.18 % below
    the transistor prerun there (1197.04 MHz against about 1199.1 MHz at code
    554), and the error then ramped by 17 ps a cycle. Every row is now scaled
    by the prerun's frequency over the table's at the prerun's code (1.0018
    at tt), for the model and the DCO stand-in alike.
  - With the prerun's point dropped into the stand-in's five table codes,
    the straight line above it ran at 0.32 MHz a code against a local slope
    of about 0.38, so the model settled 19 % faster than that stand-in. The
    stand-in now takes seven points on the model's curve, 32 codes apart
    around the code.
  - At ss the settling run's errors ended near -22 ps and the model's near
    +20 ps, and the model read 26.5 % slow. The settling run's zero rests on
    the converter's latency, which the loop's own conversions miss by 0.76
    codes there, while the model's zero is where the logic reads zero. The
    settling run's errors are now moved by the median of their difference
    from the logic's own errors before the comparison (the lock figures keep
    the converter's zero). The comparison then reads +9.4 % at tt, +17.2 % at
    ss and +6.7 % at ff on the same runs.

Run
  ``signoff sim signoff/barley.toml loop --corner tt`` and ``--corner ss``
  (schematic), and the model comparison made again outside signoff on the stored
  settling runs with the Kdco or the TDC step of the parameter file changed
  and the settling run's preset words and errors held:

  .. list-table::
     :header-rows: 1

     * - Parameter file
       - tt, against 157.7 ns
       - ss, against 203.3 ns
     * - as measured
       - 172.5 ns, +9.4 %
       - 238.2 ns, +17.2 %
     * - Kdco times 2 (band's slope doubled about the preset code)
       - 208.4 ns, +32.1 %
       - 120.1 ns, -40.9 %
     * - Kdco halved
       - 306.1 ns, +94.1 %
       - never within T/16, no figure
     * - TDC step times 2 (step, latency, dither step and transitions)
       - never within T/16, no figure
       - never within T/16, no figure
     * - TDC step halved
       - never within T/16, no figure
       - never within T/16, no figure

  Each case moves the row past its limit of 20 % or leaves it without a
  figure, which fails it.

  The product has no switch for these cases. In the bench itself a wrong
  parameter also changes the start state, because the model's calibration
  runs on the same file, which moves the settling run as well.
