# Auto-zero residual and gain at the strobe from injected offsets

source [file join [pwd] scripts core_bench.tcl]
source [file join $root scripts preamp_deck.tcl]
source [file join $root scripts slice_design.tcl]

set dir [setting SIGNOFF_DIR]
set netlist [setting SIGNOFF_NETLIST]
set period 5.0
set warmup 2
set points 3
set rounds 5
set span 0.03
set tap 4
set code 1
set gateOffset 0.010
set latchOffset 0.020

# Copy the slice with a source in series with gm1's reference gate, and one with a source in
# series with the latch's INP; the plain slice is the third comparator on the same tap
set preamp [joined [subckt_text $netlist preamp]]
set preampRef [variant [split_terminal $preamp XM2 2 VREF VREFG] preamp_ref [list "vinject VREFG VREF dc $gateOffset"]]
set slice [joined [subckt_text $netlist slice]]
set sliceRef [lreplace $slice 0 0 [regsub {^\.subckt\s+slice} [lindex $slice 0] ".subckt slice_ref"]]
set sliceRef [lmap line $sliceRef {regsub {\spreamp$} $line " preamp_ref"}]
set sliceLatch [lreplace $slice 0 0 [regsub {^\.subckt\s+slice} [lindex $slice 0] ".subckt slice_latch"]]
set sliceLatch [lmap line $sliceLatch {
    if {[regexp -nocase {^xlatch\s} $line]} {
        set line [regsub {\sLINP\s} $line " LINPI "]
    }
    set line
}]
set sliceLatch [linsert $sliceLatch end-1 "vinject LINPI LINP dc $latchOffset"]
if {[llength [lsearch -all -regexp $sliceRef {preamp_ref$}]] != 1 || [lsearch -regexp $sliceLatch {LINPI}] < 0} {
    error "residual: the slice copies do not hold their injection"
}

# Three comparators on one tap: plain (4), reference gate (14), latch input (24)
set watchers {4 14 24}
set samples [expr {3 * ($points + 2)}]
set deck [core_deck "ravslice auto-zero residual" [list $tap] $samples $period $warmup $code]
set deck [lreplace $deck end end]
lappend deck {*}$preampRef {*}$sliceRef {*}$sliceLatch
lappend deck \
    "xslice14 VDD VSS VIN TAP$tap CCLK PD VBN VBP VBC THERM14 slice_ref" \
    "xload14 THERM14 VSS VSS VDD VDD LOAD14 sky130_fd_sc_hd__inv_1" \
    "xslice24 VDD VSS VIN TAP$tap CCLK PD VBN VBP VBC THERM24 slice_latch" \
    "xload24 THERM24 VSS VSS VDD VDD LOAD24 sky130_fd_sc_hd__inv_1" ".end"
set deckPath [file join $dir residual.sp]
write_deck $deckPath $deck
set session [::spice::start $deckPath [file join $dir residual.log]]
::spice::send $session "save v(therm4) v(therm14) v(therm24) v(tap$tap)"

# Interleave the three comparators' trials on the one input
proc residual_runner {trials} {
    global session period warmup watchers
    return [run_interleaved $session $trials $watchers $period $warmup]
}

set reference [ideal_tap $tap]
set bracket [list [expr {$reference - $span}] [expr {$reference + $span}]]
lassign [::search::thresholds residual_runner [list $bracket $bracket $bracket] $points $rounds] levels crossings
set tapVolts [measure_at $session "v(TAP$tap)" [format %.4gn [expr {2.0 + $warmup * $period}]]]
::spice::stop $session
lassign $levels plain withGate withLatch

# Residual of the gate offset, gain from the latch offset's shift
set result [slice_design::injection $plain $withGate $withLatch $gateOffset $latchOffset]
puts [format "# thresholds at code %d: plain %.3f mV, +%.0f mV on gm1's reference gate %.3f mV, +%.0f mV at the latch input %.3f mV from the tap" \
    $code [expr {1000.0 * ($plain - $tapVolts)}] [expr {1000.0 * $gateOffset}] [expr {1000.0 * ($withGate - $tapVolts)}] \
    [expr {1000.0 * $latchOffset}] [expr {1000.0 * ($withLatch - $tapVolts)}]]
puts [format "nonmonotone = %d" $crossings]
puts [format "nominal_mv = %.3f" [expr {1000.0 * ($plain - $tapVolts)}]]
puts [format "residual_pct = %.1f" [dict get $result residual_pct]]
puts [format "gain = %.2f" [dict get $result gain]]
