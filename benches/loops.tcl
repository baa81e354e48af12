# Preamplifier loop margins

source [file join [pwd] scripts bench_common.tcl]
source [file join $root scripts loop_margin.tcl]
source [file join $root scripts preamp_deck.tcl]

set dir [setting SIGNOFF_DIR]
set netlist [setting SIGNOFF_NETLIST]
set header [setting SIGNOFF_HEADER]
set tap 0.82

set preamp [joined [subckt_text [leaf_netlist preamp] preamp]]

# Devices whose saturation the report lists
set devices {}
foreach line $preamp {
    if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)} $line -> name drain gate source bulk model]} {
        lappend devices [string tolower $name] [string tolower $model]
    }
}

# Operating point in auto-zero, which sets every break's DC point
set measures [list "op"]
foreach {node path} {outp outp outn outn hp xpreamp.hp hn xpreamp.hn tail1 xpreamp.tail1 tail2 xpreamp.tail2 cmx xpreamp.cmx} {
    lappend measures "let v_$node = v($path)" "echo \"v_$node = \$&v_$node\""
}
lappend measures "let preamp_a = i(vddp)" {echo "preamp_a = $&preamp_a"}
foreach {name model} $devices {
    set device "@m.xpreamp.$name.m$model"
    lappend measures "let margin_$name = 1000 * (abs(${device}\[vds\]) - abs(${device}\[vdsat\]))"
    lappend measures "echo \"sat_$name = \$&margin_$name\""
}
set deck [file join $dir loops_op.sp]
loop_deck $deck "ravslice preamplifier operating point" $preamp preamp 0 $measures
set op [run_deck $deck]
foreach node {outp outn hp hn tail1 tail2 cmx} {
    set level($node) [need $op v_$node $deck]
}

# Break the CMFB loop at the gm2 tail gate; a replica of the tail keeps its load on CMX
set cmfbBreak [list \
    [replica $preamp XMT2 XMT2R TAIL2R CMX VSS VSS] \
    "vtail2r TAIL2R VSS dc $level(tail2)" \
    "lbreak CMX CMXB 1e6" "cbreak CMXB PROBE 1" "vprobe PROBE VSS dc 0 ac 1"]
set cmfbCopy [variant [split_terminal $preamp XMT2 2 CMX CMXB] preamp_cmfb $cmfbBreak]

# In amplify, the hold nodes start from their auto-zeroed levels through 1 Gohm, open at AC and small against gate leakage
set holds [list "rholdp HP HPSET 1e9" "vholdp HPSET VSS dc $level(hp)" \
    "rholdn HN HNSET 1e9" "vholdn HNSET VSS dc $level(hn)"]
set cmfbAmplifyCopy [variant [split_terminal $preamp XMT2 2 CMX CMXB] preamp_cmfb_amp [concat $cmfbBreak $holds]]

# Break the auto-zero loop at gm2's gates; replicas keep their load on the hold nodes
set azCopy [split_terminal $preamp XM5 2 HP HPB]
set azCopy [split_terminal $azCopy XM6 2 HN HNB]
set azCopy [variant $azCopy preamp_az [list \
    [replica $preamp XM5 XM5R OUTPR HP TAIL2R VSS] \
    [replica $preamp XM6 XM6R OUTNR HN TAIL2R VSS] \
    "voutpr OUTPR VSS dc $level(outp)" "voutnr OUTNR VSS dc $level(outn)" "vtail2r TAIL2R VSS dc $level(tail2)" \
    "lbreakp HP HPB 1e6" "lbreakn HN HNB 1e6" \
    "cbreakp HPB PROBEP 1" "cbreakn HNB PROBEN 1" \
    "vprobep PROBEP VSS dc 0 ac 0.5" "vproben PROBEN VSS dc 0 ac -0.5"]]

# Loop gains with real follower and latch loads, positive for negative feedback
puts "# loops at a $tap V tap: CMFB in auto-zero and in amplify, auto-zero loop with its switches closed"
set margins {}
foreach {label copy cell amplify expression} [list \
        cmfb_az $cmfbCopy preamp_cmfb 0 {-v(xpreamp.cmx)/v(xpreamp.cmxb)} \
        cmfb_amp $cmfbAmplifyCopy preamp_cmfb_amp 1 {-v(xpreamp.cmx)/v(xpreamp.cmxb)} \
        az $azCopy preamp_az 0 {-(v(xpreamp.hp)-v(xpreamp.hn))/(v(xpreamp.hpb)-v(xpreamp.hnb))}] {
    set deck [file join $dir loops_$label.sp]
    set data [file join $dir loops_$label.data]
    file delete $data
    loop_deck $deck "ravslice preamplifier loop $label" $copy $cell $amplify [list \
        "op" "let v_cmx = v(xpreamp.cmx)" {echo "v_cmx = $&v_cmx"} \
        "ac dec 40 1e4 1e11" "let loopgain = $expression" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data loopgain"]
    set values [run_deck $deck]

    # The break must not move the operating point
    set drift [expr {1000.0 * abs([need $values v_cmx $deck] - $level(cmx))}]
    if {$drift > 1.0} {
        error [format "loop %s: the break moved CMX by %.1f mV" $label $drift]
    }
    if {[catch {::loop::margin [::loop::read_gain $data]} result]} {
        error "loop $label: $result"
    }
    puts [format "# loop %s: low-frequency gain %.1f, unity gain at %.3g Hz, margin %.1f deg" $label \
        [dict get $result low_gain] [dict get $result unity_hz] [dict get $result margin_deg]]
    dict set margins $label [dict get $result margin_deg]
}

# Report the operating point and every device's saturation margin
puts [format "# auto-zero at a %.2f V tap: output common mode %.3f V, gm1 tail %.3f V, gm2 tail %.3f V, preamplifier supply %.1f uA" \
    $tap [expr {0.5 * ($level(outp) + $level(outn))}] $level(tail1) $level(tail2) [expr {-1e6 * [need $op preamp_a $deck]}]]
foreach {name model} $devices {
    set role amplifier
    if {[regexp {^xm[saec]\d} $name]} {
        set role "switch or clamp, triode or off expected"
    }
    puts [format "# %s %s vds minus vdsat %.0f mV (%s)" $name $model [need $op sat_$name $deck] $role]
}

lassign [::loop::worst [dict filter $margins key cmfb_*]] cmfbLabel cmfbWorst
puts [format "cmfb_pm_deg = %.1f" $cmfbWorst]
puts [format "az_pm_deg = %.1f" [dict get $margins az]]
