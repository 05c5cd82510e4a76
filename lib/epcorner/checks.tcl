# The project's own checks

namespace eval ::epcorner::checks {
    # Constraints against direct runs: 5 % or 3 ps, whichever is larger
    variable constraint_pct 5.0
    variable constraint_ps 3.0
}

# Return the unseen slew points of a constraint axis, in ns
# Each is {label constrained related}: the middle of the first interval on each axis,
# a middle interval and the last interval. A table with slews of its own (added) also
# gets the middle of each interval that an added slew bounds, on both axes.
proc ::epcorner::checks::unseen_points {axis {added {}}} {
    set middle [::epcorner::plan::middle $axis]
    set grid [lindex $axis $middle]
    set first [expr {([lindex $axis 0] + [lindex $axis 1]) / 2}]
    set inner [expr {([lindex $axis $middle] + [lindex $axis [expr {$middle + 1}]]) / 2}]
    set last [expr {([lindex $axis end-1] + [lindex $axis end]) / 2}]
    set points [list [list first1 $first $grid] [list first2 $grid $first] \
        [list inner $inner $inner] [list last $last $last]]
    set taken [list $first $inner $last]

    # Add the middle of each interval beside an added slew
    foreach slew $added {
        set index [lsearch -exact -real $axis $slew]
        if {$index < 1 || $index >= [llength $axis] - 1} {
            ::epcorner::fail "added slew $slew is not an inner point of the axis {$axis}"
        }
        foreach {label low high} [list below [expr {$index - 1}] $index above $index [expr {$index + 1}]] {
            set centre [expr {([lindex $axis $low] + [lindex $axis $high]) / 2}]
            if {[lsearch -exact -real $taken $centre] >= 0} continue
            lappend taken $centre
            lappend points [list [format %s.%g $label $slew] $centre $centre]
        }
    }
    return $points
}

# Read the plan file of one cell of a scope, which an own check plans its runs from
proc ::epcorner::checks::plan_file {build scope cell} {
    set path [file join $build plan $scope $cell.tcl]
    if {![file exists $path]} {::epcorner::fail "no plan for $cell: $path"}
    return [::epcorner::read_variable $path plan]
}

# Judge one library value against its direct run, both in ns
# Returns {pass error_ps bound_ps}.
proc ::epcorner::checks::judge {library direct {pct {}} {floor_ps {}}} {
    variable constraint_pct
    variable constraint_ps
    if {$pct eq ""} {set pct $constraint_pct}
    if {$floor_ps eq ""} {set floor_ps $constraint_ps}
    foreach value [list $library $direct] {
        if {![::epcorner::is_number $value]} {::epcorner::fail "not a number to judge: '$value'"}
    }
    set error_ps [expr {abs($library - $direct) * 1000.0}]
    set bound_ps [expr {max($floor_ps, abs($direct) * 1000.0 * $pct / 100.0)}]
    return [list [expr {$error_ps <= $bound_ps}] $error_ps $bound_ps]
}

# Re-simulate every constraint table of a scope at unseen points and compare with the library
proc ::epcorner::checks::constraints {build scope workers} {
    # Name the run before it starts
    set made [::epcorner::report::heading "bin/epcorner check-constraints --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    set corner [dict get $criteria corner]
    set library_path [file join $build liberty $scope $corner.lib]
    if {![file exists $library_path]} {::epcorner::fail "no library to check: $library_path"}
    set library [::epcorner::liberty::read $library_path]
    set grids [::epcorner::plan::grids $criteria]

    # Plan the direct runs from the same recipe and side states as the tables
    set sessions {}
    set points {}
    foreach cell [dict get $cells scopes $scope] {
        set plan [plan_file $build $scope $cell]
        set spec [dict get $cells cells $cell]
        set measurements {}
        dict for {key info} [dict get $plan tables] {
            set arc [dict get $info arc]
            set type [dict get $arc type]
            if {[::epcorner::plan::is_delay $type]} continue
            set added [::epcorner::plan::Added $arc [dict get $info table]]
            foreach point [unseen_points [dict get $info index1] $added] {
                lassign $point label slew1 slew2
                if {$type eq "min_pulse_width"} {
                    if {$label in {first2 inner}} continue
                    set slew2 $slew1
                }
                # Search every state the table was built in; the greatest is the direct value
                set ids {}
                foreach state [dict get $info state] {
                    set measurement [::epcorner::plan::SearchAt $spec $criteria $grids $arc \
                        [dict get $info table] $state $slew1 $slew2 unseen.$label]
                    lappend measurements $measurement
                    lappend ids [dict get $measurement id]
                }
                lappend points [list $cell $key $label $slew1 $slew2 $ids]
            }
        }
        lappend sessions [list $cell.unseen [file join $build runs $scope $cell.unseen] $cell $measurements]
    }
    ::epcorner::say "check constraints: [llength $points] searches at unseen slews"
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers]

    # Compare each direct run with the interpolated library value
    set rows {}
    set failures 0
    foreach point $points {
        lassign $point cell key label slew1 slew2 ids
        set result [Greatest [dict get $parsed $cell.unseen results] $ids]
        set line [list $cell $key $label [format %.5g $slew1] [format %.5g $slew2]]
        if {![dict exists $library $cell $key]} {
            lappend rows [concat $line - - - - "FAIL: table not in the library"]
            incr failures
            continue
        }
        set table [dict get $library $cell $key]
        set value [::epcorner::interp::at $table $slew1 $slew2]
        if {[dict get $result status] ne "ok"} {
            lappend rows [concat $line [format %.5f $value] - - - "FAIL: [dict get $result reason]"]
            incr failures
            continue
        }
        set direct [expr {[lindex [dict get $result values value] 0] * 1e9}]
        lassign [judge $value $direct] pass error_ps bound_ps
        if {!$pass} {incr failures}
        lappend rows [concat $line [format %.5f $value] [format %.5f $direct] \
            [format %.2f $error_ps] [format %.2f $bound_ps] [expr {$pass ? "pass" : "FAIL"}]]
    }
    set report [::epcorner::report::headed [Report $rows $failures] $made]
    ::epcorner::spit [file join $build reports $scope constraints.md] $report
    puts -nonewline $report
    return [dict create failures $failures rows $rows]
}

# Return the tables of a constraint check that missed, one {cell key reason} a table
# A table is named once, with its first missed point; a search that failed is a miss too.
proc ::epcorner::checks::misses {rows} {
    set found {}
    foreach row $rows {
        lassign $row cell key label slew1 slew2 value direct error bound result
        if {$result eq "pass"} continue
        if {![string match FAIL* $result]} {::epcorner::fail "garbled check row: $row"}
        if {[dict exists $found "$cell $key"]} continue
        if {$result eq "FAIL"} {
            set reason "misses at unseen slews $slew1 and $slew2 ns ($label): table $value ns, direct $direct ns, error $error ps against $bound ps"
        } else {
            set reason "unseen point $label: [string range $result 6 end]"
        }
        dict set found "$cell $key" [list $cell $key $reason]
    }
    return [dict values $found]
}

# Return the search result with the greatest value among a table's states
# Any failed state fails the point, because its value could have been the greatest.
proc ::epcorner::checks::Greatest {results ids} {
    if {![llength $ids]} {::epcorner::fail "no search to judge"}
    set pairs {}
    foreach id $ids {
        if {![dict exists $results $id]} {return [dict create status fail reason "$id: no result"]}
        set record [dict get $results $id]
        if {[dict get $record status] ne "ok"} {return $record}
        lappend pairs [list $id [lindex [dict get $record values value] 0]]
    }
    return [dict get $results [lindex [::epcorner::tables::pick_worst $pairs] 0]]
}

# Format the constraint check as a short report
proc ::epcorner::checks::Report {rows failures} {
    variable constraint_pct
    variable constraint_ps
    set out {}
    lappend out "# Constraints at unseen slews" ""
    lappend out "Each library value is interpolated from the written table and compared with a direct search at the same slews. The bound is $constraint_pct % or $constraint_ps ps, whichever is larger." ""
    lappend out "| cell | table | point | constrained slew (ns) | related slew (ns) | library (ns) | direct (ns) | error (ps) | bound (ps) | result |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {lappend out [::epcorner::report::row $row]}
    lappend out "" "[llength $rows] points, $failures failed." ""
    return [join $out \n]
}

# Command line: check constraints and fail on any miss
proc ::epcorner::checks::constraints_command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci workers 0 build build spec spec}] options
    ::epcorner::cli::SpecFolder [dict get $options spec]
    set result [constraints [dict get $options build] [dict get $options scope] [dict get $options workers]]
    if {[dict get $result failures]} {
        ::epcorner::fail "[dict get $result failures] constraint points miss their bound"
    }
}

# Compare delays and slews at the spec's step with a step ten times smaller
# The smallest and largest slews are run at the least and greatest loads, on the clock
# arc of Q and the preset arc of Q_N.
proc ::epcorner::checks::step_study {build workers} {
    # Name the run before it starts
    set made [::epcorner::report::heading "bin/epcorner step-study"]
    lassign [::epcorner::cli::Load] criteria cells
    set cell [lindex [dict get $cells scopes ci] 0]
    set spec [dict get $cells cells $cell]
    set grids [::epcorner::plan::grids $criteria]
    set last [expr {[llength [dict get $grids slews]] - 1}]
    set heaviest [expr {[llength [dict get $grids loads]] - 1}]
    set measurements {}
    # Take the four corners of the delay grid
    foreach {i j} [list 0 0 $last $heaviest 0 $heaviest $last 0] {
        lappend measurements [::epcorner::plan::DelayClock $spec $criteria $grids Q $i $j]
        lappend measurements [::epcorner::plan::DelayClear $spec $criteria $grids Q_N c0d0 $i $j]
    }
    set fine $criteria
    dict set fine max_step [expr {[dict get $criteria max_step] / 10}]
    set coarse_folder [file join $build runs step.coarse]
    set fine_folder [file join $build runs step.fine]
    ::epcorner::say "step study: [llength $measurements] transients at [dict get $criteria max_step] s and at a tenth of it"
    set coarse [::epcorner::stages::Sessions [list [list step.coarse $coarse_folder $cell $measurements]] $criteria $workers]
    set finer [::epcorner::stages::Sessions [list [list step.fine $fine_folder $cell $measurements]] $fine $workers]

    set rows {}
    set worst_delay 0.0
    set worst_slew 0.0
    foreach measurement $measurements {
        set id [dict get $measurement id]
        foreach record [list [dict get $coarse step.coarse results $id] [dict get $finer step.fine results $id]] {
            if {[dict get $record status] ne "ok"} {::epcorner::fail "step study: $id: [dict get $record reason]"}
        }
        foreach event [dict get $measurement events] {
            set name [dict get $event name]
            lassign [dict get $coarse step.coarse results $id values $name] delay_coarse slew_coarse
            lassign [dict get $finer step.fine results $id values $name] delay_fine slew_fine
            set delay [expr {abs($delay_coarse - $delay_fine) * 1e12}]
            set slew [expr {abs($slew_coarse - $slew_fine) * 1e12}]
            set worst_delay [expr {max($worst_delay, $delay)}]
            set worst_slew [expr {max($worst_slew, $slew)}]
            lappend rows [list $id $name [format %.2f [expr {$delay_fine * 1e12}]] [format %.3f $delay] \
                [format %.2f [expr {$slew_fine * 1e12}]] [format %.3f $slew]]
        }
    }
    set limit [dict get $criteria step_limit_ps]
    set out [list "# Step study" "" \
        "Delays and slews at a maximum step of [expr {[dict get $criteria max_step] * 1e12}] ps, reltol [dict get $criteria reltol] and trtol [dict get $criteria trtol], against the same settings at a tenth of the step. A delay may move by at most $limit ps." "" \
        "| measurement | event | delay (ps) | delay change (ps) | slew (ps) | slew change (ps) |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {lappend out [::epcorner::report::row $row]}
    lappend out "" [format "Largest delay change %.3f ps, largest slew change %.3f ps." $worst_delay $worst_slew] ""
    set report [::epcorner::report::headed [join $out \n] $made]
    ::epcorner::spit [file join $build reports step_study.md] $report
    puts -nonewline $report
    return [dict create delay_ps $worst_delay slew_ps $worst_slew pass [expr {$worst_delay <= $limit}]]
}

# Command line: run the step study and fail when a delay moves too far
proc ::epcorner::checks::step_study_command {arguments} {
    lassign [::epcorner::cli::Options $arguments {workers 0 build build spec spec}] options
    ::epcorner::cli::SpecFolder [dict get $options spec]
    set result [step_study [dict get $options build] [dict get $options workers]]
    if {![dict get $result pass]} {
        ::epcorner::fail [format "step study: a delay moved by %.3f ps" [dict get $result delay_ps]]
    }
}

# Read the pending list: key -> reason
proc ::epcorner::checks::read_pending {path} {
    set rows {}
    set number 0
    foreach line [split [::epcorner::slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::epcorner::fail "$path line $number has no reason: $line"
        }
        if {[dict exists $rows $key]} {::epcorner::fail "$path lists $key twice"}
        dict set rows $key $reason
    }
    return $rows
}

# Return true for a key of an accuracy check, which may never stand on the list
proc ::epcorner::checks::accuracy_key {key} {
    return [regexp {^([^:]+:(arcs|reference)(:|$)|check:(constraints|paths|step|sigma))} $key]
}

# List the capacitance rows of signoff's arcs check on the pending list
proc ::epcorner::checks::capacitance_rows {rows} {
    return [lsearch -all -inline -regexp [dict keys $rows] {^[^:]+:arcs:[^:]+/capacitance/[^:]+$}]
}

# List the statistical-corner rows of signoff's liberty check on the pending list
proc ::epcorner::checks::corner_rows {rows} {
    return [lsearch -all -inline -regexp [dict keys $rows] {^[^:]+:liberty:stat3_(slow|fast)/present$}]
}

# Judge the pending list against the run: no accuracy check, every left-out arc listed
# standins lists the tool rows whose own stand-in ran and passed in this run. A
# statistical corner's row needs its stand-in as an accuracy check does. A left-out
# item is {cell key} of the nominal library, {cell key corner} of a statistical one,
# {cell key montecarlo} of an arc whose samples missed a check, or {cell key lvf} of a
# sigma table left out off its grid.
proc ::epcorner::checks::pending {rows left_out standins} {
    set problems {}
    set corners [corner_rows $rows]
    dict for {key reason} $rows {
        if {![accuracy_key $key] && $key ni $corners} continue
        if {[string match tool:* $reason] && $key in $standins} continue
        if {$key in $corners} {
            lappend problems "no stand-in ran and passed in this run for $key"
        } else {
            lappend problems "accuracy check on the pending list: $key"
        }
    }
    foreach item $left_out {
        if {[llength $item] ni {2 3}} {::epcorner::fail "garbled left-out item '$item'"}
        lassign $item cell key corner
        if {$corner ni {"" montecarlo lvf} && ![dict exists [::epcorner::corners::sides] $corner]} {
            ::epcorner::fail "left-out item of $cell $key names no statistical corner: '$corner'"
        }
        set row "arc:$cell/$key[expr {$corner eq "" ? "" : "@$corner"}]"
        if {![dict exists $rows $row]} {lappend problems "left out of the library but not listed: $row"}
    }
    return $problems
}

# Command line: print the pending list and fail when it breaks a rule
# --capacitance 1 says that the capacitance check and the gated register passed in
# this run, so the capacitance rows of signoff's arcs check stand in. --corners 1 says
# that the corner check and the timed paths at both corners passed, so the rows of the
# statistical corners stand in.
proc ::epcorner::checks::pending_command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci build build standins {} capacitance 0 corners 0}] options
    dict with options {}
    set path [file join $::epcorner::top signoff pending]
    set rows [read_pending $path]
    ::epcorner::say "signoff/pending: [dict size $rows] rows"
    dict for {key reason} $rows {::epcorner::say "  $key  $reason"}
    set left_path [file join $build reports $scope left_out.txt]
    if {![file exists $left_path]} {::epcorner::fail "no left-out list: $left_path"}
    set left_out {}
    foreach line [split [::epcorner::slurp $left_path] \n] {
        if {[regexp {^(\S+) (\S+)} $line -> cell key]} {lappend left_out [list $cell $key]}
    }
    lassign [::epcorner::cli::Load] criteria cells
    set corner_cells [::epcorner::spec::sample $cells $scope corners]
    if {[llength $corner_cells]} {
        foreach corner [dict keys [::epcorner::corners::sides]] {
            foreach item [::epcorner::corners::left_out_misses $build $scope $corner $corner_cells] {
                lappend left_out [lrange $item 0 2]
            }
        }
    }
    set sample_cells [::epcorner::spec::sample $cells $scope montecarlo]
    if {[llength $sample_cells]} {
        foreach item [::epcorner::montecarlo::read_misses $build $scope $sample_cells] {
            lappend left_out [list {*}[lrange $item 0 1] montecarlo]
        }
        foreach item [::epcorner::lvf::read_misses $build $scope $sample_cells] {
            lappend left_out [list {*}[lrange $item 0 1] lvf]
        }
    }
    if {$capacitance} {lappend standins {*}[capacitance_rows $rows]}
    if {$corners} {lappend standins {*}[corner_rows $rows]}
    set problems [pending $rows $left_out $standins]
    foreach problem $problems {::epcorner::say "  $problem"}
    if {[llength $problems]} {::epcorner::fail "signoff/pending breaks [llength $problems] rules"}
}

# Simulate the centre of every interval of every delay and slew table and compare it
# with bilinear interpolation of the written table; this is how the index points are chosen
# A table with more than one side state is simulated in each, and the greatest compared.
proc ::epcorner::checks::grid_study {build scope workers} {
    # Name the run before it starts
    set made [::epcorner::report::heading "bin/epcorner grid-study --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    set corner [dict get $criteria corner]
    set library [::epcorner::liberty::read [file join $build liberty $scope $corner.lib]]
    set grids [::epcorner::plan::grids $criteria]
    set sessions {}
    set points {}
    foreach cell [dict get $cells scopes $scope] {
        set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
        set spec [dict get $cells cells $cell]
        set measurements {}
        dict for {key info} [dict get $plan tables] {
            set arc [dict get $info arc]
            set type [dict get $arc type]
            if {![::epcorner::plan::is_delay $type]} continue
            if {![dict exists $library $cell $key]} {::epcorner::fail "grid study: $cell $key is not in the library"}
            set index1 [dict get $info index1]
            set index2 [dict get $info index2]
            for {set i 0} {$i < [llength $index1] - 1} {incr i} {
                for {set j 0} {$j < [llength $index2] - 1} {incr j} {
                    set slew [expr {([lindex $index1 $i] + [lindex $index1 $i+1]) / 2}]
                    set load [expr {([lindex $index2 $j] + [lindex $index2 $j+1]) / 2}]

                    # Simulate the centre in every state the table was built in
                    set events {}
                    foreach state [dict get $info state] {
                        lassign [::epcorner::plan::delay_at $spec $criteria $grids $arc [dict get $info table] \
                            $state $slew $load centre.$i.$j] measurement field
                        lappend measurements $measurement
                        lappend events [dict get $measurement id] [lindex [split $field .] 0]
                    }
                    lappend points [list $cell $key $i $j $slew $load $events \
                        [expr {[string match cell_* [dict get $info table]] ? 0 : 1}]]
                }
            }
        }
        set unique {}
        foreach measurement $measurements {dict set unique [dict get $measurement id] $measurement}
        lappend sessions [list $cell.centres [file join $build runs $scope $cell.centres] $cell [dict values $unique]]
    }
    ::epcorner::say "grid study: [llength $points] table centres"
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers]

    # Compare and keep the worst interval of each table
    set rows {}
    set failures 0
    foreach point $points {
        lassign $point cell key i j slew load events column

        # Take the greatest state; a failed state stops the study
        set values {}
        foreach {id event} $events {
            set record [dict get $parsed $cell.centres results $id]
            if {[dict get $record status] ne "ok"} {::epcorner::fail "grid study: $id: [dict get $record reason]"}
            lappend values [list $id [lindex [dict get $record values $event] $column]]
        }
        set direct [expr {[lindex [::epcorner::tables::pick_worst $values] 1] * 1e9}]
        set table [dict get $library $cell $key]
        set value [::epcorner::interp::bilinear [dict get $table index1] [dict get $table index2] [dict get $table rows] $slew $load]
        lassign [judge $value $direct 5.0 2.0] pass error_ps bound_ps
        if {!$pass} {incr failures}
        lappend rows [list $cell $key $i $j [format %.4f $slew] [format %.4f $load] [format %.5f $value] \
            [format %.5f $direct] [format %.2f $error_ps] [format %.2f $bound_ps] [expr {$pass ? "pass" : "FAIL"}]]
    }
    set out [list "# Delay and slew tables between grid points" "" \
        "The centre of every interval of every delay and slew table is simulated and compared with bilinear interpolation of the written table, against 5 % or 2 ps." "" \
        "| cell | table | i | j | slew (ns) | load (pF) | table (ns) | direct (ns) | error (ps) | bound (ps) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row [lsort -index 8 -real -decreasing $rows] {lappend out [::epcorner::report::row $row]}
    lappend out "" "[llength $rows] centres, $failures over the bound." ""
    ::epcorner::spit [file join $build reports $scope grid_study.md] \
        [::epcorner::report::headed [join $out \n] $made]
    ::epcorner::say "grid study: $failures of [llength $rows] centres over the bound"
    return [dict create failures $failures rows $rows]
}
