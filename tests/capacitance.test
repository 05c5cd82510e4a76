# Capacitance transient against its own logged current

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dfrbp_1]
set grids [::epcorner::plan::grids $criteria]
set vdd [dict get $criteria vdd]
set folder [file join [::tcltest::temporaryDirectory] capacitance]

# Render the project's deck of one CLK transient
set measurement [::epcorner::plan::capacitance_at $spec $criteria $grids CLK q0d0 0.0966 1]
set id [dict get $measurement id]
set path [::epcorner::deck::write $folder sg13g2_dfrbp_1 trace [list $measurement] $criteria]

# Log the pin's current and voltage in a copy of the control text
# The voltage must be saved too, because the deck saves only the source currents and outputs.
set deck [::epcorner::slurp $path]
set lines {}
foreach line [split $deck \n] {
    if {[string match "save *" $line]} {append line " v(CLK)"}
    lappend lines $line
    if {[string match "tran *" $line]} {lappend lines "wrdata trace.txt i(vCLK) v(CLK)"}
}
::epcorner::spit $path [join $lines \n]

# Run the session and read its charge line and its log
puts "capacitance: running $id with the current logged"
set status [::epcorner::pool::run [list [dict create name trace folder $folder command "stdbuf -o0 -e0 ngspice -b deck.sp"]] 1]
set results [dict get [::epcorner::results::parse [::epcorner::slurp [file join $folder run.log]] [list $id]] results]
set plan [dict create measurements [dict create $id $measurement]]
set measured [dict get [::epcorner::tables::capacitances $plan $results $criteria] CLK]

# Read the log: time, current and voltage, one row a time point
set times {}
set currents {}
set volts {}
foreach line [split [string trim [::epcorner::slurp [file join $folder trace.txt]]] \n] {
    lassign [regexp -all -inline {\S+} $line] time current - volt
    lappend times $time
    lappend currents $current
    lappend volts $volt
}
puts "capacitance: [llength $times] logged points"

# Return a logged value at any time by linear interpolation
proc at {values time} {
    set k 1
    while {$k < [llength $::times] - 1 && [lindex $::times $k] < $time} {incr k}
    set t0 [lindex $::times $k-1]
    set t1 [lindex $::times $k]
    set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
    return [expr {[lindex $values $k-1] + $share * ([lindex $values $k] - [lindex $values $k-1])}]
}

# Return the time the logged voltage first crosses half the supply after from
proc crossing {from} {
    set middle [expr {$::vdd / 2.0}]
    set previous {}
    foreach time $::times volt $::volts {
        if {$time < $from} continue
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($v0 - $middle) * ($volt - $middle) <= 0 && $volt != $v0} {
                return [expr {$t0 + ($middle - $v0) * ($time - $t0) / ($volt - $v0)}]
            }
        }
        set previous [list $time $volt]
    }
    error "the logged voltage does not cross half the supply after $from"
}

# Integrate the logged current from one time to another by the trapezoid rule
proc charge {from to} {
    set points [list [list $from [at $::currents $from]]]
    foreach time $::times current $::currents {
        if {$time > $from && $time < $to} {lappend points [list $time $current]}
    }
    lappend points [list $to [at $::currents $to]]
    set sum 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] t0 i0
        lassign [lindex $points $k] t1 i1
        set sum [expr {$sum + ($t1 - $t0) * ($i0 + $i1) / 2.0}]
    }
    return $sum
}

# Capacitance of each edge from the log, in pF, and its crossing against the planned one
lassign [dict get $measurement windows] rise_from rise_to fall_from fall_to
set logged {}
set crossings {}
foreach edge {rise fall} from [list $rise_from $fall_from] planned [list $rise_to $fall_to] sign {-1 1} {
    set time [crossing $from]
    dict set crossings $edge [expr {abs($time - $planned)}]
    dict set logged $edge [expr {$sign * [charge $from $time] / ($vdd / 2.0) * 1e12}]
    puts [format "capacitance: %s from the log %.5f fF, measured %.5f fF" $edge \
        [expr {[dict get $logged $edge] * 1e3}] [expr {[dict get $measured $edge] * 1e3}]]
}

test trace-1 {the session ran and its transient measured both edges} -body {
    list [dict get $status trace] [dict get $results $id status] [dict get $measured status]
} -result {0 ok ok}

test trace-2 {the logged voltage crosses half the supply where the plan put each edge's 50 % point} -body {
    lmap edge {rise fall} {expr {[dict get $crossings $edge] < 1e-15}}
} -result {1 1}

test trace-3 {the trapezoid charge of the logged current gives the measured capacitance within 0.1 %} -body {
    lmap edge {rise fall} {
        expr {abs([dict get $logged $edge] - [dict get $measured $edge]) <= 0.001 * [dict get $measured $edge]}
    }
} -result {1 1}

# Return the capacitance record of the pin with the transient's values replaced
proc garbled {values} {
    set record [dict get $::results $::id]
    dict set record values $values
    set broken [dict create $::id $record]
    return [dict get [::epcorner::tables::capacitances $::plan $broken $::criteria] CLK]
}

test charge-line-1 {a transient without its charge line fails its pin} -body {
    set record [garbled {}]
    list [dict get $record status] [dict get $record reason]
} -result [list fail "$id: no charge line"]

test charge-line-2 {a charge that is not a number fails its pin} -body {
    set record [garbled {charge {-1.6e-15 1.6e-1x5}}]
    list [dict get $record status] [dict get $record reason]
} -result [list fail "$id: charge '1.6e-1x5' is not a number"]

file delete -force $folder
cleanupTests
