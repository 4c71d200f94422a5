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
  Every stop is referred to the source edge. The bench bounds the sampling
  instant by the codes that three 3 ns conversions read, stopped 8 ps apart,
  and places the centre conversions from the middle of that bound. A single
  conversion bounds it only to a whole code, which left ten of the 25 centre
  conversions at ss one code low. The first conversion of a transient starts
  the ring up to 11 ps late, so the centre conversions follow one conversion
  that is not checked.
