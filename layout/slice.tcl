# Comparator slice layout

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root build lvs slice.spice]
set outdir [file join $root build layout]

# Floorplan, bottom to top. A device named once is drawn with its own
# fingers, one named N times as N equal fingers, and ~NAME is a finger of
# NAME with every terminal on the bulk rail. *n and *p stand for the block's
# other NMOS or PMOS. Long rows wrap, and every MOS row gets a bulk tap at
# both ends. The input and tap switch drivers sit below the input switches,
# so that their four lines stay short, and the equalise, auto-zero and strobe
# drivers sit above the latch: no gate that switches after the strobe lies
# between the preamplifier's outputs and the latch, whose inputs it would
# kick while the latch decides.
set floorplan {
    xphases {XM3n XM4n XM5na XM5nb XM6n XM7na XM7nb XM7nc XM8n XM9n XM10na XM10nb XM10nc XM11n XM12n}
    xphases {XM3p XM4p XM5pa XM5pb XM6p XM7pa XM7pb XM7pc XM8p XM9p XM10pa XM10pb XM10pc XM11p XM12p}
    xpreamp {XMS1 XMS3}
    xpreamp {XMS2 XMS4}
    xpreamp {XMT1}
    xpreamp {~XM1 XM1 XM2 XM2 XM1 XM1 XM2 XM2 XM1 ~XM1}
    xpreamp {XM3 XM4 XM4 XM3}
    xpreamp {~XM5 XM5 XM6 XM6 XM5 ~XM5 XMT2}
    xpreamp {XCHP XCHN}
    xpreamp {XMA2 XMA4 XME2}
    xpreamp {XMA1 XMA3 XME1 XMC1 XMC2}
    xpreamp {~XMP1 XMP1 XMP2 XMP2 XMP1 XMP1 XMP2 XMP2 XMP1 XMP1 XMP2 XMP2 XMP1 ~XMP1}
    xpreamp {XMF1 XMF2 XMF2 XMF1 XMF1 XMF2 XMF2 XMF1 XMCD XMFS1 XMFS2}
    xpreamp {XRCP XRCN}
    xpreamp {XCFP XCFN}
    xfollower {XM1 XM2 XM2 XM1 XM3 XM4 XM4 XM3 XM3 XM4 XM4 XM3}
    xlatch {XM4 XM5 XM6 XM6 XM7 XM8}
    xlatch {~XM2 XM2 XM3 XM3 XM2 XM2 XM3 XM3 XM2 ~XM2}
    xlatch {XM1 XM9 XM10 XM11 XM12}
    xlatch {XM13ni XM13ne XM14ni XM14ne XM15ni XM15ne XM16ni XM16ne XM17n}
    xlatch {XM13pi XM13pe XM14pi XM14pe XM15pi XM15pe XM16pi XM16pe XM17p}
    xphases {XM17n XM18n XM19n XM20n XM21n XM22n XM23na XM23nb XM24n XM25n XM31n XM26na XM26nb XM27n XM28n}
    xphases {XM17p XM18p XM19p XM20p XM21p XM22p XM23pa XM23pb XM24p XM25p XM31p XM26pa XM26pb XM27p XM28p}
    xphases {XM0n XM1n XM2n XM13n XM14n XM15na XM15nb XM15nc XM16n XM29n XM30n}
    xphases {XM0p XM1p XM2p XM13p XM14p XM15pa XM15pb XM15pc XM16p XM29p XM30p}
}

# Ports shared by abutting slices run across the whole width; the others
# leave at the bottom or the top edge.
set shared {VDD VSS VIN CCLK PD VBN VBP VBC}
set bottom_pins {VREF}
set top_pins {Q}

# Track and column pitch, in um
set track_pitch 0.7
set column_pitch 0.8
set channel_margin 0.8
set edge_margin 1.0
set row_width 56
set tap_spacing 10
set long_riser 30

# Capacitor rows start right of the preamplifier's pins. Drawn from the
# left edge, the hold and CMFB capacitors blocked every column over the
# preamplifier's pins, so the output risers ran right of them and each
# output track crossed the whole preamplifier.
set capacitor_left 11

# Metal1 covers only the lowest fifth of a drain or source contact on a
# preamplifier output, where its via lands, and li1 carries the rest. The
# full strap facing its neighbour across the gate put about 2 fF between
# the outputs in the equaliser and clamp fingers. The li1 adds roughly
# 60 ohm to each contact of a 3 um finger, under a tenth of the equaliser's
# on-resistance, and a capacitance-only extraction does not see it.
set output_strap +20

# Read the subcircuits of a SPICE file
proc read_subckts {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set subckts [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set devices [dict create]
        } elseif {$first eq ".ends"} {
            dict set subckts $name [dict create ports $ports devices $devices]
        } elseif {[string index $first 0] eq "x" && [info exists name]} {
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            dict set devices [lindex $words 0] [dict create \
                model [lindex $nodes end] nets [lrange $nodes 0 end-1] params $params]
        }
    }
    return $subckts
}

# Flatten the slice into one dictionary of leaf devices
proc flatten {subckts} {
    set devices [dict create]
    dict for {instance record} [dict get $subckts slice devices] {
        set leaf [dict get $subckts [dict get $record model]]
        set map [dict create]
        foreach port [dict get $leaf ports] net [dict get $record nets] {
            dict set map $port $net
        }
        dict for {name device} [dict get $leaf devices] {
            set nets {}
            foreach net [dict get $device nets] {
                if {[dict exists $map $net]} {
                    lappend nets [dict get $map $net]
                } else {
                    lappend nets $instance/$net
                }
            }
            dict set device nets $nets
            dict set devices $instance.$name $device
        }
    }
    return $devices
}

# Geometry helpers, in um on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Via1 with both metals stretched upright, for the narrow diffusion strips
proc upright_via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Stack vias from a pin's layer to metal2
proc pin_stack {layer x y side} {
    switch $layer {
        metal1 {
            if {$side eq "down"} {upright_via1 $x $y} else {via via1 $x $y}
        }
        metal4 {
            via via3 $x $y
            via via2 $x $y
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set box {}
    foreach value [box values] {lappend box [magic::i2u $value]}
    select clear
    return $box
}

proc layer_bbox {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set box {}
    foreach value [select bbox] {lappend box [magic::i2u $value]}
    select clear
    return $box
}

# Bulk tap, contact strip upright
proc tap_draw {x y polarity} {
    if {$polarity eq "n"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.42}] [expr {$x + 0.205}] [expr {$y + 0.42}]
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.3}]]
    sky130::mcon_draw vert
}

# Generate one finger of a device and return its cell and pins. A pin is
# {terminal layer x y side}; side is down for the channel below the row
# and up for the one above.
proc make_finger {model params} {
    global finger_cache
    set key [list $model $params]
    if {[info exists finger_cache($key)]} {
        return $finger_cache($key)
    }
    if {[string match *cap_mim* $model]} {
        set w [dict get $params w]
        set l [dict get $params l]
        set cell [magic::gencell_makecell sky130::$model w $w l $l]
        set box [cell_bbox $cell]
        set top [layer_bbox $cell mimcc]
        set bottom [layer_bbox $cell via3]
        set top_x [grid [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}]]
        set bottom_x [grid [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}]]
        set pins [list \
            [list 0 metal4 $top_x [expr {[lindex $box 3] + 1.5}] up] \
            [list 1 metal4 $bottom_x [expr {[lindex $box 1] - 1.5}] down]]
        set stubs [list \
            [list $top_x [lindex $top 1] $top_x [expr {[lindex $box 3] + 1.5}]] \
            [list $bottom_x [lindex $bottom 3] $bottom_x [expr {[lindex $box 1] - 1.5}]]]
        set result [list $cell $box $pins $stubs]
    } elseif {[string match *res_* $model]} {
        set width [string map {. p} [format %.2f [dict get $params w]]]
        set cell [magic::gencell_makecell sky130::${model}_$width \
            l [dict get $params l] guard 0]
        set box [cell_bbox $cell]
        set ends [layer_bbox $cell viali]
        set x [expr {([lindex $ends 0] + [lindex $ends 2]) / 2.0}]
        set pins [list \
            [list 0 metal1 $x [expr {[lindex $ends 3] - 0.2}] up] \
            [list 1 metal1 $x [expr {[lindex $ends 1] + 0.2}] down]]
        set result [list $cell $box $pins {}]
    } else {
        set w [dict get $params w]
        set l [dict get $params l]
        set cell [magic::gencell_makecell sky130::$model \
            w $w l $l nf 1 guard 0 topc 1 botc 0 \
            viadrn [dict get $params left] viasrc [dict get $params right]]
        set box [cell_bbox $cell]
        set kind [string index [device_kind $model] 0]
        set diffusion [layer_bbox $cell ${kind}diff]
        set contacts [layer_bbox $cell ${kind}diffc]
        set gate [layer_bbox $cell polycont]
        set side_y [expr {[lindex $diffusion 1] + 0.18}]
        set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
        set pins [list \
            [list 0 metal1 [expr {[lindex $contacts 0] + 0.085}] $side_y down] \
            [list 1 metal1 [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}] $gate_y up] \
            [list 2 metal1 [expr {[lindex $contacts 2] - 0.085}] $side_y down]]
        set result [list $cell $box $pins {}]
    }
    set finger_cache($key) $result
    return $result
}

# Read the schematic
puts "slice layout: reading $schematic"
set devices [flatten [read_subckts $schematic]]
set slice_ports [dict get [read_subckts $schematic] slice ports]

proc device_kind {model} {
    if {[string match *nfet* $model]} {return n}
    if {[string match *pfet* $model]} {return p}
    if {[string match *res_* $model]} {return r}
    return c
}

# Expand the floorplan into rows of fingers
set named {}
foreach {block names} $floorplan {
    foreach name $names {
        lappend named $block.[string trimleft $name ~]
    }
}
set expanded {}
foreach {block names} $floorplan {
    set items {}
    foreach name $names {
        if {[regexp {^\*([np])$} $name -> kind]} {
            dict for {full device} $devices {
                if {[string match $block.* $full] && [lsearch -exact $named $full] < 0
                        && [device_kind [dict get $device model]] eq $kind} {
                    set nf 1
                    catch {set nf [dict get $device params nf]}
                    for {set i 0} {$i < $nf} {incr i} {lappend items [list $full 0]}
                    lappend named $full
                }
            }
        } elseif {[string index $name 0] eq "~"} {
            lappend items [list $block.[string range $name 1 end] 1]
        } elseif {[llength [lsearch -all -exact $names $name]] == 1} {
            set nf 1
            catch {set nf [dict get $devices $block.$name params nf]}
            for {set i 0} {$i < $nf} {incr i} {lappend items [list $block.$name 0]}
        } else {
            lappend items [list $block.$name 0]
        }
    }
    lappend expanded $items
}

# Count fingers
set fingers [dict create]
foreach items $expanded {
    foreach item $items {
        lassign $item name dummy
        if {![dict exists $devices $name]} {
            error "device $name is in the floorplan but not in the schematic"
        }
        if {!$dummy} {dict incr fingers $name}
    }
}
dict for {name device} $devices {
    if {![dict exists $fingers $name]} {
        error "device $name is in the schematic but not in the floorplan"
    }
}

# Finger size of every device
proc finger_params {name} {
    global devices fingers
    set device [dict get $devices $name]
    set params [dict get $device params]
    set count [dict get $fingers $name]
    set m 1
    if {[dict exists $params m]} {set m [dict get $params m]}
    set w [expr {[dict get $params w] * $m / double($count)}]
    set l [dict get $params l]
    if {[device_kind [dict get $device model]] in {c r}} {
        if {$count != 1 || $m != 1} {error "$name is drawn in one piece"}
        set w [dict get $params w]
    }
    return [dict create w [grid $w] l $l]
}

# Swap drain and source on the fingers of devices on the preamplifier
# outputs wherever that lets abutting fingers face each other with the same
# net, and never with the other output. In the loads this pairs the drains
# of each device and its sources, which took 2.5 to 3.7 fF of VDD off the
# outputs. An output facing another net costs 1, facing the other output 4.
proc facing_cost {left right} {
    set outputs {OUTN OUTP}
    if {$left eq $right} {return 0}
    if {$left in $outputs && $right in $outputs} {return 4}
    if {$left in $outputs || $right in $outputs} {return 1}
    return 0
}

# Cheapest state to face a net from, as its total cost and its index
proc cheapest_state {states net} {
    set best ""
    set index 0
    foreach state $states {
        lassign $state end cost
        set total [expr {$cost + [facing_cost $end $net]}]
        if {$best eq "" || $total < $best} {
            set best $total
            set pick $index
        }
        incr index
    }
    return [list $best $pick]
}

proc finger_turns {items bulk} {
    global devices
    set outputs {OUTN OUTP}

    # List the turns open to each finger
    set choices {}
    foreach item $items {
        lassign $item name dummy
        set nets [dict get $devices $name nets]
        set drain [lindex $nets 0]
        set source [lindex $nets 2]
        if {$dummy} {
            lappend choices [list [list $bulk $bulk 0]]
        } elseif {$drain in $outputs || $source in $outputs} {
            lappend choices [list [list $drain $source 0] [list $source $drain 1]]
        } else {
            lappend choices [list [list $drain $source 0]]
        }
    }

    # Find the cheapest way to each turn of each finger from the left
    set states [list [list $bulk 0 0]]
    set table {}
    foreach options $choices {
        set next {}
        foreach option $options {
            lassign $option left right
            lassign [cheapest_state $states $left] best from
            lappend next [list $right $best $from]
        }
        lappend table $next
        set states $next
    }

    # Close the row on its bulk and walk back
    set pick [lindex [cheapest_state $states $bulk] 1]
    set turns {}
    for {set k [expr {[llength $choices] - 1}]} {$k >= 0} {incr k -1} {
        set turns [linsert $turns 0 [lindex $choices $k $pick 2]]
        set pick [lindex $table $k $pick 2]
    }
    return $turns
}

# Place one row at y = 0 and collect its pins
proc place_row {items} {
    global devices edge_margin tap_spacing capacitor_left output_strap
    set x $edge_margin
    set cells {}
    set pins {}
    set stubs {}
    set taps {}
    set previous ""
    set polarity [device_kind [dict get $devices [lindex $items 0 0] model]]
    if {$polarity eq "c"} {set x $capacitor_left}
    set left $x
    set bulk ""
    set turns {}
    if {$polarity in {n p}} {
        set bulk [lindex [dict get $devices [lindex $items 0 0] nets] end]
        set turns [finger_turns $items $bulk]
        set items [concat tap $items tap]
    }
    set last_tap $x
    set finger 0
    foreach item $items {
        if {$item eq "tap" || ($polarity in {n p} && $x - $last_tap > $tap_spacing)} {
            set x [expr {$x + 0.5}]
            set last_tap $x
            lappend taps [list [grid [expr {$x + 0.205}]] $polarity]
            lappend pins [list $bulk metal1 [grid [expr {$x + 0.205}]] 0.3 down]
            set x [expr {$x + 0.91}]
            set previous ""
            if {$item eq "tap"} continue
        }
        lassign $item name dummy
        set device [dict get $devices $name]
        set model [dict get $device model]
        if {[device_kind $model] ne $polarity} {
            error "the row of $name mixes device kinds"
        }

        # Turn the finger
        set nets [dict get $device nets]
        if {[lindex $turns $finger] == 1} {
            set nets [lreplace $nets 0 2 [lindex $nets 2] [lindex $nets 1] [lindex $nets 0]]
        }

        # Shorten the straps on output contacts
        set params [finger_params $name]
        if {$polarity in {n p}} {
            foreach side {left right} terminal {0 2} {
                set strap 100
                if {!$dummy && [lindex $nets $terminal] in {OUTN OUTP}} {set strap $output_strap}
                dict set params $side $strap
            }
        }
        lassign [make_finger $model $params] cell box finger_pins finger_stubs
        if {$previous ne "" && $previous ne $model} {
            set x [expr {$x + 1.0}]
        }
        set previous $model
        set origin_x [grid [expr {$x - [lindex $box 0]}]]
        set origin_y [grid [expr {-[lindex $box 1]}]]
        lappend cells [list $cell $origin_x $origin_y $box]
        foreach pin $finger_pins {
            lassign $pin terminal layer px py side
            if {$dummy} {
                set net $bulk
            } else {
                set net [lindex $nets $terminal]
            }
            lappend pins [list $net $layer [expr {$origin_x + $px}] [expr {$origin_y + $py}] $side]
        }
        incr finger
        foreach stub $finger_stubs {
            lassign $stub x1 y1 x2 y2
            lappend stubs [list [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
                [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]]
        }
        switch $polarity {
            c {set x [expr {$origin_x + [lindex $box 2] + 1.2}]}
            r {set x [expr {$origin_x + [lindex $box 2] + 0.5}]}
            p {set x [expr {$origin_x + [lindex $box 2]}]}
            n {set x [expr {$origin_x + [lindex $box 2] + 0.3}]}
        }
    }

    # Vertical extent of the row, its pins included
    set low 0
    set high 0
    foreach cell $cells {
        lassign $cell name origin_x origin_y box
        set high [expr {max($high, $origin_y + [lindex $box 3])}]
    }
    foreach pin $pins {
        set low [expr {min($low, [lindex $pin 3] - 0.25)}]
        set high [expr {max($high, [lindex $pin 3] + 0.25)}]
    }
    return [dict create polarity $polarity cells $cells pins $pins \
        stubs $stubs taps $taps low $low high $high left $left right $x]
}

# Split long rows so that every row stays within the row width
set rows {}
set width 0
foreach items $expanded {
    while {[llength $items] > 0} {
        set count [llength $items]
        set row [place_row $items]
        while {[dict get $row right] > $row_width && $count > 1} {
            incr count -1
            set row [place_row [lrange $items 0 [expr {$count - 1}]]]
        }
        set items [lrange $items $count end]
        set width [expr {max($width, [dict get $row right])}]
        lappend rows $row
    }
}

# Channel tracks: one per net on each side of each row
proc side_nets {pins side} {
    set nets {}
    foreach pin $pins {
        if {[lindex $pin 4] eq $side && [lsearch -exact $nets [lindex $pin 0]] < 0} {
            lappend nets [lindex $pin 0]
        }
    }
    return [lsort $nets]
}

# Put the preamplifier outputs at the two ends of each channel they share,
# an empty track from their neighbours, and the hold nodes inside them with
# the other nets between, swapping ends from channel to channel. Side by
# side the outputs coupled about 30 fF, which the differential signal sees
# twice and which lowers the preamplifier's gain at the strobe.
set outputs {OUTN OUTP}
set holds {xpreamp/HN xpreamp/HP}

proc split_pair {nets pair flip} {
    foreach net $pair {
        if {[lsearch -exact $nets $net] < 0} {return [list $nets {} {}]}
    }
    set middle {}
    foreach net $nets {
        if {[lsearch -exact $pair $net] < 0} {lappend middle $net}
    }
    lassign $pair first last
    if {$flip} {lassign [list $last $first] first last}
    return [list $middle $first $last]
}

proc order_channel {nets flip} {
    global outputs holds
    lassign [split_pair $nets $holds $flip] middle first last
    if {$first ne ""} {
        if {[llength $middle] == 0} {set middle {""}}
        set middle [list $first {*}$middle $last]
    }
    lassign [split_pair $middle $outputs $flip] inner first last
    if {$first ne ""} {
        if {[llength $inner] == 0} {set inner {""}}
        set middle [list $first "" {*}$inner "" $last]
    }
    return $middle
}

set y 0
set tracks {}
set row_index 0
set output_channels 0
foreach row $rows {
    foreach side {down up} {
        if {$side eq "up"} {
            set y [expr {$y - [dict get $row low]}]
            dict set row offset [grid $y]
            set y [expr {$y + [dict get $row high]}]
        }
        set y [expr {$y + $channel_margin}]
        set nets [side_nets [dict get $row pins] $side]
        set ordered [order_channel $nets [expr {$output_channels % 2}]]
        if {[lsearch -exact $nets OUTP] >= 0} {incr output_channels}
        foreach net $ordered {
            if {$net ne ""} {
                lappend tracks [dict create net $net row $row_index side $side y [grid $y]]
            }
            set y [expr {$y + $track_pitch}]
        }
        if {[llength $nets] > 0} {
            set y [expr {$y - $track_pitch + $channel_margin}]
        }
    }
    lset rows $row_index $row
    puts [format "slice layout: row %d at %.2f um, %d fingers, %.2f um wide" $row_index \
        [dict get $row offset] [llength [dict get $row cells]] [dict get $row right]]
    incr row_index
}
set height [grid [expr {$y + $channel_margin}]]

# Risers on metal4: one column per net that has several tracks or an edge pin
set spans [dict create]
foreach track $tracks {
    set net [dict get $track net]
    set ty [dict get $track y]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high count
        dict set spans $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}] [incr count]]
    } else {
        dict set spans $net [list $ty $ty 1]
    }
}
set blocked {}
foreach row $rows {
    if {[dict get $row polarity] eq "c"} {
        set offset [dict get $row offset]
        lappend blocked [list [expr {[dict get $row left] - 0.8}] \
            [expr {$offset + [dict get $row low] - 0.5}] \
            [expr {[dict get $row right] - 0.4}] \
            [expr {$offset + [dict get $row high] + 0.5}]]
    }
}
proc column_x {column} {
    global edge_margin column_pitch
    return [grid [expr {$edge_margin + 0.3 + $column * $column_pitch}]]
}

# Keep two long risers off neighbouring columns, because two risers side by
# side over the slice's height couple about 40 fF, which slows the
# complementary switch drives
proc column_free {column low high} {
    global columns blocked long_riser guarded_columns
    set cx [column_x $column]
    if {[dict exists $columns $column]} {
        foreach span [dict get $columns $column] {
            if {$low < [lindex $span 1] + 0.6 && $high > [lindex $span 0] - 0.6} {return 0}
        }
    }
    foreach neighbour [list [expr {$column - 1}] [expr {$column + 1}]] {
        if {![dict exists $columns $neighbour]} continue
        foreach span [dict get $columns $neighbour] {
            lassign $span span_low span_high
            set long [expr {min($high - $low, $span_high - $span_low) > $long_riser}]
            if {$long && $low < $span_high && $high > $span_low} {return 0}
        }
    }
    dict for {guarded span} $guarded_columns {
        lassign $span span_low span_high clearance
        if {abs($guarded - $column) > $clearance} continue
        if {$low < $span_high + 0.6 && $high > $span_low - 0.6} {return 0}
    }
    foreach box $blocked {
        lassign $box bx1 by1 bx2 by2
        if {$cx > $bx1 && $cx < $bx2 && $low < $by2 && $high > $by1} {return 0}
    }
    return 1
}

# Take the free column nearest to the middle of the net's pins, so that its
# tracks stay short. The outputs and the hold nodes take the column that
# adds the least track beyond the pins of each of their channels.
set pin_x [dict create]
foreach row $rows {
    foreach pin [dict get $row pins] {
        dict lappend pin_x [lindex $pin 0] [lindex $pin 2]
    }
}

# Collect the pin span of every channel track
set track_pins [dict create]
foreach track $tracks {
    set net [dict get $track net]
    set xs {}
    foreach pin [dict get [lindex $rows [dict get $track row]] pins] {
        if {[lindex $pin 0] eq $net && [lindex $pin 4] eq [dict get $track side]} {
            lappend xs [lindex $pin 2]
        }
    }
    dict lappend track_pins $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc track_excess {net x} {
    global track_pins
    set excess 0
    foreach span [dict get $track_pins $net] {
        lassign $span low high
        set excess [expr {$excess + max(0, $low - $x) + max(0, $x - $high)}]
    }
    return $excess
}
set short_tracks {OUTN OUTP xpreamp/HN xpreamp/HP}

set columns [dict create]
set risers [dict create]
set last_column [expr {int(($width - $edge_margin - 0.3) / $column_pitch)}]
dict for {net span} $spans {
    lassign $span low high count
    if {[lsearch -exact $bottom_pins $net] >= 0} {set low 0}
    if {[lsearch -exact $top_pins $net] >= 0} {set high $height}
    dict set spans $net [list $low $high $count]
}

# Place the risers of the outputs and the hold nodes first, each with
# empty columns on both sides over its span, then the short risers next to
# their own pins, and leave the long ones the columns that stay free over
# the whole height. The bias lines and the CMFB node keep a free column too:
# VBN is shared by all seven slices, and an auto-zero line beside it moved
# the gm1 tail at every edge.
set guarded_columns [dict create]
set clearances [dict create OUTN 3 OUTP 3 xpreamp/HN 1 xpreamp/HP 1 VBN 2 VBP 1 VBC 1 xpreamp/CMX 1]
set order {}
dict for {net span} $spans {
    lappend order [list $net [expr {[lindex $span 1] - [lindex $span 0]}]]
}
set order [lsort -real -index 1 [lsort -index 0 $order]]
set guarded {}
dict for {net clearance} $clearances {
    set index [lsearch -exact -index 0 $order $net]
    lappend guarded [lindex $order $index]
    set order [lreplace $order $index $index]
}
foreach item [concat $guarded $order] {
    set net [lindex $item 0]
    lassign [dict get $spans $net] low high count
    if {$count < 2 && $low > 0 && $high < $height} continue
    set xs [dict get $pin_x $net]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best ""
    set best_cost ""
    for {set column 0} {$best eq "" || $column <= $last_column} {incr column} {
        if {![column_free $column $low $high]} continue
        set cost [expr {abs([column_x $column] - $middle)}]
        if {[lsearch -exact $short_tracks $net] >= 0} {
            set cost [expr {[track_excess $net [column_x $column]] + $cost / 1000.0}]
        }
        if {$best eq "" || $cost < $best_cost} {
            set best $column
            set best_cost $cost
        }
    }
    dict lappend columns $best [list $low $high]
    dict set risers $net [list [column_x $best] $low $high]
    if {[dict exists $clearances $net]} {
        dict set guarded_columns $best [list $low $high [dict get $clearances $net]]
    }
}
set column_count [expr {[tcl::mathfunc::max {*}[dict keys $columns]] + 1}]
set width [grid [expr {max($width, $edge_margin + 0.3 + $column_count * $column_pitch) + $edge_margin}]]
puts "slice layout: [llength $rows] rows, [llength $tracks] tracks, $column_count riser columns"
puts [format "slice layout: %.2f um wide, %.2f um high" $width $height]

# Draw the slice
cellname create slice
load slice
box values 0 0 0 0

set row_index 0
foreach row $rows {
    set offset [dict get $row offset]

    # Place the fingers
    foreach cell [dict get $row cells] {
        lassign $cell name origin_x origin_y box
        box values 0 0 0 0
        getcell $name child 0 0 parent [um $origin_x] [um [expr {$origin_y + $offset}]]
    }

    # Draw the taps and the well
    foreach tap [dict get $row taps] {
        lassign $tap tx polarity
        tap_draw $tx [expr {$offset + 0.3}] $polarity
    }
    if {[dict get $row polarity] eq "p"} {
        set well_low [expr {$offset - 0.3}]
        set well_high $offset
        foreach cell [dict get $row cells] {
            lassign $cell name origin_x origin_y box
            set well_high [expr {max($well_high, $offset + $origin_y + [lindex $box 3])}]
        }
        rect nwell 0 $well_low $width $well_high
    }

    # Bring out the capacitor plates
    foreach stub [dict get $row stubs] {
        lassign $stub x1 y1 x2 y2
        rect metal4 [expr {$x1 - 0.2}] [expr {min($y1, $y2) + $offset}] \
            [expr {$x2 + 0.2}] [expr {max($y1, $y2) + $offset}]
    }

    # Draw every pin's stub to its track
    foreach pin [dict get $row pins] {
        lassign $pin net layer px py side
        set py [expr {$py + $offset}]
        foreach track $tracks {
            if {[dict get $track net] eq $net && [dict get $track row] == $row_index \
                    && [dict get $track side] eq $side} {
                set ty [dict get $track y]
            }
        }
        pin_stack $layer $px $py $side
        rect metal2 [expr {$px - 0.1}] [expr {min($py, $ty)}] [expr {$px + 0.1}] [expr {max($py, $ty)}]
        via via2 $px $ty
    }
    incr row_index
}

# Draw the tracks and the risers
foreach track $tracks {
    set net [dict get $track net]
    set ty [dict get $track y]
    set row [lindex $rows [dict get $track row]]
    set xs {}
    foreach pin [dict get $row pins] {
        if {[lindex $pin 0] eq $net && [lindex $pin 4] eq [dict get $track side]} {
            lappend xs [lindex $pin 2]
        }
    }
    if {[dict exists $risers $net]} {
        lappend xs [lindex [dict get $risers $net] 0]
        via via3 [lindex [dict get $risers $net] 0] $ty
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x1 + 1.0)}]
    if {[lsearch -exact $shared $net] >= 0} {
        set x1 0
        set x2 $width
    }
    rect metal3 $x1 [expr {$ty - 0.17}] $x2 [expr {$ty + 0.17}]
}
dict for {net riser} $risers {
    lassign $riser cx low high
    rect metal4 [expr {$cx - 0.15}] [expr {max(0, $low - 0.165)}] \
        [expr {$cx + 0.15}] [expr {min($height, $high + 0.165)}]
}

# Label the ports at the edges, in the order of the slice subcircuit
set index 1
foreach port $slice_ports {
    set boxes {}
    if {[lsearch -exact $shared $port] >= 0} {
        foreach track $tracks {
            if {[dict get $track net] eq $port} {
                set ty [dict get $track y]
                lappend boxes [list 0 [expr {$ty - 0.17}] 0.3 [expr {$ty + 0.17}] metal3 w]
                lappend boxes [list [expr {$width - 0.3}] [expr {$ty - 0.17}] $width [expr {$ty + 0.17}] metal3 e]
                break
            }
        }
    } elseif {[dict exists $risers $port]} {
        set cx [lindex [dict get $risers $port] 0]
        if {[lsearch -exact $bottom_pins $port] >= 0} {
            lappend boxes [list [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] 0.3 metal4 s]
        } else {
            lappend boxes [list [expr {$cx - 0.15}] [expr {$height - 0.3}] [expr {$cx + 0.15}] $height metal4 n]
        }
    }
    if {$boxes eq ""} {
        error "port $port has no edge"
    }
    foreach label $boxes {
        lassign $label x1 y1 x2 y2 layer direction
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $port $direction $layer
        port make $index
    }
    incr index
}

# Write the GDS before the DRC check, because after a drc(full) check Magic
# writes the resistors without their RPM implant, which turns res_high_po
# into res_generic_po
box values 0 0 [um $width] [um $height]
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
file mkdir $outdir
gds write [file join $outdir slice.gds]
puts "slice layout: wrote [file join $outdir slice.gds]"

# Check in Magic's full rules
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "slice layout: $errors Magic DRC errors"
quit -noprompt
