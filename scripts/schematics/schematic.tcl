# Leaf schematic writer

namespace eval sch {
    variable lines {}
    variable labelCount 0
    variable column 0
    variable row 0
    variable columns 6
    variable pitchX 320
    variable pitchY 220
    variable gatePmos pfet_01v8_hvt
}

proc sch::reset {} {
    variable lines {}
    variable labelCount 0
    variable column 0
    variable row 0
}

proc sch::emit {text} {
    variable lines
    lappend lines $text
}

proc sch::label {x y net flip} {
    variable labelCount
    incr labelCount
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$labelCount lab=$net}"
}

proc sch::text {x y size body} {
    emit "T {$body} $x $y 0 0 $size $size {}"
}

# Take the next place on the device grid
proc sch::place {} {
    variable column
    variable row
    variable columns
    variable pitchX
    variable pitchY
    set x [expr {$column * $pitchX}]
    set y [expr {$row * $pitchY}]
    incr column
    if {$column >= $columns} {
        set column 0
        incr row
    }
    return [list $x $y]
}

proc sch::newRow {} {
    variable column
    variable row
    if {$column != 0} {
        set column 0
        incr row
    }
}

proc sch::pins {specs} {
    set y -400
    set count 0
    foreach spec $specs {
        lassign $spec kind net
        incr y 30
        incr count
        emit "C {devices/${kind}.sym} -300 $y 0 0 {name=p$count lab=$net}"
    }
}

# Place a kit MOS device with its nets and sizing note
proc sch::mos {model name W L nf drain gate source bulk note} {
    lassign [place] x y
    emit "C {sky130_fd_pr/${model}.sym} $x $y 0 0 {name=$name
W=$W
L=$L
nf=$nf
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X
}"
    if {[string match pfet* $model]} {
        label [expr {$x + 20}] [expr {$y - 30}] $source 1
        label [expr {$x + 20}] [expr {$y + 30}] $drain 1
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $drain 1
        label [expr {$x + 20}] [expr {$y + 30}] $source 1
    }
    label [expr {$x - 20}] $y $gate 0
    label [expr {$x + 20}] $y $bulk 1
    text [expr {$x + 60}] [expr {$y - 100}] 0.2 $note
}

# Place an estimated load that the LVS netlist drops
proc sch::load {name value net note} {
    lassign [place] x y
    emit "C {devices/capa.sym} $x $y 0 0 {name=$name
value=$value
lvs_ignore=open}"
    label $x [expr {$y - 30}] $net 1
    label $x [expr {$y + 30}] VSS 1
    text [expr {$x + 40}] [expr {$y - 100}] 0.2 $note
}

# Place a coupling between two nets that the LVS netlist drops
proc sch::coupling {name value first second note} {
    lassign [place] x y
    emit "C {devices/capa.sym} $x $y 0 0 {name=$name
value=$value
lvs_ignore=open}"
    label $x [expr {$y - 30}] $first 1
    label $x [expr {$y + 30}] $second 1
    text [expr {$x + 40}] [expr {$y - 100}] 0.2 $note
}

# Load a leaf's nets with the drawn slice's extracted wire
proc sch::wire_loads {leaf} {
    variable wireLoads
    variable wireCouplings
    source [file join [file dirname [info script]] wire_loads.tcl]
    set index 0
    foreach {net value} [dict get $wireLoads $leaf] {
        if {$value < 0.05} {
            continue
        }
        incr index
        load Cw$index ${value}f $net "wire, extracted"
    }
    foreach coupling [dict get $wireCouplings $leaf] {
        lassign $coupling first second value
        incr index
        coupling Cw$index ${value}f $first $second "coupling, extracted"
    }
}

# Build static gates from kit devices
# Gate PMOS are hvt, as in the kit's standard cells, because a minimum-length pfet_01v8
# that rests off with the full supply across it leaks about 50 nA/um at ff, 85 C.
proc sch::inv {name in out wn wp l note} {
    variable gatePmos
    mos nfet_01v8 M${name}n $wn $l 1 $out $in VSS VSS $note
    mos $gatePmos M${name}p $wp $l 1 $out $in VDD VDD "pairs with M${name}n"
}

proc sch::nand2 {name a b out wn wp note} {
    variable gatePmos
    mos nfet_01v8 M${name}na $wn 0.15 1 $out $a STACK${name} VSS $note
    mos nfet_01v8 M${name}nb $wn 0.15 1 STACK${name} $b VSS VSS "series pair of M${name}na"
    mos $gatePmos M${name}pa $wp 0.15 1 $out $a VDD VDD "pull-up of M${name}na"
    mos $gatePmos M${name}pb $wp 0.15 1 $out $b VDD VDD "pull-up of M${name}nb"
}

proc sch::nand3 {name a b c out wn wp note} {
    variable gatePmos
    mos nfet_01v8 M${name}na $wn 0.15 1 $out $a STACK${name} VSS $note
    mos nfet_01v8 M${name}nb $wn 0.15 1 STACK${name} $b STACKC${name} VSS "series pair of M${name}na"
    mos nfet_01v8 M${name}nc $wn 0.15 1 STACKC${name} $c VSS VSS "bottom of the stack"
    mos $gatePmos M${name}pa $wp 0.15 1 $out $a VDD VDD "pull-up of M${name}na"
    mos $gatePmos M${name}pb $wp 0.15 1 $out $b VDD VDD "pull-up of M${name}nb"
    mos $gatePmos M${name}pc $wp 0.15 1 $out $c VDD VDD "pull-up of M${name}nc"
}

proc sch::nor2 {name a b out wn wp note} {
    variable gatePmos
    mos nfet_01v8 M${name}na $wn 0.15 1 $out $a VSS VSS $note
    mos nfet_01v8 M${name}nb $wn 0.15 1 $out $b VSS VSS "pull-down of M${name}pb"
    mos $gatePmos M${name}pa $wp 0.15 1 STACK${name} $a VDD VDD "series pair of M${name}pb"
    mos $gatePmos M${name}pb $wp 0.15 1 $out $b STACK${name} VDD "pull-up of M${name}nb"
}

# Output low while a1 and a2 are high, or while b is high
proc sch::a21oi {name a1 a2 b out wn wp note} {
    variable gatePmos
    mos nfet_01v8 M${name}na $wn 0.15 1 $out $a1 STACK${name} VSS $note
    mos nfet_01v8 M${name}nb $wn 0.15 1 STACK${name} $a2 VSS VSS "series pair of M${name}na"
    mos nfet_01v8 M${name}nc $wn 0.15 1 $out $b VSS VSS "pull-down of M${name}pc"
    mos $gatePmos M${name}pa $wp 0.15 1 PULLUP${name} $a1 VDD VDD "pull-up of M${name}na"
    mos $gatePmos M${name}pb $wp 0.15 1 PULLUP${name} $a2 VDD VDD "pull-up of M${name}nb"
    mos $gatePmos M${name}pc $wp 0.15 1 $out $b PULLUP${name} VDD "series with M${name}pa and M${name}pb"
}

proc sch::tristate {name in out en enb wn wp note} {
    variable gatePmos
    mos $gatePmos M${name}pi $wp 0.15 1 PULLUP${name} $in VDD VDD $note
    mos $gatePmos M${name}pe $wp 0.15 1 $out $enb PULLUP${name} VDD "enable of M${name}pi"
    mos nfet_01v8 M${name}ne $wn 0.15 1 $out $en PULLDOWN${name} VSS "enable of M${name}ni"
    mos nfet_01v8 M${name}ni $wn 0.15 1 PULLDOWN${name} $in VSS VSS "pull-down of M${name}pi"
}

proc sch::write {path} {
    variable lines
    set handle [open $path w]
    puts $handle "v {xschem version=3.4.5 file_version=1.2}"
    puts $handle "G {}"
    puts $handle "K {}"
    puts $handle "V {}"
    puts $handle "S {}"
    puts $handle "E {}"
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}
