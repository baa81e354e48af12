# Preamplifier switches and residual memory

source [file join [pwd] scripts bench_common.tcl]

set dir [setting SIGNOFF_DIR]
set vdd [setting SIGNOFF_VDD]
set period 5.0
set warmup 4
set tap 4
set overdrive 0.005
set memoryLimitMv 0.5

# Read one subcircuit, following include lines
proc subckt_lines {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        if {!$inside && [regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {![catch {subckt_lines $included $name} found]} {
                return $found
            }
            continue
        }
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            if {[string match "+*" $line] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
            if {[regexp -nocase {^\.ends} $line]} {
                return $lines
            }
        }
    }
    error "$path holds no complete subcircuit $name"
}

# Find a leaf's schematic netlist in the build
# This is a schematic bench of the slice's leaves, because the cell netlist holds the drawn,
# extracted slice and no leaf subcircuits.
proc leaf_netlist {name} {
    global root
    set path [file join $root build sim $name.spice]
    if {![file readable $path]} {
        error "no schematic netlist $path: run make all"
    }
    return $path
}

# Copy one device of the preamplifier onto new nets
proc device_copy {lines name newName drain gate source bulk} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] $name]} {
            return [join [concat $newName $drain $gate $source $bulk [lrange $fields 5 end]] " "]
        }
    }
    error "no device $name in the preamplifier"
}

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
        if {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] -> name number] && [string is double -strict $number]} {
            dict set values $name $number
        }
    }
    return $values
}

proc need {values name} {
    if {![dict exists $values $name]} {
        error "no value of $name"
    }
    return [dict get $values $name]
}

set preamp [subckt_lines [leaf_netlist preamp] preamp]

# Rename the slice of the leaves so that it stands beside the extracted one
set slice [subckt_lines [file join $root spice slice.spice] slice]
lset slice 0 [regsub -nocase {^\.subckt\s+slice\s} [lindex $slice 0] ".subckt slice_leaves "]

# Samples at the middle tap: references, 5 mV steps and a full-scale sample of each sign
set samples {0.90 0.90 0.905 0.90 0.98 0.90 0.82 0.90 0.895}
set firstEdge [expr {2.0 + $warmup * $period}]
set points [list 0 [lindex $samples 0]]
for {set n 1} {$n < [llength $samples]} {incr n} {
    set change [expr {$firstEdge + ($n - 0.5) * $period + 1.0}]
    lappend points [format %.4gn $change] [lindex $samples [expr {$n - 1}]] [format %.4gn [expr {$change + 0.1}]] [lindex $samples $n]
}
set stop [expr {$firstEdge + ([llength $samples] + 0.2) * $period}]

# Write the slice deck with its ladder, bias and clock buffer
set deck [deck_head "ravslice preamplifier memory" 0]
lappend deck ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
foreach leaf {preamp follower latch phases} {
    lappend deck ".include [leaf_netlist $leaf]"
}
lappend deck {*}$slice
set deck [concat $deck [reference_sources]]
lappend deck \
    "vin IN 0 pwl([join $points { }])" \
    "rin IN VIN 200" \
    "vpd PD 0 0" \
    "vbias2 BIAS2 0 {vdd}" \
    "vbias1 BIAS1 0 {vdd}" \
    "vbias0 BIAS0 0 {vdd}" \
    "vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p [format %.4gn [expr {0.5 * $period - 0.1}]] [format %.4gn $period])" \
    "rclk CLKS CLKIN 50" \
    "xclkbuf CLKIN VSS VSS VDD VDD CCLK sky130_fd_sc_hd__buf_4" \
    "xladder VREFH VREFL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS ladder" \
    "xbias VDD VSS IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias" \
    "xslice VDD VSS VIN TAP$tap CCLK PD VBN VBP VBC Q slice_leaves" \
    "xload Q VSS VSS VDD VDD LOAD sky130_fd_sc_hd__inv_1"

# Read the outputs and the latch inputs at every strobe
set measures [list \
    "tran 10p [format %.4gn $stop] 0 10p" \
    "let out = v(xslice.outp) - v(xslice.outn)" \
    "let latch = v(xslice.linp) - v(xslice.linn)" \
    "let low = min(v(xslice.linp), v(xslice.linn))" \
    "let cm = (v(xslice.outp) + v(xslice.outn)) / 2"]
for {set n 0} {$n < [llength $samples]} {incr n} {
    set fall [expr {$firstEdge + ($n + 0.5) * $period - 0.2}]
    lappend measures "meas tran strobe$n when v(xslice.lat)={0.5*vdd} rise=1 td=[format %.4gn $fall]"
    foreach name {out latch low cm} {
        lappend measures "meas tran ${name}$n find $name at=\$&strobe$n"
        lappend measures "echo \"${name}_$n = \$&${name}$n\""
    }
}
lappend deck ".control" "set num_threads=1" {*}$measures ".endc" ".end"
set path [file join $dir memory.sp]
set channel [open $path w]
puts $channel [join $deck "\n"]
close $channel
set values [run_deck $path]

# Gain at the strobe from the two 5 mV steps around the reference
for {set n 0} {$n < [llength $samples]} {incr n} {
    foreach name {out latch low cm} {
        set $name$n [need $values ${name}_$n]
    }
}
set gain [expr {($out2 - $out8) / 0.010}]
set latchGain [expr {($latch2 - $latch8) / 0.010}]
if {$gain <= 0 || $latchGain <= 0} {
    error [format "gain at the strobe has the wrong sign: %.2f at the outputs, %.2f at the latch" $gain $latchGain]
}

# Input-referred memory after each full-scale sample, against the mid-scale one
set afterHigh [expr {1000.0 * ($out5 - $out1) / $gain}]
set afterLow [expr {1000.0 * ($out7 - $out1) / $gain}]
set memory [expr {max(abs($afterHigh), abs($afterLow))}]
set floor [expr {min($low1, $low2, $low3, $low8)}]
puts [format "# outputs at the strobe, mV: %s" [join [lmap n {0 1 2 3 4 5 6 7 8} {format %.1f [expr {1000 * [set out$n]}]}] " "]]
puts [format "# after 0.98 V: %+.3f mV, after 0.82 V: %+.3f mV, input-referred" $afterHigh $afterLow]
puts [format "gain_out = %.2f" $gain]
puts [format "gain_latch = %.2f" $latchGain]
puts [format "cm_strobe_v = %.3f" $cm1]
puts [format "follower_low_v = %.3f" $floor]
puts [format "memory_high_mv = %.3f" $afterHigh]
puts [format "memory_low_mv = %.3f" $afterLow]
puts [format "memory_mv = %.3f" $memory]
puts [format "swing_strobe_mv = %.1f" [expr {1000.0 * max(abs($out4), abs($out6))}]]

# Switch groups: NMOS, PMOS, and the signal range that each one passes at this corner
set level [format %.2f $cm1]
set switches [list \
    input XMS1 XMS2 0.82 0.98 \
    tap XMS3 XMS4 0.82 0.98 \
    autozero XMA2 XMA1 [expr {$level - 0.15}] [expr {$level + 0.15}] \
    equalise XME2 XME1 [expr {$level - 0.2}] [expr {$level + 0.2}]]

# Write the switch deck: sweep each pair on, then read its gate charge on and off at mid-range
set deck [list "ravslice preamplifier switches" ".include [setting SIGNOFF_HEADER]"]
set off {}
set sweeps {}
set charges {}
foreach {label nmos pmos low high} $switches {
    set middle [expr {0.5 * ($low + $high)}]
    lappend deck \
        [device_copy $preamp $nmos xn$label A$label GN$label B$label 0] \
        [device_copy $preamp $pmos xp$label A$label GP$label B$label VDD] \
        "va$label A$label 0 dc $middle" \
        "vb$label A$label B$label dc 1m" \
        "vgn$label GN$label 0 dc {vdd}" \
        "vgp$label GP$label 0 dc 0"
    foreach device [list xn$label xp$label] original [list $nmos $pmos] {
        set model [lindex [regexp -all -inline {\S+} [device_copy $preamp $original x A G B 0]] 5]
        lappend charges "echo \"q_$device = \$&@m.$device.m$model\[qg\]\""
    }
    lappend off "alter vgn$label dc=0" "alter vgp$label dc=[expr {$vdd}]"
    lappend sweeps "dc va$label $low $high 0.01" \
        "let r$label = 1m / abs(i(vb$label))" \
        "meas dc ron$label max r$label" \
        "echo \"ron_${label}_ohm = \$&ron$label\""
}
lappend deck "vdd VDD 0 {vdd}" ".control" "set num_threads=1" {*}$sweeps "op"
foreach line $charges {
    lappend deck [string map {"q_" "on_q_"} $line]
}
lappend deck {*}$off "op"
foreach line $charges {
    lappend deck [string map {"q_" "off_q_"} $line]
}
lappend deck ".endc" ".end"
set path [file join $dir switches.sp]
set channel [open $path w]
puts $channel [join $deck "\n"]
close $channel

# Report each switch
puts "# switches at [setting SIGNOFF_CORNER], worst on-resistance over the signal range, gate charge at mid-range"
set values [run_deck $path]
foreach {label nmos pmos low high} $switches {
    set ron [need $values ron_${label}_ohm]
    set chargeN [expr {1e15 * abs([need $values on_q_xn$label] - [need $values off_q_xn$label])}]
    set chargeP [expr {1e15 * abs([need $values on_q_xp$label] - [need $values off_q_xp$label])}]
    puts [format "# %s (%s, %s), %.2f to %.2f V: %.0f ohm, gate charge NMOS %.2f fC, PMOS %.2f fC" \
        $label $nmos $pmos $low $high $ron $chargeN $chargeP]
    puts [format "ron_%s_kohm = %.3f" $label [expr {$ron / 1000.0}]]
    puts [format "charge_%s_fc = %.3f" $label [expr {$chargeN + $chargeP}]]
}

# Write the headroom deck: both gm1 gates at the lowest tap, in auto-zero
set tailModel [lindex [regexp -all -inline {\S+} [device_copy $preamp XMT1 x D G S B]] 5]
set tailDevice "@m.xpreamp.xmt1.m$tailModel"
set deck [list "ravslice preamplifier tail headroom" ".include [setting SIGNOFF_HEADER]" \
    ".include [setting SIGNOFF_NETLIST]" ".include [leaf_netlist preamp]" ".include [leaf_netlist follower]"]
lappend deck "vdd VDD 0 {vdd}" "vsupply SUPPLY 0 {vdd}" "iref SUPPLY IREF 20u" "vpd PD 0 0" \
    "vbias2 BIAS2 0 {vdd}" "vbias1 BIAS1 0 {vdd}" "vbias0 BIAS0 0 {vdd}" "vlow LOW 0 0.82"
foreach {net value} {SMP 0 SMPB {vdd} SHT {vdd} SHTB 0 AZ {vdd} AZB 0 EQ 0 EQB {vdd}} {
    lappend deck "v[string tolower $net] $net 0 $value"
}
lappend deck \
    "xbias VDD 0 IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias" \
    "xpreamp VDD 0 LOW LOW OUTP OUTN SMP SMPB SHT SHTB AZ AZB EQ EQB VBN VBP VBC preamp" \
    "xfollower VDD 0 OUTP OUTN LINP LINN VBN follower" \
    ".control" "set num_threads=1" "op" \
    "let tail_v = v(xpreamp.tail1)" {echo "tail_v = $&tail_v"} \
    "let tail_margin = 1000 * (abs(${tailDevice}\[vds\]) - abs(${tailDevice}\[vdsat\]))" \
    {echo "tail_margin = $&tail_margin"} ".endc" ".end"
set path [file join $dir headroom.sp]
set channel [open $path w]
puts $channel [join $deck "\n"]
close $channel
set values [run_deck $path]
set tailMargin [need $values tail_margin]
puts [format "# gm1 tail at a 0.82 V tap: %.3f V, vds minus vdsat %.1f mV" [need $values tail_v] $tailMargin]
puts [format "tail_margin_mv = %.1f" $tailMargin]

# Judge memory and headroom at every corner, and the levels that the slow, cold corner sets
set failures {}
if {$memory > $memoryLimitMv} {
    lappend failures [format "memory %.3f mV is over %.1f mV" $memory $memoryLimitMv]
}
if {$tailMargin < 40.0} {
    lappend failures [format "gm1 tail vds minus vdsat %.1f mV is under 40 mV" $tailMargin]
}
if {[setting SIGNOFF_CORNER] eq "ss_cold"} {
    if {$cm1 < 1.30 || $cm1 > 1.40} {
        lappend failures [format "output common mode %.3f V is outside 1.30 to 1.40 V" $cm1]
    }
    if {$floor < 0.55} {
        lappend failures [format "follower output %.3f V is under 0.55 V" $floor]
    }
}
foreach failure $failures {
    puts "FAIL $failure"
}
if {[llength $failures] > 0} {
    exit 1
}
