First TDC conversion of the transistor run
==========================================

Seen
  In the transistor run of the loop bench the first conversion read about one
  ring period low at every corner run: 75 against 100 codes from the waveform
  interval at tt, and 53 at ss, an error of -19.9 and -20.9 codes where about
  +5 was placed. The logic acts on it, so the DAC dropped for one cycle by 8
  codes at tt and by 17 codes at ss (318 and 364 against presets of 326 and
  381). At ss the error of the following conversions then rose from 2.7 to
  5.0 codes before it fell, so the fall over the 10 counted conversions was
  only about 1 code and ``loop_correction`` failed.

Cause
  The run started the transistor TDC from its operating point at rest. Its
  state after power-up is undefined until a stop edge arrives with no
  conversion running (see the TDC design note), and the first divided edge of
  the run came after the first reference edge.

Fix
  The TDC's starting state is now taken at the end of a run of the TDC alone
  (3.2 ns from its operating point at rest, one stop edge at 0.3 ns and no
  start), after its ``clear`` pulse has ended, so the loop starts from a
  cleared TDC as in normal running. The first conversion is no longer
  discarded. A start of the loop run itself just before a divided edge would
  do the same, but it adds most of a reference cycle with every block on
  transistors and needs the modulus word that the logic issues after its
  release.

Result
  At ss the first conversion from the cleared TDC read +8.10 codes of error
  for a placed step of T/4 (9.2 codes), and the DAC moved to 386 against the
  preset 381, on the right side. The run was ended by the bench time-out
  before its tenth cycle, so ``loop_correction`` is not yet shown at any
  corner.

Run
  ``signoff sim signoff/barley.toml loop`` at tt, ss and ff, schematic
  (transistors) for every block of the transistor run, ``cosim.log`` and the
  TDC's outputs in ``loop.raw`` of the transistor run.
