Logic timing
============

The logic runs in two clock domains. The reference domain (``clk_ref``,
100 MHz) holds the registers, the sequencer, the TDC decoder and INL table,
the cancellation, the PI filter, the calibrations and the lock detector. The
divider domain (``clk_div``, the retimed divided edge) holds the MASH, the
modulus register and the count of divided edges. Its shortest cycle is 5 ns
(modulus 12 on the fastest band at ff during the band search).

Loop pipeline
-------------

Conversion n starts at reference edge n. Every step below is a register on
``clk_ref``.

.. list-table::
   :header-rows: 1

   * - Edge
     - Registered
   * - n
     - ``dith`` is set for conversion n+1, the divider's
       accumulator a1 and carry c2 (the phase q = c2 - a1 of the edge that
       stops conversion n) and the dither word of conversion n are sampled
   * - n+1
     - capture of the TDC outputs of conversion n, Tc a1 as two partial
       products of six bits of a1 each (a1 bits 16:5, the five low bits are
       not sampled and change the expected code by at most 0.03 codes), and
       the dither term Gd d
   * - n+2
     - transition-encoder decode with the half vote and the disagreement
       flag, the INL table entry, and the expected code Tc (2 + q) + Gd d
   * - n+3
     - phase error e, and e saturated at 64 codes with 4 fractional bits
   * - n+4
     - the single product P = Gp sat(e), as two partial products
   * - n+5
     - integrator (P shifted right by 7) and the clamped DAC word on ``dac``,
       both clamps on the top bits of their sums, which holds the integrator
       below 1024 codes. The DAC word adds the top six bits of the fraction
       that the previous word dropped and hands its own on to the next.

The DAC therefore moves four cycles after the capture. Cancellation and the
integral path act only after frequency lock (two successive counts of divided
edges over 128 reference cycles within one count of 128). Until then the
expected code is 2 Tc and the integrator holds, so a phase word sampled while
the divided edge crosses the reference edge never reaches the DAC. Tc, Gp and
the lock thresholds reach the datapath through local registers a cycle late,
so that each drives few loads.

The open-loop period measurement runs for 2^M cycles with the DAC a few MHz
above the target (12 codes by default) and then for 2^M cycles as far below,
each after 64 cycles of settling. The mean of the two periods is the period at
the target within 0.05% in ``sequencer_tb``. Conversions are not paired across
the pause between the two runs.

The same conversions fill the INL table by code density, lap 0 for the
first-lap entries and laps 1 to 11 for the others. A stop that comes before
the ring starts leaves the rest code (position 23 of lap 31), and beyond the
shortest divided interval the stops thin out over part of a lap, so neither
is counted. Lap 11 ends at 6.5 ns at ss, inside the 6.8 ns that stay evenly
filled at N = 6.49. In open loop the stops walk through the ring in a pattern
that nearly repeats at some N, and M is 12 by default (4096 cycles a side),
which keeps the table within 0.06 codes of an ideal converter in
``sequencer_tb`` near a half fraction. At M = 9 it was 0.97 codes there.
The first-lap entries take their own count once it holds 64 conversions, and
copy the later laps' entries otherwise.

The lock detector and the trims of Tc and Gd work on e at edge n+3. Lock is
set after 64 measured cycles in a row with ``|e|`` below Tc / 16, and cleared
after 16 in a row above Tc / 4 or after two missing stops in a row. The trims
step Tc by ``e q / 2^12`` and Gd by ``e sign(d - 3.5) / 2^8`` two cycles
later, with the default shifts. The Tc trim takes q rounded to 1/32 and a
local copy of the saturated error, and Tc is held with 12 more fractional
bits than ``TC`` shows. The truncation of the step then biases Tc by about
0.006 codes. The trim is weighted by q itself rather than its sign,
because near an integer or a half fraction q keeps one sign for about 2000
cycles and a sign-weighted trim follows the loop's own residue into a limit
cycle at the fractional rate.
The Tc trim holds while the fraction lies within 2^-10 of an integer. There q
ramps over more than 1024 cycles, far inside the loop bandwidth, so the loop
takes the Tc residue out itself and the trim would follow the TDC's
nonlinearity over the part of the range that q sweeps.

Filter gains
------------

The gains are set for the sampled loop at the latency above. The DAC word of
conversion n is driven from edge n+5. In lock the divided edge comes about
0.17 of a reference period after its reference edge, so that word moves divided
edge n+5 by 0.17 of a full step and edge n+6 by the whole step. With
``u = Gp e + Gi sum(e)`` and ``e`` in TDC codes, the open-loop gain is

    L(z) = F 2 pi (2 MHz / f_ref) (1 + 2^-k / (1 - z^-1)) (0.83 z^-6 + 0.17 z^-5) / (1 - z^-1)

with ``Gp = F 2 pi 2 MHz / (Tc Kdco)`` and ``Gi = Gp / 2^k``. The function
``sampled_loop`` in ``benches/meas/presets.py`` evaluates the closed loop
L / (1 + L) and gives its -3 dB bandwidth and peaking. It reproduces the
figures of the first RTL (F = 0.73, DAC at n+2, 2.23 MHz and 1.06 dB against
2.16 MHz and 1.1 dB from the design review) and of the plan (F = 0.55, k = 6,
DAC at n+4, 2.00 MHz and 1.49 dB against 1.9 MHz and 1.5 dB).

With the DAC at n+5 the plan's gains give 2.24 MHz and 1.62 dB, and 1.85 to
2.74 MHz when Tc and Kdco are each 7% off either way. The factor and the
integral shift were therefore chosen again for this latency.

.. list-table::
   :header-rows: 1

   * - F, k
     - Tc and Kdco 7% high
     - nominal
     - Tc and Kdco 7% low
   * - 0.55, 6
     - 1.85 MHz, 1.73 dB
     - 2.24 MHz, 1.62 dB
     - 2.74 MHz, 1.53 dB
   * - 0.50, 6
     - 1.63 MHz, 1.83 dB
     - 1.96 MHz, 1.70 dB
     - 2.38 MHz, 1.59 dB
   * - 0.52, 7 (used)
     - 1.57 MHz, 0.94 dB
     - 1.93 MHz, 0.86 dB
     - 2.40 MHz, 0.80 dB

The RTL uses F = 0.52 and k = 7 by default. The integral path then settles a
frequency error with a time constant of about 128 reference cycles, so
``loop_tb`` (1.2 MHz of initial error) reaches lock at cycle 273. ``CONTROL``
bit 7 selects k = 6 with F = 0.50 (1.63 to 2.38 MHz, at most 1.83 dB with
the 7% errors, 1.96 MHz and 1.70 dB nominal), which halves that time constant
and gives lock at cycle 142 in the same testbench, at the cost of peaking. The sequencer computes
``GP = 1461746 x 2^12 / (TC x KDCO)`` in its own register units, which is the
rule above with Kdco in units of 1144.4 Hz a code. These figures come from the
sampled-loop formula, not from a simulation, and the model shows the
bandwidth and peaking that the loop really has.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Scheme
     - Constraint for the flow
   * - TDC code to reference domain
     - captured directly on the edge after the conversion's stop, the outputs
       being valid from 1.0 ns after the stop until 0.3 ns after that edge;
       ``done`` flags a missing stop
     - input delay of 8.5 ns on the TDC outputs against ``clk_ref`` (the
       7.5 ns range plus 1.0 ns), and 0.3 ns of hold
   * - a1 and c2 to reference domain
     - raw register bits sampled with no logic in front, used only after
       frequency lock; in lock they change at least 3 ns before the sampling
       edge
     - ``set_max_delay`` and ``set_min_delay`` between the divider registers
       and the sampling flops
   * - count of divided edges
     - 14-bit Gray count, two-flop synchroniser
     - asynchronous
   * - N, fraction, mode and adjustment words
     - held words with a toggle request and acknowledge, each synchronised in
       two flip-flops
     - asynchronous

The MASH adds the first stage's registered word into the second stage, so no
divider-domain path holds more than one 17-bit adder. The modulus is built from
registered carries, y[n] = c1[n-1] + c2[n] - c2[n-1], and the phase word of
the edge that a modulus ends is q = c2[n] - a1[n-1]. When the MASH is held
(band search, TDC calibration) its registers hold the state of a modulator
that has run with the current fraction, so after a restart the phase word is
the divider's own phase.

The calibration logic (the TDC period and INL table arithmetic, the table
itself and both serial arithmetic units) is clocked through
``barley_clock_gate``, which instantiates ``sky130_fd_sc_hd__dlclkp_4`` when
``BARLEY_SYNTHESIS`` is defined and a latch and an AND gate otherwise. The
gate is open while the sequencer calibrates or retunes and on a bus write to
the INL table.

Synthesis estimate
------------------

``make estimate`` runs ``flow/estimate.synth.tcl`` (Yosys with ``read_slang``
onto sky130_fd_sc_hd, hierarchy kept, delay-driven ABC mapping with upsizing)
and ``flow/estimate.sta.tcl`` (OpenSTA with ideal clocks of 8 ns on
``clk_ref`` and 4 ns on ``clk_div``, the two domains asynchronous, no wire
load). It is an estimate of the synthesised netlist before placement, so a
path that misses here misses in the flow too, while one that meets can still
miss after placement.

The figures below are from one run of ``make estimate`` on the RTL of this
revision, taken from ``build/estimate/sta.log``.

.. list-table::
   :header-rows: 1

   * - Library
     - Reference domain, worst path
     - Divider domain, worst path
   * - ss_100C_1v60
     - 8.20 ns (limit 8 ns, missed)
     - 4.35 ns (limit 4 ns, missed)
   * - ff_n40C_1v95
     - 2.69 ns
     - 1.36 ns

The synthesised logic holds 29496 cells, 3097 of them flip-flops, and
228787 um2 of cell area. In this run the reference domain misses at four
endpoints of the loop (worst -0.20 ns, from the stage-3 error through its
magnitude and the loss threshold) and the divider domain at endpoints of the
MASH (worst -0.35 ns). The path from the captured fine code through the
decode, with the half vote, and the INL table's 24-way select takes 7.80 ns.
The revision before the capture without hold banks gave 8.39 ns, with its
worst path from the sampled accumulator to the expected code. The retune's
segment choices are registered a cycle ahead of the serial arithmetic, because
taken in the cycle of use they put 10.5 ns on the path into its start. The
loop's worst path moves between its stages from one synthesis to the next.
Each change of an earlier revision was estimated alone at 8.11 to 8.16 ns,
and that whole revision before its integral snap at 8.71 ns, with its worst
path from the captured fine code through the decode and the INL table's
24-way select. The endpoint table below was
taken on the revision before the Tc trim, the two-sided TDC calibration and
the code refinement, and it has not been redone. At ss_100C_1v60, 47
endpoints missed then:

.. list-table::
   :header-rows: 1

   * - Path
     - Endpoints
     - Worst slack at ss (ns)
   * - stage 5, product to the integrator
     - 22
     - -0.25
   * - stage 2, Tc to the expected code
     - 5
     - -0.21
   * - stage 1, Tc to the partial products of Tc a1
     - 3
     - -0.14
   * - sequencer, bracket side to its next step
     - 6
     - -0.13
   * - stage 4, saturated e to the partial products of P
     - 3
     - -0.11
   * - MASH, first accumulator to itself, to the second accumulator and to
       the carries
     - 8
     - -0.35

Runs of the estimate on RTL that differs only in unrelated logic moved the
worst reference-domain path by up to 1.2 ns, because ABC maps the adders and
multipliers differently each time, so a change was kept only where the run
after it was faster.

The estimate maps each module on its own and does not buffer across module
ports or resize after mapping. Whether the flow's buffering and resizing
recover the remaining 0.20 ns and 0.35 ns is not shown here, and the 8 ns and
4 ns aims are not met by this estimate.

The design review's estimate of the earlier RTL, with the capture, decode,
cancellation, both filter products and the clamp in one cycle, gave 38.8 ns
from capture to DAC and 16.8 ns for the start-phase product at the same
library. The steps that brought the paths down are kept in the note on the
capture path.
