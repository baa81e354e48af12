# Preamplifier core layout

source [file join [file dirname [info script]] geometry.tcl]

namespace eval pa {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable netlist [file join $root build lvs preamp.spice]
    variable width 64.0
    variable axis 32.0
    variable x0 0
    variable y0 0

    # Net and device names seen across the axis
    variable net_mirror {
        OUTP OUTN OUTN OUTP XP XN XN XP HP HN HN HP FP FN FN FP VIN VREF VREF VIN
    }
    variable device_mirror {
        M1 M2 M2 M1 M3 M4 M4 M3 M5 M6 M6 M5 MP1 MP2 MP2 MP1 MA1 MA3 MA3 MA1
        MA2 MA4 MA4 MA2 MS1 MS3 MS3 MS1 MS2 MS4 MS4 MS2 MF1 MF2 MF2 MF1
        MFS1 MFS2 MFS2 MFS1 MC1 MC2 MC2 MC1 RCP RCN RCN RCP CHP CHN CHN CHP
        CFP CFN CFN CFP
    }

    # Rows, bottom to top: gate side, left half from the edge inwards, and
    # the middle. The right half mirrors the left. A quote turns a finger
    # so that its source is on the left, ~ draws a dummy of that size. The
    # outputs keep to their own side of the axis in the upper rows.
    variable rows {
        switches down {ntap MS2 MS2' ptap MS1 MS1'} {gap:2.0}
        gm1 down {ptap MT1 MT1' MT1 MT1' ~M2 M2 M1' M1 M2'} {}
        holds up {CFP CHP} {gap:5.4}
        gm2 down {ptap MT2 MT2' MT2 MT2' MT2 MT2' M4' M4 ~M5 M5' M5 M5' M5} {ptap}
        zeroing up {ptap MA2' ntap MA1 MA1' ME1' ME1} {ME2}
        loads down {ntap ~MP1 MP1' MP1 MP1' MP1 MP1' MP1 MP1' MP1 MP1'} {MC2 ntap MC1}
        sense down {ptap MFS1' MFS1 MF1 MF1' MF1 MF1' MF1 MF1' MF1 MF1'} {MCD}
        averaging up {RCP} {gap:4.6}
    }

    # Channel slots, bottom to top, below each row and above the last
    variable channels {
        {{rail VSS} {track SMPB SHTB} {track SMP SHT}}
        {{bus VIN} {rail VDD} {track GP} {track VREF} {bus VBN}}
        {{track TAIL1} {rail VSS} {track XP} {track XN}}
        {{rail VSS} {track HN} {track HP} {track CMX} {bus VBC}}
        {{track XP} {track XN} {track TAIL2} {rail VSS} {track HP HN}}
        {{rail VDD} {lane EQB} {lane AZB} {lane AZ} {lane EQ} {bus VBP} {track FP FN}}
        {{rail VDD} {track VBN} {track CMX}}
        {{rail VDD} {rail VSS} {track FP} {track FN} {track CMX}}
        {{track OUTP OUTN} {track VBN} {rail VSS}}
    }

    # Edge stubs and the lanes
    variable bottom_stubs {SMP 28.4 SMPB 29.2 VREF 32.0 SHT 34.8 SHTB 35.6}
    variable top_stubs {VBN 20.0 OUTP 30.0 OUTN 34.0}
    variable lanes {AZ {7.2 56.8} AZB {8.0 56.0} EQ {8.8 55.2} EQB {9.6 54.4}}
    variable labelled {GP XP XN TAIL1 TAIL2 HP HN FP FN CMX}

    # Metal1 share of an output contact, and of the other contacts of a
    # finger on an output, in percent
    variable output_strap 0
    variable near_output_strap 40

    # Rows whose fingers share diffusions
    variable shared_rows {gm2 zeroing loads sense}

    # Rows whose output contacts and gates join the output risers by metal3
    # lines inside the row. A contact line lies at the given depth from the
    # via end of the contacts, past the metal1 of the other contacts.
    variable row_lines {
        gm2 {OUTP 1.5 OUTN 2.4} zeroing {OUTP 1.8 OUTN 2.7} loads {OUTP 2.2 OUTN 3.2} sense {}
    }
}

# Geometry helpers, in um on the 5 nm grid
namespace eval pa {
    namespace import ::geometry::grid ::geometry::um
}

# Paint a rectangle in the block's own coordinates
proc pa::rect {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    geometry::rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

proc pa::via {kind x y} {
    variable x0
    variable y0
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.6} $kind]
    box values [um [expr {$x0 + $x - $half}]] [um [expr {$y0 + $y - $half}]] \
        [um [expr {$x0 + $x + $half}]] [um [expr {$y0 + $y + $half}]]
    sky130::${kind}_draw
}

# Local interconnect contact with its metal1
proc pa::mcon {x y {direction default}} {
    variable x0
    variable y0
    box values [um [expr {$x0 + $x - 0.085}]] [um [expr {$y0 + $y - 0.085}]] \
        [um [expr {$x0 + $x + 0.085}]] [um [expr {$y0 + $y + 0.085}]]
    sky130::mcon_draw $direction
}

# Via1 stretched upright, for the contact strips of a finger
proc pa::upright_via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc pa::put_label {net layer x y} {
    variable x0
    variable y0
    box values [um [expr {$x0 + $x}]] [um [expr {$y0 + $y}]] \
        [um [expr {$x0 + $x}]] [um [expr {$y0 + $y}]]
    label $net center $layer
}

# Read the devices of the preamplifier subcircuit
proc pa::read_devices {} {
    variable netlist
    set handle [open $netlist]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [string map {sky130_fd_pr__ ""} [lindex $nodes end]]
        dict set devices [string range [lindex $words 0] 1 end] \
            [dict create model $model nets [lrange $nodes 0 end-1] params $params]
    }
    return $devices
}

proc pa::layer_box {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set result {}
    foreach value [select bbox] {lappend result [magic::i2u $value]}
    select clear
    return $result
}

proc pa::cell_box {cell} {
    load $cell
    select top cell
    set result {}
    foreach value [box values] {lappend result [magic::i2u $value]}
    select clear
    return $result
}

proc pa::kind {model} {
    if {[string match nfet* $model]} {return n}
    if {[string match pfet* $model]} {return p}
    if {[string match res* $model]} {return r}
    return c
}

# Generate a device cell under a name of its own
# The generator names a cell by a short hash of its parameters and paints a clashing device
# into the old cell, which the other blocks of the slice can hit, so each cell is renamed at once.
proc pa::generate {name device args} {
    set cell [string map {. p} pa_$name]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        cellname rename [magic::gencell_makecell sky130::$device {*}$args] $cell
    }
    return $cell
}

# Generate one finger and measure it. The drain contact is the left one.
proc pa::finger {model w l gate {drain 100} {source 100} {gate_via 100}} {
    variable fingers
    set key [list $model $w $l $gate $drain $source $gate_via]
    if {[info exists fingers($key)]} {return $fingers($key)}
    set top [expr {$gate eq "up"}]
    set cell [generate ${model}_w${w}_l${l}_${gate}_${drain}_${source}_$gate_via sky130_fd_pr__$model \
        w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}] viadrn $drain viasrc $source viagate $gate_via]
    set k [kind $model]
    set diffusion [layer_box $cell ${k}diff]
    set contacts [layer_box $cell ${k}diffc]
    set pad [layer_box $cell polycont]
    set result [dict create cell $cell box [cell_box $cell] diffusion $diffusion \
        left [expr {[lindex $contacts 0] + 0.085}] right [expr {[lindex $contacts 2] - 0.085}] \
        pad_x [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}] \
        pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}] \
        metal [layer_box $cell metal1]]
    set fingers($key) $result
    return $result
}

proc pa::capacitor {w l} {
    variable fingers
    set key [list cap $w $l]
    if {[info exists fingers($key)]} {return $fingers($key)}
    set cell [generate cap_w${w}_l$l sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set result [dict create cell $cell box [cell_box $cell] \
        plate [layer_box $cell mimcap] contact [layer_box $cell mimcc] \
        strip [layer_box $cell via3]]
    set fingers($key) $result
    return $result
}

proc pa::resistor {w l} {
    variable fingers
    set key [list res $w $l]
    if {[info exists fingers($key)]} {return $fingers($key)}
    set name [string map {. p} [format %.2f $w]]
    set cell [generate res_w${w}_l$l sky130_fd_pr__res_high_po_$name l $l guard 0]
    set result [dict create cell $cell box [cell_box $cell] ends [layer_box $cell viali]]
    set fingers($key) $result
    return $result
}

# Mirror a half row: reverse it, swap the devices and keep every
# terminal's net mirrored across the axis
proc pa::mirror_half {half devices} {
    variable net_mirror
    variable device_mirror
    set result {}
    foreach token [lreverse $half] {
        if {[regexp {^(~?)([A-Z][A-Z0-9]*)('?)$} $token -> dummy name turned]} {
            set other $name
            if {[dict exists $device_mirror $name]} {set other [dict get $device_mirror $name]}
            if {$dummy ne ""} {
                lappend result ~$other
                continue
            }
            set nets [dict get $devices $name nets]
            set left [lindex $nets 0]
            set right [lindex $nets 2]
            if {$turned ne ""} {lassign [list $right $left] left right}
            set map [dict merge [dict create $left $left $right $right] \
                [dict filter $net_mirror key $left $right]]
            set want_left [dict get $map $right]
            set other_nets [dict get $devices $other nets]
            if {[lindex $other_nets 0] eq $want_left} {
                lappend result $other
            } else {
                lappend result $other'
            }
        } else {
            lappend result $token
        }
    }
    return $result
}

# Element of a row: geometry, extent along the row and pins
proc pa::element {token devices counts gate {bare 0}} {
    variable output_strap
    variable near_output_strap
    if {$token in {ntap ptap}} {
        return [dict create type tap polarity [string index $token 0] x1 -0.205 x2 0.205]
    }
    if {[regexp {^gap:(.*)$} $token -> value]} {
        return [dict create type gap x1 0 x2 $value]
    }
    regexp {^(~?)([A-Z][A-Z0-9]*)('?)$} $token -> dummy name turned
    set device [dict get $devices $name]
    set model [dict get $device model]
    set params [dict get $device params]
    set k [kind $model]
    set count [dict get $counts $name]
    switch $k {
        c {
            set geometry [capacitor [dict get $params w] [dict get $params l]]
            lassign [dict get $geometry box] bx1 by1 bx2 by2
            return [dict create type cap name $name geometry $geometry x1 $bx1 x2 $bx2]
        }
        r {
            set geometry [resistor [dict get $params w] [dict get $params l]]
            lassign [dict get $geometry box] bx1 by1 bx2 by2
            return [dict create type res name $name geometry $geometry x1 $by1 x2 $by2]
        }
    }
    set m 1
    if {[dict exists $params m]} {set m [dict get $params m]}
    set w [grid [expr {[dict get $params w] * $m / double($count)}]]
    set l [dict get $params l]
    set nets [dict get $device nets]
    if {$dummy ne ""} {
        set bulk [lindex $nets 3]
        set nets [list $bulk $bulk $bulk $bulk]
    }
    set left [lindex $nets 0]
    set right [lindex $nets 2]
    if {$turned ne ""} {lassign [list $right $left] left right}

    # Leave output contacts on li1 for the row lines to tap, and strap the
    # other contacts of a finger on an output only at their via end,
    # because metal1 beside an output loads it
    set straps {}
    foreach net [list $left $right] {
        if {$net in {OUTP OUTN}} {
            lappend straps [expr {$gate eq "up" ? "+" : "-"}]$output_strap
        } elseif {[lindex $nets 1] in {OUTP OUTN} || $left in {OUTP OUTN} || $right in {OUTP OUTN}} {
            lappend straps [expr {$gate eq "up" ? "+" : "-"}]$near_output_strap
        } else {
            lappend straps 100
        }
    }
    # Gate pads of shared rows stay on li1 and get a contact at the pin only
    set gate_via [expr {$bare && $dummy eq "" ? 0 : 100}]
    set geometry [finger $model $w $l $gate {*}$straps $gate_via]
    lassign [dict get $geometry diffusion] dx1 dy1 dx2 dy2
    return [dict create type mos name $name model $model l $l polarity $k \
        dummy [expr {$dummy ne ""}] geometry $geometry x1 $dx1 x2 $dx2 \
        left $left right $right gate [lindex $nets 1]]
}

proc pa::spacing {a b} {
    set ta [dict get $a type]
    set tb [dict get $b type]
    if {$ta eq "gap" || $tb eq "gap"} {return 0}
    if {$ta eq "cap" && $tb eq "cap"} {return 1.5}
    if {$ta in {cap res} || $tb in {cap res}} {return 1.0}
    set pa [dict get $a polarity]
    set pb [dict get $b polarity]
    set wa [expr {$ta eq "tap" ? ($pa eq "n" ? "p" : "n") : $pa}]
    set wb [expr {$tb eq "tap" ? ($pb eq "n" ? "p" : "n") : $pb}]
    if {$wa ne $wb} {return 0.8}
    if {$ta eq "tap" || $tb eq "tap"} {return 0.4}
    if {[dict get $a model] eq [dict get $b model] && [dict get $a l] == [dict get $b l]} {
        return 0.3
    }
    return 0.8
}

# Two fingers can share a diffusion when the contact between them is one
# net. Gate pads of different nets clash below L 0.3.
proc pa::shares {a b} {
    foreach element [list $a $b] {
        if {[dict get $element type] ne "mos" || [dict get $element dummy]} {return 0}
    }
    if {[dict get $a model] ne [dict get $b model] || [dict get $a l] != [dict get $b l]} {return 0}
    if {[dict get $a geometry diffusion] ne [dict get $b geometry diffusion]} {return 0}
    if {[dict get $a right] ne [dict get $b left]} {return 0}
    return [expr {[dict get $a gate] eq [dict get $b gate] || [dict get $a l] >= 0.3}]
}

# Place every row along x and gather its pins, relative to its baseline
proc pa::place_rows {devices} {
    variable rows
    variable axis
    variable shared_rows
    set placed {}
    foreach {name gate half middle} $rows {
        set tokens [concat $half $middle [mirror_half $half $devices]]
        set counts [dict create]
        foreach token $tokens {
            if {[regexp {^([A-Z][A-Z0-9]*)'?$} $token -> device]} {dict incr counts $device}
        }
        set elements {}
        foreach token $tokens {
            lappend elements [element $token $devices $counts $gate [expr {$name in $shared_rows}]]
        }

        # Spread the row along x, centred on the axis. Fingers that share
        # a diffusion overlap on their common contact.
        set x 0
        set previous ""
        set positions {}
        set groups {}
        set group 0
        foreach element $elements {
            if {$previous ne "" && $name in $shared_rows && [shares $previous $element]} {
                set origin [expr {[lindex $positions end] + [dict get $previous geometry right] -
                    [dict get $element geometry left]}]
            } else {
                if {$previous ne ""} {set x [expr {$x + [spacing $previous $element]}]}
                set origin [expr {$x - [dict get $element x1]}]
                incr group
            }
            lappend positions $origin
            lappend groups $group
            set x [expr {$origin + [dict get $element x2]}]
            set previous $element
        }
        set shift [grid [expr {$axis - $x / 2.0}]]
        set row {}
        foreach element $elements origin $positions group $groups {
            dict set element x [grid [expr {$origin + $shift}]]
            dict set element group $group
            lappend row $element
        }
        lappend placed [dict create name $name gate $gate elements $row]
    }
    return $placed
}

# Pin of a contact, taken into the row for an output with a line there
proc pa::contact_pin {row net side x sign} {
    variable row_lines
    set name [dict get $row name]
    if {[dict exists $row_lines $name $net]} {
        set depth [dict get $row_lines $name $net]
        return [list $net row $x [expr {$sign * $depth}] line]
    }
    return [list $net $side $x [expr {$sign * 0.18}] sd]
}

# Vertical extent and pins of a row, relative to its baseline. A pin is
# {net side x y kind}, side being the channel it faces.
proc pa::row_pins {row} {
    variable row_lines
    variable top_stubs
    variable shared_rows
    set gate [dict get $row gate]
    set sd [expr {$gate eq "up" ? "down" : "up"}]
    set sign [expr {$gate eq "up" ? 1 : -1}]
    set low 0
    set high 0
    set pins {}
    set cells {}
    set bars {}
    set runs [dict create]
    set run 0
    set last_group ""
    set last_gate ""
    foreach element [dict get $row elements] {
        set x [dict get $element x]
        if {[dict get $element type] ne "mos"} {set last_group ""}
        switch [dict get $element type] {
            tap {
                set net [expr {[dict get $element polarity] eq "n" ? "VDD" : "VSS"}]
                set cy [expr {$sign * 0.42}]
                lappend pins [list $net auto $x $cy tap]
                set low [expr {min($low, $cy - 0.42)}]
                set high [expr {max($high, $cy + 0.42)}]
            }
            mos {
                set geometry [dict get $element geometry]
                lassign [dict get $geometry diffusion] dx1 dy1 dx2 dy2
                set oy [expr {$gate eq "up" ? -$dy1 : -$dy2}]
                lassign [dict get $geometry box] bx1 by1 bx2 by2
                set low [expr {min($low, $oy + $by1)}]
                set high [expr {max($high, $oy + $by2)}]
                set py [expr {$sign * 0.18}]
                set gy [expr {$oy + [dict get $geometry pad_y]}]
                set left [dict get $element left]
                set right [dict get $element right]
                set left_x [expr {$x + [dict get $geometry left]}]
                set right_x [expr {$x + [dict get $geometry right]}]
                set shared [expr {[dict get $element group] == $last_group}]
                if {!$shared} {
                    lappend pins [contact_pin $row $left $sd $left_x $sign]
                }
                lappend pins [contact_pin $row $right $sd $right_x $sign]
                set pad_x [expr {$x + [dict get $geometry pad_x]}]
                if {![dict get $element dummy]} {
                    set net [dict get $element gate]
                    if {!$shared || $net ne $last_gate} {incr run}
                    dict lappend runs $run [list $net $pad_x $gy]
                    set last_gate $net
                }
                set last_group [dict get $element group]
                lappend cells [list [dict get $geometry cell] $x $oy {} $element]
            }
            cap {
                set geometry [dict get $element geometry]
                lassign [dict get $geometry box] bx1 by1 bx2 by2
                set oy [expr {-$by1}]
                set high [expr {max($high, $by2 - $by1)}]
                set flip [expr {[dict get $element name] in {CHN CFP}}]
                lappend cells [list [dict get $geometry cell] $x $oy [expr {$flip ? "h" : ""}] $element]
            }
            res {
                set geometry [dict get $element geometry]
                lassign [dict get $geometry box] bx1 by1 bx2 by2
                set oy [expr {-$bx1}]
                set high [expr {max($high, $bx2 - $bx1)}]
                lappend cells [list [dict get $geometry cell] $x $oy 90 $element]
            }
        }
    }

    # One gate pin for each run of fingers joined by a gate bar, the pad
    # nearest the riser for an output
    dict for {run pads} $runs {
        lassign [lindex $pads [expr {[llength $pads] / 2}]] net pad_x gy
        if {[dict exists $row_lines [dict get $row name]] && $net in {OUTP OUTN}} {
            set target [dict get $top_stubs $net]
            set best ""
            foreach pad $pads {
                set distance [expr {abs([lindex $pad 1] - $target)}]
                if {$best eq "" || $distance < $best} {
                    set best $distance
                    set pad_x [lindex $pad 1]
                }
            }
            lappend pins [list $net row $pad_x $gy gate_line]
        } else {
            set kind [expr {[dict get $row name] in $shared_rows ? "li_gate" : "gate"}]
            lappend pins [list $net $gate $pad_x $gy $kind]
        }
        if {[llength $pads] > 1} {
            lappend bars [list [lindex $pads 0 1] [lindex $pads end 1] $gy]
        }
    }
    return [dict create low $low high $high pins $pins cells $cells bars $bars]
}

# Cap pins, once the row is placed
proc pa::cap_pins {element x oy flip} {
    set geometry [dict get $element geometry]
    set sign [expr {$flip ? -1 : 1}]
    lassign [dict get $geometry contact] cx1 cy1 cx2 cy2
    lassign [dict get $geometry strip] sx1 sy1 sx2 sy2
    lassign [dict get $geometry plate] px1 py1 px2 py2
    lassign [dict get $geometry box] bx1 by1 bx2 by2
    return [dict create \
        top_x [grid [expr {$x + $sign * ($cx1 + $cx2) / 2.0}]] \
        strip_x [grid [expr {$x + $sign * ($sx1 + $sx2) / 2.0}]] \
        shelf_x [grid [expr {$x + $sign * ($px2 + $sx1) / 2.0}]] \
        low [expr {$oy + $by1}] high [expr {$oy + $by2}] \
        left [expr {$x + min($sign * $bx1, $sign * $bx2)}] \
        right [expr {$x + max($sign * $bx1, $sign * $bx2)}]]
}

# Metal3 keeps 1.34 from an unrelated MIM plate
proc pa::track_margin {rows index} {
    if {[dict get [lindex $rows $index] name] eq "holds"} {return 1.35}
    return 0.55
}

# Slots of a net in a channel, also those kept for one side
proc pa::slot_keys {slot_of channel net} {
    if {![dict exists $slot_of $channel]} {return {}}
    return [lsearch -all -inline -regexp [dict keys [dict get $slot_of $channel]] "^${net}(:|\$)"]
}

proc pa::draw {x0 y0} {
    variable width
    variable axis
    variable channels
    variable bottom_stubs
    variable top_stubs
    variable lanes
    variable labelled
    set pa::x0 $x0
    set pa::y0 $y0

    # Generate the devices, then return to the cell being drawn
    set parent [cellname list self]
    set devices [read_devices]
    set rows [place_rows $devices]
    set shapes {}
    foreach row $rows {lappend shapes [row_pins $row]}
    load $parent

    # Stack channels and rows
    set y 0
    set slot_y {}
    set row_y {}
    set count [llength $rows]
    for {set index 0} {$index <= $count} {incr index} {
        set previous [expr {$index == 0 ? "edge" : "row"}]
        set ys {}
        foreach slot [lindex $channels $index] {
            set type [lindex $slot 0]
            if {$previous eq "edge"} {
                set y 0.24
            } elseif {$previous eq "row"} {
                set y [expr {$y + ($type eq "rail" ? 0.6 : [track_margin $rows [expr {$index - 1}]])}]
            } else {
                set y [expr {$y + (($type eq "rail" || $previous eq "rail") ? 0.8 : 0.7)}]
            }
            lappend ys [grid $y]
            set previous [expr {$type eq "rail" ? "rail" : "track"}]
        }
        lappend slot_y $ys
        if {$index == $count} {
            set height [grid [expr {$y + 0.24}]]
            break
        }
        set shape [lindex $shapes $index]
        set y [expr {$y + [dict get [list edge 0.8 row 0.8 rail 0.6 \
            track [track_margin $rows $index]] $previous]}]
        set base [grid [expr {$y - [dict get $shape low]}]]
        lappend row_y $base
        set y [expr {$base + [dict get $shape high]}]
    }

    # Look up every slot by channel and net
    set slot_of [dict create]
    set rail_order [dict create]
    for {set index 0} {$index <= $count} {incr index} {
        set rails {}
        foreach slot [lindex $channels $index] sy [lindex $slot_y $index] {
            foreach net [lrange $slot 1 end] {
                dict set slot_of $index $net [list [lindex $slot 0] $sy]
            }
            if {[lindex $slot 0] eq "rail"} {lappend rails [list [lindex $slot 1] $sy]}
        }
        dict set rail_order $index $rails
    }

    # Place the cells and collect the pins with absolute positions
    set pins {}
    set line_pins {}
    set caps [dict create]
    set row_index 0
    foreach row $rows shape $shapes base $row_y {
        foreach item [dict get $shape cells] {
            lassign $item cell cx oy orientation element
            box values [um [expr {$x0 + $cx}]] [um [expr {$y0 + $base + $oy}]] \
                [um [expr {$x0 + $cx}]] [um [expr {$y0 + $base + $oy}]]
            if {$orientation eq ""} {
                getcell $cell child 0 0
            } else {
                getcell $cell $orientation child 0 0
            }
            if {[dict get $element type] eq "cap"} {
                dict set caps [dict get $element name] \
                    [cap_pins $element $cx [expr {$base + $oy}] [expr {$orientation eq "h"}]]
            }
            if {[dict get $element type] eq "res"} {
                lassign [dict get $element geometry ends] ex1 ey1 ex2 ey2
                set reach [expr {$ey2 - 0.2}]
                set name [dict get $element name]
                set nets [dict get $devices $name nets]
                set inner [expr {$cx < $axis ? 1 : -1}]
                set py [expr {$base + $oy}]
                lappend pins [list [lindex $nets 0] $row_index [expr {$cx + $inner * $reach}] $py res]
                lappend pins [list [lindex $nets 1] $row_index [expr {$cx - $inner * $reach}] $py res]
            }
            if {[dict get $element type] eq "mos" && [dict get $element dummy]} {
                set geometry [dict get $element geometry]
                lassign [dict get $geometry metal] mx1 my1 mx2 my2
                set py [expr {$base + $oy + [dict get $geometry pad_y]}]
                lassign [dict get $geometry diffusion] dx1 dy1 dx2 dy2
                if {[dict get $row gate] eq "up"} {
                    rect metal1 [expr {$cx + $mx1}] [expr {$base + $oy + $dy2 - 0.4}] \
                        [expr {$cx + $mx2}] [expr {$py + 0.1}]
                } else {
                    rect metal1 [expr {$cx + $mx1}] [expr {$base + $oy + $dy1 + 0.4}] \
                        [expr {$cx + $mx2}] [expr {$py - 0.1}]
                }
            }
        }
        # Join the gate pads of each run of fingers
        foreach bar [dict get $shape bars] {
            lassign $bar bx1 bx2 by
            set by [expr {$base + $by}]
            rect poly [expr {$bx1 - 0.165}] [expr {$by - 0.165}] [expr {$bx2 + 0.165}] [expr {$by + 0.165}]
            rect li [expr {$bx1 - 0.165}] [expr {$by - 0.085}] [expr {$bx2 + 0.165}] [expr {$by + 0.085}]
        }
        foreach pin [dict get $shape pins] {
            lassign $pin net side px py kind
            set py [expr {$base + $py}]
            if {$kind eq "tap"} {
                tap_draw $px $py [expr {$net eq "VDD" ? "n" : "p"}]
            }
            if {$side eq "row"} {
                lappend line_pins [list $net $px $py $kind]
                continue
            }
            if {$side eq "auto"} {
                set side [expr {[dict get $row gate] eq "up" ? "down" : "up"}]
                set channel [expr {$side eq "up" ? $row_index + 1 : $row_index}]
                if {![dict exists $slot_of $channel $net]} {
                    set side [expr {$side eq "up" ? "down" : "up"}]
                }
            }
            set channel [expr {$side eq "up" ? $row_index + 1 : $row_index}]
            set from [expr {$side eq "up" ? "below" : "above"}]
            if {[dict exists $slot_of $channel $net:$from]} {set net $net:$from}
            lappend pins [list $net $channel $px $py $kind]
        }

        # Cover each run of PMOS fingers and n taps with nwell
        set run {}
        foreach element [concat [dict get $row elements] [list [dict create type end]]] {
            set type [dict get $element type]
            set pmos [expr {($type eq "mos" && [dict get $element polarity] eq "p") ||
                ($type eq "tap" && [dict get $element polarity] eq "n")}]
            if {$pmos} {
                lappend run $element
                continue
            }
            if {[llength $run] > 0} {
                set left [expr {[dict get [lindex $run 0] x] + [dict get [lindex $run 0] x1] - 0.3}]
                set right [expr {[dict get [lindex $run end] x] + [dict get [lindex $run end] x2] + 0.3}]
                rect nwell $left [expr {$base + [dict get $shape low] - 0.05}] \
                    $right [expr {$base + [dict get $shape high] + 0.05}]
                set run {}
            }
        }
        incr row_index
    }

    # Bring the hold and sense plates up on metal4, and drop the VSS
    # bottom plates to the rail above
    set risers {}
    set names [lmap row $rows {dict get $row name}]
    set hold_row [lsearch -exact $names holds]
    set gm2_row [lsearch -exact $names gm2]
    foreach {name net} {CHP HP CHN HN} {
        set cap [dict get $caps $name]
        set middle [expr {([dict get $cap low] + [dict get $cap high]) / 2.0}]
        lappend risers [list $net [dict get $cap top_x] r$middle [expr {$gm2_row + 1}]]
        lappend pins [list VSS [expr {$hold_row + 1}] [dict get $cap shelf_x] \
            [expr {[dict get $cap high] - 0.35}] shelf]
    }
    set sense_row [lsearch -exact $names sense]
    foreach {name net} {CFP FP CFN FN} {
        set cap [dict get $caps $name]
        set middle [expr {([dict get $cap low] + [dict get $cap high]) / 2.0}]
        lappend risers [list $net [dict get $cap top_x] r$middle [expr {$sense_row + 1}]]
        lappend risers [list CMX [dict get $cap strip_x] r$middle [expr {$sense_row + 1}]]
    }

    # Run the outputs and VBN up on metal4, and the cascode sources
    # through the gap between the hold capacitors
    set output_channel [expr {$gm2_row + 1}]
    lappend risers [list OUTP 30.0 $output_channel $count] [list OUTN 34.0 $output_channel $count]
    lappend risers [list XP 31.0 $hold_row $output_channel] [list XN 33.0 $hold_row $output_channel]
    lappend risers [list VBN 12.0 1 $count] [list VBN 52.0 1 $count]

    # Extend every track over its pins, risers and stubs
    set spans [dict create]
    set stub_channel [dict create]
    foreach pin $pins {
        lassign $pin net channel px
        dict lappend spans $channel,$net $px
    }
    foreach riser $risers {
        lassign $riser net rx from to
        set first [expr {[string match r* $from] ? 0 : $from}]
        for {set channel $first} {$channel <= $to} {incr channel} {
            foreach key [slot_keys $slot_of $channel $net] {dict lappend spans $channel,$key $rx}
        }
    }
    foreach {net sx} $bottom_stubs {
        for {set channel 0} {![dict exists $slot_of $channel $net]} {incr channel} {}
        dict lappend spans $channel,$net $sx
        dict set stub_channel $net $channel
    }
    foreach {net sx} $top_stubs {
        dict lappend spans $count,$net $sx
    }

    # Draw the rails, tracks and buses
    dict for {channel nets} $slot_of {
        dict for {net slot} $nets {
            lassign $slot type sy
            switch $type {
                rail {
                    rect metal1 0 [expr {$sy - 0.24}] $width [expr {$sy + 0.24}]
                }
                bus {
                    rect metal3 0 [expr {$sy - 0.2}] $width [expr {$sy + 0.2}]
                }
                lane {
                    lassign [dict get $lanes $net] left right
                    rect metal3 [expr {$left - 0.2}] [expr {$sy - 0.17}] \
                        [expr {$right + 0.2}] [expr {$sy + 0.17}]
                    foreach lane_x [list $left $right] {
                        via via3 $lane_x $sy
                        rect metal4 [expr {$lane_x - 0.15}] [expr {$sy - 0.45}] \
                            [expr {$lane_x + 0.15}] [expr {$sy + 0.45}]
                    }
                }
                track {
                    if {![dict exists $spans $channel,$net]} {
                        error "net $net has no pin in channel $channel"
                    }
                    set xs [dict get $spans $channel,$net]
                    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
                    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
                    if {$x2 - $x1 < 1.0} {
                        set middle [expr {($x1 + $x2) / 2.0}]
                        set x1 [expr {$middle - 0.5}]
                        set x2 [expr {$middle + 0.5}]
                    }
                    rect metal3 $x1 [expr {$sy - 0.17}] $x2 [expr {$sy + 0.17}]
                    set name [lindex [split $net :] 0]
                    if {$name in $labelled} {put_label $name metal3 [expr {($x1 + $x2) / 2.0}] $sy}
                }
            }
        }
    }

    # Connect every pin to its slot
    set stubs {}
    set pads [dict create]
    foreach pin $pins {
        lassign $pin net channel px py kind
        if {![dict exists $slot_of $channel $net]} {
            error "pin of $net at $px has no slot in channel $channel"
        }
        lassign [dict get $slot_of $channel $net] type sy
        set nearest ""
        if {$type eq "rail"} {
            set rails [dict get $rail_order $channel]
            set nearest [lindex [lindex [expr {$sy > $py ? $rails : [lreverse $rails]}] 0] 0]
        }
        if {$type eq "rail" && $nearest eq $net && $kind in {sd tap}} {
            rect metal1 [expr {$px - 0.115}] $py [expr {$px + 0.115}] $sy
            continue
        }
        switch $kind {
            sd {upright_via1 $px $py}
            gate - tap - res {via via1 $px $py}
            li_gate {
                mcon $px $py
                via via1 $px $py
            }
            shelf {via via2 $px $py}
        }
        rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $sy
        lappend stubs [list [lindex [split $net :] 0] $px [expr {min($py, $sy)}] [expr {max($py, $sy)}]]
        if {$type eq "rail"} {
            via via1 $px $sy
        } else {
            via via2 $px $sy
        }
        dict lappend pads $sy [list $px $net]
    }

    # Draw the edge stubs
    set edge_stubs {}
    foreach {net sx} $bottom_stubs {
        set channel [dict get $stub_channel $net]
        set sy [lindex [dict get $slot_of $channel $net] 1]
        rect metal2 [expr {$sx - 0.15}] 0 [expr {$sx + 0.15}] $sy
        via via2 $sx $sy
        dict lappend pads $sy [list $sx $net]
        put_label $net metal2 $sx 0.15
        lappend stubs [list $net $sx 0 $sy]
        dict set edge_stubs $net [list metal2 $sx 0]
    }
    foreach {net sx} $top_stubs {
        set sy [lindex [dict get $slot_of $count $net] 1]
        if {[dict exists $edge_stubs $net]} {error "$net leaves at both edges"}
        rect metal2 [expr {$sx - 0.15}] $sy [expr {$sx + 0.15}] $height
        via via2 $sx $sy
        dict lappend pads $sy [list $sx $net]
        put_label $net metal2 $sx [expr {$height - 0.15}]
        lappend stubs [list $net $sx $sy $height]
        dict set edge_stubs $net [list metal2 $sx $height]
    }

    # Join the landings of one net that sit too close on one slot
    dict for {sy landings} $pads {
        set landings [lsort -real -index 0 $landings]
        foreach a [lrange $landings 0 end-1] b [lrange $landings 1 end] {
            lassign $a xa na
            lassign $b xb nb
            if {$na eq $nb && $xb - $xa < 0.7} {
                rect metal2 $xa [expr {$sy - 0.2}] $xb [expr {$sy + 0.2}]
            }
        }
    }

    # Drop the output contacts and gates in the rows onto metal3 lines
    # that end on the risers
    set lines [dict create]
    foreach pin $line_pins {
        lassign $pin net px py kind
        switch $kind {
            line {
                mcon $px $py vert
                upright_via1 $px $py
            }
            gate_line {
                mcon $px $py
                via via1 $px $py
            }
        }
        via via2 $px $py
        dict lappend lines "$net $py" $px
    }
    set taps [dict create]
    dict for {key xs} $lines {
        lassign $key net ly
        set rx [dict get $top_stubs $net]
        lappend xs $rx
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.8)}]
        rect metal3 $x1 [expr {$ly - 0.17}] $x2 [expr {$ly + 0.17}]
        via via3 $rx $ly
        dict lappend taps $net $ly
    }

    # Draw the risers
    foreach riser $risers {
        lassign $riser net rx from to
        set ys {}
        if {[dict exists $taps $net] && $rx == [dict get $top_stubs $net]} {
            set ys [dict get $taps $net]
        }
        if {[string match r* $from]} {
            lappend ys [expr {[string range $from 1 end]}]
            set from 0
        }
        for {set channel $from} {$channel <= $to} {incr channel} {
            foreach key [slot_keys $slot_of $channel $net] {
                set sy [lindex [dict get $slot_of $channel $key] 1]
                lappend ys $sy
                via via3 $rx $sy
            }
        }
        rect metal4 [expr {$rx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
            [expr {$rx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    }

    # Shield the hold nodes with metal5, tied to VSS by a via stack on the
    # rail at each side just inside the metal4 keep-out of the lanes
    set left [expr {[dict get $caps CHP left] - 0.4}]
    set right [expr {[dict get $caps CHN right] + 0.4}]
    set low [expr {[lindex [lindex $slot_y $hold_row] 0] - 0.6}]
    set rail_y [lindex [dict get $slot_of [expr {$hold_row + 1}] VSS] 1]
    set high [expr {[lindex [dict get $slot_of [expr {$hold_row + 1}] HP] 1] + 0.8}]
    rect metal5 $left $low $right $high
    foreach sx {10.8 53.2} {
        via via1 $sx $rail_y
        via via2 $sx $rail_y
        rect metal3 [expr {$sx - 0.3}] [expr {$rail_y - 0.3}] [expr {$sx + 0.3}] [expr {$rail_y + 0.3}]
        via via3 $sx $rail_y
        via via4 $sx $rail_y
    }
    rect metal5 10.08 [expr {$rail_y - 0.8}] 53.92 [expr {$rail_y + 0.8}]

    # Report metal2 stubs of different nets that touch
    set stubs [lsort -real -index 1 $stubs]
    for {set i 0} {$i < [llength $stubs]} {incr i} {
        lassign [lindex $stubs $i] net xa ya1 ya2
        for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
            lassign [lindex $stubs $j] other xb yb1 yb2
            if {$xb - $xa > 0.4} break
            if {$net ne $other && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
                puts "preamp layout: $net and $other stubs meet at x $xa $xb"
            }
        }
    }

    # Return the rails, pins and lane lines
    set rails {VDD {} VSS {}}
    set pin_dict $edge_stubs
    set lane_dict [dict create]
    dict for {channel nets} $slot_of {
        dict for {net slot} $nets {
            lassign $slot type sy
            switch $type {
                rail {dict lappend rails $net $sy}
                lane {dict lappend lane_dict $net $sy}
                bus {
                    set key [expr {[dict exists $edge_stubs $net] ? "${net}_bus" : $net}]
                    dict set pin_dict $key [list metal3 0 $sy]
                }
            }
        }
    }
    dict for {net ys} $rails {dict set rails $net [lsort -real $ys]}
    puts [format "preamp layout: %d rows, %.2f um high" $count $height]
    return [dict create height $height rails $rails pins $pin_dict lanes $lane_dict]
}

# Bulk tap, contact strip upright
proc pa::tap_draw {x y polarity} {
    variable x0
    variable y0
    if {$polarity eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.42}] [expr {$x + 0.205}] [expr {$y + 0.42}]
    box values [um [expr {$x0 + $x - 0.085}]] [um [expr {$y0 + $y - 0.3}]] \
        [um [expr {$x0 + $x + 0.085}]] [um [expr {$y0 + $y + 0.3}]]
    sky130::mcon_draw vert
}
