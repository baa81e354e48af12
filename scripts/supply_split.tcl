# Slice netlist with one supply a leaf

# The slice comes either as the schematic, whose leaf instances take their own supply, or
# flat from the extraction, whose devices are given to a leaf by the nets that they touch.
namespace eval supply_split {
    variable leaves {phases preamp follower latch}

    # Slice nets that belong to one leaf; a device on none of them, and on no leaf's own
    # prefixed net, is an error
    variable nets {
        phases {CCLK PD SMP SMPB SHT SHTB AZ AZB EQ EQB LAT LATB ST STB}
        preamp {VIN VREF OUTP OUTN VBP VBC}
        follower {LINP LINN}
        latch {Q}
    }
}

proc supply_split::fail {message} {
    return -code error "supply_split: $message"
}

# Leaf of one flat device from its nets, in the order of the rules below
proc supply_split::device_leaf {deviceNets} {
    variable nets
    set upper [string toupper $deviceNets]

    # Dummies on the supplies alone carry no current
    if {[llength [lsearch -all -inline -not -regexp $upper {^(VDD|VSS)$}]] == 0} {
        return preamp
    }

    # Leaf-prefixed nets decide first
    foreach leaf {latch phases preamp follower} {
        foreach net $upper {
            if {[string match X[string toupper $leaf]_* $net]} {
                return $leaf
            }
        }
    }

    # Then the slice nets: the follower drives LINP and LINN, the latch reads them
    if {"LINP" in $upper || "LINN" in $upper} {
        return follower
    }
    foreach leaf {preamp latch phases} {
        foreach net [dict get $nets $leaf] {
            if {$net in $upper} {
                return $leaf
            }
        }
    }
    fail "no leaf for a device on $deviceNets"
}

# Rewrite the slice subcircuit as slice_split with ports VDD_<leaf> in place of VDD
proc supply_split::rewrite {lines} {
    variable leaves
    set result {}
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "slice"} {
            set ports [lrange $words 2 end]
            if {[lindex $ports 0] ne "VDD"} {
                fail "the slice's first port is [lindex $ports 0], not VDD"
            }
            set supplies [lmap leaf $leaves {string cat VDD_ $leaf}]
            lappend result [join [concat .subckt slice_split $supplies [lrange $ports 1 end]] " "]
            set inside 1
            set found 1
            continue
        }
        if {$inside && [string match .ends* $first]} {
            set inside 0
            lappend result $line
            continue
        }
        if {!$inside || ![string match {[xmc]*} $first]} {
            if {$inside} {
                lappend result $line
            }
            continue
        }
        if {[string index $first 0] eq "c"} {
            lappend result $line
            continue
        }

        # Leaf instances of the schematic, or flat devices of the extraction
        set model [lindex $words end]
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lappend params $word
            } else {
                lappend nodes $word
            }
        }
        if {[lindex $nodes end] in $leaves} {
            set leaf [lindex $nodes end]
        } elseif {[regexp {__[np]fet} [lindex $nodes end]]} {
            set leaf [device_leaf [lrange $nodes 0 end-1]]
        } else {
            lappend result $line
            continue
        }
        set nodes [lmap node $nodes {expr {$node eq "VDD" ? "VDD_$leaf" : $node}}]
        lappend result [join [concat [lindex $words 0] $nodes $params] " "]
    }
    if {!$found} {
        fail "no slice subcircuit"
    }
    return $result
}

# Macro subcircuit ravslice_split, with the bias, the control and each slice leaf on its own
# supply
proc supply_split::macro {lines} {
    variable leaves
    set supplies [concat [lmap leaf $leaves {string cat VDD_ $leaf}] VDD_bias VDD_ctrl]
    set result {}
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "ravslice"} {
            lappend result [join [concat .subckt ravslice_split $supplies [lrange $words 3 end]] " "]
            set found 1
        } elseif {[string match xslice* $first]} {
            lappend result [join [concat [lindex $words 0] [lmap leaf $leaves {string cat VDD_ $leaf}] \
                [lrange $words 2 end-1] slice_split] " "]
        } elseif {$first eq "xbias"} {
            lappend result [join [lreplace $words 1 1 VDD_bias] " "]
        } elseif {$first eq "xctrl"} {
            lappend result [join [lreplace $words 1 1 VDD_ctrl] " "]
        } elseif {$found} {
            lappend result $line
        }
        if {$found && [string match .ends* $first]} {
            return $result
        }
    }
    fail "no ravslice subcircuit"
}
