# Latch recipes

namespace eval ::epcorner::plan::latch {
    # Keys a latch cell entry must give
    variable keys {enable data clear latch enable_function clear_function}

    # Preparation edges use the first grid slew; times in seconds
    variable prep_close 0.2e-9
    variable prep_step 0.2e-9
    variable gap 0.1e-9
}

# Check that an entry's functions are those the recipes are written for
# Every recipe opens the latch with its enable pin low and clears it with its clear
# pin low, so another polarity needs other recipes and stops here.
proc ::epcorner::plan::latch::Check {spec} {
    foreach {key pin} {enable_function enable clear_function clear} {
        set expected "![dict get $spec $pin]"
        if {[dict get $spec $key] ne $expected} {
            ::epcorner::fail "latch entry: $key is '[dict get $spec $key]', and the recipes need '$expected'"
        }
    }
    set latch [dict get $spec latch]
    if {[catch {llength $latch} count] || $count != 2 || ![regexp {^[A-Za-z_]\w* [A-Za-z_]\w*$} $latch]} {
        ::epcorner::fail "latch entry: latch '$latch' is not two state variable names"
    }
    dict for {output function} [dict get $spec outputs] {
        if {$function ne [lindex $latch 0]} {
            ::epcorner::fail "latch entry: output $output has function '$function', and the recipes need '[lindex $latch 0]'"
        }
    }
}

# Return the rail voltage of a logic level
proc ::epcorner::plan::latch::Rail {vdd level} {
    return [expr {$level ? $vdd : 0.0}]
}

# Return one pin's wave with a single edge after its initial level
proc ::epcorner::plan::latch::Edge {initial t50 ramp level coefficient} {
    return [list $initial [list [list $t50 $ramp $level $coefficient]]]
}

# Return the waves of the gate, data and clear pins
proc ::epcorner::plan::latch::Waves {spec gate data clear} {
    return [dict create [dict get $spec enable] $gate [dict get $spec data] $data [dict get $spec clear] $clear]
}

# Return the preparation that leaves the latch holding q, the gate at g and the data at d
# The latch starts open with the data at q, so the operating point already holds q.
# A closed gate closes with one fast edge, then the data moves to d. end is the time
# the test edges may start.
proc ::epcorner::plan::latch::Prepare {vdd fast q g d} {
    variable prep_close
    variable prep_step
    set gate_edges {}
    set data_edges {}
    if {$g} {lappend gate_edges [list $prep_close $fast $vdd 0]}
    if {$d != $q} {
        if {!$g} {::epcorner::fail "an open latch cannot hold $q with its data at $d"}
        lappend data_edges [list [expr {$prep_close + $prep_step}] $fast [Rail $vdd $d] 0]
    }
    return [dict create gate [list 0.0 $gate_edges] data [list [Rail $vdd $q] $data_edges] \
        end [expr {$prep_close + 2 * $prep_step}]]
}

# Return the gate and data levels of a gGdD side state
proc ::epcorner::plan::latch::Levels {state} {
    if {![regexp {^g([01])d([01])$} $state -> gate data]} {
        ::epcorner::fail "latch side state '$state' is not gGdD"
    }
    return [list $gate $data]
}

# Return the value a pulse-width side state xV captures
proc ::epcorner::plan::latch::Captured {state} {
    if {![regexp {^x([01])$} $state -> value]} {::epcorner::fail "latch side state '$state' is not xV"}
    return $value
}

# Return the side states an arc table allows
# gGdD holds GATE_N at G and the data at D with Q at 1; xV is the value an open pulse
# must pass. An open gate with the data low leaves Q at 0, so no clear starts there,
# and after a clear pulse an open gate brings Q back, so the pulse needs it closed.
proc ::epcorner::plan::latch::states {spec arc} {
    Check $spec
    set type [dict get $arc type]
    set pin [dict get $arc pin]
    if {$type eq "clear"} {return {g0d1 g1d0 g1d1}}
    if {$type eq "min_pulse_width" && $pin eq [dict get $spec enable]} {return {x1 x0}}
    if {$type eq "min_pulse_width" && $pin eq [dict get $spec clear]} {return {g1d0 g1d1}}
    return [list -]
}

# List the input pins of a latch
proc ::epcorner::plan::latch::input_pins {spec} {
    return [list [dict get $spec enable] [dict get $spec data] [dict get $spec clear]]
}

# Build the delay measurement of one delay table at any slew (ns) and load (pF)
# The rise and fall tables of the data and gate arcs share one transient.
proc ::epcorner::plan::latch::delay {spec criteria grids arc table state slew load point} {
    set output [dict get $arc pin]
    set field [expr {[string match cell_* $table] ? "delay" : "slew"}]
    set event [expr {[string match *rise* $table] ? "e1" : "e2"}]
    switch -- [dict get $arc type] {
        combinational {set measurement [DelayData $spec $criteria $grids $output $slew $load $point]}
        falling_edge {set measurement [DelayGate $spec $criteria $grids $output $slew $load $point]}
        clear {
            set measurement [DelayClear $spec $criteria $grids $output $state $slew $load $point]
            set event e1
        }
        preset {
            set measurement [DelayRelease $spec $criteria $grids $output $slew $load $point]
            set event e1
        }
        default {::epcorner::fail "no latch delay recipe for [dict get $arc type]"}
    }
    return [list $measurement $event.$field]
}

# Return the two events of a transient in which the output rises at t1 and falls at t2
proc ::epcorner::plan::latch::RiseFall {output t1 t2 ramp check1 check2} {
    return [list \
        [dict create name e1 output $output direction rise trigger $t1 from [expr {$t1 - $ramp / 2}] check $check1] \
        [dict create name e2 output $output direction fall trigger $t2 from [expr {$t2 - $ramp / 2}] check $check2]]
}

# Build the data arc: the gate held open and the clear released, the data rising then falling
proc ::epcorner::plan::latch::DelayData {spec criteria grids output slew load point} {
    variable prep_close
    variable gap
    set vdd [dict get $criteria vdd]
    set ramp [::epcorner::plan::ramp $slew]
    set settle [::epcorner::plan::settle $criteria $ramp $load]

    # Set the two data edges
    set t1 [expr {$prep_close + $ramp / 2}]
    set check1 [expr {$t1 + $ramp / 2 + $settle}]
    set t2 [expr {$check1 + $ramp / 2}]
    set check2 [expr {$t2 + $ramp / 2 + $settle}]
    set tstop [expr {$check2 + $gap}]

    set data [list 0.0 [list [list $t1 $ramp $vdd 0] [list $t2 $ramp 0.0 0]]]
    set waves [Waves $spec {0.0 {}} $data [list $vdd {}]]
    return [dict create id "delay.$output.[dict get $spec data].-.$point" kind delay \
        sources [::epcorner::plan::Sources $waves] loads [::epcorner::plan::Loads $spec $grids $output $load] \
        tstop $tstop events [RiseFall $output $t1 $t2 $ramp $check1 $check2]]
}

# Build the gate arc: each opening edge finds the data already at the new value
proc ::epcorner::plan::latch::DelayGate {spec criteria grids output slew load point} {
    variable prep_step
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [::epcorner::plan::ramp [lindex [dict get $grids slews] 0]]
    set ramp [::epcorner::plan::ramp $slew]
    set settle [::epcorner::plan::settle $criteria $ramp $load]

    # Hold 0 behind a closed gate with the data high
    set prep [Prepare $vdd $fast 0 1 1]

    # Open at t1, close again, lower the data and open at t2
    set t1 [expr {[dict get $prep end] + $ramp / 2}]
    set check1 [expr {$t1 + $ramp / 2 + $settle}]
    set close [expr {$check1 + $ramp / 2}]
    set lower [expr {$close + $ramp / 2 + $prep_step}]
    set t2 [expr {$lower + $fast / 2 + $prep_step + $ramp / 2}]
    set check2 [expr {$t2 + $ramp / 2 + $settle}]
    set tstop [expr {$check2 + $gap}]

    lassign [dict get $prep gate] gate_initial gate_edges
    lappend gate_edges [list $t1 $ramp 0.0 0] [list $close $ramp $vdd 0] [list $t2 $ramp 0.0 0]
    lassign [dict get $prep data] data_initial data_edges
    lappend data_edges [list $lower $fast 0.0 0]
    set waves [Waves $spec [list $gate_initial $gate_edges] [list $data_initial $data_edges] [list $vdd {}]]
    return [dict create id "delay.$output.[dict get $spec enable].-.$point" kind delay \
        sources [::epcorner::plan::Sources $waves] loads [::epcorner::plan::Loads $spec $grids $output $load] \
        tstop $tstop events [RiseFall $output $t1 $t2 $ramp $check1 $check2]]
}

# Build the clear arc in one side state: Q at 1, then the clear asserted
proc ::epcorner::plan::latch::DelayClear {spec criteria grids output state slew load point} {
    variable gap
    lassign [Levels $state] gate_level data_level
    set vdd [dict get $criteria vdd]
    set fast [::epcorner::plan::ramp [lindex [dict get $grids slews] 0]]
    set ramp [::epcorner::plan::ramp $slew]
    set settle [::epcorner::plan::settle $criteria $ramp $load]

    set prep [Prepare $vdd $fast 1 $gate_level $data_level]
    set t1 [expr {[dict get $prep end] + $ramp / 2}]
    set check [expr {$t1 + $ramp / 2 + $settle}]
    set tstop [expr {$check + $gap}]

    set waves [Waves $spec [dict get $prep gate] [dict get $prep data] [Edge $vdd $t1 $ramp 0.0 0]]
    set events [list [dict create name e1 output $output direction fall trigger $t1 \
        from [expr {$t1 - $ramp / 2}] check $check]]
    return [dict create id "delay.$output.[dict get $spec clear].$state.$point" kind delay \
        sources [::epcorner::plan::Sources $waves] loads [::epcorner::plan::Loads $spec $grids $output $load] \
        tstop $tstop events $events]
}

# Build the release arc: the gate open and the data high, the clear released
# The operating point holds the clear asserted, so Q starts low and rises on the release.
proc ::epcorner::plan::latch::DelayRelease {spec criteria grids output slew load point} {
    variable prep_close
    variable prep_step
    variable gap
    set vdd [dict get $criteria vdd]
    set ramp [::epcorner::plan::ramp $slew]
    set settle [::epcorner::plan::settle $criteria $ramp $load]

    set t1 [expr {$prep_close + 2 * $prep_step + $ramp / 2}]
    set check [expr {$t1 + $ramp / 2 + $settle}]
    set tstop [expr {$check + $gap}]

    set waves [Waves $spec {0.0 {}} [list $vdd {}] [Edge 0.0 $t1 $ramp $vdd 0]]
    set events [list [dict create name e1 output $output direction rise trigger $t1 \
        from [expr {$t1 - $ramp / 2}] check $check]]
    return [dict create id "delay.$output.[dict get $spec clear].release.$point" kind delay \
        sources [::epcorner::plan::Sources $waves] loads [::epcorner::plan::Loads $spec $grids $output $load] \
        tstop $tstop events $events]
}

# Build one constraint search at any pair of slews in ns
# slew1 is on the constrained pin and slew2 on the related pin. sv is the separation
# between the 50 % points of the fixed and the moving edge; a larger sv always passes.
proc ::epcorner::plan::latch::search {spec criteria grids arc table state slew1 slew2 point} {
    variable prep_step
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [::epcorner::plan::ramp [lindex [dict get $grids slews] 0]]
    set type [dict get $arc type]
    set pin [dict get $arc pin]
    set least [lindex [dict get $grids loads] 0]
    set output [lindex [dict keys [dict get $spec outputs]] 0]

    set constrained_ramp [::epcorner::plan::ramp $slew1]
    set related_ramp [::epcorner::plan::ramp $slew2]
    set both [expr {($constrained_ramp + $related_ramp) / 2}]
    set scan_low [expr {-$both - 0.3e-9}]
    set scan_high [expr {$both + 1.0e-9}]
    set guess 0.0
    set keep {}

    # Place the fixed edge so that the moving one starts after the start-up even at scan_low
    set fixed [expr {$prep_step - $scan_low + $both + $gap}]
    set released [list $vdd {}]

    switch -- $type {
        setup_rising {
            # Data edge fixed, closing edge at +sv; the D-to-Q delay is judged
            set captured [expr {$table eq "rise_constraint"}]
            set waves [Waves $spec [Edge 0.0 $fixed $related_ramp $vdd 1] \
                [Edge [Rail $vdd [expr {!$captured}]] $fixed $constrained_ramp [Rail $vdd $captured] 0] $released]
            set trigger [list $fixed 0]
            set trigger_ramp $constrained_ramp
            set end [list [expr {$fixed + $related_ramp / 2}] 1 [expr {$fixed + $constrained_ramp / 2}]]
        }
        hold_rising {
            # Closing edge fixed, data edge at +sv; Q must keep the value it held at closing
            set held [expr {$table eq "fall_constraint"}]
            set captured [expr {!$held}]
            set waves [Waves $spec [Edge 0.0 $fixed $related_ramp $vdd 0] \
                [Edge [Rail $vdd $held] $fixed $constrained_ramp [Rail $vdd $captured] 1] $released]
            set trigger [list $fixed 0]
            set trigger_ramp $related_ramp
            set end [list [expr {$fixed + $constrained_ramp / 2}] 1 [expr {$fixed + $related_ramp / 2}]]
            set keep [expr {$held ? "high" : "low"}]
        }
        recovery_rising {
            # Clear released at the fixed time with the gate open and the data high, closing edge at +sv
            set captured 1
            set waves [Waves $spec [Edge 0.0 $fixed $related_ramp $vdd 1] [list $vdd {}] \
                [Edge 0.0 $fixed $constrained_ramp $vdd 0]]
            set trigger [list $fixed 0]
            set trigger_ramp $constrained_ramp
            set end [list [expr {$fixed + $related_ramp / 2}] 1 [expr {$fixed + $constrained_ramp / 2}]]
        }
        removal_rising {
            # Closing edge fixed, clear released at +sv; Q must keep its cleared level
            set captured 1
            set waves [Waves $spec [Edge 0.0 $fixed $related_ramp $vdd 0] [list $vdd {}] \
                [Edge 0.0 $fixed $constrained_ramp $vdd 1]]
            set trigger [list $fixed 0]
            set trigger_ramp $related_ramp
            set end [list [expr {$fixed + $constrained_ramp / 2}] 1 [expr {$fixed + $related_ramp / 2}]]
            set keep low
        }
        min_pulse_width {
            set ramp $constrained_ramp
            set scan_low 10e-12
            set scan_high [expr {$ramp + 1.5e-9}]
            set guess [expr {max($ramp, 0.15e-9)}]
            set trigger_ramp $ramp
            if {$pin eq [dict get $spec enable]} {
                # Open pulse: the latch holds the other value and must pass the data's
                set captured [Captured $state]
                set prep [Prepare $vdd $fast [expr {!$captured}] 1 $captured]
                set fixed [expr {[dict get $prep end] + $ramp / 2 + $gap}]
                lassign [dict get $prep gate] gate_initial gate_edges
                set waves [Waves $spec [list pulse $gate_initial $gate_edges $fixed $ramp $vdd 0.0] \
                    [dict get $prep data] $released]
            } else {
                # Low clear pulse on a stored 1 behind a closed gate
                set captured 0
                lassign [Levels $state] gate_level data_level
                set prep [Prepare $vdd $fast 1 $gate_level $data_level]
                set fixed [expr {[dict get $prep end] + $ramp / 2 + $gap}]
                set waves [Waves $spec [dict get $prep gate] [dict get $prep data] \
                    [list pulse $vdd {} $fixed $ramp $vdd 0.0]]
            }
            set trigger [list $fixed 0]
            set end [list [expr {$fixed + $ramp / 2}] 1 [expr {$fixed + $ramp / 2}]]
        }
        default {::epcorner::fail "no latch search recipe for $type"}
    }

    # Settle after the later edge, at the least load
    set settle [::epcorner::plan::settle $criteria [expr {max($constrained_ramp, $related_ramp)}] $least]
    lassign $end end_base end_coefficient end_least
    set end [list [expr {$end_base + $settle}] $end_coefficient [expr {$end_least + $settle}]]

    set id "search.$pin.[dict get $arc related].$type.$table.$state.$point"
    return [dict create id $id kind search rule [::epcorner::plan::rule $arc $table] \
        sources [::epcorner::plan::Sources $waves] loads [::epcorner::plan::Loads $spec $grids $output $least] \
        output $output direction [expr {$captured ? "rise" : "fall"}] keep $keep \
        trigger $trigger trigger_ramp $trigger_ramp end $end reference [dict get $criteria reference_separation] \
        guess $guess scan_low $scan_low scan_high $scan_high \
        arc_key [::epcorner::plan::ArcKey $arc $table]]
}

# List the side states of an input pin for its capacitance
# The gate opens on data dD after holding qQ, so q0d1 and q1d0 pass a new value. The
# data moves behind an open gate (g0) or a closed one holding qQ. The clear falls on
# an open gate with the data at dD, or on a closed one holding qQ with the data at dD.
proc ::epcorner::plan::latch::capacitance_states {spec pin} {
    Check $spec
    if {$pin eq [dict get $spec enable]} {return {q0d0 q0d1 q1d0 q1d1}}
    if {$pin eq [dict get $spec data]} {return {g0 g1q0 g1q1}}
    if {$pin eq [dict get $spec clear]} {return {g0d0 g0d1 g1d0q0 g1d0q1 g1d1q0 g1d1q1}}
    ::epcorner::fail "latch has no input pin $pin"
}

# Return the preparation of a capacitance transient: {waves end first}
# The gate and the clear fall first from their high level; the data rises first.
proc ::epcorner::plan::latch::capacitance_prep {spec criteria grids pin state} {
    set vdd [dict get $criteria vdd]
    set fast [::epcorner::plan::ramp [lindex [dict get $grids slews] 0]]
    set first fall
    if {$pin eq [dict get $spec enable]} {
        if {![regexp {^q([01])d([01])$} $state -> stored data]} {::epcorner::fail "$pin: no capacitance side state $state"}
        set prep [Prepare $vdd $fast $stored 1 $data]
    } elseif {$pin eq [dict get $spec data]} {
        if {$state eq "g0"} {
            set prep [Prepare $vdd $fast 0 0 0]
        } elseif {[regexp {^g1q([01])$} $state -> stored]} {
            set prep [Prepare $vdd $fast $stored 1 0]
        } else {
            ::epcorner::fail "$pin: no capacitance side state $state"
        }
        set first rise
    } else {
        if {[regexp {^g0d([01])$} $state -> data]} {
            set prep [Prepare $vdd $fast $data 0 $data]
        } elseif {[regexp {^g1d([01])q([01])$} $state -> data stored]} {
            set prep [Prepare $vdd $fast $stored 1 $data]
        } else {
            ::epcorner::fail "$pin: no capacitance side state $state"
        }
    }
    set waves [Waves $spec [dict get $prep gate] [dict get $prep data] [list $vdd {}]]
    return [list $waves [dict get $prep end] $first]
}

# Write the latch group
proc ::epcorner::plan::latch::liberty_group {spec plan} {
    Check $spec
    set out {}
    lappend out "    latch ([join [dict get $spec latch] ,]) \{"
    lappend out "      enable : [::epcorner::liberty::Q [dict get $spec enable_function]];"
    lappend out "      data_in : [::epcorner::liberty::Q [dict get $spec data]];"
    lappend out "      clear : [::epcorner::liberty::Q [dict get $spec clear_function]];"
    lappend out "    \}"
    return $out
}

# Return a pin's own attributes: the gate is the clock, an output has its function
proc ::epcorner::plan::latch::pin_lines {spec pin direction} {
    if {$direction ne "input"} {
        return [list "      function : [::epcorner::liberty::Q [dict get $spec outputs $pin]];"]
    }
    if {$pin eq [dict get $spec enable]} {return [list "      clock : true;"]}
    return {}
}

# A latch has no internal pins
proc ::epcorner::plan::latch::internal_pins {spec} {
    return {}
}
