# Preamplifier decks with their follower and latch loads

# Find a leaf's schematic netlist in the build
# This is a schematic bench of the slice's leaves, because the cell netlist holds the drawn,
# extracted slice and no leaf subcircuits; the bias block still comes from the cell netlist.
proc leaf_netlist {name} {
    global root
    set path [file join $root build sim $name.spice]
    if {![file readable $path]} {
        error "no schematic netlist $path: run make all"
    }
    return $path
}

# Read the preamplifier subcircuit
proc subckt_text {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        if {!$inside && [regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {![catch {subckt_text $included $name} found]} {
                return $found
            }
            continue
        }
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                return $lines
            }
        }
    }
    error "$path holds no complete subcircuit $name"
}

# Join continuation lines so that every device is one line
proc joined {lines} {
    set result {}
    foreach line $lines {
        if {[string match "+*" $line] && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Move one terminal of a device onto a new net
proc split_terminal {lines device position net newName} {
    set found 0
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] $device]} {
            if {![string equal -nocase [lindex $fields $position] $net]} {
                error "$device terminal $position is [lindex $fields $position], not $net"
            }
            lset fields $position $newName
            set line [join $fields " "]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        error "device $device found $found times in the preamplifier"
    }
    return $result
}

# Copy one device onto new nets, keeping its model and sizes
proc replica {lines device newName drain gate source bulk} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] $device]} {
            return [join [concat $newName $drain $gate $source $bulk [lrange $fields 5 end]] " "]
        }
    }
    error "device $device not found in the preamplifier"
}

# Rename a preamplifier copy and add lines before its .ends
proc variant {lines name extra} {
    set lines [lreplace $lines 0 0 [regsub -nocase {^\.subckt\s+preamp} [lindex $lines 0] ".subckt $name"]]
    return [linsert $lines end-1 {*}$extra]
}

# Bias code of the preamplifier decks
set ::preampCode 7

# Write one deck around a preamplifier copy in a given phase state
proc loop_deck {path title copy cell amplify measures {extra {}}} {
    global header netlist tap
    set lines [list $title ".include $header" ".include $netlist"]
    foreach leaf {follower latch} {
        lappend lines ".include [leaf_netlist $leaf]"
    }
    lappend lines {*}$copy
    if {$amplify} {
        lassign {0 {vdd} {vdd} 0 0 {vdd}} sht shtb smp smpb az azb
    } else {
        lassign {{vdd} 0 0 {vdd} {vdd} 0} sht shtb smp smpb az azb
    }
    lappend lines "vdd VDD 0 {vdd}" "vddp VDDP 0 {vdd}" "vsupply SUPPLY 0 {vdd}" "iref SUPPLY IREF 20u"
    foreach bit {2 1 0} {
        set rail [expr {($::preampCode >> $bit) & 1 ? "VDD" : "0"}]
        lappend lines "rb$bit $rail BIAS$bit 1k"
    }
    lappend lines "rpd 0 PD 1k"
    lappend lines "xbias VDD 0 IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias"
    lappend lines "vref VREF 0 $tap" "vin VINS 0 $tap" "rin VINS VIN 200"
    foreach {net value} [list SMP $smp SMPB $smpb SHT $sht SHTB $shtb AZ $az AZB $azb EQ 0 EQB {vdd} LAT 0 LATB {vdd} ST 0 STB {vdd}] {
        set low [string tolower $net]
        lappend lines "v$low ${net}S 0 $value" "r$low ${net}S $net 50"
    }
    lappend lines "xpreamp VDDP 0 VIN VREF OUTP OUTN SMP SMPB SHT SHTB AZ AZB EQ EQB VBN VBP VBC $cell"
    lappend lines "xfollower VDD 0 OUTP OUTN LINP LINN VBN follower"
    lappend lines "xlatch VDD 0 LINP LINN LAT LATB ST STB Q latch" "cq Q 0 5f"
    lappend lines {*}$extra
    lappend lines ".control" "set num_threads=1" {*}$measures ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Run ngspice on a deck and collect its 'name = value' lines
proc run_deck {path} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $path: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {simulation\(s\) aborted|timestep too small|fatal} $text]} {
        error "ngspice failed on $path, see $log"
    }
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} [string trim $line] -> name number] && [string is double -strict $number]} {
            dict set values $name $number
        }
    }
    return $values
}

proc need {values name path} {
    if {![dict exists $values $name]} {
        error "no $name in [file rootname $path].log"
    }
    return [dict get $values $name]
}
