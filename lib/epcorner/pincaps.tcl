# Input pin capacitance report

namespace eval ::epcorner::pincaps {
    # Give the femtofarads in one capacitive_load_unit of each known unit word
    variable scales {ff 1.0 pf 1000.0}
    # Name each value and range by its report key and Liberty attribute
    variable values {capacitance capacitance rise rise_capacitance fall fall_capacitance}
    variable ranges {rise_range rise_capacitance_range fall_range fall_capacitance_range}
}

# Read the femtofarads in one capacitance unit of a library
proc ::epcorner::pincaps::Scale {library path} {
    variable scales
    set unit [::epcorner::libparse::attr $library capacitive_load_unit]
    if {[llength $unit] != 2} {
        ::epcorner::fail "$path: capacitive_load_unit is '$unit', expected (NUMBER, ff|pf)"
    }
    lassign $unit multiplier word

    # Refuse a unit word or multiplier that does not read
    set word [string tolower $word]
    if {![dict exists $scales $word]} {
        ::epcorner::fail "$path: capacitive_load_unit ($multiplier, $word) has an unknown unit '$word', expected ff or pf"
    }
    if {![::epcorner::is_number $multiplier] || $multiplier <= 0} {
        ::epcorner::fail "$path: capacitive_load_unit multiplier '$multiplier' is not a positive number"
    }
    return [expr {$multiplier * [dict get $scales $word]}]
}

# Convert one value to fF, failing on a word that is no number
proc ::epcorner::pincaps::Femtofarads {word scale where} {
    if {![::epcorner::is_number $word]} {::epcorner::fail "$where is not a number: '$word'"}
    return [expr {$word * $scale}]
}

# Read the capacitances of every input pin of a Liberty file, in fF
# An attribute the pin does not carry is recorded as empty, for compare to judge.
proc ::epcorner::pincaps::read {path} {
    variable values
    variable ranges
    set library [::epcorner::libparse::parse [::epcorner::slurp $path]]
    set scale [Scale $library $path]
    set result {}

    foreach cell [::epcorner::libparse::subgroups $library cell] {
        set cell_name [dict get $cell name]
        if {[dict exists $result $cell_name]} {::epcorner::fail "$path: cell $cell_name is repeated"}
        set pins {}

        # Take the input pins, one name at a time from a group that names several
        foreach group [::epcorner::libparse::subgroups $cell pin] {
            if {[::epcorner::libparse::attr $group direction] ne "input"} continue
            foreach pin [split [dict get $group name] ,] {
                set pin [string trim $pin]
                set where "$path: cell $cell_name pin $pin"
                if {[dict exists $pins $pin]} {::epcorner::fail "$where is repeated"}
                set record {}

                # Read the three values
                foreach {key attribute} $values {
                    set word [::epcorner::libparse::attr $group $attribute]
                    if {$word ne ""} {set word [Femtofarads $word $scale "$where: $attribute"]}
                    dict set record $key $word
                }

                # Read the two ranges, low then high
                foreach {key attribute} $ranges {
                    set pair [::epcorner::libparse::attr $group $attribute]
                    if {$pair ne ""} {
                        if {[llength $pair] != 2} {
                            ::epcorner::fail "$where: $attribute holds [llength $pair] values, expected (low, high)"
                        }
                        set pair [lmap word $pair {Femtofarads $word $scale "$where: $attribute"}]
                        if {[lindex $pair 0] > [lindex $pair 1]} {
                            ::epcorner::fail "$where: $attribute low end is above its high end"
                        }
                    }
                    dict set record $key $pair
                }
                dict set pins $pin $record
            }
        }
        dict set result $cell_name $pins
    }
    return $result
}

# Confirm that a pin's record holds every value as a number
proc ::epcorner::pincaps::Confirm {record side where need_ranges} {
    variable values
    variable ranges
    foreach {key attribute} $values {
        if {![dict exists $record $key] || [dict get $record $key] eq ""} {
            ::epcorner::fail "$where: the $side pin has no $attribute"
        }
        set value [dict get $record $key]
        if {![::epcorner::is_number $value]} {
            ::epcorner::fail "$where: the $side $attribute is not a number: '$value'"
        }
    }
    foreach {key attribute} $ranges {
        set pair [expr {[dict exists $record $key] ? [dict get $record $key] : ""}]
        if {$pair eq ""} {
            if {$need_ranges} {::epcorner::fail "$where: the $side pin has no $attribute"}
            continue
        }
        if {[llength $pair] != 2} {
            ::epcorner::fail "$where: the $side $attribute holds [llength $pair] values, expected (low, high)"
        }
        foreach value $pair {
            if {![::epcorner::is_number $value]} {
                ::epcorner::fail "$where: the $side $attribute is not a number: '$value'"
            }
        }
    }
}

# Pair every input pin of the project with the kit's, with the ratios project/kit
# The kit may lack a range; the project must carry both.
proc ::epcorner::pincaps::compare {project kit} {
    set rows {}
    dict for {cell pins} $project {
        if {![dict exists $kit $cell]} {::epcorner::fail "cell $cell is in the project's library but not in the kit's"}
        set kit_pins [dict get $kit $cell]

        # Hold the two cells to the same input pins
        dict for {pin -} $kit_pins {
            if {![dict exists $pins $pin]} {
                ::epcorner::fail "cell $cell: kit input pin $pin is not an input pin of the project's cell"
            }
        }

        dict for {pin record} $pins {
            set where "cell $cell pin $pin"
            if {![dict exists $kit_pins $pin]} {
                ::epcorner::fail "$where is an input pin of the project's library but not of the kit's"
            }
            set kit_record [dict get $kit_pins $pin]
            Confirm $record project $where 1
            Confirm $kit_record kit $where 0

            # Divide each project value by the kit's
            set ratio {}
            foreach key {capacitance rise fall} {
                set divisor [dict get $kit_record $key]
                if {$divisor <= 0} {::epcorner::fail "$where: the kit's $key is $divisor, no ratio can be taken"}
                dict set ratio $key [expr {double([dict get $record $key]) / $divisor}]
            }
            lappend rows [dict create cell $cell pin $pin project $record kit $kit_record ratio $ratio]
        }
    }
    if {![llength $rows]} {::epcorner::fail "the project's library has no input pin to compare"}
    return $rows
}

# Format a range in fF, or none
proc ::epcorner::pincaps::Range {pair} {
    if {$pair eq ""} {return none}
    return [format "%.3f to %.3f" {*}$pair]
}

# Write the report of compared rows under the heading line MADE
proc ::epcorner::pincaps::report {rows made} {
    if {![llength $rows]} {::epcorner::fail "no input pins to report"}
    set lines {}
    lappend lines "# Input pin capacitance against the kit" ""
    lappend lines "This report gives you the capacitance, rise_capacitance and fall_capacitance of every input pin of every cell in the written library, beside the kit's, in fF. The project's values are the charge that the pin draws from the start of an input edge to its 50 % crossing, divided by half the swing (the new method); rise is the rising input edge and fall the falling one. The kit's values are read from its typical Liberty, `sg13g2_stdcell_typ_1p20V_25C.lib`. Each ratio is the project's value over the kit's. The library read is `liberty/full/tt.lib` unless the command above names another with `--library`. The figures are reported, not judged: no ratio fails a run." ""

    # Sum up the ratios of each value
    lappend lines "## Ratios" ""
    lappend lines [::epcorner::report::row {value pins "least ratio" at "greatest ratio" at}]
    lappend lines [::epcorner::report::row {--- --- --- --- --- ---}]
    foreach {key name} {capacitance capacitance rise rise_capacitance fall fall_capacitance} {
        set least {}
        set greatest {}
        foreach row $rows {
            set ratio [dict get $row ratio $key]
            set at "[dict get $row cell] [dict get $row pin]"
            if {$least eq "" || $ratio < [lindex $least 0]} {set least [list $ratio $at]}
            if {$greatest eq "" || $ratio > [lindex $greatest 0]} {set greatest [list $ratio $at]}
        }
        lappend lines [::epcorner::report::row [list $name [llength $rows] \
            [format %.3f [lindex $least 0]] [lindex $least 1] [format %.3f [lindex $greatest 0]] [lindex $greatest 1]]]
    }
    lappend lines ""

    # List the values and ratios of every pin
    lappend lines "## Values" ""
    lappend lines [::epcorner::report::row {cell pin "capacitance (fF)" "kit (fF)" ratio "rise_capacitance (fF)" "kit (fF)" ratio "fall_capacitance (fF)" "kit (fF)" ratio}]
    lappend lines [::epcorner::report::row [lrepeat 11 ---]]
    foreach row $rows {
        set cells [list [dict get $row cell] [dict get $row pin]]
        foreach key {capacitance rise fall} {
            lappend cells [format %.3f [dict get $row project $key]] [format %.3f [dict get $row kit $key]] \
                [format %.3f [dict get $row ratio $key]]
        }
        lappend lines [::epcorner::report::row $cells]
    }
    lappend lines ""

    # List the ranges of every pin, the project's beside the kit's
    lappend lines "## Ranges" ""
    lappend lines "Each range runs from its least to its greatest value, in fF. A kit range reads none where the kit's pin carries none." ""
    lappend lines [::epcorner::report::row {cell pin "rise_capacitance_range" "kit" "fall_capacitance_range" "kit"}]
    lappend lines [::epcorner::report::row [lrepeat 6 ---]]
    foreach row $rows {
        lappend lines [::epcorner::report::row [list [dict get $row cell] [dict get $row pin] \
            [Range [dict get $row project rise_range]] [Range [dict get $row kit rise_range]] \
            [Range [dict get $row project fall_range]] [Range [dict get $row kit fall_range]]]]
    }
    return "[::epcorner::report::headed [join $lines \n] $made]\n"
}

# Run bin/epcorner pin-caps: read both libraries, write the report and print it
proc ::epcorner::pincaps::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {library liberty/full/tt.lib out reports/pin_caps.md}] options
    dict with options {}
    set made [::epcorner::report::heading [string trim "bin/epcorner pin-caps [join $arguments]"]]

    # Read the project's library and the kit's typical Liberty
    ::epcorner::say "pin-caps: reading $library"
    set project [read $library]
    set kit_path [::epcorner::kit::path liberty]
    ::epcorner::say "pin-caps: reading the kit's [file tail $kit_path]"
    set kit [read $kit_path]

    # Compare, write and print
    set rows [compare $project $kit]
    set text [report $rows $made]
    ::epcorner::spit $out $text
    ::epcorner::say "pin-caps: wrote $out, [llength $rows] input pins"
    ::epcorner::say [string trimright $text]
    return $out
}
