# Comparator latch schematic

source [file join [file dirname [info script]] schematic.tcl]

sch::reset
sch::text -300 -820 0.5 "Comparator latch"
sch::text -300 -760 0.25 "Written by scripts/schematics/latch.tcl. Change the script and rerun it.
Double-tail latch with a PMOS input stage, because the follower outputs sit at 0.52 to 0.85 V
and a StrongARM stack runs out of headroom at ss, -40 C and 1.7 V. The input stage integrates
onto DIN and DIP, which release the output pair. DECN falls when INP is above INN. Both
decision nodes rest high while LAT is low, so ST must fall before LAT does. The storage
latch feedback closes only while ST is low, so a new decision never fights it.
LAT leads LATB, so the output tail is on before the input stage starts."
sch::pins {
    {iopin VDD} {iopin VSS} {ipin INP} {ipin INN} {ipin LAT} {ipin LATB}
    {ipin ST} {ipin STB} {opin Q}
}

# Place the input stage
sch::mos pfet_01v8_hvt M1 22 0.15 2 TAIL LATB VDD VDD "input tail, limits the pair
overdrive to keep the offset low,
hvt because it heads the input stage
in power-down"
sch::mos pfet_01v8 M2 48 0.2 12 DIN INP TAIL VDD "input pair; its area sets the slice's
offset (16 seeds at tt: 2.1 mV at W 16,
1.5 mV at W 48); L 0.2, because at L 0.5
it barely turns on at ss_cold"
sch::mos pfet_01v8 M3 48 0.2 12 DIP INN TAIL VDD "matches M2"
sch::mos nfet_01v8 M4 1 0.15 1 DIN LATB VSS VSS "clears DIN while LAT is low"
sch::mos nfet_01v8 M5 1 0.15 1 DIP LATB VSS VSS "matches M4"
sch::newRow

# Place the regenerative output stage
sch::mos nfet_01v8 M6 6 0.15 2 FOOT LAT VSS VSS "output tail"
sch::mos nfet_01v8 M7 2 0.3 1 DECP DECN FOOT VSS "regenerative NMOS pair,
long for matching"
sch::mos nfet_01v8 M8 2 0.3 1 DECN DECP FOOT VSS "matches M7"
sch::mos pfet_01v8 M9 2 0.3 1 DECP DECN VDD VDD "regenerative PMOS pair,
long for matching"
sch::mos pfet_01v8 M10 2 0.3 1 DECN DECP VDD VDD "matches M9"
sch::newRow
sch::mos pfet_01v8 M11 6 0.15 1 DECP DIN VDD VDD "holds DECP up until DIN rises,
stronger than M7 so that nothing
regenerates before the input stage acts"
sch::mos pfet_01v8 M12 6 0.15 1 DECN DIP VDD VDD "matches M11"
sch::newRow

# Couple into the storage latch
sch::tristate 13 DECN HOLDP ST STB 0.42 1.18 "coupling tri-state,
minimum load on DECN"
sch::tristate 14 DECP HOLDN ST STB 0.42 1.18 "matches M13"
sch::newRow

# Close the storage loop while ST is low
sch::tristate 15 HOLDP HOLDN STB ST 0.42 0.6 "hold loop, minimum size"
sch::tristate 16 HOLDN HOLDP STB ST 0.42 0.6 "matches M15"
sch::newRow

# Drive the output
sch::inv 17 HOLDN Q 0.84 2.35 0.15 "drives an inv_1 and
its wire at full swing"
sch::newRow

# Load every net with its drawn wire, and Q with its route beyond the slice
sch::wire_loads latch
sch::load CwQ 10f Q "route to the control, estimated"

sch::write [lindex $argv 0]
