# Sensitivity checks and report

namespace eval ::epcorner::slopes {
    # One slope against a second simulation at half a sigma
    variable check_cell sg13g2_dfrbp_1
    variable check_arc Q|CLK|rising_edge|cell_rise
    variable fraction 0.5
    # Searches started from the nominal answer against the coarse scan
    variable search_arcs {D|CLK|setup_rising|rise_constraint D|CLK|hold_rising|rise_constraint}
}

# Return what a scope's sensitivity table must hold: cell -> {arcs transistors}
# The arcs are those of each cell's reference-value file, written by the same stage.
proc ::epcorner::slopes::expected {build scope cells} {
    set expected {}
    foreach cell [::epcorner::spec::sample $cells $scope sensitivities] {
        dict set expected $cell [cell_expected $build $scope $cell]
    }
    return $expected
}

# Return what a cell's sensitivity rows must hold: {arcs LIST transistors LIST}
proc ::epcorner::slopes::cell_expected {build scope cell} {
    set nominal [::epcorner::read_variable [file join $build reports $scope $cell.reference_values.tcl] nominal]
    set transistors [lmap device [dict get [::epcorner::kit::subckt $cell] devices] {dict get $device name}]
    return [dict create arcs [dict keys $nominal] transistors $transistors]
}

# Read a scope's sensitivity table and the nominal values at the reference points
proc ::epcorner::slopes::load {build scope cells} {
    set expected [expected $build $scope $cells]
    set rows [::epcorner::sensitivity::read_csv [file join $build reports $scope sensitivities.csv] $expected]
    set nominal {}
    foreach cell [dict keys $expected] {
        dict set nominal $cell [::epcorner::read_variable [file join $build reports $scope $cell.reference_values.tcl] nominal]
    }
    return [list $rows $nominal]
}

# Return the row of an arc whose slope times sigma is largest in size
# Ties keep the transistor whose name sorts first.
proc ::epcorner::slopes::largest {rows cell arc} {
    set best {}
    foreach row $rows {
        if {[dict get $row cell] ne $cell || [dict get $row arc] ne $arc} continue
        set size [expr {abs([dict get $row slope] * [dict get $row sigma])}]
        if {$best eq "" || $size > [lindex $best 0] ||
                ($size == [lindex $best 0] && [string compare [dict get $row transistor] [dict get [lindex $best 1] transistor]] < 0)} {
            set best [list $size $row]
        }
    }
    if {$best eq ""} {::epcorner::fail "$cell has no sensitivity row for $arc"}
    return [lindex $best 1]
}

# Check one slope against a second simulation at a fraction of its transistor's sigma
# The arc's measurement at its reference point is run again with that transistor alone
# shifted, and the change is held to the linear prediction from the slope.
proc ::epcorner::slopes::check {build scope workers} {
    variable check_cell
    variable check_arc
    variable fraction
    set made [::epcorner::report::heading "bin/epcorner slope-check --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    lassign [load $build $scope $cells] rows nominal
    set row [largest $rows $check_cell $check_arc]
    set transistor [dict get $row transistor]
    set sigma [dict get $row sigma]

    # Rerun the measurement of the reference point with the transistor shifted
    set plan [::epcorner::read_variable [file join $build plan $scope $check_cell.tcl] plan]
    set info [dict get $plan tables $check_arc]
    set i [::epcorner::plan::middle [dict get $info index1]]
    set j [expr {[llength [dict get $info index2]] ? [::epcorner::plan::middle [dict get $info index2]] : 0}]
    set pairs [dict get $plan entries $check_arc $i,$j]
    set measurements [lmap {id field} $pairs {dict get $plan measurements $id}]
    set subckt [::epcorner::kit::subckt $check_cell]
    set vector [::epcorner::variant::zero $subckt]
    dict set vector $transistor [expr {$fraction * $sigma / 1000.0}]
    ::epcorner::say "slope check: $check_cell $check_arc with $transistor at $fraction sigma ([format %.4g [expr {$fraction * $sigma}]] mV)"
    set name slope.$check_cell
    set parsed [::epcorner::stages::Sessions [list [list $name [file join $build runs $scope $name] $check_cell \
        $measurements [::epcorner::variant::netlist $check_cell $vector]]] $criteria $workers]
    set shifted [expr {[::epcorner::tables::Entry [dict get $parsed $name results] [dict get $plan measurements] \
        $pairs $criteria] * 1e9}]

    # Compare the change with the slope's prediction
    set base [dict get $nominal $check_cell $check_arc]
    set bound [dict get $criteria slope_check_share]
    set result [::epcorner::sensitivity::slope_check $base $shifted [dict get $row slope] $sigma $fraction $bound]
    set lines [list "# Slope against a second simulation" "" \
        "The arc's measurement at its reference point is run again with its largest transistor alone shifted by $fraction sigma, and the change from the nominal value is compared with $fraction sigma times the slope. The bound is a share of the predicted change, from \`spec/criteria.tcl\`." "" \
        "| cell | arc | transistor | sigma (mV) | slope (ps/mV) | nominal (ns) | predicted (ns) | simulated (ns) | error (ps) | share | bound | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|" \
        [::epcorner::report::row [list $check_cell $check_arc $transistor [format %.4g $sigma] \
            [format %.5g [expr {[dict get $row slope] * 1000}]] [format %.6f $base] \
            [format %.6f [dict get $result predicted]] [format %.6f $shifted] \
            [format %.4f [expr {[dict get $result error] * 1000}]] [format %.4f [dict get $result share]] \
            $bound [expr {[dict get $result pass] ? "pass" : "FAIL"}]]] ""]
    set report [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::spit [file join $build reports $scope slope_check.md] $report
    puts -nonewline $report
    return $result
}

# Test that two searches agree within the resolution
proc ::epcorner::slopes::agree {first second resolution} {
    foreach value [list $first $second $resolution] {
        if {![::epcorner::is_number $value]} {::epcorner::fail "not a number to compare: '$value'"}
    }
    return [expr {abs($first - $second) <= $resolution * (1 + 1e-9)}]
}

# Search one setup and one hold point from the nominal answer and from a coarse scan
# Both searches of a point run in one session at zero shift and share its reference, so
# they differ only in how they bracket and close.
proc ::epcorner::slopes::search_check {build scope workers} {
    variable check_cell
    variable search_arcs
    set made [::epcorner::report::heading "bin/epcorner search-check --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    lassign [::epcorner::stages::Files $build $scope $check_cell $criteria] plan results
    set measurements {}
    set points {}
    foreach key $search_arcs {
        set info [dict get $plan tables $key]
        set i [::epcorner::plan::middle [dict get $info index1]]
        set j [::epcorner::plan::middle [dict get $info index2]]
        foreach {id field} [dict get $plan entries $key $i,$j] {
            set record [dict get $results $id]
            if {[dict get $record status] ne "ok"} {::epcorner::fail "$id has no nominal answer: [dict get $record reason]"}
            set coarse [dict get $plan measurements $id]
            dict set coarse predictors {}
            dict set coarse id $id.coarse
            set predicted [dict get $plan measurements $id]
            dict set predicted prediction [lindex [dict get $record values value] 0]
            dict set predicted margin [dict get $criteria margin_variant]
            dict set predicted id $id.predicted
            lappend measurements $coarse $predicted
            lappend points [list $key $id]
        }
    }
    set name search.$check_cell
    set parsed [::epcorner::stages::Sessions [list [list $name [file join $build runs $scope $name] $check_cell $measurements]] \
        $criteria $workers]
    set found [dict get $parsed $name results]

    # Compare each pair
    set resolution [dict get $criteria resolution]
    set failures 0
    set lines [list "# Searches from the nominal answer" "" \
        "Each point is searched twice at zero shift in one session: from a coarse scan that starts at the plan's guess, and from the nominal answer with the variant margin. They must agree within the search resolution, [format %g [expr {$resolution * 1e12}]] ps." "" \
        "| table | coarse scan (ns) | transients | from the nominal answer (ns) | transients | difference (ps) | result |" \
        "|---|---|---|---|---|---|---|"]
    foreach point $points {
        lassign $point key id
        set values {}
        set counts {}
        foreach kind {coarse predicted} {
            set record [dict get $found $id.$kind]
            if {[dict get $record status] ne "ok"} {::epcorner::fail "$id.$kind: [dict get $record reason]"}
            lappend values [lindex [dict get $record values value] 0]
            lappend counts [dict get $record transients]
        }
        set pass [agree {*}$values $resolution]
        if {!$pass} {incr failures}
        lappend lines [::epcorner::report::row [list $key [format %.7f [expr {[lindex $values 0] * 1e9}]] [lindex $counts 0] \
            [format %.7f [expr {[lindex $values 1] * 1e9}]] [lindex $counts 1] \
            [format %.4f [expr {([lindex $values 1] - [lindex $values 0]) * 1e12}]] [expr {$pass ? "pass" : "FAIL"}]]]
    }
    lappend lines "" "[llength $points] points, $failures failed." ""
    set report [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::spit [file join $build reports $scope search_check.md] $report
    puts -nonewline $report
    return $failures
}

# Write the sensitivity report of every cell of a scope's sample
# made names the run that wrote the table.
proc ::epcorner::slopes::report {build scope made} {
    lassign [::epcorner::cli::Load] criteria cells
    lassign [load $build $scope $cells] rows nominal
    set summary [::epcorner::sensitivity::summary $rows $nominal]
    set opposite [::epcorner::sensitivity::opposite $rows]
    set paths {}
    dict for {cell arcs} $summary {
        set path [file join $build reports $scope sensitivities.$cell.md]
        ::epcorner::sensitivity::report $path $cell $arcs [lsearch -all -inline -index 0 $opposite $cell] $made
        lappend paths $path
        ::epcorner::say "sensitivities: wrote $path"
    }
    return $paths
}
