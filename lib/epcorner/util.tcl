# Small shared procedures

namespace eval ::epcorner {
    namespace export fail say
}

# Stop with a message that names epcorner
proc ::epcorner::fail {message} {
    return -code error -errorcode {EPCORNER} "epcorner: $message"
}

# Print a progress line
proc ::epcorner::say {message} {
    puts stdout $message
    flush stdout
}

# Read a whole file
proc ::epcorner::slurp {path} {
    if {![file readable $path]} {
        ::epcorner::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file, creating its folder
proc ::epcorner::spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read a Tcl file that sets one variable, in a safe interpreter, and return its value
proc ::epcorner::read_variable {path name} {
    set text [::epcorner::slurp $path]
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} {::epcorner::fail "$path does not read: $message"}
        if {![$child eval [list info exists $name]]} {::epcorner::fail "$path sets no $name"}
        return [$child eval [list set $name]]
    } finally {
        interp delete $child
    }
}

# Read a list of 'cell table reason' lines: {cell key reason} a line
# Every cell must be one of names; owner names the list in messages.
proc ::epcorner::read_reasons {path names owner} {
    if {![file exists $path]} {::epcorner::fail "no $owner list: $path"}
    set result {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (\S+) (\S.*)$} $line -> cell key reason]} {
            fail "$path line $number is not 'cell table reason': $line"
        }
        if {$cell ni $names} {fail "$path line $number names cell $cell, which is none of [join $names {, }]"}
        lappend result [list $cell $key $reason]
    }
    return $result
}

# Format a number for tables and reports
proc ::epcorner::num {value {digits 6}} {
    return [format "%.${digits}g" $value]
}

# Test that a word is a finite number
proc ::epcorner::is_number {value} {
    if {![string is double -strict $value]} {return 0}
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {return 0}
    return 1
}
