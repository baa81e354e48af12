# Slice phase drivers

source [file join [file dirname [info script]] geometry.tcl]

namespace eval phases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable netlist [file join $root build lvs phases.spice]
    variable devices {}
    variable cells {}

    # Channel and row geometry, in um
    variable track_pitch 0.42
    variable track_margin 0.66
    variable rail_width 0.48
    variable rail_gap 0.2
    variable far_edge 0.8
    variable device_gap 0.3
    variable side_gap 0.55
    variable tap_gap 0.4
    variable tap_spacing 10.0
    variable row_start 5.4
    variable line_pitch 0.7
    variable stub_clearance 0.45
    variable slice_width 64.0

    # Lanes of the slice, left and right
    variable lanes {
        CCLK {5.6 58.4} PD {6.4 57.6} AZ {7.2 56.8}
        AZB {8.0 56.0} EQ {8.8 55.2} EQB {9.6 54.4}
    }
}

namespace eval pi {}
namespace eval pl {}

# Read the devices of the phases subcircuit
proc phases::read_netlist {} {
    variable netlist
    variable devices
    if {[dict size $devices] > 0} {return}
    set handle [open $netlist]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set params {}
        foreach word [lrange $words 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            }
        }
        lassign $words name drain gate source bulk model
        dict set devices $name [dict create drain $drain gate $gate source $source \
            bulk $bulk model $model w [dict get $params w] l [dict get $params l] \
            nf [dict get $params nf]]
    }
}

# Geometry helpers
namespace eval phases {
    namespace import ::geometry::grid ::geometry::um ::geometry::rect
}

proc phases::square {x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

# Via1 on a horizontal metal1 track
proc phases::track_via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# Via1 on an upright diffusion strip
proc phases::strip_via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc phases::via2 {x y} {
    square $x $y 0.14
    sky130::via2_draw
}

proc phases::via3 {x y} {
    square $x $y 0.16
    sky130::via3_draw
}

proc phases::mcon {x y} {
    square $x $y 0.085
    sky130::mcon_draw
}

proc phases::layer_box {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set values {}
    foreach value [select bbox] {lappend values [magic::i2u $value]}
    select clear
    return $values
}

# Finger count: at least the schematic's, each finger at most the row's
# finger width and on the 5 nm grid
proc phases::finger_count {w nf limit} {
    set count [expr {max($nf, int(ceil($w / $limit - 1e-6)))}]
    while {abs($w / $count * 200 - round($w / $count * 200)) > 1e-6} {
        incr count
    }
    return $count
}

# Generate a device and measure it. The gate contacts of a single finger
# face the channel; several fingers alternate them, as the generator does
# for the minimum length.
proc phases::make_device {model w l count channel} {
    variable cells
    set key [list $model $w $l $count $channel]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set top [expr {$channel eq "up"}]

    # Rename the cell at once. The generator names cells by a short hash of
    # their parameters, and on a clash it paints the new device into the
    # old cell, so two sizes came out as one overlapping cell.
    set cell [string map {. p} "phases_${model}_w${w}_f${count}_$channel"]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set generated [magic::gencell_makecell sky130::$model w $w l $l nf $count guard 0 \
            topc $top botc [expr {!$top}] viagate 0 viadrn 100 viasrc 100]
        cellname rename $generated $cell
    }
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    set diffusion [layer_box $cell ${kind}diff]
    set contacts [layer_box $cell ${kind}diffc]
    set gates [layer_box $cell polycont]
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.17) / $count}]
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend strips [expr {[lindex $contacts 0] + 0.085 + $k * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        if {$count == 1} {
            set side [expr {$top ? "top" : "bottom"}]
        } else {
            set side [expr {$k % 2 ? "top" : "bottom"}]
        }
        lappend fingers [list $x $side]
    }
    set record [dict create cell $cell kind $kind diffusion $diffusion strips $strips \
        fingers $fingers top_pad [list [expr {[lindex $gates 3] - 0.17}] [lindex $gates 3]] \
        bottom_pad [list [lindex $gates 1] [expr {[lindex $gates 1] + 0.17}]]]
    dict set cells $key $record
    return $record
}

# Place one row along x. Items are device names, "tap", or {at X}. Strips
# that carry a signal keep clear of the stub columns. Returns the placed
# items and the row's pins; y comes later, once the channel is routed.
proc phases::plan_row {items channel rail windows limit} {
    variable devices
    variable device_gap
    variable side_gap
    variable tap_spacing
    variable row_start
    set x $row_start
    set last_tap -100
    set placed {}
    set free {}
    set width 0
    set marks {}
    foreach item [concat tap $items tap] {
        if {[lindex $item 0] eq "at"} {
            lappend marks $x
            set x [expr {max($x, [lindex $item 1])}]
            continue
        }
        if {$item ne "tap" && $x - $last_tap > $tap_spacing} {
            set x [place_tap $x placed free last_tap]
        }
        if {$item eq "tap"} {
            set x [place_tap $x placed free last_tap]
            continue
        }
        set device [dict get $devices $item]
        set count [finger_count [dict get $device w] [dict get $device nf] $limit]
        set finger [grid [expr {[dict get $device w] / $count}]]
        set geometry [make_device [dict get $device model] $finger [dict get $device l] $count $channel]
        set width [expr {max($width, $finger)}]

        # Put the rail on the outer strips where the finger count allows
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$source eq $rail || ($count % 2 == 1 && $drain ne $rail)} {
            set nets [list $source $drain]
        } else {
            set nets [list $drain $source]
        }
        set strips [dict get $geometry strips]
        set rail_strips {}
        for {set k 0} {$k < [llength $strips]} {incr k} {
            if {[lindex $nets [expr {$k % 2}]] eq $rail} {lappend rail_strips [lindex $strips $k]}
        }
        set sided [expr {$count > 1 || [llength $rail_strips] == 0}]
        lassign [dict get $geometry diffusion] left bottom right top

        # Move right until no signal strip sits in a stub column
        set origin [expr {$x + ($sided ? $side_gap - $device_gap : 0) - $left}]
        while 1 {
            set clear 1
            for {set k 0} {$k < [llength $strips]} {incr k} {
                if {[lindex $nets [expr {$k % 2}]] eq $rail} continue
                set sx [expr {$origin + [lindex $strips $k]}]
                foreach window $windows {
                    if {$sx > [lindex $window 0] && $sx < [lindex $window 1]} {set clear 0}
                }
            }
            if {$clear} break
            set origin [expr {$origin + 0.05}]
        }
        set origin [grid $origin]

        # Bring the gate out over a rail strip, else beside the device
        set side_x [expr {$origin + $left - 0.3}]
        if {[llength $rail_strips] > 0} {
            set centre [expr {($left + $right) / 2.0}]
            set best [lindex $rail_strips 0]
            foreach sx $rail_strips {
                if {abs($sx - $centre) < abs($best - $centre)} {set best $sx}
            }
            set gate_x [expr {$origin + $best}]
        } else {
            set gate_x $side_x
        }
        foreach sx $rail_strips {lappend free [expr {$origin + $sx}]}
        lappend placed [dict create type device name $item geometry $geometry origin $origin \
            nets $nets gate [dict get $device gate] gate_x [grid $gate_x] \
            side_x [expr {$sided ? [grid $side_x] : ""}]]
        set x [expr {$origin + $right + $device_gap}]
    }
    set free_columns {}
    foreach fx $free {
        set clear 1
        foreach window $windows {
            if {$fx > [lindex $window 0] && $fx < [lindex $window 1]} {set clear 0}
        }
        if {$clear} {lappend free_columns $fx}
    }
    return [dict create items $placed width $width right $x free $free_columns rail $rail \
        channel $channel marks $marks]
}

# Add a tap to a row and return the next free x
proc phases::place_tap {x placedName freeName lastName} {
    variable tap_gap
    upvar $placedName placed $freeName free $lastName last_tap
    set tx [grid [expr {$x + 0.1 + 0.205}]]
    lappend placed [dict create type tap x $tx]
    lappend free $tx
    set last_tap $tx
    return [expr {$tx + 0.205 + $tap_gap}]
}

# Pins a row offers the channel: {net side x layer}
proc phases::row_pins {row side} {
    set pins {}
    set rail [dict get $row rail]
    foreach item [dict get $row items] {
        if {[dict get $item type] ne "device"} continue
        set origin [dict get $item origin]
        set nets [dict get $item nets]
        set strips [dict get $item geometry strips]
        for {set k 0} {$k < [llength $strips]} {incr k} {
            set net [lindex $nets [expr {$k % 2}]]
            if {$net eq $rail} continue
            lappend pins [list $net $side [grid [expr {$origin + [lindex $strips $k]}]] metal2]
        }
        lappend pins [list [dict get $item gate] $side [dict get $item gate_x] li]
    }
    return $pins
}

# Assign channel tracks, lowest first. A lower pin and an upper pin of two
# nets on the same layer and in the same column force the lower pin's net
# onto the lower track.
proc phases::route {pins} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net side x layer
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set below [dict create]
    foreach net [dict keys $spans] {dict set below $net {}}
    foreach lower $pins {
        lassign $lower net_a side_a xa layer_a
        if {$side_a ne "lower"} continue
        foreach upper $pins {
            lassign $upper net_b side_b xb layer_b
            if {$side_b ne "upper" || $net_a eq $net_b || $layer_a ne $layer_b} continue
            set reach [expr {$layer_a eq "li" ? 0.34 : 0.45}]
            if {abs($xa - $xb) < $reach && [lsearch -exact [dict get $below $net_b] $net_a] < 0} {
                dict lappend below $net_b $net_a
            }
        }
    }
    set tracks [dict create]
    set remaining [lsort [dict keys $spans]]
    set track 0
    while {[llength $remaining] > 0} {
        set ready {}
        foreach net $remaining {
            set free 1
            foreach other [dict get $below $net] {
                if {![dict exists $tracks $other] || [dict get $tracks $other] >= $track} {set free 0}
            }
            if {$free} {lappend ready [list $net {*}[dict get $spans $net]]}
        }
        if {[llength $ready] == 0} {
            error "phases: channel constraints form a loop among $remaining"
        }
        set last -1e9
        foreach entry [lsort -real -index 1 $ready] {
            lassign $entry net low high
            if {$low - 0.25 > $last + 0.35} {
                dict set tracks $net $track
                set last [expr {$high + 0.25}]
                set index [lsearch -exact $remaining $net]
                set remaining [lreplace $remaining $index $index]
            }
        }
        incr track
    }
    return [dict create tracks $tracks spans $spans count $track]
}

# Draw one row at its channel-side edge
proc phases::draw_row {row x0 edge direction rail_y track_y} {
    set rail [dict get $row rail]
    set width [dict get $row width]
    set far [expr {$edge - $direction * $width}]
    set landings {}
    foreach item [dict get $row items] {
        if {[dict get $item type] eq "tap"} {
            set tx [expr {$x0 + [dict get $item x]}]
            draw_tap $tx $far $direction [dict get $row kind] $rail_y
            continue
        }
        set geometry [dict get $item geometry]
        lassign [dict get $geometry diffusion] left bottom right top
        set origin [expr {$x0 + [dict get $item origin]}]
        set oy [expr {$direction > 0 ? $edge - $top : $edge - $bottom}]
        set dev_far [expr {$direction > 0 ? $oy + $bottom : $oy + $top}]
        box values 0 0 0 0
        getcell [dict get $geometry cell] child 0 0 parent [um $origin] [um $oy]

        # Strips to the rail or up to the channel
        set nets [dict get $item nets]
        set strips [dict get $geometry strips]
        for {set k 0} {$k < [llength $strips]} {incr k} {
            set sx [expr {$origin + [lindex $strips $k]}]
            if {[lindex $nets [expr {$k % 2}]] eq $rail} {
                rect metal1 [expr {$sx - 0.115}] $rail_y [expr {$sx + 0.115}] \
                    [expr {$dev_far + $direction * 0.1}]
            } else {
                strip_via1 $sx [expr {$edge - $direction * 0.18}]
            }
        }

        # Gate pads joined on li, on the channel side and the far side
        if {$direction > 0} {
            set near_pad [dict get $geometry top_pad]
            set far_pad [dict get $geometry bottom_pad]
            set near_side top
        } else {
            set near_pad [dict get $geometry bottom_pad]
            set far_pad [dict get $geometry top_pad]
            set near_side bottom
        }
        set gate_x [expr {$x0 + [dict get $item gate_x]}]
        set side_x [dict get $item side_x]
        if {$side_x ne ""} {set side_x [expr {$x0 + $side_x}]}
        foreach pad [list $near_pad $far_pad] which {near far} {
            set xs {}
            foreach finger [dict get $geometry fingers] {
                lassign $finger fx side
                if {($side eq $near_side) == ($which eq "near")} {
                    lappend xs [expr {$origin + $fx - 0.165}] [expr {$origin + $fx + 0.165}]
                }
            }
            if {[llength $xs] == 0} continue
            if {$which eq "near"} {lappend xs [expr {$gate_x - 0.085}] [expr {$gate_x + 0.085}]}
            if {$side_x ne ""} {lappend xs [expr {$side_x - 0.085}] [expr {$side_x + 0.085}]}
            lassign $pad p1 p2
            rect li [tcl::mathfunc::min {*}$xs] [expr {$oy + $p1}] \
                [tcl::mathfunc::max {*}$xs] [expr {$oy + $p2}]
        }
        if {$side_x ne ""} {
            set ys [list [expr {$oy + [lindex $near_pad 0]}] [expr {$oy + [lindex $near_pad 1]}] \
                [expr {$oy + [lindex $far_pad 0]}] [expr {$oy + [lindex $far_pad 1]}]]
            if {[llength [dict get $geometry fingers]] == 1} {
                set ys [lrange $ys 0 1]
            }
            rect li [expr {$side_x - 0.085}] [tcl::mathfunc::min {*}$ys] \
                [expr {$side_x + 0.085}] [tcl::mathfunc::max {*}$ys]
        }

        # Gate down or up to its track
        set near_y [expr {$oy + ($direction > 0 ? [lindex $near_pad 0] : [lindex $near_pad 1])}]
        set ty [dict get $track_y [dict get $item gate]]
        rect li [expr {$gate_x - 0.085}] $near_y [expr {$gate_x + 0.085}] \
            [expr {$ty + $direction * 0.085}]
        lappend landings [list [dict get $item gate] li $gate_x]
    }
    return $landings
}

# Bulk tap in a row, strapped to the rail
proc phases::draw_tap {x far direction kind rail_y} {
    if {$kind eq "n"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    set y [expr {$far + $direction * 0.42}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.42}] [expr {$x + 0.205}] [expr {$y + 0.42}]
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.3}]]
    sky130::mcon_draw vert
    rect metal1 [expr {$x - 0.115}] $rail_y [expr {$x + 0.115}] $y
}

# Draw a block: VSS rail, NMOS row, channel, PMOS row, VDD rail, VSS rail.
# Stubs are {net edge x}, lines {net row}: a metal3 line over that row,
# reached by a riser over a rail strip or a tap.
proc phases::draw_block {x0 y0 spec} {
    variable track_pitch
    variable track_margin
    variable rail_width
    variable rail_gap
    variable far_edge
    variable stub_clearance
    variable slice_width
    variable line_pitch
    variable lanes
    read_netlist

    # Generate the devices before drawing, since that loads other cells
    set parent [cellname list self]
    set groups [dict create]
    set limit [dict get $spec finger]
    set windows {lower {} upper {}}
    foreach stub [dict get $spec stubs] {
        lassign $stub net edge x
        set window [list [expr {$x - $stub_clearance}] [expr {$x + $stub_clearance}]]
        if {$edge in {bottom through}} {dict lappend windows lower $window}
        if {$edge in {top through}} {dict lappend windows upper $window}
    }

    # Start each group of gates in both rows at the same x, so that their
    # nets run straight across the channel
    set starts [lrepeat [llength [lsearch -all -exact [dict get $spec nmos] |]] 0]
    while 1 {
        set rows {}
        foreach key {nmos pmos} channel {up down} rail {VSS VDD} which {lower upper} {
            set items {}
            set index 0
            foreach item [dict get $spec $key] {
                if {$item eq "|"} {
                    lappend items [list at [lindex $starts $index]]
                    incr index
                } else {
                    lappend items $item
                }
            }
            lappend rows [plan_row $items $channel $rail [dict get $windows $which] $limit]
        }
        lassign $rows lower upper
        set next {}
        foreach a [dict get $lower marks] b [dict get $upper marks] {
            lappend next [expr {max($a, $b)}]
        }
        if {$next eq $starts} break
        set starts $next
    }
    foreach row [list $lower $upper] {
        if {[dict get $row right] > $slice_width - 5.4} {
            error "phases: a row runs to [dict get $row right] um, past the stub zone"
        }
    }
    dict set lower kind n
    dict set upper kind p
    load $parent

    # Pins, stubs and risers
    set pins [concat [row_pins $lower lower] [row_pins $upper upper]]
    foreach stub [dict get $spec stubs] {
        lassign $stub net edge x
        if {$edge eq "bottom"} {lappend pins [list $net lower $x metal2]}
        if {$edge eq "top"} {lappend pins [list $net upper $x metal2]}
    }
    set risers {}
    set used {}
    foreach line [dict get $spec lines] {
        lassign $line net which
        set row [expr {$which eq "lower" ? $lower : $upper}]
        set xs {}
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 2]}
        }
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best ""
        foreach fx [dict get $row free] {
            if {$fx < 10.0 || $fx > 54.0} continue
            set taken 0
            foreach ux $used {if {abs($ux - $fx) < 0.45} {set taken 1}}
            if {$taken} continue
            if {$best eq "" || abs($fx - $middle) < abs($best - $middle)} {set best $fx}
        }
        lappend used $best
        lappend risers [list $net $which $best]
        lappend pins [list $net $which $best metal2]
    }
    set routing [route $pins]
    set count [dict get $routing count]

    # Heights
    set lower_edge [expr {$far_edge + [dict get $lower width]}]
    set upper_edge [expr {$lower_edge + 2 * $track_margin + ($count - 1) * $track_pitch}]
    set upper_far [expr {$upper_edge + [dict get $upper width]}]
    set vdd_low [expr {$upper_far + $rail_gap}]
    set vdd_y [expr {$vdd_low + $rail_width / 2.0}]
    set height [grid [expr {$vdd_low + $rail_width + $rail_gap + $rail_width}]]
    set track_y [dict create]
    dict for {net track} [dict get $routing tracks] {
        dict set track_y $net [expr {$y0 + $lower_edge + $track_margin + $track * $track_pitch}]
    }

    # Rails
    set x1 $x0
    set x2 [expr {$x0 + $slice_width}]
    rect metal1 $x1 $y0 $x2 [expr {$y0 + $rail_width}]
    rect metal1 $x1 [expr {$y0 + $vdd_low}] $x2 [expr {$y0 + $vdd_low + $rail_width}]
    rect metal1 $x1 [expr {$y0 + $height - $rail_width}] $x2 [expr {$y0 + $height}]
    foreach {net y} [list VSS [expr {$y0 + 0.24}] VDD [expr {$y0 + $vdd_y}] \
            VSS [expr {$y0 + $height - 0.24}]] {
        square [expr {$x0 + 1.0}] $y 0.1
        label $net c metal1
    }

    # Rows and well
    set landings [concat \
        [draw_row $lower $x0 [expr {$y0 + $lower_edge}] 1 [expr {$y0 + 0.24}] $track_y] \
        [draw_row $upper $x0 [expr {$y0 + $upper_edge}] -1 [expr {$y0 + $vdd_y}] $track_y]]
    set well_left [expr {$x0 + 5.0}]
    set well_right [expr {$x0 + [dict get $upper right] + 0.2}]
    rect nwell $well_left [expr {$y0 + $upper_edge - 0.55}] $well_right [expr {$y0 + $upper_far + 0.55}]

    # Tracks, with the pins up and down to them
    dict for {net span} [dict get $routing spans] {
        lassign $span low high
        set ty [dict get $track_y $net]
        rect metal1 [expr {$x0 + $low - 0.25}] [expr {$ty - 0.13}] [expr {$x0 + $high + 0.25}] [expr {$ty + 0.13}]
        square [expr {$x0 + ($low + $high) / 2.0}] $ty 0.05
        label $net c metal1
    }
    foreach pin $pins {
        lassign $pin net side x layer
        if {$layer ne "metal2"} continue
        set ty [dict get $track_y $net]
        set px [expr {$x0 + $x}]
        set start [expr {$side eq "lower" ? $y0 + $lower_edge - 0.18 : $y0 + $upper_edge + 0.18}]
        rect metal2 [expr {$px - 0.1}] $start [expr {$px + 0.1}] $ty
        lappend landings [list $net metal2 $px]
    }

    # Land each pin on its track. Pins of one net closer than a via pitch
    # share one via, bridged on their own layer.
    foreach landing [lsort -unique [lsort -real -index 2 $landings]] {
        lassign $landing net layer x
        dict lappend groups [list $net $layer] $x
    }
    dict for {key xs} $groups {
        lassign $key net layer
        set ty [dict get $track_y $net]
        set last ""
        foreach x [lsort -real -unique $xs] {
            if {$last ne "" && $x - $last < 0.5} {
                if {$layer eq "li"} {
                    rect li [expr {$last - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
                } else {
                    rect metal2 [expr {$last - 0.16}] [expr {$ty - 0.13}] [expr {$x + 0.16}] [expr {$ty + 0.13}]
                }
            } elseif {$layer eq "li"} {
                mcon $x $ty
            } else {
                track_via1 $x $ty
            }
            set last $x
        }
    }

    # Stubs to the edges, and feed-throughs
    set stub_pins {}
    foreach stub [dict get $spec stubs] {
        lassign $stub net edge x
        set px [expr {$x0 + $x}]
        switch $edge {
            bottom {
                set ya $y0
                set yb [dict get $track_y $net]
            }
            top {
                set ya [dict get $track_y $net]
                set yb [expr {$y0 + $height}]
            }
            through {
                set ya $y0
                set yb [expr {$y0 + $height}]
            }
            over {
                set ya $y0
                set yb [expr {$y0 + $height}]
            }
        }

        # A feed-through over the block rides on metal4, clear of the channel's tracks, and
        # drops to metal2 at the top edge
        if {$edge eq "over"} {
            set drop [expr {$yb - 0.6}]
            rect metal4 [expr {$px - 0.15}] $ya [expr {$px + 0.15}] [expr {$drop + 0.2}]
            via3 $px $drop
            rect metal3 [expr {$px - 0.2}] [expr {$drop - 0.3}] [expr {$px + 0.2}] [expr {$drop + 0.3}]
            via2 $px $drop
            rect metal2 [expr {$px - 0.15}] [expr {$drop - 0.2}] [expr {$px + 0.15}] $yb
            box values [um [expr {$px - 0.15}]] [um [expr {$yb - 0.3}]] [um [expr {$px + 0.15}]] [um $yb]
            label $net n metal2
            box values [um [expr {$px - 0.15}]] [um $ya] [um [expr {$px + 0.15}]] [um [expr {$ya + 0.3}]]
            label $net s metal4
            dict set stub_pins $net [list metal4 $x 0 $height]
            continue
        }
        rect metal2 [expr {$px - 0.15}] $ya [expr {$px + 0.15}] $yb
        foreach end {bottom top} {
            if {$edge ne $end && $edge ne "through"} continue
            if {$end eq "bottom"} {
                set ly $y0
            } else {
                set ly [expr {$y0 + $height - 0.3}]
            }
            box values [um [expr {$px - 0.15}]] [um $ly] [um [expr {$px + 0.15}]] [um [expr {$ly + 0.3}]]
            label $net [expr {$end eq "bottom" ? "s" : "n"}] metal2
        }
        switch $edge {
            bottom {dict set stub_pins $net [list metal2 $x 0]}
            top {dict set stub_pins $net [list metal2 $x $height]}
            through {dict set stub_pins $net [list metal2 $x 0 $height]}
        }
    }

    # Metal3 lines over the rows, each to both of its lanes
    set line_index [dict create lower 0 upper 0]
    set line_pins {}
    foreach line [dict get $spec lines] riser $risers {
        lassign $line net which
        set index [dict get $line_index $which]
        dict incr line_index $which
        if {$which eq "lower"} {
            set ly [expr {$y0 + $lower_edge - 0.6 - $index * $line_pitch}]
        } else {
            set ly [expr {$y0 + $upper_edge + 0.6 + $index * $line_pitch}]
        }
        set rx [expr {$x0 + [lindex $riser 2]}]
        set ty [dict get $track_y $net]
        rect metal2 [expr {$rx - 0.1}] $ty [expr {$rx + 0.1}] $ly
        via2 $rx $ly
        lassign [dict get $lanes $net] left right
        if {$net in [dict get $spec buses]} {
            set lx1 $x0
            set lx2 [expr {$x0 + $slice_width}]
        } else {
            set lx1 [expr {$x0 + $left - 0.3}]
            set lx2 [expr {$x0 + $right + 0.3}]
        }
        rect metal3 $lx1 [expr {$ly - 0.2}] $lx2 [expr {$ly + 0.2}]
        via3 [expr {$x0 + $left}] $ly
        via3 [expr {$x0 + $right}] $ly
        square [expr {$x0 + 20.0}] $ly 0.05
        label $net c metal3
        dict set line_pins $net [list metal3 [expr {$net in [dict get $spec buses] ? 0 : $left}] \
            [grid [expr {$ly - $y0}]]]
    }

    set pins [dict merge $stub_pins $line_pins]
    return [dict create height $height \
        rails [dict create VDD [list y [grid $vdd_y]] VSS [list y [list 0.24 [grid [expr {$height - 0.24}]]]]] \
        pins $pins tracks [dict get $routing count]]
}

# Input and tap switch drivers, below the preamplifier
proc pi::draw {x0 y0} {
    return [phases::draw_block $x0 $y0 {
        finger 4.0
        nmos {XM0n | XM3n | XM4n | XM5nb XM5na | XM6n | XM7nc XM7nb XM7na | XM8n | XM9n |
              XM12n | XM11n | XM10na XM10nb XM10nc}
        pmos {XM0p | XM3p | XM4p | XM5pb XM5pa | XM6p | XM7pc XM7pb XM7pa | XM8p | XM9p |
              XM12p | XM11p | XM10pa XM10pb XM10pc}
        stubs {{VREF over 32.0} {SMP top 28.4} {SMPB top 29.2} {SHT top 34.8} {SHTB top 35.6}}
        lines {{CCLK lower} {PD lower}}
        buses {CCLK PD}
    }]
}

# Strobe, equalise and auto-zero drivers, above the latch
proc pl::draw {x0 y0} {
    return [phases::draw_block $x0 $y0 {
        finger 4.0
        nmos {XM1n | XM2n | XM13n | XM14n | XM15nc XM15nb XM15na | XM16n |
              XM31n | XM26nb XM26na | XM29n | XM30n | XM27n | XM28n |
              XM17n | XM18n | XM19n | XM20n | XM21n | XM22n | XM23na XM23nb | XM24n | XM25n}
        pmos {XM1p | XM2p | XM13p | XM14p | XM15pb XM15pa XM15pc | XM16p |
              XM31p | XM26pb XM26pa | XM29p | XM30p | XM27p | XM28p |
              XM17p | XM18p | XM19p | XM20p | XM21p | XM22p | XM23pa XM23pb | XM24p | XM25p}
        stubs {{Q through 32.0} {LATB bottom 29.6} {LAT bottom 30.4} {ST bottom 33.6} {STB bottom 34.4}}
        lines {{CCLK lower} {PD lower} {AZ upper} {AZB upper} {EQ upper} {EQB upper}}
        buses {}
    }]
}
