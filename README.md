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

The figures below come from the `signoff run signoff/ravslice.toml` that `.ci/run` made on
a clean clone of commit 670973b, with the slice simulated from its leaves' xschem
netlists, the control as the kit's cells, and every conversion, level and overdrive run
at the code that its own trim returned (code 1 at every corner). The `slice_decision`
row comes from the `signoff run signoff/slice.toml` of the same CI run, on the drawn and
extracted slice. The first ended SIGNOFF OPEN and the second SIGNOFF PASS. The CI run of
commit 7b3b56e, after the output wiring change in the drawn slice, repeated both with the
same verdicts and the same figures. Rows that are missed stand in `signoff/pending` with
their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt | 0 wrong codes | 0 | | | | met |
| function | 0 wrong codes | 0 | 3 | 1 | 0 | missed |
| levels | 7 mV or less | 1.69 | 6.19 | 2.06 | 3.56 | met |
| offset_sigma | 2.5 mV or less, 40 seeds | 0.88 | 0.88 | 1.42 | | met |
| overdrive | 0 wrong decisions | 0 | 1 | 0 | 0 | missed |
| wakeup | 50 ns or less | 38.0 | 38.2 | 38.2 | 37.9 | met |
| pd_current | 2 µA or less | 0.047 | 0.046 | 0.054 | 0.107 | met |
| power | 12 mW or less | 11.93 | | | | met |
| cmfb_phase_margin | 45 deg or more | 67.0 | 71.5 | 68.7 | 63.5 | met |
| autozero_phase_margin | 45 deg or more | 69.6 | 71.7 | 77.6 | 76.8 | met |
| startup | 50 ns or less | 12.40 | 16.74 | 13.67 | 9.89 | met |
| sizing_crossover_low | 44 to 46 mV | 44.42 | | | | met (calculation) |
| sizing_crossover_high | 79 to 81 mV | 80.00 | | | | met (calculation) |
| slice_decision (drawn slice, extracted) | 0 wrong or late decisions | 0 | 0 | 0 | 0 | met |
| overdrive_250 (stretch) | 0 wrong decisions | | 7 | 2 | | missed |
| wakeup_25 (stretch) | 25 ns or less | 38.0 | 38.2 | 38.2 | 37.9 | missed |

Levels are in mV from the ideal tap, phase margins in degrees, wake-up and start-up in
ns, pd_current in µA and power in mW. The offset sigma is taken over the `vos_mv` values
of the 40 seeds at each corner; `offset` runs at tt, ss_cold and ss_hot only. The
overdrive errors count every wrong decision of every slice in the pattern; the 5 mV
slice's own were 0 at every corner at both 200 and 250 MS/s.
The model, logic and flow rows (model_levels, logic_bench, logic_reset and the five flow
rows) are not built in this release and are listed as pending.

Power is 0.6 % under its limit. The levels figure at ss_cold, 6.19 mV, is close to its
limit: one slice's mean offset over the 40 seeds is +2.9 mV there, against -0.3 mV at tt
and -1.0 mV at ss_hot (`offset` bench in the same run), and its cause is still open
(design notes, "Wrong codes at ss_cold and ss_hot").

The `startup` bench was also run once on two broken copies (`signoff sim` at tt, before
the macro benches returned to the slice's schematic): with PD held high and with IREF
removed, both gave 1000 ns, so both fail the row.

![Input at the macro pin and the code while VALID is high, tt, from make demo](doc/conversion.png)

## Sampling window

gm1 integrates VIN against its tap from the input switch closing, shortly after the CCLK
rise, to the strobe, shortly after the CCLK fall. VIN must therefore be settled over that
whole window. The control makes CCLK from CLK through its clock gate and a clkbuf_16, so
the window, measured from the macro's CLK, moves with the corner. The table gives it from
the `window` bench at the four corners, run as `make window` runs it (one slice of seven
from the leaves' netlists with the extracted phase wiring, the control as the kit's
cells, 200 MS/s, top code), on this release's design.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CLK rise to input switch closing | 1.51 ns | 2.17 ns | 2.02 ns | 1.29 ns |
| CLK fall to strobe | 1.06 ns | 1.48 ns | 1.47 ns | 0.87 ns |
| CCLK fall to strobe | 0.34 ns | 0.51 ns | 0.46 ns | 0.29 ns |
| CCLK fall to input switch opening | 0.64 ns | 0.92 ns | 0.86 ns | 0.56 ns |
| input switch closing to strobe | 2.05 ns | 1.81 ns | 1.95 ns | 2.09 ns |
| non-overlap, tap to input switch | 202 ps | 264 ps | 261 ps | 198 ps |
| non-overlap, input to tap switch | 200 ps | 267 ps | 254 ps | 199 ps |
| equalise | 0.43 ns | 0.59 ns | 0.57 ns | 0.39 ns |
| auto-zero | 1.70 ns | 1.50 ns | 1.39 ns | 1.86 ns |

The bench fails when an edge is missing, when the two switch pairs overlap or leave less
than 80 ps between them, when the input switch is closed across the CCLK fall or the
strobe comes before it, when the amplify phase is shorter than 1.5 ns, or when
equalisation and auto-zero come out of order. Every figure above is judged and passed.

The benches change VIN 1 ns or more after the CCLK fall, inside auto-zero. `conv` and
`power` change it 2.2 ns after the CLK fall, and `conv` prints the gap that it sees
(1.12 to 1.65 ns after the CCLK fall over the four corners in the run above) and fails
below 0.9 ns. The core benches (`levels`, `overdrive`, `offset` and the trim) drive CCLK
from their clock through one clkbuf_16 without the control's clock gate and change VIN
1.7 ns after their clock falls; their own gap was not measured. `slice_decision` changes
VIN 1.2 ns after its clock falls, sooner after the strobe than the other benches.

## The drawn slice

![The drawn slice, rotated: input and tap switch drivers at the left end, then the input switches; auto-zero, equalise and strobe drivers at the right end](doc/slice_layout.png)

`layout/slice.tcl` draws one slice in Magic from the kit's device generators and wires it
from the connectivity of the slice's LVS netlist, so a change of a leaf schematic is drawn
again by `make all`. The floorplan is one column from the input switches through the gm1
and gm2 pairs, the hold capacitors, the loads, the CMFB, the follower and the latch to the
phase drivers. The drivers of the input and tap switches sit below the input switches,
at the foot of the column, so that their lines stay short; the equalise, auto-zero and
strobe drivers sit above the latch, so that nothing that switches after the strobe lies
between the preamplifier's outputs and the latch (design notes, "Active power over its
limit after the phase wiring"). The capacitor rows start right of the preamplifier's
pins, so the output risers run beside them, and the fingers on the outputs turn so that
abutting fingers share a net (design notes, "Output wiring shortened"). The gm1 and gm2
pairs are common-centroid with dummies at both ends, the two hold capacitors sit side by
side, and the PMOS loads are interdigitated. VIN, VREF, CCLK, PD, VBN, VBP, VBC, Q and the
supplies are labelled on metal at the slice's edges, so seven slices abut at one pitch. The plot is written by `make layout-snapshot`
(`layout/snapshot.py`, KLayout), because Magic without a display draws only contacts.

`signoff run signoff/slice.toml` on this release's layout (in the CI run of commit 7b3b56e)
ended SIGNOFF PASS:

| check | result |
|---|---|
| DRC (KLayout deck of the kit) | pass |
| LVS (netgen, against the leaves' LVS netlists) | pass |
| extraction | wire capacitance only (parasitics "c") |
| area | 18612 µm² (46.30 × 401.99 µm) |
| slice_decision, extracted, 4 corners | 0 wrong or late decisions at each |
| planted circuit fault `latch_coupling_enable` | caught by `slice_decision` |
| planted layout fault `slice_mim_via` | caught by LVS |

The circuit fault swaps the enables of the latch's coupling tri-states in the latch's
schematic generator. It was aimed at the macro's `conv` run in the first release and now
at `slice_decision`, which is the shortest bench that sees the storage latch. The layout
fault leaves out the via3 of the metal4 pin stack, which opens every MIM capacitor.

The extracted slice is not yet used by the macro's benches. A sign-off run with it in
all seven positions (before the output routing fix) gave an offset sigma of about
4.5 mV at tt, seven wrong decisions in the overdrive pattern at tt and level searches
that left their brackets, and its `conv` runs passed their 30 minute limit at every
corner. On this release's layout, 96 mismatch seeds on the extracted slice at tt
(`signoff sim offset --samples 96` with the slice listed by its layout in a scratch copy
of `signoff/ravslice.toml`) give an offset sigma of 2.55 mV, against the 2.5 mV limit
and 0.88 mV over 40 seeds on the schematic. The preamplifier's auto-zero and amplify
phases do not settle with the drawn output wiring (design notes, "Extracted offset limited
by the preamplifier's settling"). The `overdrive` bench on the extraction of an earlier
layout (commit 9083b6a) gave 0 wrong decisions at tt, and took 386 s against 264 s on the
schematic. The remaining steps are in `signoff/pending` under `slice_layout`.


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
| `make crossings` | the shortest benches at the crossings of supply, temperature and passives, from `crossings/crossings.toml`; figures in `doc/crossings.rst` |

## Run time

Time of each bench at tt in the CI run of this release's design (`.ci/run` on a clean
clone of commit d210ddf, with an empty HOME, on a machine with 8 cores that ran one ngspice
thread a simulation), as the Tcl benches print it. Each figure is the wall time of one run
while the other corners ran beside it, which is close to its CPU time. The plain decks
(`pd`, `loops`, `slice_decision`) and `offset` print no time of their own.

| bench | runs at tt | time at tt | of which trim | corners |
|---|---|---|---|---|
| conv | 1 | 17.7 min | 2.5 min | 4 |
| levels | 1 | 8.9 min | 2.5 min | 4 |
| overdrive | 1 | 4.4 min | 2.5 min | 4, and 2 at 250 MS/s |
| power | 1 | 6.1 min | | tt |
| startup | 1 | 1.1 min | | 4 |
| offset | 40 seeds | not printed | | 3 |
| pd, loops | 1 | not printed | | 4 |
| sizing | 1 | not printed | | none |
| slice_decision (drawn slice) | 1 | not printed | | 4 |

`.ci/run` printed `ci: wall time 27 min 8 s, CPU time 182.8 min`, within the 200
CPU-minutes that CI may use; on a machine with 2 cores that is at least 92 minutes. It
ended with the macro's SIGNOFF OPEN and the slice's SIGNOFF PASS. The previous CI run, of
commit e715411 before the phase drivers moved, printed 240.8 CPU-minutes. A later CI run,
of commit 95dbc97 (the same decks, one constant moved), printed
`ci: wall time 27 min 41 s, CPU time 188.0 min` with the same verdicts and figures. The CI
run of commit 670973b, after the equalise fix, printed `ci: wall time 29 min 21 s, CPU time
171.9 min` on the same machine while other simulations shared it, with the same verdicts
and the figures of the results table. The CI run of commit 7b3b56e, with the shorter
output wiring in the drawn slice, printed `ci: wall time 25 min 6 s, CPU time 176.2 min`
with the same verdicts and figures, and the CI run of commit 45c0df0 (the finger-turn
search shared, the same geometry) printed `ci: wall time 22 min 7 s, CPU time 158.6 min`
with the same verdicts and figures. The `window`
and `preamp_memory` benches carry no row, so `signoff run` does not run them;
`make window` and `make preamp-memory` do.

The transients of `conv`, `levels`, `overdrive`, `offset`, the trim, `power` and `startup`
take a 200 ps step, which also caps ngspice's internal step, and leave the latch and
phase edges to the step control. Each of these benches was run once at tt with a 20 ps
step beside the same run at 200 ps (`signoff sim` of each bench on the design of commit
2c8e6b0, slice schematic, the step changed in a scratch copy). The two sets ran at the
same time on 8 cores with other simulations, so their times are not compared here.

| bench | 200 ps step | 20 ps step |
|---|---|---|
| conv | 0 wrong codes, valid 38.007 ns after PD | 0 wrong codes, 38.009 ns |
| levels | worst 1.69 mV (tap 4) | worst 1.31 mV (tap 3), one search non-monotone |
| overdrive, 200 and 250 MS/s | 0 and 0 wrong decisions | 0 and 0 |
| power | 11.931 mW | 11.947 mW |
| startup | 12.40 ns | 12.25 ns |
| offset, 8 seeds | 1.20 mV | 1.23 mV |

Every level moved by 0.38 mV or less and every verdict is the same. `window` already
takes 20 ps, and `slice_decision` was compared once on the drawn slice (its deck says
so); `pd`, `loops` and `sizing` take no transient step.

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
