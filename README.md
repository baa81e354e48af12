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

The macro is complete as IP: the transistor-level macro with its trim, a real-number
SystemVerilog model whose parameters come from block runs at each corner, the control with
its self-checking bench and the stock OpenROAD flow, and the datasheet, `doc/datasheet.rst`,
which is the place to start if you integrate the macro. In this release the preamplifier
is sized by its own constant-total-transconductance split at the drawn capacitances, and
the comparator slice is redrawn compact by four Tcl scripts that place and wire by
coordinates. The drawn slice is signed off on its own (DRC, LVS, extraction and its
decision row), and the leaf schematics carry its extracted wire, so the macro's benches,
which still simulate the slice from its leaves' xschem netlists, see the drawn wiring. The
control is synthesised onto sky130_fd_sc_hd and simulated as the kit's cells.

## Results

The figures below come from the `signoff run signoff/ravslice.toml` that `.ci/run` made on
a clean clone of commit b678a72, with the slice simulated from its leaves' xschem netlists
(which carry the drawn slice's extracted wire loads), the control as the kit's cells, and
every conversion, level and overdrive run at the code that its own trim returned (code 1
at every corner). The `slice_decision` row comes from the `signoff run signoff/slice.toml`
of the same CI run, on the drawn and extracted slice. Both ended SIGNOFF PASS. The
datasheet, `doc/datasheet.rst`, gives the figures with the plots.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt | 0 wrong codes | 0 | | | | met |
| function | 0 wrong codes | 0 | 0 | 0 | 0 | met |
| levels | 7 mV or less | 2.06 | 2.81 | 2.81 | 2.81 | met |
| offset_sigma | 2.5 mV or less, 40 seeds | 1.26 | 1.38 | 1.58 | | met |
| overdrive | 0 wrong decisions | 0 | 0 | 0 | 0 | met |
| wakeup | 50 ns or less | 38.1 | 38.3 | 38.3 | 37.9 | met |
| pd_current | 2 µA or less | 0.047 | 0.046 | 0.052 | 0.098 | met |
| power | 12 mW or less | 10.72 | | | | met |
| model_levels (model against transistors, code 7) | 2 mV or less | 1.55 | 1.55 | 1.55 | 1.73 | met |
| cmfb_phase_margin | 45 deg or more | 50.8 | 54.6 | 51.5 | 48.4 | met |
| autozero_phase_margin | 45 deg or more | 73.8 | 75.9 | 78.1 | 78.5 | met |
| startup | 50 ns or less | 25.9 | 30.5 | 23.8 | 22.5 | met |
| logic_bench (Icarus) | 0 failures | 0 | | | | met |
| logic_reset (Icarus, RTL and gates) | 0 unknown outputs | 0 | | | | met |
| flow_violations (OpenROAD) | 0 | 0 | | | | met |
| flow_setup_slow, flow_hold_slow | 0 ns or more | 0.049, 0.274 | | | | met |
| flow_setup_fast, flow_hold_fast | 0 ns or more | 0.876, 0.121 | | | | met |
| sizing_crossover_low | 44 to 46 mV | 44.42 | | | | met (calculation) |
| sizing_crossover_high | 79 to 81 mV | 80.00 | | | | met (calculation) |
| ladder_taps (the project's own row) | 1 mV or less | 0.40 | 0.36 | 0.35 | 0.46 | met |
| gm_split (the project's own row) | 20 % or less | 16.3 | | | | met |
| slice_decision (drawn slice, extracted) | 0 wrong or late decisions | 0 | 0 | 0 | 0 | met |
| overdrive_250 (stretch) | 0 wrong decisions | | 0 | 0 | | met |
| wakeup_25 (stretch) | 25 ns or less | 38.1 | 38.3 | 38.3 | 37.9 | missed |

Levels are in mV from the ideal tap, phase margins in degrees, wake-up and start-up in
ns, pd_current in µA, power in mW and gm_split in percent. The offset sigma is taken over
the `vos_mv` values of the 40 seeds at each corner; `offset` runs at tt, ss_cold and ss_hot
only. The overdrive errors count every wrong decision of every slice in the pattern. The
flow rows are taken at the flow's own slow and fast corners. All five planted faults were
caught in the same run: `logic_bubble_padding` by logic_bench, `ladder_segment_width` by
ladder_taps, `follower_old_current` by gm_split, `latch_coupling_enable` by
slice_decision and `preamp_hold_plate` by LVS.

`gm_split` compares the built gm1, gm2 and gm3 at tt and code 7 with the sizing script's
split at the drawn capacitances (0.957, 0.965 and 0.213 mS built, 0.823, 1.117 and
0.196 mS from the script at Cp1 90 fF, Coc 141 fF, CLatch 41 fF and M 5.7 from the
1.72 ns auto-zero at ss_hot). On the slice
extracted in all seven positions, `signoff sim` with the slice listed by its layout (a
scratch copy of the configuration, commit 02dc461) gave an offset sigma of 1.49, 1.75 and
2.07 mV at tt, ss_cold and ss_hot over 40 seeds, and no wrong decision in the overdrive
pattern at tt, ss_cold and ss_hot at 200 and 250 MS/s (design notes, "The compact slice on
its extraction"). The macro's benches do not yet run on the extraction; that stands in
`signoff/pending` under `slice_layout`.

The `startup` bench was run once on two broken copies of the third release (`signoff sim`
at tt): with PD held high and with IREF removed, both gave 1000 ns, so both fail the row.

![Input at the macro pin and the code while VALID is high, tt, slice schematic, from make demo on commit c65cf78](doc/conversion.png)

## Sampling window

gm1 integrates VIN against its tap from the input switch closing, shortly after the CCLK
rise, to the strobe, shortly after the CCLK fall. VIN must therefore be settled over that
whole window. The control makes CCLK from CLK through its clock gate and a clkbuf_16, so
the window, measured from the macro's CLK, moves with the corner. The table gives it from
the `window` bench at the four corners, run as `make window` runs it (one slice of seven
from the leaves' netlists with the drawn slice's extracted wire loads, the control as the
kit's cells, 200 MS/s, top code), on commit c94e078.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CLK rise to input switch closing | 1.15 ns | 1.63 ns | 1.55 ns | 0.98 ns |
| CLK fall to strobe | 0.83 ns | 1.16 ns | 1.15 ns | 0.69 ns |
| CCLK fall to strobe | 0.22 ns | 0.32 ns | 0.30 ns | 0.20 ns |
| CCLK fall to input switch opening | 0.48 ns | 0.68 ns | 0.63 ns | 0.43 ns |
| input switch closing to strobe | 2.18 ns | 2.03 ns | 2.10 ns | 2.21 ns |
| non-overlap, tap to input switch | 154 ps | 201 ps | 201 ps | 154 ps |
| non-overlap, input to tap switch | 159 ps | 209 ps | 201 ps | 158 ps |
| equalise | 0.26 ns | 0.34 ns | 0.34 ns | 0.23 ns |
| equalise to auto-zero | 80 ps | 131 ps | 109 ps | 48 ps |
| auto-zero to tap switch opening | 65 ps | 79 ps | 93 ps | 37 ps |
| auto-zero | 1.92 ns | 1.76 ns | 1.72 ns | 2.01 ns |

The bench fails when an edge is missing, when the two switch pairs overlap or leave less
than 80 ps between them, when the input switch is closed across the CCLK fall or the
strobe comes before it, when the amplify phase is shorter than 1.5 ns, or when
equalisation and auto-zero come out of order. Every figure above is judged and passed.

Against CLK, VIN may start to move 1.3 ns or more after a CLK fall (the latest strobe is
1.16 ns after it, at ss_cold) and must have settled, its 100 ps edge and about 0.4 ns of
settling through 200 Ω included, by the input switch closing after the next CLK rise
(0.98 ns after it at the earliest, ff_hot). The benches change VIN 1 ns or more after the
CCLK fall, inside auto-zero. `conv` and `power` change it 2.2 ns after the CLK fall, and
`conv` prints the gap that it sees after the CCLK fall and fails below 0.9 ns. The core benches (`levels`, `overdrive`, `offset` and the trim) drive CCLK
from their clock through one clkbuf_16 without the control's clock gate and change VIN
1.7 ns after their clock falls; their own gap was not measured. `slice_decision` changes
VIN 1.2 ns after its clock falls, sooner after the strobe than the other benches.

## The drawn slice

![The drawn slice, upright: input and tap switch drivers at the bottom, then the preamplifier, the follower and latch, and the strobe, equalise and auto-zero drivers at the top](doc/slice_layout.png)

`layout/slice.tcl` stacks four blocks, each drawn by a Tcl script of its own from the
kit's device generators and wired by coordinates: the input and tap switch drivers
(`layout/phases.tcl`, block PI) at the bottom, the preamplifier core (`layout/preamp.tcl`)
above them, the follower and latch (`layout/latch.tcl`) above that, and the strobe,
equalise and auto-zero drivers (`layout/phases.tcl`, block PL) at the top. Device sizes
come from the leaves' LVS netlists, so a resize is drawn again by `make layout`; the
placement and the wires are the scripts' own. The slice is 64 µm wide and mirror-symmetric
about the line between the preamplifier's outputs: the gm1 pair is common-centroid with
dummies, the hold capacitors sit side by side under a grounded metal5 shield, and every
device on an output sits in one cluster around two short risers. The gm2 pair and the
loads are split by side rather than interleaved, because that kept about 1 fF off each
output, and their mismatch is stored by the auto-zero. The latch's input pair is a
cross-quad with dummies. The auto-zero and equalise lines reach the preamplifier from the
phase block above the latch through metal4 lanes at both edges of the slice, so they
cross both halves alike, and nothing that switches after the strobe lies between the
preamplifier's outputs and the latch. VIN, VBN, VBP and VBC run across the slice on metal3,
CCLK and PD run across it twice (under each phase block), and the macro joins the two
(`joined` in `signoff/slice.toml`). VREF enters at the bottom edge on metal4 and Q leaves
at the top edge, so seven slices abut at one pitch.

`make layout-report` extracts the slice and prints its wiring budgets. On this release's
layout it gives:

| budget | limit | drawn |
|---|---|---|
| wire on OUTP, OUTN | 15 fF | 19.9, 20.0 fF (missed) |
| OUTP less OUTN | 1 fF | 0.13 fF |
| switching lines onto GP against VREF | 0.2 fF | 0.168 fF (SHT) |
| switching lines onto OUTP against OUTN | 0.2 fF | 0.107 fF (EQB) |
| switching lines onto HP against HN | 0.05 fF | 0.003 fF (AZB) |
| phase wiring a slice | 400 fF | 516 fF (missed) |

About 14 fF of each output's 20 fF lies inside the device cells, and the lanes of the
four auto-zero and equalise lines carry about 200 fF of the phase wiring. Both misses are
in the design notes, "The compact slice". `make wire-loads` writes every net's extracted
wire into the leaf schematics (`scripts/wire_loads.tcl`, generated file
`scripts/schematics/wire_loads.tcl`), so the schematic benches see the drawn wiring.

`signoff run signoff/slice.toml` on this layout (in the CI run of commit b678a72) ended
SIGNOFF PASS:

| check | result |
|---|---|
| DRC (KLayout deck of the kit, and Magic's full rules) | pass |
| LVS (netgen, against the leaves' LVS netlists) | pass, CCLK and PD taken as joined by the level above |
| extraction | wire capacitance only (parasitics "c") |
| area | 8310 µm² (64.00 × 129.85 µm) |
| slice_decision, extracted, 4 corners | 0 wrong or late decisions at each |
| planted circuit fault `latch_coupling_enable` | caught by `slice_decision` |
| planted layout fault `preamp_hold_plate` | caught by LVS |

The circuit fault swaps the enables of the latch's coupling tri-states in the latch's
schematic generator, in its schematic and in the layout script alike, so the drawn slice
still matches its schematic and only the decisions show it. The layout fault leaves out
the shelf that drops the hold capacitors' bottom plates to VSS.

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
the other six slices' kickback on the same VIN. The `overdrive` bench then runs the
pattern on the whole core at the code that the trim returns; with the slice extracted in
all seven positions it made no wrong decision at tt, ss_cold and ss_hot (`signoff sim` on a
scratch copy of the configuration, commit 02dc461).

## The model

`model/ravslice_model.sv` is a real-number model of the macro around the control's own
RTL. Each transition level is its ladder tap plus the slice's systematic offset at the bias
code, plus a fixed-seed draw from `sigma_mv` (0.88 mV by default, the offset_sigma figure
at tt). A sample decides unknown until the bias lines have settled after PD falls, and the
control sets the latency and VALID. The model reads a parameter file of `tap`,
`offset_mv`, `settle_ns`, `sigma_mv`, `strobe_ns` and `store_ns` lines, and stops on any
line that it cannot read.

The `model` bench writes that file at its corner, with `sigma_mv 0`, from three block
runs: the ladder in DC, one slice at each tap at code 7, and the bias lines after PD falls
at codes 7 and 1. It then finds the model's seven levels in Icarus (`model/levels_tb.sv`),
searches the levels of the whole analog core at code 7 to 0.094 mV, and prints the largest
difference as `level_error_mv` (row model_levels, 2 mV). The model leaves out the shift of
about 1.5 to 1.8 mV that seven slices on one input give the end taps, which is most of
that difference.

`make dnl` ramps the model slowly from 0.80 to 1.00 V in 20 µV steps, with the tt
parameters of the model bench (`doc/dnl_parameters.txt`) and the default offset spread at
seed 1, and writes the code histogram with the DNL and INL of each code (`doc/dnl.png`,
`doc/dnl.txt`). Peak DNL is 0.165 LSB (code 1) and peak INL 0.114 LSB (code 6); these are
model figures.

The ladder has its own DC bench (`ladder`) and a row of the project's own, `ladder_taps`:
no tap more than 1 mV from 0.82 V + k x 20 mV at any corner. The planted fault
`ladder_segment_width` draws one segment at W 2.35 in place of 2.85. It moves the taps by
up to 3.9 mV, which the row catches, and it moves the model's levels at tt by 0.6 to
3.4 mV (model bench at tt on a patched copy, commit 7872da1).

## The control

`rtl/ctrl.sv` gates CLK into CCLK, sequences the wake-up, captures the thermometer on the
CLK fall and registers CODE and VALID on the rising edge two cycles after the sample. Each
captured bit takes the majority of itself and its two neighbours before the encoder, so a
single wrong bit with at least two right bits between it and the transition leaves the
code alone. The encoder reads the thermometer's 1-to-0 transition, and the captured word
is cleared until the first code is captured, so that only the majority and the encoder
lie in the half period from the CLK fall to the rise.

The `logic` bench (`benches/logic.tcl`, Icarus) runs the control inside the real-number
model with bench parameters (`benches/logic_model.txt`: no offset spread, a settling time
for each bias code and a few level shifts, not measurements). It releases PD at ten phases
of CLK, converts every code and inputs 2 mV either side of every level, forces one wrong
thermometer bit at every position of every code, asserts PD at ten phases in the middle of
a burst and wakes up again, and wakes up at every bias code. It checks the first CCLK and
VALID times, every code against its sample, the CCLK pulse width, and that nothing toggles
in power-down. Its reset test (`benches/logic_reset_tb.sv`) counts every output bit that
is unknown at any sample after PD first rises, on the RTL and on the synthesised netlist
with the kit's functional cell models. The planted fault `logic_bubble_padding` pads the
thermometer the wrong way round, and the logic_bench row catches it.

The `flow` bench (`scripts/flow.tcl`, `flow/`) runs the kit's stock OpenROAD flow on the
control for sky130hd, one thread, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners and a 5 % derate in `flow/ctrl.sdc`, and prints the routing and
design-rule violations and the setup and hold slack at both corners. The flow's own LVS
step is not run, because it fails as installed.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for the analog core and the control |
| VIN | in | 0.82 to 0.98 V | driven through 200 Ω with 100 ps edges in every bench |
| VREFH, VREFL | in | 0.98 V, 0.82 V | ladder ends; their current is not counted in power-down |
| IREF | in | 20 µA sunk | into the bias diode, which keeps its path to VSS in power-down |
| CLK | in | 200 MHz, 50 % duty | may keep running in power-down |
| PD | in | 1 is power-down | asynchronous; the control's only reset, so hold PD at 1 while VDD ramps up and until VDD is within its range: with PD at 0 at power-up, VALID can rise with a code that no sample made |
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
plot in `doc/conversion.png` was written by `make demo` on commit c65cf78 (trimmed code 1,
61 valid codes, none wrong, VALID 38.012 ns after PD). The spikes on VIN are the slices'
input switches kicking the 200 Ω source.

`make check` builds everything from source, runs the project's own tests
(`tests/run.tcl`), then runs `signoff run` whole on each configuration in `signoff/`.
`.ci/run` installs the Debian packages that the build uses, calls `make check`, and
prints the wall time and the CPU time of everything that it ran.

Other targets serve the design work and are not run by CI:

| target | what it runs |
|---|---|
| `make window` | the `window` bench at the four corners, for the sampling window table |
| `signoff sim signoff/ravslice.toml noise --corner tt` | the `.noise` estimate of the preamplifier's input noise |
| `make preamp-memory` | the preamplifier's switch and memory bench at the four corners |
| `make layout` | draws the slice into `build/layout/slice.gds` (also part of `make all`) |
| `make layout-report` | extracts the drawn slice and prints its wiring budgets |
| `make wire-loads` | writes every slice net's extracted wire into the leaf schematics (`scripts/schematics/wire_loads.tcl`), then rewrites the schematics |
| `make schematics` | rewrites `blocks/preamp.sch`, `follower.sch`, `latch.sch` and `phases.sch` from their generators |
| `make residual` | the injected-offset residual and the gain at the strobe at nominal devices, at tt, ss_cold and ss_hot |
| `make power-split` | the `power` bench at tt with a supply for each block, for the design notes |
| `make layout-snapshot` | writes `doc/slice_layout.png` from the drawn slice |
| `make crossings` | the shortest benches at the crossings of supply, temperature and passives, from `crossings/crossings.toml`; figures in `doc/crossings.rst` |
| `make dnl` | the model's slow ramp, code histogram, DNL and INL, and `doc/dnl.png` |
| `make power-codes` | the `power` bench at every bias code at tt, for the datasheet |
| `make datasheet-plots` | `doc/levels.png`, `doc/offset_histogram.png` and `doc/wakeup.png` from the folder of a sign-off run (`PLOT_SPEC`, `PLOT_RUN`) |

## Run time

Time of each bench at tt in the CI run of commit b678a72 (`.ci/run` on a clean clone, with
an empty HOME, on a machine with 8 cores that ran one ngspice thread a simulation and
nothing else), as the Tcl benches print it. Each figure is the wall time of one run while
the other corners ran beside it, which is close to its CPU time. The plain decks (`pd`,
`loops`, `ladder`, `slice_decision`), `offset` and `gm_split` print no time of their own.
Every command bench takes KLU with trapezoidal integration (design notes, "KLU with
trapezoidal integration").

| bench | runs at tt | time at tt | of which trim | corners |
|---|---|---|---|---|
| conv | 1 | 7.9 min | 1.5 min | 4 |
| levels | 1 | 4.8 min | 1.5 min | 4 |
| overdrive | 1 | 2.3 min | 1.3 min | 4, and 2 at 250 MS/s |
| power | 1 | 2.8 min | | tt |
| model | 1 | 4.0 min, of which 3.0 min the core's levels | | 4 |
| startup | 1 | 1.1 min | | 4 |
| offset | 40 seeds | not printed | | 3 |
| flow | 1 | about 1.5 min | | none |
| logic, sizing | 1 | under 1 s | | none |
| pd, loops, ladder, gm_split | 1 | not printed | | 4, and gm_split at tt |
| slice_decision (drawn slice) | 1 | not printed | | 4 |

`.ci/run` printed `ci: wall time 16 min 57 s, CPU time 114.5 min` for that run, within the
200 CPU-minutes that CI may use; on a machine with 2 cores that is at least 57 minutes. It
ended with the macro's and the slice's SIGNOFF PASS. The run of commit 86021ad, before the
phase drivers' last change, printed 136.1 CPU-minutes with one other simulation beside it
for its first 11 minutes, and the third release's last CI run (commit c65cf78, Sparse
with gear) printed 192.3. The `window`, `noise`, `preamp_memory` and `residual` benches
carry no row, so `signoff run` does not run them; `make window`, `make preamp-memory` and
`make residual` do.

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

Every level moved by 0.38 mV or less and every verdict is the same. The `model` bench,
added in this release, takes the same 200 ps step. Run once at tt with a 20 ps step beside
the CI run of commit 861a9ec (`signoff sim` on commit f792b03 with the step changed in a
scratch copy), it gave a level_error_mv of 1.547 against 1.828, with every transistor
level 0.19 to 0.47 mV higher and every model level within 0.1 mV. `window` already
takes 20 ps, and `slice_decision` was compared once on the drawn slice (its deck says
so); `pd`, `loops` and `sizing` take no transient step.

## Folders

| folder | contents |
|---|---|
| `blocks/` | leaf schematics: ladder, preamp, follower, latch, phases, bias |
| `layout/` | the slice's Magic script, one script for each of its blocks, and the snapshot script |
| `crossings/` | the configuration of the crossing corners |
| `spice/` | the slice and the macro, hand-written above the leaves |
| `rtl/` | the conversion control in SystemVerilog |
| `model/` | the real-number model and its Icarus harnesses |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for the control |
| `benches/` | ngspice decks and Tcl command benches, one for each bench of the two configurations |
| `scripts/` | synthesis, netlist conversion, ngspice session, scoring, sizing, schematic generators, demo |
| `signoff/` | the macro's and the drawn slice's configurations, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | design review, design notes and plots |

The schematics `blocks/preamp.sch`, `blocks/follower.sch`, `blocks/latch.sch` and
`blocks/phases.sch` are written by the scripts of the same name in `scripts/schematics/`,
with the wire loads that `make wire-loads` writes from the drawn slice. Change the script
and run `make schematics`.
