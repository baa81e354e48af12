# ravslice

ravslice is a 3-bit, 200 MS/s flash quantizer hard macro on SKY130 for the burst-mode
receiver of a PON chip. It runs from one 1.7 to 1.9 V supply at -40 to 85 C. A
res_high_po ladder sets seven thresholds from 0.82 V to 0.98 V (20 mV LSB). Each threshold
feeds one comparator slice: an offset-cancelled cascoded NMOS preamplifier, a
source-follower buffer and a double-tail latch with a storage latch behind it. A
binary-weighted bias mirror sets every slice's current from the bias code, and the
conversion control turns the thermometer bits into a registered 3-bit code with a valid
flag. The preamplifier auto-zeroes while the latch resolves, so every sample starts from
a nulled preamplifier.

```
 VREFH ─┬─────────────────────────────────────────────┐
      ladder  tap1..tap7 ──► slice1 ... slice7 ──► thermometer[7:1] ──► control ──► CODE[2:0], VALID
 VREFL ─┘                      ▲    ▲       ▲                              ▲  │
 VIN (200 Ω, 100 ps) ──────────┘    │       └──── CCLK ◄───────────────────┘  │  CLK, PD
 IREF, BIAS[2:0], PD ──► bias ── VBN, VBP, VBC (all slices)           PD ◄────┘
 slice = preamp ─► follower ─► latch, with phases (local non-overlapping driver)
```

This release is the first cut in transistors. Every analog block is a schematic on the
kit's devices, the control is synthesised onto sky130_fd_sc_hd and simulated as the
kit's cells, and nothing is drawn yet.

## Results

The figures below come from the schematic netlists of the leaf blocks, with the control
simulated as the kit's cells. They were made by one `signoff run signoff/ravslice.toml` on
this release's design, with the benches at bias code 7, because the trim procedure is
not built yet. Nothing is drawn or extracted yet. The run ended SIGNOFF OPEN, and the
rows that it missed are listed in `signoff/pending` with the reason for each.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| function_tt | 0 wrong codes | 0 | | met |
| function | 0 wrong codes | 0 | 38 at ss_cold, 4 at ss_hot | missed |
| levels | 7 mV or less | 1.31 mV | no value at ss_cold, 4.31 mV at ss_hot | missed |
| offset_sigma | 2.5 mV or less, 40 seeds | 0.63 mV | no value for 5 seeds at ss_cold, 1.23 mV at ss_hot | missed |
| overdrive | 0 wrong decisions | 0 | 3 at ss_cold | missed |
| wakeup | 50 ns or less | 34.2 ns | no valid first code at ss_cold | missed |
| pd_current | 2 µA or less | 0.11 µA | 10.3 µA at ff_hot | missed |
| power | 12 mW or less, tt only | 6.28 mW | | met |
| cmfb_phase_margin | 45 deg or more | 63.6 deg | 62.8 deg at ss_cold | met |
| autozero_phase_margin | 45 deg or more | 71.9 deg | 71.9 deg at tt | met |
| startup | 50 ns or less | 7.31 ns | 14.67 ns at ss_cold | met |
| sizing_crossover_low | 44 to 46 mV | 44.42 mV | calculation | met |
| sizing_crossover_high | 79 to 81 mV | 80.00 mV | calculation | met |
| overdrive_250 (stretch) | 0 wrong decisions, ss only | | 4 at ss_cold, 0 at ss_hot | missed |
| wakeup_25 (stretch) | 25 ns or less | 34.2 ns | no valid first code at ss_cold | missed |

The offset sigma of the tt and ss_hot corners is taken over the `vos_mv` values that the
40 seeds printed in that run. The model, logic and flow rows (model_levels, logic_bench,
logic_reset and the five flow rows) are not built in this release and are listed as
pending.

![Input at the macro pin and the code while VALID is high, tt, from make demo](doc/conversion.png)

At ss, -40 C and 1.7 V every decision row is missed. A run of the analog core at that
corner (not kept in the project) shows the gm1 tail at 0.16 to 0.19 V and the middle
slice's follower output at 0.41 V, below the latch's 0.52 V floor, as the design notes
describe. In power-down at ff,
85 C, an operating-point run of the pd deck (not kept in the project) puts most of the
10.3 µA in the phase drivers and the latches, which have no power-down switch. Both are
the next release's work.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for the analog core and the control |
| VIN | in | 0.82 to 0.98 V | driven through 200 Ω with 100 ps edges in every bench |
| VREFH, VREFL | in | 0.98 V, 0.82 V | ladder ends; their current is not counted in power-down |
| IREF | in | 20 µA sunk | into the bias diode, which keeps its path to VSS in power-down |
| CLK | in | 200 MHz, 50 % duty | may keep running in power-down |
| PD | in | 1 is power-down | asynchronous |
| BIAS2, BIAS1, BIAS0 | in | static | bias code, I(code) = (14 + code)/21 of the top current |
| CODE2, CODE1, CODE0, VALID | out | | registered on the rising CLK edge, all 0 while not valid |

The macro is the subcircuit `ravslice` in `spice/ravslice.spice`, with the ports in the
order of the table.

## Getting started

You need the tools of the machine that this project was built on: ngspice 45, xschem,
Yosys with read_slang, Icarus Verilog, tclsh with tcllib, gnuplot, the SKY130 kit in
`$PDK_ROOT`, and the sign-off command `signoff`, which judges the built design against the
specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every check that failed is on the pending list in `signoff/pending`, which
`make check` prints before the run.

On a fresh machine, run one of these two commands from the project's root:

```
make demo
make check
```

`make demo` builds the netlists and the control, simulates the whole macro converting at
typical from power-down, prints every valid code that it produced beside the expected
code, and writes `build/demo/conversion.png` with the input and the output code. The
plot in `doc/conversion.png` was written by `make demo` on this release's design.

`make check` builds everything from source, runs the project's own tests
(`tests/run.tcl`), then runs `signoff run` whole on each configuration in `signoff/`.
`.ci/run` installs the Debian packages that the build uses and calls `make check`.

## Run time

CPU time of each bench at tt, from the same run, on a machine with 8 cores that ran one
ngspice thread a simulation:

| bench | runs at tt | CPU time at tt | corners |
|---|---|---|---|
| conv | 1 | 12.4 min | 4 |
| levels | 1 | 5.4 min | 4 |
| overdrive | 1 | 1.7 min | 4, and 2 at 250 MS/s |
| offset | 40 seeds | 28 s a seed, 18.7 min | 3 |
| pd | 1 | 2.4 min | 4 |
| power | 1 | 4.6 min | tt |
| startup | 1 | 31 s | 4 |
| loops | 1 | 1 s | 4 |
| sizing | 1 | under 1 s | none |

`.ci/run` on a clean clone, with an empty HOME, took 34 min 55 s of wall time on 8 cores
and 159 CPU-minutes. The spec check took 24.5 min of it and the planted fault, which
repeats the `conv` run at tt on a patched copy, took 10.4 min. The four corners together
cost about 140 CPU-minutes of simulation, against the 220 that the plan budgets.

## Folders

| folder | contents |
|---|---|
| `blocks/` | leaf schematics: ladder, preamp, follower, latch, phases, bias |
| `spice/` | the slice and the macro, hand-written above the leaves |
| `rtl/` | the conversion control in SystemVerilog |
| `benches/` | ngspice decks and Tcl command benches, one for each bench of `signoff/ravslice.toml` |
| `scripts/` | synthesis, netlist conversion, ngspice session, scoring, sizing, schematic generators, demo |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | design review, design notes and plots |

The schematics `blocks/latch.sch` and `blocks/phases.sch` are written by
`scripts/schematics/latch.tcl` and `scripts/schematics/phases.tcl`. Change the script and
rerun it (`tclsh scripts/schematics/latch.tcl blocks/latch.sch`).
