# barley-synth

Barley-synth is a fractional-N clock synthesiser IP on SKY130 for the PHY of a
stacked-memory interface. It multiplies a 100 MHz reference by N = 6.0 to 12.0
with a 16-bit fraction and delivers 600 to 1200 MHz into 100 fF, from 1.71 to
1.89 V and -40 to 125 °C. Its phase detector is a looped time-to-digital
converter with local passive interpolation (Henzler et al., "A Local Passive
Time Interpolation Concept for Variation-Tolerant High-Resolution
Time-to-Digital Conversion", IEEE Journal of Solid-State Circuits, 2008,
Sections III and IV). The loop filter, the MASH 1-1 modulator and the
cancellation of its phase error are synthesisable SystemVerilog.

```
            +--------+ start  +----------------+ code  +-----------------------------+
 ref_in --->| refbuf |------->| TDC: 3-stage   |------>| logic, reference domain     |
 100 MHz    +--------+  clk   | diff ring, 4x  |       | decode, cancellation,       |
                 |            | res_high_po    |       | PI filter, lock, registers  |
                 +----------->| interpolation, |       +-----------------------------+
                              | 12 SAFF, 2 TSPC|           | band[4:0]  | dac[9:0]  ^ q
                              | counters, banks|           v            v           |
                              +----------------+   +--------------+  +-------------+
 +------+ ibias +---------------------------+  ^  | divider 4..15|->| MASH 1-1,   |
 | bias |------>| DCO: starved 3-stage ring,|--+->| 2/3 TSPC,    |  | divider     |
 +------+       | 32 MIM bands, 10-bit DAC  |  |  | retimed      |  | domain      |
                +---------------------------+  |  +--------------+  +-------------+
                                               |       ^ mod[3:0]          |
                                               v       +-------------------+
                                          +---------+
                                          | out_buf |----> clk_out (100 fF)
                                          +---------+
```

## Results

Figures from the CI run of `signoff run signoff/barley.toml` (each bench at
tt, ss and ff as the limits file sets them; ss is 1.71 V and 125 °C with
resistors and capacitors high, ff is 1.89 V and -40 °C with them low). All are
from the schematics (transistors) unless the block column says otherwise.

| Figure | Limit | tt | ss | ff | Block, run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (MHz) | at most 600 | 256.8 | 203.8 | 340.3 | DCO with its loads, osc |
| highest frequency, fastest band (MHz) | at least 1200 | 1822.3 | 1457.7 | 2290.5 | DCO, osc |
| least band overlap (%) | at least 10 | 63.3 | 51.6 | 66.4 | DCO, osc |
| band overlap over codes 128 to 895 (%) | at least 10 | 51.6 | 34.3 | 56.9 | DCO, osc |
| DAC room left for drift (%) | at least 0 | -17.8 | -13.3 | -14.1 | DCO, osc (missed) |
| DAC step error 5 ns after a step (%) | | 0.019 | 0.123 | 0.010 | DCO, osc |
| DCO power at 1200 MHz (mW) | | 1.25 | 1.15 | 1.43 | DCO, osc |
| TDC step (ps) | at most 35 | 17.58 | 22.57 | 13.25 | TDC, tdc |
| TDC DNL, before trim (LSB) | under 1 | 0.30 | 0.30 (0.32 worst of 20 mismatch samples) | 0.33 | TDC, tdc, from crossing times |
| TDC missing codes | 0 | 0 | 0 (20 samples) | 0 | TDC, tdc |
| TDC conversions off the crossing times | 0 | 0 | 2 (up to 19 of 26 over the samples) | 0 | TDC, tdc (missed at ss) |
| TDC dither step (ps) | | 4.17 | 7.27 | 2.11 | TDC, tdc |
| TDC power, a conversion every 10 ns (mW) | | 1.61 | 1.53 | 1.79 | TDC, tdc |
| divider count errors, word changing every cycle | 0 | 0 | 0 | 0 | divider, div |
| divider highest clean input (MHz) | at least 1500 | 2400 | 2000 | 2800 | divider, div |
| output buffer power at 1.2 GHz (mW) | | 0.69 | 0.63 | 0.75 | out_buf, div |
| loop reaches and holds lock | at least 1 | 1 | 1 | 0 | settling run: DCO, divider and TDC as fitted stand-ins, loop (missed at ff) |
| phase error in lock, last 20 cycles (% of T) | at most 10 | 0.63 | 1.20 | 2.04 | settling run, loop |
| cycles counted less the modulus words | 0 | 0 | 0 | 0 | transistor run, every block on transistors, loop |
| correction of the right sign | 1 | 1 | 0 | 0 | transistor run, loop (missed at ss and ff) |
| captured codes off the waveform interval | 0 | 0 | 0 | 1 | transistor run, loop (missed at ff) |
| analog power at 1.2 GHz (mW) | at most 14 | 4.67 | 4.19 | 5.35 | transistor run, loop |
| logic outputs unknown after reset | 0 | 0 | | | RTL in Icarus, logic |

Every figure above comes from `signoff run signoff/barley.toml` in CI unless
the run column says otherwise. "Transistors" means the xschem schematics with
junction areas and estimated wire loads (no cell is drawn yet). "Stand-ins"
means the behavioural models in `spice/behav`, fitted to the block benches at
that corner. What is not met yet, and every part not built yet, is listed in
`signoff/pending`, which CI prints.

## Closed loop on transistors

The whole loop on transistors costs about 54 CPU-s a reference cycle, almost
all of it in the TDC (a 12-cycle development run of the loop bench at tt,
schematic, with the DCO as a stand-in), so 150 cycles would take about
2.3 CPU-hours a corner.
The loop bench therefore uses two runs at every corner, as the specification
allows where the whole run takes over 30 minutes. The settling run has the
DCO, divider and TDC as stand-ins fitted to their benches at that corner
(bias and buffers on transistors) and runs 150 reference cycles from a phase
error of a quarter period. The transistor run has every analog block on
transistors, starts in lock with a small phase step, and runs ten reference
cycles. Each figure names its run in `doc/notes/loop-two-runs.rst`.

## Tools

The project needs these tools, as installed on the `chip` machines:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only its last line `SIGNOFF PASS` is signed off |
| ngspice 45 with `d_cosim` and Icarus (`ivlng`) | benches and the closed loop |
| xschem | leaf-cell netlists |
| Icarus Verilog 13 | logic tests, and the logic inside ngspice |
| Python 3.11 with numpy and pytest | bench scripts and measurement tests |
| sky130A under `$PDK_ROOT` | device models and standard cells |

## Commands

The main job, the closed loop at the typical corner:

    make loop

The tests, as CI runs them (netlists, logic, measurement tests, then
`signoff run signoff/barley.toml` whole and the pending list):

    make check

Both install the Python packages they need. `.ci/run` calls `make check`.

CI took about 80 minutes of wall time on 8 cores for its whole run of the
tree just before the last configuration changes,
against an aim of 30 minutes. The loop bench is the longest path, at about
40 CPU-minutes a corner (its transistor run alone takes 21 to 29), and the
oscillator bench takes 16 to 22 CPU-minutes a corner. The TDC bench takes
about 5 CPU-minutes a sample, against the 2 planned, and runs 23 times.

## Layout

| Folder | Contents |
|---|---|
| xschem | leaf-cell schematics and their generators (`xschem/gen`) |
| spice | upper levels (`dco`, `divider`, `tdc`, `pll_analog`) and the stand-ins (`spice/behav`) |
| rtl | logic |
| benches | bench scripts, measurement code (`benches/meas`), the d_cosim wrapper |
| signoff | configuration, copy of the locked limits, pending list |
| doc | blocks and ports, registers, design review, design notes |
| tests | measurement and logic tests, test cases, fixtures |
