# barley-synth

Barley-synth is a fractional-N clock synthesiser IP on SKY130 for the PHY of a
stacked-memory interface. It multiplies a 100 MHz reference by N = 6.0 to 12.0
with a 16-bit fraction and delivers 600 to 1200 MHz into 100 fF, from 1.71 to
1.89 V and -40 to 125 °C. At ss the calibration finds no band for N = 11.2
and 11.37, which lie in the 28 MHz gap between bands 1 and 2 over codes 320
to 700, so it ends with its fail flag and the loop does not lock there. The
phase detector is a looped time-to-digital converter with local passive
interpolation (Henzler et al., "A Local Passive
Time Interpolation Concept for Variation-Tolerant High-Resolution
Time-to-Digital Conversion", IEEE Journal of Solid-State Circuits, 2008,
Sections III and IV). The oscillator is a starved three-stage ring with 32
MIM bands and a 10-bit current DAC whose five upper bits drive thermometer
segments. The logic is synthesisable SystemVerilog. It contains the start-up
sequencer with the band search and the DAC gain and TDC period calibrations,
the INL table, the cancellation of the MASH 1-1 phase error, the PI filter,
the LMS trims of Tc and the dither gain, and the lock detector. Lock is taken
after 64 cycles with the phase error within Tc/16. The DAC moves four
reference cycles after a conversion is captured (Logic timing, section Loop
pipeline).

```
            +--------+ start  +----------------+ code  +-----------------------------+
 ref_in --->| ref_buf|------->| TDC: 3-stage   |------>| logic, reference domain     |
 100 MHz    +--------+  clk   | diff ring, 4x  |       | sequencer, band search,     |
                 |            | res_high_po    |       | calibrations, INL table,    |
                 |            | interpolation, |       | decode, cancellation,       |
                 |            | 12 SAFF, clock |       | PI filter, LMS trims,       |
                 |            | tree, 2 TSPC   |       | lock, registers             |
                 +----------->|                |       +-----------------------------+
                              |                |           | band[4:0]  | dac[9:0]  ^ q
                              |                |           v            v           |
                              +----------------+   +--------------+  +-------------+
 +------+ ibias +---------------------------+  ^  | divider 4..15|->| MASH 1-1,   |
 | bias |------>| DCO: starved 3-stage ring,|--+->| 2/3 TSPC,    |  | divider     |
 +------+       | 32 MIM bands, segmented   |  |  | retimed      |  | domain      |
                | 10-bit DAC                |  |  +--------------+  +-------------+
                +---------------------------+  |       ^ mod[3:0]          |
                                               v       +-------------------+
                                          +---------+
                                          | out_buf |----> clk_out (100 fF)
                                          +---------+
```

## Results

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (MHz) | at most 600 | 217.0 | 149.4 | 315.2 | osc bench |
| highest frequency, fastest band (MHz) | at least 1200 | 1903.9 | 1436.8 | 2574.3 | osc bench |
| least band overlap (%) | at least 10 | 64.7 | 54.6 | 66.9 | osc bench |
| slowest band at code 320, worst extreme (MHz) | at most 540 | 305.5 | 198.5 | 484.8 | osc bench |
| fastest band at code 700, worst extreme (MHz) | at least 1320 | 1672.8 | 1331.3 | 2128.8 | osc bench |
| least band overlap over codes 320 to 700 (%) | at least 10 | 6.3 (missed) | -26.0 (missed) | 19.3 | osc bench |
| drift of a fixed band and code over supply and temperature (%) | at most 8 | 10.5 (missed) | 14.4 (missed) | 9.2 (missed) | osc bench |
| room above code 700 (%) | at least 10 | 5.9 (missed) | 4.5 (missed) | 8.3 (missed) | osc bench |
| room below code 320 (%) | at least 10 | 17.7 | 12.4 | 21.9 | osc bench |
| largest DCO device voltage (V) | at most 1.95 | 1.9549 (missed) | 1.9564 (missed) | 1.9545 (missed) | osc bench |
| DAC backward steps, 20 mismatch samples | 0 | 0 | | | dac bench |
| TDC step (ps) | at most 35 (22 stretch at tt) | 19.29 | 24.33 | 15.17 | tdc bench, converter (comb of stops read at the comparators) |
| TDC DNL before trim (LSB) | under 1 | 0.36 | 0.29, 0.63 worst of 20 mismatch samples | 0.36 | same |
| TDC missing codes | 0 | 0 | 0, and 0 in each of 20 mismatch samples | 0 | same |
| plain conversions that read another code than the comb, of 6 | 0 | 0 | 0 | 0 | tdc bench, whole TDC |
| the same, 20 mismatch samples | 0 | | 1 on samples 7 and 10 (missed) | | same |
| divider count errors | 0 | 0 | 0 | 0 | div bench |
| divider, highest input frequency counted (MHz) | at least 1500 | 2400 | 2000 | 2800 | div bench |
| loop holds 20 conversions within Tc/16 | at least 1 | 1 (from conversion 19) | 1 (from 22) | 1 (from 19) | loop bench, settling run with the TDC on transistors |
| phase error over those 20 conversions (% of T) | at most 10 | 6.44 | 3.60 | 5.94 | same |
| divider count error in the settling run | 0 | 0 | 0 | 0 | same |
| transistor run: correction of the right sign | 1 | 1 | 1 | 1 | loop bench, transistor run |
| transistor run: cycles counted less the modulus words | 0 | 0 | 0 | 0 | same |
| transistor run: captured codes off the waveforms | 0 | 0 | 0 | 0 | same |
| analog power at 1.2 GHz (mW) | at most 14 | 4.14 | 3.45 | 4.95 | same |
| model against the settling run, settling time (%) | at most 20 | 7.9 | 17.4 | 14.0 | loop bench, model on the parameters it measures, against the settling run |
| bandwidth after calibration (MHz) | 1.5 to 2.5 | 1.87 | 1.87 | 1.89 | model bench |
| peaking (dB) | at most 2 | 0.88 | 0.93 | 0.89 | model bench |
| jitter, 10 kHz to 50 MHz, 1.2 GHz (ps, estimate) | at most 12 (9 stretch) | 9.86 | 10.11 | 10.49 | model bench |
| worst fractional spur over the six swept fractions (dBc) | at most -35 | -46.9 | none (missed) | -52.2 | model bench, with the converter's transitions |
| relock after a fraction step (us) | at most 5 | 3.84 | none (missed) | 4.32 | model bench |
| cold starts at N = 6.02, 6.99, 11.02 and 11.99 that lock from the reset values | 4 | 4 | 4 | 4 | model bench |
| bandwidth with the DAC's own slope, N = 8.3 (MHz) | 1.5 to 2.5 | 1.96 | 1.96 | 2.01 | dacloop bench |
| logic bench failures | 0 | 0 | | | logic bench (model and RTL) |
| calibration failure flagged | 1 | 1 | | | same |
| outputs unknown after reset | 0 | 0 | | | Icarus reset test |

Every figure comes from one whole CI run (`.ci/run` on a clean clone with an
empty HOME, `signoff run signoff/barley.toml`) of a tree that differs from
this one only in this README, the wording of `signoff/pending` rows and the
status column of the design review. Circuit figures come from the schematic
netlists of every leaf cell with estimated wire loads, and no layout is
extracted yet. The TDC figures come from the converter: step, DNL and
missing codes from each comparator's own transitions, found by a comb of
stops in one run of the ring, and the confirming conversions from the whole
TDC with its control and counters (design note "Converter measurement
by a comb of stops"). The loop bench's settling run has the TDC on transistors and
behavioural stand-ins for the DCO and divider only. Model figures come from
the real-number model around the RTL, with the block parameters that the
model bench measures at the corner. Every jitter figure is an estimate from
simulated sensitivities and device noise. The run ended SIGNOFF OPEN, with
every miss on the pending list, and all three planted faults were caught:
the swapped interpolation tap by tdc_confirm (1 conversion at each corner),
the DAC unit by dac_loop_bandwidth (5.18 to 5.76 MHz) and the logic's sign
slip by logic_bench (69 failed checks).

The jitter at tt splits into DCO 8.85, DAC 3.57, TDC 1.27 and DAC code step
0.75 ps, and at ff into DCO 9.84, DAC 2.98, DAC code step 1.07 and TDC
1.01 ps. It misses the 9 ps stretch target at every corner. Its
deterministic part (2.2 ps at tt, 2.6 ps at ss) lies in tones at harmonics
of the fractional offset, from the INL table (design note on the jitter row
and tones at harmonics of the fractional offset). The 28 MHz band gap at ss
named above, 1115.3 to 1143.6 MHz, comes from a single-corner osc bench run
at ss on the schematic (design note "Osc bench CPU time"), whose overlap
over codes 320 to 700, -26.0%, the CI run of this tree repeats; the failed
calibrations at N = 11.2 and 11.37 are the model bench's in that CI run. The
spur and relock cases that start in the gap give no figure (design note on
spur cases at ss that never lock). Over the ss mismatch run two confirming
conversions read a code above the comb, because a comparator starts a real
conversion from another tail-node state than in the comb (design note
"Confirming conversions a code above the comb"). The flow rows, the logic power and
the total power goal wait for the OpenROAD flow.

## Closed loop

A reference cycle with every analog block on transistors costs about 25
CPU-s with the revised TDC (253 CPU-s for the ten cycles of the transistor
run in a single loop bench run at tt, schematic), and a settling cycle with
the TDC on transistors 6.7 to 9.2 CPU-s (CI run of this tree). The loop
bench makes two runs at every corner, as the specification allows where the
whole run takes over 30 minutes. Both run the logic in `d_cosim` from the
register words that the logic's own calibration reaches in the model at the
corner, on block parameters that the bench measures itself with the model
bench's functions, at N = 11.99 with a phase error of a quarter period.

| Run | Blocks on transistors | Stand-ins | Length |
|---|---|---|---|
| settling | bias, `ref_buf`, `out_buf` and the TDC | DCO and divider, fitted at the corner; the DCO follows the measured band, scaled to the transistor prerun's frequency at its code | until 20 conversions in a row lie within Tc/16, at most 80 |
| transistor | every analog block | none | 10 reference cycles, starting in lock |

The settling run judges lock, the phase error in lock and the divider count.
The transistor run judges the count, the sign of the correction, the
captured codes against the waveforms and the analog power. The model runs on
the bench's own parameters from the settling run's start state and phase
step, and its settling time is held against the settling run's, with the
ten transistor cycles' errors beside both. The settling run's errors are
taken about the level at which the logic reads zero, because the converter's
latency places the model's zero up to 0.8 codes away from the loop's own
(design note "Model against the settling run at tt"). The 64-cycle count of
the lock detector is left to the model. The design note "Loop bench in two
runs" gives the start sequence, the measurements and the figures of each
run.

| Figure (CI run of this tree, schematic) | tt | ss | ff |
|---|---|---|---|
| settling run, cycles to hold 20 conversions within Tc/16 | 39 | 42 | 39 |
| settling run, CPU-s a reference cycle | 8.7 | 6.7 | 9.2 |
| gain factor of the calibrated start state (nominal 0.52) | 0.529 | 0.528 | 0.528 |
| model against the settling run, settling time (%) | 7.9 | 17.4 | 14.0 |
| analog power in the transistor run (mW) | 4.14 | 3.45 | 4.95 |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, whose last line `SIGNOFF PASS` is the only sign-off |
| ngspice 45 with `d_cosim` and Icarus (`ivlng`) | benches and the closed loop |
| xschem | leaf-cell netlists |
| Icarus Verilog 13 | logic tests, and the logic inside ngspice |
| Verilator 5.046 with g++ | logic bench and the real-number model |
| Yosys 0.69 with `read_slang`, OpenSTA 3.1.0 | synthesis estimate (`make estimate`) |
| Python 3.11 with numpy and pytest | bench scripts and measurement tests |
| sky130A under `$PDK_ROOT` | device models, standard cells and their Liberty files |

## Commands

The main job is the closed loop at tt:

    make loop

It builds the netlists and the logic, runs the loop bench through `signoff
sim` and prints the bench's progress as it goes: each of its five steps as it
begins and ends (block fits, transistor preruns, settling run, transistor
run, model comparison), one line a conversion with its error in codes and in
percent of T and its DAC word, and the summary of each run. It ends with the
output of `signoff sim` and a summary of the loop rows met and missed, and
fails unless all of them are met. It took 17.4 CPU-minutes at tt in the CI
run of this tree and 46 in a single run on a loaded machine.

The tests, as CI runs them (`.ci/run` calls this target):

    make check

It runs the netlists, the logic build and the pytest tests, then `signoff
run` on every configuration in `signoff/` (`barley.toml` and
`tdc_line.toml`), prints each verdict and the pending list. It fails when a
configuration fails or ends without a verdict.

| Command | Does |
|---|---|
| `make test` | netlists, logic build and pytest tests only |
| `make model` | the real-number model on `tests/cases/model/params_tt.json`, in `build/model` |
| `make estimate` | Yosys synthesis onto sky130_fd_sc_hd and OpenSTA timing of the logic, in `build/estimate` |
| `make crossings` | the div, tdc and reach benches at the four crossings of the ranges (Crossings), outside CI |

Every target installs the Python packages it needs.

## CPU

CPU a run as the benches print it (`cpu_s`) in the CI run of this tree, which
ran `signoff run` with 16 jobs on 8 cores. Figures of one design have moved by
up to twice with the machine's load in earlier runs.

| Bench | Runs in CI | CPU a run (min) | Parts |
|---|---|---|---|
| loop | 3 | 16.4 to 19.9 | block measurements 2.8 to 4.3, model cold start and comparison 0.7 to 1.1, settling run 5.7 to 7.1, transistor prerun and run 5.8 to 7.2 |
| model | 3 | 8.8 to 11.8 | block measurements (DCO table of 26 runs, impulse sensitivity and noise, TDC converter) 6.8 to 9.6, model cases 1.3 to 1.7 |
| osc | 3 | 12.6 to 15.3 | band table walks, four extremes and stress run |
| tdc | 23, and 3 for the tap fault | 0.9 to 1.3 | comb of stops in one ring run, placing and six confirming conversions |
| dac | 20 | 0.2 to 1.6 | one mismatch sample each |
| div | 3 | 1.7 to 2.0 | |
| dacloop | 3, and 3 for the DAC fault | 0.7 to 1.3 | DC sweep of the DAC and one model case |
| logic | 1, and 1 for the logic fault | not printed | Verilator build and the model cases |

The benches other than logic printed about 172 CPU-minutes in that run. The
whole `.ci/run` took 33 minutes of wall time on 8 cores and 182 CPU-minutes
(user and system time of the run, tests and fault reruns included), under
the 200 that let CI pass on a 2-core machine. The osc bench still takes more
than its share of that budget (8 CPU-minutes a run), and the tdc bench
slightly more than its minute (pending rows osc-bench-cpu and tdc-bench-cpu).

## Layout

| Folder | Contents |
|---|---|
| xschem | leaf-cell schematics |
| spice | upper levels (`dco`, `divider`, `tdc`, `pll_analog`) and the stand-ins (`spice/behav`) |
| rtl | logic |
| model | real-number block models and their testbench |
| flow | Yosys and OpenSTA scripts of the synthesis estimate |
| benches | bench scripts, measurement code (`benches/meas`), the d_cosim wrapper, the logic bench |
| signoff | configurations, limits files, pending list |
| doc | blocks and ports, registers, timing, model, crossings, design review, design notes |
| tests | measurement and logic tests |
| tests/cases | test inputs written for the project |
| tests/faults | planted faults |
| tests/crossings | configuration of the crossing runs |
