# Monte Carlo samples of local threshold mismatch and the moments of every arc

namespace eval ::epcorner::montecarlo {
    variable value_header {key i j role sample value_ns}
    # Standard errors that the checks of a sample set allow
    variable errors 3
}

# Return the sigma grid of one axis: both ends, the middle and the added points, as
# nominal indices
# A table without a second axis has the single index 0 there. An added point must be a
# point of the axis, so every sigma-grid point has its nominal answer.
proc ::epcorner::montecarlo::grid {axis {added {}}} {
    if {![llength $axis]} {return {0}}
    if {[llength $axis] < 3} {::epcorner::fail "a sigma grid needs an axis of 3 points or more, this one has [llength $axis]"}
    set indices [list 0 [::epcorner::plan::middle $axis] [expr {[llength $axis] - 1}]]
    foreach value $added {
        set k [lsearch -exact -real $axis $value]
        if {$k < 0} {::epcorner::fail "sigma grid point $value is not a point of the axis {$axis}"}
        lappend indices $k
    }
    return [lsort -integer -unique $indices]
}

# Return the points that a table class adds to both axes of its sigma grid
# Delay and slew tables keep both ends and the middle; constraint and pulse-width tables
# add the spec's sigma_constraint_slews.
proc ::epcorner::montecarlo::added_by {criteria info} {
    if {[::epcorner::plan::is_delay [dict get $info arc type]]} {return {}}
    return [dict get $criteria sigma_constraint_slews]
}

# Return the value off the sigma grid on one axis: the centre of its upper interval
# The upper interval runs between the last two sigma-grid points, so the value is off
# the grid and, where no nominal point lies there, off the nominal grid as well.
proc ::epcorner::montecarlo::offgrid {axis grid} {
    if {![llength $axis]} {return {}}
    return [expr {double([format %.6g [expr {([lindex $axis [lindex $grid end-1]] + [lindex $axis [lindex $grid end]]) / 2.0}]])}]
}

# Return the points of a table in the order a sample measures them: {i j role}
# The sigma grid comes from the reference point outward, then the point off the grid,
# whose i and j are its axis values.
proc ::epcorner::montecarlo::points {index1 index2 {added {}}} {
    set grid1 [grid $index1 $added]
    set grid2 [grid $index2 [expr {[llength $index2] ? $added : {}}]]
    set m [lsearch -exact $grid1 [::epcorner::plan::middle $index1]]
    set n [expr {[llength $index2] ? [lsearch -exact $grid2 [::epcorner::plan::middle $index2]] : 0}]
    set result {}
    foreach point [::epcorner::corners::order [llength $grid1] [expr {[llength $index2] ? [llength $grid2] : 0}] $m $n] {
        lassign $point a b
        lappend result [list [lindex $grid1 $a] [lindex $grid2 $b] grid]
    }
    lappend result [list [offgrid $index1 $grid1] [offgrid $index2 $grid2] off]
    return $result
}

# Name the entry of a point: "i,j" on the sigma grid, "off" off it
proc ::epcorner::montecarlo::spot {point} {
    lassign $point i j role
    return [expr {$role eq "off" ? "off" : "$i,$j"}]
}

# Return the axis values of a point, in ns and pF
proc ::epcorner::montecarlo::where {info point} {
    lassign $point i j role
    if {$role eq "off"} {return [list $i $j]}
    return [list [lindex [dict get $info index1] $i] [lindex [dict get $info index2] $j]]
}

# Return the terms {i j coefficient} of a line through two points of one axis, at x
proc ::epcorner::montecarlo::Line {axis p q x} {
    set xp [lindex $axis $p]
    set xq [lindex $axis $q]
    return [list [expr {($x - $xq) / ($xp - $xq)}] [expr {($xp - $x) / ($xp - $xq)}]]
}

# Return the two measured indices of a line nearest k, or nothing
proc ::epcorner::montecarlo::Nearest {indices k} {
    set others [lsearch -all -inline -not -exact $indices $k]
    if {[llength $others] < 2} {return {}}
    set sorted [lsort -integer -index 1 [lmap index $others {list $index [expr {abs($index - $k)}]}]]
    return [list [lindex $sorted 0 0] [lindex $sorted 1 0]]
}

# List the carried predictions of point (i, j), best first, from the points done
# Each is a list of {i j coefficient}; the coefficients of one sum to 1, so the point's
# deviation from nominal is predicted from the deviations already found. A point inside
# four done points is interpolated bilinearly in the axis values; a point off both
# reference lines takes the plane through them; otherwise a line through the two nearest
# done points of its row or column carries the deviation on in proportion to the slew
# step; last, the nearest done neighbour of its row or column alone.
proc ::epcorner::montecarlo::predictors {i j done index1 index2 reference} {
    lassign $reference m n
    set result {}
    set row [lmap point $done {expr {[lindex $point 1] == $j ? [lindex $point 0] : [continue]}}]
    set column [lmap point $done {expr {[lindex $point 0] == $i ? [lindex $point 1] : [continue]}}]

    # Interpolate inside the done points around it
    set lower1 {}; set upper1 {}; set lower2 {}; set upper2 {}
    foreach point $done {
        lassign $point pi pj
        if {$pi < $i && ($lower1 eq "" || $pi > $lower1)} {set lower1 $pi}
        if {$pi > $i && ($upper1 eq "" || $pi < $upper1)} {set upper1 $pi}
        if {$pj < $j && ($lower2 eq "" || $pj > $lower2)} {set lower2 $pj}
        if {$pj > $j && ($upper2 eq "" || $pj < $upper2)} {set upper2 $pj}
    }
    if {$lower1 ne "" && $upper1 ne ""} {
        lassign [Line $index1 $lower1 $upper1 [lindex $index1 $i]] c1 d1
        if {![llength $index2]} {
            if {[lsearch -exact $done [list $lower1 0]] >= 0 && [lsearch -exact $done [list $upper1 0]] >= 0} {
                lappend result [list [list $lower1 0 $c1] [list $upper1 0 $d1]]
            }
        } elseif {$lower2 ne "" && $upper2 ne ""} {
            lassign [Line $index2 $lower2 $upper2 [lindex $index2 $j]] c2 d2
            set corners [list [list $lower1 $lower2 [expr {$c1 * $c2}]] [list $upper1 $lower2 [expr {$d1 * $c2}]] \
                [list $lower1 $upper2 [expr {$c1 * $d2}]] [list $upper1 $upper2 [expr {$d1 * $d2}]]]
            set all 1
            foreach corner $corners {
                if {[lsearch -exact $done [lrange $corner 0 1]] < 0} {set all 0}
            }
            if {$all} {lappend result $corners}
        }
    }

    # Take the plane through the reference lines, which holds where the two slews add
    if {$i != $m && $j != $n && [lsearch -exact $done [list $m $j]] >= 0 &&
            [lsearch -exact $done [list $i $n]] >= 0 && [lsearch -exact $done [list $m $n]] >= 0} {
        lappend result [list [list $m $j 1] [list $i $n 1] [list $m $n -1]]
    }

    # Carry along the row, then along the column
    set pair [Nearest $row $i]
    if {[llength $pair]} {
        lassign $pair p q
        lassign [Line $index1 $p $q [lindex $index1 $i]] cp cq
        lappend result [list [list $p $j $cp] [list $q $j $cq]]
    }
    if {[llength $index2]} {
        set pair [Nearest $column $j]
        if {[llength $pair]} {
            lassign $pair p q
            lassign [Line $index2 $p $q [lindex $index2 $j]] cp cq
            lappend result [list [list $i $p $cp] [list $i $q $cq]]
        }
    }

    # Carry the nearest done neighbour alone
    foreach {line k axis} [list $row $i 1 $column $j 2] {
        if {![llength $line]} continue
        set near [lindex [lsort -integer -index 1 [lmap index $line {list $index [expr {abs($index - $k)}]}]] 0 0]
        lappend result [expr {$axis == 1 ? [list [list $near $j 1]] : [list [list $i $near 1]]}]
    }
    return $result
}

# Return a sample's linear prediction of every arc at every point with slopes: the sum
# of slope times shift, in ns
# rows are the sensitivity rows of the cell, at one point or several, and shifts
# transistor -> mV. Returns key -> "I.J" -> ns.
proc ::epcorner::montecarlo::moves {rows cell shifts} {
    set result {}
    foreach row $rows {
        if {[dict get $row cell] ne $cell} continue
        set transistor [dict get $row transistor]
        if {![dict exists $shifts $transistor]} {::epcorner::fail "the sample has no shift for $cell $transistor"}
        set arc [dict get $row arc]
        set point [dict get $row point]
        set before [expr {[dict exists $result $arc $point] ? [dict get $result $arc $point] : 0.0}]
        dict set result $arc $point [expr {$before + [dict get $row slope] * [dict get $shifts $transistor]}]
    }
    return $result
}

# Return the carried prediction of the point off the grid: the deviations of the four
# sigma-grid points around it, interpolated bilinearly (two points on a one-axis table)
# The point lies in the upper interval of each axis, so its neighbours are the last two
# points of each sigma grid. Returns one predictor, a list of {i j coefficient}.
proc ::epcorner::montecarlo::off_predictors {x y index1 index2 grid1 grid2} {
    set p1 [lindex $grid1 end-1]
    set q1 [lindex $grid1 end]
    lassign [Line $index1 $p1 $q1 $x] c1 d1
    if {![llength $index2]} {return [list [list [list $p1 0 $c1] [list $q1 0 $d1]]]}
    set p2 [lindex $grid2 end-1]
    set q2 [lindex $grid2 end]
    lassign [Line $index2 $p2 $q2 $y] c2 d2
    return [list [list [list $p1 $p2 [expr {$c1 * $c2}]] [list $q1 $p2 [expr {$d1 * $c2}]] \
        [list $p1 $q2 [expr {$c1 * $d2}]] [list $q1 $q2 [expr {$d1 * $d2}]]]]
}

# Plan the measurements of a cell's samples: the sigma grid and the point off it of
# every table, each measurement once
# added is a command prefix that returns the points a table adds to its sigma grid from
# the table's info. off is a command prefix called with the key, the info and the axis
# values of the point off the grid; it returns {pairs LIST measurements LIST base S},
# pairs being the {id field} pairs of the entry and base the nominal value there in s.
# Returns the plan with tables, entries and measurements cut to those points and, for
# each table, its points in measuring order and its sigma grid.
proc ::epcorner::montecarlo::plan {plan results keys added off} {
    set tables {}
    set entries {}
    set order {}
    set sigma {}
    set measurements {}
    foreach key $keys {
        if {![dict exists $plan tables $key]} {::epcorner::fail "[dict get $plan cell] has no table $key"}
        set info [dict get $plan tables $key]
        set index1 [dict get $info index1]
        set index2 [dict get $info index2]
        set extra [{*}$added $info]
        set points [points $index1 $index2 $extra]
        dict set tables $key $info
        dict set order $key $points
        dict set sigma $key [dict create grid1 [grid $index1 $extra] grid2 [grid $index2 [expr {[llength $index2] ? $extra : {}}]]]
        foreach point $points {
            lassign $point i j role

            # Build the point off the grid, which no nominal entry holds
            if {$role eq "off"} {
                set built [{*}$off $key $info $i $j]
                foreach measurement [dict get $built measurements] {
                    dict set measurements [dict get $measurement id] $measurement
                }
                dict set entries $key off [dict get $built pairs]
                dict set sigma $key base [dict get $built base]
                continue
            }
            set pairs [dict get $plan entries $key $i,$j]
            dict set entries $key $i,$j $pairs
            foreach {id field} $pairs {
                if {[dict exists $measurements $id]} continue
                set measurement [dict get $plan measurements $id]
                if {[dict get $measurement kind] eq "search"} {
                    if {![dict exists $results $id] || [dict get $results $id status] ne "ok"} {
                        ::epcorner::fail "$key has no nominal answer at ($i, $j) to start a sample's search from"
                    }
                }
                dict set measurements $id $measurement
            }
        }
    }
    return [dict merge $plan [dict create tables $tables entries $entries measurements $measurements order $order sigma $sigma]]
}

# Build the measurements of one table off the sigma grid, in every state it was built in
# No nominal run measured the point, so a search there starts from the nominal table
# interpolated at it; a delay needs no start, and its base is empty.
proc ::epcorner::montecarlo::Off {spec criteria grids tables key info x y} {
    set arc [dict get $info arc]
    set type [dict get $arc type]
    set pairs {}
    set measurements {}
    foreach state [dict get $info state] {
        if {[::epcorner::plan::is_delay $type]} {
            lassign [::epcorner::plan::delay_at $spec $criteria $grids $arc [dict get $info table] $state $x $y mc.off] measurement field
        } else {
            set second [expr {$type eq "min_pulse_width" ? $x : $y}]
            set measurement [::epcorner::plan::SearchAt $spec $criteria $grids $arc [dict get $info table] $state $x $second mc.off]
            set field value
        }
        lappend measurements $measurement
        lappend pairs [dict get $measurement id] $field
    }
    if {[::epcorner::plan::is_delay $type]} {return [dict create pairs $pairs measurements $measurements base {}]}
    if {![dict exists $tables $key rows]} {::epcorner::fail "$key has no nominal table to start its search off the grid from"}
    set table [dict create index1 [dict get $info index1] index2 [dict get $info index2] rows [dict get $tables $key rows]]
    return [dict create pairs $pairs measurements $measurements base [expr {[::epcorner::interp::at $table $x $y] * 1e-9}]]
}

# Build the measurements of one sample from its cell's sample plan
# A search starts at the table's reference point from the nominal answer moved by the
# sample's linear prediction there, and at every later point from the nominal answer moved
# by the deviation carried from the points of the same table already found in the deck.
# moves is key -> "I.J" -> ns and must hold each table's reference point. Returns the
# measurement list.
proc ::epcorner::montecarlo::session {plan results criteria moves} {
    set floor [dict get $criteria margin_sample]
    set share [dict get $criteria margin_sample_share]
    set names {}
    set measurements {}
    dict for {key points} [dict get $plan order] {
        set info [dict get $plan tables $key]
        set index1 [dict get $info index1]
        set index2 [dict get $info index2]
        set reference [list [::epcorner::plan::middle $index1] [expr {[llength $index2] ? [::epcorner::plan::middle $index2] : 0}]]
        if {![dict exists $moves $key [join $reference .]]} {::epcorner::fail "no linear prediction of $key for the sample"}
        set reference_move [expr {[dict get $moves $key [join $reference .]] * 1e-9}]
        set done {}
        foreach point $points {
            lassign $point i j role
            set state 0
            foreach {id field} [dict get $plan entries $key [spot $point]] {
                if {![dict exists $measurements $id]} {
                    set measurement [dict get $plan measurements $id]
                    if {[dict get $measurement kind] eq "search"} {
                        dict set names $id mc[dict size $names]
                        set move $reference_move
                        if {$role eq "off"} {
                            set base [dict get $plan sigma $key base]
                            set candidates [off_predictors $i $j $index1 $index2 \
                                [dict get $plan sigma $key grid1] [dict get $plan sigma $key grid2]]
                        } else {
                            set base [lindex [dict get $results $id values value] 0]
                            set candidates [predictors $i $j $done $index1 $index2 $reference]
                        }
                        dict set measurement prediction [expr {$base + $move}]
                        dict set measurement margin [expr {max($floor, $share * abs($move))}]
                        set carried {}
                        foreach terms $candidates {
                            set predictor {}
                            foreach term $terms {
                                lassign $term ti tj coefficient
                                set other [lindex [dict get $plan entries $key $ti,$tj] [expr {2 * $state}]]
                                if {![dict exists $names $other]} {set predictor {}; break}
                                lappend predictor [list [dict get $names $other] \
                                    [lindex [dict get $results $other values value] 0] $coefficient]
                            }
                            if {[llength $predictor]} {lappend carried $predictor}
                        }
                        dict set measurement carry [dict create name [dict get $names $id] base $base \
                            floor $floor share $share predictors $carried]
                    }
                    dict set measurements $id $measurement
                }
                incr state
            }
            if {$role ne "off"} {lappend done [list $i $j]}
        }
    }
    return [dict values $measurements]
}

# Return the moments of a set of values
# mean; standard deviation with N - 1; skewness and excess kurtosis by the bias-adjusted
# estimators G1 and G2 (D. N. Joanes and C. A. Gill, Comparing Measures of Sample
# Skewness and Kurtosis, The Statistician 47, 1998); the standard error of the standard
# deviation s / sqrt(2 (N - 1)) of normal samples; the least and greatest value.
proc ::epcorner::montecarlo::moments {values} {
    foreach value $values {
        if {![::epcorner::is_number $value]} {::epcorner::fail "moments: '$value' is not a number"}
    }
    set n [llength $values]
    if {$n < 4} {::epcorner::fail "moments: $n values, the excess kurtosis needs at least 4"}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    set mean [expr {$sum / $n}]
    set m2 0.0
    set m3 0.0
    set m4 0.0
    foreach value $values {
        set d [expr {$value - $mean}]
        set m2 [expr {$m2 + $d * $d}]
        set m3 [expr {$m3 + $d * $d * $d}]
        set m4 [expr {$m4 + $d * $d * $d * $d}]
    }
    if {$m2 <= 0} {::epcorner::fail "moments: all $n values are equal, so skewness and kurtosis are undefined"}
    set variance [expr {$m2 / ($n - 1)}]
    set sd [expr {sqrt($variance)}]
    set skewness [expr {double($n) / (($n - 1) * ($n - 2)) * $m3 / ($sd * $sd * $sd)}]
    set kurtosis [expr {double($n) * ($n + 1) / (($n - 1) * ($n - 2) * ($n - 3)) * $m4 / ($variance * $variance) \
        - 3.0 * ($n - 1) * ($n - 1) / (($n - 2) * ($n - 3))}]
    return [dict create n $n mean $mean sd $sd skewness $skewness kurtosis $kurtosis \
        se_sd [expr {$sd / sqrt(2.0 * ($n - 1))}] min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]]
}

# Hold a standard deviation to the root-sum-square of slope times sigma
# Both in ns; the bound is errors standard errors of the deviation. Returns
# {pass error bound}, the error being the deviation less the root-sum-square.
proc ::epcorner::montecarlo::agree {sd se rss errors} {
    foreach {name value} [list "standard deviation" $sd "standard error" $se "root-sum-square" $rss "error count" $errors] {
        if {![::epcorner::is_number $value] || $value < 0} {::epcorner::fail "agreement: $name is not a number of zero or more: '$value'"}
    }
    set bound [expr {$errors * $se}]
    set error [expr {$sd - $rss}]
    return [dict create pass [expr {abs($error) <= $bound}] error $error bound $bound]
}

# Return the root-sum-square of slope times sigma of every arc of a cell, in ns
proc ::epcorner::montecarlo::rss {rows cell} {
    set sums {}
    foreach row $rows {
        if {[dict get $row cell] ne $cell} continue
        set term [expr {[dict get $row slope] * [dict get $row sigma]}]
        dict set sums [dict get $row arc] [expr {([dict exists $sums [dict get $row arc]] ? [dict get $sums [dict get $row arc]] : 0.0) + $term * $term}]
    }
    return [dict map {arc sum} $sums {expr {sqrt($sum)}}]
}

# Hold the shifts of a cell's samples, each over its own sigma, to a standard normal
# samples is index -> transistor -> mV and sigmas transistor -> mV. The pooled mean must
# lie within errors standard errors of 0 and the standard deviation within errors
# standard errors of 1. Returns the moments with {pass mean_bound sd_bound}.
proc ::epcorner::montecarlo::normal_check {samples sigmas errors} {
    set values {}
    dict for {index shifts} $samples {
        dict for {transistor sigma} $sigmas {
            if {![dict exists $shifts $transistor]} {::epcorner::fail "sample $index has no shift for $transistor"}
            set shift [dict get $shifts $transistor]
            if {![::epcorner::is_number $shift]} {::epcorner::fail "sample $index: the shift of $transistor is not a number: '$shift'"}
            lappend values [expr {$shift / $sigma}]
        }
        if {[dict size $shifts] != [dict size $sigmas]} {::epcorner::fail "sample $index has [dict size $shifts] shifts for [dict size $sigmas] transistors"}
    }
    set moments [moments $values]
    set n [dict get $moments n]
    set mean_bound [expr {$errors / sqrt($n)}]
    set sd_bound [expr {$errors / sqrt(2.0 * ($n - 1))}]
    set pass [expr {abs([dict get $moments mean]) <= $mean_bound && abs([dict get $moments sd] - 1.0) <= $sd_bound}]
    return [dict merge $moments [dict create pass $pass mean_bound $mean_bound sd_bound $sd_bound]]
}

# Return the folder of a scope's samples
proc ::epcorner::montecarlo::folder {build scope} {
    return [file join $build reports $scope montecarlo]
}

# Return the path of one sample's shift file
proc ::epcorner::montecarlo::sample_path {build scope cell index} {
    return [file join [folder $build $scope] $cell sample_$index.csv]
}

# Return the tables of a cell that the scope's statistical set measures
# tables are the cell's nominal tables; a cell without its own list in the spec takes
# every table whose nominal run passed. The same set goes through the sensitivity, corner
# and Monte Carlo stages.
proc ::epcorner::montecarlo::keys {cells scope cell tables} {
    if {[dict exists $cells sigma_tables $scope $cell]} {
        set keys [dict get $cells sigma_tables $scope $cell]
        foreach key $keys {
            if {![dict exists $tables $key]} {::epcorner::fail "the statistical set names $cell $key, which the plan lacks"}
            if {[dict get $tables $key status] ne "ok"} {
                ::epcorner::fail "the statistical set names $cell $key, whose nominal table failed: [dict get $tables $key reason]"
            }
        }
        return $keys
    }
    return [dict keys [dict filter $tables script {key table} {expr {[dict get $table status] eq "ok"}}]]
}

# Plan a cell's samples from its nominal files: the scope's tables, or the keys given
# Returns {sample_plan results}, the results being the cell's nominal ones.
proc ::epcorner::montecarlo::Planned {build scope cell cells criteria {keys {}}} {
    lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
    set tables [::epcorner::tables::assemble $plan $results $criteria]
    if {![llength $keys]} {set keys [keys $cells $scope $cell $tables]}
    set off [list ::epcorner::montecarlo::Off [dict get $cells cells $cell] $criteria [::epcorner::plan::grids $criteria] $tables]
    return [list [plan $plan $results $keys [list ::epcorner::montecarlo::added_by $criteria] $off] $results]
}

# Draw and write the samples of a cell, and plan one session each
# Each sample's shifts are written in the variant format and read back, so the session
# runs exactly the shifts of the file that bin/epcorner deck takes. Returns
# {plan PLAN sessions LIST}.
proc ::epcorner::montecarlo::sessions {build scope cell cells criteria rows {count {}}} {
    lassign [Planned $build $scope $cell $cells $criteria] sample_plan results

    # Predict from the slopes at the reference points
    # Starts from the slopes at each slope-grid point cost more transients a search in four
    # trials on the ci build (6.16 to 6.56 against 5.86), so they are not taken
    # (signoff/pending, figure:montecarlo-search-cost).
    set reference_rows [lmap row $rows {expr {[dict exists $row role] && [dict get $row role] ne "reference" ? [continue] : $row}}]
    ::epcorner::spit [file join $build plan $scope $cell.montecarlo.tcl] \
        "# Sample plan of $cell, written by epcorner\n[list set plan $sample_plan]\n"
    set subckt [::epcorner::kit::subckt $cell]
    set coefficients [::epcorner::variant::load [file join [::epcorner::cli::Folder] variation.tcl]]
    if {$count eq ""} {set count [dict get $criteria montecarlo_samples]}
    set sessions {}
    for {set index 1} {$index <= $count} {incr index} {
        set drawn [::epcorner::variant::sample $subckt $coefficients [dict get $criteria montecarlo_seed] $index]
        set path [sample_path $build $scope $cell $index]
        ::epcorner::variant::write_file $path [::epcorner::variant::sample_vector $drawn]
        set vector [::epcorner::variant::read_file $path $subckt]
        set shifts [dict map {name value} $vector {expr {$value * 1000.0}}]
        set measurements [session $sample_plan $results $criteria [moves $reference_rows $cell $shifts]]
        lappend sessions [list $cell.sample_$index [file join $build runs $scope montecarlo $cell sample_$index] $cell \
            $measurements [::epcorner::variant::netlist $cell $vector]]
    }
    ::epcorner::say "montecarlo $cell: $count samples of [dict size [dict get $sample_plan tables]] tables, [llength [lindex $sessions 0 3]] measurements a session"
    return [dict create plan $sample_plan sessions $sessions]
}

# Read the shift files of a cell's samples: index -> transistor -> mV
proc ::epcorner::montecarlo::read_samples {build scope cell count} {
    set subckt [::epcorner::kit::subckt $cell]
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        set path [sample_path $build $scope $cell $index]
        if {![file exists $path]} {::epcorner::fail "no sample file $path"}
        set vector [::epcorner::variant::read_file $path $subckt]
        dict set result $index [dict map {name value} $vector {expr {$value * 1000.0}}]
    }
    return $result
}

# Return every value of a cell's samples: key -> spot -> {i I j J role R values LIST failures LIST}
# The spot is "i,j" on the sigma grid and "off" off it, where i and j are axis values.
# sample_results is index -> results. A failed measurement leaves its sample out of
# values and adds "sample INDEX: reason" to failures.
proc ::epcorner::montecarlo::values {plan sample_results criteria} {
    set result {}
    dict for {key points} [dict get $plan order] {
        foreach point $points {
            lassign $point i j role
            set values {}
            set failures {}
            dict for {index results} $sample_results {
                if {[catch {::epcorner::tables::Entry $results [dict get $plan measurements] [dict get $plan entries $key [spot $point]] $criteria} value]} {
                    lappend failures "sample $index: [string map {{epcorner: } {}} $value]"
                } else {
                    lappend values [expr {$value * 1e9}]
                }
            }
            dict set result $key [spot $point] [dict create i $i j $j role $role values $values failures $failures]
        }
    }
    return $result
}

# Return the statistics of every table point: key -> spot -> moments, or {failed N reason R}
# A point where any sample failed gets no statistics.
proc ::epcorner::montecarlo::statistics {values} {
    set result {}
    dict for {key points} $values {
        dict for {point item} $points {
            set failures [dict get $item failures]
            if {[llength $failures]} {
                dict set result $key $point [dict create role [dict get $item role] failed [llength $failures] reason [lindex $failures 0]]
                continue
            }
            dict set result $key $point [dict merge [dict create role [dict get $item role]] [moments [dict get $item values]]]
        }
    }
    return $result
}

# Write the values of a cell's samples as CSV, one row a sample and point
proc ::epcorner::montecarlo::write_values {path values} {
    variable value_header
    set lines [list [join $value_header ,]]
    dict for {key points} $values {
        dict for {point item} $points {
            set index 0
            foreach value [dict get $item values] {
                lappend lines [join [list $key [dict get $item i] [dict get $item j] [dict get $item role] [incr index] [format %.9g $value]] ,]
            }
        }
    }
    ::epcorner::spit $path "[join $lines \n]\n"
}

# Write the results file of each of a cell's samples and return index -> results
# The files are kept before any statistic is taken, so a later run can take them again;
# write 0 takes results that were read from those files and writes nothing.
proc ::epcorner::montecarlo::Keep {build scope cell parsed count {write 1}} {
    set sample_results {}
    for {set index 1} {$index <= $count} {incr index} {
        set results [dict get $parsed $cell.sample_$index results]
        if {$write} {
            ::epcorner::spit [file join $build results $scope montecarlo $cell sample_$index.tcl] \
                "# Results of $cell sample $index, parsed by epcorner\n[list set results $results]\n"
        }
        dict set sample_results $index $results
    }
    return $sample_results
}

# Collect a cell's finished samples: values, statistics and checks
# sample_results is index -> results. Returns {rows LIST misses LIST normal N cost C}, C the
# transients a search at each sigma grid point.
proc ::epcorner::montecarlo::collect {build scope cell plan sample_results rows criteria count} {
    set values [values $plan $sample_results $criteria]
    write_values [file join [folder $build $scope] $cell.values.csv] $values
    set statistics [statistics $values]
    ::epcorner::spit [file join [folder $build $scope] $cell.statistics.tcl] \
        "# Moments of every table point of $cell over its samples, in ns, written by epcorner\n[list set statistics $statistics]\n"
    set checked [check $build $scope $cell $plan $statistics $rows $count $criteria]
    return [dict merge $checked [dict create cost [search_cost $plan $sample_results]]]
}

# Check a cell's statistics: failed points, the deviation at each reference point
# against the root-sum-square of slope times sigma, and the drawn shifts
# Returns {rows LIST misses LIST normal N}, a miss being {cell key reason}.
proc ::epcorner::montecarlo::check {build scope cell plan statistics rows count criteria} {
    variable errors
    set lines {}
    set misses {}
    set sums [rss $rows $cell]
    set nominal [::epcorner::read_variable [file join $build reports $scope $cell.reference_values.tcl] nominal]
    dict for {key points} $statistics {
        set failed [dict filter $points script {point item} {dict exists $item failed}]
        if {[dict size $failed]} {
            set counts [lmap {point item} $failed {string cat "($point) [dict get $item failed]"}]
            lappend misses [list $cell $key "failed samples at [dict size $failed] points: [join $counts {, }]; first: [dict get [lindex [dict values $failed] 0] reason]"]
        }
        set info [dict get $plan tables $key]
        set i [::epcorner::plan::middle [dict get $info index1]]
        set j [expr {[llength [dict get $info index2]] ? [::epcorner::plan::middle [dict get $info index2]] : 0}]
        set line [dict create cell $cell key $key point $i,$j]
        if {![dict exists $sums $key] || ![dict exists $nominal $key]} {::epcorner::fail "$cell has no sensitivity rows for $key"}
        dict set line rss [dict get $sums $key]
        dict set line nominal [dict get $nominal $key]
        set item [dict get $points $i,$j]
        if {[dict exists $item failed]} {
            dict set line result "failed"
            lappend lines $line
            continue
        }
        set agreement [agree [dict get $item sd] [dict get $item se_sd] [dict get $sums $key] $errors]
        set line [dict merge $line $item $agreement]
        if {![dict get $agreement pass]} {
            lappend misses [list $cell $key [format "standard deviation %.3f ps at the reference point against a root-sum-square of %.3f ps, %+.3f ps against %.3f ps (%d standard errors of %d samples)" \
                [expr {[dict get $item sd] * 1000}] [expr {[dict get $sums $key] * 1000}] [expr {[dict get $agreement error] * 1000}] \
                [expr {[dict get $agreement bound] * 1000}] $errors $count]]
        }
        dict set line result [expr {[dict get $agreement pass] ? "pass" : "miss"}]
        lappend lines $line
    }

    # Hold the drawn shifts to a standard normal
    set subckt [::epcorner::kit::subckt $cell]
    set sigmas [::epcorner::variant::sigmas $subckt [::epcorner::variant::load [file join [::epcorner::cli::Folder] variation.tcl]]]
    set normal [normal_check [read_samples $build $scope $cell $count] $sigmas $errors]
    return [dict create rows $lines misses $misses normal $normal]
}

# Plan a cell's samples once its sensitivities exist, for the nominal stage's pool
# Returns {montecarlo sessions}; a cell outside the scope's Monte Carlo set has none.
proc ::epcorner::montecarlo::Follow {build scope cells criteria names cell rows} {
    variable followed
    if {$cell ni $names} {return {montecarlo {}}}
    set prepared [sessions $build $scope $cell $cells $criteria $rows]
    dict set followed $cell $prepared
    return [list montecarlo [dict get $prepared sessions]]
}

# Run the samples of a scope from the files of its earlier stages
# count, when given, runs only the first samples. Returns the stage's result.
proc ::epcorner::montecarlo::stage {build scope names cells criteria workers {count {}}} {
    variable followed {}
    lassign [::epcorner::slopes::load $build $scope $cells] rows
    set sessions {}
    foreach cell $names {
        set prepared [sessions $build $scope $cell $cells $criteria $rows $count]
        dict set followed $cell $prepared
        lappend sessions {*}[dict get $prepared sessions]
    }
    # Record a run of part of the scope's cells under a label of its own, so that it does
    # not replace the figures of a run of the other cells
    set label "montecarlo $scope"
    if {[lsort $names] ne [lsort [dict get $cells scopes $scope]]} {append label " [join $names { }]"}
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers $label]
    ::epcorner::stages::record $build $scope $::epcorner::stages::last
    foreach cell $names {
        ::epcorner::stages::List $build $scope montecarlo $cell [dict get $followed $cell sessions]
    }
    return [collect_all $build $scope $names $rows $parsed $criteria]
}

# Collect every cell of a scope from its finished samples and write the misses
# parsed is session name -> parsed log; keep 0 takes results read from their files and
# writes none. Returns {cells cell -> check, misses LIST}.
proc ::epcorner::montecarlo::collect_all {build scope names rows parsed criteria {keep 1}} {
    variable followed
    set result {}
    set misses {}

    # Keep every cell's results files before any statistic can stop the stage
    set kept {}
    foreach cell $names {
        set count [llength [dict get $followed $cell sessions]]
        dict set kept $cell [Keep $build $scope $cell $parsed $count $keep]
    }
    foreach cell $names {
        set prepared [dict get $followed $cell]
        set count [llength [dict get $prepared sessions]]
        set checked [collect $build $scope $cell [dict get $prepared plan] [dict get $kept $cell] $rows $criteria $count]
        dict set result $cell [dict merge $checked [dict create count $count]]
        lappend misses {*}[dict get $checked misses]
    }
    set lines [lmap miss $misses {join $miss " "}]
    ::epcorner::spit [file join [folder $build $scope] misses.txt] [join $lines \n][expr {[llength $lines] ? "\n" : ""}]
    foreach miss $misses {::epcorner::say "montecarlo check: [join $miss { }]"}
    return [dict create cells $result misses $misses]
}

# Read a scope's Monte Carlo misses: {cell key reason} a line
proc ::epcorner::montecarlo::read_misses {build scope names} {
    return [::epcorner::read_reasons [file join [folder $build $scope] misses.txt] $names "Monte Carlo misses"]
}

# Return the transients a search at every point of the sigma grids, averaged over tables
# and samples: place -> {searches N transients T}, the place being "a,b", a and b the
# point's place on its sigma grid (b is 0 on a one-axis table), or "off" for the point
# off the grid.
proc ::epcorner::montecarlo::search_cost {plan sample_results} {
    set result {}
    dict for {key points} [dict get $plan order] {
        set grid1 [dict get $plan sigma $key grid1]
        set grid2 [dict get $plan sigma $key grid2]
        foreach point $points {
            lassign $point i j role
            set place [expr {$role eq "off" ? "off" : "[lsearch $grid1 $i],[lsearch $grid2 $j]"}]
            foreach {id field} [dict get $plan entries $key [spot $point]] {
                if {[dict get $plan measurements $id kind] ne "search"} continue
                dict for {index results} $sample_results {
                    if {![dict exists $results $id]} continue
                    dict incr result $place,searches
                    dict incr result $place,transients [dict get $results $id transients]
                }
            }
        }
    }
    set cost {}
    foreach name [lsort [dict keys $result *,searches]] {
        set place [string range $name 0 end-9]
        dict set cost $place [dict create searches [dict get $result $name] transients [dict get $result $place,transients]]
    }
    return $cost
}

# Draw a histogram of sample values with the normal curve of the same mean and deviation
# values are in ns and drawn in ps from nominal.
proc ::epcorner::montecarlo::histogram {path title values nominal terminal} {
    set moments [moments $values]
    set shifted [lmap value $values {expr {($value - $nominal) * 1000.0}}]
    set mean [expr {([dict get $moments mean] - $nominal) * 1000.0}]
    set sd [expr {[dict get $moments sd] * 1000.0}]
    set width [expr {$sd / 2.0}]
    set low [expr {floor(min([tcl::mathfunc::min {*}$shifted], $mean - 3 * $sd) / $width) * $width}]
    set high [expr {ceil(max([tcl::mathfunc::max {*}$shifted], $mean + 3 * $sd) / $width) * $width}]
    set counts [lrepeat [expr {int(round(($high - $low) / $width)) + 1}] 0]
    foreach value $shifted {
        set bin [expr {int(floor(($value - $low) / $width))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set n [llength $values]
    set script [list "set terminal $terminal noenhanced size 900,420" "set output [::epcorner::reference::Quote $path]" \
        "set style fill solid 0.5 border -1" "set title [::epcorner::reference::Quote $title]" \
        "set xlabel 'sample less nominal (ps)'" "set ylabel 'samples'" "set grid ytics" "set key top right" \
        "set xrange \[$low:$high\]" "set samples 400" "\$data << EOD"]
    set bin 0
    foreach count $counts {
        lappend script [format "%.6g %d" [expr {$low + ($bin + 0.5) * $width}] $count]
        incr bin
    }
    lappend script EOD \
        [format "normal(x) = %d * %.9g / (%.9g * sqrt(2 * pi)) * exp(-0.5 * ((x - %.9g) / %.9g) ** 2)" $n $width $sd $mean $sd] \
        [format "plot \$data using 1:2:(%.9g) with boxes title '%d samples', normal(x) with lines linewidth 2 title 'normal, mean %.3f ps, deviation %.3f ps'" \
            $width $n $mean $sd] "set output"
    file delete $path
    set output [::epcorner::reference::Gnuplot {} [join $script \n]]
    if {[string trim $output] ne ""} {::epcorner::fail "gnuplot printed while drawing $path: [string trim $output]"}
    if {![file exists $path] || [file size $path] < 8} {::epcorner::fail "gnuplot wrote no picture $path"}
    return $path
}

# Return every value of a cell's values file: key -> spot -> sample -> ns
proc ::epcorner::montecarlo::read_all_values {path} {
    variable value_header
    if {![file exists $path]} {::epcorner::fail "no values file $path"}
    set lines [split [string trim [::epcorner::slurp $path]] \n]
    if {[lindex $lines 0] ne [join $value_header ,]} {::epcorner::fail "$path line 1 is not the header [join $value_header ,]"}
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $value_header]} {::epcorner::fail "$path line $number has [llength $fields] fields"}
        lassign $fields key i j role sample value
        if {$role ni {grid off}} {::epcorner::fail "$path line $number: role is neither grid nor off: '$role'"}
        if {![::epcorner::is_number $value]} {::epcorner::fail "$path line $number: value is not a number: '$value'"}
        set point [spot [list $i $j $role]]
        if {[dict exists $result $key $point $sample]} {::epcorner::fail "$path line $number repeats sample $sample of $key at ($point)"}
        dict set result $key $point $sample $value
    }
    return $result
}

# Return the values of one table point from a cell's values file: sample -> ns
proc ::epcorner::montecarlo::read_values {path key point} {
    set values [read_all_values $path]
    if {![dict exists $values $key $point]} {::epcorner::fail "$path holds no value of $key at ($point)"}
    return [dict get $values $key $point]
}

# Return the cells of one table's row at its reference point, in ns and ps
# row holds key, nominal, rss and result, and unless it failed mean, sd, se_sd,
# skewness, kurtosis, min and max, all in ns.
proc ::epcorner::montecarlo::ReferenceRow {row} {
    if {[dict get $row result] eq "failed"} {
        return [list [dict get $row key] [format %.5f [dict get $row nominal]] - - - - \
            [format %.3f [expr {[dict get $row rss] * 1000}]] - - - - failed]
    }
    return [list [dict get $row key] [format %.5f [dict get $row nominal]] \
        [format %.5f [dict get $row mean]] [format %+.3f [expr {([dict get $row mean] - [dict get $row nominal]) * 1000}]] \
        [format %.3f [expr {[dict get $row sd] * 1000}]] [format %.3f [expr {[dict get $row se_sd] * 1000}]] \
        [format %.3f [expr {[dict get $row rss] * 1000}]] [format %.3f [dict get $row skewness]] \
        [format %.3f [dict get $row kurtosis]] [format %.5f [dict get $row min]] [format %.5f [dict get $row max]] \
        [dict get $row result]]
}

# Write the Monte Carlo report of a scope and print its checks
# samples is the result of collect_all.
proc ::epcorner::montecarlo::finish {build scope samples rows criteria made} {
    variable errors
    set base [dict get $criteria montecarlo_seed]
    set lines [list "# Monte Carlo samples" ""]
    set pictures {}
    dict for {cell checked} [dict get $samples cells] {
        set count [dict get $checked count]
        set plan [::epcorner::read_variable [file join $build plan $scope $cell.montecarlo.tcl] plan]
        set statistics [::epcorner::read_variable [file join [folder $build $scope] $cell.statistics.tcl] statistics]
        lappend lines "## $cell" "" \
            "$count samples on base seed $base, indices 1 to $count. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of \"$cell:INDEX\" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/$scope/montecarlo/$cell/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis." "" \
            "At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within $errors standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods." "" \
            "| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach row [dict get $checked rows] {
            lappend lines [::epcorner::report::row [ReferenceRow $row]]
        }

        # Show the deviation at every point of each table
        lappend lines "" "Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off." "" \
            "| arc | points |" "|---|---|"
        dict for {key points} $statistics {
            set info [dict get $plan tables $key]
            set items {}
            foreach point [dict get $plan order $key] {
                lassign $point i j role
                set item [dict get $points [spot $point]]
                lassign [where $info $point] x y
                set where [format %g $x][expr {[llength [dict get $info index2]] ? ", [format %g $y]" : ""}]
                set value [expr {[dict exists $item failed] ? "failed in [dict get $item failed]" : [format %.3f [expr {[dict get $item sd] * 1000}]]}]
                lappend items "([string map {| /} $where])[expr {$role eq "off" ? " off" : ""}]: $value"
            }
            lappend lines [::epcorner::report::row [list $key [join $items {; }]]]
        }

        # Print the search cost at every sigma grid point
        set cost [dict get $checked cost]
        if {[dict size $cost]} {
            lappend lines "" "Transients a search at each place on the sigma grid (row, column, counted from 0 on each table's own grid; the reference point is the middle of each axis) and off it, over every constraint table and sample:" "" \
                "| point | searches | transients | transients a search |" "|---|---|---|---|"
            set all 0
            set total 0
            dict for {place item} $cost {
                set average [expr {double([dict get $item transients]) / [dict get $item searches]}]
                ::epcorner::say [format "montecarlo %s: point %s, %d searches, %.2f transients a search" $cell $place [dict get $item searches] $average]
                lappend lines [::epcorner::report::row [list $place [dict get $item searches] [dict get $item transients] [format %.2f $average]]]
                incr all [dict get $item searches]
                incr total [dict get $item transients]
            }
            lappend lines [::epcorner::report::row [list all $all $total [format %.2f [expr {double($total) / $all}]]]]
        }

        # Hold the drawn shifts to a standard normal
        set normal [dict get $checked normal]
        lappend lines "" [format "Drawn shifts of every transistor over all samples, each over its own sigma (%d values): mean %.4f against 0 within %.4f, standard deviation %.4f against 1 within %.4f (%d standard errors): %s." \
            [dict get $normal n] [dict get $normal mean] [dict get $normal mean_bound] [dict get $normal sd] [dict get $normal sd_bound] $errors \
            [expr {[dict get $normal pass] ? "pass" : "MISS"}]]

        # Draw the histograms of CLK to Q cell_rise and the rising setup of D
        set terminal {}
        foreach key {Q|CLK|rising_edge|cell_rise D|CLK|setup_rising|rise_constraint} {
            if {![dict exists $statistics $key]} continue
            set info [dict get $plan tables $key]
            set point [::epcorner::plan::middle [dict get $info index1]],[::epcorner::plan::middle [dict get $info index2]]
            if {[dict exists $statistics $key $point failed]} continue
            if {$terminal eq ""} {set terminal [::epcorner::reference::terminal]}
            set nominal [::epcorner::read_variable [file join $build reports $scope $cell.reference_values.tcl] nominal]
            set values [dict values [read_values [file join [folder $build $scope] $cell.values.csv] $key $point]]
            set name $cell.[string map {| .} $key].png
            set path [file join [folder $build $scope] pictures $name]
            file mkdir [file dirname $path]
            histogram $path "$cell $key at its reference point, $count samples" $values [dict get $nominal $key] $terminal
            lappend lines "" "!\[[string map {| { }} $key]\](montecarlo/$name)"
            lappend pictures $path
        }
        lappend lines ""
    }

    # List the misses
    set misses [dict get $samples misses]
    lappend lines "[llength $misses] misses." ""
    foreach miss $misses {
        lassign $miss cell key reason
        lappend lines "- $cell `$key`: $reason"
    }
    set path [file join $build reports $scope montecarlo.md]
    ::epcorner::spit $path [::epcorner::report::headed "[join $lines \n]\n" $made]
    ::epcorner::say "montecarlo: wrote $path"

    # Stop on drawn shifts that are not standard normal, which no arc can stand in for
    dict for {cell checked} [dict get $samples cells] {
        set normal [dict get $checked normal]
        if {![dict get $normal pass]} {
            ::epcorner::fail [format "%s: drawn shifts over their sigmas have mean %.4f (bound %.4f) and standard deviation %.4f (bound 1 +- %.4f)" \
                $cell [dict get $normal mean] [dict get $normal mean_bound] [dict get $normal sd] [dict get $normal sd_bound]]
        }
    }
    return [dict create report $path pictures $pictures]
}

# Command line: run the Monte Carlo stage of a scope from the files of its earlier stages
# --samples runs only the first samples; --from statistics computes the statistics and
# the report again from the sample results of an earlier run. Either way the sigma tables
# are built again and the scope's library is written again with them.
proc ::epcorner::montecarlo::command {arguments} {
    variable followed
    lassign [::epcorner::cli::Options $arguments {scope ci workers 0 build build spec spec samples {} from simulate}] options
    dict with options {}
    if {$from ni {simulate statistics}} {::epcorner::fail "--from takes simulate or statistics, not $from"}
    ::epcorner::cli::SpecFolder $spec
    lassign [::epcorner::cli::Load] criteria cells
    set words "bin/epcorner montecarlo --scope $scope"
    if {$samples ne ""} {append words " --samples $samples"}
    if {$from ne "simulate"} {append words " --from $from"}
    set made [::epcorner::report::heading $words]
    set names [::epcorner::spec::sample $cells $scope montecarlo]
    lassign [::epcorner::slopes::load $build $scope $cells] rows
    if {$from eq "simulate"} {
        set result [stage $build $scope $names $cells $criteria $workers $samples]
    } else {
        set followed {}
        set parsed {}
        foreach cell $names {
            set plan [::epcorner::read_variable [file join $build plan $scope $cell.montecarlo.tcl] plan]
            set count [expr {$samples eq "" ? [dict get $criteria montecarlo_samples] : $samples}]
            set sessions {}
            for {set index 1} {$index <= $count} {incr index} {
                lappend sessions [list $cell.sample_$index]
                dict set parsed $cell.sample_$index results \
                    [::epcorner::read_variable [file join $build results $scope montecarlo $cell sample_$index.tcl] results]
            }
            dict set followed $cell [dict create plan $plan sessions $sessions]
        }
        set result [collect_all $build $scope $names $rows $parsed $criteria 0]
    }
    finish $build $scope $result $rows $criteria $made

    # Write the library again with its sigma tables
    ::epcorner::lvf::stage $build $scope $cells $criteria
    return $result
}

# Hold one sample's CLK to Q cell_rise at its reference point to the hand-written deck
# run on the netlist that bin/epcorner deck writes from the sample's shift file
proc ::epcorner::montecarlo::hand {build scope {index 1}} {
    set made [::epcorner::report::heading "bin/epcorner montecarlo-hand --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    set cell sg13g2_dfrbp_1
    set key Q|CLK|rising_edge|cell_rise
    set bound_ps 0.1
    set variant [sample_path $build $scope $cell $index]
    lassign [::epcorner::cornercheck::hand_run $build $cell $variant $criteria] hand slew load

    # Take the sample's own value from its session
    set plan [::epcorner::read_variable [file join $build plan $scope $cell.montecarlo.tcl] plan]
    set info [dict get $plan tables $key]
    set point [::epcorner::plan::middle [dict get $info index1]],[::epcorner::plan::middle [dict get $info index2]]
    set values [read_values [file join [folder $build $scope] $cell.values.csv] $key $point]
    if {![dict exists $values $index]} {::epcorner::fail "hand check: sample $index has no value of $key at ($point)"}
    return [::epcorner::cornercheck::hand_report [file join $build reports $scope montecarlo_hand.md] \
        "A Monte Carlo sample against a hand-written deck" \
        "The hand-written deck templates/hand_delay.sp runs one CLK to Q rising edge of $cell at its reference point ($slew ns, $load pF) on the netlist that bin/epcorner deck writes from the shift file $variant of sample $index. The sample value is that sample's $key at the point, from its own session. The two must agree within $bound_ps ps." \
        sample [dict get $values $index] %.6f $hand $bound_ps $made]
}

# Compare two files byte for byte; returns nothing, or the first difference
# A missing file fails, as a check that cannot run.
proc ::epcorner::montecarlo::same {label first second} {
    foreach path [list $first $second] {
        if {![file isfile $path]} {::epcorner::fail "order check: $label: no file $path"}
    }
    set a [::epcorner::slurp $first]
    set b [::epcorner::slurp $second]
    if {$a eq $b} {return {}}
    set k 0
    while {$k < min([string length $a], [string length $b]) && [string index $a $k] eq [string index $b $k]} {incr k}
    return [list "$label: the files differ first at character [expr {$k + 1}] ($first, $second)"]
}

# Draw the first samples of the scope's first cell in two orders and run them with 1 and
# with 2 workers; the shift files and the printed results must agree byte for byte
# The runs measure CLK to Q cell_rise and the rising setup of D at their reference points.
proc ::epcorner::montecarlo::order_check {build scope {count 3}} {
    set made [::epcorner::report::heading "bin/epcorner montecarlo-order --scope $scope"]
    lassign [::epcorner::cli::Load] criteria cells
    set cell [lindex [::epcorner::spec::sample $cells $scope montecarlo] 0]
    set keys {Q|CLK|rising_edge|cell_rise D|CLK|setup_rising|rise_constraint}
    set root [file join $build runs $scope montecarlo_order]
    file delete -force $root
    set subckt [::epcorner::kit::subckt $cell]
    set coefficients [::epcorner::variant::load [file join [::epcorner::cli::Folder] variation.tcl]]
    set base [dict get $criteria montecarlo_seed]
    set indices [lmap index [lrepeat $count x] {incr n}]
    unset n

    # Draw forward and backward, and compare with the stage's own files
    set problems {}
    foreach order {forward backward} list [list $indices [lreverse $indices]] {
        foreach index $list {
            set path [file join $root $order sample_$index.csv]
            ::epcorner::variant::write_file $path [::epcorner::variant::sample_vector [::epcorner::variant::sample $subckt $coefficients $base $index]]
        }
    }
    foreach index $indices {
        set forward [file join $root forward sample_$index.csv]
        lappend problems {*}[same "sample $index in the two orders" $forward [file join $root backward sample_$index.csv]]
        lappend problems {*}[same "sample $index against the stage's file" $forward [sample_path $build $scope $cell $index]]
    }

    # Run the samples with one worker in order and with two in reverse
    lassign [Planned $build $scope $cell $cells $criteria $keys] sample_plan results
    lassign [::epcorner::slopes::load $build $scope $cells] rows
    foreach key $keys {dict set sample_plan order $key [lrange [dict get $sample_plan order $key] 0 0]}
    set printed {}
    set transients 0
    foreach workers {1 2} list [list $indices [lreverse $indices]] {
        set sessions {}
        foreach index $list {
            set vector [::epcorner::variant::read_file [file join $root forward sample_$index.csv] $subckt]
            set shifts [dict map {name value} $vector {expr {$value * 1000.0}}]
            lappend sessions [list $cell.sample_$index [file join $root workers_$workers sample_$index] $cell \
                [session $sample_plan $results $criteria [moves $rows $cell $shifts]] [::epcorner::variant::netlist $cell $vector]]
        }
        set parsed [::epcorner::stages::Sessions $sessions $criteria $workers "montecarlo order check with $workers workers"]
        incr transients [dict get $::epcorner::stages::last transients]
        foreach index $indices {
            set log [::epcorner::slurp [file join $root workers_$workers sample_$index run.log]]
            set lines [regexp -all -inline -line {^@EPC (?:result|value) .*$} $log]
            if {![llength $lines]} {::epcorner::fail "order check: sample $index with $workers workers printed no result"}
            dict for {id record} [dict get $parsed $cell.sample_$index results] {
                if {[dict get $record status] ne "ok"} {::epcorner::fail "order check: sample $index $id failed with $workers workers: [dict get $record reason]"}
            }
            dict set printed $workers $index $lines
        }
    }
    foreach index $indices {
        set paths [lmap workers {1 2} {file join $root workers_$workers sample_$index results.txt}]
        foreach workers {1 2} path $paths {::epcorner::spit $path "[join [dict get $printed $workers $index] \n]\n"}
        lappend problems {*}[same "sample $index with 1 and 2 workers" {*}$paths]
    }
    set lines [list "# Monte Carlo samples in any order and with any worker count" "" \
        "Samples 1 to $count of $cell were drawn in order and in reverse, and each shift file was compared byte for byte with the other and with the file the Monte Carlo stage wrote. The same samples then ran [join $keys { and }] at their reference points, once with 1 worker in order and once with 2 workers in reverse, and the result lines each session printed were compared byte for byte ($transients transients)." "" \
        "[llength $problems] differences." ""]
    foreach problem $problems {lappend lines "- $problem"}
    set report [::epcorner::report::headed "[join $lines \n]\n" $made]
    ::epcorner::spit [file join $build reports $scope montecarlo_order.md] $report
    puts -nonewline $report
    if {[llength $problems]} {::epcorner::fail "order check: [llength $problems] differences"}
    return $problems
}
