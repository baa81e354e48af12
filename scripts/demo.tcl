# ravslice conversion demo

set root [file normalize [pwd]]
set outDir [file join $root build demo]
file mkdir $outDir

# Run the conversion bench at typical
puts "demo: running the conv bench at tt (whole macro, transistors and kit cells)"
set runLog [file join $outDir conv_run.log]
if {[catch {exec signoff sim signoff/ravslice.toml conv --corner tt >& $runLog} message]} {
    puts [exec tail -20 $runLog]
    error "demo: signoff sim failed: $message"
}

# Find the bench's own outputs
set found [glob -nocomplain [file join $root build signoff ravslice.sim.conv * conv * conv_codes.txt] \
               [file join $root build signoff ravslice.sim.conv * * conv * conv_codes.txt] \
               [file join $root build signoff ravslice.sim.conv * * * conv_codes.txt]]
if {[llength $found] == 0} {
    error "demo: the conv run left no conv_codes.txt under build/signoff/ravslice.sim.conv"
}
set runDir [file dirname [lindex $found 0]]
foreach name {conv_codes.txt conv.data} {
    if {![file readable [file join $runDir $name]]} {
        error "demo: $name is missing in $runDir"
    }
}

# Print the codes
set channel [open [file join $runDir conv_codes.txt]]
gets $channel header
set valid 0
set wrong 0
puts [format "%10s %10s %9s %5s" edge_ns sample_V expected code]
while {[gets $channel line] >= 0} {
    lassign $line edge sample expected code isValid state
    if {$isValid ne "1"} {
        continue
    }
    incr valid
    set mark [expr {$code eq $expected ? "" : "  wrong"}]
    if {$mark ne ""} {
        incr wrong
    }
    puts [format "%10.2f %10.4f %9s %5s%s" $edge $sample $expected $code $mark]
}
close $channel
puts "demo: $valid valid codes, $wrong wrong"

# Report the bench's own figures
set channel [open $runLog]
set text [read $channel]
close $channel
foreach figure {errors t_valid_ns} {
    if {![regexp "$figure=(\[^,\\s\]+)" $text -> value]} {
        error "demo: the conv run printed no $figure"
    }
    puts "demo: $figure = $value"
}

# Plot input and code
set plotData [file join $outDir conversion.dat]
set channel [open [file join $runDir conv.data]]
set names [regexp -all -inline {\S+} [gets $channel]]
set out [open $plotData w]
set columns {}
foreach wanted {time v(vin) v(code2) v(code1) v(code0) v(valid)} {
    set index [lsearch -exact [string tolower $names] $wanted]
    if {$index < 0} {
        error "demo: column $wanted missing from conv.data"
    }
    lappend columns $index
}
set half 0.9
while {[gets $channel line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    lassign [lmap index $columns {lindex $fields $index}] t vin c2 c1 c0 v
    set code [expr {($c2 > $half) * 4 + ($c1 > $half) * 2 + ($c0 > $half)}]
    puts $out [format "%.4f %.5f %d %d" [expr {$t * 1e9}] $vin $code [expr {$v > $half}]]
}
close $out
close $channel

set png [file join $outDir conversion.png]
set script [file join $outDir conversion.gp]
set gp [open $script w]
puts $gp "set terminal pngcairo size 800,500 font ',10'
set output '$png'
set multiplot layout 2,1
set lmargin 10
set ylabel 'VIN (V)'
set yrange \[0.80:1.00\]
set ytics 0.02
set grid ytics
unset xlabel
set format x ''
plot '$plotData' using 1:2 with lines lw 1.5 title 'VIN at the macro pin'
set ylabel 'CODE'
set yrange \[-0.5:7.5\]
set ytics 1
set format x '%g'
set xlabel 'time (ns)'
plot '$plotData' using 1:(\$4 > 0.5 ? \$3 : 1/0) with steps lw 1.5 title 'CODE while VALID'
unset multiplot"
close $gp
if {[catch {exec gnuplot $script} message]} {
    error "demo: gnuplot failed: $message"
}
puts "demo: wrote $png"
