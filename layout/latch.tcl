# Follower and latch block

source [file join [file dirname [info script]] geometry.tcl]

namespace eval fl {
    variable netlists [file normalize [file join [file dirname [info script]] .. build lvs]]
    variable axis 32.0
    variable width 64.0
    variable x0 0
    variable y0 0
    variable cells [dict create]
}

# Read W per finger, L and the nets of every device in a subcircuit
proc fl::read_devices {name} {
    variable netlists
    set handle [open [file join $netlists $name.spice]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
        set nets {}
        set params [dict create nf 1 m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set model [string map {sky130_fd_pr__ ""} [lindex $nets end]]
        set nf [dict get $params nf]
        set w [expr {[dict get $params w] * [dict get $params m] / double($nf)}]
        dict set devices [lindex $words 0] [dict create model $model \
            nets [lrange $nets 0 end-1] w [grid $w] l [dict get $params l] nf $nf]
    }
    return $devices
}

# Snap to the 5 nm grid and paint relative to the block, in um
namespace eval fl {
    namespace import ::geometry::grid ::geometry::um
}

# Paint a rectangle in the block's own coordinates
proc fl::rect {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    geometry::rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

proc fl::centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc fl::label_at {net layer x y} {
    variable x0
    variable y0
    box values [um [expr {$x0 + $x}]] [um [expr {$y0 + $y}]] [um [expr {$x0 + $x}]] [um [expr {$y0 + $y}]]
    label $net c $layer
}

# Draw via1 with each metal stretched along its own direction (v or h)
proc fl::via1 {x y {lower v} {upper v}} {
    centred via1 $x $y 0.13 0.13
    if {$lower eq "v"} {centred metal1 $x $y 0.13 0.18} else {centred metal1 $x $y 0.18 0.13}
    if {$upper eq "v"} {centred metal2 $x $y 0.13 0.18} else {centred metal2 $x $y 0.18 0.13}
}

proc fl::via2 {x y} {
    centred via2 $x $y 0.14 0.14
    centred metal2 $x $y 0.14 0.19
    centred metal3 $x $y 0.19 0.165
}

# Stack via1 and via2 from a metal1 strip to metal3
proc fl::stack {x y} {
    via1 $x $y v v
    via2 $x $y
}

# Stack via1 and via2 from a horizontal metal1 bar to metal3
proc fl::drop {x y} {
    via1 $x $y h v
    via2 $x $y
}

proc fl::m3v {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.165}]
}

proc fl::m2v {x y1 y2 {half 0.1}} {
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc fl::m2h {y x1 x2 {half 0.1}} {
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc fl::m3h {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.15}]
}

# Draw a bulk tap with its contact strip upright
proc fl::tap {x y polarity} {
    variable x0
    variable y0
    if {$polarity eq "n"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    centred $contact $x $y 0.085 0.3
    centred li $x $y 0.085 0.38
    centred $diffusion $x $y 0.205 0.42
    box values [um [expr {$x0 + $x - 0.085}]] [um [expr {$y0 + $y - 0.3}]] \
        [um [expr {$x0 + $x + 0.085}]] [um [expr {$y0 + $y + 0.3}]]
    sky130::mcon_draw vert
}

# Generate a one-finger device and measure it in its own coordinates
proc fl::make_cell {model w l gate} {
    variable cells
    set key [list $model $w $l $gate]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set top [expr {$gate eq "top"}]
    set bottom [expr {$gate eq "bottom"}]

    # Rename the cell at once: the generator names cells by a short hash of their
    # parameters and paints a clashing device into the old cell
    set cell [string map {. p} "fl_${model}_w${w}_l${l}_$gate"]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set generated [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 0 \
            topc $top botc $bottom viadrn 100 viasrc 100]
        cellname rename $generated $cell
    }
    set kind [string index $model 0]
    load $cell
    foreach {name layer} [list diffusion ${kind}diff contacts ${kind}diffc gate polycont] {
        select top cell
        select clear
        select area $layer
        set $name [lmap value [select bbox] {magic::i2u $value}]
    }
    select clear
    set info [dict create cell $cell \
        centre [expr {([lindex $diffusion 0] + [lindex $diffusion 2]) / 2.0}] \
        bottom [lindex $diffusion 1] height [expr {[lindex $diffusion 3] - [lindex $diffusion 1]}] \
        half [expr {([lindex $diffusion 2] - [lindex $diffusion 0]) / 2.0}] \
        strip [expr {([lindex $contacts 2] - [lindex $contacts 0]) / 2.0 - 0.085}] \
        pad [expr {$top || $bottom ? ([lindex $gate 1] + [lindex $gate 3]) / 2.0 : 0}]]
    dict set cells $key $info
    return $info
}

# Place one finger with its gate at x and its diffusion from y up. Returns
# the x of its inner and outer strips, the y of its gate pad and its top.
proc fl::place {model w l gate x y side} {
    variable x0
    variable y0
    set info [make_cell $model $w $l $gate]
    set origin_x [grid [expr {$x - [dict get $info centre]}]]
    set origin_y [grid [expr {$y - [dict get $info bottom]}]]
    box values 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent [um [expr {$x0 + $origin_x}]] [um [expr {$y0 + $origin_y}]]
    set strip [dict get $info strip]
    set pad [grid [expr {$origin_y + [dict get $info pad]}]]
    return [dict create inner [grid [expr {$x - $side * $strip}]] outer [grid [expr {$x + $side * $strip}]] \
        pad $pad top [grid [expr {$y + [dict get $info height]}]] x $x]
}

# Run metal1 from a strip of a finger to a rail
proc fl::strap {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc fl::draw {x0_in y0_in} {
    variable x0 $x0_in
    variable y0 $y0_in
    variable axis
    variable width
    set parent [cellname list self]

    # Read the sizes from the LVS netlists
    set follower [read_devices follower]
    set latch [read_devices latch]
    foreach {name source key} {
        XM1 follower buffer XM3 follower sink
        XM1 latch tail XM2 latch pair XM4 latch clear XM6 latch foot XM7 latch nreg
        XM9 latch preg XM11 latch hold XM13ni latch cn XM13pi latch cp XM15ni latch hn
        XM15pi latch hp XM17n latch qn XM17p latch qp
    } {
        set device [dict get [set $source] $name]
        set size($key) [list [dict get $device model] [dict get $device w] [dict get $device l]]
        set w($key) [dict get $device w]
        set fingers($key) [dict get $device nf]
    }
    set n_pair $fingers(pair)

    # Check the finger counts that the floorplan assumes
    foreach {key count} {buffer 2 tail 2 foot 2 sink 1 clear 1 nreg 1 preg 1 hold 1 cn 1 cp 1 hn 1 hp 1 qn 1 qp 1} {
        if {$fingers($key) != $count} {
            error "follower and latch: [lindex $size($key) 0] $key has $fingers($key) fingers, the floorplan draws $count"
        }
    }
    if {$n_pair % 4 != 0 || $n_pair < 8} {
        error "follower and latch: the input pair has $n_pair fingers, the cross-quad needs a multiple of 4 from 8 up"
    }

    # Measure every finger before drawing, because measuring loads its cell
    foreach {key gate} {buffer bottom sink top tail top pair bottom hold top preg top
            clear bottom foot bottom nreg bottom cn top hn top qn top cp bottom hp bottom qp bottom} {
        set info($key) [make_cell {*}$size($key) $gate]
    }
    make_cell {*}$size(pair) top
    make_cell {*}$size(pair) none
    load $parent
    set lift [expr {[dict get $info(sink) pad] - [dict get $info(sink) bottom] - [dict get $info(sink) height]}]

    # Size the cross-quad of the input pair: two rows, each half of a row one
    # device, with a dummy at both ends of a row
    set pitch [grid [expr {2 * [dict get $info(pair) strip]}]]
    set quarter [expr {$n_pair / 2}]
    set pair_reach [grid [expr {($quarter + 1) * $pitch + [dict get $info(pair) half] - [dict get $info(pair) strip]}]]
    set pair_lift [expr {[dict get $info(pair) bottom] - [dict get $info(pair) pad]}]
    set row_gap [grid [expr {2 * $pair_lift + 0.9}]]
    set pair_tap [grid [expr {$pair_reach + 0.505}]]
    set tail_x [grid [expr {$pair_tap + 0.505 + [dict get $info(tail) half]}]]
    set din_reach [grid [expr {$tail_x + 0.95}]]

    # Stack the rows bottom to top
    set rail 0.48
    set y_follower [grid [expr {0.95 + $lift}]]
    set follower_top [expr {$y_follower + max($w(buffer), $w(sink))}]
    set vdd_low [grid [expr {$follower_top + 0.375}]]
    set y_input [grid [expr {$vdd_low + $rail + 0.62}]]
    set y_row2 [grid [expr {$y_input + $w(pair) + $row_gap}]]
    set bar_low [expr {$y_input + $w(pair) + $pair_lift}]
    set bar_high [expr {$y_row2 - $pair_lift}]
    set input_top [expr {$y_input + max($w(tail), $y_row2 + $w(pair) - $y_input, $w(hold), $w(preg))}]

    # Tracks over the pair rows and above them
    set tail_low [expr {$y_input + $w(pair) / 2.0 - 0.75}]
    set drain_low [expr {$y_input + $w(pair) / 2.0 + 0.75}]
    set tail_high [expr {$y_row2 + $w(pair) / 2.0}]
    set drain_high(-1) [expr {$tail_high + 1.1}]
    set drain_high(1) [expr {$tail_high - 1.1}]
    set cross_low [expr {$y_row2 + $w(pair) + 0.4}]
    set cross_high [expr {$cross_low + 0.7}]
    set y_decide [grid [expr {$input_top + 1.5}]]
    set decide_top [expr {$y_decide + max($w(foot), $w(nreg), $w(clear))}]
    set vss_mid [grid [expr {$decide_top + 0.4}]]
    set store_n_top [grid [expr {$vss_mid + $rail + 0.62 + max($w(cn), $w(hn), $w(qn))}]]
    set pad_n [grid [expr {$store_n_top + $lift}]]
    set y_store_p [grid [expr {$store_n_top + 1.235}]]
    set pad_p [grid [expr {$y_store_p - $lift}]]
    set store_p_top [expr {$y_store_p + max($w(cp), $w(hp), $w(qp))}]
    set vdd_high [grid [expr {$store_p_top + 0.175}]]
    set vss_high [grid [expr {$vdd_high + $rail + 0.24}]]
    set height [grid [expr {$vss_high + $rail}]]
    set bus_y(ST_low) [expr {$vss_mid + $rail + 0.27}]
    set bus_y(STB_low) [expr {$vss_mid + $rail + 0.92}]
    set bus_y(STB_high) [expr {$y_store_p + 0.8}]
    set bus_y(ST_high) [expr {$y_store_p + 1.45}]

    # Draw the power rails
    set rails [dict create VSS {} VDD {}]
    foreach {net low} [list VSS 0 VDD $vdd_low VSS $vss_mid VDD $vdd_high VSS $vss_high] {
        rect metal1 0 $low $width [expr {$low + $rail}]
        dict lappend rails $net [grid [expr {$low + $rail / 2.0}]]
        label_at $net metal1 1.0 [expr {$low + $rail / 2.0}]
    }

    # Draw the wells
    set well_reach [expr {$din_reach + 3.8}]
    rect nwell [expr {$axis - $well_reach}] $vdd_low [expr {$axis + $well_reach}] [expr {$input_top + 0.5}]
    rect nwell 22.7 [expr {$y_store_p - 0.55}] 41.3 [expr {$store_p_top + 0.5}]

    # List the stubs at the edges
    set pins [dict create]
    foreach {net x edge} {VBN 20.0 bottom OUTP 30.0 bottom OUTN 34.0 bottom
            LATB 29.6 top LAT 30.4 top Q 32.0 top ST 33.6 top STB 34.4 top} {
        if {$edge eq "bottom"} {set y 0} else {set y $height}
        dict set pins $net [list metal2 $x $y]
    }

    # Draw both halves mirrored about the axis. The left half holds LINP,
    # DIN, DECP and HOLDN, and the right half their complements.
    foreach side {-1 1} {
        if {$side < 0} {
            set net [dict create in OUTP lin LINP d DIN dec DECP other DECN hold HOLDN \
                pu_c PULLUP14 pd_c PULLDOWN14 pu_h PULLUP15 pd_h PULLDOWN15]
        } else {
            set net [dict create in OUTN lin LINN d DIP dec DECN other DECP hold HOLDP \
                pu_c PULLUP13 pd_c PULLDOWN13 pu_h PULLUP16 pd_h PULLDOWN16]
        }
        set s $side

        # Place the follower fingers and their sink
        set buffer_inner [place {*}$size(buffer) bottom [expr {$axis + $s * 1.5}] $y_follower $s]
        set buffer_outer [place {*}$size(buffer) bottom [expr {$axis + $s * 2.5}] $y_follower [expr {-$s}]]
        set sink [place {*}$size(sink) top [expr {$axis + $s * 5.0}] $y_follower $s]
        set in_x [expr {$axis + $s * 2.0}]
        rect metal1 [dict get $buffer_inner x] [expr {[dict get $buffer_inner pad] - 0.115}] \
            [dict get $buffer_outer x] [expr {[dict get $buffer_inner pad] + 0.115}]
        via1 $in_x [dict get $buffer_inner pad] h v
        m2v $in_x 0 [dict get $buffer_inner pad] 0.15
        label_at [dict get $net in] metal2 $in_x 0.15
        foreach finger [list $buffer_inner $buffer_outer] {
            strap [dict get $finger inner] [dict get $finger top] $vdd_low
        }
        strap [dict get $sink outer] $rail $y_follower

        # Join the follower outputs
        set lin_y [expr {$y_follower + 2.575}]
        foreach x [list [dict get $sink inner] [dict get $buffer_inner outer] [dict get $buffer_outer outer]] {
            via1 $x $lin_y
        }
        m2h $lin_y [dict get $sink inner] [dict get $buffer_inner outer] 0.13
        set lin_x [dict get $buffer_inner outer]
        set lin_low [expr {$follower_top - 0.325}]
        via1 $lin_x $lin_low
        label_at [dict get $net lin] metal2 [expr {([dict get $sink inner] + $lin_x) / 2.0}] $lin_y

        # Bias the sink
        set vbn_y [expr {[dict get $sink pad] + 0.5}]
        via1 [dict get $sink x] [dict get $sink pad] h v
        m2v [dict get $sink x] [dict get $sink pad] $vbn_y 0.13
        tap [expr {$axis + $s * 7.0}] [expr {$rail + 0.67}] n
        strap [expr {$axis + $s * 7.0}] 0.2 [expr {$rail + 0.67}]

        # Place the tail finger beyond the pair
        set tail [place {*}$size(tail) top [expr {$axis + $s * $tail_x}] $y_input [expr {-$s}]]
        strap [dict get $tail inner] [expr {$vdd_low + 0.2}] $y_input
        set tail_at($side) [dict get $tail outer]

        # Place this half of both rows. The lower row holds this half's own
        # device with its gates up, the upper row the other device with its
        # gates down, so that both gate bars lie between the rows. The fingers
        # beside the axis and beside the dummy have no gate contact, because at
        # a short gate the contact heads of two nets would stand too close there.
        foreach {y gate} [list $y_input top $y_row2 bottom] {
            for {set j 0} {$j <= $quarter} {incr j} {
                set head [expr {$j == 0 || $j == $quarter - 1 ? "none" : $gate}]
                set finger [place {*}$size(pair) $head [expr {$axis + $s * ($j + 0.5) * $pitch}] $y [expr {$j % 2 ? -$s : $s}]]
            }
            set bar($gate) [dict get $finger pad]
        }

        # Join the gates of each row in poly and the contact heads in li and metal1
        set gate_near [expr {$axis + $s * 0.5 * $pitch}]
        set gate_far [expr {$axis + $s * ($quarter - 0.5) * $pitch}]
        set head_near [expr {$gate_near + $s * $pitch}]
        set head_far [expr {$gate_far - $s * $pitch}]
        set half_gate [expr {[lindex $size(pair) 2] / 2.0}]
        set pad_half [expr {[dict get $info(pair) strip] - 0.165}]
        foreach gate {top bottom} edge [list [expr {$y_input + $w(pair) + 0.05}] [expr {$y_row2 - 0.05}]] {
            rect poly [expr {$gate_near - $s * $half_gate}] [expr {$bar($gate) - 0.165}] \
                [expr {$gate_far + $s * $half_gate}] [expr {$bar($gate) + 0.165}]
            foreach x [list $gate_near $gate_far] {
                rect poly [expr {$x - $half_gate}] $edge [expr {$x + $half_gate}] $bar($gate)
            }
            rect li [expr {$head_near - $s * 0.165}] [expr {$bar($gate) - 0.085}] \
                [expr {$head_far + $s * 0.165}] [expr {$bar($gate) + 0.085}]
            rect metal1 [expr {$head_near - $s * 0.145}] [expr {$bar($gate) - 0.115}] \
                [expr {$head_far + $s * 0.145}] [expr {$bar($gate) + 0.115}]
        }

        # Tie each dummy to the tail through its outer strip
        set dummy_x [expr {$axis + $s * ($quarter + 0.5) * $pitch}]
        set dummy_strip [expr {$axis + $s * ($quarter + 1) * $pitch}]
        foreach {gate edge} [list top [expr {$y_input + $w(pair) - 0.4}] bottom [expr {$y_row2 + 0.4}]] {
            rect metal1 [expr {$dummy_strip - 0.115}] $edge [expr {$dummy_strip + 0.115}] $bar($gate)
            rect metal1 [expr {$dummy_strip + $s * 0.115}] [expr {$bar($gate) - 0.115}] \
                [expr {$dummy_x - $s * $pad_half}] [expr {$bar($gate) + 0.115}]
        }

        # Tap the well beside the pair, which lies too far from the other taps
        set tap_x [expr {$axis + $s * $pair_tap}]
        set tap_y [expr {($bar_low + $bar_high) / 2.0}]
        tap $tap_x $tap_y p
        strap $tap_x [expr {$vdd_low + 0.2}] $tap_y

        # Strap the tail strips and the drain strips of both rows
        set din_x [expr {$axis + $s * $din_reach}]
        foreach y [list $tail_low $tail_high] {
            via1 [dict get $tail outer] $y
            for {set j 0} {$j <= $quarter + 1} {incr j 2} {
                via1 [expr {$axis + $s * $j * $pitch}] $y
            }
            via1 $dummy_strip $y
        }
        for {set j 1} {$j < $quarter} {incr j 2} {
            via1 [expr {$axis + $s * $j * $pitch}] $drain_low
            via1 [expr {$axis + $s * $j * $pitch}] $drain_high($side)
        }
        m2h $drain_low $din_x [expr {$axis + $s * $pitch}] 0.13
        m2h $drain_high($side) [expr {$axis + $s * ($quarter - 1) * $pitch}] [expr {$axis - $s * $din_reach}] 0.13

        # Raise the follower output to the lower gate bar
        set lin_at($side) $lin_x
        via2 $lin_x $lin_low
        m3v $lin_x $lin_low $bar(top)
        drop $lin_x $bar(top)

        # Place the decision pull-ups
        set hold [place {*}$size(hold) top [expr {$axis + $s * ($din_reach + 0.6)}] $y_input [expr {-$s}]]
        set preg [place {*}$size(preg) top [expr {$axis + $s * ($din_reach + 1.9)}] $y_input $s]
        strap [dict get $hold outer] [expr {$vdd_low + 0.2}] $y_input
        strap [dict get $preg outer] [expr {$vdd_low + 0.2}] $y_input
        set bridge_y [expr {$y_input + 0.55}]
        rect metal1 [dict get $preg inner] [expr {$bridge_y - 0.2}] [dict get $hold inner] [expr {$bridge_y + 0.2}]
        set dec_x [grid [expr {([dict get $preg inner] + [dict get $hold inner]) / 2.0}]]
        via1 $dec_x $bridge_y
        via1 [dict get $hold x] [dict get $hold pad] h v
        m2h [dict get $hold pad] [dict get $hold x] $din_x
        set other_x [dict get $preg x]
        via1 $other_x [dict get $preg pad] h v
        set tap_x [expr {$axis + $s * ($din_reach + 3.1)}]
        tap $tap_x [expr {$vdd_low + $rail + 0.42}] p
        strap $tap_x [expr {$vdd_low + 0.2}] [expr {$vdd_low + $rail + 0.42}]

        # Place the foot finger, the regenerative NMOS and the DIN clear
        set foot [place {*}$size(foot) bottom [expr {$axis + $s * 0.55}] $y_decide $s]
        strap [dict get $foot inner] [dict get $foot top] [expr {$vss_mid + 0.2}]
        set nreg_x [expr {$dec_x - $s * [dict get $info(nreg) strip]}]
        set nreg [place {*}$size(nreg) bottom $nreg_x $y_decide $s]
        set clear_x [expr {$din_x - $s * [dict get $info(clear) strip]}]
        set clear [place {*}$size(clear) bottom $clear_x $y_decide $s]
        strap [dict get $clear inner] [dict get $clear top] [expr {$vss_mid + 0.2}]
        set clear_y [expr {$y_decide + 0.25}]
        via1 $din_x $clear_y
        m2v $din_x [expr {$drain_low - 0.13}] $clear_y 0.13
        label_at [dict get $net d] metal2 $din_x [expr {$drain_low + 1.0}]

        # Drop the foot onto its line
        set foot_y [expr {$y_decide + 1.3}]
        stack [dict get $nreg inner] $foot_y
        stack [dict get $foot outer] $foot_y

        # Raise the decision node and cross the gates
        set dec_y [expr {$y_decide + 0.8}]
        via1 $dec_x $dec_y
        set junction_y [grid [expr {($pad_n + $pad_p) / 2.0}]]
        m2v $dec_x [expr {$bridge_y - 0.18}] $junction_y
        label_at [dict get $net dec] metal2 $dec_x [expr {$dec_y + 0.6}]
        set pad_decide [dict get $nreg pad]
        m2v $other_x [dict get $preg pad] $pad_decide
        via1 $other_x $pad_decide h v
        rect metal1 $other_x [expr {$pad_decide - 0.115}] [dict get $nreg x] [expr {$pad_decide + 0.115}]
        via2 $dec_x $cross_low
        via2 $other_x $cross_high
        set tap_x [expr {$axis + $s * ($din_reach + 2.7)}]
        tap $tap_x [expr {$y_decide + 1.4}] n
        strap $tap_x [expr {$y_decide + 1.4}] [expr {$vss_mid + 0.2}]

        # Tie the strobe gates of the tail, the clear and the foot
        set latb_y [dict get $tail pad]
        rect metal1 [dict get $clear x] [expr {$latb_y - 0.115}] $axis [expr {$latb_y + 0.115}]
        rect metal1 [expr {[dict get $clear x] - 0.145}] [expr {$latb_y - 0.115}] \
            [expr {[dict get $clear x] + 0.145}] [expr {$pad_decide + 0.115}]
        rect metal1 [dict get $foot x] [expr {$pad_decide - 0.115}] [expr {$axis + $s * 1.73}] [expr {$pad_decide + 0.115}]

        # Place the input and enable columns of both tri-states
        foreach kind {c h} a [list [expr {$axis + $s * 6.7}] [expr {$axis + $s * 4.5}]] {
            set input_n [place {*}$size(${kind}n) top $a [expr {$store_n_top - $w(${kind}n)}] $s]
            set input_p [place {*}$size(${kind}p) bottom $a $y_store_p $s]
            set enable_x [expr {$a - $s * 1.0}]
            set enable_n [place {*}$size(${kind}n) top $enable_x [expr {$store_n_top - $w(${kind}n)}] $s]
            set enable_p [place {*}$size(${kind}p) bottom $enable_x $y_store_p $s]
            strap [dict get $input_n outer] [expr {$vss_mid + 0.2}] $store_n_top
            strap [dict get $input_p outer] $y_store_p [expr {$vdd_high + 0.2}]
            rect metal1 [expr {$a - 0.145}] [expr {$pad_n - 0.115}] [expr {$a + 0.145}] [expr {$pad_p + 0.115}]

            # Link the two fingers in series
            set mid_n [expr {$store_n_top - $w(${kind}n) / 2.0}]
            set mid_p [expr {$y_store_p + $w(${kind}p) / 2.0}]
            rect metal1 [dict get $input_n inner] [expr {$mid_n - 0.13}] [dict get $enable_n outer] [expr {$mid_n + 0.13}]
            rect metal1 [dict get $input_p inner] [expr {$mid_p - 0.13}] [dict get $enable_p outer] [expr {$mid_p + 0.13}]

            # Raise the output beside the enable column
            set ear_x [expr {$a - $s * 1.55}]
            rect metal1 [dict get $enable_n inner] [expr {$mid_n - 0.18}] [expr {$ear_x - $s * 0.13}] [expr {$mid_n + 0.18}]
            rect metal1 [dict get $enable_p inner] [expr {$mid_p - 0.18}] [expr {$ear_x - $s * 0.13}] [expr {$mid_p + 0.18}]
            via1 $ear_x $mid_n
            via1 $ear_x $mid_p
            m2v $ear_x $mid_n $mid_p 0.14
            via2 $ear_x [expr {$side < 0 ? $pad_n : $pad_p}]

            # Take the enable gates down to the lower buses and up to the upper ones
            if {$kind eq "c"} {
                set n_bus ST
                set p_bus STB
            } else {
                set n_bus STB
                set p_bus ST
            }
            via1 $enable_x $pad_n h v
            m2v $enable_x $bus_y(${n_bus}_low) $pad_n
            via2 $enable_x $bus_y(${n_bus}_low)
            via1 $enable_x $pad_p h v
            m2v $enable_x $pad_p $bus_y(${p_bus}_high)
            via2 $enable_x $bus_y(${p_bus}_high)
            set column($kind) $a
            label_at [dict get $net pd_$kind] metal1 [expr {($a + $enable_x) / 2.0}] $mid_n
            label_at [dict get $net pu_$kind] metal1 [expr {($a + $enable_x) / 2.0}] $mid_p
        }
        label_at [dict get $net hold] metal2 [expr {$column(h) - $s * 1.55}] [expr {$pad_n + 0.3}]

        # Feed the decision node into the coupling tri-state
        rect metal1 $dec_x [expr {$junction_y - 0.13}] $column(c) [expr {$junction_y + 0.13}]
        via1 $dec_x $junction_y h v

        # Feed the hold loop from the other half
        via1 $column(h) [expr {$side < 0 ? $pad_p : $pad_n}] h v
        via2 $column(h) [expr {$side < 0 ? $pad_p : $pad_n}]

        # Tap the storage rows
        tap [expr {$axis + $s * 8.5}] [expr {$store_n_top - 0.42}] n
        strap [expr {$axis + $s * 8.5}] [expr {$vss_mid + 0.2}] [expr {$store_n_top - 0.42}]
        tap [expr {$axis + $s * 8.5}] [expr {$y_store_p + 0.6}] p
        strap [expr {$axis + $s * 8.5}] [expr {$y_store_p + 0.6}] [expr {$vdd_high + 0.2}]

        set dec_at($side) $dec_x
        set other_at($side) $other_x
        set ear_at($side) [expr {$column(c) - $s * 1.55}]
        set hold_at($side) $column(h)
        set outer_at($side) [expr {$column(c) - $s * 1.0}]
    }

    # Run the bias line to both sinks
    set vbn_y [expr {$y_follower + $w(sink) + $lift + 0.5}]
    m2v 20.0 0 [expr {$vbn_y + 0.15}] 0.15
    m2h $vbn_y 19.85 [expr {2 * $axis - 19.85}] 0.15
    label_at VBN metal2 20.0 0.15

    # Join the tail and the foot across the axis
    foreach y [list $tail_low $tail_high] {
        m2h $y $tail_at(-1) $tail_at(1) 0.13
    }
    m3h [expr {$y_decide + 1.3}] [expr {$dec_at(-1) + 2 * [dict get $info(nreg) strip]}] \
        [expr {$dec_at(1) - 2 * [dict get $info(nreg) strip]}]
    label_at TAIL metal2 $axis $tail_low
    label_at FOOT metal3 $axis [expr {$y_decide + 1.3}]

    # Cross the gate bars beside the axis. LINP runs on metal2 from the lower
    # left bar to the upper right one, and LINN on metal3 from the lower
    # right bar to the upper left one.
    set near [expr {0.5 * $pitch}]
    m2h $bar_low $lin_at(-1) [expr {$axis + $near + 0.1}]
    m2v [expr {$axis + $near}] $bar_low $bar_high
    m2h $bar_high [expr {$axis + $near - 0.1}] [expr {$axis + 3 * $near}]
    via1 [expr {$axis + 3 * $near}] $bar_high h h
    m3h $bar_low [expr {$axis - $near}] $lin_at(1)
    m3v [expr {$axis - $near}] $bar_low $bar_high
    rect metal3 [expr {$axis - 3 * $near - 0.19}] [expr {$bar_high - 0.165}] [expr {$axis - $near + 0.15}] [expr {$bar_high + 0.165}]
    drop [expr {$axis - 3 * $near}] $bar_high
    label_at LINP metal2 [expr {$axis + $near}] [expr {($bar_low + $bar_high) / 2.0}]
    label_at LINN metal3 [expr {$axis - $near}] [expr {($bar_low + $bar_high) / 2.0}]

    # Cross the decision lines with a twist on the axis, so that each line
    # runs half its length on either track and both see the same neighbours.
    # DECP turns on metal3 and DECN passes under it on metal2.
    set jog 0.8
    m3h $cross_low $dec_at(-1) $axis
    m3v $axis $cross_low $cross_high
    m3h $cross_high $axis $other_at(1)
    m3h $cross_high $other_at(-1) [expr {$axis - $jog}]
    via2 [expr {$axis - $jog}] $cross_high
    m2v [expr {$axis - $jog}] $cross_low $cross_high
    m2h $cross_low [expr {$axis - $jog}] [expr {$axis + $jog}]
    via2 [expr {$axis + $jog}] $cross_low
    m3h $cross_low [expr {$axis + $jog}] $dec_at(1)

    # Bring the strobe lines down from the top edge
    set latb_y [expr {$input_top + $lift}]
    set lat_y [expr {$y_decide - $lift}]
    m2v 29.6 $latb_y $height 0.15
    via1 29.6 $latb_y h v
    m2v 30.4 $lat_y $height 0.15
    via1 30.4 $lat_y h v
    rect metal1 30.27 [expr {$lat_y - 0.115}] 33.73 [expr {$lat_y + 0.115}]
    label_at LATB metal2 29.6 [expr {$height - 0.15}]
    label_at LAT metal2 30.4 [expr {$height - 0.15}]

    # Run the storage buses and the hold nodes across the axis
    set west $outer_at(-1)
    set east $outer_at(1)
    foreach bus {ST_low STB_low STB_high ST_high} {
        m3h $bus_y($bus) $west $east
    }
    m2v 33.6 $bus_y(ST_low) $height 0.15
    via2 33.6 $bus_y(ST_low)
    via2 33.6 $bus_y(ST_high)
    m2v 34.4 $bus_y(STB_low) $height 0.15
    via2 34.4 $bus_y(STB_low)
    via2 34.4 $bus_y(STB_high)
    label_at ST metal2 33.6 [expr {$height - 0.15}]
    label_at STB metal2 34.4 [expr {$height - 0.15}]
    m3h $pad_n $ear_at(-1) $hold_at(1)
    m3h $pad_p $hold_at(-1) $ear_at(1)

    # Place the output inverter on the axis
    set qn [place {*}$size(qn) top $axis [expr {$store_n_top - $w(qn)}] 1]
    set qp [place {*}$size(qp) bottom $axis $y_store_p 1]
    strap [dict get $qn inner] [expr {$vss_mid + 0.2}] $store_n_top
    strap [dict get $qp inner] $y_store_p [expr {$vdd_high + 0.2}]
    rect metal1 [expr {$axis - 0.145}] [expr {$pad_n - 0.115}] [expr {$axis + 0.145}] [expr {$pad_p + 0.115}]
    via1 $axis $pad_n h v
    via2 $axis $pad_n
    set q_x [expr {$axis + 0.55}]
    set q_n [expr {$store_n_top - $w(qn) / 2.0}]
    set q_p [expr {$y_store_p + $w(qp) / 2.0}]
    rect metal1 [dict get $qn outer] [expr {$q_n - 0.18}] [expr {$q_x + 0.13}] [expr {$q_n + 0.18}]
    rect metal1 [dict get $qp outer] [expr {$q_p - 0.18}] [expr {$q_x + 0.13}] [expr {$q_p + 0.18}]
    via1 $q_x $q_n
    via1 $q_x $q_p
    set q_turn [expr {$store_p_top - 0.2}]
    m2v $q_x $q_n $q_turn 0.14
    m2h $q_turn [expr {$axis - 0.15}] [expr {$q_x + 0.1}]
    m2v $axis $q_turn $height 0.15
    label_at Q metal2 $axis [expr {$height - 0.15}]

    return [dict create height $height rails $rails pins $pins]
}
