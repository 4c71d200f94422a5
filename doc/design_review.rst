Design review
=============

Before any design work, the architecture plan was reviewed by reviewers who
had no part in it and were given only the requirements and the plan. They
worked concrete cases through it by hand calculation and small numerical
models of the loop and the modulator, and ran no circuit simulation. The
plan was then fixed (Barley-synth architecture, sections Loop, Blocks and
Logic), and no requirement was eased. Rows P1 to P3 come from a further
reading of the fixed plan, done the same way with nothing simulated.

The first closed loop on transistors was then reviewed as a whole (rows 12
to 32). The oscillator with its bias and divider, the TDC and the loop logic
were each read from their netlists, benches, notes and the waveforms of the
CI run, with short single-corner simulations or synthesis estimates where a
figure was needed. The plan was revised, and the revised plan was read once
more against the requirements alone by a reviewer who had no part in it.
The gain and latency figures of rows 12 and 27 were recomputed with a
separate sampled-loop script. No requirement was eased.

The calibrating loop, the model and the three corners were reviewed in a
third round (rows 33 to 49) in the same way, from netlists, benches, notes,
stored parameters and short model cases and design decks at one corner at a
time. About 250 short design decks of other ring topologies with an ideal
control current were run for the oscillator. The revised plan was read once
more against the requirements alone (rows 45 to 49). No requirement was
eased.

A row is covered when its covering test or run exists in the project and
passes. It is open when the part is built but the covering row is not met
yet, and otherwise it waits for the part named. Keys in the status column
are those of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 3 32 12 30 15 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - At any corner, gains set from the proportional crossover alone (Gp = 2π × 2 MHz / (Tc × Kdco), Gi = Gp/16) with one
       cycle of latency give a sampled loop of 3.67 MHz and 2.53 dB, against 1.5 to 2.5 MHz and 2 dB.
     - Misses loop_bandwidth and loop_peaking
     - Gains are derived from the sampled loop at the latency of the RTL. Gp is 0.73 times the old value and Gi = Gp/64,
       which give 2.0 MHz and 1.0 dB. A gain error of +25% already gives 2.56 MHz, so the total calibration error must
       stay within 20%.
     - Model rows loop_bandwidth and loop_peaking at every corner, and a logic bench case that checks the gains computed
       from the Tc and Kdco of all three corners
     - covered: loop_bandwidth and loop_peaking are met at tt, ss and ff with 1.87, 1.88 and 1.91 MHz and at most
       0.92 dB (model bench, CI run of this tree, model), and the logic bench's gains case passes at every corner.
   * - 2
     - At ss and 1.2 GHz (28 ps step), with fractions of 0.0004, 0.5004 or 0.9995 and 0.5 to 0.8 LSB of INL, the part
       of the interval below one period is frac(-n x) for any modulus sequence. Modulus dither moved the spur by
       1.5 dB at most, leaving it at -25 to -29 dBc.
     - Misses spur
     - Modulus dither is removed and the offset is -1 to +2 again. A 24-entry INL table with first-lap entries, filled
       by a code-density count in open loop, corrects the fine code before cancellation. A start-edge dither delay of
       8 random steps over about 2 codes, with its gain learned by LMS, whitens the quantisation.
     - Model spur sweep with the extracted INL, including fractions within 2^-12 of 0, 1/2 and 1, with and without
       the table and the dither
     - open (barley:spec:spur, layout). With the INL table's density taken from laps 0 to 11 alone and 4096 cycles a
       side, the worst of the six swept fractions is -46.9 dBc at tt and -52.2 dBc at ff with the converter's own
       transitions, and -49.0 and -44.2 dBc with the table off over the three fractions within 2^-12 of 0, 1/2 and 1
       (model bench, CI run of this tree, model). At ss N = 11.2 and 11.37 lie in the band gap of row 5, where
       calibration ends with its fail flag and the loop does not lock, so they give no figure. The extracted line's
       nonlinearity waits for the layout.
   * - 3
     - Tc measured in closed loop by alternating the modulus at f_ref/2 is 6 to 7% off, because the proportional path
       answers within the cycle. Taken at integer N and used at fractional N it is 9% off at N = 11.99 and 16.5% at
       6.99, and a fraction change from 6.2 to 6.7 leaves it 7.5% stale. The residual holds ``|e|`` above 2 codes, so no
       lock is flagged at ff or near 600 MHz and relock takes over 15 µs.
     - Misses lock and relock, and uses jitter margin
     - Tc is measured in open loop at the target frequency with the DAC and integrator held, from second differences of
       successive codes. A background LMS trim on the correlation of e with q then follows every fraction change.
     - A logic bench case that holds Tc within 0.5% for the parameters of all three corners, a model assertion on the
       Tc error, and the relock row
     - open (barley:spec:relock). The open-loop Tc measurement and the background trim are in the RTL, the logic
       bench holds Tc within 0.5% at every corner, and the model asserts on the Tc error after calibration. Relock is
       met at tt and ff and missed at ss (row 8).
   * - 4
     - In lock at 1.2 GHz and ff, the reference edge that captures conversion n also starts conversion n+1, whose
       comparators and counters can switch within the clock-tree delay of the capture flops. A mixed code is wrong by
       up to 24 codes, and a hit on 0.1% of cycles raises jitter from 2.3 to 7.9 ps. Zero-delay RTL and a behavioural
       TDC would hide it.
     - Misses jitter and spur on silicon
     - tdc_ctrl holds each conversion in one of two static banks, loaded alternately by done, and clears the counters
       after the load. The logic reads the bank of the previous conversion, the flow sets input delays on these ports,
       and the model asserts on a capture inside a bank's write window.
     - Transistor loop run, which compares the captured code with the interval measured on the waveforms every cycle,
       and the model assertion
     - open (flow). The revised TDC has no banks: the comparators hold the fine code until the next stop and the
       counters are cleared after a hold window of 518 to 854 ps after the start edge, so the logic captures on the
       reference edge itself (design note on the TDC control revision). The model asserts on a capture less than
       1.0 ns after its stop (``hold_window``), and the transistor run's code check is met at tt, ss and ff (loop
       bench, CI run of this tree, schematic). The flow's constraint on the capture waits for the flow.
   * - 5
     - Loaded inverters run at 1.32 to 1.36 times their tt speed at ff and 0.70 to 0.75 at ss, and the MIM moves by up
       to 18% with the capacitor corner. A 4-bit bank then bottoms at 609 to 667 MHz at ff, and its top pair overlaps
       by only 8.8 to 11.5% at ss.
     - Misses osc_low, and band_overlap is at its limit
     - The bank has 5 bits and spans 390 to 1750 MHz at tt, with 40% overlap between adjacent bands at tt.
     - osc rows at every corner, and the crossing runs (ss cold, ff hot at low supply, passives against transistors)
     - open (barley:spec:band_overlap_cal). In the CI run of this tree osc_low, osc_high and band_overlap are met at
       every corner, and the overlap over codes 320 to 700 misses at tt (6.3%) and ss (-26.0%). Band overlap was not
       run at the crossings (crossing-osc-overlap)
   * - 6
     - At tt, with adjacent bands of 1160 to 1450 MHz and 986 to 1232.5 MHz, the binary search for N = 11.20 keeps the
       upper band although the target lies 40 MHz below its code 0. For N = 11.80 the gain codes come out at -57 and
       199, which either rail (Kdco 22% low) or wrap (Kdco negative).
     - Misses lock and loop_bandwidth for targets in these windows
     - Both bands that bracket the target are counted after the binary search, and the one whose predicted code is
       nearest mid-code is kept. Calibration fails only when no predicted code lies within 128 to 895. The gain codes
       are clamped to the DAC and the slope is divided by the difference actually applied.
     - Logic bench cases at band edges and overlaps from the tuning tables of all three corners, and the case where
       calibration can't succeed (logic_cal_fail)
     - covered by the logic bench's band cases and logic_cal_fail. Both bracketing bands are counted, and
       calibration fails with its flag when no predicted code lies within the accepted codes 320 to 700 of row 15.
   * - 7
     - At tt and N = 11.99, closing first at N = 11 asks for 1100 MHz, 60 MHz below code 0 of the chosen band. The DAC
       rails, the codes wrap every second cycle, and each loss of lock repeats the same sequence.
     - Misses lock at the operating point of the jitter row
     - The loop closes directly in fractional mode after the open-loop TDC calibration.
     - Model cold starts at N = 6.02, 6.99, 11.02 and 11.99 at every corner
     - covered by the project row cold_starts. The sequencer closes directly in fractional mode after the TDC
       calibration, from a code corrected by its own count (design note on cold starts that slip), and the model
       bench locks all four starts at tt, ss and ff in the CI run of this tree.
   * - 8
     - A 100 MHz step inside a band, with a Kdco secant 3 to 6% off the tuning curve, leaves 3 to 6 MHz of error, which
       stays above Tc/4 for 16 cycles. With t0 = 1.25 T a larger remainder also makes intervals negative and stops go
       missing. Either way calibration restarts, taking about 250 µs.
     - Misses relock
     - t0 is 2 T and the TDC range at least 7.5 ns. The new word takes effect on a known cycle, with the integral
       register moved along a four-point tuning table one filter latency ahead, and loss of lock is held off for
       100 cycles after a fraction write.
     - Model relock row with steps of 1, 50 and 100 MHz up and down inside a band at every corner
     - open (barley:spec:relock). The integrator is loaded on the cycle the new integer part takes effect, or two
       cycles later for a fraction alone, along the four-point table, with Gp scaled by the table's slope ratio and a
       faster integral path for 200 cycles. The first time a saturated error stops growing in those cycles, the
       integrator takes the DAC word and holds while the error stays saturated, and a closing error does not count
       toward loss of lock; the 100-cycle hold-off is unchanged. Every step relocks within 4.02 µs at tt and 4.77 µs
       at ff. At ss the three 100 MHz steps down start in the band gap of row 5 (model bench, CI run of this tree, model).
   * - 9
     - Placing 25 transitions to 0.1 LSB by bisecting conversions takes about 140 runs (6 CPU-minutes) a sample.
       Twenty samples, rerun by two faults, add up to about 660 CPU-minutes, 83 minutes on 8 cores.
     - Misses the 30-minute CI aim threefold and puts the 120-minute limit at risk
     - Transitions are taken from the crossing times of the line with its comparators, stop tree and wiring in place,
       and confirmed by one conversion at each code's centre and one wrap, within 2 CPU-minutes a sample. Faults are
       aimed at short benches.
     - Measured CPU time of each bench and the CI wall time, given in the README
     - open (tdc-bench-cpu). The tdc bench takes 3.5 to 4.2 CPU-minutes a sample with its crossing and confirming
       conversions in one transient (note on the tdc bench's CPU time).
   * - 10
     - About 600 flip-flops at 100 MHz on sky130_fd_sc_hd draw 2.8 mW of clock power alone (0.046 pJ each a cycle).
       The logic then needs 4 to 5 mW instead of the 2 mW planned, and the total reaches 12.8 mW.
     - Uses most of the power margin
     - The logic budget is 4 mW, with the calibration logic that is idle in lock behind a clock gate
       (sky130_fd_sc_hd__dlclkp). The total is 11.3 mW.
     - logic_power and the total_power_mw goal
     - waits for the flow
   * - 11
     - The band search runs modulus 12 on the fastest band at ff (about 2.4 GHz), which gives the divider domain a 5 ns
       cycle, while only the reference clock was constrained.
     - The flow's slack rows would check the wrong period
     - The flow constrains the divider domain at 5 ns.
     - Flow slack rows at the slow and fast corners
     - waits for the flow
   * - P1
     - Calibrated at 1.89 V and -40 °C with a predicted code of 890 (accepted), a 1.25:1 band has 133 codes left, which
       raise the frequency by only about 2.7%. A lightly starved ring slows by about 1% for each 1% of supply, so a
       drift to 1.71 V and 125 °C saturates the DAC and lock is lost. Even a start at mid-code has only about 11% in
       hand.
     - Loses lock in operation after a supply or temperature drift
     - Each band's DAC range is widened until every accepted code leaves room for the full drift. This is checked with
       process and band fixed while supply and temperature go from one end to the other.
     - osc bench figures drift_pct, room_up_pct and room_down_pct (project rows drift, room_up and room_down since
       the DCO revision, which replace drift_room)
     - open (barley:spec:drift, barley:spec:room_up). In the CI run of this tree drift is 10.5, 14.4 and 9.2% and room
       above code 700 5.9, 4.5 and 8.3% at tt, ss and ff, and room below code 320 is met at every corner
   * - P2
     - The osc rows are measured at the DAC ends, but calibration accepts codes 128 to 895 only. At ss the top band can
       need code 919 for 1200 MHz. The excluded codes take 12.5% from each end of a band, so adjacent bands need 25%
       overlap before their usable ranges even touch.
     - Calibration refuses frequencies that the osc rows count as covered
     - The low and high frequencies and the overlap are also measured over codes 128 to 895, and the planned span and
       overlap are raised to suit.
     - osc bench figures f_low_cal_mhz, f_high_cal_mhz and overlap_cal_pct (project rows osc_low_cal,
       osc_high_cal and band_overlap_cal)
     - covered
   * - P3
     - N takes two register writes, and the loop acts on the value between them. From 7.98 to 8.02, writing the integer
       part first asks for 8.98 and writing the fraction first asks for 7.02. From 11.5 to 12.0, the integer part first
       gives 12.5, which is refused.
     - A frequency excursion of nearly 100 MHz, or a legal N refused
     - A write of the integer part only stages it. The fraction write commits both, and the range check applies to the
       pair.
     - The staging cases of the register test (tests/rtl/registers_tb.sv)
     - covered
   * - 12
     - At 1199 MHz and tt (Tc 41.7 codes, Kdco 230 kHz a code), conversion n starts at edge n, is captured at n+1 and
       moves the DAC at n+2. The 0.73 rule then gives 2.16 MHz and 1.1 dB, and the registers that timing needs (row 13)
       would raise it to 2.5 MHz with no calibration error at all.
     - loop_bandwidth at its edge
     - Three cycles from capture to DAC, one product P = Gp sat(e) with Gi = Gp/64 taken as P shifted right by 6, and
       Gp = 0.55 × 2π × 2 MHz / (Tc × Kdco) as set in row 27.
     - Model rows loop_bandwidth and loop_peaking at every corner, and a logic bench case on the gains of three corners
     - covered by loop_bandwidth and loop_peaking. The RTL has the single product, four cycles from capture to DAC, a
       factor of 0.52 and Gi = Gp/128 (Logic timing, Filter gains). The logic bench's gains case passes 21 of 21 at
       each corner (model). The model's DCO follows a spline through the measured table, and the bandwidth is 1.87,
       1.88 and 1.91 MHz at tt, ss and ff (model bench, CI run of this tree, model). The earlier misses came from straight lines between the table codes
       (design note on the bandwidth spread from the straight-line tuning table).
   * - 13
     - Synthesised onto sky130_fd_sc_hd and timed at ss_100C_1v60, capture to DAC takes 18.8 ns at tt and 38.8 ns slow,
       start phase to Tc × (2 + q) 8.5 and 16.8 ns, and the divider domain's phase adder about 14 ns slow against 5 ns.
     - Flow setup rows, and the loop would not close on silicon
     - A register after a transition-encoder decode and one after the single product, then integration and clamp. q is
       built in the reference domain from the divider domain's registers, with two cycles for Tc × (2 + q).
     - A synthesis estimate as a make target (every path within 8 ns, 4 ns in the divider domain), then the flow's slack
       rows
     - open (flow, barley:spec:flow_setup_slow). The five-register pipeline is in the RTL. ``make estimate`` at
       ss_100C_1v60 gives a worst path of 8.39 ns in the reference domain and 4.35 ns in the divider domain, against 8
       and 4 ns (Logic timing, Synthesis estimate).
   * - 14
     - A fraction step before the feed-forward exists lets the divided edge cross the reference edge. start_phase is then
       sampled while it changes, and the error is wrong by up to 2 Tc (84 codes at tt).
     - False loss of lock and longer relock
     - Cancellation and the integral path act only after frequency lock.
     - Model cold starts and relock cases, with an assertion on the settling time of the phase word
     - open (barley:spec:relock). Cancellation and the integral path wait for frequency lock in the RTL, and the model's
       four cold starts lock and hold at tt, ss and ff (model bench, CI run of this tree, model). The relock row is met at tt and ff and missed at ss
       (row 8). The model has no assertion on the settling time of the phase word.
   * - 15
     - At tt, band 3 and code 337 run at 930 MHz at 1.71 V and -40 °C and at 1473 MHz at 1.89 V and 125 °C (58%). The
       osc bench's pair of opposite extremes cancels the two effects and shows 20%. The bias current rises 56% over
       temperature, and with an ideal bias the ring still moves 12% over supply and 11% over temperature, while the DAC
       leaves only 1.6 to 9% of frequency outside the accepted codes.
     - A locked loop leaves its band within the specified conditions, and drift_room misses at every corner
     - Bias current falling with temperature, saturated cascoded starving sources, drift of a fixed code at most 8%, a
       DAC of at least 1.5:1, and accepted codes 320 to 700 with at least 10% of room above and below.
     - The osc bench's drift at the four supply and temperature extremes of each process corner, with room above and
       below as separate rows, and model relock cases with the DAC scaled by 0.9 and 1.1 after calibration
     - open (barley:spec:drift, barley:spec:room_up, barley:spec:relock). In the CI run of this tree drift misses at
       every corner (10.5, 14.4 and 9.2%), and so does the room above code 700. The model's relock cases with the DAC
       scaled by 0.9 and 1.1 exist, and most of them lose lock.
   * - 16
     - At ss, 1.71 V and -40 °C, band 0 reaches 1155 MHz at code 895 and 1193 MHz at code 1023 on 7.35 µA of bias. The
       wire estimate is light (0.5 fF on a plate net of 16 MIM units).
     - osc_high missed at a crossing, so no lock at 1.2 GHz there
     - The reach rule of row 29, with wire loads estimated for every bank net.
     - The crossing run at ss and -40 °C, and the osc rows over the accepted codes
     - covered: the revised DCO's fastest band reaches 1334.7 MHz at code 700 at ss, 1.71 V and -40 °C (schematic,
       crossing-reach-ss_cold), where the first cut gave 1155.5 MHz at code 895
   * - 17
     - An off bank plate swings from 0.91 to 2.33 V at tt. The off switch sees about 2.3 V from gate to drain and from
       drain to source, and the hold PMOS clamps the plate into the n-well through its drain junction every cycle.
     - Device reliability and latch-up
     - An off plate is held at about vdd/2 through a long NMOS gated by the inverted band bit.
     - The osc bench's largest device voltage over a cycle, held by a project row at the kit's 1.8 V device limit
     - open (barley:spec:device_voltage): off plates are held at 0.47 of the supply by an NMOS and PMOS pair. The stress run
       of the osc bench alone at tt and 27 °C read 1.951 V across the last NMOS of ``dco_buf`` against the 1.95 V of the
       row device_voltage (schematic, note on off bank plates above the supply). No CI run has judged the row yet.
   * - 18
     - At ss, 125 °C, 1.71 V, band 0 and code 1023, vbp is 0.41 V and the PMOS starving device leaves saturation. Its
       peak current is 262 µA where its mirror asks for 479 µA, and the DAC gain halves across a band (0.54 to 0.28 MHz a
       code at tt).
     - loop_bandwidth across a band, and error in the Kdco calibration
     - Saturated, cascoded starving sources, checked at ss and 1.71 V.
     - The DAC gain at codes 320 and 700 in the osc bench, and the model's bandwidth at both ends of the accepted codes
     - open (dco-starve-cascode): the starve devices are wider and fed through a common-gate device, but not cascoded,
       because the cascodes tried raised the drift over temperature (note on starve devices out of saturation). The DAC
       gain over a band is not yet checked at ss and 1.71 V, and the model's bandwidth has not been run at both ends of
       the accepted codes.
   * - 19
     - Over 20 mismatch samples at tt (DC), the step from code 511 to 512 spreads by 2.35 LSB and goes backwards in 8
       samples. With the carries at 128, 256 and 768 counted too, 11 of 20 samples go backwards somewhere.
     - A limit cycle around a carry in lock, and jitter
     - The five MSBs become 31 equal thermometer-decoded segments with larger units, and the reference node is held by a
       replica.
     - A project row of DAC monotonicity over 20 mismatch samples
     - open: the revised DAC has the row dac_monotonic (dac bench). A run at tt was stopped after 8 of its 20 mismatch
       samples, none of which stepped backwards (smallest carry step 0.17 LSB, schematic, note on DAC steps backwards
       over mismatch). No CI run has judged the row over all 20 samples.
   * - 20
     - DNL and missing codes come from the crossing times of node pairs, which leave out the comparators' offsets and
       sampling instants. At ss 2 conversions read the wrong code, and over mismatch up to 19 of 26.
     - tdc_dnl and tdc_missing are not shown for the converter that the specification names
     - A comb of stops around each transition in one run of the ring, with the comparators read, gives each comparator's
       own transitions within 1 CPU-minute a sample.
     - tdc_dnl, tdc_missing and the confirm rows, on the converter
     - open (barley:spec:tdc_confirm_mismatch). The tdc bench takes each comparator's transitions from a comb of
       stops in one run of the ring, 0.9 to 1.3 CPU-minutes a run, and six plain conversions through the whole TDC
       confirm them: tdc_confirm is met at tt, ss and ff, and 2 of the 20 ss samples read one code above the comb (tdc
       bench, CI run of this tree, schematic)
   * - 21
     - One stage of 4/8 µm drives twelve 6 µm tails and 48 precharge gates. sclk takes about 200 ps from 10 to 90% at
       tt and 270 ps at ss, which is eleven steps, so each comparator's threshold sets its own sampling instant.
     - DNL and missing codes over mismatch
     - A tapered clock tree with local drivers, 40 ps or less at every comparator.
     - The converter rows of row 20 at ss over mismatch
     - covered on the schematic: ``tdc_clock`` is a tapered tree of four stages with twelve local drivers, with
       edges of 21 to 32 ps at the comparators over the corners (design note on the TDC control revision). The
       converter rows of row 20 are met but tdc_confirm_mismatch (barley:spec:tdc_confirm_mismatch)
   * - 22
     - The decode takes the half from comparator 0 alone, on nodes 0 and 12, which also carry the enable devices and the
       counter taps. That pair crosses at the lowest common mode (0.71 V against 0.72 to 0.76 V at tt) and lags about
       4 ps at ss. A wrong half away from positions 0 and 12 is an error of about 11 codes.
     - Large code errors in lock
     - The same enable devices and loads on all six phase nodes, buffered counter taps, and the half decided by the
       first and last comparators together, with a flag when they disagree.
     - The confirm rows at ss over mismatch, and the transistor run's code check
     - covered on the schematic: all six phase nodes carry the same gating devices and the same tap buffer, the
       counters take buffered taps, and the logic decides the half from comparators 0, 11 and the pair 1 and 10, with
       STATUS bit 4 and the DISAGREEMENTS count (decode testbench over all 4096 codes). tdc_confirm and the transistor
       run's code check are met at tt, ss and ff (CI run of this tree, schematic)
   * - 23
     - Strings of 0.8 kΩ have a time constant near 1.5 ps, far below what interpolation needs. Their cross current
       forced 28 µm inverters, 50 fF node capacitors, a supply header with 0.9 ns of start latency and 3.85 mA while
       running, so a 3 ns interval costs 26 pJ (2.6 mW at 100 MHz against 2.0 mW).
     - Power budget and start latency
     - Strings of 2.5 to 3.5 kΩ, with smaller inverters and capacitors.
     - The TDC's power at 3 ns intervals in the tdc bench, analog_power, and line_dnl on the extracted layout
     - open (layout, tdc_line:spec:line_dnl). Strings of 3.3 kΩ at tt, 2/6 µm main inverters, no node capacitor
       and no supply header; the TDC draws 1.45, 1.18 and 1.82 mW at 3 ns intervals at tt, ss and ff (tdc bench, CI run
       of this tree, schematic). The line row waits for the drawn line
   * - 24
     - The transistor TDC costs about 54 CPU-seconds a reference cycle in the loop (1181 devices, 714 of them in
       tdc_ctrl, and a step capped at T/50 for the whole cycle), so the settling run used a TDC stand-in. The
       specification's two-run scheme allows only a behavioural oscillator and dividers.
     - The lock rows are not shown as the specification asks
     - The TDC takes at most 15 CPU-seconds a cycle, with the counters cleared before the next start so that the hold
       banks can go, tdc_ctrl as a sequencer and a bit cell, and a step limit that follows the blocks on transistors. It
       runs on transistors in the settling run.
     - The loop bench's CPU figures and its settling run
     - covered: no hold banks, ``tdc_ctrl`` a sequencer of 80 devices with three ``tdc_dith`` bit cells, and the
       TDC on transistors in the settling run at 6.7 to 9.2 CPU-s a reference cycle for the whole settling deck (loop
       bench, CI run of this tree, schematic)
   * - 25
     - Every .sch carried a note that it was generated by a script under ``xschem/gen`` and was not to be edited, so the
       drawn schematic was not the source of the design.
     - The usual form of leaf cells in the field
     - The generators and their regeneration test are removed, and the schematics are edited in xschem with each size's
       reason beside the device.
     - Reading
     - covered
   * - 26
     - The loop takes about 40 CPU-minutes a corner, osc 16 to 22 and tdc about 5 a sample over 23 runs. The sum is
       about 300 CPU-minutes, which exceeds the 120-minute limit on a 2-core machine before the model, layout and flow
       are added.
     - No later part could land
     - The budget table of the plan, 200 CPU-minutes in all.
     - Each bench's CPU time and the CI wall time in the README
     - open (ci-budget, osc-bench-cpu, tdc-bench-cpu). The CI run of this tree took 33 minutes on 8 cores and
       182 CPU-minutes; the osc bench still takes 12.6 to 15.3 CPU-minutes a run (README, CPU)
   * - 27
     - With three cycles of latency and a factor of 0.565, Tc and Kdco both read 7% low raise the gain by 15.6% and the
       bandwidth to 2.5 to 2.6 MHz.
     - loop_bandwidth
     - A factor of 0.55, which gives 1.6 to 2.4 MHz and at most 1.7 dB with each estimate 7% off either way.
     - The model's bandwidth and peaking at every corner, and a logic bench case with the estimates 7% off
     - covered by loop_bandwidth. The logic takes a factor of 0.52 for its four cycles
       from capture to DAC. The logic bench's gains case with Tc and Kdco each 0.93, 1.00 and 1.07 times their value
       passes at every corner (model). The model's bandwidth is met at every corner (row 12).
   * - 28
     - At 1.2 GHz, N moves 14% inside one band after the temperature has moved since calibration. A table slope 10% off
       leaves 1.4% of frequency error, the phase error peaks near 2 T and stays above Tc/4 for 16 cycles after the
       100-cycle hold-off, and the sequence restarts with 287 µs of band search.
     - relock
     - The move is scaled from the present code, c_new = (c_old + c0) × N_new / N_old - c0.
     - Model relock cases with the DAC scaled by 0.9 and 1.1 after calibration
     - open (barley:spec:relock). The retune scales the code with c0 along the four-point table, so drift since
       calibration does not enter it. With the DAC gain scaled by 0.9 and 1.1 every step relocks at tt and ff (row 8, model bench, CI run of this tree, model).
   * - 29
     - A fastest band that reaches 1320 MHz at code 1023 gives 1181 MHz at code 700 with a linear 1.5:1 DAC. 1200 MHz
       then needs code 744, and calibration fails at the slow corner, where the jitter row is measured.
     - No lock at 1.2 GHz at ss
     - The fastest band reaches 1320 MHz at code 700, and the slowest band 540 MHz at code 320, at the slowest and
       fastest conditions. The osc bench reads codes 320 and 700.
     - Project rows over the accepted codes at every corner, and the crossing runs
     - covered by the rows osc_low_cal and osc_high_cal, which hold 540 MHz at code 320 and 1320 MHz at code 700 at
       the corner and its four extremes and are met at every corner in the CI run of this tree (198.5 MHz and
       1331.3 MHz at ss). The crossing runs meet both (crossing-osc-overlap lists what they left out)
   * - 30
     - A ring starved by a fixed current runs at about I / (3 C Vdd). Locked at code 700 at 1.71 V, it needs 10.5% more
       current at 1.89 V, which leaves 1.3% of room for temperature.
     - The loop leaves its band within the supply range
     - A regulated rail of about 1.5 V for the ring and DAC, or a share of the starving current in proportion to the
       supply.
     - The drift rows of row 15
     - open: the revised bias takes a share of its current in proportion to the supply, judged by the rows of row 15.
   * - 31
     - Six benches at three corners, the flow, the faults (the DAC fault rerunning a 12-minute model bench at every
       corner) and a settling run of about 99 cycles come to about 270 CPU-minutes, 135 minutes on 2 cores.
     - The CI time limit
     - The settling run stops once the error has stayed within the detector's threshold for 20 cycles (about 35 cycles),
       and the model shows the detector's 64-cycle count. The DAC fault runs a 2-minute model case. The analog
       configuration's row runs without mismatch samples, which the TDC rows of the models configuration carry on the
       extracted line.
     - Each bench's CPU time in the README
     - open (ci-budget). The settling run stops after 20 conversions within Tc/16, at most 80, and the model counts the
       detector's 64 cycles. The DAC fault (``tests/faults/dac_unit.patch``) aims at the row dac_loop_bandwidth of the
       short dacloop bench (1 to 2 CPU-minutes a corner). The configuration of kind analog
       (``signoff/tdc_line.toml``) has no mismatch samples.
   * - 32
     - The loop bench's stand-in took +50 ps where the TDC bench measures a start latency of about -0.9 ns, so on
       silicon the loop locks about 0.9 ns later. At 600 MHz with q = +1 the stop comes near 5.9 ns, and the phase word
       settles only about 3.6 ns before the next reference edge while the flow treats that path as false.
     - Cancellation errors at 600 MHz
     - The measured latency in every stand-in, a 600 MHz case in the model, and the phase word's path constrained with
       set_max_delay and set_min_delay in the flow.
     - The model's 600 MHz cold starts and the flow's timing rows
     - open (flow). The loop bench's stand-in takes the latency that the tdc bench measures at its corner. The model's
       cold starts at N = 6.02 and 6.99 lock and hold (``make model``, tt). The phase word's path is not yet
       constrained, because the flow is not built.
   * - 33
     - The lock rows (lock_tt, lock, lock_error, lock_count) were printed met from a settling run whose TDC was an ideal
       ring of 12 XSPICE delays, with no DNL, no comparator offsets (0.33 to 0.87 of a step) and no metastability.
     - The lock rows are not shown as the specification's two-run scheme asks
     - The lock rows stand in ``signoff/pending`` until the settling run holds the TDC on transistors.
     - The loop bench's settling run with the transistor TDC
     - covered: the settling run holds the revised TDC on transistors, with only the DCO and divider as stand-ins, and
       lock_tt, lock, lock_error and lock_count are met at tt, ss and ff (held from conversion 19, 22 and 19, 6.44,
       3.60 and 5.94 % of T, count error 0; loop bench, CI run of this tree, schematic)
   * - 34
     - DNL and missing codes took each position's crossing nearest its nominal time, so no comparator entered them. Over
       the ss mismatch run they read 0.32 LSB and 0 codes while up to 19 of 26 confirming conversions disagreed, and the
       converter's own 24 transitions gave 0.46 LSB at tt.
     - tdc_dnl and tdc_missing judge the line, not the converter
     - Step, DNL and missing codes from the converter, over the mismatch samples too.
     - tdc_step, tdc_dnl and tdc_missing on the converter
     - open (barley:spec:tdc_confirm_mismatch). Step, DNL and missing codes come from a comb of stops read at the
       comparators: 19.29, 24.33 and 15.17 ps, DNL at most 0.63 LSB and no missing code over the 20 ss samples. Plain
       conversions through the whole TDC confirm the comb at tt, ss and ff, and read a code above it on 2 of the 20 ss
       samples, because a comparator starts a conversion from another tail-node state than in the comb (tdc bench, CI
       run of this tree, schematic)
   * - 35
     - The loop bench built the model's parameters from its own stand-ins (linear transitions, a straight five-point DCO
       table, no noise) and compared the model with the settling run of those stand-ins. A Kdco or TDC step off by a
       factor of 2 in the model bench's parameters left model_agreement unchanged.
     - The specification's row on the model against transistors is not measured
     - The model runs on the parameters that the model bench's own measurement gives at the corner, from the settling
       run's start state and phase step, against the settling run with the transistor TDC, with the ten transistor
       cycles beside it.
     - model_agreement
     - covered: the model runs on the parameters that the loop bench measures with the model bench's own functions,
       from the calibrated start state, against the settling run with the transistor TDC (7.9, 17.4 and 14.0 %, the ten
       transistor cycles printed beside it; loop bench, CI run of this tree, schematic). A Kdco or TDC step off by a
       factor of 2 failed the row in single runs at tt and ss (design note "Model against the settling run at tt")
   * - 36
     - The model's four assertions (capture inside the hold window, Tc error after calibration, DAC at a rail in lock,
       missing stop) were counted but judged by no row, and a case counted even when one fired. 15 fired in the runs of
       the model description, and a retune beyond the band fired 71 DAC-at-rail assertions unnoticed.
     - The model's checks cannot fail
     - A row that holds the count at zero over every model case and corner, and a case in which one fires gives no other
       figure.
     - That row
     - waits for the model's assertion row (pending key model-assertions)
   * - 37
     - Locked at N = 9.72 (band 7, code 512), 10.95 is written and 9.73 fifty cycles later. The divider gets 9.73 while
       the integrator is loaded for 10.95 (about 1078 MHz against 973 MHz), lock stays set for 220 cycles, a full
       calibration follows and there is no lock 200 µs later.
     - Relock, and a false lock flag
     - The target is latched in the first retune state and the pending flag cleared there.
     - A logic or model bench case with that sequence
     - waits for the retune repair (pending key retune)
   * - 38
     - 9.72 to 10.95 settles at code 996 of band 7 while band 5 holds that frequency near code 470. 9.72 to 11.02
       predicts code 958 beyond the band's top, and the DAC sits at 1023 with lock set.
     - No room for drift after a retune, and a lock flag on a railed DAC
     - A destination outside codes 320 to 700 starts a band search and calibration.
     - A model case with each step
     - waits for the retune repair (pending key retune)
   * - 39
     - After 9.72 to 10.95 the phase error reached 4.2 T with lock set, and in row 37's case lock was set for 2.2 µs with
       the DCO 11% off, because the hold-off and the boost suppress the loss count.
     - Firmware trusts a false lock
     - Lock is cleared at the integrator load and set again after 64 cycles within Tc/16. Loss during the boost is judged
       on the frequency count, a loss that arrives during a retune is kept, and every waiting state has a time-out.
     - Model relock cases that record the lock flag
     - waits for the retune repair (pending key retune)
   * - 40
     - In the fast bands the ring's inverters and not its starve devices set the current, so at ss band 1 spans 1.31:1
       over the whole DAC and 1.095:1 over codes 320 to 700 while the bank's fast-end steps are about 13%. Bands 1 and 2
       leave a 28 MHz gap, a fixed code drifts 9.2 to 14.4%, and room above code 700 is 4.5 to 8.3%.
     - The spur and relock rows have no figure at ss
     - A ring starved through its supply by the DAC's PMOS cells on its rail, with an AC-coupled, self-biased first
       buffer stage.
     - Every osc, dac and model row at tt, ss and ff, and the crossings
     - waits for the DCO rebuild (barley:spec:band_overlap_cal, drift, room_up, device_voltage, spur, relock)
   * - 41
     - The sampled-loop calculation behind rows 12 and 27 delayed the DAC one edge less than it stated, so its factors
       were for a shorter loop. At the RTL's edge n+5 the factor 0.52 gives 1.85 to 1.90 MHz and 0.87 dB.
     - None in the product, whose factor was derived at its own latency
     - The plan states the RTL's latency and factor.
     - loop_bandwidth and loop_peaking at every corner
     - covered: 1.87, 1.88 and 1.91 MHz and at most 0.92 dB at tt, ss and ff (model bench, model)
   * - 42
     - At ss, 1.71 V and -40 °C the first line's step was 40.5 ps against 22.6 ps at ss and 125 °C, and 24 of 25
       confirming conversions read another code.
     - The specification's 35 ps at a condition it allows
     - The revised line holds 35 ps at that crossing on the extracted layout, kept as a row or listed.
     - The crossing run of the tdc bench on the extracted line
     - open (crossing-tdc-ss-cold, layout). The revised line's converter reads a step of 24.84 ps at ss, 1.71 V and
       -40 °C (make crossing-tdc-ss_cold, schematic), within the schematic's 28 ps, and 4 of 6 confirming conversions
       read a code above the comb for the comparator cause of row 34. The extracted line waits for the layout
   * - 43
     - Both TDC benches drove ref_buf straight from a pwl source with 45 ps edges, while the loop bench used 50 Ω and
       100 ps, and ``sclk``, which runs along the whole line, carried only 0.5 fF.
     - Start latency and sampling instants measured under easier conditions than the loop's
     - 50 Ω and 100 ps edges at the TDC benches, and wire estimates on the nets along the line until it is drawn.
     - The tdc bench
     - covered on the schematic: the tdc bench drives start and stop through 50 Ω with 100 ps edges, and every net
       along the line, the comparator clock tree included, carries a wire estimate from its length
   * - 44
     - A 36 ns TDC deck took 115 CPU-s with the default solver, 65 with KLU and 55 with KLU and bypass, with every code
       the same and crossings within 2 ps. The loop bench took about 51 CPU-minutes over three corners.
     - The CI budget
     - KLU and bypass where one corner gives the same figures with and without them.
     - Each bench's CPU time in the README
     - covered: KLU in every transient deck of the loop, model and tdc benches, and bypass only in the loop decks
       whose DCO is the stand-in, each checked at tt with and without (design note on KLU and device bypass). The loop
       bench took 16.4 to 19.9 CPU-minutes a corner in the CI run of this tree
   * - 45
     - Frequency follows the code to a power of 0.6 to 0.8. At ss on band 0, N from 11.9 to 11.0 moved linearly lands
       17 to 35 MHz high, beyond the 1% frequency-lock window, stops go missing and a band search of at least 205 µs
       follows, with Tc left 7.6% stale.
     - Relock
     - The retune follows the table's curve, scaled by the present frequency over the table's at the present code. Tc
       is rescaled by N_old / N_new and Kdco taken from the table's local slope.
     - Model relock cases of about 100 MHz up and down at ss and ff
     - waits for the retune repair (pending key retune)
   * - 46
     - An 8:1 mirror between the DAC and the ring puts its diode's and the DAC's noise into the ring at 16 times the
       source's own share (about 9 ps through the loop), and a source wide enough for the headroom puts a pole of 7 to
       30 MHz inside the loop.
     - Jitter and loop_bandwidth
     - The DAC's PMOS cells feed the ring's rail directly from a filtered static bias, with low-threshold ring devices
       where that keeps 0.35 V on the cells at code 1023 at ss, 1.71 V and -40 °C.
     - The model's jitter by source and the bandwidth rows
     - waits for the DCO rebuild
   * - 47
     - The design decks give 0.63 to 0.94 MHz a code over codes 320 to 700 at ss against 0.6, so the code step's error,
       unshaped, would give about 5 ps.
     - Jitter
     - The window narrowed toward 1.2:1, or an eleventh DAC bit fixed before the RTL changes. Each word carries the
       remainder the previous one dropped (in the RTL).
     - The model's jitter split by source
     - waits for the DCO rebuild
   * - 48
     - With the kit's mobility and res_high_po temperature terms a beta multiplier's current rises from -40 to 125 °C
       (about 2.2 times with an NMOS pair, 1.56 in weak inversion), so it cannot fall by 400 ppm/K alone.
     - Drift
     - A CTAT leg (a gate voltage or the kit's pnp base-emitter voltage across a res_high_po) summed with the PTAT
       current, fitted on the new ring at tt, ss and ff.
     - The drift row at the four extremes of each corner
     - waits for the DCO rebuild (barley:spec:drift)
   * - 49
     - 2 MHz off at 1.2 GHz the divided edge moves 16.7 ps a cycle, so over 8192 calibration cycles the interval sweeps
       the reference period about 14 times. 17% of samples fall in the 1.7 ns hold window and 25% beyond the 7.5 ns
       range.
     - Tc and the INL table, and the assertion row of row 36
     - Samples outside 1.7 to 7.5 ns are discarded and the divider restarted at t0 before the sweep leaves that window.
       The hold-window and missing-stop assertions apply while the loop is closed.
     - The model's cold starts with the assertion row at zero
     - waits for the retune repair (pending key retune)
