Half vote in the decode slows the capture path through module ports
===================================================================

Seen
  The first ``make estimate`` with the half taken from comparators 0, 11, 1
  and 10 gave 10.84 ns in the reference domain at ss_100C_1v60, against
  8.39 ns before. Its worst path ran from the captured fine code through the
  decode to the INL table's select. Selecting the table entry per position
  with the decode's ``first_lap`` gave 21.5 ns.

Cause
  That decode found the half first and then the first transition of its
  direction, so the priority chain came after the vote. It also handed a
  24-bit one-hot position and ``first_lap`` to the loop across the module
  port, where the estimate, which keeps the hierarchy, leaves a net
  unbuffered. ``first_lap`` then drove 312 multiplexers from a single gate.

Fix
  The decode finds the first falling and the first rising transition in
  parallel with the vote and picks between them at the end. The loop receives
  a binary position, as before, and forms the first-lap flag from the period
  itself, so every wide fan-out lies inside the loop. The estimate then gave
  8.20 ns, with the path through the decode at 7.80 ns.
