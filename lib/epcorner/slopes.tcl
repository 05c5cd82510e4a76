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

# Return the reference point of a table, "I.J": the middle of each axis
# A table without a second axis has the single index 0 there.
proc ::epcorner::slopes::reference_point {info} {
    set index2 [dict get $info index2]
    return "[::epcorner::plan::middle [dict get $info index1]].[expr {[llength $index2] ? [::epcorner::plan::middle $index2] : 0}]"
}

# Return the points of a table's slope grid, "I.J" each: both ends and the middle of
# each axis, the reference point first
proc ::epcorner::slopes::grid_points {info} {
    set index1 [dict get $info index1]
    set index2 [dict get $info index2]
    if {[llength $index1] < 3} {::epcorner::fail "a slope grid needs an axis of 3 points or more, this one has [llength $index1]"}
    if {[llength $index2] && [llength $index2] < 3} {::epcorner::fail "a slope grid needs an axis of 3 points or more, this one has [llength $index2]"}
    set reference [reference_point $info]
    set points [list $reference]
    foreach i [list 0 [::epcorner::plan::middle $index1] [expr {[llength $index1] - 1}]] {
        set second [expr {[llength $index2] ? [list 0 [::epcorner::plan::middle $index2] [expr {[llength $index2] - 1}]] : {0}}]
        foreach j $second {
            if {"$i.$j" ni $points} {lappend points $i.$j}
        }
    }
    return $points
}

# Return what a cell's sensitivity rows must hold: {arcs LIST transistors LIST points
# ARC -> {reference P grid LIST}}
proc ::epcorner::slopes::cell_expected {build scope cell} {
    set nominal [::epcorner::read_variable [file join $build reports $scope $cell.reference_values.tcl] nominal]
    set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
    set transistors [lmap device [dict get [::epcorner::kit::subckt $cell] devices] {dict get $device name}]
    set points {}
    foreach arc [dict keys $nominal] {
        if {![dict exists $plan tables $arc]} {::epcorner::fail "$cell has a reference value for $arc, which its plan lacks"}
        set info [dict get $plan tables $arc]
        dict set points $arc [dict create reference [reference_point $info] grid [grid_points $info]]
    }
    return [dict create arcs [dict keys $nominal] transistors $transistors points $points]
}

# Read a scope's sensitivity table at every point and the nominal values at the
# reference points
proc ::epcorner::slopes::load_grid {build scope cells} {
    set expected [expected $build $scope $cells]
    set rows [::epcorner::sensitivity::read_csv [file join $build reports $scope sensitivities.csv] $expected]
    set nominal {}
    foreach cell [dict keys $expected] {
        dict set nominal $cell [::epcorner::read_variable [file join $build reports $scope $cell.reference_values.tcl] nominal]
    }
    return [list $rows $nominal]
}

# Read a scope's sensitivity table at the reference points and the nominal values there
proc ::epcorner::slopes::load {build scope cells} {
    lassign [load_grid $build $scope $cells] rows nominal
    return [list [::epcorner::sensitivity::reference_rows $rows] $nominal]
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
    lassign [load_grid $build $scope $cells] grid_rows
    set over {}
    dict for {cell arcs} $summary {
        set path [file join $build reports $scope sensitivities.$cell.md]
        ::epcorner::sensitivity::report $path $cell $arcs [lsearch -all -inline -index 0 $opposite $cell] $made

        # Add the noise of the slopes and the slopes on the whole grid
        set computed [::epcorner::corners::cell_slopes $build $scope $cell $grid_rows $criteria]
        lassign [grid_section $cell $computed $grid_rows $criteria] lines cell_over
        lappend over {*}$cell_over
        ::epcorner::spit $path "[::epcorner::slurp $path]\n[join $lines \n]\n"
        lappend paths $path
        ::epcorner::say "sensitivities: wrote $path"
    }
    foreach item $over {::epcorner::say "sensitivities: noise over the limit: $item"}
    if {[llength $over]} {
        ::epcorner::fail "[llength $over] noise figures exceed noise_limit_ps [dict get $criteria noise_limit_ps] ps"
    }
    return $paths
}

# Return the report section on noise and slopes on the grid of one cell: {lines over}
# computed is corners::cell_slopes of the cell; over lists the noise figures above the
# spec's limit, "class position noise" each.
proc ::epcorner::slopes::grid_section {cell computed rows criteria} {
    set factor [dict get $criteria noise_factor]
    set limit [dict get $criteria noise_limit_ps]
    set lines [list "## Noise of the slopes" ""]
    set over {}
    set noise [dict get $computed noise]
    if {![dict size $noise]} {
        lappend lines "The spec names no noise transistors for $cell, so its slopes have no noise floor and every slope counts, however small."
    } else {
        lappend lines "The noise transistors of the cell (spec/cells.tcl) were run again at [::epcorner::num [dict get $criteria noise_step_share]] of the maximum step. The noise is the root mean square of the difference of their slope times sigma between the two steps, over the tables of one table word at one position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis). A slope within [::epcorner::num $factor] times that noise is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction. The spec's limit on the noise is [::epcorner::num $limit] ps." "" \
            "| table | position | slopes compared | noise (ps) | floor (ps) | within the limit |" "|---|---|---|---|---|---|"
        foreach class [lsort [dict keys $noise]] {
            foreach position [lsort [dict keys [dict get $noise $class]]] {
                set figure [dict get $noise $class $position]
                set ps [expr {[dict get $figure noise] * 1000}]
                set pass [expr {$ps <= $limit}]
                if {!$pass} {lappend over "$cell $class $position [format %.4f $ps]"}
                lappend lines [::epcorner::report::row [list $class $position [dict get $figure count] [format %.4f $ps] \
                    [format %.4f [expr {$factor * $ps}]] [expr {$pass ? "yes" : "NO"}]]]
            }
        }
    }

    # Name every slope inside the floor at each point that has slopes of its own
    lappend lines "" "## Slopes on the grid" "" \
        "Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names." "" \
        "| arc | point | source | linear sum (ps) | slopes inside the floor |" "|---|---|---|---|---|"
    set linear [::epcorner::corners::linear [dict get $computed slopes]]
    dict for {key points} [dict get $computed slopes] {
        foreach point [lsort -dictionary [dict keys $points]] {
            set transistors [dict get $points $point]
            set source [dict get [lindex [dict values $transistors] 0] source]
            set measured [lsearch -all -inline -exact [lmap {name entry} $transistors {dict get $entry source}] between]
            if {$source eq "interpolated" && ![llength $measured]} continue
            set inside {}
            dict for {transistor entry} $transistors {
                if {[::epcorner::corners::sign_of $entry] eq "noise"} {lappend inside $transistor}
            }
            if {$source eq "interpolated"} {set source "between ([llength $measured] measured)"}
            lappend lines [::epcorner::report::row [list $key ($point) $source \
                [format %.3f [expr {[dict get $linear $key $point] * 1000}]] [expr {[llength $inside] ? [join $inside {, }] : "none"}]]]
        }
    }
    return [list $lines $over]
}

# Return the noise class of an arc key: its table word
# Rising and falling edges have noise of their own (on CLK to Q of sg13g2_dfrbp_1 the
# rising transition's noise was about three times the falling one's), so each table word
# is a class of its own.
proc ::epcorner::slopes::kind {arc} {
    set table [lindex [split $arc |] end]
    if {$table ni {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}} {
        ::epcorner::fail "arc key '$arc' has no table word of a known class"
    }
    return $table
}

# Return the slope-grid position of a point "I.J" of a table: "A.B", each 0, 1 or 2
proc ::epcorner::slopes::position {info point} {
    lassign [split $point .] i j
    set index1 [dict get $info index1]
    set index2 [dict get $info index2]
    set a [lsearch -exact [list 0 [::epcorner::plan::middle $index1] [expr {[llength $index1] - 1}]] $i]
    set b [expr {[llength $index2] ? [lsearch -exact [list 0 [::epcorner::plan::middle $index2] [expr {[llength $index2] - 1}]] $j] : ($j == 0 ? 0 : -1)}]
    if {$a < 0 || $b < 0} {::epcorner::fail "point $point is not on the slope grid of [dict get $info arc pin]|[dict get $info arc related]"}
    return $a.$b
}

# Measure the noise of a cell's slopes from its noise transistors at two maximum steps
# coarse are the rows of the noise transistors at the stage's maximum step and fine the
# same rows at the finer step, on the slope grid; plan is the cell's nominal plan. The
# noise of a class at a slope-grid position is the root mean square of the difference of
# slope times sigma between the two steps, over the noise transistors and the tables of
# that class. Returns class -> position -> {noise NS count N}; a cell without noise
# transistors gets nothing, and its slopes no floor.
proc ::epcorner::slopes::noise {coarse fine plan} {
    if {[llength $coarse] != [llength $fine]} {
        ::epcorner::fail "noise: [llength $coarse] rows at the stage's step against [llength $fine] at the finer step"
    }
    set values {}
    foreach row $fine {
        dict set values [dict get $row arc] [dict get $row point] [dict get $row transistor] \
            [expr {[dict get $row slope] * [dict get $row sigma]}]
    }
    set squares {}
    foreach row $coarse {
        set arc [dict get $row arc]
        set point [dict get $row point]
        set transistor [dict get $row transistor]
        if {![dict exists $values $arc $point $transistor]} {
            ::epcorner::fail "noise: $transistor has no row at the finer step on $arc at $point"
        }
        if {![dict exists $plan tables $arc]} {::epcorner::fail "noise: the plan has no table $arc"}
        set difference [expr {[dict get $row slope] * [dict get $row sigma] - [dict get $values $arc $point $transistor]}]
        dict lappend squares "[kind $arc] [position [dict get $plan tables $arc] $point]" [expr {$difference * $difference}]
    }
    set result {}
    dict for {where list} $squares {
        lassign $where class position
        set sum 0.0
        foreach value $list {set sum [expr {$sum + $value}]}
        dict set result $class $position [dict create noise [expr {sqrt($sum / [llength $list])}] count [llength $list]]
    }
    return $result
}

# Return the floor of a class at a slope-grid position, in ns: factor times its noise
# A cell without noise figures has a floor of zero; a class or position missing from
# figures that exist fails, because its slopes could not be told from noise.
proc ::epcorner::slopes::floor {noise class position factor} {
    if {![dict size $noise]} {return 0.0}
    if {![dict exists $noise $class $position noise]} {::epcorner::fail "no noise figure for $class tables at slope-grid position $position"}
    return [expr {$factor * [dict get $noise $class $position noise]}]
}

# Return the two slope-grid indices around index k of an axis and the weight of the upper
# one, interpolating in the axis values: {lower upper weight}
proc ::epcorner::slopes::Bracket {axis k} {
    if {![llength $axis]} {return {0 0 0.0}}
    set grid [list 0 [::epcorner::plan::middle $axis] [expr {[llength $axis] - 1}]]
    if {$k < 0 || $k >= [llength $axis]} {::epcorner::fail "index $k is off the axis {$axis}"}
    if {$k in $grid} {return [list $k $k 0.0]}
    set lower [expr {$k < [lindex $grid 1] ? 0 : [lindex $grid 1]}]
    set upper [expr {$k < [lindex $grid 1] ? [lindex $grid 1] : [lindex $grid 2]}]
    set weight [expr {double([lindex $axis $k] - [lindex $axis $lower]) / ([lindex $axis $upper] - [lindex $axis $lower])}]
    return [list $lower $upper $weight]
}

# Return the slope times sigma of every transistor at every point of one table, in ns
# rows are the table's rows at every point (grid and between), info its plan entry,
# noise the cell's noise figures and factor the floor's multiple of the noise. A point of
# the slope grid takes its own rows, a point with a row measured there takes that row,
# and any other point interpolates bilinearly between the slope-grid points around it.
# A transistor is marked to measure at such a point where the slope-grid values around it
# that lie outside their floors take both signs, or where its interpolated value falls
# inside the floor while those values all lie outside theirs. Returns "I,J" -> transistor
# -> {value NS floor NS source grid|between|interpolated measure 0|1}.
proc ::epcorner::slopes::at_points {rows info noise factor} {
    set arc [dict get $info arc]
    set key [join [list [dict get $arc pin] [dict get $arc related] [dict get $arc type] [dict get $info table]] |]
    set class [kind $key]
    set own {}
    foreach row $rows {
        set value [expr {[dict get $row slope] * [dict get $row sigma]}]
        dict set own [dict get $row point] [dict get $row transistor] $value
    }
    set index1 [dict get $info index1]
    set index2 [dict get $info index2]
    set reference [reference_point $info]
    if {![dict exists $own $reference]} {::epcorner::fail "$key has no slopes at its reference point $reference"}
    set transistors [dict keys [dict get $own $reference]]
    set result {}
    for {set i 0} {$i < [llength $index1]} {incr i} {
        for {set j 0} {$j < max(1, [llength $index2])} {incr j} {
            lassign [Bracket $index1 $i] i0 i1 u
            lassign [Bracket $index2 $j] j0 j1 v
            set corners [list [list $i0 $j0 [expr {(1 - $u) * (1 - $v)}]] [list $i1 $j0 [expr {$u * (1 - $v)}]] \
                [list $i0 $j1 [expr {(1 - $u) * $v}]] [list $i1 $j1 [expr {$u * $v}]]]
            set corners [lmap corner $corners {expr {[lindex $corner 2] == 0 ? [continue] : $corner}}]
            set on_grid [expr {[llength $corners] == 1}]
            set floors {}
            foreach corner $corners {
                lassign $corner ci cj
                lappend floors [floor $noise $class [position $info $ci.$cj] $factor]
            }
            set point_floor [tcl::mathfunc::max {*}$floors]
            foreach transistor $transistors {
                if {[dict exists $own $i.$j $transistor]} {
                    dict set result $i,$j $transistor [dict create value [dict get $own $i.$j $transistor] \
                        floor $point_floor source [expr {$on_grid ? "grid" : "between"}] measure 0]
                    continue
                }
                set value 0.0
                set signs {}
                set outside 0
                foreach corner $corners corner_floor $floors {
                    lassign $corner ci cj weight
                    if {![dict exists $own $ci.$cj $transistor]} {::epcorner::fail "$key has no slope of $transistor at $ci.$cj"}
                    set here [dict get $own $ci.$cj $transistor]
                    set value [expr {$value + $weight * $here}]
                    if {abs($here) > $corner_floor} {
                        incr outside
                        dict set signs [expr {$here > 0 ? "+" : "-"}] 1
                    }
                }
                set measure [expr {[dict size $signs] > 1 || (abs($value) <= $point_floor && $outside == [llength $corners])}]
                dict set result $i,$j $transistor [dict create value $value floor $point_floor source interpolated measure $measure]
            }
        }
    }
    return $result
}

# Write the noise study of a scope from the noise files of its sensitivity stage
# Every cell of the sensitivity sample with noise transistors is listed by table word and
# slope-grid position, against the spec's limit. Writes build/reports/SCOPE/noise_study.md
# and returns the rows of its table; a figure over the limit fails. With compare, the
# noise transistors are also run at that step, in sigmas, at both maximum steps, and the
# report, build/reports/SCOPE/noise_steps.md, sets the two steps side by side and fails
# on nothing.
proc ::epcorner::slopes::noise_study {build scope {compare {}} {workers 0}} {
    set words "bin/epcorner noise-study --scope $scope"
    if {$compare ne ""} {append words " --compare $compare"}
    set made [::epcorner::report::heading $words]
    lassign [::epcorner::cli::Load] criteria cells
    set limit [dict get $criteria noise_limit_ps]
    set factor [dict get $criteria noise_factor]
    set step [dict get $criteria slope_step]
    set table {}
    foreach cell [::epcorner::spec::sample $cells $scope sensitivities] {
        if {![dict exists $cells noise_transistors $cell]} continue
        set noise [::epcorner::read_variable [file join $build reports $scope $cell.noise.tcl] noise]
        if {![dict size $noise]} {::epcorner::fail "noise study: $cell has noise transistors but no noise figures"}
        set other {}
        if {$compare ne ""} {
            set other [CompareNoise $build $scope $cell $cells $criteria $compare $workers]
        }
        dict for {class positions} $noise {
            dict for {position figure} $positions {
                set item [list $cell $class $position [dict get $figure count] [expr {[dict get $figure noise] * 1000}]]
                if {$compare ne ""} {
                    if {![dict exists $other $class $position noise]} {::epcorner::fail "noise study: no $class noise at $position with a step of $compare"}
                    lappend item [expr {[dict get $other $class $position noise] * 1000}]
                }
                lappend table $item
            }
        }
    }
    if {![llength $table]} {::epcorner::fail "noise study: no cell of the $scope sample has noise transistors"}
    set max_step [expr {[dict get $criteria max_step] * 1e12}]
    set fine [expr {[dict get $criteria noise_step_share] * $max_step}]
    set text "The sensitivity stage shifts each transistor by minus and plus [::epcorner::num $step] of its sigma and runs the noise transistors of each cell (spec/cells.tcl) at the maximum step of every variant, [::epcorner::num $max_step] ps, and again at [::epcorner::num $fine] ps. A slope is the central difference of two runs, and each run places its own time steps, so a slope moves with the step. The noise of a table word (`cell_rise`, `rise_transition` and so on) at a position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis) is the root mean square of the difference of slope times sigma between the two maximum steps, over the noise transistors and the tables of that word. A slope within [::epcorner::num $factor] times that noise is taken for noise. The spec's limit is [::epcorner::num $limit] ps, a twentieth of the 2 ps that the request allows a sigma table at unseen points."
    if {$compare ne ""} {
        append text " The last column runs the same noise transistors with a shift of [::epcorner::num $compare] sigma instead, at both maximum steps, in sessions of this command."
        set header "| cell | table | position | slopes compared | noise at [::epcorner::num $step] sigma (ps) | noise at [::epcorner::num $compare] sigma (ps) |"
        set rule "|---|---|---|---|---|---|"
    } else {
        set header "| cell | table | position | slopes compared | noise (ps) | floor (ps) | within the limit |"
        set rule "|---|---|---|---|---|---|---|"
    }
    set lines [list "# Noise of a slope" "" $text "" $header $rule]
    set worst 0.0
    set worst_other 0.0
    set over 0
    foreach item [lsort -index 2 [lsort -index 1 [lsort -index 0 $table]]] {
        lassign $item cell class position count ps other_ps
        if {$ps > $worst} {set worst $ps}
        if {$ps > $limit} {incr over}
        if {$compare ne ""} {
            if {$other_ps > $worst_other} {set worst_other $other_ps}
            lappend lines [::epcorner::report::row [list $cell $class $position $count [format %.4f $ps] [format %.4f $other_ps]]]
        } else {
            lappend lines [::epcorner::report::row [list $cell $class $position $count [format %.4f $ps] \
                [format %.4f [expr {$factor * $ps}]] [expr {$ps <= $limit ? "yes" : "NO"}]]]
        }
    }
    lappend lines "" "The largest noise at [::epcorner::num $step] sigma is [format %.4f $worst] ps against the limit of [::epcorner::num $limit] ps; $over figures exceed it."
    if {$compare ne ""} {lappend lines "" "The largest noise at [::epcorner::num $compare] sigma is [format %.4f $worst_other] ps."}
    lappend lines ""
    set report [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::spit [file join $build reports $scope [expr {$compare eq "" ? "noise_study.md" : "noise_steps.md"}]] $report
    puts -nonewline $report
    if {$over && $compare eq ""} {::epcorner::fail "noise study: $over noise figures exceed noise_limit_ps"}
    return $table
}

# Run a cell's noise transistors at another step at both maximum steps: its noise figures
proc ::epcorner::slopes::CompareNoise {build scope cell cells criteria step workers} {
    lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
    set keys [::epcorner::montecarlo::keys $cells $scope $cell [::epcorner::tables::assemble $plan $results $criteria]]
    set transistors [dict get $cells noise_transistors $cell]
    set variants [::epcorner::stages::Variants $build $scope $cell $plan $results $criteria $keys $transistors $step $transistors]
    set parsed [::epcorner::stages::Sessions [dict get $variants sessions] $criteria $workers "noise study $cell at $step sigma"]
    set coarse {}
    set fine {}
    dict for {key points} [dict get $variants arcs] {
        dict for {point pairs} $points {
            foreach transistor $transistors {
                foreach {fine_suffix list} {{} coarse .fine fine} {
                    set values {}
                    foreach sign {minus plus} {
                        set record [dict get $parsed $cell.$transistor.$sign[dict get $variants suffix]$fine_suffix results]
                        lappend values [expr {[::epcorner::tables::Entry $record [dict get $plan measurements] $pairs $criteria] * 1e9}]
                    }
                    lappend $list [::epcorner::sensitivity::row $cell $key $point $transistor \
                        [dict get $variants sigmas $transistor] {*}$values $step]
                }
            }
        }
    }
    return [noise $coarse $fine $plan]
}
