# Slice phase generator schematic

source [file join [file dirname [info script]] schematic.tcl]

# Set the delay-stage channel lengths
array set length {
    skew 0.55 strobe 0.3 settle 0.8 width 0.45 open 0.65
}

sch::reset
sch::text -300 -820 0.5 "Slice phase generator"
sch::text -300 -760 0.25 "Written by scripts/schematics/phases.tcl. Change the script and rerun it.
SMP and SHT come from a NAND pair fed back from the complementary outputs, so each
switch pair is off before the other turns on. The switch clock rises late so that AZ opens
ahead of SHT, and LAT falls late so that ST closes first. LAT leads LATB by one gate, so the
latch output tail is on before its input stage starts. EQ and AZ are timed from LAT by
long-channel inverters. ST shares the gate that ends AZ, so it falls one gate after CCLK rises.
PD holds SMP, SHT and LAT low, so in power-down neither VIN nor the tap reaches gm1 and the
latch rests in reset with no PMOS drain pulled low. Gate PMOS are hvt for the same reason."
sch::pins {
    {iopin VDD} {iopin VSS} {ipin CCLK} {ipin PD} {opin SMP} {opin SMPB} {opin SHT} {opin SHTB}
    {opin AZ} {opin AZB} {opin EQ} {opin EQB} {opin LAT} {opin LATB} {opin ST} {opin STB}
}

# Invert the power-down input
sch::inv 0 PD PDB 0.42 0.84 0.15 "static in operation"
sch::newRow

# Buffer the clock
sch::inv 1 CCLK CKN 0.84 2.35 0.15 "small load on the
shared CCLK line"
sch::inv 2 CKN CKP 0.84 2.35 0.15 "drives four gates"
sch::newRow

# Hold back the rising edge of the switch clock
sch::inv 3 CKP SKEWB 0.42 1.18 $length(skew) "long channel sets
the AZ to SHT gap"
sch::inv 4 SKEWB SKEWED 0.42 1.18 0.15 "restores the edge"
sch::nand2 5 CKP SKEWED CKDN 0.84 1.18 "falls late, rises at once"
sch::newRow
sch::inv 6 CKDN CKD 0.84 2.35 0.15 "true switch clock"
sch::newRow

# Generate non-overlapping SMP and SHT
sch::nand3 7 CKD SHTB PDB SMPX 1.26 1.18 "drives the SMP buffer,
three in series"
sch::inv 8 SMPX SMP 1.0 2.8 0.15 "drives the preamplifier
switches, about 15 fF"
sch::newRow
sch::inv 9 SMP SMPB 1.0 2.8 0.15 "complement for the switch PMOS"
sch::nand3 10 CKDN SMPB PDB SHTX 1.26 1.18 "matches M7"
sch::inv 11 SHTX SHT 1.0 2.8 0.15 "matches M8"
sch::newRow
sch::inv 12 SHT SHTB 1.0 2.8 0.15 "matches M9"
sch::newRow

# Hold back the falling edge of the strobe
sch::inv 13 CKP STROBEHOLDB 0.42 1.18 $length(strobe) "long channel holds LAT
until ST has fallen"
sch::inv 14 STROBEHOLDB STROBEHOLD 0.42 1.18 0.15 "restores the edge"
sch::a21oi 15 CKP STROBEHOLD PD LAT 3.0 6.0 "drives the latch output tail,
PMOS doubled for the series pair"
sch::newRow
sch::inv 16 LAT LATB 4.0 11.2 0.15 "drives the 16 um latch input
tail and the reset devices"
sch::newRow

# Delay from the strobe to equalise and auto-zero
sch::inv 17 LAT DECIDEDB 0.42 1.18 $length(settle) "waits for the latch decision"
sch::inv 18 DECIDEDB DECIDED 0.42 1.18 0.15 "restores the edge"
sch::inv 19 DECIDED EQUALB 0.42 1.18 $length(width) "first half of the EQ width"
sch::newRow
sch::inv 20 EQUALB EQUALED 0.42 1.18 $length(width) "second half of the EQ width"
sch::inv 21 EQUALED OPENB 0.42 1.18 $length(open) "EQ to AZ non-overlap"
sch::inv 22 OPENB OPENED 0.42 1.18 0.15 "restores the edge"
sch::newRow

# Form the equalise pulse
sch::nor2 23 DECIDEDB EQUALED EQX 0.84 2.35 "high between the two delays"
sch::inv 24 EQX EQB 1.0 2.8 0.15 "drives the equalising
switches, about 15 fF"
sch::newRow
sch::inv 25 EQB EQ 1.0 2.8 0.15 "matches M24"
sch::newRow

# End auto-zero and the storage latch window at the rising edge
sch::nand2 26 OPENED CKN AZX 2.0 2.8 "drives the AZ and ST buffers"
sch::inv 27 AZX AZ 1.0 2.8 0.15 "drives the auto-zero
switches, about 15 fF"
sch::newRow
sch::inv 28 AZ AZB 1.0 2.8 0.15 "matches M27"
sch::inv 29 AZX ST 0.84 2.35 0.15 "storage latch enable"
sch::inv 30 ST STB 0.84 2.35 0.15 "complement enable"
sch::newRow

# Load the phase lines
set index 0
foreach net {SMP SMPB SHT SHTB AZ AZB EQ EQB} {
    incr index
    sch::load Cw$index 15f $net "preamplifier switch gates
and wire, estimated"
}
foreach net {LAT LATB ST STB} {
    incr index
    sch::load Cw$index 3f $net "wire to the latch, estimated"
}

sch::write [lindex $argv 0]
