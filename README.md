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

RESULTS_TABLE

Every figure above comes from `signoff run signoff/barley.toml` in CI unless
the run column says otherwise. "Transistors" means the xschem schematics with
junction areas and estimated wire loads (no cell is drawn yet). "Stand-ins"
means the behavioural models in `spice/behav`, fitted to the block benches at
that corner. What is not met yet, and every part not built yet, is listed in
`signoff/pending`, which CI prints.

## Closed loop on transistors

The whole loop on transistors costs about 54 CPU-s a reference cycle, almost
all of it in the TDC, so 150 cycles would take about 2.3 CPU-hours a corner.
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
CI_TIME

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
