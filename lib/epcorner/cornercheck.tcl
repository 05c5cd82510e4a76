# Corner tables against a second simulation

namespace eval ::epcorner::cornercheck {
    # Delays and slews: 5 % or 2 ps; constraints: 5 % or 3 ps, whichever is larger
    variable bounds {delay {5.0 2.0} constraint {5.0 3.0}}
}

# Return the two points a table is checked at: {label slew1 slew2}
# The grid point is the table's last, where a corner departs most from the linear
# prediction. The other lies in the last interval of the first axis and in the interval
# above the reference point on the second, so it is off the grid on both.
proc ::epcorner::cornercheck::points {index1 index2} {
    if {[llength $index1] < 2} {::epcorner::fail "a table needs two points on its first axis: {$index1}"}
    set between1 [expr {([lindex $index1 end-1] + [lindex $index1 end]) / 2.0}]
    if {![llength $index2]} {
        return [list [list grid [lindex $index1 end] {}] [list between $between1 {}]]
    }
    if {[llength $index2] < 2} {::epcorner::fail "a table needs two points on its second axis: {$index2}"}
    set m [::epcorner::plan::middle $index2]
    if {$m + 1 >= [llength $index2]} {set m [expr {[llength $index2] - 2}]}
    set between2 [expr {([lindex $index2 $m] + [lindex $index2 $m+1]) / 2.0}]
    return [list [list grid [lindex $index1 end] [lindex $index2 end]] [list between $between1 $between2]]
}

# Return the table point "I,J" nearest to a pair of axis values, the lower on a tie
proc ::epcorner::cornercheck::nearest {index1 index2 slew1 slew2} {
    set result {}
    foreach axis [list $index1 $index2] value [list $slew1 $slew2] {
        if {![llength $axis]} {lappend result 0; continue}
        set best 0
        for {set k 1} {$k < [llength $axis]} {incr k} {
            if {abs([lindex $axis $k] - $value) < abs([lindex $axis $best] - $value)} {set best $k}
        }
        lappend result $best
    }
    return [join $result ,]
}

# Return the bound class of a table: delay or constraint
proc ::epcorner::cornercheck::kind {type} {
    return [expr {[::epcorner::plan::is_delay $type] ? "delay" : "constraint"}]
}

# Judge a library value against its direct run, both in ns
# Returns {pass error_ps bound_ps}.
proc ::epcorner::cornercheck::judge {kind library direct} {
    variable bounds
    if {![dict exists $bounds $kind]} {::epcorner::fail "no bound for a $kind table"}
    lassign [dict get $bounds $kind] pct floor
    return [::epcorner::checks::judge $library $direct $pct $floor]
}

# Build the direct runs of one cell at one corner
# Every table of the written corner library is run at its two points, each with the
# vector of the table point nearest to it, in every side state it was built in. vectors
# is key -> "I,J" -> vector. Returns {measurements LIST points LIST}, a point being
# {key label slew1 slew2 kind ids field}.
proc ::epcorner::cornercheck::session {cell spec plan criteria library nominal vectors {left_out {}}} {
    set grids [::epcorner::plan::grids $criteria]
    set floor [dict get $criteria margin_corner]
    set share [dict get $criteria margin_corner_share]
    set measurements {}
    set points {}
    set number 0
    dict for {key info} [dict get $plan tables] {
        if {![dict exists $library $key]} {
            if {[dict exists $left_out $key]} continue
            ::epcorner::fail "$cell: the corner library has no table $key, and the corner did not leave it out"
        }
        if {![dict exists $vectors $key]} {::epcorner::fail "$cell: no vector for $key"}
        incr number
        set arc [dict get $info arc]
        set type [dict get $arc type]
        set kind [kind $type]
        foreach point [points [dict get $info index1] [dict get $info index2]] {
            lassign $point label slew1 slew2

            # Run the point with the vector of the nearest table point
            set near [nearest [dict get $info index1] [dict get $info index2] $slew1 $slew2]
            if {![dict exists $vectors $key $near]} {::epcorner::fail "$cell: no vector for $key at ($near)"}
            lappend measurements [dict create kind shift id shift.$number.$label vector [dict get $vectors $key $near]]
            set ids {}
            set field value
            foreach state [dict get $info state] {
                if {$kind eq "delay"} {
                    lassign [::epcorner::plan::delay_at $spec $criteria $grids $arc [dict get $info table] $state \
                        $slew1 $slew2 check.$label] measurement field
                } else {
                    set second [expr {$type eq "min_pulse_width" ? $slew1 : $slew2}]
                    set measurement [::epcorner::plan::SearchAt $spec $criteria $grids $arc [dict get $info table] \
                        $state $slew1 $second check.$label]

                    # Start from the library's own value
                    set expected [::epcorner::interp::at [dict get $library $key] $slew1 $slew2]
                    set move [expr {$expected - [::epcorner::interp::at [dict get $nominal $key] $slew1 $slew2]}]
                    dict set measurement prediction [expr {$expected * 1e-9}]
                    dict set measurement margin [expr {max($floor, $share * abs($move) * 1e-9)}]
                }
                dict set measurement id "[dict get $measurement id]@$number"
                lappend measurements $measurement
                lappend ids [dict get $measurement id] $field
            }
            lappend points [list $key $label $slew1 $slew2 $kind $ids]
        }
    }
    return [dict create measurements $measurements points $points]
}

# Return a point's direct value in ns: the greatest over its states, or a failure
proc ::epcorner::cornercheck::Direct {results plan_measurements ids criteria} {
    if {[catch {::epcorner::tables::Entry $results $plan_measurements $ids $criteria} value]} {
        return [list fail [string map {{epcorner: } {}} $value]]
    }
    return [list ok [expr {$value * 1e9}]]
}

# Re-simulate every table of both corners of a scope and compare with the libraries
# Returns {failures N rows LIST misses LIST}, a miss being {cell key corner reason}.
proc ::epcorner::cornercheck::run {build scope workers} {
    set made [::epcorner::report::heading "bin/epcorner corner-check --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    set names [::epcorner::spec::sample $cells $scope corners]
    set tt_path [file join $build liberty $scope [dict get $criteria corner].lib]
    if {![file exists $tt_path]} {::epcorner::fail "no nominal library: $tt_path"}
    set nominal [::epcorner::liberty::read $tt_path]

    # Plan one session a cell and corner
    set sessions {}
    set plans {}
    set libraries {}
    foreach corner [dict keys [::epcorner::corners::sides]] {
        set path [file join $build liberty $scope $corner.lib]
        if {![file exists $path]} {::epcorner::fail "no $corner library: $path"}
        dict set libraries $corner [::epcorner::liberty::read $path]
        set vector_path [file join [::epcorner::corners::folder $build $scope $corner] vectors.csv]
        set vectors [::epcorner::corners::read_vectors $vector_path [::epcorner::corners::expected $build $scope $names]]
        set left_out [::epcorner::corners::read_left_out [file join [::epcorner::corners::folder $build $scope $corner] left_out.txt] $names]
        foreach cell $names {
            if {[dict exists $left_out $cell cell]} continue
            if {![dict exists $libraries $corner $cell]} {::epcorner::fail "$path holds no $cell"}
            lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan
            set built [session $cell [dict get $cells cells $cell] $plan $criteria [dict get $libraries $corner $cell] \
                [dict get $nominal $cell] [dict get $vectors $cell] [dict get $left_out $cell]]

            # Pass over a cell whose every table this corner left out and listed
            if {![llength [dict get $built points]]} {
                ::epcorner::say "corner check: $cell holds no table at $corner, every one left out"
                continue
            }
            dict set plans $cell.$corner $built
            lappend sessions [list $cell.$corner.check [file join $build runs $scope $corner $cell.check] $cell \
                [dict get $built measurements]]
        }
    }
    if {![llength $sessions]} {::epcorner::fail "corner check: no corner library of scope $scope holds a table"}
    ::epcorner::say "corner check: [llength $sessions] sessions"
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers "corner check $scope"]

    # Compare every point with the interpolated library
    set rows {}
    set misses {}
    set failures 0
    foreach session $sessions {
        lassign [split [lindex $session 0] .] cell corner
        set built [dict get $plans $cell.$corner]
        set by_id {}
        foreach measurement [dict get $built measurements] {dict set by_id [dict get $measurement id] $measurement}
        set results [dict get $parsed [lindex $session 0] results]
        foreach point [dict get $built points] {
            lassign $point key label slew1 slew2 kind ids
            set table [dict get $libraries $corner $cell $key]
            set library [::epcorner::interp::at $table $slew1 $slew2]
            set line [list $cell $corner $key $label [format %.5g $slew1] [expr {$slew2 eq "" ? "-" : [format %.5g $slew2]}] \
                [format %.5f $library]]
            lassign [Direct $results $by_id $ids $criteria] status direct
            if {$status ne "ok"} {
                lappend rows [concat $line - - - "FAIL: $direct"]
                lappend misses [list $cell $key $corner "stand-in point $label: $direct"]
                incr failures
                continue
            }
            lassign [judge $kind $library $direct] pass error_ps bound_ps
            if {!$pass} {
                incr failures
                lappend misses [list $cell $key $corner [format "stand-in point %s: library %.5f ns, direct %.5f ns, error %.2f ps against %.2f ps" \
                    $label $library $direct $error_ps $bound_ps]]
            }
            lappend rows [concat $line [format %.5f $direct] [format %.2f $error_ps] [format %.2f $bound_ps] \
                [expr {$pass ? "pass" : "FAIL"}]]
        }
    }

    # Write the report
    set lines [list "# Statistical corners against a second simulation" "" \
        "Every table of both corner libraries is simulated again, in a session apart from the one that wrote it, at its last grid point (grid) and at a point off the grid on both axes (between), in the last interval of the first axis and in the interval above the reference point of the second. Each point runs with the vector of the table point nearest to it, because the points of a corner table have their own vectors. The library value is interpolated as in the nominal checks. Delays and slews must agree within 5 % or 2 ps, constraints within 5 % or 3 ps, whichever is larger." "" \
        "| cell | corner | table | point | slew or index 1 | index 2 | library (ns) | direct (ns) | error (ps) | bound (ps) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {lappend lines [::epcorner::report::row $row]}
    lappend lines "" "[llength $rows] points, $failures failed." ""
    set report [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::spit [file join $build reports $scope corner_check.md] $report
    puts -nonewline $report
    return [dict create failures $failures rows $rows misses $misses]
}

# Command line: check both corners and fail on any miss
proc ::epcorner::cornercheck::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci workers 0 build build spec spec}] options
    ::epcorner::cli::SpecFolder [dict get $options spec]
    set result [run [dict get $options build] [dict get $options scope] [dict get $options workers]]
    if {[dict get $result failures]} {
        ::epcorner::fail "corner check: [dict get $result failures] points miss their bound"
    }
    return $result
}

# Hold a corner delay to a hand-written second simulation, both in ns
# Returns {pass error_ps}.
proc ::epcorner::cornercheck::hand_judge {library hand bound_ps} {
    foreach value [list $library $hand $bound_ps] {
        if {![::epcorner::is_number $value]} {::epcorner::fail "hand check: not a number: '$value'"}
    }
    set error_ps [expr {($library - $hand) * 1000.0}]
    return [list [expr {abs($error_ps) <= $bound_ps * (1 + 1e-9)}] $error_ps]
}

# Read the hand deck's delay and the Q level at its end from the ngspice output
proc ::epcorner::cornercheck::hand_value {text} {
    set found [regexp -all -inline -line {^@EPC hand (\S+) (\S+)$} $text]
    if {[llength $found] != 3} {::epcorner::fail "hand check: ngspice printed [expr {[llength $found] / 3}] hand lines, not one"}
    lassign $found - delay level
    foreach value [list $delay $level] {
        if {![::epcorner::is_number $value]} {::epcorner::fail "hand check: ngspice printed '$value' where a number belongs"}
    }
    return [list $delay $level]
}

# Read a .param value of the hand deck in the unit its suffix names
proc ::epcorner::cornercheck::Param {text name} {
    if {![regexp -line "^\\.param .*\\m$name=(\[0-9.eE+-\]+)(\[np\])\\M" $text -> value unit]} {
        ::epcorner::fail "hand deck sets no $name in ns or pF"
    }
    return $value
}

# Run the hand-written deck on the netlist that bin/epcorner deck writes for a variant file
# The deck must sit at the reference point of the delay tables, and Q must end at the
# supply. Returns {delay_ns slew_ns load_pF}.
proc ::epcorner::cornercheck::hand_run {build cell variant criteria} {
    if {![file exists $variant]} {::epcorner::fail "hand check: no variant file $variant"}

    # Confirm the hand deck sits at the reference point
    set deck [::epcorner::slurp [file join $::epcorner::top templates hand_delay.sp]]
    set grids [::epcorner::plan::grids $criteria]
    set slew [lindex [dict get $grids slews] [::epcorner::plan::middle [dict get $grids slews]]]
    set load [lindex [dict get $grids loads] [::epcorner::plan::middle [dict get $grids loads]]]
    if {[Param $deck slew] != $slew || [Param $deck load] != $load} {
        ::epcorner::fail "hand check: the deck runs [Param $deck slew] ns and [Param $deck load] pF, the reference point is $slew ns and $load pF"
    }

    # Write the netlist with bin/epcorner deck and run the hand deck beside it
    set label [file rootname [file tail $variant]]
    exec -ignorestderr [file join $::epcorner::top bin epcorner] deck $cell --variant $variant --build $build --spec [::epcorner::cli::Folder]
    set folder [file join $build runs deck $cell.$label]
    if {![file exists [file join $folder cell.sp]]} {::epcorner::fail "hand check: bin/epcorner deck wrote no $folder/cell.sp"}
    ::epcorner::spit [file join $folder hand.sp] $deck
    set environment [::epcorner::kit::ngspice_env]
    set command [list env {*}[lmap {key value} $environment {string cat $key = $value}] ngspice -b hand.sp]
    if {[catch {exec -ignorestderr sh -c "cd [list $folder] && [join $command] 2>&1"} output]} {
        ::epcorner::fail "hand check: ngspice failed: [string range $output 0 400]"
    }
    ::epcorner::spit [file join $folder hand.log] $output
    lassign [hand_value $output] delay level
    if {abs($level - [dict get $criteria vdd]) > [dict get $criteria settled_band] * [dict get $criteria vdd]} {
        ::epcorner::fail "hand check: Q ended at $level V, not at the supply"
    }
    return [list [expr {$delay * 1e9}] $slew $load]
}

# Check CLK to Q cell_rise of sg13g2_dfrbp_1 at its reference point on the slow corner
# against the hand-written deck, on the netlist that bin/epcorner deck writes for the
# arc's own variant file
proc ::epcorner::cornercheck::hand {build scope} {
    set made [::epcorner::report::heading "bin/epcorner corner-hand --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    set cell sg13g2_dfrbp_1
    set arc Q|CLK|rising_edge|cell_rise
    set corner stat3_slow
    set bound_ps 0.1
    set variant [file join [::epcorner::corners::folder $build $scope $corner] variants $cell [::epcorner::corners::variant_name $arc]]
    lassign [hand_run $build $cell $variant $criteria] hand slew load

    # Compare with the corner run's table at the reference point, printed as the library prints it
    # The corner's own table is taken, because a check may have left it out of the library.
    set plan [::epcorner::read_variable [file join $build plan $scope $cell.$corner.tcl] plan]
    set results [::epcorner::read_variable [file join $build results $scope $cell.$corner.tcl] results]
    set table [dict get [::epcorner::tables::assemble $plan $results $criteria] $arc]
    if {[dict get $table status] ne "ok"} {::epcorner::fail "hand check: the $corner run has no $cell $arc: [dict get $table reason]"}
    set info [dict get $plan tables $arc]
    set i [::epcorner::plan::middle [dict get $info index1]]
    set j [::epcorner::plan::middle [dict get $info index2]]
    set value [::epcorner::corners::Printed [lindex [dict get $table rows] $i $j]]
    set library [::epcorner::liberty::read [file join $build liberty $scope $corner.lib]]
    set written [expr {[dict exists $library $cell $arc] ? "is written in the library" : "is left out of the library and stands on signoff/pending"}]
    return [hand_report [file join $build reports $scope corner_hand.md] "A corner delay against a hand-written deck" \
        "The hand-written deck templates/hand_delay.sp runs one CLK to Q rising edge of $cell at its reference point ($slew ns, $load pF) on the netlist that bin/epcorner deck writes for the variant file $variant. The corner value is the $corner run's table $arc at that point, printed as the library prints it, which $written. The two must agree within $bound_ps ps." \
        corner $value %.5f $hand $bound_ps $made]
}

# Write the report of a hand check, print it, and fail when the value misses the deck
# label names the checked value in the table and in the failure; value_format prints it.
proc ::epcorner::cornercheck::hand_report {path title text label value value_format hand bound_ps made} {
    lassign [hand_judge $value $hand $bound_ps] pass error_ps
    set lines [list "# $title" "" $text "" \
        "| $label (ns) | hand deck (ns) | difference (ps) | bound (ps) | result |" "|---|---|---|---|---|" \
        [::epcorner::report::row [list [format $value_format $value] [format %.6f $hand] [format %+.3f $error_ps] $bound_ps [expr {$pass ? "pass" : "FAIL"}]]] ""]
    set report [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::spit $path $report
    puts -nonewline $report
    if {!$pass} {::epcorner::fail "hand check: the $label misses the hand deck by [format %.3f $error_ps] ps"}
    return $error_ps
}
