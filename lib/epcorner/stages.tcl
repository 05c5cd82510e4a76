# Stages of a run: plan, decks, runs, tables and write

namespace eval ::epcorner::stages {}

# Run sessions through the pool and parse each log
# sessions is a list of {name folder cell measurements ?netlist?}; returns name -> parsed log.
proc ::epcorner::stages::Sessions {sessions criteria workers} {
    set jobs {}
    foreach session $sessions {
        lassign $session name folder cell measurements netlist
        ::epcorner::deck::write $folder $cell $name $measurements $criteria $netlist

        # Unbuffer ngspice so that its warnings stay beside the measurement they belong to
        lappend jobs [dict create name $name folder $folder command "stdbuf -o0 -e0 ngspice -b deck.sp"]
    }
    ::epcorner::pool::write_list [file join [file dirname [dict get [lindex $jobs 0] folder]] jobs.txt] $jobs
    set started [clock milliseconds]
    set status [::epcorner::pool::run $jobs $workers]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set parsed {}
    foreach session $sessions {
        lassign $session name folder cell measurements
        set ids {}
        foreach measurement $measurements {lappend ids [dict get $measurement id]}
        set log [file join $folder run.log]
        set text [expr {[file exists $log] ? [::epcorner::slurp $log] : ""}]
        set result [::epcorner::results::parse $text $ids]
        if {[dict get $status $name] != 0} {
            # A crashed session keeps the results it printed; the rest fail as missing
            ::epcorner::say "  session $name exited with [dict get $status $name]"
        }
        dict set result seconds $seconds
        dict set parsed $name $result
    }
    Summary $sessions $parsed $seconds
    return $parsed
}

# Print one stage line: sessions, transients, wall time and the estimate on two cores
# tests/run gathers these lines into the CI summary.
proc ::epcorner::stages::Summary {sessions parsed seconds} {
    set names [lmap session $sessions {lindex $session 0}]
    set transients 0
    foreach name $names {
        incr transients [::epcorner::tables::transients [dict get $parsed $name results]]
    }
    set times [lmap name $names {dict get $::epcorner::pool::seconds $name}]
    ::epcorner::say [format "stage %s: %d sessions, %d transients, %.0f s here, %.0f s estimated on 2 cores" \
        [join $names ,] [llength $names] $transients $seconds [::epcorner::pool::estimate $times 2]]
}

# Plan the cells of a scope: choose side states by simulation and build each measurement list
# The selection sessions of all cells run together in one pool.
proc ::epcorner::stages::plan {build names cells criteria workers scope} {
    set grids [::epcorner::plan::grids $criteria]
    set sessions {}
    set selections {}
    set levels {}
    foreach cell $names {
        set spec [dict get $cells cells $cell]
        set selection [::epcorner::plan::selection $spec $criteria $grids]
        dict set selections $cell $selection
        set measurements [dict values [dict get $selection measurements]]
        if {[llength $measurements]} {
            ::epcorner::say "plan $cell: [llength $measurements] side-state measurements at the middle points"
        }

        # A flop with clear and preset also runs both asserted in its selection session
        set both [::epcorner::plan::both_asserted $spec $criteria $grids]
        if {[llength $both]} {
            ::epcorner::say "plan $cell: clear and preset both asserted, once in each order"
            lappend measurements $both
            dict set levels $cell $both
        }
        if {![llength $measurements]} continue
        lappend sessions [list $cell.select [file join $build runs $scope $cell.select] $cell $measurements]
    }
    set parsed [expr {[llength $sessions] ? [Sessions $sessions $criteria $workers] : {}}]

    set plans {}
    foreach cell $names {
        set spec [dict get $cells cells $cell]
        set selection [dict get $selections $cell]
        set chosen {}
        set choice_records {}
        set selection_transients 0
        if {[dict exists $parsed $cell.select]} {
            set results [dict get $parsed $cell.select results]
            set selection_transients [::epcorner::tables::transients $results]
            set choice_records [::epcorner::tables::choose [dict get $selection choices] $results \
                [dict get $selection measurements] $criteria]
        }

        # A table whose selection failed is planned at its first state and marked failed
        set failed {}
        dict for {key record} $choice_records {
            if {[dict get $record state] ne ""} {
                dict set chosen $key [dict get $record state]
            } else {
                set arc [dict get [::epcorner::plan::tables $spec $grids] $key arc]
                dict set chosen $key [lindex [::epcorner::plan::states $spec $arc] 0]
                dict set failed $key [dict get $record reason]
            }
        }
        set plan [::epcorner::plan::build $cell $spec $criteria $grids $chosen]
        dict for {key reason} $failed {dict set plan tables $key failed $reason}
        if {[dict exists $levels $cell]} {
            if {[catch {::epcorner::plan::clear_preset $spec $criteria [dict get $levels $cell] \
                    [dict get $parsed $cell.select results]} clear_preset]} {
                ::epcorner::fail "$cell: both asserted: [string map {{epcorner: } {}} $clear_preset]"
            }
            dict set plan clear_preset $clear_preset
            ::epcorner::say "plan $cell: clear_preset_var1 [dict get $clear_preset var1], clear_preset_var2 [dict get $clear_preset var2]"
        }
        dict set plan choices $choice_records
        dict set plan selection_transients $selection_transients
        set path [file join $build plan $scope $cell.tcl]
        ::epcorner::spit $path "# Plan of $cell, written by epcorner\n[list set plan $plan]\n"
        dict set plans $cell $plan
    }
    return $plans
}

# Build the nominal library of a scope
proc ::epcorner::stages::nominal {build scope names cells criteria workers} {
    set corner [dict get $criteria corner]
    set plans [plan $build $names $cells $criteria $workers $scope]

    # One session a cell, each looping over all of its measurements
    set sessions {}
    foreach cell $names {
        set measurements [dict values [dict get $plans $cell measurements]]
        ::epcorner::say "runs $cell: [llength $measurements] measurements in one session"
        lappend sessions [list $cell.$corner [file join $build runs $scope $cell.$corner] $cell $measurements]
    }
    set parsed [Sessions $sessions $criteria $workers]

    # Results and cost of each cell
    set cost {}
    foreach cell $names {
        set log [dict get $parsed $cell.$corner]
        set results [dict get $log results]
        ::epcorner::spit [file join $build results $scope $cell.$corner.tcl] \
            "# Results of $cell at $corner, parsed by epcorner\n[list set results $results]\n"
        dict set cost $cell [Cost [dict get $plans $cell] $results $log [dict get $::epcorner::pool::seconds $cell.$corner]]
    }
    ::epcorner::spit [file join $build reports $scope cost.tcl] "[list set cost $cost]\n"
    set written [write $build $scope $names $cells $criteria]
    return [dict merge $written [dict create cost $cost]]
}

# Write the library of a scope from the plan and result files of its nominal stage
# misses lists {cell key reason} of tables that a check found wrong; they are left out too.
proc ::epcorner::stages::write {build scope names cells criteria {misses {}}} {
    set corner [dict get $criteria corner]
    set items {}
    set left_out {}
    foreach cell $names {
        set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
        set results [::epcorner::read_variable [file join $build results $scope $cell.$corner.tcl] results]
        set tables [::epcorner::tables::assemble $plan $results $criteria]
        set capacitances [::epcorner::tables::capacitances $plan $results $criteria]

        # Leave out what a check found wrong
        foreach miss $misses {
            lassign $miss miss_cell key reason
            if {$miss_cell ne $cell} continue
            if {![dict exists $tables $key]} {::epcorner::fail "$cell has no table $key to leave out"}
            dict set tables $key [dict create status fail reason $reason]
        }
        dict for {key table} $tables {
            if {[dict get $table status] ne "ok"} {
                lappend left_out [list $cell $key [dict get $table reason]]
            }
        }
        dict for {pin cap} $capacitances {
            if {[dict get $cap status] ne "ok"} {
                lappend left_out [list $cell "$pin|capacitance" [dict get $cap reason]]
            }
        }
        lappend items [list $cell [dict get $cells cells $cell] $plan $tables $capacitances]
    }

    # Library and its left-out list
    set library [file join $build liberty $scope $corner.lib]
    set comment "epcorner $scope scope at $corner; every value from the project's own ngspice runs"
    ::epcorner::liberty::write $library $corner $criteria [::epcorner::plan::grids $criteria] $items $comment
    set lines {}
    foreach row $left_out {
        lassign $row cell key reason
        lappend lines "$cell $key $reason"
        ::epcorner::say "  left out: $cell $key: $reason"
    }
    ::epcorner::spit [file join $build reports $scope left_out.txt] [join $lines \n][expr {[llength $lines] ? "\n" : ""}]
    return [dict create library $library left_out $left_out]
}

# Count the cost of a cell's nominal stage
# seconds is the session's own time from the pool, not the stage's.
proc ::epcorner::stages::Cost {plan results log seconds} {
    set counts {}
    dict for {id record} $results {
        set kind [lindex [split $id .] 0]
        dict incr counts $kind [dict get $record transients]
        dict incr counts ${kind}_count
    }
    dict set counts selection [dict get $plan selection_transients]
    dict set counts seconds $seconds
    dict set counts memory [dict get $log memory]
    return $counts
}
