Centre conversions one to five codes off
========================================

Seen
  In the first full tdc bench run at tt, the 3.2 ns conversion read code 137
  where the crossing times gave 132, and the conversions aimed at codes 48 and
  72 read 44 and 73.

Cause
  The stops were placed so that the mid-rail crossing of ``sclk`` fell at the
  centre of each code. The comparators decide about 90 ps later, which is five
  codes, and the stops were also referred to the start port rather than to
  the source edge that the bench controls.

Fix
  The bench places the sampling instant at the centre of the code that the
  3.2 ns conversion reads and refers every stop to the source edges. The
  instant found is 91 to 98 ps after ``sclk`` at tt.

  This has not yet been confirmed, because the second transient of the bench
  stops with a time step too small in ngspice before its last conversions.
