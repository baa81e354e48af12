# ngspice session over a pipe

namespace eval ::spice {
    variable marker "@@spice-done@@"
}

# Start ngspice in pipe mode on a deck
proc ::spice::start {deck logfile} {
    set channel [open [list | ngspice -p -n 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set log [open $logfile w]
    dict set session channel $channel
    dict set session log $log

    # Set the kit's options before the deck is read
    # The junction-area expressions of the kit's symbols need HSPICE compatibility,
    # and give NaN without it.
    foreach option {num_threads=1 ngbehavior=hsa ng_nomodcheck} {
        ::spice::send $session "set $option"
    }
    ::spice::send $session "source $deck"
    return $session
}

# Send one command and return the lines that it printed
proc ::spice::send {session command} {
    variable marker
    set channel [dict get $session channel]
    set log [dict get $session log]
    puts $log "> $command"
    puts $channel $command
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            close $log
            error "ngspice ended during '$command'"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    set failure [::spice::failure $lines]
    if {$failure ne {}} {
        error "ngspice failed on '$command': $failure"
    }
    return $lines
}

# First line of ngspice output that reports a failure, or nothing
proc ::spice::failure {lines} {
    set pattern {^(error|fatal)|simulation interrupted|simulation\(s\) aborted|timestep too small|no such vector|not found}
    foreach line $lines {
        if {[regexp -nocase $pattern [string trim $line]]} {
            return $line
        }
    }
    return {}
}

# Evaluate a vector expression to one number
proc ::spice::value {session expression} {
    ::spice::send $session "let spice_value = $expression"
    set lines [::spice::send $session {echo "spice_value = $&spice_value"}]
    foreach line $lines {
        if {[regexp {^spice_value = (\S+)$} $line -> number] && [string is double -strict $number]} {
            return $number
        }
    }
    error "no value for '$expression'"
}

# Run a transient and fail unless it reached its end
proc ::spice::transient {session step stop {tmax {}}} {
    set command "tran $step $stop"
    if {$tmax ne {}} {
        append command " 0 $tmax"
    }
    set lines [::spice::send $session $command]
    set reached [::spice::value $session "time\[length(time)-1\]"]
    if {$reached < 0.999 * [::spice::seconds $stop]} {
        error "transient stopped at $reached s of $stop"
    }
    return $lines
}

# Make the circuit with a given title the current one
proc ::spice::select {session title} {
    foreach line [::spice::send $session setcirc] {
        if {[regexp {^\s*(?:Current\s+)?(\d+)\s+(.*?)\s*$} $line -> number name] && [string equal -nocase $name $title]} {
            ::spice::send $session "setcirc $number"
            return $number
        }
    }
    error "no circuit titled '$title'"
}

# Convert a SPICE number with a scale suffix to seconds or plain units
proc ::spice::seconds {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.eE]+)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} $text -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "not a SPICE number: $text"
}

proc ::spice::stop {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {close $channel}
    catch {close [dict get $session log]}
}
