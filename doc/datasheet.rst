ravslice datasheet
==================

ravslice is a 3-bit, 200 MS/s flash quantizer hard macro on SKY130 for the burst-mode
receiver of a PON chip. During each burst preamble it digitises the limiting TIA's output
to set the slicer threshold, and it sleeps between bursts. A res_high_po ladder between
VREFL (0.82 V) and VREFH (0.98 V) sets seven thresholds 20 mV apart. Each feeds one
comparator slice: an offset-cancelled, cascoded NMOS preamplifier with output offset
storage, a source follower and a dynamic latch with a storage latch behind it. The
preamplifier auto-zeroes while the latch resolves, so a full-scale sample never slows the
small one after it. A binary-weighted mirror sets every slice's current from the bias
code, and the control turns the seven decisions into a registered 3-bit code with a valid
flag.

Every figure below names the run that made it and says whether it comes from the slice
schematic, the drawn and extracted slice, or the real-number model.

Operating conditions
--------------------

=====================  ==========================================
supply VDD             1.7 to 1.9 V, one supply for the whole macro
temperature            -40 to 85 C
clock CLK              200 MHz, 50 % duty cycle
VREFH, VREFL           0.98 V and 0.82 V, from low-impedance sources
IREF                   20 uA into the macro
input VIN              0.82 to 0.98 V, source impedance 200 ohm
=====================  ==========================================

The corners of the sign-off runs are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot
(1.7 V, 85 C) and ff_hot (1.9 V, 85 C).

Ports
-----

======================  =========  ============================================================
port                    direction  function
======================  =========  ============================================================
VDD, VSS                supply     analog core and control
VIN                     in         input, sampled while CCLK is high
VREFH, VREFL            in         ladder ends; their current is not counted in power-down
IREF                    in         reference current into the bias diode
CLK                     in         conversion clock; may keep running in power-down
PD                      in         1 is power-down, asynchronous; the control's only reset:
                                   hold at 1 while VDD ramps up (see "Wake-up")
BIAS2, BIAS1, BIAS0     in         bias code, I(code) = (14 + code)/21 of the top current
CODE2, CODE1, CODE0     out        code of the sample two rising CLK edges earlier
VALID                   out        1 while CODE holds a converted sample; CODE is 0 while VALID is 0
======================  =========  ============================================================

The macro is the subcircuit ``ravslice`` in ``spice/ravslice.spice``, with the ports in the
order of the table. The real-number model ``model/ravslice_model.sv`` has the same
function with VIN as a real input (see "Model" below).

Conversion
----------

The control gates CLK into the slice clock CCLK. CCLK high is the amplify phase: each
preamplifier integrates VIN against its tap from its input switch closing, shortly after
the CCLK rise, to the strobe, shortly after the CCLK fall. VIN must be settled over that
whole window. The control captures the seven decisions on the next CLK fall, removes a
single bubble, and registers CODE and VALID on the rising CLK edge two cycles after the
sample. CCLK is internal, so the rule for VIN is given against CLK: VIN may start to move
1.3 ns or more after a CLK fall, and must have settled, edge and 200 ohm settling included,
by the input switch closing after the next CLK rise, that is about 0.5 ns after that rise
at the fastest corner. The rule comes from the latest strobe (1.16 ns after the CLK fall,
ss_cold) and the earliest input switch closing (0.98 ns after the CLK rise, ff_hot), less
about 0.1 ns of edge and 0.4 ns of settling through 200 ohm.

The window, measured from the macro's CLK by the ``window`` bench (one slice of seven from
the leaves' netlists with the drawn slice's extracted wire loads, the control as the kit's
cells, top code), from ``make window`` on commit c94e078:

==================================  =======  =======  =======  =======
figure                              tt       ss_cold  ss_hot   ff_hot
==================================  =======  =======  =======  =======
CLK rise to input switch closing    1.15 ns  1.63 ns  1.55 ns  0.98 ns
CLK fall to strobe                  0.83 ns  1.16 ns  1.15 ns  0.69 ns
input switch closing to strobe      2.18 ns  2.03 ns  2.10 ns  2.21 ns
equalise                            0.26 ns  0.34 ns  0.34 ns  0.23 ns
auto-zero                           1.92 ns  1.76 ns  1.72 ns  2.01 ns
==================================  =======  =======  =======  =======

Wake-up
-------

Power-down stops every bias current and holds CCLK low; no internal node toggles. When PD
falls, the bias block charges its gate lines with a short boost, the control releases its
reset through a two-stage synchroniser, counts three CLK cycles while every slice
auto-zeroes, and then runs conversions. VALID rises with the first code whose amplify
phase began after the count. The count is set for code 1 at the slowest corner.

PD is the control's only reset: the synchroniser, the wake-up counter, the slice-clock
enable, the amplify and capture flags and the output register all take their reset from
it. Hold PD at 1 while VDD ramps up and until VDD is within 1.7 to 1.9 V. With PD at 0 at
power-up those flops start in any state, and VALID can rise with a code that no sample
made.

.. image:: wakeup.png

The plot is the first wake-up of the ``conv`` bench at tt, code 1, slice schematic, from
the CI run of commit b678a72, drawn by ``make datasheet-plots``. VALID rose 38.1 ns after
PD fell there, and 37.9 to 38.3 ns at the other corners (row wakeup, limit 50 ns).

Bias code and trim
------------------

The bias code scales every slice's current. A lower code saves power but slows the
latch and the preamplifier, so the code must be trimmed once for each part. The trim
applies the overdrive pattern at 200 MS/s (a 5 mV step after an opposite full-scale
sample of each sign, at every tap), walks the code down from 7, stops at the first code
that makes a wrong decision, and takes the code above the last one that passed. When no
code passes it takes 7. ``scripts/trim.tcl`` holds the procedure; the ``conv``, ``levels``
and ``overdrive`` benches run it before they measure, for example::

    signoff sim signoff/ravslice.toml overdrive --corner tt

which prints the pass vector and the code taken (``trim_code``). The trim returned code 1
at every corner in the CI run of commit b678a72.

Active power at tt, 200 MS/s, the input swinging across every tap each cycle, from
``make power-codes`` (``power`` bench, slice schematic with the drawn slice's extracted
wire loads) on commit 86021ad:

====  =========
code  power, mW
====  =========
0     9.37
1     9.57
2     9.74
3     9.92
4     10.11
5     10.29
6     10.47
7     10.65
====  =========

Each code step adds about 0.18 mW of bias current. The phase drivers take most of the rest
(a supply split of the ``power`` deck at code 7, ``make power-split`` on the same commit,
gave 0.41 mA for one slice's phase drivers, 0.26 mA for its preamplifier, 0.02 mA for its
follower and 0.09 mA for its latch, and 0.28 mA for the control), so the power falls only a
little with the code. With the extracted slice in all seven positions the ``power`` bench
gave 10.99 mW at code 7 (commit 02dc461's design).

Performance
-----------

Rows of the specification at every corner, from the ``signoff run`` of
``signoff/ravslice.toml`` in the CI run of commit b678a72. The slice is simulated from its
leaves' xschem netlists (schematic), which carry the drawn slice's extracted wire loads, in
every macro bench; ``slice_decision`` runs on the drawn and extracted slice. Conversions,
levels and overdrive run at the trimmed code 1.

=======================  =========================  =====  =======  ======  ======  ==========
row                      limit                      tt     ss_cold  ss_hot  ff_hot  source
=======================  =========================  =====  =======  ======  ======  ==========
function_tt              0 wrong codes              0                               schematic
function                 0 wrong codes              0      0        0       0       schematic
levels, mV               7 or less                  2.06   2.81     2.81    2.81    schematic
offset_sigma, mV         2.5 or less, 40 seeds      1.26   1.38     1.58            schematic
offset_sigma, mV         2.5 or less, 40 seeds      1.49   1.75     2.07            extracted
overdrive                0 wrong decisions          0      0        0       0       schematic
wakeup, ns               50 or less                 38.1   38.3     38.3    37.9    schematic
pd_current, uA           2 or less                  0.047  0.046    0.052   0.098   schematic
power, mW                12 or less                 10.72                           schematic
cmfb phase margin, deg   45 or more                 50.8   54.6     51.5    48.4    schematic
autozero phase margin    45 or more                 73.8   75.9     78.1    78.5    schematic
startup, ns              50 or less                 25.9   30.5     23.8    22.5    schematic
slice_decision           0 wrong or late            0      0        0       0       extracted
overdrive_250 (stretch)  0 wrong decisions                 0        0               schematic
wakeup_25 (stretch), ns  25 or less                 38.1   38.3     38.3    37.9    schematic
=======================  =========================  =====  =======  ======  ======  ==========

The offset row runs at tt, ss_cold and ss_hot only, and power at tt only. The extracted
offset row comes from one ``signoff sim`` of ``offset`` with the slice listed by its layout
in all seven positions (commit 02dc461); the same run of ``overdrive`` made no wrong
decision at tt, ss_cold and ss_hot at 200 and 250 MS/s. Every row of the specification is
met; the 25 ns wake-up stretch row is not.

Rows of the model, the logic and the control's layout flow, from the same run:

=======================  =====================  ===========================================
row                      limit                  result
=======================  =====================  ===========================================
model_levels, mV         2 or less              1.55, 1.55, 1.55 and 1.73 at tt, ss_cold, ss_hot and ff_hot (model against the transistors, code 7)
logic_bench              0 failures             0 (Icarus, RTL inside the model)
logic_reset              0 unknown outputs      0 (Icarus, RTL and gate-level netlist)
flow_violations          0                      0 (OpenROAD, sky130hd)
flow setup slack, ns     0 or more              0.049 at the slow corner, 0.876 at the fast corner
flow hold slack, ns      0 or more              0.274 at the slow corner, 0.121 at the fast corner
ladder_taps, mV          1 or less              0.40, 0.36, 0.35 and 0.46 at the four corners (project row, ladder alone in DC)
=======================  =====================  ===========================================


.. image:: levels.png

Transition levels against their ideal taps at the trimmed code, from the ``levels`` bench
of the same CI run (slice schematic), drawn by ``make datasheet-plots``.

.. image:: offset_histogram.png

Offset after auto-zero of one slice at code 1 over the 40 seeds of each corner, from the
``offset`` bench of the same CI run (slice schematic). At ss_cold the seeds centre on
+2.12 mV, the slice's systematic offset there (+0.41 mV at tt, +0.05 mV at ss_hot).

Noise
-----

ngspice has no periodic noise analysis, so the input noise is an estimate. The ``noise``
bench holds the preamplifier with its input and auto-zero switches closed at bias code 1
and runs ``.noise`` from VIN to the differential output. At tt it gives 16.7 nV per root Hz
at 100 MHz (17.7 at 1 MHz). Over the noise bandwidth of a 2 ns integration, 1/(2 x 2 ns) =
250 MHz, that is about 0.26 mV rms referred to VIN, an estimate that leaves out the
follower, the latch and the hold capacitors' kT/C (``signoff sim signoff/ravslice.toml
noise --corner tt`` on commit 86021ad, slice schematic).

Linearity
---------

.. image:: dnl.png

``make dnl`` ramps the model slowly from 0.80 to 1.00 V in 20 uV steps with the taps and
slice offsets of the model bench at tt (``doc/dnl_parameters.txt``) and a fixed-seed draw
of each slice's offset at 0.88 mV sigma. Peak DNL is 0.165 LSB (code 1) and peak INL
0.114 LSB (code 6). These figures come from the model (``doc/dnl.txt``).

Model
-----

``model/ravslice_model.sv`` is a real-number SystemVerilog model of the macro around the
control's own RTL, for receiver simulations. A transition level is its ladder tap plus the
slice's systematic offset at the bias code and corner, plus a fixed-seed draw from the
offset sigma. A sample decides unknown until the bias lines have settled after PD falls,
and the control's own timing sets the latency and VALID. Its parameters come from a text
file that the ``model`` bench writes at each corner from block runs (the ladder's taps,
one slice's threshold at each tap position at code 7, the kick that the seven slices'
input switches give VIN with the input held at the lowest tap, the bias lines' settling
after PD falls), passed to the model as the ``PARAMETERS`` parameter or through a macro as
the project's harnesses do. The kick moves each level by the sum of the other taps'
distance from its own tap times the kick a volt: about -3 mV at tap 1 and +3 mV at tap 7.
The ``model`` bench compares the model's levels with those of the whole analog core at
code 7 (row model_levels, within 2 mV); it gave 1.55, 1.55, 1.55 and 1.73 mV at tt,
ss_cold, ss_hot and ff_hot in the CI run of commit b678a72 (slice schematic).

Layout
------

.. image:: slice_layout.png

One slice is drawn in Magic (64.00 x 129.85 um, 8310 um2) by ``layout/slice.tcl`` from four
block scripts that place and wire by coordinates, and signed off in ``signoff/slice.toml``:
DRC and LVS pass, and ``slice_decision`` makes no wrong or late decision on its extraction
at any corner. From the bottom, the slice holds the input and tap switch drivers, the
preamplifier, the follower and latch, and the strobe, equalise and auto-zero drivers. Seven
slices abut at one pitch and share VIN, VBN, VBP and VBC along the slice's long edges.
CCLK and PD cross each slice twice, under each phase block, and must be joined at the edge
of the slice row. VREF enters at the bottom edge on metal4 and the decision leaves at the
top edge.

Limitations
-----------

- The macro benches simulate the slice schematic, which carries the drawn slice's
  extracted wire loads. On the extraction in all seven positions the offset sigma is
  1.49, 1.75 and 2.07 mV at tt, ss_cold and ss_hot (40 seeds, commit 02dc461), against
  1.26, 1.38 and 1.58 mV on the schematic.
- The seven slices kick VIN through its 200 ohm source when their input switches close,
  which moves the end levels by about 3 mV against a slice alone; the levels row, which
  sees it, is met.
- The 25 ns wake-up stretch row is not met.
