# Active power at a bias code

source [file join [pwd] scripts bench_common.tcl]
source [file join $root scripts conv_score.tcl]
source [file join $root scripts wake_states.tcl]
source [file join $root scripts preamp_deck.tcl]
source [file join $root scripts supply_split.tcl]

set dir [setting SIGNOFF_DIR]
set vdd [setting SIGNOFF_VDD]
set period 5.0
set firstEdge 2.0
set release 4.05
set limit 50.0
set stop 200.0
set start [clock milliseconds]

# Take the top code unless a power sweep asks for another
set code [setting RAVSLICE_BIAS_CODE 7]
if {![string is integer -strict $code] || $code < 0 || $code > 7} {
    puts stderr "power: bias code $code is not 0 to 7"
    exit 1
}

# Split the supply by block when asked
set split [setting RAVSLICE_SUPPLY_SPLIT 0]
set supplies {VDD}
if {$split} {
    set supplies {VDD_phases VDD_preamp VDD_follower VDD_latch VDD_bias VDD_ctrl}
}

# Input swings across every tap each cycle, its 100 ps edges centred the macro's input delay
# after each CLK fall (bench_common.tcl)
set inputStart [expr {$firstEdge + 0.5 * $period + $macroInputDelay - $period - 0.05}]
set deck [concat [deck_head "ravslice active power at bias code $code" 1] [reference_sources]]
lappend deck \
    "vin IN 0 pulse(0.82 0.98 [format %.4gn $inputStart] 100p 100p 4.9n 10n)" \
    "rin IN VIN 200" \
    "vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p 2.4n 5n)" \
    "rclk CLKS CLK 50" \
    "vpd PDS 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)" \
    "rpd PDS PD 50"
foreach bit {2 1 0} {
    set rail [expr {($code >> $bit) & 1 ? "VDD" : "VSS"}]
    lappend deck "rbias$bit $rail BIAS$bit 1k"
}
if {$split} {
    lappend deck {*}[supply_split::rewrite [joined [subckt_text [setting SIGNOFF_NETLIST] slice]]]
    lappend deck {*}[supply_split::macro [joined [subckt_text [file join $root spice ravslice.spice] ravslice]]]
    foreach supply $supplies {
        lappend deck "v[string tolower $supply] $supply VDD 0"
    }
    lappend deck "xdut [join $supplies { }] VSS VIN VREFH VREFL IREF CLK PD BIAS2 BIAS1 BIAS0 CODE2 CODE1 CODE0 VALID ravslice_split"
} else {
    lappend deck "xdut VDD VSS VIN VREFH VREFL IREF CLK PD BIAS2 BIAS1 BIAS0 CODE2 CODE1 CODE0 VALID ravslice"
}
lappend deck \
    "cload2 CODE2 0 5f" \
    "cload1 CODE1 0 5f" \
    "cload0 CODE0 0 5f" \
    "cloadv VALID 0 5f" \
    ".end"
set deckPath [file join $dir power.sp]
set channel [open $deckPath w]
puts $channel [join $deck \n]
close $channel

# Run and take the mean supply current over the second half
set session [::spice::start $deckPath [file join $dir power.log]]
set currents [lmap supply $supplies {string cat "i(v" [string tolower $supply] ")"}]
::spice::send $session "save i(vdd) [join [lsort -unique [concat $currents]] { }] v(valid) v(code2) v(code1) v(code0)"
::spice::transient $session 200p [format %.4gn $stop]
set current [measure $session idd_avg "avg i(vdd) from=100n to=[format %.4gn $stop]"]
if {$split} {
    foreach supply $supplies probe $currents {
        set part [measure $session idd_part "avg $probe from=100n to=[format %.4gn $stop]"]
        puts [format "# supply %s: %.1f uA, %.3f mW" $supply [expr {-1e6 * $part}] [expr {-$part * $vdd * 1e3}]]
    }
}
set waves [read_waves $session [file join $dir power.data] {v(valid) v(code2) v(code1) v(code0)}]
::spice::stop $session

# Score every code: sample m is 0.98 V for even m and 0.82 V for odd m, registered two cycles later
set edgeTimes {}
set expected {}
for {set m 0} {$firstEdge + $m * $period < $stop} {incr m} {
    lappend edgeTimes [expr {$firstEdge + $m * $period}]
    lappend expected [expr {$m < 2 ? 0 : ($m % 2 == 0 ? 7 : 0)}]
}
set events [list {0 1} [list $release 0]]
set records [code_records $waves $edgeTimes $expected $events $limit $period]
set result [::conv::score $records {} $vdd]
foreach line [dict get $result report] {
    puts "# $line"
}
set wrong [dict get $result errors]
puts "wrong_codes = $wrong"
puts [format "p_mw = %.4f" [expr {-$current * $vdd * 1e3}]]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
if {$wrong > 0} {
    puts stderr "power: $wrong wrong or missing codes, so the macro did not convert while its power was taken"
    exit 1
}
