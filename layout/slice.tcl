# Comparator slice layout

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
foreach block {phases preamp latch} {
    source [file join $root layout $block.tcl]
}
source [file join $root layout geometry.tcl]

# Slice frame, in um: seven slices abut at this pitch, mirror axis at half of it
set width 64.0

# Supply straps on metal4 at both edges, outside the lanes
set straps {VSS {0.2 1.4} VDD {2.8 4.2}}

# Lanes on metal4, left and right, for the lines that cross the analog blocks
set lanes {AZ {7.2 56.8} AZB {8.0 56.0} EQ {8.8 55.2} EQB {9.6 54.4}}

proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [geometry::um [expr {$x - $half}]] [geometry::um [expr {$y - $half}]] \
        [geometry::um [expr {$x + $half}]] [geometry::um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Stack a metal1 rail up to a metal4 strap at x, with pads of the minimum area
proc rail_stack {x y} {
    via_at via1 $x $y
    via_at via2 $x $y
    via_at via3 $x $y
    geometry::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    geometry::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Centre y of every full-width rail of a net in a block, relative to the block
proc rail_ys {block net} {
    set rails [dict get $block rails $net]
    if {[llength $rails] == 2 && [lindex $rails 0] eq "y"} {
        set rails [lindex $rails 1]
    }
    return $rails
}

# Pin of a net in a block as {layer x y}, the metal3 bus where a net has a stub too
proc block_pin {block net layer} {
    if {![dict exists $block pins $net]} {
        return {}
    }
    set pin [dict get $block pins $net]
    if {[llength [lindex $pin 0]] > 1} {
        foreach each $pin {
            if {[lindex $each 0] eq $layer} {
                return $each
            }
        }
        return {}
    }
    if {[lindex $pin 0] ne $layer} {
        return {}
    }
    return $pin
}

# Draw the blocks bottom to top
cellname create slice
load slice
box values 0 0 0 0
set blocks {}
set y 0.0
foreach {name proc} {pi pi::draw pa pa::draw fl fl::draw pl pl::draw} {
    set result [$proc 0 $y]
    dict set result y0 $y
    dict set blocks $name $result
    puts [format "slice layout: %s at y = %.2f, %.2f um high" $name $y [dict get $result height]]
    set y [expr {$y + [dict get $result height]}]
}
set height $y

# Draw the supply straps and drop a stack onto every rail
# Rails of two abutting blocks lie within a pad of each other, so one stack serves both, and
# the stacks at the slice's ends keep their pads inside it.
dict for {net span} $straps {
    set ys {}
    dict for {name block} $blocks {
        foreach rail_y [rail_ys $block $net] {
            set y [expr {[dict get $block y0] + $rail_y}]
            lappend ys [expr {min(max($y, 0.25), $height - 0.25)}]
        }
    }
    set kept {}
    foreach y [lsort -real $ys] {
        if {[llength $kept] == 0 || $y - [lindex $kept end] > 1.2} {
            lappend kept $y
        }
    }
    lassign $span x1 x2
    foreach {left right} [list $x1 $x2 [expr {$width - $x2}] [expr {$width - $x1}]] {
        geometry::rect metal4 $left 0 $right $height
        foreach y $kept {
            rail_stack [expr {0.5 * ($left + $right)}] $y
        }
    }
}

# Draw each switch-line lane from the preamplifier's line to the phase block above the latch
# CCLK and PD need no lane: the phase block above the latch has its own buses of both, which
# the macro joins to those of the block below the preamplifier.
set plY0 [dict get $blocks pl y0]
dict for {net xs} $lanes {
    set pin [block_pin [dict get $blocks pl] $net metal3]
    if {$pin eq {}} {
        error "lane $net has no line in PL"
    }
    set high [expr {$plY0 + [lindex $pin 2] + 0.2}]
    set low [expr {[dict get $blocks pa y0] + [dict get $blocks pa lanes $net] - 0.2}]
    foreach x $xs {
        geometry::rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }
}
# The blocks' via3 on those buses keep a metal4 stub of the minimum area
foreach net {CCLK PD} xs {{5.6 58.4} {6.4 57.6}} {
    set bus_y [expr {$plY0 + [lindex [block_pin [dict get $blocks pl] $net metal3] 2]}]
    geometry::rect metal3 0 [expr {$bus_y - 0.2}] $width [expr {$bus_y + 0.2}]
    foreach block {pi pl} {
        set stub_y [expr {[dict get $blocks $block y0] + [lindex [block_pin [dict get $blocks $block] $net metal3] 2]}]
        foreach x $xs {
            geometry::rect metal4 [expr {$x - 0.15}] [expr {$stub_y - 0.45}] [expr {$x + 0.15}] [expr {$stub_y + 0.45}]
        }
    }
}

# Label the ports at the edges, in the order of the slice subcircuit
set ports {VDD VSS VIN VREF CCLK PD VBN VBP VBC Q}
set index 1
foreach port $ports {
    set boxes {}
    if {[dict exists $straps $port]} {
        lassign [dict get $straps $port] x1 x2
        lappend boxes [list $x1 [expr {$height - 0.5}] $x2 $height metal4 n]
    } elseif {$port eq "VREF"} {
        lappend boxes [list 31.85 0 32.15 0.3 metal4 s]
    } elseif {$port eq "Q"} {
        lappend boxes [list 31.85 [expr {$height - 0.3}] 32.15 $height metal2 n]
    } else {
        set found 0
        dict for {name block} $blocks {
            set pin [block_pin $block ${port}_bus metal3]
            if {$pin eq {}} {
                set pin [block_pin $block $port metal3]
            }
            if {$pin ne {} && $port in {CCLK PD} && $name eq "pl"} {
                set pin [list metal3 0 [lindex $pin 2]]
            }
            if {$pin ne {} && [lindex $pin 1] == 0} {
                set bus_y [expr {[dict get $block y0] + [lindex $pin 2]}]
                lappend boxes [list 0 [expr {$bus_y - 0.2}] 0.3 [expr {$bus_y + 0.2}] metal3 w]
                lappend boxes [list [expr {$width - 0.3}] [expr {$bus_y - 0.2}] $width [expr {$bus_y + 0.2}] metal3 e]
                set found 1
            }
        }
        if {!$found} {
            error "port $port has no bus"
        }
    }
    foreach label $boxes {
        lassign $label x1 y1 x2 y2 layer direction
        box values [geometry::um $x1] [geometry::um $y1] [geometry::um $x2] [geometry::um $y2]
        label $port $direction $layer
        port make $index
    }
    incr index
}
puts [format "slice layout: %.2f um wide, %.2f um high, %.0f um2" $width $height [expr {$width * $height}]]

# Write the GDS before the DRC check, because after a drc(full) check Magic
# writes the resistors without their RPM implant
box values 0 0 [geometry::um $width] [geometry::um $height]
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
