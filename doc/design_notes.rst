Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures come from the schematic unless an entry says otherwise.

Latch too slow at ss, -40 C, 1.7 V
----------------------------------

The first latch was a stacked PMOS StrongARM. It took 1.5 ns to decide at ss, -40 C and
1.7 V, because the cross-coupled PMOS ran out of headroom once body effect was counted.
The latch is now a double-tail latch with a PMOS input stage, which decides from 20 mV in
197 ps at tt and 314 ps at ss, 85 C, 1.7 V (block decks run while the latch was drawn, not
kept in the project).

Latch decided wrongly at ss, 85 C
---------------------------------

The double-tail latch gave wrong decisions at ss and 85 C when LATB led LAT and when the
PMOS that hold the outputs high were weaker than the NMOS pair. The phase driver now
makes LAT lead LATB, and the hold PMOS are W 6, stronger than the W 2 cross-coupled pair.

Latch offset too large
----------------------

The first input pair ran at about 1 V of source-gate voltage, and 40 fixed seeds at tt
gave a latch offset sigma of about 22 mV against its 12 mV budget. A weaker input tail
lowered the overdrive, and the same 40 seeds now give a mean of -1.9 mV and a sigma of
8.4 mV (a block deck with the kit's mismatch models, not kept in the project).

Preamplifier auto-zero residual after a full-scale sample
---------------------------------------------------------

After a full-scale sample one preamplifier output clips to about 0.4 V and the output
common mode collapses, so the 0.3 ns equalisation does not bring the outputs back before
auto-zero starts. With pulsed phases (0.3 ns equalise, 1.6 ns auto-zero) the hold
capacitors are left 6.9 to 13.8 mV off after a positive full-scale sample and 1.3 mV
after a negative one, which refers to the input as 2.5 to 5 mV against a budget of
0.5 mV. A larger equalising switch helped but not enough.

The first ``conv`` run at tt then gave three wrong codes, each at 5 mV above the middle
tap right after a 0.98 V sample. The middle slice's output at the strobe was -63 mV
where +130 mV was due. Block runs of the analog core with the middle slice's nodes saved
(decks not kept in the project) showed the cause. The W 1 input and tap gates took about
1.5 ns to bring gm1's positive gate back from 0.98 V to the tap, so auto-zero stored part
of the last sample, and that gate's charge lifted the middle tap by 11 mV. The gates are
now W 4 (NMOS) and W 8 (PMOS), and each ladder tap carries a 1.8 pF MIM capacitor. The
same runs then decided every sample right. About 2 mV of input-referred memory is still
left after a positive full-scale sample (+50 mV at the strobe for 5 mV, against +95 mV
after a negative one), so a swing clamp on the outputs or a faster common-mode recovery
is still the next step.

gm1 tail short of headroom at ss_cold
-------------------------------------

At ss, -40 C and 1.7 V, with VIN at 0.82 V, the gm1 tail sits at 0.114 V against its
0.2 V target. The best found was 0.15 V, and only with a gm1 of W 60, which breaks the
kickback budget. Tying the pair's bulk to its source gains only 15 mV. This is still open.

Phase timing spread over the corners
------------------------------------

Inverter delays spread by a factor of about 2.15 between ff and ss, so one delay chain
cannot hold every edge within 80 to 150 ps at both ends. At ss, 85 C and 1.7 V the
non-overlap is 187 ps, auto-zero lasts 1.08 ns against 1.7 ns, and the amplify phase up
to the strobe is about 1.9 ns against 2.2 ns. At ff, 85 C and 1.9 V the smallest
non-overlap is 81 ps, which meets its 80 ps floor. The slow-corner figures are still
open.

Follower output low at ss_cold
------------------------------

At ss, -40 C and 1.7 V, with 1.25 V at its input, the follower output is 0.518 V against
the 0.55 V floor of the latch input range. The follower's output span over the corners
(0.33 V) is wider than the 0.30 V window, so no width meets both ends. The latch works
down to 0.52 V. The window holds if the preamplifier common mode at that corner is 1.29 V
or more.

Control testbench never reset
-----------------------------

The control's testbench started PD at 1 through a declaration, which makes no edge, so
the asynchronous reset never ran and every flop stayed unknown. PD now starts unknown and
rises at 0.1 ns, as at power-up. Icarus 13 also returns 1 from ``$isunknown`` on a
concatenation of known bits, so the bench tests each output on its own.

NaN from the kit's junction-area expressions
--------------------------------------------

The junction areas that the kit's xschem symbols write are expressions that ngspice
evaluates as NaN unless HSPICE compatibility is on. The ngspice session of the command
benches sets ``ngbehavior=hsa`` before it reads a deck.

Interactive save is case-sensitive
----------------------------------

In an ngspice pipe session, ``save VALID`` and ``save v(VALID)`` save nothing, and the
transient then stops with "no data saved". The ``conv`` bench saves lower-case node
names.

Cell netlist holds include lines
--------------------------------

The cell netlist that signoff hands to a command bench is a list of ``.include`` lines,
so the ``loops`` bench found no preamplifier subcircuit in it. The bench now follows the
includes.

Conversion bench slept one code early
-------------------------------------

The ``conv`` bench raised PD 1.1 ns after the clock edge whose code it reads 3 ns later,
so the last code before the sleep read as missing. PD now rises 1 ns after that read.
The same run showed that Tcl reads ``$wave(v(valid))`` as the element ``v(valid`` and a
stray parenthesis, so the bench takes that vector through ``set``.

Decisions fail at ss, -40 C and 1.7 V
-------------------------------------

The first whole sign-off run gave 38 wrong codes at ss_cold, three wrong overdrive
decisions, no first valid code after either wake-up, and levels and offset searches
whose tap-1 threshold lay outside its bracket. A run of the analog core at ss_cold
with the nodes of slices 1 and 4 saved (deck not kept in the project) showed three
faults. The gm1 tail sits at 0.16 to 0.19 V, the follower output of slice 4 sits at
0.41 V against the latch's 0.52 V floor, and releasing the auto-zero and tap gates steps
the preamplifier output by -0.14 V before the sample is connected. In that run a 0.98 V
sample after 0.905 V left only +0.12 V, and once -0.02 V, at the middle slice's output
at the strobe. The fix needs more headroom for the gm1 pair and a higher follower level
at that corner. This is still open.

Power-down leakage at ff, 85 C
------------------------------

The pd bench drew 10.3 uA at ff, 1.9 V and 85 C against 2 uA, and 0.06 to 0.18 uA at
the other corners. An operating-point run of the same deck (not kept in the project)
put most of it in the phase drivers and the latches, whose inverters stay on VDD in
power-down with a static CCLK. Device runs at ff, 1.9 V and 85 C with the full supply
across an off device give 48 nA per um of width for pfet_01v8 at L 0.15, 0.08 nA for
pfet_01v8_hvt, a few pA for pfet_01v8 at L 0.35, 393 nA for pfet_01v8_lvt at L 0.35 and
44 pA for nfet_01v8. The double-tail latch rests in evaluate with its W 22 input device
across the supply in every slice.

Every gate PMOS of the phase drivers and the latch is now pfet_01v8_hvt, as in the
kit's standard cells, and so is the latch's input device. The hvt devices carry 0.71 to
0.77 of the on-current of pfet_01v8, so each was widened by 1.4. The slice has a PD
port, and the phase drivers hold SMP, SHT and LAT low while it is high, so the input
and tap switches are open and the latch rests in reset. The bias block's mirror PMOS
are hvt too. The pd bench now draws 0.089 uA at ff_hot (``signoff sim`` of the pd bench
at ff_hot on the schematic).

Preamplifier memory after a full-scale sample at ss_cold
--------------------------------------------------------

At ss, -40 C and 1.7 V the ``preamp_memory`` bench measured 0.845 mV of input-referred
memory after a 0.98 V sample, against 0.5 mV. The W 6 equaliser left a 0.8 V swing 19 mV
from a mid-scale cycle after its 0.58 ns, and the auto-zero loop, whose pole is set by
the output and hold capacitance over gm2, did not remove that in about 1 ns. A W 6
auto-zero switch changed nothing (0.823 mV) and cost 4 % of the gain. The equaliser PMOS
is now W 18, which gives 0.057 mV at ss_cold and 0.29 mV or less at tt, ss_hot and
ff_hot (``signoff sim`` of ``preamp_memory`` at each corner, schematic).

Differential clamp short of 0.25 V
----------------------------------

The clamp of pfet_01v8 W 4, gated by the opposite sense leg, limits the swing at the
strobe to 0.46 V at ss_hot and 0.78 V at ss_cold, not to the 0.25 V that the architecture
asks for. Without it the memory is 1.5 mV at ss_cold and 4.4 mV at ss_hot. A clamp that
carries the full-scale current of about 40 uA at 0.25 V already passes microamps at
0.1 V, against gm1's 4.75 uA at 5 mV of input. lvt clamps of W 8 L 1, and of W 16 L 0.5
with an ideal 0.15 V gate shift, cut the gain at ss_hot from 12.0 to 6.7 or 6.8. The
clamp stays at W 4, and the equaliser brings the outputs back to the offset. The 0.25 V
clamp is still open.

gm1 gate floats after the sample at ss_cold
-------------------------------------------

At ss_cold gm1's gate floats for about 0.4 ns between the input switch opening and the
tap switch closing. Closing the tap switch then kicks it to 147 mV above the tap after a
0.98 V sample, so gm1 is still fully steered when equalisation starts. A wider gm1 (W 28)
gives the tail 52 mV of margin but slows that recovery, and the memory at ss_cold rose
to 0.74 mV, so gm1 stays at W 20 with the tail 40.5 mV above saturation at the 0.82 V
tap. The input and tap switches also inject unequal charge (NMOS 2.97 fC, PMOS 7.16 fC at
ss_cold). The systematic output offset at VIN equal to the tap is -33 mV at ss_cold,
+59 mV at tt and +74 mV at ss_hot (about 6 mV input-referred at ss_hot).

Loop and memory benches found no preamplifier
---------------------------------------------

Once the slice was listed as a drawn, extracted cell, the cell netlist held only the
flat extracted slice, so the ``loops`` and ``preamp_memory`` benches found no
preamplifier subcircuit. Both benches now read the leaf netlists from the build. They
are schematic benches of the leaves and stop if a netlist is missing.

Phase timing collapsed in the drawn slice
-----------------------------------------

The first extraction of the drawn slice put 24 to 47 fF of wire on the phase
generator's internal clock nets and 75 to 82 fF on each switch line, against the
schematic's 15 fF on the switch lines and none inside. The hvt gate PMOS could not drive
that. With an ideal CCLK at tt, the input switch closed 2.62 ns after the CCLK rise and
the strobe came 0.68 ns after the CCLK fall, so gm1 integrated for about 0.5 ns instead
of 2.0 ns. The ``window`` bench on the extracted macro at tt gave the same picture
(0.48 ns from the input switch to the strobe), and the trim of the ``conv`` bench failed
at every code.

The fix sizes the phase generator for its extracted wire. Every phases net now carries
its extracted load as a wire capacitor that the LVS netlist drops, up to 78 fF on SMP.
The switch drivers are W 24 hvt PMOS in fingers of 4 um or less. The switch clock comes
from CCLK through a short skew pair instead of waiting for CKP and a long-channel skew,
and AZ, from CKN, still opens first. The switch drivers were also moved next to the latch
in the floorplan, which cut the switch line loads by about 30 %. With an ideal CCLK at tt
the input switch closes 0.68 ns after the rise and the strobe comes 0.29 ns after the
fall (2.11 ns to integrate), against 0.68, 0.30 and 2.12 ns on the schematic (one-slice
decks, not kept in the project). The 0.4 ns input-switch delay that was aimed for is not
met, because the path is still eight gates with about 65 fF on each switch line.

Auto-zero closed at the strobe at ss_cold
-----------------------------------------

The gate that ends auto-zero closes it as soon as CKN rises if the end of the delay
chain is still high from the last cycle. At ss_cold, with the control's CCLK high for
only 2.22 ns, the EQ and AZ chain, reset from LAT's late fall, was still high, and auto-zero
closed 34 ps after the strobe (``window`` bench at ss_cold, extracted). The chain now
starts from STROBEHOLDB, which rises with LAT but falls three gates after the CCLK rise,
and its reset devices are stronger.

CCLK buffer too weak for seven slices
-------------------------------------

One clkbuf_4 drove about 7 x 23 fF of CCLK wire plus the slices' input gates. CCLK rose
0.92 ns after CLK at tt and 1.31 ns at ss_cold with about 1 ns of slew, and at ss_cold
its high phase shrank to 2.22 ns, which cost about 0.4 ns of the amplify phase. The
control now drives CCLK from a clkbuf_16, and the analog-core benches use the same cell.

Kit bins that fail at ff, 85 C
------------------------------

nfet_01v8 and pfet_01v8_hvt at W 6 in two or three fingers, and pfet_01v8 at W 7 in two,
fail the BSIM parameter check at ff and 85 C ("u0 not positive"). The preamplifier's
cascodes and the latch's output tail (W 6 in two fingers) therefore stop a schematic run
of the whole slice at ff_hot. The extracted slice, whose devices are single 3 um
fingers, is not affected. The phase generator avoids these widths.

Riser shields slowed the phase lines
------------------------------------

VSS wires between the long switch risers of the drawn slice cut their mutual coupling
from 10 to 25 fF to under 6 fF, but they added 15 to 25 fF to VSS on each line, and the
phase chain stayed as slow. They were taken out again.

Hold capacitor neighbours differ
--------------------------------

The two hold capacitors sit side by side, but their outer neighbours differ: the slice
edge on one side and the riser field on the other. The extraction gives HP and HN 2.0
and 1.0 fF to CMX and 0.7 and 1.7 fF to VDD. Placing the CMFB capacitors in the same row
made the slice 15 % wider without reducing the asymmetry, so it was reverted. This is
still open.

Extracted slice misses rows that the schematic meets
----------------------------------------------------

With the extracted slice in all seven positions, one ``signoff run`` of the macro
configuration at the four corners gave an offset sigma of about 4.5 mV at tt over 34
seeds (the same bench gives 0.65 mV over 8 seeds on the schematic), seven wrong
decisions of the other slices in the ``overdrive`` pattern at tt (slices whose level
lay more than 15 mV from their tap), a level 7.31 mV from its tap at ss_hot, and level
searches at tt and ss_cold that found a threshold outside its 12 mV bracket. The
extraction shows the cause. OUTP and OUTN run side by side up the slice and couple
33 fF to each other, so each output carries 73 to 83 fF against the 5 fF that the
schematic estimates, and the two outputs see different neighbours (OUTP 11.4 fF to VBN,
OUTN 4.9 fF to CMX). The preamplifier integrates onto these nodes, so the extra and
unequal capacitance lowers its gain at the strobe and adds a systematic offset.

The extracted slice also made the whole-macro runs about three times slower: ``conv``
ran past its 30 minute limit at every corner after a 6 minute trim, and ``power`` ran
for more than 16 CPU minutes at tt. The macro benches therefore simulate the slice from
its leaves' netlists again, while the drawn slice is signed off in its own
configuration. Putting the extraction back needs the output pair routed apart and a
cheaper ``conv`` run.

Trim passes codes that fail in the whole core
---------------------------------------------

The trim runs the overdrive pattern one tap at a time, with one slice in each deck. On
the second release's extracted column slice at tt it passed every code and returned
code 1, and the ``overdrive`` bench then found seven wrong decisions at that code with
all seven slices on the same VIN. The trim does not see the other slices' kickback on
VIN through its 200 ohm source, nor the shared bias lines under seven slices. The
``overdrive`` bench is the whole-core check of the trimmed code: on the compact slice,
extracted in all seven positions, it made no wrong decision at tt, ss_cold and ss_hot
(commit 02dc461, "The compact slice on its extraction").

Preamplifier outputs routed side by side
----------------------------------------

The layout script's router sorted each channel's tracks by name, so OUTP and OUTN always
ran side by side 0.36 um apart, and their risers, like the two hold nodes', sat in
neighbouring columns. The outputs now take the two ends of every shared channel with the
other nets between them, swapping ends from channel to channel. Their risers and the
hold-node risers are placed first with empty columns beside them, and the equaliser's
fingers alternate drain and source so that neighbouring fingers face the same output.
The extraction now gives 60.5 and 58.3 fF on the outputs, 12.0 fF between them, and 3.0 fF
between the hold nodes (against 83.3, 72.6, 33.1 and 8.2 fF). About 7 fF of the remaining
coupling is the drain and source metal of the equaliser and the clamp devices. The
offset sigma of eight seeds on the extracted slice at tt is 1.31 mV (``signoff sim`` of
``offset`` with ``--samples 8``), against 0.65 mV for the same seeds on the schematic.
The slice grew from 18861 to 19372 um2. Each output still carries about twelve times the
schematic's estimate.

Wrong codes at ss_cold and ss_hot
---------------------------------

The ss decisions were attacked three times. The first release's run gave 38 wrong codes
at ss_cold and 4 at ss_hot. The rewritten preamplifier (gm1 tail, follower level,
mean-sensing CMFB and clamp) and the W 18 equaliser brought its memory to 0.3 mV or less
at every corner. The phase generator was then sized for its drawn wires and CCLK was
given a clkbuf_16. The sign-off run of this release, on the slice's schematic, still
gives 5 wrong codes at ss_cold and 4 at ss_hot in ``conv``, and 2 wrong decisions of
other slices in the ``overdrive`` pattern at ss_cold. At ss_cold the ``conv`` bench
prints that its input changes only 0.26 to 0.31 ns after the CCLK fall, because CCLK
leaves the control about 1.3 ns after CLK there, while the strobe comes about 0.5 ns
after the CCLK fall. The architecture asks the benches to change VIN 1 ns after the
CCLK fall. The wrong codes at ss_cold (4 read as 3 and 3 as 4, each right after a
change of input) fit an input that moves before the strobe.

The fourth attempt timed the benches' input from CCLK, as the architecture asks: ``conv``
and ``power`` change VIN 2.2 ns after the CLK fall and the core benches 1.7 ns after the
bench clock's fall, and ``conv`` fails when its input moves less than 0.9 ns after a
CCLK fall. The phase drivers also moved beside their switches, and the input switch now
opens 0.56 to 0.92 ns after the CCLK fall (``window``). In the sign-off run after both
changes, ``conv`` prints that its input changes 1.12 to 1.65 ns after the CCLK fall at
the four corners, and ``function`` gives 3 wrong codes at ss_cold and 2 at ss_hot. Every
one is a 5 mV sample right after a full-scale sample of the other sign, read as if the
input lay further from the earlier sample than it does: 0.845 V after 0.98 V read as
code 0, 0.905 V after 0.98 V as 3, 0.955 V after 0.82 V as 7 (ss_cold). The ``overdrive`` pattern gives 3
wrong decisions at ss_cold, all of slices 15 mV from the input, none of the 5 mV slice.
The offset bench puts the mean offset of one slice at ss_cold at +3.1 mV over 40 seeds
(+3.0 mV for the design before this change, in a scratch run of the same bench),
against -0.3 mV at tt, and ``levels`` gives 6.19 mV at ss_cold. A systematic offset at
ss_cold and a residue of the previous sample together exceed the 5 mV step there; their
cause is not yet found.

After the equalise fix below (M23 and the inverter after it resized), the CI run of
commit 670973b gives 3 wrong codes at ss_cold and 1 at ss_hot in ``conv`` (codes 1, 4 and 6 read
as 0, 3 and 7 at ss_cold, as named above, and 6 read as 7 at ss_hot), and 1 wrong
decision in the ``overdrive`` pattern at ss_cold, of slice 7 with the input 15 mV below its tap. The mean
offset at ss_cold is +2.9 mV over the 40 seeds of that run.

Active power over its limit after the phase wiring
--------------------------------------------------

The first sign-off run of this release gave 12.99 mW at tt and the top code, against 12 mW,
where the first release gave 6.28 mW. A transient of the bias block and seven slice
schematics with an ideal CCLK (a deck not kept in the project) gives 12.2 mW, of which
3.6 mW is static (284 uA a slice). The same deck with the phase generator's wire loads
set to zero gives 7.5 mW, so the drawn phase wiring, about 1.05 pF a slice switched once
a cycle, costs 4.7 mW, and the wide drivers that it needs add to it. The phase drivers
sit at the far end of the 390 um column from the switches that they drive.

The fix moves the drivers towards their switches. The input and tap switch drivers, with
the skew pair that clocks them, now sit below the input switches, and the equalise and
auto-zero gates sit above the latch, beside the strobe gates. SMP, SMPB, SHT and SHTB fell
from 64 to 78 fF to 27 to 31 fF, at the price of 81 fF of CCLK wire a slice (22 fF
before), since CCLK now reaches both ends of the column. The input and tap switch drivers
shrank from W 24 to W 12 and 16. Each phases net carries the total capacitance that Magic
extracts on it (capacitance only, from a scratch copy of the layout script that labels
every track so that internal nets keep their names), rounded to 1 fF; the script that did
this is not part of the project. The same deck as above gives 6.45 mW in the seven phase
generators, against 8.05 mW. The sign-off run of this release (``signoff run
signoff/ravslice.toml``, slice schematic with the new wire loads) gives 11.93 mW at tt,
0.6 % under the limit, so the margin is thin.

Four placements failed on the way, each in ``slice_decision`` on the extraction (runs in
scratch copies of the project, not kept):

- Switch drivers between the input switches and gm1, and auto-zero drivers between the
  auto-zero switches and the loads: clock wires crossed the gm1 gate and the preamplifier
  outputs (1.3 and 1.4 fF from SHTX and OPENED to OUTP alone), and every corner gave 2 wrong
  decisions.
- The equaliser drivers at W 8 for the shorter lines: at ss_hot the outputs no longer
  recovered from a low full-scale sample, and the 5 mV sample after it read wrong. The
  equaliser drivers keep their widths.
- The auto-zero gate fed by CKN over a long line: the strobe came 0.15 ns later. The gate
  now has its own inverter from CCLK (CKNA).
- Auto-zero and equalise drivers between the follower and the latch: AZ coupled 5.1 fF to
  VBN, which all seven slices share, so every auto-zero edge pulled the gm1 tail down and
  the extracted preamplifier's output at the strobe fell by about half at ss_hot. A free
  column beside the bias risers cut that to 0.6 fF, but the equalise chain then coupled
  1.7 to 2.3 fF into LINP and LINN while the latch decided, and ff_hot gave 2 wrong
  decisions. Nothing that switches after the strobe may lie between the preamplifier
  outputs and the latch.

Putting the auto-zero drivers at the foot with the switch drivers kept the analog nets
clean but needed long lines for AZ, EQ and the strobe signals; the deck above put it at
about 0.6 mW more than the chosen placement, too close to the limit.

Extracted offset limited by the preamplifier's settling
-------------------------------------------------------

The eight-seed figure of 1.31 mV on the extracted slice (see "Preamplifier outputs routed
side by side") was a lucky draw. With 24 seeds at tt (``signoff sim`` of ``offset`` with
``--samples 24`` and the slice listed by its layout), the same layout of commit 2f4647d
gives 3.26 mV, the layout of commit 9083b6a gives 2.35 mV and that of the equalise fix
below gives 3.49 mV, against 0.88 mV over 40 seeds on the schematic. The extracted
device order changes with every layout change, so each seed draws a different mismatch
on each layout, and 24 samples cannot tell the three figures apart with confidence.
On the layout of the equalise fix, two of 24 extracted samples at ss_hot left the slice
undecided at the read time.

Scratch decks built on the extracted netlist of commit 9083b6a (not kept in the
project) show where the offset comes from. With every extracted capacitor removed, the
eight seeds give offsets below 1.1 mV; with only those on OUTP and OUTN removed, two of
the three largest fall below 0.4 mV. Probing one seed shows the auto-zero loop still
moving when auto-zero ends: one hold node lags its output by 2.3 mV while 0.39 uA still
charges it. The equalise pulse sets the outputs to zero difference just before
auto-zero, so closing the auto-zero switches shares the hold charge with the outputs,
and the loop (about 0.25 mS of gm2 into roughly 100 fF of hold node and 150 fF of
output) does not recover in 1.4 to 1.7 ns. The same eight seeds give 2.71 mV with the
bench's 5 ns clock, 1.92 mV with the low phase 1 ns longer and 1.36 mV with a 7 ns
period, so both auto-zero and the amplify phase are short for the drawn outputs. Each
output carries about 60 fF of wire (12 fF of it to the other output) besides roughly
90 fF of device capacitance, a figure estimated from the device sizes and not simulated,
of which the W 30 loads, the W 18 equaliser and the W 24 followers are the largest.
Against 2.71 mV, doubling gm2's width gave 2.31 mV and a 4 x 4 um hold capacitor
2.41 mV on the same seeds. On the extraction of the equalise fix, delaying the equalise
by narrowing M17n from W 2.5 to W 0.8 moved every seed by about 0.5 mV and left the
eight-seed spread at 2.35 mV.

The fix needs faster settling on the drawn outputs: shorter output wiring, less device
capacitance on the outputs, or more gm2 current within the power limit. The first step,
the shorter output wiring below, is not enough on its own, and the item stays open under
``slice_layout`` in ``signoff/pending``.

Output wiring shortened
-----------------------

The hold and CMFB capacitor rows were drawn from the slice's left edge and blocked every
riser column over the preamplifier, so the output risers ran at x = 19 to 22 um and each
of the 14 output tracks crossed the whole preamplifier. The capacitor rows now start at
x = 11 um, the output and hold risers take the column that adds the least track beyond
each channel's pins (x = 2.1 and 5.3 um), the fingers of every device on an output turn
so that abutting fingers share a net and never face the other output, and metal1 covers
only the lowest fifth of an output contact, with li1 carrying the rest. The li1 adds an
estimated 60 ohm to each contact of a 3 um finger, which the capacitance-only extraction
does not see. The extraction gives 41.8 and 39.0 fF on the outputs (60.5 and 58.3 fF
before), 9.95 fF between them (12.0), and 16.1 and 15.9 fF on the hold nodes (27.2 and
24.4). The slice shrank from 18933 to 18612 um2.

On the layout before the equalise fix, 96 seeds at tt on the extraction gave an offset
sigma of 2.34 mV against 2.67 mV for the old wiring, and the nominal offset moved from 0.69
to 0.26 mV at tt and from 0.95 to 0.40 mV at ss_cold. On this release's layout, with the
equalise fix, 96 seeds give 2.55 mV, still over the 2.5 mV limit. The gain is smaller than
the cut in capacitance, which fits a loop that the 72 fF hold capacitor and the devices on the outputs still slow.

Three tighter floorplans reached 37 to 40 fF an output (hold capacitors below the
cascodes, the auto-zero NMOS row merged into the gm2 row, the CMFB resistors above the
follower), but each moved the nominal offset by 1 to 5 mV, more at ss_cold, and one made
2 wrong decisions in ``slice_decision`` at ss_cold. Probe capacitors added to a scratch
copy of the extracted netlist showed why: 2 fF from the gm1 gate to SMP moves the offset
by -4.9 mV, 2.9 fF from VREF to SMP by -1.1 mV and a 2.4 fF asymmetry from the latch's
DECP and DECN to HOLDN by -0.9 mV, against about 0.5 mV for 10 fF of output or hold
coupling. A moved riser column beside VREF, the gm1 gate or the latch's decision nodes
costs more than the output wiring saves, so every layout change must be checked for the
nominal offset at tt and ss_cold. Wider output riser clearances (4 to 6 columns) took
only about 1 fF more off the coupling and moved the offset by 1.4 to 3.6 mV.

Equalise pulse missing at ff, -40 C, 1.7 V
------------------------------------------

``make crossings`` on the design of commit 6396b1b (doc/crossings.rst) found that at ff,
-40 C and 1.7 V the ``window`` bench sees no equalise edge at all, and the overdrive
pattern there makes 8 wrong decisions even at code 7. The same window run on the design
of commit 4f81019 fails the same way. The pulse on EQX is the gap between two delays of
one chain, and the gate that forms it (M23) pulls up through two hvt PMOS in series. A
scratch copy of the window deck with EQX probed showed EQX peaking at 1.12 V there, so
the inverter after it, with its W 12 PMOS, never switched and EQ reached only 0.2 V.

M23's pull-up at W 12 made the pulse form (0.38 ns at that crossing), but the wider gates
raised the active power at tt to 11.997 mW, against 12 mW. The fix takes M23's pull-up to
W 10 and the PMOS of the inverter after it from W 12 to W 8, which lowers the load that
EQX must lift. The ``window`` bench then gives an equalise pulse of 0.48 ns at ff, -40 C,
1.7 V and 0.43, 0.59, 0.57 and 0.39 ns at tt, ss_cold, ss_hot and ff_hot (0.26 to
0.46 ns before), and auto-zero keeps 1.70, 1.50, 1.39 and 1.86 ns there. The gap from
the end of the equalise to auto-zero fell to 53 ps at ff_hot and 49 ps at ff, -40 C,
1.7 V. ``power`` gives 11.93 mW at tt, as before, and the overdrive pattern at ff, -40 C,
1.7 V makes no wrong decision at 200 or 250 MS/s. Each figure is from ``signoff sim`` of
one bench at one corner on the slice schematic.

What the auto-zero leaves on the drawn slice
--------------------------------------------

The third attempt on the extracted offset measured how much of a known preamplifier offset
the auto-zero removes, so that changes could be compared without the seed noise of a
mismatch run. Scratch copies of the ``offset`` deck at nominal devices (not kept in the
project) put 10 mV in series with gm1's reference gate, or 20 mV in series with one latch
input, and searched the threshold as the bench does. The fraction of the 10 mV that
reaches the threshold is the residual, and 20 mV over the latch's shift is the gain at
the strobe. On the extraction of commit b8e086e at tt the residual is 32.6 % and the gain
8.6, against 10.5 % and 15.6 on the slice schematic. The schematic with 45 fF more on
each output, 10 fF between the outputs and 14 fF more on each hold node gives 31.5 % and
8.58, so it stands in for the extraction in the table below.

Two mechanisms were found in the waveforms. The outputs leave auto-zero at the stored
output offset, about gm1/gm2 = 2.5 times the input offset, and the latch still sees it at
the strobe unless the amplify phase buries it. Its input-referred share is about
Vos x Cout / (gm2 x t_amp), so it grows with the drawn output capacitance. An ideal switch
across the outputs from the auto-zero opening to the input switch closing brought the
residual on the extraction from 32.6 to 24 %, and moved the nominal offset by -1.4 mV.
Second, gm1's input gate floats between the tap switch opening and the input switch
closing (200 to 264 ps). The tap switch's charge pulls it about 50 mV down, which drives
the outputs 22 mV apart at tt, recovered by the strobe, and 66 mV apart at ss_cold, of
which 46 mV remain at the strobe. That is the nominal offset of +4.3 mV at ss_cold on the
stand-in (the schematic's 40-seed mean there is +2.9 mV).

Residual, gain at the strobe and nominal offset on the stand-in, each from one scratch
run at nominal devices and code 1:

=====================================  ==============================  ==========================  ====================
change                                 residual tt / ss_cold / ss_hot  gain tt / ss_cold / ss_hot  nominal offset, mV
=====================================  ==============================  ==========================  ====================
none                                   31.5 / 39.5 / 46.5 %            8.58 / 8.59 / 6.39          0.35 / 4.34 / -0.90
hold capacitors 4 x 4 um               25.6 % at tt                    8.58                        -0.23
gm2 W 8 L 0.15                         24.4 % at tt                    7.45                        -0.23
loads W 36 (gm2 current about +55 %)         21.0 % at tt                    8.61                        -0.12
follower W 16                          30.3 % at tt                    9.54                        0.12
hold 4 x 4, loads W 36, follower W 16  13.9 / 18.6 / 27.9 %            8.16 / 9.05 / 6.15          -0.46 / 2.94 / -1.59
the same with 30 fF on gm1's gate      15.1 / 19.7 / 28.9 %            8.23 / 8.25 / 5.78          0.15 / 2.15 / -0.40
the same with loads W 42               10.4 / 13.9 / 22.0 %            7.85 / 7.88 / 5.41          0.15 / 1.80 / -0.51
=====================================  ==============================  ==========================  ====================

A fit of the schematic's and the extraction's sigma (0.88 and 2.55 mV) to these residuals
and gains gives about 7.4 mV of preamplifier offset before auto-zero and 6.6 mV at the
latch input. With it, the third row from the end would give about 1.3 mV at tt and 2.3 mV
at ss_hot on the drawn slice, and the last row about 2.0 mV at ss_hot. These are
estimates, not mismatch runs. Both need more load current, and the active power at the
top code, 11.93 mW against 12 mW, has no room for it: the loads at W 36 add an estimated
0.36 mW there and at W 42 about 0.7 mW. Most of the 11.93 mW is switching power, so the
extraction needs either less switching power in the phase drivers or a second equalise
after auto-zero with a gate that does not float. Neither was built in this attempt, and
the item stays open under ``slice_layout`` in ``signoff/pending``.

gm1's reference gate switched like its input gate
-------------------------------------------------

The waveforms of the note above show gm1's input gate floating between the tap switch
opening and the input switch closing, while its reference gate stays tied to VREF, so the
tap switch's charge moves one gate alone. At nominal devices this is the slice's
systematic offset, and it changes with the corner: the ``offset`` search at nominal devices
gives -0.46, +2.71 and -1.36 mV at tt, ss_cold and ss_hot on the slice schematic, which
fits the +2.9 mV mean of the 40 seeds at ss_cold.

The attempt gave the reference gate its own copy of the input and tap switches (MS5 to
MS8, from VREF, driven by SMP and SHT), so both gates float and take charge alike, with
all eight switches at W 4 to keep the switch lines' load. In a scratch clone the nominal
offset became -0.18, -0.38 and -0.15 mV at tt, ss_cold and ss_hot, ``power`` gave
11.947 mW at tt (11.93 before), the drawn slice passed ``signoff run signoff/slice.toml``
(DRC, LVS, ``slice_decision`` with no wrong decision at any corner, 18538 um2), and 40
seeds on its extraction at tt gave an offset sigma of 2.35 mV with a mean of -1.76 mV.
The rows that it was meant for did not improve. ``overdrive`` at ss_cold made 3 wrong
decisions (2 with the switches at W 6, 1 before), each of a slice whose tap lay 15 mV
above an input that followed a full-scale sample at 0.98 V, and ``levels`` at ss_cold
stayed at 6.19 mV, because its worst level is tap 1's, which the gm1 tail's headroom at
the lowest tap sets rather than the float. The change was therefore not taken, and the
function and overdrive rows stay in ``signoff/pending`` at ss_cold. Each figure is from
one ``signoff sim`` at one corner on the slice schematic unless it says extracted.

Power of the column slice by block
----------------------------------

The power bench can split the supply by block (``make power-split``, or
``RAVSLICE_SUPPLY_SPLIT=1`` on ``signoff sim ... power``): each leaf of every slice, the
bias block and the control get a supply of their own. On the flat extraction the devices
are given to a leaf by the nets that they touch (``scripts/supply_split.tcl``). On the
third release's drawn column slice in all seven positions (commit c421072, a scratch
configuration that lists the slice by its layout, tt, code 7) the run gave 13.01 mW:

==================  ==========  =================
block               mW          of the total
==================  ==========  =================
phase generators    7.19        55 %
preamplifiers       2.40        18 %
followers           1.22        9 %
latches             1.03        8 %
control             0.77        6 %
bias                0.40        3 %
==================  ==========  =================

The phase generators take 0.57 mA a slice, most of it the charge of about 1 pF of phase
wiring a slice in the 402 um column. That sets where the redraw must save: the phase
wiring, not the static current.

The same split of the compact slice (``make power-split`` on commit 86021ad, slice
schematic with the extraction's wire loads, KLU) gives 10.65 mW: phase generators 5.19,
preamplifiers 3.25, latches 1.09, control 0.50, bias 0.40 and followers 0.24 mW. The phase
generators now take 0.41 mA a slice; the preamplifiers take more than before (0.26 mA a
slice against 0.19 mA), because gm2's tail carries the current that the followers gave up
and the loads carry half of both tails. On the extraction in all seven positions the
``power`` bench gave 10.99 mW at tt and code 7 (``signoff sim`` of commit 02dc461's design
with the slice listed by its layout, Sparse with gear; the same run with KLU and trap and
the supply split had not finished after 30 minutes and was stopped by its time limit).

gm2 and the followers were exchanged
------------------------------------

At tt and code 7 the third release built gm1 0.957 mS, gm2 0.373 mS and 0.983 mS in each
follower, while the constant-total-transconductance split of the sizing script gives about
1.0, 1.1 and 0.2 mS at the same total. The new ``gm_split`` bench measures the built
transconductances at the amplify operating point, measures Cp1, Coc and CLatch on the
schematic at 100 MHz, and compares the built split with the script's at the drawn
capacitances. On the third release it gives 413 %. The slice now follows the split:

- gm2 (M5, M6) W 12 L 0.3 at 61 uA, with its tail MT2 10.5 times MCD. MT2 and MCD are
  L 0.25, because MT2 at L 0.5 put 0.35 pF on CMX and took the CMFB margin in amplify
  to 38.5 deg at tt.
- The loads MP1, MP2 W 45, so that they carry half of both tails (112 uA).
- The followers at 10 uA each (sinks W 3.2), from 48 uA.

The static current a slice stays about the same. M is the number of the split's own
time constants (Cp1 + Coc)/gm2 that fit in the shortest auto-zero phase (1.39 ns, ss_hot),
with gm2 scaled to that corner and code 1 (0.69 of its tt, code 7 value, from
``gm_split`` run there); it settles at about 4.3. ``gm_split`` now gives 8.3 % (gm1
+8.3 %, gm2 -7.3 %, gm3 +1.2 %) at the drawn capacitances of the compact slice (Cp1 90 fF,
Coc 141 fF, CLatch 41 fF), in the CI run of commit 86021ad. From the split, the sizing
bench predicts a gain at the strobe of 16.0 at tt and code 7 and 9.9 at ss_hot and code 1
(``gm_split`` gives 17.4 from the built circuit at tt); ``make residual`` measures 8.1 at
tt and 5.9 at ss_hot, both at code 1. The prediction counts only gm1 integrating onto Cp1
less the follower's lag, and leaves out the outputs' own resistance and the settling of
gm1's gate after the input switch closes.

The planted fault ``follower_old_current`` puts the followers back at 50 uA, and
``gm_split`` gives 310.8 % with it.

Auto-zero switch for the loop's damping
---------------------------------------

The auto-zero switch in series with the hold capacitor adds a pole to the auto-zero loop.
The switches are now W 8 (PMOS) with W 4 (NMOS) against W 2 and W 1, with the same 2:1
ratio so that the NMOS still takes back about half of the PMOS charge, and the same on
both hold nodes. ``loops`` gives an auto-zero margin of 73.7, 75.8, 78.0 and 78.4 deg
at tt, ss_cold, ss_hot and ff_hot with the switches in the loop.

The latch input pair set the offset
-----------------------------------

With the resized preamplifier and the drawn wire loads, the offset at tt stayed near
2.1 mV over 16 seeds. Scratch copies of the schematic, each run with ``signoff sim`` of
``offset`` at tt over the same 16 seeds, changed one thing at a time:

=============================================  ==========================
change                                         offset sigma at tt, 16 seeds
=============================================  ==========================
none (latch input pair W 16 L 0.2)             2.11 mV
followers W 24 L 0.3                           2.11 mV
latch input pair W 32 L 0.3                    1.67 mV
latch input pair W 32 L 0.3, regenerative
pairs W 4                                      3.23 mV
latch input pair W 48 L 0.4                    1.53 mV
latch input pair W 64 L 0.5                    1.37 mV
latch input pair W 96 L 0.8                    1.12 mV
=============================================  ==========================

The latch's input pair was the largest term. Wider regenerative pairs made it worse,
because they regenerate before the input stage has acted. W 64 L 0.5 was drawn first, but
at ss, -40 C and 1.7 V the pair barely turns on with its gates at the follower's level
(0.66 to 0.71 V): DIN rose only 0.2 V in a whole phase, the ``residual`` search found a
slice undecided at its read time, and ``slice_decision`` on the extraction made 2 wrong
decisions there. W 32 L 0.3, and W 64 L 0.5 with twice the tail, left slices undecided
too. The pair is now W 48 L 0.2, which decides at every corner and gives 1.47, 1.63 and
1.95 mV at tt, ss_cold and ss_hot over 16 seeds (W 64 L 0.2 gave 1.44 mV at tt).

The compact slice
-----------------

The column slice was 402 um tall, put about 1 pF of phase wiring on each slice and about
42 fF of wire on each preamplifier output, and was wired by a channel router. It is
redrawn as four blocks, each placed and wired by coordinates in its own script, 64 um wide
and 129.85 um tall (8310 um2 against 18612 um2). Four things failed on the way:

- The device generator names a cell by a short hash of its parameters, and on a clash it
  paints the new device into the old cell. Two sizes of one block came out as one
  overlapping cell, and the blocks could overwrite each other's devices in the one Magic
  session. Each block now renames every generated cell at once.
- The first preamplifier cut put the capacitor row between the gain devices and the loads,
  so each output spanned it: 54 fF of wire on each output and 13.7 fF between them. Moving
  the capacitors below the gm2 row and drawing the loads, gm2, the sense followers and the
  switches in shared diffusion around two output risers brought that to 20 fF and 3.7 fF.
  About 14 fF of each output lies inside the device cells, so the 15 fF budget is missed.
- CCLK and PD first ran from the lower phase block to the upper one in lanes at both
  edges, which put 66 fF on CCLK. Each phase block now has its own CCLK and PD buses, which
  the macro joins; CCLK carries 33 fF.
- The VREF feed-through crossed the lower phase block on metal2 beside the SHT drivers:
  0.55 fF from SHTX onto gm1's reference gate and none onto its input gate, against a
  0.2 fF budget for the difference. VREF now crosses that block on metal4 (0.168 fF).

The phase wiring is 516 fF a slice against its 400 fF budget, of which the auto-zero and
equalise lines carry about 200 fF: their lanes run from the phase block above the latch
down to the preamplifier's switch row, 65 um on each side, 0.8 um apart. Shorter lanes
need the switch row at the top of the preamplifier, which the output cluster holds now.

The model missed the whole core's levels
----------------------------------------

After the resize the ``model`` bench gave 1.83, 1.92, 2.30 and 2.20 mV at tt, ss_cold,
ss_hot and ff_hot against its 2 mV limit (``signoff run`` of commit 8cf3a11, Sparse with
gear), and 2.20, 2.67, 2.48 and 1.83 mV with KLU and trapezoidal integration. At ss_hot
the core's levels lay 1.45 mV under the model's at taps 1 to 3 and 2.30 mV over it at
tap 7. The model took each slice's offset from a deck with that slice alone. Three attempts
were made, each in a scratch copy with ``signoff sim`` of ``model``:

- Each trial of the slice-alone search followed a sample at the tap before it, as in the
  core's interleaved search: 2.11 mV at ss_hot and 1.83 mV at ff_hot (gear). The input's
  history is not the cause.
- Each slice searched with all seven slices present, its samples together: the offsets
  moved by up to 3.3 mV (ss_hot, tap 6) from the interleaved core's, so the levels of the
  whole core depend on the input's history by that much, and the model cannot take them
  from such a run.
- The taps' mean in the core deck lies 0.2 mV over their DC value at tap 1 and 0.5 to
  0.6 mV under it at taps 5 to 7, which would widen the miss at tap 7. The ladder's loading
  is not the cause either.

The cause is the input switches. When they close, each gm1 input gate comes from its own
tap onto VIN, so VIN is kicked through its 200 ohm source by the sum of the other six
taps' distance from it: up at the lowest taps, down at the highest, and not at all for a
slice alone. With VIN held at the lowest tap its mean over the amplify phase lies 2.7 to
3.5 mV above the source (the ``model`` bench's new kickback run). The model now shifts
each level by that kick a volt times the sum of the other taps' distance from its own tap
(``::model::kick_shifts``), and gives 1.92, 1.83, 1.17 and 1.55 mV at tt, ss_cold,
ss_hot and ff_hot (KLU with trap, ``signoff sim`` on the design of commit 02dc461), and
1.55, 1.55, 1.55 and 1.73 mV in the CI run of commit b678a72. The kick itself stays in the circuit: the transition
error budget gives kickback 1 mV, and the levels row, which sees it, is met with 2.81 mV
at worst.

KLU with trapezoidal integration
--------------------------------

The whole ``signoff run signoff/ravslice.toml`` of the redrawn slice took 113.5 CPU
minutes (user time, 19.7 minutes on 8 cores) with ``.option method=trap klu`` in every
command bench, where the same run with Sparse and gear had run ``conv`` alone for 19 to
21 minutes a corner. Every verdict was the same at both settings. Figures that moved:
levels by up to 0.38 mV (ss_cold 2.44 to 2.06, ss_hot 2.06 to 1.69), offset sigma by
0.03 mV or less, power 10.643 to 10.654 mW, wake-up by 0.05 to 0.1 ns, start-up by
0.1 ns, and model_levels by up to 0.75 mV (above). The command benches now take KLU with
trap; the ``noise`` deck keeps Sparse, because KLU breaks ``.noise``.

The compact slice on its extraction
-----------------------------------

The extracted slice was put in all seven positions of the macro benches once, with
``signoff sim`` on a scratch copy of ``signoff/ravslice.toml`` that lists the slice by its
layout (commit 02dc461, KLU with trap):

==================================  ======  =======  ======  ==============================
figure                              tt      ss_cold  ss_hot  third release's extraction
==================================  ======  =======  ======  ==============================
offset sigma, 40 seeds, code 1      1.49    1.75     2.07    2.71, 2.82, 3.79 mV
overdrive, wrong decisions          0       0        0       0, 2, 0
overdrive at 250 MS/s               0       0        0       96 to 98 at ss_hot
==================================  ======  =======  ======  ==============================

Every seed decided at every corner. The same benches on the slice schematic with the drawn
wire loads gave 1.27, 1.42 and 1.59 mV (the ``signoff run`` with KLU of "KLU with
trapezoidal integration"), so the extraction still adds about a quarter to the offset, which the
schematic's wire loads (each net to ground, and only the output and hold pairs coupled)
do not carry. The offset is under its limit at every corner but over the 1.5 mV that the
redraw aimed at, at ss_cold and ss_hot, where the gain at the strobe is lowest: ``make
residual`` on the schematic gives a residual of 4.1, 1.2 and 4.1 % and a gain of 8.13, 7.59
and 5.89 at tt, ss_cold and ss_hot (code 1, nominal devices), with nominal offsets of
-0.53, +0.69 and -0.80 mV. At W 48 L 0.2 the latch's input pair still sets most of what
is left (design notes, "The latch input pair set the offset").

Auto-zero met the equalise at ff_hot
------------------------------------

With the compact slice's lighter phase wiring, ``make window`` found auto-zero closing
0.5 ps before the equalise ended at ff_hot, and opening only 1.3 ps before the tap switch,
where the column slice had left 53 ps. The pulse chain and the auto-zero gates had been
sized for about 1 pF of phase wiring. OPENED's pull-up (M22p) is now W 1.5 from W 3, which
holds auto-zero back until the equalise has ended, and the AZ and AZB drivers are stronger
(M27n W 8 from W 4, M28p W 16 from W 12), so auto-zero ends ahead of SHT. The window then
gives 80, 131, 109 and 48 ps from the equalise to auto-zero and 65, 79, 93 and 37 ps from
auto-zero to the tap switch at tt, ss_cold, ss_hot and ff_hot (``make window`` on commit
c94e078's design), with auto-zero 1.92, 1.76, 1.72 and 2.01 ns long. ``slice_decision``
on the extraction made no wrong decision at any corner after the change.

The sizing values now take the shortest auto-zero (1.72 ns, ss_hot) and the amplify phases
from this window run, so M rose from 4.3 to 5.7 and the split moved towards gm2: gm1 is
built 16.3 % over the split's and gm2 13.5 % under it, against 20 % for the row. gm1 is
left at 0.96 mS because the gain at the strobe, which gm1 sets, divides the latch's
offset.
