Start-up device outside the model bins at ss
============================================

Seen
  The bias design deck stopped at ss before the first time step with
  ``Fatal: Pclm = -0.00102272 is not positive`` for ``pshort_model.41``, the
  bin of the start-up PMOS (MSP, 0.42 x 20 um). tt and ff ran.

Cause
  The ss parameters of that bin give a negative Pclm, which BSIM4 rejects.

Fix
  MSP is 0.42 x 8 um. Its leak rises to about 1 uA, which the power budget
  holds easily. The bias deck then runs at tt, ss and ff (see the results in
  the bias core note).
