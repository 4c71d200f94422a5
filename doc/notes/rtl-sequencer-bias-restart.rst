Sequencer restarting in its bias state
======================================

Seen
  In the gain testbench the sequencer stayed in its bias state for 20000
  cycles with its timer held at 256.

Cause
  An N committed while the divider handshake was busy stayed pending when the
  sequence was enabled. The rule that restarts a calibration on a new N also
  fired in the bias state, which is where a pending N is taken, so the
  sequence went back to idle every cycle.

Fix
  The restart rule now skips the bias state. ``gains_tb`` and
  ``sequencer_tb`` both enable the sequence right after writing N.
