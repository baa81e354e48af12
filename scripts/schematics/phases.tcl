# Slice phase generator schematic

source [file join [file dirname [info script]] schematic.tcl]

sch::reset
sch::text -300 -820 0.5 "Slice phase generator"
sch::text -300 -760 0.25 "Written by scripts/schematics/phases.tcl. Change the script and rerun it.
SMP and SHT come from a NAND pair fed back from the complementary outputs, so each
switch pair is off before the other turns on. The switch clock comes from CCLK through a
short skew pair, apart from the AZ and strobe clock, so AZ opens ahead of SHT and the
input switch closes eight gates after the CCLK rise. LAT falls late so that ST closes first.
LAT leads LATB by one gate, so the latch output tail is on before its input stage starts.
EQ and AZ are timed by a chain of short inverters from STROBEHOLDB, which rises with LAT
but falls three gates after the CCLK rise, so the chain is back at rest early in the next
high phase. ST shares the gate that ends AZ, so it falls two gates after the CCLK
rise. PD holds SMP, SHT and LAT low, so in power-down neither VIN nor the tap reaches gm1
and the latch rests in reset with no PMOS drain pulled low. Gate PMOS are hvt for the same
reason. Every net carries its wire from the extracted slice. The input and tap switch
drivers sit beside the input switches, so their lines are short and their drivers narrow;
the auto-zero and equalise drivers sit above the latch, with the strobe gates."
sch::pins {
    {iopin VDD} {iopin VSS} {ipin CCLK} {ipin PD} {opin SMP} {opin SMPB} {opin SHT} {opin SHTB}
    {opin AZ} {opin AZB} {opin EQ} {opin EQB} {opin LAT} {opin LATB} {opin ST} {opin STB}
}

# Place one gate transistor, in fingers of 4 um at most
# Widths stay off W 6 and W 7 in two fingers: the kit's bins for those fail their
# parameter check at ff, 85 C, and the schematic would not simulate there.
proc fet {kind name w l drain gate source note} {
    if {$kind eq "n"} {
        set model nfet_01v8
        set bulk VSS
    } else {
        set model $sch::gatePmos
        set bulk VDD
    }
    set nf [expr {max(1, int(ceil($w / 4.0 - 1e-6)))}]
    sch::mos $model $name $w $l $nf $drain $gate $source $bulk $note
}

proc inv {name in out wn wp note} {
    fet n M${name}n $wn 0.15 $out $in VSS $note
    fet p M${name}p $wp 0.15 $out $in VDD "pairs with M${name}n"
}

# Invert the power-down input
inv 0 PD PDB 0.42 0.84 "static in operation"
sch::newRow

# Buffer the clock for AZ, ST and the strobe
inv 1 CCLK CKN 1.5 5.0 "PMOS sets the strobe edge; small,
since one clkbuf_16 drives seven slices"
inv 2 CKN CKP 3.0 2.0 "drives the strobe gate"
sch::newRow

# Clock the switches from CCLK, rising late and falling at once
inv 3 CCLK SKEWB 0.9 1.18 "weak NMOS keeps SHT behind the
AZ PMOS on a slow CCLK edge"
inv 4 SKEWB SKEWED 0.84 5.0 "PMOS sets the skew"
fet n M5na 4.0 0.15 CKDN SKEWED STACK5 "late input next to the output"
fet n M5nb 4.0 0.15 STACK5 CCLK VSS "series pair of M5na"
fet p M5pa 1.0 0.15 CKDN SKEWED VDD "pull-up of M5na, not timed"
fet p M5pb 3.0 0.15 CKDN CCLK VDD "opens the input switch after the strobe,
within 0.92 ns of the CCLK fall at ss_cold"
sch::newRow
inv 6 CKDN CKD 3.0 4.0 "true switch clock, ahead of SHTB"
sch::newRow

# Generate non-overlapping SMP and SHT
fet n M7na 5.0 0.15 SMPX CKD STACK7 "three in series pull SMPX down"
fet n M7nb 5.0 0.15 STACK7 SHTB STACKC7 "series pair of M7na"
fet n M7nc 5.0 0.15 STACKC7 PDB VSS "bottom of the stack"
fet p M7pa 4.0 0.15 SMPX CKD VDD "pull-up of M7na"
fet p M7pb 3.0 0.15 SMPX SHTB VDD "pull-up of M7nb"
fet p M7pc 1.0 0.15 SMPX PDB VDD "pull-up of M7nc, power-down only"
inv 8 SMPX SMP 4.0 16.0 "PMOS closes the input switch
and sets the start of the amplify phase"
sch::newRow
inv 9 SMP SMPB 4.0 12.0 "PMOS starts the input-to-tap gap"
fet n M10na 8.0 0.15 SHTX CKDN STACK10 "three in series pull SHTX down"
fet n M10nb 8.0 0.15 STACK10 SMPB STACKC10 "series pair of M10na"
fet n M10nc 8.0 0.15 STACKC10 PDB VSS "bottom of the stack"
fet p M10pa 10.0 0.15 SHTX CKDN VDD "opens the tap switch, drives M11"
fet p M10pb 3.0 0.15 SHTX SMPB VDD "pull-up of M10nb"
fet p M10pc 1.0 0.15 SHTX PDB VDD "pull-up of M10nc, power-down only"
inv 11 SHTX SHT 5.0 12.0 "PMOS ends the input-to-tap gap"
sch::newRow
inv 12 SHT SHTB 3.0 12.0 "PMOS sets the tap-to-input gap"
sch::newRow

# Hold back the falling edge of the strobe
inv 13 CKP STROBEHOLDB 0.84 3.0 "holds LAT until ST has fallen;
PMOS starts the EQ wait with LAT"
inv 14 STROBEHOLDB STROBEHOLD 0.42 2.0 "restores the edge"
fet n M15na 4.0 0.15 LAT CKP STACK15 "resets the latch"
fet n M15nb 4.0 0.15 STACK15 STROBEHOLD VSS "series pair of M15na"
fet n M15nc 3.0 0.15 LAT PD VSS "holds LAT low in power-down"
fet p M15pa 20.0 0.15 PULLUP15 CKP VDD "strobes through two in series"
fet p M15pb 2.0 0.15 PULLUP15 STROBEHOLD VDD "only holds LAT until STROBEHOLD
rises, so it is narrow"
fet p M15pc 20.0 0.15 LAT PD PULLUP15 "series with M15pa and M15pb"
sch::newRow
inv 16 LAT LATB 4.0 4.0 "drives the 22 um latch input
tail and the reset devices"
sch::newRow

# Delay from the strobe to equalise and auto-zero
# Start the chain from STROBEHOLDB, not LAT: AZX closes auto-zero as soon as CKN rises if
# OPENED is still high from the last cycle, and at ss_cold the control's CCLK high phase is
# only 2.2 ns, too short for a reset that waits for LAT to fall.
fet n M17n 2.5 0.15 DECIDEDB STROBEHOLDB VSS "with M23 waits for the latch decision"
fet p M17p 2.0 0.15 DECIDEDB STROBEHOLDB VDD "resets at once"
inv 18 DECIDEDB DECIDED 1.0 2.0 "starts the EQ width"
fet n M19n 1.5 0.15 EQUALB DECIDED VSS "first half of the EQ width"
fet p M19p 2.0 0.15 EQUALB DECIDED VDD "resets at once"
sch::newRow
fet n M20n 1.5 0.15 EQUALED EQUALB VSS "resets at once"
fet p M20p 2.5 0.15 EQUALED EQUALB VDD "second half of the EQ width"
fet n M21n 0.42 0.15 OPENB EQUALED VSS "EQ to AZ non-overlap"
fet p M21p 2.0 0.15 OPENB EQUALED VDD "resets at once"
inv 22 OPENB OPENED 1.0 1.5 "restores the edge into M26; PMOS
at W 1.5 holds auto-zero back until
the equalise has ended at ff_hot"
sch::newRow

# Form the equalise pulse
fet n M23na 0.84 0.15 EQX DECIDEDB VSS "high between the two delays"
fet n M23nb 0.84 0.15 EQX EQUALED VSS "pull-down of M23pb"
fet p M23pa 10.0 0.15 STACK23 DECIDEDB VDD "series pair of M23pb; at W 8 the pulse
never formed at ff, -40 C, 1.7 V"
fet p M23pb 10.0 0.15 EQX EQUALED STACK23 "pull-up of M23nb"
inv 24 EQX EQB 4.0 8.0 "PMOS ends the equalise; narrow, so that
EQX rises through the series pair in time"
sch::newRow
inv 25 EQB EQ 3.0 10.0 "drives the equalising NMOS"
sch::newRow

# End auto-zero and the storage latch window at the rising edge
# CKNA is a copy of CKN for this gate, so that M26 does not load the strobe path
inv 31 CCLK CKNA 2.0 1.5 "NMOS opens auto-zero at the CCLK rise;
its PMOS only resets before the strobe"
fet n M26na 3.0 0.15 AZX OPENED STACK26 "drives the AZ and ST buffers"
fet n M26nb 3.0 0.15 STACK26 CKNA VSS "series pair of M26na"
fet p M26pa 2.0 0.15 AZX OPENED VDD "pull-up of M26na"
fet p M26pb 12.0 0.15 AZX CKNA VDD "opens auto-zero at the CCLK rise,
ahead of SHT"
inv 27 AZX AZ 8.0 10.0 "drives the auto-zero NMOS; PMOS
sets the EQ to AZ gap, NMOS W 8 ends
auto-zero ahead of SHT at ff_hot"
sch::newRow
inv 28 AZ AZB 2.0 16.0 "PMOS opens the auto-zero PMOS
ahead of SHT"
inv 29 AZX ST 0.84 2.35 "storage latch enable"
inv 30 ST STB 0.84 2.35 "complement enable"
sch::newRow

# Load every net with its drawn wire
sch::wire_loads phases

sch::write [lindex $argv 0]
