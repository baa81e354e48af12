# Wire loads of the drawn slice for the leaf schematics

# Usage: tclsh scripts/wire_loads.tcl EXTRACTED SLICE_SPICE OUTPUT
# EXTRACTED is the flat netlist that `signoff extract signoff/slice.toml slice` writes, with
# slice nets by name and leaf nets as INSTANCE_NET. Every capacitor that Magic extracts on a net
# counts as that net's wire to ground, except the couplings kept between the two nets of a pair,
# which are written as capacitors between them.

namespace eval wire_loads {
    # Leaf that carries each slice net's wire, and the pairs kept as couplings
    variable owners {
        OUTP xpreamp OUTN xpreamp VIN xpreamp VREF xpreamp VBN xpreamp VBP xpreamp VBC xpreamp
        SMP xphases SMPB xphases SHT xphases SHTB xphases AZ xphases AZB xphases EQ xphases
        EQB xphases LAT xphases LATB xphases ST xphases STB xphases CCLK xphases PD xphases
        LINP xfollower LINN xfollower Q xlatch
    }
    variable pairs {{xpreamp OUTP OUTN} {xpreamp HP HN} {xfollower OUTP OUTN}}
    variable supplies {VDD VSS}
}

proc wire_loads::fail {message} {
    return -code error "wire_loads: $message"
}

proc wire_loads::read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string map {"\n+" " "} $text] "\n"]
}

# Instances of the slice subcircuit as {instance leaf {leaf port -> slice net}}
proc wire_loads::slice_instances {path} {
    set leaves {phases preamp follower latch}
    set instances {}
    set inside 0
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]] && [lindex $words 1] eq "slice"} {
            set inside 1
            continue
        }
        if {$inside && [string match -nocase .ends* [lindex $words 0]]} {
            break
        }
        if {$inside && [string match -nocase x* [lindex $words 0]]} {
            set leaf [lindex $words end]
            if {$leaf ni $leaves} {
                fail "$path: instance [lindex $words 0] of unknown leaf $leaf"
            }
            dict set instances [string tolower [lindex $words 0]] [dict create leaf $leaf nets [lrange $words 1 end-1]]
        }
    }
    if {[dict size $instances] != [llength $leaves]} {
        fail "$path: found [dict size $instances] leaf instances of the slice, expected [llength $leaves]"
    }
    return $instances
}

# Sum the extracted capacitors on each net, and on each kept pair
proc wire_loads::sum_capacitors {path} {
    set totals [dict create]
    set between [dict create]
    set count 0
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            fail "$path: capacitor line '$line' is not 'Cname net net value'"
        }
        lassign $words name first second value
        set first [string toupper $first]
        set second [string toupper $second]
        incr count
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
        set key [lsort [list $first $second]]
        if {![dict exists $between $key]} {
            dict set between $key 0.0
        }
        dict set between $key [expr {[dict get $between $key] + $value}]
    }
    if {$count == 0} {
        fail "$path holds no capacitor"
    }
    return [list $totals $between]
}

# Leaf and leaf net of an extracted net name
proc wire_loads::leaf_net {net instances} {
    variable owners
    if {[dict exists $owners $net]} {
        set instance [string tolower [dict get $owners $net]]
        set record [dict get $instances $instance]
        set position [lsearch -exact [string toupper [dict get $record nets]] $net]
        if {$position < 0} {
            fail "slice net $net does not reach [dict get $owners $net]"
        }
        return [list [dict get $record leaf] [lindex [leaf_ports [dict get $record leaf]] $position]]
    }
    foreach instance [dict keys $instances] {
        set prefix [string toupper ${instance}_]
        if {[string match $prefix* $net]} {
            return [list [dict get $instances $instance leaf] [string range $net [string length $prefix] end]]
        }
    }
    fail "extracted net $net belongs to no leaf"
}

# Port order of each leaf, as the slice instances use it
proc wire_loads::leaf_ports {leaf} {
    return [dict get {
        phases {VDD VSS CCLK PD SMP SMPB SHT SHTB AZ AZB EQ EQB LAT LATB ST STB}
        preamp {VDD VSS VIN VREF OUTP OUTN SMP SMPB SHT SHTB AZ AZB EQ EQB VBN VBP VBC}
        follower {VDD VSS INP INN OUTP OUTN VBN}
        latch {VDD VSS INP INN LAT LATB ST STB Q}
    } $leaf]
}

# Loads of every leaf as {leaf {net fF ...}} and couplings as {leaf {{net net fF} ...}}
proc wire_loads::loads {extracted slice} {
    variable pairs
    variable supplies
    set instances [slice_instances $slice]
    lassign [sum_capacitors $extracted] totals between
    set loads [dict create]
    set couplings [dict create]
    foreach leaf {phases preamp follower latch} {
        dict set loads $leaf {}
        dict set couplings $leaf {}
    }

    # Find the extracted names of the kept pairs
    set kept [dict create]
    foreach pair $pairs {
        lassign $pair instance first second
        set names {}
        foreach net [list $first $second] {
            set found ""
            dict for {name value} $totals {
                if {$name in $supplies} {
                    continue
                }
                if {[leaf_net $name $instances] eq [list [dict get $instances $instance leaf] $net]} {
                    set found $name
                }
            }
            if {$found eq ""} {
                fail "no extracted net for $instance $net"
            }
            lappend names $found
        }
        dict set kept [lsort $names] [list [dict get $instances $instance leaf] $first $second]
    }

    # Split each net's total into its kept couplings and the rest to ground
    dict for {name total} $totals {
        if {$name in $supplies} {
            continue
        }
        set ground $total
        dict for {key record} $kept {
            if {$name in $key && [dict exists $between $key]} {
                set ground [expr {$ground - [dict get $between $key]}]
            }
        }
        lassign [leaf_net $name $instances] leaf net
        dict lappend loads $leaf $net [format %.1f [expr {$ground * 1e15}]]
    }
    dict for {key record} $kept {
        lassign $record leaf first second
        set value 0.0
        if {[dict exists $between $key]} {
            set value [dict get $between $key]
        }
        dict lappend couplings $leaf [list $first $second [format %.1f [expr {$value * 1e15}]]]
    }
    return [list $loads $couplings]
}

proc wire_loads::write {extracted slice output} {
    lassign [loads $extracted $slice] loads couplings
    set channel [open $output w]
    puts $channel "# Wire loads of the drawn slice"
    puts $channel ""
    puts $channel "# Generated by scripts/wire_loads.tcl from the extraction of the drawn slice"
    puts $channel "# (signoff extract signoff/slice.toml slice); rerun make wire-loads after a layout change."
    puts $channel "# Values in fF: each net's wire to ground, then the couplings kept between pairs."
    puts $channel "set ::sch::wireLoads {"
    foreach leaf {phases preamp follower latch} {
        puts $channel "    $leaf {"
        foreach net [lsort [dict keys [dict get $loads $leaf]]] {
            puts $channel "        $net [dict get $loads $leaf $net]"
        }
        puts $channel "    }"
    }
    puts $channel "}"
    puts $channel "set ::sch::wireCouplings {"
    foreach leaf {phases preamp follower latch} {
        puts $channel "    $leaf {[dict get $couplings $leaf]}"
    }
    puts $channel "}"
    close $channel
    foreach leaf {phases preamp follower latch} {
        set sum 0.0
        foreach {net value} [dict get $loads $leaf] {
            set sum [expr {$sum + $value}]
        }
        puts [format "wire_loads: %s, %d nets, %.1f fF to ground, couplings %s" $leaf \
            [expr {[llength [dict get $loads $leaf]] / 2}] $sum [dict get $couplings $leaf]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/wire_loads.tcl EXTRACTED SLICE_SPICE OUTPUT"
        exit 2
    }
    if {[catch {wire_loads::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
