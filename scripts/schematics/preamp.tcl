# Preamplifier schematic

source [file join [file dirname [info script]] schematic.tcl]

# Place a kit MIM capacitor
proc sch::mim {name W L top bottom note} {
    lassign [place] x y
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$W L=$L MF=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top 1
    label $x [expr {$y + 30}] $bottom 1
    text [expr {$x + 40}] [expr {$y - 100}] 0.2 $note
}

# Place a kit res_high_po resistor
proc sch::poly {name W L plus minus bulk note} {
    lassign [place] x y
    emit "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name
W=$W
L=$L
model=res_high_po
spiceprefix=X
mult=1}"
    label $x [expr {$y - 30}] $plus 1
    label $x [expr {$y + 30}] $minus 1
    label [expr {$x - 20}] $y $bulk 0
    text [expr {$x + 40}] [expr {$y - 100}] 0.2 $note
}

sch::reset
sch::text -300 -820 0.5 "Offset-cancelled preamplifier"
sch::text -300 -760 0.25 "Written by scripts/schematics/preamp.tcl. Change the script and rerun it.
gm1 drives the outputs through the cascode. gm2 has its drains on the outputs and its gates on the
hold capacitors, so it is a diode load while it auto-zeroes and cancels the stored offset while
gm1 amplifies. gm1 + drains to OUTN, so OUTP rises when VIN is above VREF. The common-mode loop
senses the mean of the outputs through two follower legs and equal poly resistors, and sets the
gm2 tail. MC1 and MC2 clamp the differential output, each gated by the opposite leg."
sch::pins {
    {iopin VDD} {iopin VSS} {ipin VIN} {ipin VREF} {opin OUTP} {opin OUTN}
    {ipin SMP} {ipin SMPB} {ipin SHT} {ipin SHTB} {ipin AZ} {ipin AZB}
    {ipin EQ} {ipin EQB} {ipin VBN} {ipin VBP} {ipin VBC}
}

# Place the input and tap switches
sch::mos nfet_01v8_lvt MS1 6 0.15 2 VIN SMP GP VSS "lvt, because standard-threshold gates
stop conducting mid-supply at ss_cold;
2.9 kohm worst over 0.82 to 0.98 V there"
sch::mos pfet_01v8_lvt MS2 6 0.35 1 VIN SMPB GP VDD "lvt at L 0.35, the kit's shortest;
W 6 brings its charge near MS1's"
sch::mos nfet_01v8_lvt MS3 6 0.15 2 VREF SHT GP VSS "matches MS1"
sch::mos pfet_01v8_lvt MS4 6 0.35 1 VREF SHTB GP VDD "matches MS2"
sch::newRow

# Place gm1 with its cascode and tail
sch::mos nfet_01v8_lvt M1 20 0.15 4 XN GP TAIL1 VSS "gm1 about 0.95 mS at 50 uA,
about 30 fF of gate"
sch::mos nfet_01v8_lvt M2 20 0.15 4 XP VREF TAIL1 VSS "matches M1"
sch::mos nfet_01v8 M3 6 0.15 2 OUTN VBC XN VSS "cascode, holds the gm1 drains
near 0.6 V"
sch::mos nfet_01v8 M4 6 0.15 2 OUTP VBC XP VSS "matches M3"
sch::mos nfet_01v8 MT1 32 0.5 8 TAIL1 VBN VSS VSS "1:1 with the VBN diode, 100 uA at
code 7; short and wide for its
40 mV of headroom at ss_cold"
sch::newRow

# Place the loads and gm2
sch::mos pfet_01v8 MP1 45 0.5 9 OUTP VBP VDD VDD "9/8 of the VBP diode, 112 uA,
half of both tails"
sch::mos pfet_01v8 MP2 45 0.5 9 OUTN VBP VDD VDD "matches MP1"
sch::mos nfet_01v8_lvt M5 12 0.3 2 OUTP HP TAIL2 VSS "gm2 of the split at 65 uA"
sch::mos nfet_01v8_lvt M6 12 0.3 2 OUTN HN TAIL2 VSS "matches M5"
sch::mos nfet_01v8_lvt MT2 42 0.25 6 TAIL2 CMX VSS VSS "gm2 tail, 10.5 times MCD, 130 uA;
L 0.25 keeps its gate off CMX, whose
pole sets the CMFB margin"
sch::newRow

# Place the hold capacitors and the auto-zero switches
sch::mim CHP 6 6 HP VSS "Coc, about 80 fF"
sch::mim CHN 6 6 HN VSS "matches CHP"
sch::mos pfet_01v8 MA1 8 0.15 2 HP AZB OUTP VDD "passes the output level, 1.0 to 1.4 V
over the corners; 8 kohm at ss_cold, and
W 6 left the memory as it was and cost
4 % of the gain"
sch::mos nfet_01v8 MA2 4 0.15 1 OUTP AZ HP VSS "half width, offsets the charge of MA1"
sch::mos pfet_01v8 MA3 8 0.15 2 HN AZB OUTN VDD "matches MA1"
sch::mos nfet_01v8 MA4 4 0.15 1 OUTN AZ HN VSS "matches MA2"
sch::newRow

# Place the equalising switches
sch::mos pfet_01v8 ME1 18 0.15 6 OUTN EQB OUTP VDD "equalises the outputs after the strobe;
W 18 leaves a 0.8 V swing 5 mV from a
mid-scale cycle after 0.58 ns at ss_cold,
where W 6 left 19 mV"
sch::mos nfet_01v8 ME2 3 0.15 1 OUTP EQ OUTN VSS "NMOS half of the equaliser, on only
where the output level is low (ff_hot)"
sch::newRow

# Place the common-mode sense legs
sch::mos nfet_01v8_lvt MF1 24 0.15 4 VDD OUTP FP VSS "sense follower, own leg so that
the loop sees the mean; wide for a low VGS"
sch::mos nfet_01v8 MFS1 6 0.5 2 FP VBN VSS VSS "leg sink, 19 uA, keeps the leg on
over the clamped swing"
sch::mos nfet_01v8_lvt MF2 24 0.15 4 VDD OUTN FN VSS "matches MF1"
sch::mos nfet_01v8 MFS2 6 0.5 2 FN VBN VSS VSS "matches MFS1"
sch::poly RCP 0.69 14 FP CMX VSS "averaging resistor, about 7 kohm;
its 6 uA lifts the output level"
sch::poly RCN 0.69 14 FN CMX VSS "matches RCP"
sch::mim CFP 5 5 FP CMX "bypasses RCP, cancels the pole
of the sense node"
sch::mim CFN 5 5 FN CMX "matches CFP"
sch::newRow
sch::mos nfet_01v8_lvt MCD 4 0.25 1 CMX CMX VSS VSS "CMFB diode, wide for a low VGS so that
the output level is 1.37 V at ss_cold"
sch::newRow

# Place the differential clamp
sch::mos pfet_01v8 MC1 4 0.15 1 OUTN FN OUTP VDD "clamp, turns on once OUTP leads OUTN
by its threshold less the leg's VGS: 0.46 V
at ss_hot, 0.78 V at ss_cold; W 4 keeps
the gain at ss_hot"
sch::mos pfet_01v8 MC2 4 0.15 1 OUTP FP OUTN VDD "matches MC1"
sch::newRow

# Load every net with its drawn wire
sch::wire_loads preamp

sch::write [lindex $argv 0]
