Logic registers
===============

The logic (``barley_core``) is programmed through a synchronous 16-bit bus in
the reference domain. A write takes ``wdata`` into the register at ``addr`` on
the rising edge of ``clk_ref`` where ``write`` is high. A read loads ``rdata``
on the rising edge where ``read`` is high, so the data is valid one cycle after
the request. Addresses not listed read zero and ignore writes.

Words that the logic measures or computes itself (band, DAC code, Tc, Kdco,
c0, Gp, Gd and the INL table) are read-only on the bus. Each has an override
bit in ``OVERRIDE``. While the bit is set the word can be written, the logic
uses the written value, and neither the sequencer nor the background trims
change it. A write to such a word without its override bit is ignored.

Register map
------------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Function
   * - 0x00
     - ``CONTROL``
     - 7:0
     - 0x7E
     - read, write
     - bit 0 runs the start-up sequence, bit 1 enables the start dither
       (``dith``), bit 2 enables the LSB dither of the MASH, bit 3 enables
       the INL table, bit 4 enables auto-relock, bit 5 enables the background
       trim of Tc (held while the fraction lies within 2^-10 of an integer), bit 6 enables the learning of Gd, bit 7 sets the integral
       path to Gp/64 instead of Gp/128
   * - 0x01
     - ``N_INTEGER``
     - 3:0
     - 12
     - read, write
     - integer part of N. A write only stages the value, and a read returns
       the integer part in use
   * - 0x02
     - ``FRACTION``
     - 15:0
     - 0
     - read, write
     - fraction of N. A write commits the staged integer and this fraction
       together when 6.0 <= N <= 12.0, and is refused otherwise
   * - 0x03
     - ``OVERRIDE``
     - 6:0
     - 0
     - read, write
     - bit 0 band, bit 1 DAC code (the loop opens and the sequencer stops),
       bit 2 Tc, bit 3 Kdco and c0, bit 4 Gp, bit 5 Gd, bit 6 INL table
   * - 0x04
     - ``STATUS``
     - 7:0
     - 0
     - read, write 1 to clear bits 1 to 4
     - bit 0 lock, bit 1 missing stop seen, bit 2 N refused, bit 3 lock lost
       seen, bit 4 disagreement seen (a TDC code that is not valid, see
       ``DISAGREEMENTS``), bit 5 calibration failed, bit 6 frequency lock,
       bit 7 calibration running
   * - 0x05
     - ``STATE``
     - 3:0
     - 0
     - read
     - sequencer state, see below
   * - 0x06
     - ``BAND``
     - 4:0
     - 16
     - read, write under bit 0
     - band driven on ``band``
   * - 0x07
     - ``DAC``
     - 9:0
     - 512
     - read, write under bit 1
     - reads ``dac`` as driven. The written word drives ``dac`` while bit 1
       is set
   * - 0x08
     - ``TC``
     - 15:0
     - 0x2A00
     - read, write under bit 2
     - oscillator period in TDC codes, as measured and trimmed
   * - 0x09
     - ``KDCO``
     - 15:0
     - 0
     - read, write under bit 3
     - DAC gain from the tuning table
   * - 0x0A
     - ``C0``
     - 15:0
     - 0
     - read, write under bit 3
     - fixed base of the DAC in codes, f = Kdco (code + c0)
   * - 0x0B
     - ``GP``
     - 15:0
     - 0x0F4E
     - read, write under bit 4
     - proportional gain
   * - 0x0C
     - ``GD``
     - 15:0
     - 0xFFC0
     - read, write under bit 5
     - change of TDC code for one step of the start dither, as learned
   * - 0x0E
     - ``LOCK_THRESHOLDS``
     - 7:0
     - 0x24
     - read, write
     - bits 3:0 lock shift (lock below Tc / 2^shift, 4), bits 7:4 loss
       shift (loss above Tc / 2^shift, 2)
   * - 0x0F
     - ``LMS``
     - 7:0
     - 0x88
     - read, write
     - bits 3:0 step shift S of the Tc trim (Tc steps by e q / 2^(S+4)),
       bits 7:4 step shift of the Gd learning
   * - 0x10
     - ``CALIBRATION``
     - 15:0
     - 0x0CCC
     - read, write
     - bits 3:0 frequency count of 2^L reference cycles (L from 6 to 12),
       bits 7:4 TDC calibration of 2^M cycles on each side of the target,
       bits 15:8 DAC offset in codes above and below the chosen code during
       the TDC calibration
   * - 0x11
     - ``WINDOW_LOW``
     - 9:0
     - 112
     - read, write
     - lowest TDC code used by the period measurement and the alignment
   * - 0x12
     - ``WINDOW_HIGH``
     - 9:0
     - 400
     - read, write
     - highest TDC code used by the period measurement and the alignment
   * - 0x13
     - ``COUNT_TARGET``
     - 15:0
     - 0
     - read
     - divided edges expected in 2^L cycles at modulus 12
   * - 0x14
     - ``COUNT_LAST``
     - 13:0
     - 0
     - read
     - last frequency count
   * - 0x15
     - ``BRACKET``
     - 12:0
     - 0
     - read
     - bits 4:0 faster bracketing band, bits 12:8 slower bracketing band
   * - 0x16 to 0x19
     - ``BRACKET_COUNT``
     - 13:0
     - 0
     - read
     - counts of the faster band at codes 320 and 700, then of the slower
       band at codes 320 and 700
   * - 0x1A, 0x1B
     - ``PREDICTED``
     - 9:0
     - 0
     - read
     - predicted code of the faster and of the slower bracketing band
   * - 0x1C
     - ``CHOSEN_CODE``
     - 9:0
     - 0
     - read
     - code of the band kept, predicted and then corrected from its own count
   * - 0x1D, 0x1E
     - ``TABLE_COUNT``
     - 13:0
     - 0
     - read
     - counts at the chosen code less 128 and plus 128
   * - 0x1F
     - ``TC_SAMPLES``
     - 15:0
     - 0
     - read
     - second differences accepted by the period measurement
   * - 0x20
     - ``INL_INDEX``
     - 5:0
     - 0
     - read, write
     - INL table entry that ``INL_DATA`` reaches (0 to 23 for later laps,
       24 to 47 for the first lap)
   * - 0x21
     - ``INL_DATA``
     - 12:0
     - 256 p + 128
     - read, write under bit 6
     - centre of ring position p in codes, 8 fractional bits
   * - 0x22
     - ``DISAGREEMENTS``
     - 15:0
     - 0
     - read
     - conversions with a stop whose fine code was none of the 24 valid
       codes (see the TDC in the blocks reference), so that comparators 1
       and 10 could outvote comparator 0 or 11 on the half. Saturates at 0xFFFF and clears with ``STATUS`` bit 4. The capture of
       the undefined state that the TDC holds after power-up can count once

Sequencer states
----------------

.. list-table::
   :header-rows: 1

   * - ``STATE``
     - Name
     - Action
   * - 0
     - idle
     - ``CONTROL`` bit 0 clear, or the DAC override set
   * - 1
     - bias
     - 256 reference cycles for the bias to settle
   * - 2
     - search
     - binary search over the 32 bands at code 512, modulus 12
   * - 3
     - bracket
     - counts of both bracketing bands at codes 320 and 700, predicted codes
   * - 4
     - table
     - counts at the chosen code less and plus 128, Kdco and c0, then a count
       at the chosen code and a Newton step on the table's slope. A step of
       more than 8 codes takes the table again around the new code, at most
       twice
   * - 5
     - TDC
     - open-loop period measurement and code density (laps 0 to 11),
       modulus alternating about N
   * - 6
     - gains
     - Gp from Tc and Kdco
   * - 7
     - align
     - divided edge moved by whole periods towards t0 = 2 T
   * - 8
     - close
     - proportional path alone until two frequency counts agree within 1%
   * - 9
     - track
     - cancellation, integral path and trims on, waiting for lock
   * - 10
     - locked
     - lock flag set
   * - 11
     - retune
     - feed-forward of a fraction written in lock
   * - 15
     - fail
     - no band holds the target with a predicted code within 320 to 700, a
       slope of the wrong sign, or too few period samples. The loop stays
       open and lock is never set

Loss of lock with auto-relock set, or 8192 cycles in tracking without lock,
restarts the sequence at the bias state. Without auto-relock the loop keeps
tracking. A new N committed during a calibration restarts the sequence.

Fixed-point formats
-------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
     - Unit
     - Value at 1199 MHz (20 ps step, 230 kHz a code)
   * - ``TC``
     - unsigned, 8 fractional bits
     - TDC codes
     - 41.70 (0x29B4)
   * - ``KDCO``
     - unsigned, 8 fractional bits
     - counts a code in a 4096-cycle window, 1144.4 Hz a unit
     - 201
   * - ``C0``
     - unsigned integer
     - DAC codes
     - 4713 at code 500
   * - ``GP``
     - unsigned, 12 fractional bits
     - DAC code a TDC code
     - 0.6813 (0x0AE6)
   * - ``GD``
     - two's complement, 8 fractional bits
     - TDC codes a dither step
     - -0.25 (0xFFC0)
   * - phase ``q = c2 - a1``
     - carry and 17-bit accumulator from the divider domain
     - oscillator periods
     - -1 < q <= 1
   * - phase error ``e``
     - two's complement, 22 bits, 8 fractional bits
     - TDC codes
     -
   * - integrator
     - 16 fractional bits, held within 0 to 1023
     - DAC codes
     -

The sequencer computes ``GP = 0.52 x 2 pi x 2 MHz / (TC x Kdco)`` from the Tc
that the TDC calibration has just measured, or from ``TC`` when it is
overridden, and the
integral path uses ``GP / 128``. With ``CONTROL`` bit 7 set the factor is 0.50
and the integral path ``GP / 64``. Both pairs follow from the latency of the
pipeline (see the timing reference). ``GD`` is negative in normal use because the
dither delays the start edge and so shortens the measured interval.

Division ratio
--------------

N is written as two words. The integer write is held in a staging register and
does nothing to the running loop. The fraction write checks the pair and, when
it lies within 6.0 to 12.0, makes both words current in the same cycle. A
refused pair sets ``STATUS`` bit 2 and leaves the current N, the divider and
the loop as they were.

In lock a committed pair is taken as a retune. The feed-forward works in a
linearised code v, which is c + c0 on the line of slope Kdco through the two
table codes and continues beyond each of them along the line through the
bracket count at 320 or 700. Each outer line is kept as its slope over Kdco and
the inverse, computed after the last tuning table, and is used only where the
bracket count lies 24 or more counts beyond the table count. The sequencer
takes v at the present code, scales it by ``N_new / N_old``, maps it back to a
code and scales Tc by ``N_old / N_new``. A supply or temperature drift since
calibration scales every frequency alike, so it does not enter the move. Where
the new code lies on an outer line, Gp is scaled by the ratio of the two slopes
so that the loop keeps its bandwidth there. With Kdco overridden the outer
lines are not measured and the move follows the single line ``(c_old + c0)
N_new / N_old - c0``. A code outside the DAC range restarts the sequence
instead.

The divider loads the words on its third edge after the request and runs the
new integer part from its fourth, while the MASH passes a new fraction on two
edges later. When the integer part changes, the integrator is loaded on the
cycle after the request, so that the DAC steps on the reference edge just
before that fourth divided edge. When only the fraction changes, the load
waits two cycles more. Loss of lock is held off for 100 cycles, and for 200 cycles the
integral path takes ``GP / 64``, or ``GP / 16`` while the error is saturated and
still growing, whatever ``CONTROL`` bit 7. In those 200 cycles, the first time a
saturated error stops growing the integrator takes the DAC word, and it holds
while the error stays saturated. A conversion whose error is not growing then
does not count toward loss of lock.

The words reach the divider domain as held words with a toggle request, which
the divider domain synchronises in two flip-flops before it loads them on its
next edge and toggles an acknowledge back. The MASH 1-1 runs on 17 bits, the
fraction followed by one bit from a 23-bit LFSR. With the dither on, the mean
ratio is N + 2^-18, which puts the output 381 Hz high with a 100 MHz
reference. The modulus word is ``N_INTEGER + y`` with y from -1 to +2, so it
stays within 5 to 14, and an alignment step adds at most the range that keeps
it within 4 to 15.

Cosimulation wrapper
--------------------

``benches/cosim/pll_cosim.sv`` places ``barley_core`` in ngspice's
``d_cosim`` with one input and one output vector. The instance's digital
nodes map to vector bits most significant bit first.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits, most significant first
   * - ``din[24:0]``
     - ``clk_ref clk_div fine[11:0] coarse_a[4:0] coarse_b[4:0] done``
   * - ``dout[22:0]``
     - ``band[4:0] dac[9:0] mod[3:0] dith[2:0] lock``

At time zero the wrapper pulses the reset, releases both reset synchronisers
and loads ``presets.txt`` from the working folder by hierarchical assignment.
Each line holds a name and a decimal word (``control``, ``override``,
``n_integer``, ``fraction``, ``band``, ``dac_start``, ``tc``, ``gp``, ``gd``,
``kdco``, ``c0``), and ``write_presets`` in ``benches/meas/presets.py`` writes
the file from physical values. With ``CONTROL`` bit 0 set the sequencer starts
in tracking with frequency lock taken as reached, so the cancellation, the
integral path and the trims act from the first conversion. The MASH starts in
the state of a modulator that has run with the preset fraction, so the first
divided edge has phase 0. The first reference edge must come at 5 ns or
later. A missing file, an unreadable line or an unknown name stops the
simulation with an error.

The wrapper writes ``cosim.log`` with one line a conversion, once its DAC
word and lock flag are out: cycle, code, q (periods), e (codes), dac, lock,
done and the time of its start edge in ns. The code is the raw decoded
capture, so it can be compared with the interval measured on the waveforms.

Verification
------------

``tests/test_rtl.py`` compiles and runs the testbenches in ``tests/rtl`` with
Icarus, runs ``sequencer_tb`` again in Verilator (``--timing``), and lints the
RTL with Verilator (``-Wall``, no waiver file; two ``lint_off`` comments in the
RTL give their reason). The DCO,
divider and TDC in these testbenches are behavioural stand-ins, so the figures
below come from behavioural models and not from transistors. The TDC stand-in
has a 20 ps step and starts its ring 300 ps after the start edge, and a stop
inside that time leaves the rest code, as the converter does. Its outputs
change 1.0 ns after the stop, and the counters and ``done`` clear 0.3 ns after
the next start.

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it checks
     - Result
   * - ``decode_tb``
     - code, position and period against the TDC contract for every period
       and position, with the unread counter at both unsettled values, each
       branch of the half rule, the flag on all 4072 codes that are not
       valid, and through the core the ``STATUS`` bit and the count (set,
       kept after a read and a write, no count without a stop, cleared,
       saturated)
     - 1569 of 1569
   * - ``decode_table_tb``
     - position and flag of all 4096 fine codes against ``position`` and
       ``disagreement`` in ``benches/meas/tdc.py``
     - 4096 of 4096
   * - ``mash_tb``
     - phase step y - x on every edge from the third after a word change, y,
       q and ``mod`` in range, mean of y for seven words with and without
       dither, phase word against the divider's phase after three restarts
     - 49 of 49
   * - ``registers_tb``
     - map and reset values (``DISAGREEMENTS`` included), read-only words
       with and without override, N staging, refused pairs at 5.99998,
       12.00002 and 22, transfer to the divider, status flags, DAC override,
       sequencer start and stop
     - 61 of 61
   * - ``reset_tb``
     - no unknown output with or without clocks, through release and a second
       reset
     - 8 of 8
   * - ``loop_tb``
     - 1500 cycles at N = 11.99 from presets and a quarter-period phase
       error; phase and code pairing on every conversion, modulus timing,
       lock, final error
     - 9 of 9, lock at cycle 273 (142 with ``CONTROL`` bit 7), last 20
       cycles within 0.011 T
   * - ``sequencer_tb``
     - cold start at N = 11.99 through every state, band and predicted code,
       open-loop Tc within 0.3%, INL table of an ideal converter within
       0.25 codes, Tc within 0.5% after the trim, Gp within 3% of the rule,
       a 30 MHz fraction step in lock, a refused N in lock, Tc within 0.3%
       for 12288 cycles at N = 11.500244, the INL table within 0.25 codes
       after a second cold start there, a target no band reaches
     - 18 of 18, lock after 24459 cycles with 1024-cycle counts, open-loop
       Tc 0.05% low, table within 0.09 codes (0.06 codes at N = 11.500244),
       Gp 0.09% high, no cycle without lock and at most 1.8 codes of error
       after the fraction step, Tc from 0.05% to 0.06% low at N = 11.500244
   * - ``gains_tb``
     - Gp from the sequencer against hand-worked words for the Tc and Kdco
       of tt, ss and ff, at tt with the integral path at Gp/64, and against
       the rule for the Tc that the calibration measures at N = 6.02
     - 6 of 6, each within one LSB, measured Tc 82.9 codes
