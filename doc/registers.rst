Logic registers and loop timing
===============================

The logic (``barley_core``) is programmed through a synchronous 16-bit bus in
the reference domain. A write takes ``wdata`` into the register at ``addr`` on
the rising edge of ``clk_ref`` where ``write`` is high. A read loads ``rdata``
on the rising edge where ``read`` is high, so the data is valid one cycle after
the request. Addresses not listed read zero and ignore writes. They are kept
for the sequencer, the band search, the calibrations and the INL table.

Register map
------------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - ``CONTROL``
     - 3:0
     - 0x6
     - bit 0 closes the loop, bit 1 enables the start dither (``dith``), bit 2
       enables the LSB dither of the MASH, bit 3 drives ``DAC_START`` onto
       ``dac`` and opens the loop
   * - 0x01
     - ``N_INTEGER``
     - 3:0
     - 12
     - integer part of N. A write only stages the value, and a read returns
       the integer part in use
   * - 0x02
     - ``FRACTION``
     - 15:0
     - 0
     - fraction of N. A write commits the staged integer and this fraction
       together when 6.0 <= N <= 12.0, and is refused otherwise
   * - 0x03
     - ``BAND``
     - 4:0
     - 16
     - DCO band
   * - 0x04
     - ``DAC_START``
     - 9:0
     - 512
     - DAC code while the loop is open, and the integrator's value when it
       closes
   * - 0x05
     - ``TC``
     - 15:0
     - 0x2A00
     - oscillator period in TDC codes
   * - 0x06
     - ``GP``
     - 15:0
     - 0x1000
     - proportional gain, DAC codes a TDC code
   * - 0x07
     - ``GI``
     - 15:0
     - 0x0400
     - integral gain, DAC codes a TDC code each cycle
   * - 0x08
     - ``GD``
     - 15:0
     - 0xFFC0
     - change of TDC code for one step of the start dither
   * - 0x09
     - ``STATUS``
     - 4:0
     - 0
     - bit 0 lock, bit 1 missing stop seen, bit 2 N refused, bit 3 lock lost,
       bit 4 N transfer in progress. Bits 1 to 3 hold until a 1 is written
       to them
   * - 0x0A
     - ``BAND_READ``
     - 4:0
     - 16
     - ``band`` as driven
   * - 0x0B
     - ``DAC_READ``
     - 9:0
     - 512
     - ``dac`` as driven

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
   * - ``GP``
     - unsigned, 12 fractional bits
     - DAC code a TDC code
     - 0.9564 (0x0F4E)
   * - ``GI``
     - unsigned, 16 fractional bits
     - DAC code a TDC code
     - 0.01494 (0x03D3)
   * - ``GD``
     - two's complement, 8 fractional bits
     - TDC codes a dither step
     - -0.25 (0xFFC0)
   * - phase ``q``
     - two's complement, 19 bits, 17 fractional bits
     - oscillator periods
     - -1 < q <= 1
   * - phase error ``e``
     - two's complement, 21 bits, 8 fractional bits
     - TDC codes
     -
   * - integrator
     - 16 fractional bits, held within 0 to 1023
     - DAC codes
     -

The gains follow the sampled-loop rule ``GP = 0.73 * 2 pi * 2 MHz / (TC * Kdco)``
and ``GI = GP / 64``, which holds for the latency given below. ``GD`` is
negative in normal use because the dither delays the start edge and so
shortens the measured interval.

Division ratio
--------------

N is written as two words. The integer write is held in a staging register and
does nothing to the running loop. The fraction write checks the pair and, when
it lies within 6.0 to 12.0, makes both words current in the same cycle. A
refused pair sets ``STATUS`` bit 2 and leaves the current N, the divider and
the loop as they were.

The current pair and the MASH dither enable reach the divider domain as held
words. The reference domain changes them only while no transfer is in
progress, then toggles a request, which the divider domain synchronises in two
flip-flops before it loads the words on its next edge and toggles an
acknowledge back. Pairs committed faster than a transfer are merged, so the
last pair written is the one that takes effect.

The MASH 1-1 runs on 17 bits, the fraction followed by one bit from a 23-bit
LFSR. With the dither on, the mean ratio is N + 2^-18, which puts the output
381 Hz high with a 100 MHz reference. The modulus word is ``N_INTEGER + y``
with y from -1 to +2, so it stays within 5 to 14.

Loop timing
-----------

The words move through the pipeline on rising edges of ``clk_ref`` (reference
edge n starts conversion n) and of ``clk_div``.

.. list-table::
   :header-rows: 1

   * - Edge
     - Action
   * - divided edge k
     - ``mod`` takes the count to edge k+1, and the phase word takes q of edge
       k+1
   * - reference edge n
     - ``bank`` toggles, ``dith`` is set for conversion n+1, and the phase word
       (q of the edge that stops conversion n) and the dither word used by
       conversion n are sampled
   * - reference edge n+1
     - the bank holding conversion n is captured, and the expected code
       ``TC * (2 + q) + GD * d`` of conversion n is registered beside it
   * - reference edge n+2
     - ``dac`` takes the word computed from e[n]

The latency from the capture to the DAC word is therefore one reference
cycle, as the gains assume. The phase word is sampled on the start edge of
its conversion rather than on the capture edge. Both edges see the same
margins, because the word changes only at the divided edges that stop the
conversions, and the earlier sample gives the ``TC * (2 + q)`` product a
cycle of its own, so the capture-to-DAC path contains one multiplier. The
crossing is mesochronous and is valid only in lock. In the closed-loop test
at 1199 MHz the word settles 7.6 ns before the sampling edge and holds for
0.84 ns after it. The flow must treat the phase word, the held N words and
the request and acknowledge as asynchronous paths.

A conversion counts as measured when the loop was closed at its start edge
and ``done`` is set in its bank. An unmeasured cycle holds the integrator and
drives its value alone onto ``dac``. The integrator does not move further
into a rail while the sum is clamped.

Lock is set after 64 consecutive measured cycles with ``|e|`` below 2 codes.
It is cleared after 16 consecutive cycles with ``|e|`` above ``TC / 4``, or
after two missing stops in a row, and ``STATUS`` bit 3 records the loss.
Opening the loop clears lock and the counts.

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
   * - ``dout[23:0]``
     - ``band[4:0] dac[9:0] mod[3:0] dith[2:0] bank lock``

At time zero the wrapper pulses the reset, releases both reset synchronisers
and loads ``presets.txt`` from the working folder by hierarchical assignment.
Each line holds a name and a decimal register word (``control``,
``n_integer``, ``fraction``, ``band``, ``dac_start``, ``tc``, ``gp``, ``gi``,
``gd``), and ``write_presets`` in ``benches/meas/presets.py`` writes the file
from physical values. The MASH starts from zero, so the first ``mod`` is the
integer part of N. The first reference edge must come at 5 ns or later. A
missing file or an unreadable line stops the simulation with an error.

The wrapper writes ``cosim.log`` with one line a conversion, once its DAC
word and lock flag are out: cycle, code, q (periods), e (codes), dac, lock,
done and the time of its start edge in ns. The code is the decoded capture,
so it can be compared with the interval measured on the waveforms.

Verification
------------

``tests/test_rtl.py`` compiles and runs the benches in ``tests/rtl`` with
Icarus. The loop bench uses real-number stand-ins for the DCO
(f = f_band + Kdco * dac), the divider and the TDC, so its figures come from
behavioural models and not from transistors.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it checks
     - Result
   * - ``decode_tb``
     - code against the TDC contract for every period and position, with the
       unread counter at both unsettled values, wraps included
     - 1544 of 1544
   * - ``mash_tb``
     - phase step y - x on every edge, y, q and ``mod`` in range, mean of y
       for seven words with and without dither
     - 46 of 46
   * - ``registers_tb``
     - map, N staging, refused pairs at 5.99998, 12.00002 and 22, transfer to
       the divider, status flags, override
     - 45 of 45
   * - ``reset_tb``
     - no unknown output with or without clocks, through release and a second
       reset
     - 8 of 8
   * - ``loop_tb``
     - 1500 cycles at N = 11.99 from a quarter-period phase error; phase and
       code pairing on every conversion, modulus timing, lock, final error
     - 9 of 9, lock at cycle 138, last 20 cycles within 0.008 T
