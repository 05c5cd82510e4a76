# Simulation tests: search rules and session alters

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dfrbp_1]
set grids [::epcorner::plan::grids $criteria]
set arcs [dict get $spec arcs]
set build [file join [::tcltest::temporaryDirectory] sim]
set resolution [dict get $criteria resolution]

# Run measurements of sg13g2_dfrbp_1 in one session and return their results
proc session {name measurements} {
    set parsed [::epcorner::stages::Sessions [list [list $name [file join $::build $name] sg13g2_dfrbp_1 $measurements]] $::criteria 1]
    return [dict get $parsed $name results]
}

# Turn a search into a probe at one separation
proc probe {search sv label} {
    dict set search kind probe
    dict set search separation $sv
    dict set search id "[dict get $search id].$label"
    return $search
}

# Find one arc of the flop by pin and type
proc arc {pin type} {
    foreach arc $::arcs {
        if {[dict get $arc pin] eq $pin && [dict get $arc type] eq $type} {return $arc}
    }
}

# Search recovery (rule S) and removal (rule K) at the middle point
set recovery [::epcorner::plan::Search $spec $criteria $grids [arc RESET_B recovery_rising] rise_constraint - 3 3]
set removal [::epcorner::plan::Search $spec $criteria $grids [arc RESET_B removal_rising] rise_constraint - 3 3]
puts "sim: searching recovery and removal of sg13g2_dfrbp_1"
set found [session search [list $recovery $removal]]
set recovery_value [lindex [dict get $found [dict get $recovery id] values value] 0]
set removal_value [lindex [dict get $found [dict get $removal id] values value] 0]
puts "sim: recovery [format %.2f [expr {$recovery_value * 1e12}]] ps, removal [format %.2f [expr {$removal_value * 1e12}]] ps"

# Probe each answer and one resolution step past it on the failing side
set step [expr {2 * $resolution}]
set probes [list \
    [probe $recovery [dict get $recovery reference] reference] \
    [probe $recovery $recovery_value at] \
    [probe $recovery [expr {$recovery_value - $step}] short] \
    [probe $removal $removal_value at] \
    [probe $removal [expr {$removal_value - $step}] short]]
puts "sim: probing both answers"
set probed [session probe $probes]
proc probed {search label} {
    return [dict get $::probed "[dict get $search id].$label" values probe]
}

test rule-s-1 {recovery passes at its answer: the output switches within the pushout} -body {
    lassign [probed $recovery reference] - reference
    lassign [probed $recovery at] switched delay
    list $switched [expr {$delay <= (1 + [dict get $criteria pushout]) * $reference}]
} -result {1 1}

test rule-s-2 {recovery fails just past its answer} -body {
    lassign [probed $recovery reference] - reference
    lassign [probed $recovery short] switched delay
    expr {!$switched || $delay > (1 + [dict get $criteria pushout]) * $reference}
} -result 1

test rule-k-1 {removal passes at its answer: the output keeps its level within the band} -body {
    lassign [probed $removal at] - deviation
    expr {$deviation <= 0}
} -result 1

test rule-k-2 {removal fails just past its answer} -body {
    lassign [probed $removal short] - deviation
    expr {$deviation > 0}
} -result 1

# Two points of one session at the grid's first and last corner, then the first again
set small [::epcorner::plan::DelayClock $spec $criteria $grids Q 0 0]
set last_slew [expr {[llength [dict get $grids slews]] - 1}]
set last_load [expr {[llength [dict get $grids loads]] - 1}]
set large [::epcorner::plan::DelayClock $spec $criteria $grids Q $last_slew $last_load]
set again [dict replace $small id "[dict get $small id].again"]
puts "sim: one session at two loads and edges"
set delays [session alter [list $small $large $again]]
proc delay {measurement} {
    return [lindex [dict get $::delays [dict get $measurement id] values e1] 0]
}

test alter-1 {the heavier load and slower edge give a delay over five times longer} -body {
    expr {[delay $large] > 5 * [delay $small]}
} -result 1

test alter-2 {returning to the first point gives its delay again} -body {
    expr {abs([delay $again] - [delay $small]) < 0.01e-12}
} -result 1

cleanupTests
