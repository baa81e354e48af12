# Wake states against a known PD sequence

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts wake_states.tcl]

# Asleep from 0, released at 10 ns, asleep again at 100 ns, released at 200 ns
set events {{0 1} {10 0} {100 1} {200 0}}

puts "states of known edges"
check "asleep before the release" {[::wake::state 7 $events 50] eq "sleep"}
check "waking just after the release" {[::wake::state 12 $events 50] eq "waking"}
check "waking 1 ns before the limit" {[::wake::state 59 $events 50] eq "waking"}
check "due at the limit" {[::wake::state 60 $events 50] eq "due"}
check "asleep again" {[::wake::state 150 $events 50] eq "sleep"}
check "second wake-up from its own release" {[::wake::state 240 $events 50] eq "waking" && [::wake::state 250 $events 50] eq "due"}
check "an edge at the release itself is still asleep" {[::wake::state 10 $events 50] eq "sleep"}

puts "events in either order"
check "reversed events, same states" {[::wake::state 59 [lreverse $events] 50] eq "waking" && [::wake::state 150 [lreverse $events] 50] eq "sleep"}
check "releases in time order" {[::wake::releases [lreverse $events]] eq {10 200}}
check "a repeated low level is no release" {[::wake::releases {{0 1} {10 0} {20 0}}] eq {10}}

puts "garbled input fails"
check_error "no events" {::wake::state 5 {} 50} "no PD events"
check_error "edge before every event" {::wake::state 5 {{10 1} {20 0}} 50} "edge at 5 before*"
check_error "bad level" {::wake::state 5 {{0 high}} 50} "PD level 'high'*"
check_error "bad time" {::wake::state 5 {{zero 1}} 50} "PD event time 'zero'*"
check_error "short event" {::wake::state 5 {{0}} 50} "PD event '0'*"
check_error "bad edge time" {::wake::state later $events 50} "edge time 'later'*"

finish
