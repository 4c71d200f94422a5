Logic bench
===========

The logic bench (``benches/logic.py``) runs the real RTL of ``rtl/`` inside the
real-number model's DCO, divider and TDC blocks (``model/``) and checks the
sequencer, the calibrations and the register block against the tuning tables
of the three corners. It is a command bench with no corners of its own,
because RTL does not change with process. The corners enter through the model
parameter files.

The top level (``benches/logic/logic_tb.sv``) holds ``barley_core``, the three
block models and a register bus driver, and reads the model's parameters from
``model.txt`` and a case script from ``+case=``. The bench is built once with
Verilator (``--binary --timing``, one job, ``-O2``) and every case is a run of
that binary in its own folder. The model runs without noise, with the TDC's
nonlinearity on, so every run is repeatable. The reset test is the Icarus
bench ``tests/rtl/reset_tb.sv`` and is run as it is.

Case scripts
------------

A script is a list of bus operations, waits and watches. Every result line is
labelled, and ``benches/meas/logic.py`` reads them back. A line that is
garbled, a label that is missing or a run with no end line fails the case.

.. list-table::
   :header-rows: 1

   * - Command
     - Action
     - Result line
   * - ``write ADDR WORD``
     - bus write between reference edges
     -
   * - ``read LABEL ADDR``
     - bus read, data one cycle later
     - ``read LABEL CYCLE WORD``
   * - ``wait N``
     - N reference cycles
     -
   * - ``until LABEL ADDR MASK eq|ne|ge WORD N``
     - reads ADDR until the masked word meets the relation, at most N cycles
     - ``until LABEL met|timeout CYCLE``
   * - ``watch LABEL``, ``endwatch LABEL``
     - counts lock edges, the DAC's range, divided edges, missing stops and
       the TDC model's captures that come less than 1.0 ns after their stop,
       before the outputs have settled
     - ``watch LABEL cycles ... hold N``
   * - ``reset``
     - ``rst_n`` low for one reference cycle
     -

Every script waits four reference cycles after power-up and after each reset,
and reads N back after each start (see the note on bus writes lost to the
reset synchroniser).

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Corners
     - Stimulus
     - Passes when
   * - band
     - tt, ss, ff
     - For the lowest, middle and highest pair of adjacent bands whose targets
       lie within N = 6.0 to 12.0: the faster band's code 320, the slower
       band's code 700, each 0.2% either side, and the middle of their
       overlap. The sequencer runs from a reset.
     - The loop locks in a band that holds the target with a predicted code
       of 320 to 700, or the calibration fails with its flag where no band
       holds the target at least 2 codes inside that window. A choice may lie
       2 codes outside it, which is the resolution of the frequency count.
   * - gains
     - tt, ss, ff
     - 1199 MHz, or the nearest frequency a band holds with 20 codes to spare.
       Band, Tc and Kdco are written under their override bits, Tc and Kdco
       each 0.93, 1.00 and 1.07 times the corner's value, with ``CONTROL``
       bit 7 clear and set (18 runs).
     - ``GP`` lies within 1% of F x 2 pi x 2 MHz / (Tc x Kdco) for the words
       written, with the factor F that the logic takes for its four cycles
       from capture to DAC (0.52, or 0.50 with bit 7 set).
   * - tc
     - tt, ss, ff
     - 1199 MHz from power-up, 602 MHz and 900 MHz (integer N) after a reset.
       After lock, a fraction change of 2% inside the band.
     - Tc at the end of calibration, every 500 cycles over 8000 cycles of
       lock that begin 36000 cycles after lock (three time constants of the
       trim), and over 8000 cycles right after the change lies within 0.5%
       of the oscillator period over the TDC step. Lock holds over both
       windows, with no missing stop and no capture before the TDC outputs
       settled. ``GP`` agrees within 1% with the logic's own calibrated Tc
       and Kdco.
   * - registers
     - tt
     - Lock at 1199 MHz, then the pairs 5.99998, 4, 12.00002, 13 and 15.5
       written as N, then every read-only and override word written.
     - Each pair is refused and flagged, and the flag clears. The writable
       words keep their values. Lock holds, the DAC stays within 8 codes, no
       stop is missed, no capture comes before the TDC outputs settled and one
       divided edge comes each reference cycle.
       Read-only words keep their value (words that the logic moves in lock
       need only refuse the written one), and each override word takes a
       written value under its bit.
   * - cal_fail
     - tt
     - The tt table at 55% of its frequency, as with a bias far below its
       design current, so no band reaches 1199 MHz at code 700.
     - The calibration-fail flag is set within 80000 cycles, and lock is
       never asserted over 100000 more.

Early captures are counted only in lock. In the open-loop
steps the divided edge moves freely against the reference, so they are
expected there and the logic does not use the codes.

The integral gain is Gp / 128 (Gp / 64 with bit 7 set) by construction,
because the loop shifts the product P itself, and no register shows it. The bench therefore checks Gp
alone, and the ratio is judged by the model's bandwidth and peaking rows.

Every check that fails is printed by name, and so is a case that cannot run
(a missing or null parameter it needs, a stopped simulation). The bench exits
non-zero when the Verilator or Icarus build fails, or when a simulation stops
before its end line.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``failures``
     - checks failed, cases that could not run included
   * - ``cal_fail_flagged``
     - 1 when the cal_fail case was flagged and never locked
   * - ``reset_unknown``
     - output bits left unknown after reset in the Icarus test

Parameter files
---------------

The model parameter files are ``tests/cases/logic/params_{tt,ss,ff}.json``.
No run has measured the blocks at every corner yet, so all three are stand-ins
and each says where it comes from in its ``source`` field.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source
   * - tt
     - a copy of the model's example file, whose tuning table is a fit to
       the osc figures of the CI run and whose TDC transitions carry a made-up
       INL of 0.30 LSB
   * - ss, ff
     - ``tests/cases/logic/make_params.py``, a fit to the osc and tdc figures
       of the same CI run (schematic) with an ideal line

The ss fit leaves gaps between the accepted codes of adjacent bands near
1200 MHz (band 0 starts at 1204 MHz at code 320, band 1 stops at 1176 MHz at
code 700), so targets there expect the calibration to fail.

Results
-------

Run of ``python3 benches/logic.py`` on the logic of the TDC revision (capture
without hold banks, the half of the ring from the vote of comparators 0, 11, 1
and 10) and the model with the matching TDC timing, with the model's noise off
and the stand-in parameter files above. Every figure comes from the model, not
from transistors. The run took about 63 CPU-seconds, Verilator build included.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - band
     - 15 of 15
     - 17 of 17 (1 target flagged as out of reach, as expected)
     - 14 of 14
   * - gains
     - 21 of 21
     - 21 of 21
     - 21 of 21
   * - tc
     - 12 of 12
     - 12 of 12
     - 12 of 12
   * - registers
     - 18 of 18
     -
     -
   * - cal_fail
     - 2 of 2
     -
     -

The figures are ``failures`` = 0, ``cal_fail_flagged`` = 1 and
``reset_unknown`` = 0, so the three logic rows are met. The largest Tc errors
are +0.13% after calibration (602 MHz at ss) and at most 0.03% over the
trim and retune windows.
The trimmed Tc at 900 MHz at ss, which an earlier revision of the logic read
0.61% high, now lies within 0.03%.

With the planted fault (``tests/faults/logic_sign.patch``, which adds the
accumulator's share of the phase word where it must be subtracted) the same
bench gives ``failures`` = 69 and still runs to its end. Every band target
that a band holds fails (45 checks), and so do the register case's lock,
captures and divided edges and 21 of the 36 tc checks. That run took about 76
CPU-seconds.
