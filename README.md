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

This release draws the comparator slice in Magic and signs it off on its own: DRC, LVS,
extraction and the drawn slice's decision row. It adds the trim procedure, which every
conversion, level and overdrive run now performs before it measures. The macro's benches
still simulate the slice from its leaves' xschem netlists, because the extracted slice
missed rows that the schematic meets and made the whole-macro runs too slow for CI (see
"The drawn slice" below and the design notes). The control is synthesised onto
sky130_fd_sc_hd and simulated as the kit's cells.

## Results

RESULTS_TABLE

## Sampling window

WINDOW_TABLE

## The drawn slice

![The drawn slice, rotated: input switches on the left, phase drivers on the right](doc/slice_layout.png)

`layout/slice.tcl` draws one slice in Magic from the kit's device generators and wires it
from the connectivity of the slice's LVS netlist, so a change of a leaf schematic is drawn
again by `make all`. The floorplan is one column from the input switches through the gm1
and gm2 pairs, the hold capacitors, the loads, the CMFB, the follower and the latch to the
phase drivers. The gm1 and gm2 pairs are common-centroid with dummies at both ends, the
two hold capacitors sit side by side, and the PMOS loads are interdigitated. VIN, VREF,
CCLK, PD, VBN, VBP, VBC, Q and the supplies are labelled on metal at the slice's edges,
so seven slices abut at one pitch. The plot is written by `make layout-snapshot`
(`layout/snapshot.py`, KLayout), because Magic without a display draws only contacts.

SLICE_FIGURES

The extracted slice is not yet used by the macro's benches. A sign-off run with it in
all seven positions (before the output routing fix) gave an offset sigma of about
4.5 mV at tt, seven wrong decisions in the overdrive pattern at tt and level searches
that left their brackets, and its `conv` runs passed their 30 minute limit at every
corner. The outputs now couple 12 fF instead of 33 fF, and eight mismatch seeds on the
extracted slice give 1.31 mV at tt (`signoff sim signoff/ravslice.toml offset --samples 8`
with the slice listed by its layout). The remaining steps are in `signoff/pending`
under `slice_layout`.


## Trim

The bias code sets every slice's current, I(code) = (14 + code)/21 of the top current.
`scripts/trim.tcl` walks the code down from 7. At each code it runs the overdrive pattern
at 200 MS/s, a 5 mV step after an opposite full-scale sample of each sign at every tap,
and it stops at the first code that makes a wrong decision. It returns the code above the
last one that passed, so the macro keeps one code of margin, and never more than 7. When
no code passes it returns 7 and says so. It prints the pass vector, for example
`7 pass, 6 pass, ..., 0 pass; code 1 taken`. The `conv`, `levels` and `overdrive` benches
run the trim themselves and measure at the code that it returns.

The trim runs each tap in its own deck with one slice, which makes it fast but blind to
the other six slices on the same VIN. On the extracted slice at tt it returned code 1,
at which the whole core then made seven wrong decisions (design notes, "Trim passes codes
that fail in the whole core").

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
plot in `doc/conversion.png` was written by `make demo` on the first release's design and
has not been made again for this one.

`make check` builds everything from source, runs the project's own tests
(`tests/run.tcl`), then runs `signoff run` whole on each configuration in `signoff/`.
`.ci/run` installs the Debian packages that the build uses, calls `make check`, and
prints the wall time and the CPU time of everything that it ran.

Other targets serve the design work and are not run by CI:

| target | what it runs |
|---|---|
| `make window` | the `window` bench at the four corners, for the sampling window table |
| `make preamp-memory` | the preamplifier's switch and memory bench at the four corners |
| `make layout` | draws the slice into `build/layout/slice.gds` (also part of `make all`) |
| `make layout-snapshot` | writes `doc/slice_layout.png` from the drawn slice |
| `make crossings` | the shortest benches at the crossings of supply, temperature and passives, from `crossings/crossings.toml` |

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
| `layout/` | the slice's Magic script and its snapshot script |
| `crossings/` | the configuration of the crossing corners |
| `spice/` | the slice and the macro, hand-written above the leaves |
| `rtl/` | the conversion control in SystemVerilog |
| `benches/` | ngspice decks and Tcl command benches, one for each bench of the two configurations |
| `scripts/` | synthesis, netlist conversion, ngspice session, scoring, sizing, schematic generators, demo |
| `signoff/` | the macro's and the drawn slice's configurations, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | design review, design notes and plots |

The schematics `blocks/preamp.sch`, `blocks/latch.sch` and `blocks/phases.sch` are
written by the scripts of the same name in `scripts/schematics/`. Change the script and
rerun it (`tclsh scripts/schematics/latch.tcl blocks/latch.sch`).
