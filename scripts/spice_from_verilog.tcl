#!/usr/bin/env tclsh
# Gate-level Verilog to SPICE

namespace eval spice_from_verilog {
    variable subckt_ports {VDD VSS CLK PD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7
                           CCLK CODE2 CODE1 CODE0 VALID}
    variable supply_map {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

proc spice_from_verilog::fail {message} {
    return -code error "spice_from_verilog: $message"
}

# Read the cells' pin orders
proc spice_from_verilog::read_cell_pins {spice_file} {
    set channel [open $spice_file r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    regsub -all {\n\+} $text { } text

    set pins [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set names {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend names $word
            }
            dict set pins $name $names
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt found in $spice_file"
    }
    return $pins
}

# Read the output pins of the cells in use
proc spice_from_verilog::read_output_pins {liberty_file cell_types} {
    set channel [open $liberty_file r]
    set outputs [dict create]
    set cell ""
    set pin ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
            set cell [expr {$name in $cell_types ? $name : ""}]
            set pin ""
        } elseif {$cell ne "" && [regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
            set pin $name
        } elseif {$cell ne "" && $pin ne ""
                  && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            if {$direction eq "output"} {
                dict lappend outputs $cell $pin
            }
            set pin ""
        }
    }
    close $channel
    return $outputs
}

# Split a Verilog netlist into statements
proc spice_from_verilog::statements {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    regsub -all {\(\*.*?\*\)} $text { } text
    set result {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement ne ""} {
            lappend result $statement
        }
    }
    return $result
}

# Expand a net expression into bit names
proc spice_from_verilog::expand {expression widths} {
    set expression [string trim $expression]
    if {$expression eq ""} {
        return {}
    }

    # Concatenation
    if {[string index $expression 0] eq "\{"} {
        if {[string index $expression end] ne "\}"} {
            fail "cannot parse concatenation '$expression'"
        }
        set bits {}
        foreach part [split [string range $expression 1 end-1] ,] {
            lappend bits {*}[expand $part $widths]
        }
        return $bits
    }

    # Constants must have been tied off by synthesis
    if {[regexp {^[0-9]*'[bhdoBHDO]} $expression] || [string is integer -strict $expression]} {
        fail "constant '$expression' in the netlist (synthesis should map it to a tie cell)"
    }

    # Escaped or plain identifier with an optional index or range
    if {[regexp {^\\(\S+)\s*(.*)$} $expression -> name select]} {
    } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*(.*)$} $expression -> name select]} {
    } else {
        fail "cannot parse net '$expression'"
    }
    if {![dict exists $widths $name]} {
        fail "undeclared net '$name'"
    }
    lassign [dict get $widths $name] msb lsb
    set select [string trim $select]
    if {$select eq ""} {
        if {$msb eq ""} {
            return [list $name]
        }
        set first $msb
        set last $lsb
    } elseif {[regexp {^\[\s*(-?\d+)\s*\]$} $select -> index]} {
        set first $index
        set last $index
    } elseif {[regexp {^\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]$} $select -> first last]} {
    } else {
        fail "cannot parse selection '$select' of '$name'"
    }
    if {$msb eq ""} {
        fail "bit selection on scalar net '$name'"
    }
    set bits {}
    set step [expr {$first >= $last ? -1 : 1}]
    for {set index $first} {1} {incr index $step} {
        if {$index > max($msb, $lsb) || $index < min($msb, $lsb)} {
            fail "index $index out of range for '$name'"
        }
        lappend bits "$name\[$index\]"
        if {$index == $last} break
    }
    return $bits
}

# Find a net's representative
proc spice_from_verilog::root {parentVar bit} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $bit] && [dict get $parent $bit] ne $bit} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc spice_from_verilog::convert {verilog_file spice_out cell_spice liberty} {
    variable subckt_ports
    variable supply_map

    set channel [open $verilog_file r]
    set text [read $channel]
    close $channel

    # Collect declarations, assignments and instances
    set module ""
    set port_names {}
    set port_direction [dict create]
    set widths [dict create]
    set assigns {}
    set instances {}
    foreach statement [statements $text] {
        if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
            if {$module eq ""} {
                fail "endmodule without module"
            }
            if {$rest ne ""} {
                fail "more than one module in $verilog_file"
            }
            continue
        }
        if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name ports]} {
            if {$module ne ""} {
                fail "more than one module in $verilog_file"
            }
            set module $name
            foreach port [split $ports ,] {
                lappend port_names [string trim $port]
            }
            continue
        }
        if {$module eq ""} {
            fail "statement outside a module: '$statement'"
        }
        if {[regexp {^(input|output|inout|wire)\s+(?:\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]\s*)?(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} \
                 $statement -> kind msb lsb name]} {
            set name [string trimleft $name \\]
            if {[dict exists $widths $name] && [dict get $widths $name] ne [list $msb $lsb]} {
                fail "'$name' is declared with two widths"
            }
            dict set widths $name [list $msb $lsb]
            if {$kind ne "wire"} {
                dict set port_direction $name $kind
            }
            continue
        }
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            lappend assigns $left $right
            continue
        }
        if {[regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> type name body]} {
            set connections [dict create]
            set body [string trim $body]
            while {$body ne ""} {
                if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(((?:[^()]|\([^()]*\))*)\)\s*,?\s*(.*)$} \
                          $body -> pin expression body]} {
                    fail "cannot parse connections of instance '$name': '$body'"
                }
                if {[dict exists $connections $pin]} {
                    fail "pin $pin of '$name' connected twice"
                }
                dict set connections $pin [string trim $expression]
            }
            lappend instances [list [string trimleft $type \\] [string trimleft $name \\] $connections]
            continue
        }
        fail "cannot parse statement '$statement'"
    }
    if {$module eq ""} {
        fail "no module in $verilog_file"
    }
    puts "spice_from_verilog: module $module, [llength $instances] cells, [expr {[llength $assigns] / 2}] assignments"

    # Name the port bits
    set port_bit_name [dict create]
    foreach port $port_names {
        set port [string trimleft $port \\]
        if {![dict exists $port_direction $port]} {
            fail "port '$port' has no direction"
        }
        if {[dict get $port_direction $port] eq "inout"} {
            fail "inout port '$port' is not expected in the control"
        }
        foreach bit [expand $port $widths] {
            set spice_name [string toupper [regsub -all {[^A-Za-z0-9]} $bit {}]]
            dict set port_bit_name $bit $spice_name
        }
    }
    set found [lsort [concat VDD VSS [dict values $port_bit_name]]]
    if {$found ne [lsort $subckt_ports]} {
        fail "module ports {$found} differ from the expected {[lsort $subckt_ports]}"
    }

    # Merge assigned nets
    set parent [dict create]
    foreach {left right} $assigns {
        set left_bits [expand $left $widths]
        set right_bits [expand $right $widths]
        if {[llength $left_bits] != [llength $right_bits]} {
            fail "width mismatch in 'assign $left = $right'"
        }
        foreach a $left_bits b $right_bits {
            set root_a [root parent $a]
            set root_b [root parent $b]
            if {$root_a eq $root_b} continue
            if {[dict exists $port_bit_name $root_a] && [dict exists $port_bit_name $root_b]} {
                fail "ports $root_a and $root_b are shorted by an assignment"
            }
            if {[dict exists $port_bit_name $root_b]} {
                dict set parent $root_a $root_b
            } else {
                dict set parent $root_b $root_a
            }
        }
    }

    # Name the internal nets
    set used [dict create]
    foreach name [concat $subckt_ports 0 GND] {
        dict set used [string tolower $name] 1
    }
    set net_name [dict create]
    dict for {bit name} $port_bit_name {
        dict set net_name $bit $name
    }

    # Read the kit's cells
    set cell_pins [read_cell_pins $cell_spice]
    set types {}
    foreach instance $instances {
        lappend types [lindex $instance 0]
    }
    set outputs [read_output_pins $liberty [lsort -unique $types]]

    # Write one X line per cell
    set lines {}
    set instance_names [dict create]
    set driven [dict create]
    set loaded [dict create]
    foreach instance $instances {
        lassign $instance type name connections
        if {![dict exists $cell_pins $type]} {
            fail "cell type '$type' of '$name' is not in $cell_spice"
        }
        set spice_instance X[regsub -all {[^A-Za-z0-9_]} $name _]
        while {[dict exists $instance_names [string tolower $spice_instance]]} {
            append spice_instance _
        }
        dict set instance_names [string tolower $spice_instance] 1

        set cell_outputs [expr {[dict exists $outputs $type] ? [dict get $outputs $type] : {}}]
        set nodes {}
        foreach pin [dict get $cell_pins $type] {
            if {[dict exists $supply_map $pin]} {
                lappend nodes [dict get $supply_map $pin]
                continue
            }
            set expression [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : ""}]
            set bits [expand $expression $widths]
            if {[llength $bits] == 0} {
                if {$pin ni $cell_outputs} {
                    fail "input pin $pin of '$name' ($type) is not connected"
                }
                set node nc_${spice_instance}_$pin
                dict set used [string tolower $node] 1
                lappend nodes $node
                continue
            }
            if {[llength $bits] != 1} {
                fail "pin $pin of '$name' connects [llength $bits] bits"
            }
            set bit [root parent [lindex $bits 0]]
            if {![dict exists $net_name $bit]} {
                set base [regsub -all {[^A-Za-z0-9_]} [string map {\[ _ \] {}} $bit] _]
                set candidate $base
                set suffix 1
                while {[dict exists $used [string tolower $candidate]]} {
                    set candidate ${base}_[incr suffix]
                }
                dict set used [string tolower $candidate] 1
                dict set net_name $bit $candidate
            }
            set node [dict get $net_name $bit]
            if {$pin in $cell_outputs} {
                if {[dict exists $driven $node]} {
                    fail "net $node is driven by both [dict get $driven $node] and $name"
                }
                dict set driven $node $name
            } else {
                dict set loaded $node $name
            }
            lappend nodes $node
        }
        dict for {pin expression} $connections {
            if {$pin ni [dict get $cell_pins $type]} {
                fail "pin $pin of '$name' is not a pin of $type"
            }
        }
        lappend lines "$spice_instance [join $nodes { }] $type"
    }

    # Check that every loaded net has a driver
    set inputs {}
    dict for {bit name} $port_bit_name {
        if {[dict get $port_direction [regsub {\[.*$} $bit {}]] eq "input"} {
            lappend inputs $name
        }
    }
    dict for {node name} $loaded {
        if {![dict exists $driven $node] && $node ni $inputs} {
            fail "net $node (read by $name) has no driver"
        }
    }
    dict for {bit name} $port_bit_name {
        if {$name ni $inputs && ![dict exists $driven $name]} {
            fail "output $name has no driver"
        }
    }

    # Write the subcircuit
    set channel [open $spice_out w]
    puts $channel "* Generated by scripts/spice_from_verilog.tcl from [file tail $verilog_file]; do not edit"
    puts $channel ""
    puts $channel ".subckt $module [join $subckt_ports { }]"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends $module"
    close $channel
    puts "spice_from_verilog: wrote $spice_out"
    return [llength $lines]
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/spice_from_verilog.tcl IN.v OUT.spice"
        exit 2
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "spice_from_verilog: PDK_ROOT is not set"
        exit 1
    }
    set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    if {[catch {
        spice_from_verilog::convert [lindex $argv 0] [lindex $argv 1] \
            $library/spice/sky130_fd_sc_hd.spice \
            $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    } message]} {
        puts stderr $message
        file delete [lindex $argv 1]
        exit 1
    }
}
