# Latch input buffer schematic

source [file join [file dirname [info script]] schematic.tcl]

sch::reset
sch::text -300 -820 0.5 "Latch input buffer"
sch::text -300 -760 0.25 "Written by scripts/schematics/follower.tcl. Change the script and rerun it.
The followers use lvt devices because a regular nfet drops the output to about 0.43 V at
ss, -40 C and 1.7 V. Bulks stay on VSS, so the gain includes body effect. Each follower
runs at the gm3 of the constant-total-transconductance split at the drawn capacitances,
so the current that the third release spent here drives gm2's tail instead."
sch::pins {
    {iopin VDD} {iopin VSS} {ipin INP} {ipin INN} {opin OUTP} {opin OUTN} {ipin VBN}
}

# Place the followers and their sinks
sch::mos nfet_01v8_lvt M1 12 0.15 2 VDD INP OUTP VSS "gm3 of the split, 0.22 mS at 10 uA"
sch::mos nfet_01v8_lvt M2 12 0.15 2 VDD INN OUTN VSS "matches M1"
sch::mos nfet_01v8 M3 3.2 0.5 1 OUTP VBN VSS VSS "a tenth of the VBN diode, 10 uA
at code 7"
sch::mos nfet_01v8 M4 3.2 0.5 1 OUTN VBN VSS VSS "matches M3"
sch::newRow

# Load the outputs with their wires
sch::wire_loads follower

sch::write [lindex $argv 0]
