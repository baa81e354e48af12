# Failure lines of an ngspice session

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts spice_session.tcl]

puts "clean output passes"
set clean {
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "Initial Transient Solution"
    "No. of Data Rows : 1203"
    "probe_value         =  1.79871e+00"
}
check "no failure in a clean run" {[::spice::failure $clean] eq {}}

puts "aborted transients fail"
set aborted {
    "Initial Transient Solution"
    "doAnalyses: TRAN:  Timestep too small; time = 4.21337e-08, timestep = 1.25e-22: trouble with node \"xslice4.xpreamp.outp\""
    "tran simulation(s) aborted"
}
check "timestep too small is found" {[string match "*Timestep too small*" [::spice::failure $aborted]]}
check "aborted run is found" {[::spice::failure [lrange $aborted 2 2]] eq "tran simulation(s) aborted"}

puts "older patterns still fail"
check "error line" {[::spice::failure {"Error: no such vector v(therm9)"}] ne {}}
check "interrupted run" {[::spice::failure {"    Simulation interrupted due to error!"}] ne {}}
check "fatal line" {[::spice::failure {"Fatal error: bad model"}] ne {}}

puts "empty output passes"
check "no lines" {[::spice::failure {}] eq {}}

finish
