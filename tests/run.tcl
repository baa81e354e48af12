# Run every project test

set here [file dirname [file normalize [info script]]]
set failed {}
set tests [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $tests] == 0} {
    puts "FAIL no tests found in $here"
    exit 1
}
foreach test $tests {
    set name [file rootname [file tail $test]]
    puts "== $name"
    if {[catch {exec tclsh $test >@ stdout 2>@ stderr} message]} {
        puts "FAIL $name: $message"
        lappend failed $name
    } else {
        puts "PASS $name"
    }
}
if {[llength $failed]} {
    puts "FAILED: [join $failed {, }]"
    exit 1
}
puts "all [llength $tests] tests passed"
