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
  only about 1 code.

Cause
  The run starts the transistor TDC from its operating point at rest. Its
  state after power-up is undefined until a stop edge arrives with no
  conversion running (see the TDC design note), and the first divided edge of
  the run comes after the first reference edge.

Fix
  The first conversion is discarded and not counted. The proper start is a
  divided edge before the first reference edge, so that the TDC is cleared as
  in the loop's normal running and the DAC is not kicked. This needs the quiet
  instant of the prerun placed about 1 ns before a divided edge and the run
  made about 5 ns longer. It has not been run yet.

Run
  ``signoff sim signoff/barley.toml loop`` at tt and ss, schematic
  (transistors) for every block of the transistor run, ``cosim.log`` of the
  transistor run.
