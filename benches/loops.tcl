# Preamplifier loop margins

source [file join [pwd] scripts bench_common.tcl]

set dir [setting SIGNOFF_DIR]
set netlist [setting SIGNOFF_NETLIST]
set header [setting SIGNOFF_HEADER]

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

set preamp [joined [subckt_text $netlist preamp]]

# Break the CMFB loop at the tail gate of gm2, and the auto-zero loop at gm2's gates
set cmfbCopy [split_terminal $preamp XMT2 2 CMX CMXB]
set cmfbCopy [lreplace $cmfbCopy 0 0 [regsub -nocase {^\.subckt\s+preamp} [lindex $cmfbCopy 0] ".subckt preamp_cmfb"]]
set cmfbCopy [linsert $cmfbCopy end-1 "lbreak CMX CMXB 1e6" "cbreak CMXB PROBE 1" "vprobe PROBE 0 dc 0 ac 1"]

set azCopy [split_terminal $preamp XM5 2 HP HPB]
set azCopy [split_terminal $azCopy XM6 2 HN HNB]
set azCopy [lreplace $azCopy 0 0 [regsub -nocase {^\.subckt\s+preamp} [lindex $azCopy 0] ".subckt preamp_az"]]
set azCopy [linsert $azCopy end-1 "lbreakp HP HPB 1e6" "lbreakn HN HNB 1e6" \
    "cbreakp HPB PROBEP 1" "cbreakn HNB PROBEN 1" "vprobep PROBEP 0 dc 0 ac 0.5" "vproben PROBEN 0 dc 0 ac -0.5"]

# Devices whose saturation the report lists
set devices {}
foreach line $preamp {
    if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)} $line -> name drain gate source bulk model]} {
        lappend devices [string tolower $name] [string tolower $model]
    }
}

# Write one deck around a preamplifier copy in a given phase state
proc loop_deck {path title copy cell amplify measures} {
    global header netlist
    set lines [list $title ".include $header" ".include $netlist"]
    lappend lines {*}$copy
    if {$amplify} {
        lassign {0 {vdd} {vdd} 0 0 {vdd}} sht shtb smp smpb az azb
    } else {
        lassign {{vdd} 0 0 {vdd} {vdd} 0} sht shtb smp smpb az azb
    }
    lappend lines "vdd VDD 0 {vdd}" "vsupply SUPPLY 0 {vdd}" "iref SUPPLY IREF 20u"
    lappend lines "rb2 VDD BIAS2 1k" "rb1 VDD BIAS1 1k" "rb0 VDD BIAS0 1k" "rpd 0 PD 1k"
    lappend lines "xbias VDD 0 IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias"
    lappend lines "vref VREF 0 0.9" "vin VINS 0 0.9" "rin VINS VIN 200"
    foreach {net value} [list SMP $smp SMPB $smpb SHT $sht SHTB $shtb AZ $az AZB $azb EQ 0 EQB {vdd} LAT 0 LATB {vdd} ST 0 STB {vdd}] {
        set low [string tolower $net]
        lappend lines "v$low ${net}S 0 $value" "r$low ${net}S $net 50"
    }
    lappend lines "xpreamp VDD 0 VIN VREF OUTP OUTN SMP SMPB SHT SHTB AZ AZB EQ EQB VBN VBP VBC $cell"
    lappend lines "xfollower VDD 0 OUTP OUTN LINP LINN VBN follower"
    lappend lines "xlatch VDD 0 LINP LINN LAT LATB ST STB Q latch" "cq Q 0 5f"
    lappend lines ".control" "set num_threads=1" {*}$measures ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Run ngspice on a deck and collect its 'name = value' lines
proc run_deck {path} {
    global dir
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $path: $message"
    }
    set channel [open $log r]
    set values {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name number] && [string is double -strict $number]} {
            dict set values $name $number
        }
    }
    close $channel
    return $values
}

# Phase margin lines for a loop gain vector
proc margin_lines {expression} {
    return [list "ac dec 40 1e4 1e11" "let loopgain = $expression" \
        "meas ac unity when vdb(loopgain)=0 fall=1" \
        "meas ac phase find vp(loopgain) at=unity" \
        "let margin = 180 + phase * 180 / pi" \
        {echo "unity_hz = $&unity"} {echo "margin_deg = $&margin"}]
}

# Loop gains with real follower and latch loads
puts "# loops: CMFB in auto-zero and in amplify, auto-zero loop with its switches closed"
set margins {}
foreach {label copy cell amplify expression} [list \
        cmfb_az $cmfbCopy preamp_cmfb 0 {-v(xpreamp.cmx)/v(xpreamp.cmxb)} \
        cmfb_amp $cmfbCopy preamp_cmfb 1 {-v(xpreamp.cmx)/v(xpreamp.cmxb)} \
        az $azCopy preamp_az 0 {-(v(xpreamp.hp)-v(xpreamp.hn))/(v(xpreamp.hpb)-v(xpreamp.hnb))}] {
    set deck [file join $dir loops_$label.sp]
    loop_deck $deck "ravslice preamplifier loop $label" $copy $cell $amplify [margin_lines $expression]
    set values [run_deck $deck]
    foreach key {unity_hz margin_deg} {
        if {![dict exists $values $key]} {
            error "loop $label: no $key in [file rootname $deck].log"
        }
    }
    puts [format "# loop %s unity gain at %.3g Hz, margin %.1f deg" $label [dict get $values unity_hz] [dict get $values margin_deg]]
    dict set margins $label [dict get $values margin_deg]
}

# Saturation margins at the auto-zero operating point
set measures [list "op"]
foreach {name model} $devices {
    set device "@m.xpreamp.$name.m$model"
    lappend measures "let margin_$name = 1000 * (abs(${device}\[vds\]) - abs(${device}\[vdsat\]))"
    lappend measures "echo \"sat_$name = \$&margin_$name\""
}
set deck [file join $dir loops_op.sp]
loop_deck $deck "ravslice preamplifier operating point" $preamp preamp 0 $measures
set values [run_deck $deck]
foreach {name model} $devices {
    if {![dict exists $values sat_$name]} {
        error "no saturation margin for $name"
    }
    set role amplifier
    if {[regexp {^xm[sae]\d} $name]} {
        set role "switch, triode expected"
    }
    puts [format "# %s %s vds minus vdsat %.0f mV (%s)" $name $model [dict get $values sat_$name] $role]
}

set cmfbWorst [expr {min([dict get $margins cmfb_az], [dict get $margins cmfb_amp])}]
puts [format "cmfb_pm_deg = %.1f" $cmfbWorst]
puts [format "az_pm_deg = %.1f" [dict get $margins az]]
