# Parser of tagged result lines

namespace eval ::epcorner::results {
    # ngspice lines that fail the measurement they fall in
    variable trouble {(?i)\m(error|failed|warning|abort|singular|timestep too small)}
}

# Parse one session log against the measurement ids it was asked for
# Returns id -> {status ok|fail reason text values list transients n}, plus the session's memory figures.
proc ::epcorner::results::parse {text expected} {
    variable trouble
    set found {}
    set open ""
    set session_errors {}
    set memory {}
    set done 0
    set reading_memory 0
    foreach line [split $text \n] {
        set line [string trimright $line]

        # Memory figures follow an @EPC mem line
        if {$reading_memory && [regexp {^(Current|Maximum) ngspice program size =\s+([0-9.]+) MB} $line -> which size]} {
            lappend memory [string tolower $which] $size
            continue
        }
        if {[regexp {^@EPC (\S+)\s*(.*)$} $line -> tag rest]} {
            set reading_memory 0
            set words [split [string trim $rest]]
            switch -- $tag {
                begin {
                    if {$open ne ""} {Fail found $open "no end line before the next measurement"}
                    set open [lindex $words 0]
                    dict set found $open [dict create status open reason {} values {} transients 0]
                }
                end {
                    set id [lindex $words 0]
                    if {$id ne $open} {
                        Fail found $id "end line without its begin line"
                    } elseif {[dict get $found $id status] eq "open"} {
                        Fail found $id "measurement printed no result"
                    }
                    set open ""
                }
                value {
                    set id [lindex $words 0]
                    if {$id ne $open} {Fail found $id "value line outside its measurement"; continue}
                    set numbers [lrange $words 2 end]
                    if {![AllNumbers $numbers] || [llength $numbers] < 2} {
                        Fail found $id "unparsed value line: $line"
                        continue
                    }
                    if {[dict get $found $id status] ne "fail"} {dict set found $id status ok}
                    dict set found $id values [lindex $words 1] $numbers
                    dict set found $id transients 1
                }
                result {
                    set id [lindex $words 0]
                    if {$id ne $open} {Fail found $id "result line outside its measurement"; continue}
                    set outcome [lindex $words 1]
                    set numbers [lrange $words 2 end]
                    if {$outcome eq "ok" && [llength $numbers] == 5 && [AllNumbers $numbers]} {
                        lassign $numbers value reference transients iterations widenings
                        dict set found $id transients [expr {int($transients)}]
                        dict set found $id iterations [expr {int($iterations)}]
                        dict set found $id widenings [expr {int($widenings)}]
                        if {[dict get $found $id status] ne "fail"} {dict set found $id status ok}
                        dict set found $id values value [list $value $reference]
                    } elseif {$outcome eq "fail" && [llength $numbers] == 4 && [AllNumbers $numbers]} {
                        lassign $numbers phase transients iterations widenings
                        dict set found $id transients [expr {int($transients)}]
                        dict set found $id widenings [expr {int($widenings)}]
                        Fail found $id [SearchFailure $phase]
                    } else {
                        Fail found $id "unparsed result line: $line"
                    }
                }
                mem {set reading_memory 1}
                done {set done 1}
                default {
                    if {$open ne ""} {Fail found $open "unknown tag: $line"}
                }
            }
            continue
        }

        # Any trouble inside a measurement fails it; outside, it fails the session
        if {[regexp $trouble $line]} {
            if {$open ne ""} {
                Fail found $open "ngspice: [string trim $line]"
            } else {
                lappend session_errors [string trim $line]
            }
        }
    }

    # Close what the log left open or never reached
    if {$open ne ""} {Fail found $open "log ends inside this measurement"}
    set results {}
    foreach id $expected {
        if {[llength $session_errors]} {
            set record [expr {[dict exists $found $id] ? [dict get $found $id] : [dict create transients 0 values {}]}]
            dict set record status fail
            dict set record reason "ngspice session error: [lindex $session_errors 0]"
        } elseif {![dict exists $found $id]} {
            set reason [expr {$done ? "no result in the log" : "log ends before this measurement"}]
            set record [dict create status fail reason $reason values {} transients 0]
        } else {
            set record [dict get $found $id]
            if {[dict get $record status] eq "open"} {
                dict set record status fail
                dict set record reason "measurement printed no result"
            }
        }
        dict set results $id $record
    }
    foreach id [dict keys $found] {
        if {$id ni $expected} {::epcorner::fail "log holds a measurement nobody asked for: $id"}
    }
    return [dict create results $results memory $memory complete $done]
}

# Mark one measurement failed, keeping the first reason
proc ::epcorner::results::Fail {variable id reason} {
    upvar 1 $variable found
    if {![dict exists $found $id]} {
        dict set found $id [dict create status fail reason $reason values {} transients 0]
        return
    }
    if {[dict get $found $id status] ne "fail"} {
        dict set found $id status fail
        dict set found $id reason $reason
    }
}

# Test that every word is a finite number
proc ::epcorner::results::AllNumbers {words} {
    foreach word $words {
        if {![::epcorner::is_number $word]} {return 0}
    }
    return 1
}

# Explain a failed search by the phase it stopped in
proc ::epcorner::results::SearchFailure {phase} {
    switch -- [expr {int($phase)}] {
        4 {return "reference run did not switch"}
        5 {return "search could not bracket the answer"}
        6 {return "search reached its iteration limit"}
        default {return "search stopped in phase $phase"}
    }
}
