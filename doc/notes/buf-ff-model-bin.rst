Buffers outside the model bins at ff
====================================

Seen
  At ff (-40 °C) the ``ref_buf`` and ``out_buf`` runs of the divider bench
  stopped before the first time step with ``Fatal: Pclm ... is not positive``
  and ``u0 at current temperature ... is not positive`` for
  ``nshort_model.16``. tt and ss ran.

Cause
  The output NMOS were drawn as two fingers of 3 and 3.5 um. At -40 °C the
  ff parameters of the bin that ngspice picks for them are not valid.
  A single finger of the same width, or two fingers of 2.5 um, run.

Fix
  The large devices of both buffers are single fingers repeated with the
  kit's ``mult`` (``out_buf``: 4 x 3.5 um PMOS, 2 x 3.5 um NMOS; ``ref_buf``:
  4 x 2.5 um PMOS, 2 x 2.5 um NMOS). Both runs then finish at ff.
