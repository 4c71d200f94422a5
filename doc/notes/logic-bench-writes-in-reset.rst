Bus writes lost to the reset synchroniser
=========================================

Seen
  Cases that wrote N right after a reset ran at N = 12 instead. The
  ``N refused`` bit was set, and at 1169 MHz at ss the sequencer ended in
  calibration failure, because 1200 MHz lies in a gap between the accepted
  codes of the ss bands.

Cause
  The reference domain leaves reset on the second reference edge after
  ``rst_n`` rises. The integer write came before that and was ignored, so the
  fraction write that followed was checked against the reset integer part
  (12 with a non-zero fraction) and refused.

Fix
  Every case script waits four reference cycles after power-up and after each
  reset before its first write, and reads N back after every start. A read
  that differs from the word written fails the case by name, so a lost write
  can no longer pass as a result at another N.

Run
  ``python3 benches/logic.py``, Tc case at ss, model with the ss parameter
  file.
