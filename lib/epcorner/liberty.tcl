# Liberty writer and reader

namespace eval ::epcorner::liberty {
    variable time_format %.5f
    variable cap_format %.6f
    # Header attributes the project writes itself
    variable own_attributes {comment date revision default_operating_conditions}
    # LVF group of each table
    variable sigma_groups {
        cell_rise ocv_sigma_cell_rise cell_fall ocv_sigma_cell_fall
        rise_transition ocv_sigma_rise_transition fall_transition ocv_sigma_fall_transition
        rise_constraint ocv_sigma_rise_constraint fall_constraint ocv_sigma_fall_constraint
    }
}

# Return the LVF group that carries the sigma of a table
proc ::epcorner::liberty::sigma_group {table} {
    variable sigma_groups
    if {![dict exists $sigma_groups $table]} {::epcorner::fail "no sigma group for a $table table"}
    return [dict get $sigma_groups $table]
}

# Return the library name of a corner
proc ::epcorner::liberty::name {corner criteria} {
    set volts [string map {. p} [format %.2f [dict get $criteria vdd]]]
    return "epcorner_sg13g2_${corner}_${volts}V_[dict get $criteria temperature]C"
}

# Quote a Liberty string
proc ::epcorner::liberty::Q {text} {
    return "\"$text\""
}

# Format a list of numbers as a Liberty string
proc ::epcorner::liberty::List {values format} {
    set words {}
    foreach value $values {lappend words [format $format $value]}
    return [Q [join $words {, }]]
}

# Write the header: attributes, units and templates read from the kit
# sigma_templates is name -> {kind delay|constraint|pulse index1 LIST index2 LIST}.
proc ::epcorner::liberty::Header {library corner criteria grids comment {axes {}} {sigma_templates {}}} {
    variable own_attributes
    set header [::epcorner::kit::header]
    set out {}
    lappend out "library ($library) \{"
    lappend out "  comment : [Q $comment];"

    # Check the kit header's operating point against the corner
    set voltage [::epcorner::libparse::attr $header nom_voltage]
    set temperature [::epcorner::libparse::attr $header nom_temperature]
    if {$voltage != [dict get $criteria vdd] || $temperature != [dict get $criteria temperature]} {
        ::epcorner::fail "kit header is at $voltage V and $temperature C, the corner at [dict get $criteria vdd] V and [dict get $criteria temperature] C"
    }

    # Copy units, thresholds, slew derate and defaults in the kit's order
    foreach {key value} [dict get $header attrs] {
        if {$key in $own_attributes} continue
        if {$key eq "capacitive_load_unit"} {
            lappend out "  $key ([join $value ,]);"
        } elseif {$key in [dict get $header quoted]} {
            lappend out "  $key : [Q $value];"
        } else {
            lappend out "  $key : $value;"
        }
    }
    lappend out "  voltage_map (VDD, [dict get $criteria vdd]);"
    lappend out "  voltage_map (VSS, 0);"
    lappend out "  operating_conditions ($library) \{"
    foreach key {process temperature voltage} {
        set value [::epcorner::libparse::attr [lindex [::epcorner::libparse::subgroups $header operating_conditions] 0] $key]
        lappend out "    $key : $value;"
    }
    lappend out "  \}"
    lappend out "  default_operating_conditions : $library;"

    # Wire loads as the kit states them
    foreach group [dict get $header groups] {
        if {[dict get $group type] ni {wire_load wire_load_selection}} continue
        lappend out "  [dict get $group type] ([Q [dict get $group name]]) \{"
        foreach {key value} [dict get $group attrs] {
            if {$key in {fanout_length wire_load_from_area}} {
                lappend out "    $key ([join $value {, }]);"
            } else {
                lappend out "    $key : $value;"
            }
        }
        lappend out "  \}"
    }

    # Templates: the kit's delay variables on the extended load axis, and constraint
    # templates on the extended slew axes
    set delay [lindex [::epcorner::libparse::subgroups $header lu_table_template TIMING_DELAY_7x7ds1] 0]
    lappend out "  lu_table_template ([DelayTemplate $grids]) \{"
    lappend out "    variable_1 : [::epcorner::libparse::attr $delay variable_1];"
    lappend out "    variable_2 : [::epcorner::libparse::attr $delay variable_2];"
    lappend out "    index_1 ([List [dict get $grids slews] %g]);"
    lappend out "    index_2 ([List [dict get $grids loads] %g]);"
    lappend out "  \}"
    lappend out "  lu_table_template ([ConstraintTemplate $grids]) \{"
    lappend out "    variable_1 : constrained_pin_transition;"
    lappend out "    variable_2 : related_pin_transition;"
    lappend out "    index_1 ([List [dict get $grids constraint] %g]);"
    lappend out "    index_2 ([List [dict get $grids constraint] %g]);"
    lappend out "  \}"
    foreach axis $axes {
        lappend out "  lu_table_template ([AxisTemplate $grids $axis]) \{"
        lappend out "    variable_1 : constrained_pin_transition;"
        lappend out "    variable_2 : related_pin_transition;"
        lappend out "    index_1 ([List $axis %g]);"
        lappend out "    index_2 ([List $axis %g]);"
        lappend out "  \}"
    }
    lappend out "  lu_table_template ([PulseTemplate $grids]) \{"
    lappend out "    variable_1 : constrained_pin_transition;"
    lappend out "    index_1 ([List [dict get $grids pulse] %g]);"
    lappend out "  \}"

    # Sigma templates on the sigma grids
    foreach name [lsort [dict keys $sigma_templates]] {
        set template [dict get $sigma_templates $name]
        switch -- [dict get $template kind] {
            delay {set variables [list [::epcorner::libparse::attr $delay variable_1] [::epcorner::libparse::attr $delay variable_2]]}
            constraint {set variables {constrained_pin_transition related_pin_transition}}
            pulse {set variables {constrained_pin_transition}}
            default {::epcorner::fail "sigma template $name has no kind: [dict get $template kind]"}
        }
        lappend out "  lu_table_template ($name) \{"
        set k 0
        foreach variable $variables {lappend out "    variable_[incr k] : $variable;"}
        lappend out "    index_1 ([List [dict get $template index1] %g]);"
        if {[llength [dict get $template index2]]} {lappend out "    index_2 ([List [dict get $template index2] %g]);"}
        lappend out "  \}"
    }
    return $out
}

proc ::epcorner::liberty::DelayTemplate {grids} {
    return "TIMING_DELAY_[llength [dict get $grids slews]]x[llength [dict get $grids loads]]"
}

proc ::epcorner::liberty::ConstraintTemplate {grids} {
    set size [llength [dict get $grids constraint]]
    return "CONSTRAINT_${size}x$size"
}

# Name the template of a constraint axis that an arc extends with its own slews
# The name carries the added slews, as CONSTRAINT_8x8_1p8852.
proc ::epcorner::liberty::AxisTemplate {grids axis} {
    set size [llength $axis]
    set added {}
    foreach value $axis {
        if {[lsearch -exact -real [dict get $grids constraint] $value] < 0} {
            lappend added [string map {. p} [format %g $value]]
        }
    }
    return "CONSTRAINT_${size}x${size}_[join $added _]"
}

# List the extended constraint axes of the written tables, and refuse two under one name
proc ::epcorner::liberty::ExtendedAxes {grids cells} {
    set shared [dict get $grids constraint]
    set axes {}
    foreach item $cells {
        lassign $item cell spec plan
        dict for {key info} [dict get $plan tables] {
            set type [dict get $info arc type]
            if {[::epcorner::plan::is_delay $type] || $type eq "min_pulse_width"} continue
            set axis [dict get $info index1]
            if {$axis eq $shared} continue
            set name [AxisTemplate $grids $axis]
            if {[dict exists $axes $name] && [dict get $axes $name] ne $axis} {
                ::epcorner::fail "$cell $key: template $name would hold two axes"
            }
            dict set axes $name $axis
        }
    }
    return [dict values $axes]
}

proc ::epcorner::liberty::PulseTemplate {grids} {
    return "mpw_CONSTRAINT_[llength [dict get $grids pulse]]"
}

# Write one table group, with attributes before its indices
proc ::epcorner::liberty::Table {name template index1 index2 rows indent {attributes {}}} {
    variable time_format
    set out {}
    lappend out "$indent$name ($template) \{"
    foreach {key value} $attributes {lappend out "$indent  $key : $value;"}
    lappend out "$indent  index_1 ([List $index1 %g]);"
    if {[llength $index2]} {lappend out "$indent  index_2 ([List $index2 %g]);"}
    set lines {}
    if {![llength $index2]} {set rows [list [concat {*}$rows]]}
    foreach row $rows {lappend lines [List $row $time_format]}
    lappend out "$indent  values ( \\"
    lappend out "$indent    [join $lines ", \\\n$indent    "] \\"
    lappend out "$indent  );"
    lappend out "$indent\}"
    return $out
}

# Write the state group of a cell: a flop here, other kinds from their own file
# A flop with clear and preset takes clear_preset_var1 and clear_preset_var2 from the
# plan, where the plan stage put the levels it simulated with both asserted.
proc ::epcorner::liberty::Sequential {spec plan} {
    set kind [::epcorner::plan::Kind $spec]
    if {$kind ne "flop"} {return [${kind}::liberty_group $spec $plan]}
    set out {}
    lappend out "    ff ([join [dict get $spec ff] ,]) \{"
    lappend out "      clocked_on : [Q [dict get $spec clock]];"
    lappend out "      next_state : [Q [dict get $spec next_state]];"
    foreach {key attribute} {clear_function clear preset_function preset} {
        if {[dict exists $spec $key]} {lappend out "      $attribute : [Q [dict get $spec $key]];"}
    }
    if {[dict exists $spec clear_function] && [dict exists $spec preset_function]} {
        if {![dict exists $plan clear_preset]} {
            ::epcorner::fail "[dict get $plan cell]: no simulated levels with clear and preset both asserted"
        }
        lappend out "      clear_preset_var1 : [Q [dict get $plan clear_preset var1]];"
        lappend out "      clear_preset_var2 : [Q [dict get $plan clear_preset var2]];"
    }
    lappend out "    \}"
    return $out
}

# Return the kind's own attributes of one pin, with the function of an output
proc ::epcorner::liberty::PinLines {spec pin direction} {
    set kind [::epcorner::plan::Kind $spec]
    if {$kind ne "flop"} {return [${kind}::pin_lines $spec $pin $direction]}
    set out {}
    if {$direction eq "input"} {
        if {$pin eq [dict get $spec clock]} {lappend out "      clock : true;"}
        foreach role {data scan_in scan_enable} {
            if {[dict exists $spec $role] && $pin eq [dict get $spec $role]} {
                lappend out "      nextstate_type : $role;"
            }
        }
    } else {
        lappend out "      function : [Q [dict get [dict get $spec outputs] $pin]];"
    }
    return $out
}

# Return the internal pins of a cell, written before its ports
proc ::epcorner::liberty::InternalPins {spec} {
    set kind [::epcorner::plan::Kind $spec]
    if {$kind eq "flop"} {return {}}
    return [${kind}::internal_pins $spec]
}

# Write one cell; tables that failed are left out
# sigma is key -> {template NAME index1 LIST index2 LIST rows LIST}, in ns, the LVF tables
# written beside their nominal tables.
proc ::epcorner::liberty::Cell {cell spec plan tables capacitances grids {sigma {}}} {
    variable cap_format
    set lef [::epcorner::kit::lef $cell]
    set out {}
    lappend out "  cell ($cell) \{"
    lappend out "    area : [format %.4f [dict get $lef area]];"
    lappend out "    pg_pin (VDD) \{"
    lappend out "      pg_type : primary_power;"
    lappend out "      voltage_name : VDD;"
    lappend out "    \}"
    lappend out "    pg_pin (VSS) \{"
    lappend out "      pg_type : primary_ground;"
    lappend out "      voltage_name : VSS;"
    lappend out "    \}"
    lappend out {*}[Sequential $spec $plan]

    # Group the written tables by pin and timing group
    set groups {}
    dict for {key info} [dict get $plan tables] {
        if {[dict get $tables $key status] ne "ok"} continue
        set arc [dict get $info arc]
        set group [list [dict get $arc pin] [dict get $arc related] [dict get $arc type]]
        dict lappend groups $group $key
    }

    set max_slew [lindex [dict get $grids slews] end]
    set max_load [lindex [dict get $grids loads] end]
    set pins [dict get $lef pins]
    lappend out {*}[InternalPins $spec]
    foreach pin [dict get [::epcorner::kit::subckt $cell] ports] {
        if {$pin in {VDD VSS}} continue
        set direction [dict get $pins $pin direction]
        lappend out "    pin ($pin) \{"
        lappend out "      direction : $direction;"
        lappend out "      related_power_pin : VDD;"
        lappend out "      related_ground_pin : VSS;"
        lappend out {*}[PinLines $spec $pin $direction]
        if {$direction eq "input"} {
            set cap [dict get $capacitances $pin]
            if {[dict get $cap status] eq "ok"} {
                set rise [dict get $cap rise]
                set fall [dict get $cap fall]
                lappend out "      capacitance : [format $cap_format [expr {($rise + $fall) / 2}]];"
                lappend out "      rise_capacitance : [format $cap_format $rise];"
                lappend out "      rise_capacitance_range ([join [lmap value [dict get $cap rise_range] {format $cap_format $value}] {, }]);"
                lappend out "      fall_capacitance : [format $cap_format $fall];"
                lappend out "      fall_capacitance_range ([join [lmap value [dict get $cap fall_range] {format $cap_format $value}] {, }]);"
            }
            lappend out "      max_transition : $max_slew;"
        } else {
            lappend out "      max_capacitance : $max_load;"
            lappend out "      max_transition : $max_slew;"
        }
        dict for {group keys} $groups {
            lassign $group arc_pin related type
            if {$arc_pin ne $pin} continue
            set arc [dict get $plan tables [lindex $keys 0] arc]
            lappend out "      timing () \{"
            lappend out "        related_pin : [Q $related];"
            if {$type ne "combinational"} {lappend out "        timing_type : $type;"}
            if {[dict exists $arc sense]} {lappend out "        timing_sense : [dict get $arc sense];"}
            foreach attribute {when sdf_cond} {
                if {[dict exists $arc $attribute]} {lappend out "        $attribute : [Q [dict get $arc $attribute]];"}
            }
            foreach key $keys {
                set info [dict get $plan tables $key]
                set table [dict get $info table]
                if {[::epcorner::plan::is_delay $type]} {
                    set template [DelayTemplate $grids]
                } elseif {$type eq "min_pulse_width"} {
                    set template [PulseTemplate $grids]
                } elseif {[dict get $info index1] eq [dict get $grids constraint]} {
                    set template [ConstraintTemplate $grids]
                } else {
                    set template [AxisTemplate $grids [dict get $info index1]]
                }
                lappend out {*}[Table $table $template [dict get $info index1] [dict get $info index2] \
                    [dict get $tables $key rows] "        "]
                if {[dict exists $sigma $key]} {
                    set deviation [dict get $sigma $key]
                    lappend out {*}[Table [sigma_group $table] [dict get $deviation template] [dict get $deviation index1] \
                        [dict get $deviation index2] [dict get $deviation rows] "        " {sigma_type early_and_late}]
                }
            }
            lappend out "      \}"
        }
        lappend out "    \}"
    }
    lappend out "  \}"
    return $out
}

# Write a library file from the cells that were built
# cells is a list of {cell spec plan tables capacitances}. sigma holds the LVF tables,
# {tables cell -> key -> table templates name -> template}; a sigma table of a nominal
# table that is left out fails.
proc ::epcorner::liberty::write {path corner criteria grids cells comment {sigma {}}} {
    set library [name $corner $criteria]
    set templates [expr {[dict exists $sigma templates] ? [dict get $sigma templates] : {}}]
    set out [Header $library $corner $criteria $grids $comment [ExtendedAxes $grids $cells] $templates]
    foreach item $cells {
        lassign $item cell spec plan tables capacitances
        set deviations {}
        if {[dict exists $sigma tables $cell]} {set deviations [dict get $sigma tables $cell]}
        dict for {key deviation} $deviations {
            if {![dict exists $tables $key] || [dict get $tables $key status] ne "ok"} {
                ::epcorner::fail "$cell $key has a sigma table but no nominal table in the library"
            }
            if {![dict exists $templates [dict get $deviation template]]} {
                ::epcorner::fail "$cell $key names the sigma template [dict get $deviation template], which the library lacks"
            }
        }
        lappend out {*}[Cell $cell $spec $plan $tables $capacitances $grids $deviations]
    }
    lappend out "\}"
    ::epcorner::spit $path "[join $out \n]\n"
    return $path
}

# Read a written library back: cell -> table key -> {index1 index2 rows sigma_type}
# A key is pin|related|timing_type|group, so an LVF table reads back under its own
# group name in the timing group that holds it; sigma_type is empty on other tables.
proc ::epcorner::liberty::read {path} {
    set top [::epcorner::libparse::parse [::epcorner::slurp $path]]
    set result {}
    foreach cell [::epcorner::libparse::subgroups $top cell] {
        set tables {}
        foreach pin [::epcorner::libparse::subgroups $cell pin] {
            foreach timing [::epcorner::libparse::subgroups $pin timing] {
                set related [::epcorner::libparse::attr $timing related_pin]
                set type [::epcorner::libparse::attr $timing timing_type combinational]
                foreach group [dict get $timing groups] {
                    set index1 [::epcorner::libparse::numbers [::epcorner::libparse::attr $group index_1]]
                    set index2 [::epcorner::libparse::numbers [::epcorner::libparse::attr $group index_2]]
                    set flat [::epcorner::libparse::numbers [::epcorner::libparse::attr $group values]]
                    set width [expr {max(1, [llength $index2])}]
                    if {[llength $flat] != [llength $index1] * $width} {
                        ::epcorner::fail "$path: [dict get $cell name] [dict get $pin name] $type [dict get $group type] has [llength $flat] values for a [llength $index1] by $width table"
                    }
                    # A one-axis table reads back as one value a row, as the writer holds it
                    set rows {}
                    for {set i 0} {$i < [llength $index1]} {incr i} {
                        lappend rows [lrange $flat [expr {$i * $width}] [expr {($i + 1) * $width - 1}]]
                    }
                    set key "[dict get $pin name]|$related|$type|[dict get $group type]"
                    if {[dict exists $tables $key]} {::epcorner::fail "$path: [dict get $cell name] holds $key twice"}
                    dict set tables $key [dict create index1 $index1 index2 $index2 rows $rows \
                        sigma_type [::epcorner::libparse::attr $group sigma_type]]
                }
            }
        }
        dict set result [dict get $cell name] $tables
    }
    return $result
}
