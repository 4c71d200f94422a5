Register reads one a cycle in the model
=======================================

Seen
  The loop bench's first cold start in the model (tt, parameters measured by
  the loop bench) read its registers one a reference cycle after lock, and
  the log paired each address with the next one's data: ``r 7 4`` for
  ``BAND`` (4), ``r 8 560`` for ``DAC`` and so on, so ``BAND`` was never
  found and the bench stopped.

Cause
  A read's data reaches ``rdata`` on the cycle after the read, and the
  testbench logs it with the address of the read command it holds at that
  time. A read on the very next cycle has already replaced that address.

Fix
  ``calibrated_registers`` in ``benches/modelrun.py`` issues the reads two
  cycles apart, from two cycles after the lock flag. Every address then
  logs its own data (``BAND`` 4, ``DAC`` 559, ``TC`` 12139 at tt), and
  ``registers_read`` fails when an address is missing.
