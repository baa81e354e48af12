# Bias code trim

namespace eval ::trim {
    variable top 7
}

# Walk down from the top code and return the code to set
proc ::trim::walk {runner} {
    variable top
    set vector {}
    set lastPass {}
    for {set code $top} {$code >= 0} {incr code -1} {
        set result [{*}$runner $code]
        if {$result ni {0 1}} {
            error "pattern runner gave '$result' at code $code, not 1 or 0"
        }
        lappend vector $code [expr {$result ? "pass" : "fail"}]
        puts "# trim code $code: [lindex $vector end]"
        if {!$result} {
            break
        }
        set lastPass $code
    }

    # Take one code above the last pass, or the top code if none passed
    if {$lastPass eq {}} {
        set code $top
        set note "no code passed, code $top taken"
    } else {
        set code [expr {min($top, $lastPass + 1)}]
        set note "code $code taken"
    }
    set text [list]
    foreach {tried verdict} $vector {
        lappend text "$tried $verdict"
    }
    puts "# trim vector: [join $text {, }]; $note"
    return [dict create code $code vector $vector passed [expr {$lastPass ne {}}]]
}
