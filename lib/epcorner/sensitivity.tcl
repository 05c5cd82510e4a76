# Threshold sensitivity tables

namespace eval ::epcorner::sensitivity {
    namespace export direction row write_csv read_csv reference_rows summary opposite report slope_check
    variable header {cell arc point transistor sigma step minus plus slope sign}
    variable signs {+ - +=}
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
}

# Return a transistor's direction for one arc
# Values that print alike at six digits count as equal and take the positive direction.
proc ::epcorner::sensitivity::direction {minus plus} {
    foreach {name value} [list minus $minus plus $plus] {
        if {![::epcorner::is_number $value]} {::epcorner::fail "$name value is not a number: '$value'"}
    }
    set low [format %.6g $minus]
    set high [format %.6g $plus]
    if {$low == $high} {return +=}
    return [expr {$high > $low ? "+" : "-"}]
}

# Return a number as the table prints it
proc ::epcorner::sensitivity::Printed {value} {
    return [expr {double([format %.6g $value])}]
}

# Make one table row from the two shifted values
# point names the grid point "I.J" by its indices on the table's two axes, and step the
# shift of the two runs in sigmas. Sigma, minus and plus are rounded to six digits before
# the slope, (plus - minus) / (2 step sigma), is taken, so that the slope in the file
# agrees with the values printed beside it.
proc ::epcorner::sensitivity::row {cell arc point transistor sigma minus plus {step 1}} {
    foreach {name value} [list cell $cell arc $arc transistor $transistor] {
        if {$value eq ""} {::epcorner::fail "row has an empty $name"}
    }
    Point $point $transistor
    if {![::epcorner::is_number $sigma]} {::epcorner::fail "sigma of $transistor is not a number: '$sigma'"}
    if {$sigma <= 0} {::epcorner::fail "sigma of $transistor is not above zero: $sigma"}
    if {![::epcorner::is_number $step] || $step <= 0} {::epcorner::fail "step of $transistor is not above zero: '$step'"}
    set sign [direction $minus $plus]

    # Round to the printed digits
    set sigma [Printed $sigma]
    set minus [Printed $minus]
    set plus [Printed $plus]

    set step [Printed $step]
    set slope [expr {($plus - $minus) / (2.0 * $step * $sigma)}]
    return [dict create cell $cell arc $arc point $point transistor $transistor sigma $sigma step $step \
        minus $minus plus $plus slope $slope sign $sign]
}

# Check a grid point's name: two indices joined by a dot
proc ::epcorner::sensitivity::Point {point what} {
    if {![regexp {^[0-9]+\.[0-9]+$} $point]} {::epcorner::fail "point of $what is not I.J: '$point'"}
}

# Check that a row dict holds every field
proc ::epcorner::sensitivity::Fields {row} {
    variable header
    if {[catch {dict size $row}]} {::epcorner::fail "row is not a dict: '$row'"}
    foreach name $header {
        if {![dict exists $row $name]} {::epcorner::fail "row has no $name: '$row'"}
    }
    foreach name {sigma step minus plus slope} {
        set value [dict get $row $name]
        if {![::epcorner::is_number $value]} {
            ::epcorner::fail "$name of [dict get $row transistor] on [dict get $row arc] is not a number: '$value'"
        }
    }
}

# Write the rows as a table file
proc ::epcorner::sensitivity::write_csv {path rows} {
    variable header
    set lines [list [join $header ,]]
    foreach row $rows {
        Fields $row

        # Reject commas in the text fields
        foreach name {cell arc transistor sign} {
            if {[string first , [dict get $row $name]] >= 0} {
                ::epcorner::fail "$name '[dict get $row $name]' holds a comma and cannot go in $path"
            }
        }

        set fields [list [dict get $row cell] [dict get $row arc] [dict get $row point] [dict get $row transistor]]
        foreach name {sigma step minus plus slope} {
            lappend fields [format %.6g [dict get $row $name]]
        }
        lappend fields [dict get $row sign]
        lappend lines [join $fields ,]
    }
    ::epcorner::spit $path "[join $lines \n]\n"
}

# Check one line of a table file and return its row
proc ::epcorner::sensitivity::Line {where line} {
    variable header
    variable signs
    set fields [split $line ,]
    if {[llength $fields] != [llength $header]} {
        ::epcorner::fail "$where has [llength $fields] fields, expected [llength $header]"
    }
    lassign $fields cell arc point transistor sigma step minus plus slope sign
    if {![regexp {^[0-9]+\.[0-9]+$} $point]} {::epcorner::fail "$where: point is not I.J: '$point'"}

    # Check the numbers and the sign word
    foreach name {sigma step minus plus slope} {
        if {![::epcorner::is_number [set $name]]} {
            ::epcorner::fail "$where: $name is not a number: '[set $name]'"
        }
    }
    if {$sigma <= 0} {::epcorner::fail "$where: sigma is not above zero: $sigma"}
    if {$step <= 0} {::epcorner::fail "$where: step is not above zero: $step"}
    if {$sign ni $signs} {::epcorner::fail "$where: sign '$sign' is none of [join $signs {, }]"}

    # Check the sign against the row's own values
    set expected [direction $minus $plus]
    if {$sign ne $expected} {
        ::epcorner::fail "$where: sign $sign does not match minus $minus and plus $plus, which give $expected"
    }

    # Check the slope against the same values
    # Printing the slope to six digits moves it by up to 5e-6 of its size, so allow 1e-5
    # relative. A += row has equal printed values and must show a slope of zero.
    set recomputed [expr {($plus - $minus) / (2.0 * $step * $sigma)}]
    if {abs($slope - $recomputed) > max(1e-5 * abs($recomputed), 1e-15)} {
        ::epcorner::fail "$where: slope $slope does not match minus $minus, plus $plus, sigma $sigma and step $step, which give [format %.6g $recomputed]"
    }

    return [dict create cell $cell arc $arc point $point transistor $transistor sigma $sigma step $step \
        minus $minus plus $plus slope $slope sign $sign]
}

# Read a table file back and check it against the cells' arcs, points and transistors
# expected is cell -> {arcs LIST transistors LIST points ARC -> {reference P grid LIST}}.
# Every arc needs a row for every transistor at every point of its grid; a row at another
# point is a slope measured between grid points. A cell without points takes the single
# point 3.4 as its grid, as the short test tables do. Each row read back gains its role:
# reference, grid or between.
proc ::epcorner::sensitivity::read_csv {path expected} {
    variable header
    if {![file isfile $path] || ![file readable $path]} {
        ::epcorner::fail "sensitivity table $path is missing or unreadable"
    }
    if {[catch {dict size $expected}]} {::epcorner::fail "expected cells of $path are not a dict"}
    dict for {cell items} $expected {
        foreach name {arcs transistors} {
            if {[catch {dict get $items $name} list] || ![llength $list]} {
                ::epcorner::fail "expected cell $cell of $path has no $name"
            }
        }
        if {![dict exists $items points]} {
            foreach arc [dict get $items arcs] {dict set expected $cell points $arc [dict create reference 3.4 grid 3.4]}
        }
        foreach arc [dict get $items arcs] {
            if {![dict exists $expected $cell points $arc reference] || ![dict exists $expected $cell points $arc grid]} {
                ::epcorner::fail "expected cell $cell of $path has no grid points for $arc"
            }
        }
    }

    # Check the header
    set lines [split [::epcorner::slurp $path] \n]
    if {[lindex $lines end] eq ""} {set lines [lrange $lines 0 end-1]}
    if {![llength $lines]} {::epcorner::fail "$path is empty"}
    if {[lindex $lines 0] ne [join $header ,]} {
        ::epcorner::fail "$path line 1: header is '[lindex $lines 0]', expected '[join $header ,]'"
    }

    # Check each row and where it belongs
    set rows {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        set row [Line $where $line]
        foreach name {cell arc point transistor} {set $name [dict get $row $name]}
        if {![dict exists $expected $cell]} {::epcorner::fail "$where: cell $cell is not expected"}
        if {$arc ni [dict get $expected $cell arcs]} {::epcorner::fail "$where: cell $cell has no arc $arc"}
        if {$transistor ni [dict get $expected $cell transistors]} {
            ::epcorner::fail "$where: cell $cell has no transistor $transistor"
        }
        set item [list $cell $arc $point $transistor]
        if {[dict exists $seen $item]} {
            ::epcorner::fail "$where: repeats cell $cell arc $arc point $point transistor $transistor of line [dict get $seen $item]"
        }
        dict set seen $item $number
        set points [dict get $expected $cell points $arc]
        if {$point eq [dict get $points reference]} {
            dict set row role reference
        } elseif {$point in [dict get $points grid]} {
            dict set row role grid
        } else {
            dict set row role between
        }
        lappend rows $row
    }

    # Check that every arc has a row for every transistor at every grid point
    set missing {}
    dict for {cell items} $expected {
        foreach arc [dict get $items arcs] {
            foreach point [dict get $items points $arc grid] {
                foreach transistor [dict get $items transistors] {
                    if {![dict exists $seen [list $cell $arc $point $transistor]]} {
                        lappend missing "cell $cell has no row for transistor $transistor on arc $arc at point $point"
                    }
                }
            }
        }
    }
    if {[llength $missing] == 1} {::epcorner::fail "$path: [lindex $missing 0]"}
    if {[llength $missing] > 1} {
        ::epcorner::fail "$path: [lindex $missing 0], and [expr {[llength $missing] - 1}] more rows are missing"
    }
    return $rows
}

# Keep the rows at each table's reference point
proc ::epcorner::sensitivity::reference_rows {rows} {
    set kept {}
    foreach row $rows {
        if {![dict exists $row role]} {::epcorner::fail "row of [dict get $row transistor] on [dict get $row arc] has no role; read it back first"}
        if {[dict get $row role] eq "reference"} {lappend kept $row}
    }
    return $kept
}

# Index rows by cell, arc and transistor, failing on a repeat
proc ::epcorner::sensitivity::Index {rows} {
    set index {}
    foreach row $rows {
        Fields $row
        set cell [dict get $row cell]
        set arc [dict get $row arc]
        set transistor [dict get $row transistor]
        if {[dict exists $index $cell $arc $transistor]} {
            ::epcorner::fail "cell $cell arc $arc has two rows for transistor $transistor"
        }
        dict set index $cell $arc $transistor $row
    }
    return $index
}

# Order two top entries, largest size first and then by name
proc ::epcorner::sensitivity::Larger {left right} {
    set left_size [expr {abs([lindex $left 1])}]
    set right_size [expr {abs([lindex $right 1])}]
    if {$left_size > $right_size} {return -1}
    if {$left_size < $right_size} {return 1}
    return [string compare [lindex $left 0] [lindex $right 0]]
}

# Sum up each arc's sensitivities
# nominal is cell -> arc -> value in ns.
proc ::epcorner::sensitivity::summary {rows nominal} {
    set summary {}
    dict for {cell arcs} [Index $rows] {
        dict for {arc transistors} $arcs {
            if {[catch {dict get $nominal $cell $arc} value]} {
                ::epcorner::fail "cell $cell arc $arc has no nominal value"
            }
            if {![::epcorner::is_number $value]} {
                ::epcorner::fail "nominal value of cell $cell arc $arc is not a number: '$value'"
            }

            # Collect slope times sigma of every transistor
            set entries {}
            set linear 0.0
            set squares 0.0
            dict for {transistor row} $transistors {
                set shift [expr {[dict get $row slope] * [dict get $row sigma]}]
                lappend entries [list $transistor $shift [dict get $row sign]]
                set linear [expr {$linear + abs($shift)}]
                set squares [expr {$squares + $shift * $shift}]
            }

            set top [lrange [lsort -command ::epcorner::sensitivity::Larger $entries] 0 4]
            dict set summary $cell $arc [dict create nominal $value top $top \
                linear $linear rss [expr {sqrt($squares)}] count [dict size $transistors]]
        }
    }
    return $summary
}

# Split an arc key into its prefix and its table word
proc ::epcorner::sensitivity::Split {arc} {
    variable tables
    set parts [split $arc |]
    if {[llength $parts] != 4 || "" in $parts} {
        ::epcorner::fail "arc key '$arc' is not PIN|RELATED|TYPE|TABLE"
    }
    set table [lindex $parts 3]
    if {$table ni $tables} {::epcorner::fail "arc key '$arc' has an unknown table $table"}
    return [list [join [lrange $parts 0 2] |] $table]
}

# List the transistors that move a rise table and its fall table in opposite directions
proc ::epcorner::sensitivity::opposite {rows} {
    set partners {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    set found {}
    dict for {cell arcs} [Index $rows] {
        dict for {arc transistors} $arcs {
            lassign [Split $arc] prefix table
            if {![dict exists $partners $table]} continue
            set fall_table [dict get $partners $table]
            set fall_arc "$prefix|$fall_table"
            if {![dict exists $arcs $fall_arc]} continue

            # Compare each transistor's two signs
            dict for {transistor row} $transistors {
                if {![dict exists $arcs $fall_arc $transistor]} continue
                set other [dict get $arcs $fall_arc $transistor]
                set pair [list [dict get $row sign] [dict get $other sign]]
                if {$pair in {{+ -} {- +}}} {
                    lappend found [list $cell "$prefix|$table/$fall_table" $transistor \
                        [expr {[dict get $row slope] * [dict get $row sigma]}] \
                        [expr {[dict get $other slope] * [dict get $other sigma]}]]
                }
            }
        }
    }
    set found [lsort -index 2 $found]
    set found [lsort -index 1 $found]
    return [lsort -index 0 $found]
}

# Escape the pipes of a Markdown table cell
proc ::epcorner::sensitivity::Cell {text} {
    return [string map {| \\|} $text]
}

# Write the Markdown report of one cell
# arcs_summary is arc -> the summary entry of that arc.
proc ::epcorner::sensitivity::report {path cell arcs_summary opposite made} {
    if {[catch {dict size $arcs_summary} size] || !$size} {
        ::epcorner::fail "no arcs to report for cell $cell"
    }

    set lines [list "# Sensitivities of $cell" ""]
    lappend lines "This report shows how far each arc of the cell moves when the threshold of one\
        transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with\
        that threshold shifted by minus and by plus the stage's step of its sigma and every other\
        transistor at zero, and measured every arc at every point of its slope grid; the table\
        below is the middle of each table. The slope is the central difference, the change\
        between the two runs over twice the shift. You read slope times sigma in ps, signed\
        by the transistor's direction, and the linear sum and root-sum-square of its size over all\
        transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes\
        the positive direction."
    lappend lines "" $made ""

    # Tabulate each arc
    lappend lines "| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |"
    lappend lines "|---|---|---|---|---|"
    dict for {arc entry} $arcs_summary {
        foreach name {nominal top linear rss} {
            if {[catch {dict get $entry $name}]} {::epcorner::fail "summary of $cell arc $arc has no $name"}
        }
        set largest {}
        foreach item [dict get $entry top] {
            lassign $item transistor shift sign
            if {![::epcorner::is_number $shift]} {
                ::epcorner::fail "summary of $cell arc $arc has a garbled entry '$item'"
            }
            set text "$transistor [format %+.3f [expr {$shift * 1000.0}]]"
            if {$sign eq "+="} {append text " (+=)"}
            lappend largest $text
        }
        foreach name {nominal linear rss} {
            if {![::epcorner::is_number [dict get $entry $name]]} {
                ::epcorner::fail "summary of $cell arc $arc has a $name that is not a number"
            }
        }
        lappend lines [format "| `%s` | %.6g | %s | %.3f | %.3f |" [Cell $arc] [dict get $entry nominal] \
            [join $largest {, }] [expr {[dict get $entry linear] * 1000.0}] [expr {[dict get $entry rss] * 1000.0}]]
    }

    # List the rise and fall tables pulled apart
    lappend lines "" "## Rise and fall pulled apart" ""
    set pairs {}
    foreach item $opposite {
        if {[llength $item] != 5} {::epcorner::fail "garbled opposite entry '$item' for cell $cell"}
        if {[lindex $item 0] eq $cell} {lappend pairs $item}
    }
    if {![llength $pairs]} {
        lappend lines "No transistor moves a rise table and its fall table in opposite directions."
    } else {
        lappend lines "These transistors move the rise table of a pair one way and its fall table the other way.\
            Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a\
            constraint, the two runs differ by little more than the simulation's own step and the\
            search's resolution." ""
        lappend lines "| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |" "|---|---|---|---|"
        foreach item $pairs {
            lassign $item - pair transistor rise fall
            foreach value [list $rise $fall] {
                if {![::epcorner::is_number $value]} {::epcorner::fail "garbled opposite entry '$item' for cell $cell"}
            }
            lappend lines [format "| `%s` | %s | %+.3f | %+.3f |" [Cell $pair] $transistor [expr {$rise * 1000.0}] [expr {$fall * 1000.0}]]
        }
    }
    ::epcorner::spit $path "[join $lines \n]\n"
}

# Check one slope against a run at a fraction of sigma
proc ::epcorner::sensitivity::slope_check {nominal shifted slope sigma fraction bound} {
    foreach name {nominal shifted slope sigma fraction bound} {
        if {![::epcorner::is_number [set $name]]} {
            ::epcorner::fail "slope check: $name is not a number: '[set $name]'"
        }
    }
    if {$sigma <= 0} {::epcorner::fail "slope check: sigma is not above zero: $sigma"}
    if {$fraction <= 0} {::epcorner::fail "slope check: fraction is not above zero: $fraction"}
    if {$bound < 0} {::epcorner::fail "slope check: bound is below zero: $bound"}

    set change [expr {$fraction * $sigma * $slope}]
    if {$change == 0} {::epcorner::fail "slope check: predicted change is zero, so no share can be taken"}
    set error [expr {($shifted - $nominal) - $change}]
    set share [expr {abs($error) / abs($change)}]
    return [dict create predicted [expr {$nominal + $change}] measured $shifted \
        error $error share $share pass [expr {$share <= $bound}]]
}
