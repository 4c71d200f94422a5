Design review
=============

Before any design work, the architecture plan was reviewed by reviewers who
had no part in it and were given only the requirements and the plan. They
worked concrete cases through it by hand calculation and small numerical
models of the loop and the modulator, and ran no circuit simulation. The
plan was then fixed (Barley-synth architecture, sections Loop, Blocks and
Logic), and no requirement was eased. Rows 12 to 14 come from a second
reading of the fixed plan, done the same way with nothing simulated.

A row is covered when its covering test or run exists in the project and
passes. It is open when the part is built but the covering row is not met
yet, and otherwise it waits for the part named.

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
     - waits for the model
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
     - waits for the model, the INL table and the layout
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
     - waits for the calibrations, the LMS trims and the model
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
     - waits for the model (the transistor run's code check passes at tt)
   * - 5
     - Loaded inverters run at 1.32 to 1.36 times their tt speed at ff and 0.70 to 0.75 at ss, and the MIM moves by up
       to 18% with the capacitor corner. A 4-bit bank then bottoms at 609 to 667 MHz at ff, and its top pair overlaps
       by only 8.8 to 11.5% at ss.
     - Misses osc_low, and band_overlap is at its limit
     - The bank has 5 bits and spans 390 to 1750 MHz at tt, with 40% overlap between adjacent bands at tt.
     - osc rows at every corner, and the crossing runs (ss cold, ff hot at low supply, passives against transistors)
     - waits for the crossing runs (the osc rows are met at every corner)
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
     - waits for the band search and the logic bench
   * - 7
     - At tt and N = 11.99, closing first at N = 11 asks for 1100 MHz, 60 MHz below code 0 of the chosen band. The DAC
       rails, the codes wrap every second cycle, and each loss of lock repeats the same sequence.
     - Misses lock at the operating point of the jitter row
     - The loop closes directly in fractional mode after the open-loop TDC calibration.
     - Model cold starts at N = 6.02, 6.99, 11.02 and 11.99 at every corner
     - waits for the model and the sequencer
   * - 8
     - A 100 MHz step inside a band, with a Kdco secant 3 to 6% off the tuning curve, leaves 3 to 6 MHz of error, which
       stays above Tc/4 for 16 cycles. With t0 = 1.25 T a larger remainder also makes intervals negative and stops go
       missing. Either way calibration restarts, taking about 250 µs.
     - Misses relock
     - t0 is 2 T and the TDC range at least 7.5 ns. The new word takes effect on a known cycle, with the integral
       register moved along a four-point tuning table one filter latency ahead, and loss of lock is held off for
       100 cycles after a fraction write.
     - Model relock row with steps of 1, 50 and 100 MHz up and down inside a band at every corner
     - waits for the model and the calibrations
   * - 9
     - Placing 25 transitions to 0.1 LSB by bisecting conversions takes about 140 runs (6 CPU-minutes) a sample.
       Twenty samples, rerun by two faults, add up to about 660 CPU-minutes, 83 minutes on 8 cores.
     - Misses the 30-minute CI aim threefold and puts the 120-minute limit at risk
     - Transitions are taken from the crossing times of the line with its comparators, stop tree and wiring in place,
       and confirmed by one conversion at each code's centre and one wrap, within 2 CPU-minutes a sample. Faults are
       aimed at short benches.
     - Measured CPU time of each bench and the CI wall time, given in the README
     - open (the tdc bench takes about 5 CPU-minutes a sample)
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
   * - 12
     - Calibrated at 1.89 V and -40 °C with a predicted code of 890 (accepted), a 1.25:1 band has 133 codes left, which
       raise the frequency by only about 2.7%. A lightly starved ring slows by about 1% for each 1% of supply, so a
       drift to 1.71 V and 125 °C saturates the DAC and lock is lost. Even a start at mid-code has only about 11% in
       hand.
     - Loses lock in operation after a supply or temperature drift
     - Each band's DAC range is widened until every accepted code leaves room for the full drift. This is checked with
       process and band fixed while supply and temperature go from one end to the other.
     - osc bench figures drift_pct and drift_room_pct (project row drift_room)
     - open (drift_room missed at every corner)
   * - 13
     - The osc rows are measured at the DAC ends, but calibration accepts codes 128 to 895 only. At ss the top band can
       need code 919 for 1200 MHz. The excluded codes take 12.5% from each end of a band, so adjacent bands need 25%
       overlap before their usable ranges even touch.
     - Calibration refuses frequencies that the osc rows count as covered
     - The low and high frequencies and the overlap are also measured over codes 128 to 895, and the planned span and
       overlap are raised to suit.
     - osc bench figures f_low_cal_mhz, f_high_cal_mhz and overlap_cal_pct (project rows osc_low_cal,
       osc_high_cal and band_overlap_cal)
     - covered
   * - 14
     - N takes two register writes, and the loop acts on the value between them. From 7.98 to 8.02, writing the integer
       part first asks for 8.98 and writing the fraction first asks for 7.02. From 11.5 to 12.0, the integer part first
       gives 12.5, which is refused.
     - A frequency excursion of nearly 100 MHz, or a legal N refused
     - A write of the integer part only stages it. The fraction write commits both, and the range check applies to the
       pair.
     - The staging cases of the register test (tests/rtl/registers_tb.sv)
     - covered
