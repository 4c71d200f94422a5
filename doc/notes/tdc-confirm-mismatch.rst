Confirming conversions a code above the comb
============================================

Seen
  In the mismatch run at ss (``signoff sim signoff/barley.toml tdc --corner ss
  --samples 20``, schematic netlists with estimated wire loads) samples 7 and
  10 each had one confirming conversion that read one code above the code
  that the comb predicts. In the crossing run at ss, 1.71 V and -40 °C
  (``make crossing-tdc-ss_cold``) four of six did. Every other sample read
  right. The decks of the bench, rerun outside signoff with each run's header and
  netlist and with the comparators' inner nodes saved, gave the same codes
  and times to the picosecond.

  .. list-table::
     :header-rows: 1

     * - Run
       - Aimed at
       - Interval, ps
       - Read
       - Margin, LSB
       - Comparator (edge)
       - Decided, ps
       - ``en`` fell, ps
     * - ss, sample 7
       - 68
       - 2723.26
       - 69
       - 0.32
       - 9 (21)
       - 444
       - 563
     * - ss, sample 10
       - 69
       - 2753.10
       - 70
       - 0.19
       - 10 (22)
       - 435
       - 565
     * - ss_cold
       - 48
       - 2291.09
       - 49
       - 0.38
       - 1 (1)
       - 929
       - 579
     * - ss_cold
       - 108
       - 3785.98
       - 109
       - 0.25
       - 1 (13)
       - 649
       - 569
     * - ss_cold
       - 173
       - 5390.18
       - 174
       - 0.40
       - 6 (6)
       - 470
       - 570
     * - ss_cold
       - 52
       - 2394.06
       - 53
       - 0.24
       - 5 (5)
       - 671
       - 574

  Times are from the stop. The decided time is the last comparator output
  crossing mid-rail, and the misread comparator is the one whose bit
  differs between the two codes. The two sample misses are the conversions at
  the comb's narrowest code.

Cause
  The converter samples the ring up to 17 ps later than the comb's
  comparators do, depending on the comparator and its previous output, so it
  reads each edge at a shorter interval than the comb gives. The comb
  measures each comparator in a state that a conversion never leaves it in.

  The line itself is not the cause. At the misread comparator's clock edge
  the difference of its two nodes falls at 10.8 mV/ps around 0.84 V common
  mode in the conversion of sample 7, against 10.6 to 11.2 mV/ps around 0.83
  to 0.84 V in the comb's stops at the same phase. The laps of a conversion
  from the second after the start match the comb's clean lap within 1 ps at
  every position (0.1 to 0.3 ps rms) in all three runs. The comb's brackets
  at the misread edges are 0.22 steps wide at most, so an edge lies within
  0.11 steps of the comb's, well inside the margins.

  The difference lies in the comparators. The table gives the flip point,
  the time from a comparator's clock edge to the crossing of its two inputs
  at which its read changes, and the voltage of its tail node 40 ps before
  the clock edge. The first columns come from the bench's own comb, the next
  from a further set of stops spaced 8 ring periods apart in the same run.
  The last columns come from a sweep of plain conversions in 2 ps steps
  across the comb's edge, each preceded by a conversion that leaves the
  comparator at 0 or at 1, and give how far the converter's edge lies ahead
  of the comb's (at a shorter interval, negative behind it). The same sweep
  ran once more on a copy of the netlist in which the run latch's reset
  device had its gate tied to ground, so that the line ran on after the
  stop until the next start.

  .. list-table::
     :header-rows: 1

     * - Run, comparator (edge)
       - Comb, ps
       - Tail, V
       - Stops 8 periods apart, ps
       - Tail, V
       - Converter ahead, after 0 and after 1, ps
       - Same, line not halted, ps
       - Tail, V
     * - ss, sample 7, 9 (21)
       - 65.5 to 67.7
       - 0.83
       - 65.8 to 71.0
       - 0.93
       - 7.7 to 8.0 and 4 to 6
       - 6 to 8 and 2 to 4
       - 1.07
     * - ss, sample 10, 10 (22)
       - 73.1 to 79.3
       - 0.80
       - 76.0 to 81.0
       - 0.91
       - 4.6 to 6 and 0 to 2
       - 2 to 4 and -2 to 0
       - 1.06
     * - ss_cold, 1 (13)
       - 73.1 to 79.6, mixed
       - 0.68
       - 74.4 to 79.5
       - 0.75
       - 12 to 14 and 10 to 12
       - 12 to 14 and 8 to 10, not monotonic
       - 0.91

  Three effects add up, all in the same direction. The comparator's start
  from the rest gives the largest share, the halt about 2 ps and the
  previous output 2 to 4 ps.

  * The tail node of the comparator floats while its clock is low and
    charges through the input pair toward the higher input less a threshold.
    In a conversion the line rests at the supply before the start, so the
    tail starts the decision at 0.91 to 1.07 V. In the comb the previous stop
    discharged it 0.6 ns earlier, so it starts at 0.66 to 0.83 V. The higher
    tail delays the input pair, so the converter samples later. Stops spaced
    8 periods apart raised the comb's tail by 0.07 to 0.11 V and moved its
    flip point by 1 to 4 ps toward the converter.
  * Near an edge the comparator does not regenerate. Once the input has
    crossed, one input device turns off, its drain stays at about 0.6 V, and
    the outputs stall between 0.7 and 1.4 V for several hundred picoseconds
    while the input pair keeps following the line. When ``en`` fell, the
    misread comparator's outputs were still 0.50 V apart in sample 7
    (``outp`` 1.10 V, ``outn`` 0.60 V, nodes 9 and 21 at 0.74 and 1.06 V),
    0.19 V in sample 10 and 0.05 V in the ss_cold conversion at code 48. In
    sample 7 they already leaned toward the wrong read, which the line's
    motion after the crossing had given. In sample 10 and at ss_cold they
    leaned toward the comb's read and turned over after the halt, as the line
    returned to rest. In the comb the ring keeps running and brings the input
    back half a period later, which decides a stalled comparator toward the
    read before the crossing. Without the halt the converter's edge moved
    about 2 ps toward the comb's, and at ss_cold single conversions 4 ps
    ahead of the comb's edge read the lower code again between conversions
    that read the higher one.
  * The output latch keeps its last state while the stalled outputs sit near
    mid-rail, so the converter's edge moves by 2 to 4 ps with the
    comparator's previous output, toward the previous code. The comb's reads
    near these edges all followed a read of 1.

  The offset is not the same for every comparator. In sample 7 the
  converter placed edge 15 (comparator 3) 11.6 to 14.6 ps ahead of the comb,
  depending on the order of the conversions, edge 21 (comparator 9) 4 to
  8 ps ahead, and edge 12 (comparator 0) less than 4.5 ps ahead after a
  read of 1. Offsets that differ by 10 ps
  between neighbouring edges change a code's width by 0.4 LSB against the
  comb's, so the comb's DNL holds only to about that accuracy.

Fix
  None in the bench. A bench that moved the comb's edges onto the converter
  by one common offset, bisected with plain conversions at one edge, was
  tried and left misses where the offset of another comparator differs. The
  trial ran the bench's decks outside signoff with the runs' headers (schematic).

  .. list-table::
     :header-rows: 1

     * - Run
       - Edge bisected
       - Offset, ps
       - Confirm errors
     * - ss, sample 7
       - 15
       - -11.6
       - 0
     * - ss, sample 7, other conversion order
       - 15
       - -14.6
       - 1 (108 read 107)
     * - ss, sample 10
       - 23
       - -10.4
       - 0
     * - ss_cold
       - 3
       - -17.0
       - 1 (48 read 47)

  A comb that measures the converter must leave each comparator as a
  conversion does, with the line at rest before each start and halted after
  each stop by the control's timing, at an estimated three times the comb's
  present run time. Bisecting every edge with plain conversions instead would
  take about 150 conversions a run.

  The comb's error comes mostly from its comparators' start, which is the
  bench's to correct. The converter's own edges also move by about 2 ps with
  the halt and by 2 to 4 ps with the previous code, which is the design's.
  The comparator should finish its decision while its input keeps its sign,
  for example with a stronger latch pair or with the input pair cut off once
  the outputs have split, so that neither the running line nor the halt
  reaches a comparator that has not decided. Halting the line later alone
  does not help, since a comparator left undecided on a running line reads
  worse. Once the comparators decide in time, the control may halt the line
  as now (0.57 ns after the stop at ss and -40 °C, against decisions up to
  0.93 ns after it today). A tail node that starts every decision from the
  same voltage, whatever the time since the last one, would also let the
  comb measure the comparators as the converter uses them.

  The row tdc_confirm_mismatch keeps failing on samples 7 and 10, and the
  crossing at ss and -40 °C keeps its four misses, until then. The analysis
  counts as an attempt at tdc_confirm_mismatch with the bench unchanged, and
  the row's best figure stays that of the mismatch run above: one wrong
  conversion in each of samples 7 and 10 and none in the other eighteen.
