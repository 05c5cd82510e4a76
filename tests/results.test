# Result parser tests

source [file join [file dirname [info script]] setup.tcl]

set ids {delay.Q.clock.-.3.3 search.D.CLK.setup_rising.rise_constraint.-.3.3}
set delay delay.Q.clock.-.3.3
set search search.D.CLK.setup_rising.rise_constraint.-.3.3

proc parse {name} {
    return [::epcorner::results::parse [case logs/$name] $::ids]
}
proc outcome {name id} {
    set record [dict get [parse $name] results $id]
    return [list [dict get $record status] [dict get $record reason]]
}

test results-1 {a good log gives both measurements} -body {
    set parsed [parse good.log]
    list [dict get $parsed results $delay status] [dict get $parsed results $delay values e2] \
        [dict get $parsed results $search values value] [dict get $parsed results $search transients] \
        [dict get $parsed complete]
} -result {ok {4.08141E-10 2.016E-10 5.79586E-08} {1.71462E-10 2.78808E-10} 15 1}

test results-2 {memory figures are read} -body {
    dict get [parse good.log] memory
} -result {maximum 23.641 current 16.688}

test results-3 {a truncated log fails the open and the missing measurements} -body {
    list [outcome truncated.log $delay] [outcome truncated.log $search]
} -result {{fail {log ends inside this measurement}} {fail {log ends before this measurement}}}

test results-4 {a failed measure line fails its measurement only} -body {
    list [outcome failed_measure.log $delay] [lindex [outcome failed_measure.log $search] 0]
} -match glob -result {{fail {ngspice: Error: measure  e2_v*}} ok}

test results-5 {an ngspice error outside a measurement fails the session} -body {
    list [outcome session_error.log $delay] [outcome session_error.log $search]
} -match glob -result {{fail {ngspice session error: Error: unknown subckt*}} {fail {ngspice session error*}}}

test results-6 {a value that is not a number fails} -body {
    outcome garbled_value.log $delay
} -match glob -result {fail {unparsed value line*}}

test results-7 {a failed search is read with its reason and cost} -body {
    set record [dict get [parse search_fail.log] results $search]
    list [dict get $record status] [dict get $record reason] [dict get $record transients]
} -result {fail {search could not bracket the answer} 24}

test results-8 {a missing end line fails the measurement} -body {
    outcome no_end.log $search
} -match glob -result {fail *}

test results-9 {a warning inside a measurement fails it} -body {
    outcome warning.log $search
} -match glob -result {fail {ngspice: Warning : voltage source vclk*}}

test results-10 {a measurement nobody asked for stops the parse} -body {
    message {::epcorner::results::parse [case logs/good.log] [list $delay]}
} -match glob -result {*nobody asked for*}

test results-11 {an empty log fails every measurement} -body {
    set parsed [::epcorner::results::parse "" $ids]
    lmap id $ids {dict get $parsed results $id reason}
} -result {{log ends before this measurement} {log ends before this measurement}}

cleanupTests
