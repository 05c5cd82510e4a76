# Liberty text parser

namespace eval ::epcorner::libparse {}

# Split Liberty text into tokens: words, strings and punctuation
proc ::epcorner::libparse::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set result {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {[string is space $char]} {
            incr index
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            if {$end < 0} {::epcorner::fail "Liberty text has an unterminated string"}
            lappend result [list str [string range $text [expr {$index + 1}] [expr {$end - 1}]]]
            set index [expr {$end + 1}]
        } elseif {[string first $char "(){};:,"] >= 0} {
            lappend result [list punct $char]
            incr index
        } else {
            regexp -start $index {[^\s(){};:,"]+} $text word
            lappend result [list word $word]
            incr index [string length $word]
        }
    }
    return $result
}

# Parse Liberty text into a group tree
# A group is a dict: type, name, attrs (list of key value pairs), groups (list of groups).
proc ::epcorner::libparse::parse {text} {
    variable toks [tokens $text]
    variable pos 0
    lassign [Next] kind type
    if {$kind ne "word"} {::epcorner::fail "Liberty text: expected a group name, found '$type'"}
    set group [Group $type [Arguments]]
    if {$pos < [llength $toks]} {
        ::epcorner::fail "Liberty text has trailing tokens after the top group"
    }
    return $group
}

proc ::epcorner::libparse::Next {} {
    variable toks
    variable pos
    if {$pos >= [llength $toks]} {::epcorner::fail "Liberty text ends early"}
    set token [lindex $toks $pos]
    incr pos
    return $token
}

proc ::epcorner::libparse::Peek {} {
    variable toks
    variable pos
    if {$pos >= [llength $toks]} {return {eof {}}}
    return [lindex $toks $pos]
}

# Test a token for one punctuation character
proc ::epcorner::libparse::Is {token char} {
    return [expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $char}]
}

proc ::epcorner::libparse::Expect {char} {
    set token [Next]
    if {![Is $token $char]} {
        ::epcorner::fail "Liberty text: expected '$char', found '[lindex $token 1]'"
    }
}

# Read a parenthesised argument list
proc ::epcorner::libparse::Arguments {} {
    Expect (
    set values {}
    while 1 {
        set token [Next]
        lassign $token kind value
        if {[Is $token )]} break
        if {[Is $token ,]} continue
        if {$kind eq "punct"} {::epcorner::fail "Liberty text: unexpected '$value' in an argument list"}
        lappend values $value
    }
    return $values
}

# Read the body of a group whose type and name are read
# Simple attributes whose value was a string are listed under quoted.
proc ::epcorner::libparse::Group {type name} {
    Expect "\{"
    set attrs {}
    set quoted {}
    set groups {}
    while 1 {
        set token [Peek]
        if {[Is $token "\}"]} {Next; break}
        if {[lindex $token 0] eq "eof"} {::epcorner::fail "Liberty text: group $type ($name) is not closed"}
        lassign [Next] kind key
        if {$kind ne "word"} {::epcorner::fail "Liberty text: expected an attribute, found '$key'"}
        set token [Peek]
        if {[Is $token :]} {
            Next
            lassign [Next] kind value
            if {$kind eq "punct"} {::epcorner::fail "Liberty text: attribute $key has no value"}
            lappend attrs $key $value
            if {$kind eq "str"} {lappend quoted $key}
            if {[Is [Peek] {;}]} {Next}
        } elseif {[Is $token (]} {
            set values [Arguments]
            if {[Is [Peek] "\{"]} {
                lappend groups [Group $key $values]
            } else {
                lappend attrs $key $values
                if {[Is [Peek] {;}]} {Next}
            }
        } else {
            ::epcorner::fail "Liberty text: attribute $key is neither simple nor complex"
        }
    }
    return [dict create type $type name [join $name ,] attrs $attrs quoted $quoted groups $groups]
}

# Find the first attribute value of a group
proc ::epcorner::libparse::attr {group key {default {}}} {
    foreach {name value} [dict get $group attrs] {
        if {$name eq $key} {return $value}
    }
    return $default
}

# List the subgroups of a group by type, and by name where given
proc ::epcorner::libparse::subgroups {group type {name *}} {
    set result {}
    foreach sub [dict get $group groups] {
        if {[dict get $sub type] eq $type && [string match $name [dict get $sub name]]} {
            lappend result $sub
        }
    }
    return $result
}

# Turn a Liberty index or values string into a list of numbers
proc ::epcorner::libparse::numbers {text} {
    set result {}
    foreach word [split [string map {, " "} [join $text " "]] " "] {
        if {$word eq ""} continue
        if {![::epcorner::is_number $word]} {::epcorner::fail "Liberty text: '$word' is not a number"}
        lappend result [expr {double($word)}]
    }
    return $result
}
