# Statistical corners

namespace eval ::epcorner::corners {
    # Corner names and the side each moves an arc to
    variable sides {stat3_slow 1 stat3_fast -1}
    variable vector_header {cell arc point transistor sigma_mV sign shift_mV}
    # Corner vectors read so far: path -> cell -> arc -> point -> transistor -> V
    variable cache {}
}

# Return the corners and their sides
proc ::epcorner::corners::sides {} {
    variable sides
    return $sides
}

# Return the side of a corner: 1 moves an arc up, -1 down
proc ::epcorner::corners::side {corner} {
    variable sides
    if {![dict exists $sides $corner]} {
        ::epcorner::fail "no statistical corner $corner (known: [join [dict keys $sides] {, }])"
    }
    return [dict get $sides $corner]
}

# Return a transistor's direction for an arc from its sign word
# A transistor whose two runs printed alike (+=) or whose slope lies within the noise
# floor (noise) takes the positive direction.
proc ::epcorner::corners::direction {sign} {
    switch -- $sign {
        + - += - noise {return 1}
        - {return -1}
        default {::epcorner::fail "sensitivity sign '$sign' is none of +, -, += and noise"}
    }
}

# Return the sign word of one point's slope entry: +, -, += or noise
# A value within the floor is noise, unless both are zero, as for equal runs.
proc ::epcorner::corners::sign_of {entry} {
    set value [dict get $entry value]
    set floor [dict get $entry floor]
    if {$value == 0 && $floor == 0} {return +=}
    if {abs($value) <= $floor} {return noise}
    return [expr {$value > 0 ? "+" : "-"}]
}

# Return the slopes of every table of a cell at every point of its table
# rows are the cell's sensitivity rows at every point, read back with their roles.
# Returns key -> "I,J" -> transistor -> entry of slopes::at_points.
proc ::epcorner::corners::point_slopes {rows plan noise factor cell} {
    set by_arc {}
    foreach row $rows {
        if {[dict get $row cell] ne $cell} continue
        dict lappend by_arc [dict get $row arc] $row
    }
    set result {}
    dict for {key arc_rows} $by_arc {
        if {![dict exists $plan tables $key]} {::epcorner::fail "$cell has slopes of $key, which its plan lacks"}
        dict set result $key [::epcorner::slopes::at_points $arc_rows [dict get $plan tables $key] $noise $factor]
    }
    return $result
}

# Return the transistors that must be measured at a point between slope-grid points
# Returns {key "I,J" transistor} items.
proc ::epcorner::corners::to_measure {slopes} {
    set items {}
    dict for {key points} $slopes {
        dict for {point transistors} $points {
            dict for {transistor entry} $transistors {
                if {[dict get $entry measure]} {lappend items [list $key $point $transistor]}
            }
        }
    }
    return $items
}

# Build the vector rows of one corner from the slopes at every point
# Each transistor of each table point is shifted by n sigma, in its direction there on
# the slow corner and against it on the fast one. sigmas is transistor -> mV. Returns
# {cell arc point transistor sigma sign shift} rows, point as "I.J" and shift in mV.
proc ::epcorner::corners::vectors {slopes sigmas n corner cell} {
    set side [side $corner]
    if {![::epcorner::is_number $n] || $n <= 0} {::epcorner::fail "corner n must be above zero: '$n'"}
    set result {}
    dict for {key points} $slopes {
        dict for {point transistors} $points {
            dict for {transistor entry} $transistors {
                if {![dict exists $sigmas $transistor]} {::epcorner::fail "no sigma for $cell $transistor"}
                set sigma [dict get $sigmas $transistor]
                set sign [sign_of $entry]
                set shift [expr {$side * [direction $sign] * $n * $sigma}]
                lappend result [list $cell $key [string map {, .} $point] $transistor $sigma $sign $shift]
            }
        }
    }
    return $result
}

# Write a corner's vector file
proc ::epcorner::corners::write_vectors {path rows} {
    variable vector_header
    set lines [list [join $vector_header ,]]
    foreach row $rows {
        lassign $row cell arc point transistor sigma sign shift
        lappend lines [join [list $cell $arc $point $transistor [format %.6g $sigma] $sign [format %.9g $shift]] ,]
    }
    ::epcorner::spit $path "[join $lines \n]\n"
    return $path
}

# Read a corner's vector file: cell -> arc -> "I,J" -> transistor -> shift in V
# expected is cell -> {arcs LIST transistors LIST}; every arc needs a point, and every
# point of an arc needs every transistor once.
proc ::epcorner::corners::read_vectors {path expected} {
    variable vector_header
    if {![file isfile $path] || ![file readable $path]} {::epcorner::fail "vector file $path is missing or unreadable"}
    set lines [split [string trimright [::epcorner::slurp $path] \n] \n]
    if {[lindex $lines 0] ne [join $vector_header ,]} {
        ::epcorner::fail "$path line 1: header is '[lindex $lines 0]', expected '[join $vector_header ,]'"
    }

    # Check each row
    set vectors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $vector_header]} {
            ::epcorner::fail "$path line $number has [llength $fields] fields, expected [llength $vector_header]"
        }
        lassign $fields cell arc point transistor sigma sign shift
        if {![dict exists $expected $cell]} {::epcorner::fail "$path line $number: cell $cell is not expected"}
        if {$arc ni [dict get $expected $cell arcs]} {::epcorner::fail "$path line $number: cell $cell has no arc $arc"}
        if {![regexp {^[0-9]+\.[0-9]+$} $point]} {::epcorner::fail "$path line $number: point is not I.J: '$point'"}
        if {$transistor ni [dict get $expected $cell transistors]} {
            ::epcorner::fail "$path line $number: cell $cell has no transistor $transistor"
        }
        foreach {name value} [list sigma $sigma shift $shift] {
            if {![::epcorner::is_number $value]} {::epcorner::fail "$path line $number: $name is not a number: '$value'"}
        }
        direction $sign
        set point [string map {. ,} $point]
        if {[dict exists $vectors $cell $arc $point $transistor]} {
            ::epcorner::fail "$path line $number: repeats transistor $transistor of $cell $arc at ($point)"
        }
        dict set vectors $cell $arc $point $transistor [expr {$shift / 1000.0}]
    }

    # Check that no arc misses a point or a transistor
    dict for {cell items} $expected {
        foreach arc [dict get $items arcs] {
            if {![dict exists $vectors $cell $arc]} {::epcorner::fail "$path: $cell $arc has no point"}
            dict for {point shifts} [dict get $vectors $cell $arc] {
                foreach transistor [dict get $items transistors] {
                    if {![dict exists $shifts $transistor]} {
                        ::epcorner::fail "$path: $cell $arc has no shift for transistor $transistor at ($point)"
                    }
                }
            }
        }
    }
    return $vectors
}

# Return the folder of a corner's reports
proc ::epcorner::corners::folder {build scope corner} {
    return [file join $build reports $scope $corner]
}

# Return what a corner's vector file must hold: cell -> {arcs transistors}
# The arcs are those of the cell's reference values, written by the sensitivity stage.
proc ::epcorner::corners::expected {build scope names} {
    set expected {}
    foreach cell $names {dict set expected $cell [::epcorner::slopes::cell_expected $build $scope $cell]}
    return $expected
}

# Return the vector of one arc of a corner at one point "I,J": transistor -> shift in V
# Without a point the arc's reference point is taken, from the cell's nominal plan.
proc ::epcorner::corners::arc_vector {build scope corner cell arc {point {}}} {
    variable cache
    side $corner
    set path [file join [folder $build $scope $corner] vectors.csv]
    if {![dict exists $cache $path]} {
        set names {}
        if {[file readable $path]} {
            foreach line [lrange [split [string trim [::epcorner::slurp $path]] \n] 1 end] {
                set name [lindex [split $line ,] 0]
                if {$name ni $names} {lappend names $name}
            }
        }
        dict set cache $path [read_vectors $path [expected $build $scope $names]]
    }
    set vectors [dict get $cache $path]
    if {![dict exists $vectors $cell $arc]} {::epcorner::fail "$path holds no vector for $cell $arc"}
    if {$point eq ""} {
        set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
        set point [string map {. ,} [::epcorner::slopes::reference_point [dict get $plan tables $arc]]]
    }
    if {![dict exists $vectors $cell $arc $point]} {::epcorner::fail "$path holds no vector for $cell $arc at ($point)"}
    return [dict get $vectors $cell $arc $point]
}

# Name an arc's own variant file, at its reference point or at point "I,J"
proc ::epcorner::corners::variant_name {arc {point {}}} {
    set name [string map {| .} $arc]
    if {$point ne ""} {append name @[string map {, _} $point]}
    return "$name.csv"
}

# Return the points of a table from its reference point outward
# Points nearer the reference come first, so each can carry the deviation of the ones
# between it and the reference. The reference is the middle of each axis unless m and n
# place it elsewhere.
proc ::epcorner::corners::order {size1 size2 {m {}} {n {}}} {
    if {$m eq ""} {set m [::epcorner::plan::middle [lrepeat $size1 0]]}
    if {$n eq ""} {set n [expr {$size2 > 1 ? [::epcorner::plan::middle [lrepeat $size2 0]] : 0}]}
    set points {}
    for {set i 0} {$i < $size1} {incr i} {
        for {set j 0} {$j < max(1, $size2)} {incr j} {
            lappend points [list [expr {abs($i - $m) + abs($j - $n)}] $i $j]
        }
    }
    return [lmap point [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $points]]] {lrange $point 1 2}]
}

# List the carried predictions of point (i, j), best first, toward reference (m, n)
# Each is a list of {i j coefficient}. A plane through three points nearer the reference
# follows both axes; along one axis the last two deviations are carried on in proportion
# to the slew step; a lone neighbour carries its own deviation.
proc ::epcorner::corners::carried {axis1 axis2 i j m n} {
    set result {}
    set di [expr {$i > $m ? -1 : 1}]
    set dj [expr {$j > $n ? -1 : 1}]
    set i1 [expr {$i + $di}]
    set j1 [expr {$j + $dj}]
    if {$i != $m && $j != $n} {
        lappend result [list [list $i1 $j 1] [list $i $j1 1] [list $i1 $j1 -1]]
    }
    if {abs($i - $m) >= 2} {
        set ratio [Ratio $axis1 $i $di]
        lappend result [list [list $i1 $j [expr {1 + $ratio}]] [list [expr {$i1 + $di}] $j [expr {-$ratio}]]]
    }
    if {abs($j - $n) >= 2} {
        set ratio [Ratio $axis2 $j $dj]
        lappend result [list [list $i $j1 [expr {1 + $ratio}]] [list $i [expr {$j1 + $dj}] [expr {-$ratio}]]]
    }
    if {$i != $m} {lappend result [list [list $i1 $j 1]]}
    if {$j != $n} {lappend result [list [list $i $j1 1]]}
    return $result
}

# Return the slew step into index k over the step before it, walking toward the reference by d
proc ::epcorner::corners::Ratio {axis k d} {
    set step [expr {[lindex $axis $k] - [lindex $axis [expr {$k + $d}]]}]
    set before [expr {[lindex $axis [expr {$k + $d}]] - [lindex $axis [expr {$k + 2 * $d}]]}]
    return [expr {double($step) / $before}]
}

# Build the measurements of one cell at one corner
# Every point of every table is measured with its own vector, set by a shift block before
# it wherever it differs from the vector already set. vectors is key -> "I,J" -> vector
# and linear key -> "I,J" -> ns. A search starts at the reference point from the nominal
# answer moved by n times the point's linear sum, and later points carry the deviation
# of the points already found. A rule-S reference is shared only by points with the same
# vector. Capacitance runs at zero shift, because no arc vector belongs to a pin. points,
# when given, keeps only those "i,j" points. Returns {measurements LIST plan PLAN}, plan
# holding the renamed measurements and entries.
proc ::epcorner::corners::session {plan results criteria vectors linear corner {keys {}} {points {}}} {
    set side [side $corner]
    set n [dict get $criteria corner_n]
    set floor [dict get $criteria margin_corner]
    set share [dict get $criteria margin_corner_share]
    set tables [::epcorner::tables::assemble $plan $results $criteria]
    set measurements {}
    set renamed {}
    set entries {}
    set info_tables {}
    set number 0
    set chain 0
    dict for {key info} [dict get $plan tables] {
        if {[llength $keys] && $key ni $keys} continue
        if {[dict get $tables $key status] ne "ok"} continue
        if {![dict exists $vectors $key]} {::epcorner::fail "no $key vector for the corner"}
        incr number
        dict set info_tables $key $info
        set current none
        set vector_ids {}
        set index1 [dict get $info index1]
        set index2 [dict get $info index2]
        set m [::epcorner::plan::middle $index1]
        set mj [expr {[llength $index2] ? [::epcorner::plan::middle $index2] : 0}]
        set chains {}
        foreach point [order [llength $index1] [llength $index2]] {
            lassign $point i j
            if {[llength $points] && "$i,$j" ni $points} continue
            if {![dict exists $vectors $key $i,$j]} {::epcorner::fail "no $key vector at ($i, $j) for the corner"}
            if {![dict exists $linear $key $i,$j]} {::epcorner::fail "no linear sum of $key at ($i, $j)"}

            # Set the point's own vector where it differs from the one already set
            set vector [dict get $vectors $key $i,$j]
            if {![dict exists $vector_ids $vector]} {dict set vector_ids $vector [dict size $vector_ids]}
            set vid [dict get $vector_ids $vector]
            if {$current eq "none" || $vector ne $current} {
                lappend measurements [dict create kind shift id shift.$number.${i}_$j vector $vector]
                set current $vector
            }
            set move [expr {$side * $n * [dict get $linear $key $i,$j] * 1e-9}]
            set pairs {}
            set state 0
            foreach {id field} [dict get $plan entries $key $i,$j] {
                set measurement [dict get $plan measurements $id]
                set new "$id@$number"
                dict set measurement id $new
                if {[dict get $measurement kind] eq "search"} {
                    dict set measurement reference_key "[dict get $measurement reference_key]|v$vid"
                    if {![dict exists $chains $state]} {dict set chains $state [incr chain]}
                    set link [dict get $chains $state]
                    set base [lindex [dict get $results $id values value] 0]
                    dict set measurement prediction [expr {$base + $move}]
                    dict set measurement margin [expr {max($floor, $share * abs($move))}]
                    set predictors {}
                    if {$i != $m || $j != $mj} {
                        foreach terms [carried $index1 $index2 $i $j $m $mj] {
                            set predictor {}
                            foreach term $terms {
                                lassign $term ti tj coefficient
                                if {[llength $points] && "$ti,$tj" ni $points} {set predictor {}; break}
                                set other [lindex [dict get $plan entries $key $ti,$tj] [expr {2 * $state}]]
                                lappend predictor [list ${link}_${ti}_$tj \
                                    [lindex [dict get $results $other values value] 0] $coefficient]
                            }
                            if {[llength $predictor]} {lappend predictors $predictor}
                        }
                    }
                    dict set measurement carry [dict create name ${link}_${i}_$j base $base \
                        floor $floor share $share predictors $predictors]
                }
                if {![dict exists $renamed $new]} {
                    lappend measurements $measurement
                    dict set renamed $new $measurement
                }
                lappend pairs $new $field
                incr state
            }
            dict set entries $key $i,$j $pairs
        }
    }

    # Measure the input capacitances at zero shift
    set capacitances [dict filter [dict get $plan measurements] script {id measurement} {
        expr {[dict get $measurement kind] eq "capacitance"}
    }]
    if {[dict size $capacitances] && ![llength $points]} {
        set subckt [::epcorner::kit::subckt [dict get $plan cell]]
        lappend measurements [dict create kind shift id shift.zero vector [::epcorner::variant::zero $subckt]]
        dict for {id measurement} $capacitances {
            lappend measurements $measurement
            dict set renamed $id $measurement
        }
    }
    set corner_plan [dict merge $plan [dict create tables $info_tables entries $entries measurements $renamed]]
    return [dict create measurements $measurements plan $corner_plan]
}

# Return the linear sum at every point of every table: the sum over transistors of the
# absolute slope times sigma outside the noise floor, in ns
# slopes is key -> "I,J" -> transistor -> entry of slopes::at_points.
proc ::epcorner::corners::linear {slopes} {
    set result {}
    dict for {key points} $slopes {
        dict for {point transistors} $points {
            set sum 0.0
            dict for {transistor entry} $transistors {
                if {[sign_of $entry] in {+ -}} {set sum [expr {$sum + abs([dict get $entry value])}]}
            }
            dict set result $key $point $sum
        }
    }
    return $result
}

# Return the slopes, noise and sigmas of one cell from its sensitivity rows
# rows may hold other cells; the noise comes from the cell's noise file of the sensitivity
# stage. Returns {slopes key -> "I,J" -> transistor -> entry, noise, sigmas transistor -> mV}.
proc ::epcorner::corners::cell_slopes {build scope cell rows criteria} {
    set noise [::epcorner::read_variable [file join $build reports $scope $cell.noise.tcl] noise]
    set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
    set cell_rows {}
    set sigmas {}
    foreach row $rows {
        if {[dict get $row cell] ne $cell} continue
        lappend cell_rows $row
        dict set sigmas [dict get $row transistor] [dict get $row sigma]
    }
    if {![llength $cell_rows]} {::epcorner::fail "$cell has no sensitivity rows"}
    set slopes [point_slopes $cell_rows $plan $noise [dict get $criteria noise_factor] $cell]
    return [dict create slopes $slopes noise $noise sigmas $sigmas]
}

# Round a table value as the library prints it
proc ::epcorner::corners::Printed {value} {
    return [expr {double([format $::epcorner::liberty::time_format $value])}]
}

# Check fast <= nominal <= slow at every point of one table, in ns
# Values are compared as the library prints them. Returns {margin M slow LIST fast LIST},
# M the smallest distance of either corner from nominal and each list the points
# {i j nominal corner} where that corner is on the wrong side.
proc ::epcorner::corners::ordering {nominal slow fast} {
    foreach {name rows} [list nominal $nominal slow $slow fast $fast] {
        if {![llength $rows]} {::epcorner::fail "ordering: the $name table is empty"}
    }
    if {[llength $slow] != [llength $nominal] || [llength $fast] != [llength $nominal]} {
        ::epcorner::fail "ordering: the tables have [llength $nominal], [llength $slow] and [llength $fast] rows"
    }
    set margin {}
    set wrong [dict create slow {} fast {}]
    for {set i 0} {$i < [llength $nominal]} {incr i} {
        set row [lindex $nominal $i]
        if {[llength [lindex $slow $i]] != [llength $row] || [llength [lindex $fast $i]] != [llength $row]} {
            ::epcorner::fail "ordering: row $i has [llength $row] nominal, [llength [lindex $slow $i]] slow and [llength [lindex $fast $i]] fast values"
        }
        for {set j 0} {$j < [llength $row]} {incr j} {
            set values {}
            foreach {name rows} [list nominal $nominal slow $slow fast $fast] {
                set value [lindex $rows $i $j]
                if {![::epcorner::is_number $value]} {::epcorner::fail "ordering: $name value ($i, $j) is not a number: '$value'"}
                dict set values $name [Printed $value]
            }
            set up [expr {[dict get $values slow] - [dict get $values nominal]}]
            set down [expr {[dict get $values nominal] - [dict get $values fast]}]
            if {$up < 0} {dict lappend wrong slow [list $i $j [dict get $values nominal] [dict get $values slow]]}
            if {$down < 0} {dict lappend wrong fast [list $i $j [dict get $values nominal] [dict get $values fast]]}
            set least [expr {min($up, $down)}]
            if {$margin eq "" || $least < $margin} {set margin $least}
        }
    }
    return [dict merge [dict create margin $margin] $wrong]
}

# Compare one side's implied sigma with the linear prediction, all in ns
# The implied sigma is the corner's distance from nominal over n. It must lie within
# share of the linear sum, or within floor_ps, whichever is larger.
proc ::epcorner::corners::implied {nominal value n linear side share floor_ps} {
    foreach name {nominal value n linear share floor_ps} {
        if {![::epcorner::is_number [set $name]]} {::epcorner::fail "implied sigma: $name is not a number: '[set $name]'"}
    }
    if {$n <= 0} {::epcorner::fail "implied sigma: n must be above zero: $n"}
    if {$side ni {1 -1}} {::epcorner::fail "implied sigma: side must be 1 or -1, not '$side'"}
    set sigma [expr {$side * ($value - $nominal) / $n}]
    set bound [expr {max($share * $linear, $floor_ps / 1000.0)}]
    set ratio [expr {$linear > 0 ? $sigma / $linear : ""}]
    return [dict create sigma $sigma linear $linear ratio $ratio bound $bound \
        pass [expr {abs($sigma - $linear) <= $bound}]]
}

# Write the vector files of every corner of a scope from its sensitivity table
# rows are the sensitivity rows at every point. Each table point also gets a variant
# file for bin/epcorner deck, and each table one at its reference point. Returns
# {vectors corner -> cell -> arc -> "I,J" -> transistor -> V, slopes cell -> cell_slopes}.
proc ::epcorner::corners::write_all {build scope names rows criteria} {
    set result {}
    set computed {}
    foreach cell $names {dict set computed $cell [cell_slopes $build $scope $cell $rows $criteria]}
    foreach corner [dict keys [sides]] {
        set dir [folder $build $scope $corner]
        set selected {}
        foreach cell $names {
            file delete -force [file join $dir variants $cell]
            lappend selected {*}[vectors [dict get $computed $cell slopes] [dict get $computed $cell sigmas] \
                [dict get $criteria corner_n] $corner $cell]
        }
        set path [write_vectors [file join $dir vectors.csv] $selected]
        variable cache
        dict unset cache $path
        set read [read_vectors $path [expected $build $scope $names]]

        # Write each table point as a variant file for bin/epcorner deck
        dict for {cell arcs} $read {
            set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
            dict for {arc points} $arcs {
                set reference [string map {. ,} [::epcorner::slopes::reference_point [dict get $plan tables $arc]]]
                dict for {point vector} $points {
                    ::epcorner::variant::write_file [file join $dir variants $cell [variant_name $arc $point]] $vector
                }
                ::epcorner::variant::write_file [file join $dir variants $cell [variant_name $arc]] [dict get $points $reference]
            }
        }
        dict set result $corner $read
        ::epcorner::say "corners: wrote $path ([llength $selected] rows)"
    }
    return [dict create vectors $result slopes $computed]
}

# Plan both corner sessions of one cell from its sensitivity rows
# The cell's vector file and variant files are written first, and the sessions run the
# shifts read back from them. keys and points, when given, keep only those tables and
# "i,j" points. Returns {plans corner -> plan, sessions LIST}.
proc ::epcorner::corners::prepare {build scope cell rows criteria {keys {}} {points {}}} {
    set written [write_all $build $scope [list $cell] $rows $criteria]
    set vectors [dict get $written vectors]
    lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
    set sums [linear [dict get $written slopes $cell slopes]]
    if {![llength $keys]} {set keys [dict keys $sums]}
    set plans {}
    set sessions {}
    foreach corner [dict keys [sides]] {
        set built [session $plan $results $criteria [dict get $vectors $corner $cell] $sums $corner $keys $points]
        dict set plans $corner [dict get $built plan]
        lappend sessions [list $cell.$corner [file join $build runs $scope $corner $cell] $cell [dict get $built measurements]]
        ::epcorner::say "corners $cell $corner: [llength [dict get $built measurements]] measurements in one session"
    }
    return [dict create plans $plans sessions $sessions]
}

# Plan a cell's corner sessions once its sensitivities exist, for the nominal stage's pool
# Returns {corners sessions}; a cell outside the scope's corner sample has none.
proc ::epcorner::corners::Follow {build scope criteria names cell rows} {
    variable followed
    if {$cell ni $names} {return {corners {}}}
    set prepared [prepare $build $scope $cell $rows $criteria]
    dict set followed $cell $prepared
    return [list corners [dict get $prepared sessions]]
}

# Run both corners of the sample cells of a scope, check them and write their libraries
# keys and points, when given, keep only those tables and "i,j" points, and then no
# library is written. Returns {libraries LIST left_out LIST checks LIST}.
proc ::epcorner::corners::stage {build scope names cells criteria workers {keys {}} {points {}}} {
    lassign [::epcorner::slopes::load_grid $build $scope $cells] rows
    set sessions {}
    set plans {}
    foreach cell $names {
        set prepared [prepare $build $scope $cell $rows $criteria $keys $points]
        dict set plans $cell [dict get $prepared plans]
        lappend sessions {*}[dict get $prepared sessions]
    }
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers "corners $scope"]
    if {![llength $keys] && ![llength $points]} {
        ::epcorner::stages::record $build $scope $::epcorner::stages::last
        foreach cell $names {
            ::epcorner::stages::List $build $scope corners $cell [lsearch -all -inline -glob -index 0 $sessions $cell.*]
        }
    }
    return [collect $build $scope $names $cells $criteria $rows $plans $parsed $keys $points]
}

# Check and write the corners of a scope from their finished sessions
# plans is cell -> corner -> plan and parsed is session name -> parsed log. The vector
# file is written again with every cell of the scope.
proc ::epcorner::corners::collect {build scope names cells criteria rows plans parsed {keys {}} {points {}}} {
    set computed [dict get [write_all $build $scope $names $rows $criteria] slopes]

    # Keep each session's plan and results for a later write
    set tables {}
    foreach cell $names {
        lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
        set keep [dict keys [dict get $plans $cell stat3_slow tables]]
        dict set tables $cell tt [Assemble $plan $results $criteria $keep $points]
        foreach corner [dict keys [sides]] {
            set corner_plan [dict get $plans $cell $corner]
            set corner_results [dict get $parsed $cell.$corner results]
            if {![llength $points]} {
                ::epcorner::spit [file join $build plan $scope $cell.$corner.tcl] \
                    "# Plan of $cell at $corner, written by epcorner\n[list set plan $corner_plan]\n"
                ::epcorner::spit [file join $build results $scope $cell.$corner.tcl] \
                    "# Results of $cell at $corner, parsed by epcorner\n[list set results $corner_results]\n"
            }
            dict set tables $cell $corner [Assemble $corner_plan $corner_results $criteria $keep $points]
        }
    }

    # Check the corners against nominal and the linear prediction
    set checks [check $tables [Sums $computed] $criteria]
    if {[llength $keys] || [llength $points]} {return [dict create libraries {} left_out {} checks $checks]}
    set written [write $build $scope $names $cells $criteria [dict get $checks misses]]
    return [dict merge $written [dict create checks $checks]]
}

# Return the linear sums of the cells: cell -> key -> "I,J" -> ns
# computed is cell -> cell_slopes of that cell.
proc ::epcorner::corners::Sums {computed} {
    set sums {}
    dict for {cell items} $computed {dict set sums $cell [linear [dict get $items slopes]]}
    return $sums
}

# Check and write the corners of a scope again from the plan and result files of a run
proc ::epcorner::corners::rewrite {build scope names cells criteria} {
    lassign [::epcorner::slopes::load_grid $build $scope $cells] rows
    set tables {}
    foreach cell $names {
        lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
        foreach corner [dict keys [sides]] {
            set corner_plan [::epcorner::read_variable [file join $build plan $scope $cell.$corner.tcl] plan]
            set corner_results [::epcorner::read_variable [file join $build results $scope $cell.$corner.tcl] results]
            set keep [dict keys [dict get $corner_plan tables]]
            dict set tables $cell $corner [Assemble $corner_plan $corner_results $criteria $keep {}]
        }
        dict set tables $cell tt [Assemble $plan $results $criteria $keep {}]
    }
    set computed {}
    foreach cell $names {dict set computed $cell [cell_slopes $build $scope $cell $rows $criteria]}
    set checks [check $tables [Sums $computed] $criteria]
    set written [write $build $scope $names $cells $criteria [dict get $checks misses]]
    return [dict merge $written [dict create checks $checks]]
}

# Assemble the tables of a plan, or one row of the given "i,j" points of each
# A row of points carries the position of the table's reference point among them.
proc ::epcorner::corners::Assemble {plan results criteria keys points} {
    if {![llength $points]} {
        return [dict filter [::epcorner::tables::assemble $plan $results $criteria] script {key table} {expr {$key in $keys}}]
    }
    set tables {}
    foreach key $keys {
        set info [dict get $plan tables $key]
        set m [::epcorner::plan::middle [dict get $info index1]]
        set n [expr {[llength [dict get $info index2]] ? [::epcorner::plan::middle [dict get $info index2]] : 0}]
        set position [lsearch -exact $points $m,$n]
        if {$position < 0} {::epcorner::fail "the points of a small build must hold the reference point $m,$n of $key"}
        set row {}
        set reason {}
        foreach point $points {
            if {![dict exists $plan entries $key $point]} {set reason "no entry at ($point)"; break}
            if {[catch {::epcorner::tables::Entry $results [dict get $plan measurements] [dict get $plan entries $key $point] $criteria} value]} {
                set reason "point ($point): $value"
                break
            }
            lappend row [expr {$value * 1e9}]
        }
        if {$reason ne ""} {
            dict set tables $key [dict create status fail reason $reason]
        } else {
            dict set tables $key [dict create status ok rows [list $row] reference [list 0 $position] points $points]
        }
    }
    return $tables
}

# Return the points of a table at which the implied sigma is checked: {i j "I,J"}
# A whole table is checked at every point of its slope grid, the reference point first;
# a row of a small build at those of its points that the slope grid holds.
proc ::epcorner::corners::implied_points {table} {
    set rows [dict get $table rows]
    if {[dict exists $table points]} {
        set result {}
        set position 0
        foreach point [dict get $table points] {
            lappend result [list 0 $position $point]
            incr position
        }
        return $result
    }
    set n1 [llength $rows]
    set n2 [llength [lindex $rows 0]]
    set m1 [::epcorner::plan::middle [lrepeat $n1 0]]
    set m2 [expr {$n2 > 1 ? [::epcorner::plan::middle [lrepeat $n2 0]] : 0}]
    set result [list [list $m1 $m2 $m1,$m2]]
    foreach i [list 0 $m1 [expr {$n1 - 1}]] {
        foreach j [expr {$n2 > 1 ? [list 0 $m2 [expr {$n2 - 1}]] : {0}}] {
            if {[lsearch -exact $result [list $i $j $i,$j]] < 0} {lappend result [list $i $j $i,$j]}
        }
    }
    return $result
}

# Hold each table of each corner to the ordering and implied-sigma checks
# tables is cell -> corner (tt and both statistical corners) -> key -> assembled table,
# and sums cell -> key -> "I,J" -> linear sum in ns. The implied sigma is checked at every
# point of the slope grid against that point's own linear sum. Returns {rows LIST misses
# LIST}: one row a table, {cell key corner reason} a miss.
proc ::epcorner::corners::check {tables sums criteria} {
    set n [dict get $criteria corner_n]
    set report {}
    set misses {}
    dict for {cell corners} $tables {
        dict for {key nominal} [dict get $corners tt] {
            if {[dict get $nominal status] ne "ok"} continue
            set slow [dict get $corners stat3_slow $key]
            set fast [dict get $corners stat3_fast $key]
            set line [dict create cell $cell key $key]

            # Leave out a corner whose own run failed
            foreach {corner table} [list stat3_slow $slow stat3_fast $fast] {
                if {[dict get $table status] ne "ok"} {
                    lappend misses [list $cell $key $corner "corner run failed: [dict get $table reason]"]
                }
            }
            if {[dict get $slow status] ne "ok" || [dict get $fast status] ne "ok"} {
                dict set line result "run failed"
                lappend report $line
                continue
            }

            # Check the order at every point
            set order [ordering [dict get $nominal rows] [dict get $slow rows] [dict get $fast rows]]
            dict set line margin [dict get $order margin]
            foreach corner {stat3_slow stat3_fast} side {slow fast} word {below above} {
                set wrong [dict get $order $side]
                if {![llength $wrong]} continue
                lassign [lindex $wrong 0] i j value corner_value
                lappend misses [list $cell $key $corner [format "ordering: %s is %s nominal at %d of %d points, first at (%d, %d): %.5f ns against %.5f ns" \
                    $side $word [llength $wrong] [Count [dict get $nominal rows]] $i $j $corner_value $value]]
            }

            # Check the implied sigma at every point of the slope grid, the reference first
            set rows_nominal [dict get $nominal rows]
            set checked 0
            set passed 0
            foreach item [implied_points $nominal] {
                lassign $item i j point
                if {![dict exists $sums $cell $key $point]} {
                    if {[dict exists $nominal points]} continue
                    ::epcorner::fail "$cell has no linear sum of $key at ($point)"
                }
                set sum [dict get $sums $cell $key $point]
                set base [lindex $rows_nominal $i $j]
                set first [expr {!$checked}]
                if {$first} {
                    dict set line nominal $base
                    dict set line linear $sum
                    dict set line point $point
                }
                incr checked
                set all 1
                foreach corner {stat3_slow stat3_fast} side {1 -1} table [list $slow $fast] {
                    set value [lindex [dict get $table rows] $i $j]
                    set result [implied $base $value $n $sum $side [dict get $criteria implied_share] [dict get $criteria implied_floor_ps]]
                    if {$first} {dict set line $corner [dict merge $result [dict create value $value]]}
                    if {![dict get $result pass]} {
                        set all 0
                        lappend misses [list $cell $key $corner [format "implied sigma %.3f ps against a linear prediction of %.3f ps at (%s), bound %.3f ps" \
                            [expr {[dict get $result sigma] * 1000}] [expr {$sum * 1000}] $point [expr {[dict get $result bound] * 1000}]]]
                    }
                }
                if {$all} {incr passed}
            }
            if {!$checked} {::epcorner::fail "$cell $key has no point of its slope grid to check the implied sigma at"}
            dict set line implied "$passed of $checked"
            set missed [lsearch -all -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $misses $cell] $key]
            dict set line result [expr {[llength $missed] ? "miss" : "pass"}]
            lappend report $line
        }
    }
    return [dict create rows $report misses $misses]
}

# Count the points of a table
proc ::epcorner::corners::Count {rows} {
    set count 0
    foreach row $rows {incr count [llength $row]}
    return $count
}

# Leave out a delay table with its transition table, and the other way round
# Liberty times an edge from its delay and its transition together, and OpenSTA warns
# on a timing group that holds one without the other, so a corner that misses either
# loses that edge of the arc. Returns the tables with the partners marked failed.
proc ::epcorner::corners::Partners {tables} {
    set partners {cell_rise rise_transition rise_transition cell_rise cell_fall fall_transition fall_transition cell_fall}
    set result $tables
    dict for {key table} $tables {
        if {[dict get $table status] eq "ok"} continue
        set parts [split $key |]
        set kind [lindex $parts end]
        if {![dict exists $partners $kind]} continue
        set partner [join [lreplace $parts end end [dict get $partners $kind]] |]
        if {![dict exists $result $partner] || [dict get $result $partner status] ne "ok"} continue
        dict set result $partner [dict create status fail reason "left out with $kind, which misses: [dict get $table reason]"]
    }
    return $result
}

# Return why a latch cannot be written without its enable arc, or nothing
# OpenSTA warns that it finds no latch enable for D to Q when every delay table of the
# enable arc is left out.
proc ::epcorner::corners::Enabled {spec tables} {
    if {[dict get $spec kind] ne "latch"} {return ""}
    set enable {}
    foreach arc [dict get $spec arcs] {
        if {[dict get $arc type] ni {rising_edge falling_edge}} continue
        foreach table [dict get $arc tables] {
            set key [::epcorner::plan::ArcKey $arc $table]
            if {[dict exists $tables $key] && [dict get $tables $key status] eq "ok"} {return ""}
            lappend enable $key
        }
    }
    if {![llength $enable]} {return ""}
    return "every table of the enable arc is left out ([join $enable {, }]), and OpenSTA finds no latch enable for D to Q without it"
}

# Fill in every nominal table that has no corner run
# Without carrying, such a table is left out and named. With it, the table takes its
# committed corner table (committed is key -> {rows}), or stays out where the committed
# library left it out. Returns the tables.
proc ::epcorner::corners::Unrun {tables nominal_tables scope carrying committed} {
    dict for {key nominal} $nominal_tables {
        if {[dict exists $tables $key]} continue
        if {$carrying && [dict exists $committed $key]} {
            dict set tables $key [dict create status ok rows [dict get $committed $key rows]]
        } elseif {$carrying} {
            dict set tables $key [dict create status fail reason "left out of the committed library, whose corner tables this build keeps"]
        } elseif {[dict get $nominal status] eq "ok"} {
            dict set tables $key [dict create status fail reason "not in the statistical set of the $scope scope, so no corner run; the main job builds it"]
        } else {
            dict set tables $key [dict create status fail reason "no nominal table"]
        }
    }
    return $tables
}

# Write the corner libraries of a scope from their plan and result files
# misses lists {cell key corner reason} of tables that a check found wrong. carried, when
# given, holds corner -> cell -> key -> {rows} of committed tables for every table
# outside the statistical set; such a table is written from it, or left out where the
# committed library left it out.
proc ::epcorner::corners::write {build scope names cells criteria {misses {}} {carried {}}} {
    set libraries {}
    set left_out {}
    foreach corner [dict keys [sides]] {
        set items {}
        set lines {}
        foreach cell $names {
            set plan [::epcorner::read_variable [file join $build plan $scope $cell.$corner.tcl] plan]
            set results [::epcorner::read_variable [file join $build results $scope $cell.$corner.tcl] results]
            set tables [::epcorner::tables::assemble $plan $results $criteria]
            set capacitances [::epcorner::tables::capacitances $plan $results $criteria]

            # Leave out what a check found wrong, and what nominal left out
            foreach miss $misses {
                lassign $miss miss_cell key miss_corner reason
                if {$miss_cell ne $cell || $miss_corner ne $corner} continue

                # Leave a whole cell out again by its own test below
                if {$key eq "cell"} continue
                if {![dict exists $tables $key]} {::epcorner::fail "$cell has no $corner table $key to leave out"}
                if {[dict get $tables $key status] eq "ok"} {dict set tables $key [dict create status fail reason $reason]}
            }
            set tables [Partners $tables]

            # Name why a table of the nominal plan has no corner run, or take the committed one
            lassign [::epcorner::stages::Files $build $scope $cell $criteria] nominal_plan nominal_results
            set nominal_tables [::epcorner::tables::assemble $nominal_plan $nominal_results $criteria]
            set committed [expr {[dict exists $carried $corner $cell] ? [dict get $carried $corner $cell] : {}}]
            set tables [Unrun $tables $nominal_tables $scope [dict exists $carried $corner] $committed]
            dict for {key table} $tables {
                if {[dict get $table status] ne "ok"} {
                    lappend left_out [list $cell $key $corner [dict get $table reason]]
                    lappend lines "$cell $key [dict get $table reason]"
                    ::epcorner::say "  left out of $corner: $cell $key: [dict get $table reason]"
                }
            }
            dict for {pin cap} $capacitances {
                if {[dict get $cap status] ne "ok"} {
                    lappend left_out [list $cell "$pin|capacitance" $corner [dict get $cap reason]]
                    lappend lines "$cell $pin|capacitance [dict get $cap reason]"
                }
            }

            # Write carried tables in the nominal plan's order
            if {[dict exists $carried $corner]} {
                dict set plan tables [dict merge [dict get $nominal_plan tables] [dict get $plan tables]]
            }

            # Leave out a latch whose enable arc lost every table, which OpenSTA cannot read
            set spec [dict get $cells cells $cell]
            set reason [Enabled $spec $tables]
            if {$reason ne ""} {
                lappend left_out [list $cell cell $corner $reason]
                lappend lines "$cell cell $reason"
                ::epcorner::say "  left out of $corner: $cell: $reason"
                continue
            }
            lappend items [list $cell $spec $plan $tables $capacitances]
        }
        set library [file join $build liberty $scope $corner.lib]
        set comment "epcorner $scope scope at $corner: every arc with each transistor shifted by [::epcorner::num [dict get $criteria corner_n]] sigma in its own direction at mos_tt; pin capacitance at zero shift"
        ::epcorner::liberty::write $library $corner $criteria [::epcorner::plan::grids $criteria] $items $comment
        ::epcorner::spit [file join [folder $build $scope $corner] left_out.txt] [join $lines \n][expr {[llength $lines] ? "\n" : ""}]
        ::epcorner::say "corners: wrote $library"
        lappend libraries $library
    }
    return [dict create libraries $libraries left_out $left_out]
}

# Write the corner report of a scope: every arc at its reference point
proc ::epcorner::corners::report {path rows misses criteria made} {
    set n [dict get $criteria corner_n]
    set lines [list "# Statistical corners" "" \
        "Each point of each table of the slow corner has every transistor's threshold shifted by $n of its own sigma in the direction that makes the arc larger at that point, and the fast corner the other way. The directions come from the slopes at the point: its own on the slope grid (both ends and the middle of each axis), interpolated between them elsewhere. A slope within the noise floor takes the positive direction and counts as zero in the linear prediction, the sum over transistors of the absolute slope times sigma. The implied sigma is the corner's distance from nominal over $n. At every point of the slope grid it must lie within [::epcorner::num [expr {100 * [dict get $criteria implied_share]}]] % of that point's prediction or within [::epcorner::num [dict get $criteria implied_floor_ps]] ps, whichever is larger; the columns show the reference point, the middle of the table, and the count of slope-grid points that pass. The ordering margin is the least distance of either corner from nominal over every point of the table, as the library prints it, and must not fall below zero." "" \
        "| cell | arc | nominal (ns) | slow (ns) | fast (ns) | slow sigma (ps) | fast sigma (ps) | linear (ps) | slow ratio | fast ratio | slope-grid points within bound | ordering margin (ps) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        if {![dict exists $row stat3_slow]} {
            lappend lines [::epcorner::report::row [list [dict get $row cell] [dict get $row key] - - - - - - - - - - [dict get $row result]]]
            continue
        }
        set slow [dict get $row stat3_slow]
        set fast [dict get $row stat3_fast]
        set ratios {}
        foreach side [list $slow $fast] {
            lappend ratios [expr {[dict get $side ratio] eq "" ? "-" : [format %.3f [dict get $side ratio]]}]
        }
        lappend lines [::epcorner::report::row [list [dict get $row cell] [dict get $row key] \
            [format %.5f [dict get $row nominal]] [format %.5f [dict get $slow value]] [format %.5f [dict get $fast value]] \
            [format %.3f [expr {[dict get $slow sigma] * 1000}]] [format %.3f [expr {[dict get $fast sigma] * 1000}]] \
            [format %.3f [expr {[dict get $row linear] * 1000}]] {*}$ratios [dict get $row implied] \
            [format %.2f [expr {[dict get $row margin] * 1000}]] [dict get $row result]]]
    }
    lappend lines "" "[llength $rows] tables, [llength $misses] misses." ""
    foreach miss $misses {
        lassign $miss cell key corner reason
        lappend lines "- $cell `$key` at $corner: $reason"
    }
    ::epcorner::spit $path [::epcorner::report::headed "[join $lines \n]\n" $made]
    return $path
}

# Command line: run the corners of a scope from the files of its earlier stages
# --arcs and --points keep a few tables and "i,j" points for a small build, which checks
# them and writes no library.
proc ::epcorner::corners::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci workers 0 build build spec spec arcs {} points {} from simulate}] options
    dict with options {}
    if {$from ni {simulate write}} {::epcorner::fail "--from takes simulate or write, not $from"}
    ::epcorner::cli::SpecFolder $spec
    lassign [::epcorner::cli::Load] criteria cells
    set words "bin/epcorner corners --scope $scope"
    if {[llength $arcs]} {append words " --arcs [list $arcs]"}
    if {[llength $points]} {append words " --points [list $points]"}
    if {$from eq "write"} {append words " --from write"}
    set made [::epcorner::report::heading $words]
    set names [::epcorner::spec::sample $cells $scope corners]
    if {$from eq "write"} {
        if {[llength $arcs] || [llength $points]} {::epcorner::fail "--from write takes no --arcs or --points"}
        set result [rewrite $build $scope $names $cells $criteria]
    } else {
        set result [stage $build $scope $names $cells $criteria $workers $arcs $points]
    }
    finish $build $scope $result $criteria $made
    if {![llength $arcs] && ![llength $points]} {
        dict set result corner_check [standin $build $scope $names $cells $criteria $workers]
    }
    if {[llength [dict get $result checks misses]] && ([llength $arcs] || [llength $points])} {
        ::epcorner::fail "corner checks: [llength [dict get $result checks misses]] tables miss"
    }
    return $result
}

# Write the report of a corner stage and print its misses
proc ::epcorner::corners::finish {build scope result criteria made} {
    set checks [dict get $result checks]
    set path [report [file join $build reports $scope corners.md] [dict get $checks rows] [dict get $checks misses] $criteria $made]
    ::epcorner::say "corners: wrote $path"
    foreach miss [dict get $checks misses] {
        lassign $miss cell key corner reason
        ::epcorner::say "corner check: $cell $key $corner: $reason"
    }
}

# Read a corner's left-out list: cell -> key -> reason
proc ::epcorner::corners::read_left_out {path names} {
    set result {}
    foreach cell $names {dict set result $cell {}}
    foreach item [::epcorner::read_reasons $path $names left-out] {
        lassign $item cell key reason
        dict set result $cell $key $reason
    }
    return $result
}

# Return the tables a corner left out, as misses {cell key corner reason}
proc ::epcorner::corners::left_out_misses {build scope corner names} {
    set misses {}
    dict for {cell keys} [read_left_out [file join [folder $build $scope $corner] left_out.txt] $names] {
        dict for {key reason} $keys {lappend misses [list $cell $key $corner $reason]}
    }
    return $misses
}

# Hold every table of both corners to a second simulation and leave out what misses
# The libraries are written again from the corner runs, with the tables that the
# ordering and implied-sigma checks left out and those the second simulation missed.
proc ::epcorner::corners::standin {build scope names cells criteria workers} {
    set check [::epcorner::cornercheck::run $build $scope $workers]
    if {[dict get $check failures]} {
        set misses [dict get $check misses]
        foreach corner [dict keys [sides]] {
            lappend misses {*}[left_out_misses $build $scope $corner $names]
        }
        ::epcorner::say "corners: leaving out [llength [dict get $check misses]] tables that miss their second simulation"
        write $build $scope $names $cells $criteria $misses
    }
    return $check
}
