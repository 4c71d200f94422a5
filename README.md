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

The figures come from the CI run named below.

## Closed loop

The whole loop on transistors costs about 54 CPU-s a reference cycle, almost
all of it in the TDC (a 12-cycle development run of the loop bench at tt,
schematic, with the DCO as a stand-in). The loop bench therefore makes two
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

| Bench | Runs in CI | CPU a run |
|---|---|---|
| loop | see below | see below |
| model | see below | see below |
| osc | see below | see below |
| dac | see below | see below |
| tdc | see below | see below |
| div | see below | see below |
| logic | see below | see below |
| logic fault (`tests/faults/logic_sign.patch`) | see below | see below |

The runs and CPU seconds are those of the CI run named under Results.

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
