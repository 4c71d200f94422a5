# barley-synth

Barley-synth is a fractional-N clock synthesiser IP on SKY130 for the PHY of a
stacked-memory interface. It multiplies a 100 MHz reference by N = 6.0 to 12.0
with a 16-bit fraction and delivers 600 to 1200 MHz into 100 fF, from 1.71 to
1.89 V and -40 to 125 °C. Its phase detector is a looped time-to-digital
converter with local passive interpolation (Henzler et al., "A Local Passive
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
                 |            | 12 SAFF, 2 TSPC|       | PI filter, LMS trims,       |
                 |            | counters, banks|       | lock, registers             |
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

No whole CI run of this tree has been made yet: its benches together take
far more than the 200 CPU-minutes that CI may use (CPU below), and the first
whole run is the one that lands it. The figures below come from single-bench
runs of this tree with `signoff sim` (schematic), each named in the last
column, and from the last whole CI run of the previous tree where a block's
netlists are unchanged (TDC and divider). Model figures come from the
real-number model; every jitter figure is an estimate from simulated
sensitivities and device noise.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (MHz) | at most 600 | 217.1 | not ended | 314.8 | osc bench |
| highest frequency, fastest band (MHz) | at least 1200 | 1903.7 | not ended | 2573.9 | osc bench |
| least band overlap (%) | at least 10 | 64.5 | not ended | 67.0 | osc bench |
| slowest band at code 320, worst extreme (MHz) | at most 540 | 305.1 | not ended | 484.3 | osc bench |
| fastest band at code 700, worst extreme (MHz) | at least 1320 | 1671.5 | not ended | 2127.4 | osc bench |
| least band overlap over codes 320 to 700 (%) | at least 10 | 4.1 | not ended | 18.7 | osc bench (missed at tt) |
| drift of a fixed band and code over supply and temperature (%) | at most 8 | 10.5 | not ended | 9.2 | osc bench (missed) |
| room above code 700 (%) | at least 10 | 6.0 | not ended | 8.2 | osc bench (missed) |
| room below code 320 (%) | at least 10 | 17.4 | not ended | 21.8 | osc bench |
| largest DCO device voltage (V) | at most 1.95 | 1.951 | not ended | 1.955 | osc bench (missed) |
| TDC step (ps) | at most 35 | 17.58 | 22.57 | 13.25 | tdc bench (crossing times), tt this tree, ss and ff previous tree |
| TDC DNL before trim (LSB) | under 1 | 0.30 | 0.30 (0.32 worst of 20 mismatch samples) | 0.33 | same |
| TDC missing codes | 0 | 0 | 0 (20 samples) | 0 | same |
| TDC conversions off the crossing times | 0 | 0 | 2 (up to 19 over the samples) | 0 | same (missed at ss) |
| DAC backward steps, 20 mismatch samples | 0 | 0 | | | dac bench, tt, this tree |
| divider count errors | 0 | 0 | 0 | 0 | div bench, previous tree |
| loop holds 20 conversions within Tc/16 | at least 1 | 1 (from conversion 26) | 1 (from 13) | bench stopped | loop bench, settling run (DCO, divider and TDC stand-ins) |
| phase error over those 20 conversions (% of T) | at most 10 | 5.65 | 6.28 | bench stopped | same |
| divider count error in the settling run | 0 | 0 | 0 | bench stopped | same |
| transistor run: correction of the right sign | 1 | 1 | 1 | bench stopped | loop bench, transistor run (every analog block on transistors) |
| transistor run: cycles counted less the modulus words | 0 | 0 | 0 | bench stopped | same |
| transistor run: captured codes off the waveforms | 0 | 0 | 0 | bench stopped | same |
| analog power at 1.2 GHz (mW) | at most 14 | 4.97 | 4.20 | bench stopped | same |
| model against the settling run, settling time (%) | at most 20 | 28.6 (missed) | 0.67 | bench stopped | loop bench, model run on the settling run's presets and phase step |
| bandwidth after calibration (MHz) | 1.5 to 2.5 | 1.66 (2.32 at N = 6.02) | no lock in the bandwidth case | 1.85 | model on a parameter file (tt: the model bench's tt file of an earlier DCO revision; ss, ff: the logic bench's fitted stand-in files with the tt noise figures added, short case) |
| peaking (dB) | at most 2 | 0.97 | none | 0.85 | same |
| jitter, 10 kHz to 50 MHz, 1.2 GHz (ps, estimate) | at most 12 | 12.47 (DCO 8.73, DAC 3.55, DAC code step 3.06, TDC 1.20, cancellation 0.03) | | | same, tt |
| worst fractional spur (dBc) | at most -35 | none (a case did not settle) | | | same, tt |
| relock after a fraction step (us) | at most 5 | none | 5.9 | 5.05 | same |
| logic bench failures | 0 | 1 | | | logic bench (model and RTL) |
| calibration failure flagged | 1 | 1 | | | same |
| outputs unknown after reset | 0 | 0 | | | Icarus reset test |

The osc run at ss had not ended when this tree was submitted, so its ss
column is empty. At ff the loop bench stopped in its prerun, whose window holds only two
divided edges there (design note "Prerun window at ff"), so no loop figure
exists there yet. The model bench,
which measures the blocks at its corner for the model, was not run to its end
on the merged tree (its runs ended with an error in its DCO table that is now
mended), so the model figures above come from the stored parameter files
named in the table, not from this tree's own block measurements.

## Closed loop

A reference cycle with every analog block on transistors costs 50 to 90
CPU-s, most of it in the TDC (loop bench note on its CPU time).
The loop bench therefore makes two
runs at every corner, as the specification allows where the whole run takes
over 30 minutes. Both run the logic in `d_cosim` from the register presets
of `benches/meas/presets.py`, at N = 11.99 with a phase error of a quarter
period.

| Run | Blocks on transistors | Stand-ins | Length |
|---|---|---|---|
| settling | bias, `ref_buf`, `out_buf` | DCO, divider and TDC, fitted to their benches at the corner | until 20 conversions in a row lie within Tc/16, at most 80 |
| transistor | every analog block | none | 10 reference cycles, starting in lock |

The settling run judges lock, the phase error in lock and the divider count.
The transistor run judges the count, the sign of the correction, the
captured codes against the waveforms and the analog power. The stand-ins'
fitted values are also written as a model parameter file, and the
real-number model is run from the same presets and phase step for the
comparison of settling times. The 64-cycle count of the lock detector is
left to the model. The design note "Loop bench in two runs" gives the start
sequence, the fits and the figures of each run.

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
sim` and prints the bench's progress as it goes: the fitted blocks (band,
code, Kdco, TDC step), the prerun frequency, one line a conversion with its
error in codes and in percent of T and its DAC word, the summary of each run,
and then the output of `signoff sim`.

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

CPU a run as measured in single runs of the benches on this machine, most of
them on a loaded machine (so somewhat high). CI runs `signoff run` with twice
the cores as jobs, so that the long loop, model and osc runs start before
the queue of TDC samples drains.

| Bench | Runs in CI | CPU a run | Source of the figure |
|---|---|---|---|
| loop | 3 | about 52 min (blocks 14, settling run 6, transistor run 31) | loop bench at ss, 3094 CPU-s |
| model | 3 | about 45 min (block measurements about 30, TDC converter about 15, model 2) | model bench note on its CPU time, tt |
| osc | 3 | about 52 min | osc bench at ff, 3095 CPU-s |
| dac | 20 | 0.5 to 5 min | dac bench, 20 samples at tt |
| tdc | 23 | about 6 min | tdc bench at tt, 358 CPU-s |
| div | 3 | about 5 min | crossing runs of the div bench |
| logic | 1 | about 2 min | logic bench |
| logic fault (`tests/faults/logic_sign.patch`) | 1 | about 3 min | logic bench on the patched copy |

That is about 600 CPU-minutes in all, three times the 200 that would let CI
pass on a 2-core machine (pending row ci-budget). The TDC converter
measurement (about 17 CPU-minutes a run) is kept out of the tdc bench for
that reason (TDC design note, section The bench in CI).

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
