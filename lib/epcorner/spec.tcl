# Spec files: reading and validation

namespace eval ::epcorner::spec {
    variable criteria_keys {
        corner word process_section word vdd positive temperature number
        max_step positive reltol positive trtol positive step_study_ps number step_limit_ps positive zero_shift_ps positive
        pushout positive reference_separation positive keep_band positive
        resolution positive iterations count scan_step positive scan_steps count
        margin_nominal positive margin_variant positive margin_share positive
        slope_check_share positive slope_step positive
        corner_n positive margin_corner positive margin_corner_share positive implied_share positive implied_floor_ps positive
        noise_factor positive noise_limit_ps positive noise_step_share positive
        montecarlo_seed count montecarlo_samples count margin_sample positive margin_sample_share positive
        sigma_constraint_slews positives sigma_unseen_pct positive sigma_unseen_ps positive
        settle_base positive settle_ramp number settle_load number settled_band positive
        capacitance_slew_index count added_loads positives added_pulse_slews positives
    }
    variable arc_types {
        rising_edge {sense 1 rule 0 tables {cell_rise rise_transition cell_fall fall_transition}}
        falling_edge {sense 1 rule 0 tables {cell_rise rise_transition cell_fall fall_transition}}
        combinational {sense 1 rule 0 tables {cell_rise rise_transition cell_fall fall_transition}}
        clear {sense 1 rule 0 tables {cell_fall fall_transition}}
        preset {sense 1 rule 0 tables {cell_rise rise_transition}}
        setup_rising {sense 0 rule 1 tables {rise_constraint fall_constraint}}
        hold_rising {sense 0 rule 1 tables {rise_constraint fall_constraint}}
        recovery_rising {sense 0 rule 1 tables {rise_constraint}}
        removal_rising {sense 0 rule 1 tables {rise_constraint}}
        min_pulse_width {sense 0 rule 1 tables {rise_constraint fall_constraint}}
    }
}

# Evaluate a spec file in a safe interpreter with the given commands
proc ::epcorner::spec::Evaluate {path commands} {
    set text [::epcorner::slurp $path]
    set child [interp create -safe]
    try {
        foreach {name target} $commands {
            interp alias $child $name {} {*}$target
        }
        set before [$child eval {info vars}]
        if {[catch {$child eval $text} message]} {
            ::epcorner::fail "spec file $path does not read: $message"
        }
        set values {}
        foreach name [$child eval {info vars}] {
            if {$name in $before || [$child eval [list array exists $name]]} continue
            dict set values $name [$child eval [list set $name]]
        }
        return $values
    } finally {
        interp delete $child
    }
}

# Check one value against its kind
proc ::epcorner::spec::Check {path key kind value} {
    switch -- $kind {
        word {set ok [regexp {^[A-Za-z0-9_.]+$} $value]}
        number {set ok [::epcorner::is_number $value]}
        positive {set ok [expr {[::epcorner::is_number $value] && $value > 0}]}
        count {set ok [expr {[string is integer -strict $value] && $value >= 0}]}
        positives {
            set ok [string is list $value]
            if {$ok} {
                foreach item $value {
                    if {![::epcorner::is_number $item] || $item <= 0} {set ok 0}
                }
            }
        }
    }
    if {!$ok} {::epcorner::fail "spec file $path: $key = '$value' is not a valid $kind"}
}

# Read and check the characterisation criteria
proc ::epcorner::spec::criteria {path} {
    variable criteria_keys
    set values [Evaluate $path {}]
    set result {}
    foreach {key kind} $criteria_keys {
        if {![dict exists $values $key]} {::epcorner::fail "spec file $path: $key is missing"}
        Check $path $key $kind [dict get $values $key]
        dict set result $key [dict get $values $key]
    }
    foreach key [dict keys $values] {
        if {![dict exists $result $key]} {::epcorner::fail "spec file $path: unknown setting $key"}
    }
    set temperature [dict get $result temperature]
    if {$temperature < -40 || $temperature > 125} {
        ::epcorner::fail "spec file $path: temperature $temperature C is outside the range of -40 to 125 C"
    }
    if {[dict get $result pushout] >= 1 || [dict get $result keep_band] >= 0.5} {
        ::epcorner::fail "spec file $path: pushout and keep_band must be shares of the reference and supply"
    }
    return $result
}

# Read and check the cell file
proc ::epcorner::spec::cells {path} {
    variable Cells {}
    variable Scopes {}
    variable Requested {}
    variable Samples {}
    variable SigmaTables {}
    variable NoiseTransistors {}
    Evaluate $path {
        noise_transistors ::epcorner::spec::NoiseTransistors
        cell ::epcorner::spec::Cell
        scope ::epcorner::spec::Scope
        sample ::epcorner::spec::Sample
        sigma_tables ::epcorner::spec::SigmaTables
        requested ::epcorner::spec::Requested
    }
    if {![llength $Requested]} {::epcorner::fail "spec file $path: no requested cells"}
    dict for {cell body} $Cells {
        CheckCell $path $cell $body
    }
    dict for {scope names} $Scopes {
        foreach name $names {
            if {![dict exists $Cells $name]} {
                ::epcorner::fail "spec file $path: scope $scope names $name, which has no cell entry"
            }
        }
    }
    dict for {scope stages} $Samples {
        if {![dict exists $Scopes $scope]} {::epcorner::fail "spec file $path: sample of unknown scope $scope"}
        dict for {stage names} $stages {
            foreach name $names {
                if {$name ni [dict get $Scopes $scope]} {
                    ::epcorner::fail "spec file $path: $stage sample of scope $scope names $name, which the scope does not build"
                }
            }
        }
    }

    # Take corner directions and sample predictions only from cells whose sensitivities are measured
    dict for {scope stages} $Samples {
        set measured [expr {[dict exists $stages sensitivities] ? [dict get $stages sensitivities] : {}}]
        foreach stage {corners montecarlo} {
            if {![dict exists $stages $stage]} continue
            foreach name [dict get $stages $stage] {
                if {$name ni $measured} {
                    ::epcorner::fail "spec file $path: $stage sample of scope $scope names $name, which has no sensitivities"
                }
            }
        }
    }

    # Hold a Monte Carlo set's tables to the cell's arcs
    dict for {scope names} $SigmaTables {
        dict for {name keys} $names {
            if {![dict exists $Samples $scope montecarlo] || $name ni [dict get $Samples $scope montecarlo]} {
                ::epcorner::fail "spec file $path: sigma tables of scope $scope name $name, which its montecarlo sample lacks"
            }
            set known {}
            foreach arc [dict get $Cells $name arcs] {
                foreach table [dict get $arc tables] {
                    lappend known [join [list [dict get $arc pin] [dict get $arc related] [dict get $arc type] $table] |]
                }
            }
            foreach key $keys {
                if {$key ni $known} {::epcorner::fail "spec file $path: sigma tables of $name in scope $scope name $key, which the cell has no arc for"}
            }
        }
    }
    # Hold noise transistors to a cell of the spec
    dict for {name transistors} $NoiseTransistors {
        if {![dict exists $Cells $name]} {::epcorner::fail "spec file $path: noise transistors of $name, which has no cell entry"}
    }
    return [dict create cells $Cells scopes $Scopes requested $Requested samples $Samples sigma_tables $SigmaTables noise_transistors $NoiseTransistors]
}

# Return the cells of a scope that a statistical stage runs on
proc ::epcorner::spec::sample {cells scope stage} {
    if {![dict exists $cells samples $scope $stage]} {
        ::epcorner::fail "spec/cells.tcl gives scope $scope no $stage sample"
    }
    return [dict get $cells samples $scope $stage]
}

proc ::epcorner::spec::Cell {name body} {
    variable Cells
    if {[catch {dict size $body}]} {return -code error "cell $name: body is not a list of keys and values"}
    dict set Cells $name $body
}

proc ::epcorner::spec::Scope {name cells} {
    variable Scopes
    dict set Scopes $name $cells
}

proc ::epcorner::spec::Sample {scope stage cells} {
    variable Samples
    if {$stage ni {sensitivities corners montecarlo}} {return -code error "sample $scope $stage: unknown stage (known: sensitivities, corners, montecarlo)"}
    if {[dict exists $Samples $scope $stage]} {return -code error "sample $scope $stage is given twice"}
    dict set Samples $scope $stage $cells
}

proc ::epcorner::spec::SigmaTables {scope cell keys} {
    variable SigmaTables
    if {[dict exists $SigmaTables $scope $cell]} {return -code error "sigma_tables $scope $cell is given twice"}
    if {![llength $keys]} {return -code error "sigma_tables $scope $cell names no table"}
    dict set SigmaTables $scope $cell $keys
}

proc ::epcorner::spec::NoiseTransistors {cell transistors} {
    variable NoiseTransistors
    if {[dict exists $NoiseTransistors $cell]} {return -code error "noise_transistors $cell is given twice"}
    if {![llength $transistors]} {return -code error "noise_transistors $cell names no transistor"}
    dict set NoiseTransistors $cell $transistors
}

proc ::epcorner::spec::Requested {names} {
    variable Requested
    set Requested $names
}

# Check one cell entry
# A flop is checked here; other kinds name their own keys in their own namespace.
proc ::epcorner::spec::CheckCell {path cell body} {
    variable arc_types
    if {![dict exists $body kind]} {::epcorner::fail "spec file $path: cell $cell has no kind"}
    set kind [dict get $body kind]
    if {$kind eq "flop"} {
        set keys {clock data clear ff next_state clear_function outputs arcs}
    } elseif {[namespace exists ::epcorner::plan::$kind]} {
        set keys [concat [set ::epcorner::plan::${kind}::keys] outputs arcs]
    } else {
        ::epcorner::fail "spec file $path: cell $cell has kind $kind, which is not built yet"
    }
    foreach key $keys {
        if {![dict exists $body $key]} {::epcorner::fail "spec file $path: cell $cell has no $key"}
    }
    foreach arc [dict get $body arcs] {
        if {[catch {dict size $arc}]} {::epcorner::fail "spec file $path: cell $cell has a garbled arc: $arc"}
        foreach key {pin related type tables} {
            if {![dict exists $arc $key]} {::epcorner::fail "spec file $path: cell $cell has an arc without $key: $arc"}
        }
        set type [dict get $arc type]
        if {![dict exists $arc_types $type]} {::epcorner::fail "spec file $path: cell $cell: unknown timing_type $type"}
        set known [dict get $arc_types $type]
        foreach table [dict get $arc tables] {
            if {$table ni [dict get $known tables]} {
                ::epcorner::fail "spec file $path: cell $cell: $type has no table $table"
            }
        }
        if {[dict get $known sense] && ![dict exists $arc sense]} {
            ::epcorner::fail "spec file $path: cell $cell: $type arc of [dict get $arc pin] has no timing_sense"
        }
        if {[dict get $known rule]} {
            # A rule is one letter, or one letter a table where the tables differ
            set rules {}
            if {[dict exists $arc rule]} {set rules [dict get $arc rule]}
            if {[llength $rules] == 1} {
                set rules [concat {*}[lmap table [dict get $arc tables] {list $table $rules}]]
            }
            foreach table [dict get $arc tables] {
                if {[catch {dict get $rules $table} rule] || $rule ni {S K}} {
                    ::epcorner::fail "spec file $path: cell $cell: constraint [dict get $arc pin] $type $table has no rule S or K"
                }
            }
        }
        if {[dict exists $arc added_slews]} {
            if {![dict get $known rule]} {
                ::epcorner::fail "spec file $path: cell $cell: added_slews on the $type arc of [dict get $arc pin], which is no constraint"
            }
            set added [dict get $arc added_slews]
            if {[llength $added] && [lindex $added 0] in [dict get $arc tables]} {
                if {[catch {dict size $added}]} {
                    ::epcorner::fail "spec file $path: cell $cell: garbled added_slews on [dict get $arc pin] $type: $added"
                }
                set lists [dict values $added]
            } else {
                set lists [list $added]
            }
            foreach list $lists {
                foreach value $list {
                    if {![::epcorner::is_number $value] || $value <= 0} {
                        ::epcorner::fail "spec file $path: cell $cell: added slew '$value' of [dict get $arc pin] $type is not a positive number"
                    }
                }
            }
        }
        if {[dict exists $arc sdf_cond] && ![dict exists $arc when]} {
            ::epcorner::fail "spec file $path: cell $cell: arc of [dict get $arc pin] has an sdf_cond but no when"
        }
    }
}
