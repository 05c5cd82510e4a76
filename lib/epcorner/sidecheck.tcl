# Side states of delay tables against direct runs

namespace eval ::epcorner::sidecheck {
    # Delays and slews against direct runs: 5 % or 2 ps, whichever is larger
    variable pct 5.0
    variable ps 2.0
}

# Return the points of a delay table where every legal side state is run again
# Each is {label slew load}: the centre of the last slew interval at the centres of the
# first, a middle and the last load interval, and the last grid point. The slowest state
# of the flip-flops' clear arcs changes with the slew, so the points sit at the large slews.
proc ::epcorner::sidecheck::points {index1 index2} {
    if {[llength $index1] < 2 || [llength $index2] < 2} {
        ::epcorner::fail "a side-state check needs two points on each axis: {$index1} {$index2}"
    }
    set slew [expr {([lindex $index1 end-1] + [lindex $index1 end]) / 2.0}]
    set middle [::epcorner::plan::middle $index2]
    if {$middle >= [llength $index2] - 1} {set middle [expr {[llength $index2] - 2}]}
    set points {}
    foreach {label low} [list first 0 middle $middle last [expr {[llength $index2] - 2}]] {
        set load [expr {([lindex $index2 $low] + [lindex $index2 $low+1]) / 2.0}]
        if {[lsearch -exact -index 2 -real $points $load] >= 0} continue
        lappend points [list $label $slew $load]
    }
    lappend points [list grid [lindex $index1 end] [lindex $index2 end]]
    return $points
}

# List the direct runs of a scope's delay and slew tables with more than one legal state
# Returns {cells cell -> measurements, points {{cell key label slew load {state id field ...}} ...}}.
proc ::epcorner::sidecheck::plan {build scope cells criteria} {
    set grids [::epcorner::plan::grids $criteria]
    set sessions {}
    set points {}
    foreach cell [dict get $cells scopes $scope] {
        set plan [::epcorner::checks::plan_file $build $scope $cell]
        set spec [dict get $cells cells $cell]
        set measurements {}
        dict for {key info} [dict get $plan tables] {
            set arc [dict get $info arc]
            if {![::epcorner::plan::is_delay [dict get $arc type]]} continue
            set states [::epcorner::plan::states $spec $arc]
            if {[llength $states] < 2} continue
            foreach point [points [dict get $info index1] [dict get $info index2]] {
                lassign $point label slew load
                set runs {}
                foreach state $states {
                    lassign [::epcorner::plan::delay_at $spec $criteria $grids $arc [dict get $info table] \
                        $state $slew $load side.$label] measurement field
                    dict set measurements [dict get $measurement id] $measurement
                    lappend runs $state [dict get $measurement id] $field
                }
                lappend points [list $cell $key $label $slew $load $runs]
            }
        }
        if {[dict size $measurements]} {dict set sessions $cell $measurements}
    }
    return [dict create cells $sessions points $points]
}

# Judge one point: the greatest state's direct value against the library's
# values is a list of {state seconds} or {state failed reason}; library is in ns.
# Returns {pass greatest direct_ns error_ps bound_ps reason}, pass being 0 where a state
# failed, because its value could have been the greatest.
proc ::epcorner::sidecheck::judge {library values} {
    variable pct
    variable ps
    if {![llength $values]} {::epcorner::fail "no side state to judge"}
    if {![::epcorner::is_number $library]} {::epcorner::fail "library value is not a number: '$library'"}
    set pairs {}
    foreach item $values {
        lassign $item state value reason
        if {$value eq "failed"} {return [list 0 - - - - "$state: $reason"]}
        lappend pairs [list $state $value]
    }
    lassign [::epcorner::tables::pick_worst $pairs] greatest seconds
    set direct [expr {$seconds * 1e9}]
    lassign [::epcorner::checks::judge $library $direct $pct $ps] pass error_ps bound_ps
    return [list $pass $greatest $direct $error_ps $bound_ps {}]
}

# Run every legal side state of a scope's delay and slew tables and compare the greatest
# with the library; returns {failures rows misses}
proc ::epcorner::sidecheck::check {build scope workers library_path made} {
    lassign [::epcorner::cli::Load] criteria cells
    if {![file exists $library_path]} {::epcorner::fail "no library to check: $library_path"}
    set library [::epcorner::liberty::read $library_path]
    set planned [plan $build $scope $cells $criteria]
    set sessions {}
    dict for {cell measurements} [dict get $planned cells] {
        lappend sessions [list $cell.sides [file join $build runs $scope $cell.sides] $cell [dict values $measurements]]
    }
    if {![llength $sessions]} {::epcorner::fail "side check: no delay or slew table of scope $scope has more than one legal state"}
    ::epcorner::say "side check: [llength [dict get $planned points]] points of [llength $sessions] cells in every legal state"
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers "side check $scope"]

    # Compare the greatest state with the interpolated library value
    set rows {}
    set failures 0
    foreach point [dict get $planned points] {
        lassign $point cell key label slew load runs
        set results [dict get $parsed $cell.sides results]
        set measurements [dict get $planned cells $cell]
        set values {}
        foreach {state id field} $runs {
            if {[catch {::epcorner::tables::Field $results $measurements $id $field $criteria} value]} {
                lappend values [list $state failed [string map {{epcorner: } {}} $value]]
            } else {
                lappend values [list $state $value]
            }
        }
        set line [list $cell $key $label [format %.5g $slew] [format %.5g $load]]
        set shown [join [lmap item $values {
            expr {[lindex $item 1] eq "failed" ? "[lindex $item 0] failed" : [format "%s %.2f" [lindex $item 0] [expr {[lindex $item 1] * 1e12}]]}
        }] {, }]
        if {![dict exists $library $cell $key]} {
            lappend rows [concat $line - [list $shown] - - - - "FAIL: table not in the library"]
            incr failures
            continue
        }
        set value [::epcorner::interp::at [dict get $library $cell $key] $slew $load]
        lassign [judge $value $values] pass greatest direct error_ps bound_ps reason
        if {$reason ne ""} {
            lappend rows [concat $line [format %.5f $value] [list $shown] - - - - "FAIL: $reason"]
            incr failures
            continue
        }
        if {!$pass} {incr failures}
        lappend rows [concat $line [format %.5f $value] [list $shown] $greatest [format %.5f $direct] \
            [format %.2f $error_ps] [format %.2f $bound_ps] [expr {$pass ? "pass" : "FAIL"}]]
    }
    set report [::epcorner::report::headed [Report $rows $failures $library_path] $made]
    ::epcorner::spit [file join $build reports $scope side_check.md] $report
    puts -nonewline $report
    return [dict create failures $failures rows $rows misses [misses $rows]]
}

# Return the tables that missed, one {cell key reason} a table, named at the first miss
proc ::epcorner::sidecheck::misses {rows} {
    set found {}
    foreach row $rows {
        if {[llength $row] != 12} {::epcorner::fail "garbled side-check row: $row"}
        lassign $row cell key label slew load value shown greatest direct error bound result
        if {$result eq "pass"} continue
        if {![string match FAIL* $result]} {::epcorner::fail "garbled side-check row: $row"}
        if {[dict exists $found "$cell $key"]} continue
        if {$result eq "FAIL"} {
            set reason "misses in side state $greatest at $slew ns and $load pF ($label): table $value ns, direct $direct ns, error $error ps against $bound ps"
        } else {
            set reason "side check at $label: [string range $result 6 end]"
        }
        dict set found "$cell $key" [list $cell $key $reason]
    }
    return [dict values $found]
}

# Format the side check as a short report
proc ::epcorner::sidecheck::Report {rows failures library_path} {
    variable pct
    variable ps
    set out {}
    lappend out "# Side states of delay and slew tables" ""
    lappend out "Every delay and slew table with more than one legal side state is simulated again in each of its states at the centre of the last slew interval, at the centres of the first, a middle and the last load interval, and at the last grid point. The greatest state is compared with the table of `[file tail $library_path]`, interpolated where the point is off the grid. The bound is $pct % or $ps ps, whichever is larger. A state that fails fails its point." ""
    lappend out "| cell | table | point | slew (ns) | load (pF) | library (ns) | values by state (ps) | greatest | direct (ns) | error (ps) | bound (ps) | result |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {lappend out [::epcorner::report::row $row]}
    lappend out "" "[llength $rows] points, $failures failed." ""
    return [join $out \n]
}

# Command line: run the side check and fail on any miss
proc ::epcorner::sidecheck::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci workers 0 build build spec spec library {}}] options
    dict with options {}
    ::epcorner::cli::SpecFolder $spec
    set made [::epcorner::report::heading "bin/epcorner side-check --scope $scope[expr {$library ne "" ? " --library $library" : ""}]"]
    if {$library eq ""} {
        lassign [::epcorner::cli::Load] criteria
        set library [file join $build liberty $scope [dict get $criteria corner].lib]
    }
    set result [check $build $scope $workers $library $made]
    if {[dict get $result failures]} {
        ::epcorner::fail "side check: [dict get $result failures] points miss their bound"
    }
}
