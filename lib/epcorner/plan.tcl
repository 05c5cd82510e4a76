# Arcs, side states and grid points

namespace eval ::epcorner::plan {
    # Preparation edges use the first grid slew; times in seconds
    variable reset_release 0.1e-9
    variable prep_clock_rise 0.5e-9
    variable prep_high 0.5e-9
    variable prep_step 0.2e-9
    variable gap 0.1e-9
    variable low_phase 0.3e-9
    # Input roles of a flop, in the order its sources are written
    variable roles {clock data clear preset scan_in scan_enable}
}

# Return the grids read from the kit header, with the spec's load points and the
# constraint points added
proc ::epcorner::plan::grids {criteria} {
    set slews [::epcorner::kit::template_index TIMING_DELAY_7x7ds1 1]
    set loads [lsort -real -unique [concat [::epcorner::kit::template_index TIMING_DELAY_7x7ds1 2] [dict get $criteria added_loads]]]
    set constraint [::epcorner::kit::template_index CONSTRAINT_4x4 1]
    set pulse [::epcorner::kit::template_index mpw_CONSTRAINT_4x4 1]

    # Add the first-interval points of the delay axis to the constraint axes
    set first [lindex $constraint 1]
    foreach value $slews {
        if {$value > [lindex $constraint 0] && $value < $first} {
            lappend constraint $value
            lappend pulse $value
        }
    }
    set constraint [lsort -real -unique $constraint]
    set pulse [lsort -real -unique [concat $pulse [dict get $criteria added_pulse_slews]]]
    return [dict create slews $slews loads $loads constraint $constraint pulse $pulse]
}

# Return the slew axis of one constraint or pulse-width table, in ns
# A table may add slews of its own (added_slews in spec/cells.tcl, one list for the arc
# or one a table) where the unseen-point check found the shared axis too coarse. Each
# must fall strictly inside the axis and off its points.
proc ::epcorner::plan::constraint_axis {grids arc table} {
    set shared [dict get $grids [expr {[dict get $arc type] eq "min_pulse_width" ? "pulse" : "constraint"}]]
    set added [Added $arc $table]
    if {![llength $added]} {return $shared}
    set axis $shared
    foreach slew $added {
        if {![::epcorner::is_number $slew] || $slew <= [lindex $shared 0] || $slew >= [lindex $shared end]} {
            ::epcorner::fail "[dict get $arc pin] [dict get $arc type]: added slew '$slew' is not inside the axis [lindex $shared 0] to [lindex $shared end] ns"
        }
        if {[lsearch -exact -real $axis $slew] >= 0} {
            ::epcorner::fail "[dict get $arc pin] [dict get $arc type]: added slew $slew is already a point of the axis"
        }
        lappend axis $slew
    }
    return [lsort -real $axis]
}

# Return the slews an arc adds to one of its tables
proc ::epcorner::plan::Added {arc table} {
    if {![dict exists $arc added_slews]} {return {}}
    set added [dict get $arc added_slews]
    if {[llength $added] && [lindex $added 0] in {rise_constraint fall_constraint}} {
        if {[catch {dict size $added}]} {::epcorner::fail "[dict get $arc pin] [dict get $arc type]: garbled added_slews: $added"}
        return [expr {[dict exists $added $table] ? [dict get $added $table] : {}}]
    }
    return $added
}

# Return the full 0-100 % ramp time of a 20-80 % slew in ns
proc ::epcorner::plan::ramp {slew_ns} {
    return [expr {$slew_ns * 1e-9 / 0.6}]
}

# Return the settling time after the end of an input ramp
proc ::epcorner::plan::settle {criteria ramp load_pf} {
    dict with criteria {}
    return [expr {$settle_base + $settle_ramp * $ramp + $settle_load * $load_pf}]
}

# Build PWL points of one pin from its edges
# An edge is {t50 ramp level coefficient}: its 50 % time is t50 + coefficient * sv.
# A point is {time coefficient value value-coefficient}.
proc ::epcorner::plan::Points {initial edges} {
    set points [list [list 0 0 $initial 0]]
    set level $initial
    foreach edge $edges {
        lassign $edge t50 ramp to coefficient
        lappend points [list [expr {$t50 - $ramp / 2}] $coefficient $level 0]
        lappend points [list [expr {$t50 + $ramp / 2}] $coefficient $to 0]
        set level $to
    }
    return $points
}

# Build one source: a single branch of points
proc ::epcorner::plan::Source {initial edges} {
    return [list [list always [Points $initial $edges]]]
}

# Build a pulse source whose trailing edge moves with sv
# Below one ramp the two edges overlap, so the pulse becomes a triangle whose
# 50 % width is still sv and whose peak falls short of the rail.
proc ::epcorner::plan::PulseSource {initial before lead ramp base peak} {
    set head [Points $initial $before]
    set trapezoid [list \
        [list [expr {$lead - $ramp / 2}] 0 $base 0] \
        [list [expr {$lead + $ramp / 2}] 0 $peak 0] \
        [list [expr {$lead - $ramp / 2}] 1 $peak 0] \
        [list [expr {$lead + $ramp / 2}] 1 $base 0]]
    set swing [expr {$peak - $base}]
    set middle [expr {$base + $swing / 2}]
    set slope [expr {$swing / (2 * $ramp)}]
    set triangle [list \
        [list [expr {$lead - $ramp / 2}] 0 $base 0] \
        [list [expr {$lead - 1e-15}] 0.5 $middle $slope] \
        [list [expr {$lead + 1e-15}] 0.5 $middle $slope] \
        [list [expr {$lead + $ramp / 2}] 1 $base 0]]
    set threshold [expr {$ramp + 2e-15}]
    return [list \
        [list [list ge $threshold] [concat $head $trapezoid]] \
        [list [list lt $threshold] [concat $head $triangle]]]
}

# Return the preparation edges that leave the flop in state q with clock c and data d
# Each role gets {initial edges}, and end is the time the test edges may start. The
# stored value needs settle to reach the rail. The clear pin is released at once and
# the preset pin stays high, unless side names one of them in hold. On a scan flop,
# side selects D (select 0) or SCD (select 1) as the captured input, and the other one
# holds the level other.
proc ::epcorner::plan::Prepare {spec vdd fast settle q c d {side {}}} {
    variable reset_release
    variable prep_clock_rise
    variable prep_high
    variable prep_step
    set side [dict merge {hold {} select 0 other 0} $side]
    set prep_clock_fall [expr {$prep_clock_rise + max($prep_high, $settle)}]
    set prep_data_change [expr {$prep_clock_fall + $prep_step}]
    set prep_end [expr {$prep_data_change + $prep_step}]

    set clear_edges {}
    if {[dict get $side hold] ne "clear"} {lappend clear_edges [list $reset_release $fast $vdd 0]}

    # Capture q with one clock edge; a cleared flop needs none unless the clock ends high
    set data_initial [expr {$q ? $vdd : 0.0}]
    set clock_edges {}
    if {$q || $c} {lappend clock_edges [list $prep_clock_rise $fast $vdd 0]}
    if {$q && !$c} {lappend clock_edges [list $prep_clock_fall $fast 0.0 0]}

    # Move the data to its side value after the capture
    set data_edges {}
    set data_final [expr {$d ? $vdd : 0.0}]
    if {$data_final != $data_initial} {
        lappend data_edges [list $prep_data_change $fast $data_final 0]
    }
    set prep [dict create clock [list 0.0 $clock_edges] data [list $data_initial $data_edges] \
        clear [list 0.0 $clear_edges] end $prep_end]

    # Hold the preset inactive unless it is held asserted
    if {[dict exists $spec preset]} {
        dict set prep preset [list [expr {[dict get $side hold] eq "preset" ? 0.0 : $vdd}] {}]
    }

    # Route the captured wave through SCD in scan mode
    if {[dict exists $spec scan_enable]} {
        set select [dict get $side select]
        set other [list [expr {[dict get $side other] ? $vdd : 0.0}] {}]
        dict set prep scan_in $other
        if {$select} {
            dict set prep scan_in [dict get $prep data]
            dict set prep data $other
        }
        dict set prep scan_enable [list [expr {$select ? $vdd : 0.0}] {}]
    }
    return $prep
}

# Return the waves of a flop's input pins from waves by role, in role order
proc ::epcorner::plan::Waves {spec prep} {
    variable roles
    set waves {}
    foreach role $roles {
        if {[dict exists $spec $role]} {dict set waves [dict get $spec $role] [dict get $prep $role]}
    }
    return $waves
}

# Return the role of a flop's input pin
proc ::epcorner::plan::Role {spec pin} {
    variable roles
    foreach role $roles {
        if {[dict exists $spec $role] && [dict get $spec $role] eq $pin} {return $role}
    }
    ::epcorner::fail "$pin is no input of the flop"
}

# Turn pin waveforms into sources; pulses carry their own branches
proc ::epcorner::plan::Sources {waves} {
    set sources {}
    dict for {pin wave} $waves {
        if {[lindex $wave 0] eq "pulse"} {
            lassign $wave -> initial before lead ramp base peak
            dict set sources $pin [PulseSource $initial $before $lead $ramp $base $peak]
        } else {
            lassign $wave initial edges
            dict set sources $pin [Source $initial $edges]
        }
    }
    return $sources
}

# Return the output level after a capture of value for an output function
proc ::epcorner::plan::Direction {function captured} {
    set high [expr {$function eq "IQ" ? $captured : !$captured}]
    return [expr {$high ? "rise" : "fall"}]
}

# Return the side states an arc table allows
# cCdD holds the clock at C and the data at D while the clear is asserted, and
# preset.cCdD while the preset is; xV stores V. sce0 captures D and sce1 captures SCD.
# d0scd1 and d1scd0 hold D and SCD at different levels, so that the scan enable
# switches the captured value.
proc ::epcorner::plan::states {spec arc} {
    if {[Kind $spec] ne "flop"} {return [[Kind $spec]::states $spec $arc]}
    set type [dict get $arc type]
    set pin [dict get $arc pin]
    set scan [dict exists $spec scan_enable]
    if {$type in {clear preset}} {return [Asserted $spec [dict get $arc related]]}
    if {$type eq "min_pulse_width" && $pin eq [dict get $spec clock]} {return {x1 x0}}
    if {$type eq "min_pulse_width"} {return [Asserted $spec $pin]}
    if {$type eq "rising_edge" && $scan} {return {sce0 sce1}}
    if {$type in {setup_rising hold_rising} && $scan && $pin eq [dict get $spec scan_enable]} {
        return {d0scd1 d1scd0}
    }
    return [list -]
}

# Return the side states of an asserted clear or preset pin
proc ::epcorner::plan::Asserted {spec pin} {
    set states {c0d0 c0d1 c1d0 c1d1}
    if {[Role $spec $pin] eq "preset"} {return [lmap state $states {string cat preset. $state}]}
    return $states
}

# Build the delay transient of the clock arc on one output at grid point (i, j)
proc ::epcorner::plan::DelayClock {spec criteria grids output i j {state -}} {
    return [DelayClockAt $spec $criteria $grids $output \
        [lindex [dict get $grids slews] $i] [lindex [dict get $grids loads] $j] $i.$j $state]
}

# Build the delay transient of the clock arc at any slew (ns) and load (pF)
# A scan flop captures through SCD in state sce1 and through D otherwise.
proc ::epcorner::plan::DelayClockAt {spec criteria grids output slew load point {state -}} {
    variable gap
    variable low_phase
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set ramp [ramp $slew]
    set settle [settle $criteria $ramp $load]
    set function [dict get [dict get $spec outputs] $output]
    set select [expr {$state eq "sce1"}]
    set input [expr {$select ? "scan_in" : "data"}]

    # Capture 1 at t1, then 0 at t2
    set prep [Prepare $spec $vdd $fast $settle 0 0 1 [dict create select $select]]
    set prep_end [dict get $prep end]
    set t1 [expr {$prep_end + $ramp / 2 + $gap}]
    set check1 [expr {$t1 + $ramp / 2 + $settle}]
    set fall1 [expr {$check1 + $ramp / 2}]
    set data2 [expr {$check1 + $ramp + $fast / 2}]
    set t2 [expr {$check1 + $ramp + $fast + $low_phase + $ramp / 2}]
    set check2 [expr {$t2 + $ramp / 2 + $settle}]
    set tstop [expr {$check2 + $gap}]

    lassign [dict get $prep clock] clock_initial clock_edges
    lappend clock_edges [list $t1 $ramp $vdd 0] [list $fall1 $ramp 0.0 0] [list $t2 $ramp $vdd 0]
    dict set prep clock [list $clock_initial $clock_edges]
    lassign [dict get $prep $input] data_initial data_edges
    lappend data_edges [list $data2 $fast 0.0 0]
    dict set prep $input [list $data_initial $data_edges]
    set waves [Waves $spec $prep]

    set events [list \
        [dict create name e1 output $output direction [Direction $function 1] trigger $t1 \
            from [expr {$t1 - $ramp / 2}] check $check1] \
        [dict create name e2 output $output direction [Direction $function 0] trigger $t2 \
            from [expr {$t2 - $ramp / 2}] check $check2]]
    return [dict create id "delay.$output.clock.$state.$point" kind delay sources [Sources $waves] \
        loads [Loads $spec $grids $output $load] tstop $tstop events $events]
}

# Build the delay transient of the clear arc on one output, in one side state
proc ::epcorner::plan::DelayClear {spec criteria grids output state i j} {
    return [DelayClearAt $spec $criteria $grids $output $state \
        [lindex [dict get $grids slews] $i] [lindex [dict get $grids loads] $j] $i.$j]
}

# Build the delay transient of an asynchronous arc at any slew (ns) and load (pF)
# The state names the asserted pin: preset.cCdD asserts the preset, cCdD the clear.
proc ::epcorner::plan::DelayClearAt {spec criteria grids output state slew load point} {
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set ramp [ramp $slew]
    set settle [settle $criteria $ramp $load]
    set function [dict get [dict get $spec outputs] $output]
    if {![regexp {^(preset\.)?c(\d)d(\d)$} $state -> prefix clock_level data_level]} {
        ::epcorner::fail "$output: no asynchronous side state $state"
    }
    set role [expr {$prefix eq "" ? "clear" : "preset"}]
    set forced [expr {$role eq "preset"}]

    # Store the other value, then assert the pin
    set prep [Prepare $spec $vdd $fast $settle [expr {!$forced}] $clock_level $data_level]
    set prep_end [dict get $prep end]
    set t1 [expr {$prep_end + $ramp / 2 + $gap}]
    set check [expr {$t1 + $ramp / 2 + $settle}]
    set tstop [expr {$check + $gap}]
    lassign [dict get $prep $role] initial edges
    lappend edges [list $t1 $ramp 0.0 0]
    dict set prep $role [list $initial $edges]
    set waves [Waves $spec $prep]

    set events [list [dict create name e1 output $output direction [Direction $function $forced] \
        trigger $t1 from [expr {$t1 - $ramp / 2}] check $check]]
    set label [expr {$role eq "clear" ? "clear.$state" : $state}]
    return [dict create id "delay.$output.$label.$point" kind delay sources [Sources $waves] \
        loads [Loads $spec $grids $output $load] tstop $tstop events $events]
}

# Return the output loads: the measured output at the load, the others at the least grid load
proc ::epcorner::plan::Loads {spec grids output load} {
    set loads {}
    foreach name [dict keys [dict get $spec outputs]] {
        dict set loads $name [expr {$name eq $output ? $load : [lindex [dict get $grids loads] 0]}]
    }
    return $loads
}

# Build one constraint search on grid point (i, j)
proc ::epcorner::plan::Search {spec criteria grids arc table state i j} {
    set type [dict get $arc type]
    set axis1 [constraint_axis $grids $arc $table]
    set axis2 [expr {$type eq "min_pulse_width" ? {} : $axis1}]
    set slew1 [lindex $axis1 $i]
    set slew2 [expr {$type eq "min_pulse_width" ? $slew1 : [lindex $axis2 $j]}]
    set search [SearchAt $spec $criteria $grids $arc $table $state $slew1 $slew2 $i.$j]
    dict set search point [list $i $j]
    dict set search predictors [predictors $axis1 $axis2 $i $j]
    return $search
}

# List the predictions of point (i, j) from the answers before it, best first
# A table is searched row by row, so the points above and to the left are known. Each
# prediction is {margin terms ?step?}, terms being {i j coefficient} of earlier answers,
# and margin near (the spec's nominal margin) or far (the coarse scan step). A plane
# through three neighbours follows both slews. Along one axis the last two answers are
# carried on in proportion to the axis step, and step gives the terms of the change
# carried on, whose share widens the margin where the axis steps grow. A lone neighbour
# is only a coarse start.
proc ::epcorner::plan::predictors {axis1 axis2 i j} {
    set result {}
    if {$i >= 1 && $j >= 1} {
        lappend result [list near [list [list $i [expr {$j - 1}] 1] [list [expr {$i - 1}] $j 1] \
            [list [expr {$i - 1}] [expr {$j - 1}] -1]]]
    }
    if {$j >= 2} {
        set ratio [Ratio $axis2 $j]
        lappend result [list near [list [list $i [expr {$j - 1}] [expr {1 + $ratio}]] [list $i [expr {$j - 2}] [expr {-$ratio}]]] \
            [list [list $i [expr {$j - 1}] $ratio] [list $i [expr {$j - 2}] [expr {-$ratio}]]]]
    }
    if {$i >= 2} {
        set ratio [Ratio $axis1 $i]
        lappend result [list near [list [list [expr {$i - 1}] $j [expr {1 + $ratio}]] [list [expr {$i - 2}] $j [expr {-$ratio}]]] \
            [list [list [expr {$i - 1}] $j $ratio] [list [expr {$i - 2}] $j [expr {-$ratio}]]]]
    }
    if {$j >= 1} {lappend result [list far [list [list $i [expr {$j - 1}] 1]]]}
    if {$i >= 1} {lappend result [list far [list [list [expr {$i - 1}] $j 1]]]}
    return $result
}

# Return the step to index k over the step before it
proc ::epcorner::plan::Ratio {axis k} {
    set step [expr {[lindex $axis $k] - [lindex $axis $k-1]}]
    set before [expr {[lindex $axis $k-1] - [lindex $axis $k-2]}]
    return [expr {double($step) / $before}]
}

# Name a search's chain and its reference
# The answers of one table and state form a chain, each predicting the next point. The
# rule-S reference depends only on the edge it is timed from, so searches of a chain
# with the same trigger ramp share one. The disabling hold of a clock gate times the
# fall just after the enable's edge, so its reference is measured at every point. A
# search starts with no grid point and no prediction; Search gives a table's points both.
proc ::epcorner::plan::Keys {search state point} {
    set search [dict merge {point {} predictors {}} $search]
    set chain "[dict get $search arc_key]|$state"
    set reference "$chain|[format %.6g [dict get $search trigger_ramp]]"
    if {[dict exists $search high]} {append reference |$point}
    dict set search chain_key $chain
    dict set search reference_key $reference
    return $search
}

# Build one constraint search at any pair of slews in ns
# sv is the separation between the 50 % points; a larger sv always passes.
proc ::epcorner::plan::SearchAt {spec criteria grids arc table state slew1 slew2 point} {
    if {[Kind $spec] ne "flop"} {
        return [Keys [[Kind $spec]::search $spec $criteria $grids $arc $table $state $slew1 $slew2 $point] $state $point]
    }
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set type [dict get $arc type]
    set pin [dict get $arc pin]
    set clock [dict get $spec clock]
    set least [lindex [dict get $grids loads] 0]
    set reference [dict get $criteria reference_separation]
    set function [dict get [dict get $spec outputs] Q]

    # Slews: slew1 on the constrained pin, slew2 on the related pin
    set constrained_ramp [ramp $slew1]
    set related_ramp [ramp $slew2]
    set both [expr {($constrained_ramp + $related_ramp) / 2}]
    set scan_low [expr {-$both - 0.3e-9}]
    set scan_high [expr {$both + 1.0e-9}]
    set guess 0.0
    set prep_settle [settle $criteria $fast $least]
    set rule [rule $arc $table]
    set keep {}
    set trigger_ramp $related_ramp

    switch -- $type {
        setup_rising - hold_rising {
            # Setup: data edge fixed, clock edge at +sv. Hold: clock edge fixed, data edge
            # to the other value at +sv.
            set setup [expr {$type eq "setup_rising"}]
            set level [expr {$table eq "rise_constraint" ? $vdd : 0.0}]
            lassign [Capture $spec $pin $type $table $state] captured stored final side
            set prep [Prepare $spec $vdd $fast $prep_settle $stored 0 $final $side]
            lassign [TwoEdges $prep $spec $vdd $pin $level [expr {$setup ? "related" : "constrained"}] \
                $constrained_ramp $related_ramp [expr {[dict get $prep end] - $scan_low + $both + $gap}]] waves trigger end
        }
        recovery_rising - removal_rising {
            # Recovery: asynchronous pin released at the fixed time, clock edge at +sv.
            # Removal: clock edge fixed, pin released at +sv; the output must keep the
            # level the pin forced.
            set role [Role $spec $pin]
            set forced [expr {$role eq "preset"}]
            set captured [expr {!$forced}]
            set prep [Prepare $spec $vdd $fast $prep_settle 0 0 $captured [dict create hold $role other $forced]]
            set moving [expr {$type eq "recovery_rising" ? "related" : "constrained"}]
            lassign [TwoEdges $prep $spec $vdd $pin $vdd $moving \
                $constrained_ramp $related_ramp [expr {[dict get $prep end] - $scan_low + $both + $gap}]] waves trigger end
            if {$type eq "removal_rising"} {
                set keep [expr {[Direction $function $forced] eq "fall" ? "low" : "high"}]
            }
        }
        min_pulse_width {
            set ramp $constrained_ramp
            set scan_low 10e-12
            set scan_high [expr {$ramp + 1.5e-9}]
            set guess [expr {max($ramp, 0.15e-9)}]
            set prep_end [dict get [Prepare $spec $vdd $fast $prep_settle 1 1 1] end]
            set fixed [expr {$prep_end + $ramp / 2 + $gap}]
            set end [list [expr {$fixed + $ramp / 2}] 1 [expr {$fixed + $ramp / 2}]]
            if {$pin eq $clock && $table eq "rise_constraint"} {
                # High clock pulse stores x at its rising edge
                set captured [string index $state 1]
                set prep [Prepare $spec $vdd $fast $prep_settle [expr {!$captured}] 0 $captured \
                    [dict create other [expr {!$captured}]]]
                lassign [dict get $prep clock] clock_initial clock_edges
                dict set prep clock [list pulse $clock_initial $clock_edges $fixed $ramp 0.0 $vdd]
                set trigger [list $fixed 0]
            } elseif {$pin eq $clock} {
                # Low clock pulse lets the master take x, stored at the closing rising edge
                set captured [string index $state 1]
                set prep [Prepare $spec $vdd $fast $prep_settle [expr {!$captured}] 1 $captured \
                    [dict create other [expr {!$captured}]]]
                lassign [dict get $prep clock] clock_initial clock_edges
                dict set prep clock [list pulse $clock_initial $clock_edges $fixed $ramp $vdd 0.0]
                set trigger [list $fixed 1]
            } else {
                # Low clear pulse on a stored 1, or low preset pulse on a stored 0
                set role [Role $spec $pin]
                set captured [expr {$role eq "preset"}]
                regexp {c(\d)d(\d)} $state -> clock_level data_level
                set prep [Prepare $spec $vdd $fast $prep_settle [expr {!$captured}] $clock_level $data_level \
                    [dict create other [expr {!$captured}]]]
                lassign [dict get $prep $role] initial edges
                dict set prep $role [list pulse $initial $edges $fixed $ramp $vdd 0.0]
                set trigger [list $fixed 0]
            }
            set waves [Waves $spec $prep]
        }
        default {::epcorner::fail "no search recipe for $type"}
    }

    # Settling after the last edge, at the least load
    set settle [settle $criteria $related_ramp $least]
    lassign $end end_base end_coefficient end_least
    set end [list [expr {$end_base + $settle}] $end_coefficient [expr {$end_least + $settle}]]

    set id "search.$pin.[dict get $arc related].$type.$table.$state.$point"
    return [Keys [dict create id $id kind search rule $rule sources [Sources $waves] \
        loads [Loads $spec $grids Q $least] output Q direction [Direction $function $captured] \
        keep $keep trigger $trigger trigger_ramp $trigger_ramp end $end reference $reference guess $guess \
        scan_low $scan_low scan_high $scan_high arc_key [ArcKey $arc $table]] $state $point]
}

# Return what a setup or hold of a data pin captures and how the flop is prepared
# Returns {captured stored final side}: the flop stores stored, the captured input ends
# the preparation at final, and side gives the scan mode. The unselected input holds the
# stored value, so that a mux taking the wrong input leaves the output still and the
# search fails instead of timing the wrong pin.
proc ::epcorner::plan::Capture {spec pin type table state} {
    set setup [expr {$type eq "setup_rising"}]
    set rising [expr {$table eq "rise_constraint"}]
    if {[dict exists $spec scan_enable] && $pin eq [dict get $spec scan_enable]} {
        # The select moves from one data input to the other, which differ by the state
        if {![regexp {^d(\d)scd(\d)$} $state -> data_level scan_level] || $data_level == $scan_level} {
            ::epcorner::fail "$pin: no scan enable side state $state"
        }
        set select [expr {!$rising}]
        set before [expr {$select ? $scan_level : $data_level}]
        set after [expr {$select ? $data_level : $scan_level}]
        set captured [expr {$setup ? $after : $before}]
        return [list $captured [expr {!$captured}] $before [dict create select $select other $after]]
    }
    set captured [expr {$setup ? $rising : !$rising}]
    set select [expr {[dict exists $spec scan_in] && $pin eq [dict get $spec scan_in]}]
    set final [expr {$setup ? !$captured : $captured}]
    return [list $captured [expr {!$captured}] $final [dict create select $select other [expr {!$captured}]]]
}

# Add a constrained edge and a rising clock edge after the preparation
# One edge sits at the fixed time and the other, named by moving, at fixed + sv.
# Returns the waves, the trigger (the clock edge) and the end of the window.
proc ::epcorner::plan::TwoEdges {prep spec vdd pin level moving constrained_ramp related_ramp fixed} {
    set clock [dict get $spec clock]
    set waves [Waves $spec $prep]
    set constrained_coefficient [expr {$moving eq "constrained"}]
    set related_coefficient [expr {$moving eq "related"}]
    lassign [dict get $waves $pin] initial edges
    dict set waves $pin [list $initial [concat $edges [list [list $fixed $constrained_ramp $level $constrained_coefficient]]]]
    lassign [dict get $waves $clock] initial edges
    dict set waves $clock [list $initial [concat $edges [list [list $fixed $related_ramp $vdd $related_coefficient]]]]
    set trigger [list $fixed $related_coefficient]
    if {$moving eq "related"} {
        set end [list [expr {$fixed + $related_ramp / 2}] 1 [expr {$fixed + $constrained_ramp / 2}]]
    } else {
        set end [list [expr {$fixed + $constrained_ramp / 2}] 1 [expr {$fixed + $related_ramp / 2}]]
    }
    return [list $waves $trigger $end]
}

# Return the key of one Liberty table
proc ::epcorner::plan::ArcKey {arc table} {
    return "[dict get $arc pin]|[dict get $arc related]|[dict get $arc type]|$table"
}

# Return the namespace that builds a cell's measurements: flop here, others in their own file
proc ::epcorner::plan::Kind {spec} {
    set kind [dict get $spec kind]
    if {$kind eq "flop"} {return flop}
    if {![namespace exists ::epcorner::plan::$kind]} {::epcorner::fail "no recipes for cell kind $kind"}
    return ::epcorner::plan::$kind
}

# Return the rule of one constraint table: one letter for the arc, or one a table
proc ::epcorner::plan::rule {arc table} {
    set rules [dict get $arc rule]
    if {[llength $rules] == 1} {return $rules}
    if {![dict exists $rules $table]} {::epcorner::fail "[dict get $arc pin] [dict get $arc type] has no rule for $table"}
    return [dict get $rules $table]
}

# Build the delay measurement of one delay table at any slew (ns) and load (pF)
# Returns {measurement field}, the field naming the event and figure of the table.
proc ::epcorner::plan::delay_at {spec criteria grids arc table state slew load point} {
    if {[Kind $spec] ne "flop"} {
        return [[Kind $spec]::delay $spec $criteria $grids $arc $table $state $slew $load $point]
    }
    set output [dict get $arc pin]
    set field [expr {[string match cell_* $table] ? "delay" : "slew"}]
    if {[dict get $arc type] eq "rising_edge"} {
        set measurement [DelayClockAt $spec $criteria $grids $output $slew $load $point $state]
        set rises [expr {[Direction [dict get $spec outputs $output] 1] eq "rise"}]
        set event [expr {[string match *rise* $table] == $rises ? "e1" : "e2"}]
        return [list $measurement $event.$field]
    }
    return [list [DelayClearAt $spec $criteria $grids $output $state $slew $load $point] e1.$field]
}

# Return the middle index of an axis, the reference point of a table
proc ::epcorner::plan::middle {axis} {
    return [expr {[llength $axis] / 2}]
}

# Test that an arc type is a delay arc: one whose timing group carries a timing_sense
proc ::epcorner::plan::is_delay {type} {
    if {![dict exists $::epcorner::spec::arc_types $type]} {::epcorner::fail "unknown arc type: $type"}
    return [dict get $::epcorner::spec::arc_types $type sense]
}

# List the tables of a cell with their grids and legal side states
proc ::epcorner::plan::tables {spec grids} {
    set result {}
    foreach arc [dict get $spec arcs] {
        set type [dict get $arc type]
        foreach table [dict get $arc tables] {
            if {[is_delay $type]} {
                set index1 [dict get $grids slews]
                set index2 [dict get $grids loads]
            } elseif {$type eq "min_pulse_width"} {
                set index1 [constraint_axis $grids $arc $table]
                set index2 {}
            } else {
                set index1 [constraint_axis $grids $arc $table]
                set index2 $index1
            }
            dict set result [ArcKey $arc $table] [dict create arc $arc table $table \
                index1 $index1 index2 $index2 states [states $spec $arc]]
        }
    }
    return $result
}

# Return the measurement and the result field that give one table entry
proc ::epcorner::plan::Entry {spec criteria grids info state i j} {
    set arc [dict get $info arc]
    set table [dict get $info table]
    set type [dict get $arc type]
    set field [expr {[string match cell_* $table] ? "delay" : "slew"}]
    if {[Kind $spec] ne "flop"} {
        if {[is_delay $type]} {
            return [[Kind $spec]::delay $spec $criteria $grids $arc $table $state \
                [lindex [dict get $grids slews] $i] [lindex [dict get $grids loads] $j] $i.$j]
        }
        return [list [Search $spec $criteria $grids $arc $table $state $i $j] value]
    }
    switch -- $type {
        rising_edge {
            set measurement [DelayClock $spec $criteria $grids [dict get $arc pin] $i $j $state]
            set event [expr {[string match *rise* $table] == ([Direction [dict get [dict get $spec outputs] [dict get $arc pin]] 1] eq "rise") ? "e1" : "e2"}]
            return [list $measurement "$event.$field"]
        }
        clear - preset {
            return [list [DelayClear $spec $criteria $grids [dict get $arc pin] $state $i $j] "e1.$field"]
        }
        default {
            return [list [Search $spec $criteria $grids $arc $table $state $i $j] value]
        }
    }
}

# Build the nominal plan of a cell
# A table with more than one legal side state is built in every state at every point,
# and each entry keeps the greatest, because the slowest state can change across the
# table. The GATE_N pulse of the latch needs its widest pulse for one captured value at
# the fastest slew and for the other everywhere else, and the clear arcs of
# sg13g2_dfrbp_2 are slower with CLK high from about 0.5 ns of RESET_B slew upward.
proc ::epcorner::plan::build {cell spec criteria grids} {
    set measurements {}
    set entries {}
    set table_info [tables $spec $grids]
    dict for {key info} $table_info {
        set states [dict get $info states]
        dict set table_info $key state $states

        # List one {id field} pair a state in each entry
        set size2 [expr {max(1, [llength [dict get $info index2]])}]
        foreach state $states {
            for {set i 0} {$i < [llength [dict get $info index1]]} {incr i} {
                for {set j 0} {$j < $size2} {incr j} {
                    lassign [Entry $spec $criteria $grids $info $state $i $j] measurement field
                    dict set measurements [dict get $measurement id] $measurement
                    set pairs {}
                    if {[dict exists $entries $key $i,$j]} {set pairs [dict get $entries $key $i,$j]}
                    dict set entries $key $i,$j [concat $pairs [list [dict get $measurement id] $field]]
                }
            }
        }
    }

    # Capacitance of every input pin
    foreach pin [InputPins $spec] {
        foreach measurement [capacitance_measurements $spec $criteria $grids $pin] {
            dict set measurements [dict get $measurement id] $measurement
        }
    }
    return [dict create cell $cell grids $grids tables $table_info entries $entries \
        measurements $measurements]
}

# List the input pins of a flop
proc ::epcorner::plan::InputPins {spec} {
    if {[Kind $spec] ne "flop"} {return [[Kind $spec]::input_pins $spec]}
    variable roles
    set pins {}
    foreach role $roles {
        if {[dict exists $spec $role]} {lappend pins [dict get $spec $role]}
    }
    return $pins
}

# List the capacitance transients of one input pin: every legal side state at every slew
proc ::epcorner::plan::capacitance_measurements {spec criteria grids pin} {
    set kind [Kind $spec]
    set states [expr {$kind eq "flop" ? [CapacitanceStates $spec $pin] : [${kind}::capacitance_states $spec $pin]}]
    set measurements {}
    foreach state $states {
        set index 0
        foreach slew [dict get $grids slews] {
            lappend measurements [capacitance_at $spec $criteria $grids $pin $state $slew $index]
            incr index
        }
    }
    return $measurements
}

# Build the capacitance transient of one pin in one side state at one slew (ns)
# The pin makes two edges, each after the cell has settled. The window of an edge runs
# from its start to its 50 % crossing, so its charge over half the swing is the load
# that a driver's 50 % delay sees. index names the slew on the delay axis.
proc ::epcorner::plan::capacitance_at {spec criteria grids pin state slew index} {
    variable gap
    set kind [Kind $spec]
    if {$kind eq "flop"} {
        lassign [CapacitancePrep $spec $criteria $grids $pin $state] waves end first
    } else {
        lassign [${kind}::capacitance_prep $spec $criteria $grids $pin $state] waves end first
    }
    set vdd [dict get $criteria vdd]
    set ramp [ramp $slew]
    set settle [settle $criteria $ramp [lindex [dict get $grids loads] 0]]
    set t1 [expr {$end + $gap + $ramp / 2}]
    set t2 [expr {$t1 + $ramp + $settle}]
    set tstop [expr {$t2 + $ramp / 2 + $gap}]

    # Start the pin from the rail its first edge leaves
    if {![dict exists $waves $pin]} {::epcorner::fail "cap.$pin.$state: the cell has no input $pin"}
    lassign [dict get $waves $pin] initial edges
    set level [expr {[llength $edges] ? [lindex $edges end 2] : $initial}]
    set rising [expr {$first eq "rise"}]
    if {abs($level - ($rising ? 0.0 : $vdd)) > 1e-9} {
        ::epcorner::fail "cap.$pin.$state: the pin ends its preparation at $level V, and its first edge is a $first"
    }
    set high [expr {$rising ? $vdd : 0.0}]
    set low [expr {$rising ? 0.0 : $vdd}]
    lappend edges [list $t1 $ramp $high 0] [list $t2 $ramp $low 0]
    dict set waves $pin [list $initial $edges]

    # Order the windows rise, then fall
    set windows [list [expr {$t1 - $ramp / 2}] $t1 [expr {$t2 - $ramp / 2}] $t2]
    if {!$rising} {set windows [concat [lrange $windows 2 3] [lrange $windows 0 1]]}
    return [dict create id "cap.$pin.$state.$index" kind capacitance pin $pin state $state \
        slew_index $index slew $slew sources [Sources $waves] loads [Loads $spec $grids {} 0] \
        tstop $tstop windows $windows vdd $vdd]
}

# List the side states of a flop's input pin for its capacitance
# qQ stores Q, cC holds the clock at C and dD the data at D; sceS selects D (0) or SCD (1)
# on a scan flop. The clock edge captures D, and a clear or preset edge on a stored
# opposite value flips the flop, so internal nodes move in those states too.
proc ::epcorner::plan::CapacitanceStates {spec pin} {
    set role [Role $spec $pin]
    set scan [dict exists $spec scan_enable]
    switch -- $role {
        clock {return {q0d0 q0d1 q1d0 q1d1}}
        clear - preset {return {c0q0 c0q1 c1q0 c1q1}}
        data - scan_in {
            set states {c0q0 c0q1 c1q0 c1q1}
            if {!$scan} {return $states}
            return [concat [lmap state $states {string cat $state .sce0}] [lmap state $states {string cat $state .sce1}]]
        }
        scan_enable {
            set states {}
            foreach clock {c0 c1} {
                foreach levels {d0scd0 d0scd1 d1scd0 d1scd1} {lappend states $clock.$levels}
            }
            return $states
        }
    }
}

# Return the preparation of a flop's capacitance transient: {waves end first}
# The clear and preset pins fall first from their released level; every other pin rises first.
proc ::epcorner::plan::CapacitancePrep {spec criteria grids pin state} {
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set settle [settle $criteria $fast [lindex [dict get $grids loads] 0]]
    set role [Role $spec $pin]
    set first rise
    switch -- $role {
        clock {
            if {![regexp {^q([01])d([01])$} $state -> stored data]} {::epcorner::fail "$pin: no capacitance side state $state"}
            set prep [Prepare $spec $vdd $fast $settle $stored 0 $data]
        }
        data - scan_in {
            if {![regexp {^c([01])q([01])(?:\.sce([01]))?$} $state -> clock stored select]} {
                ::epcorner::fail "$pin: no capacitance side state $state"
            }
            if {$select eq ""} {set select 0}
            set prep [Prepare $spec $vdd $fast $settle $stored $clock 0 [dict create select $select other 0]]
        }
        clear - preset {
            if {![regexp {^c([01])q([01])$} $state -> clock stored]} {::epcorner::fail "$pin: no capacitance side state $state"}
            set prep [Prepare $spec $vdd $fast $settle $stored $clock $stored]
            set first fall
        }
        scan_enable {
            if {![regexp {^c([01])\.d([01])scd([01])$} $state -> clock data scan]} {
                ::epcorner::fail "$pin: no capacitance side state $state"
            }
            set prep [Prepare $spec $vdd $fast $settle 0 $clock $data [dict create select 0 other $scan]]
        }
    }
    return [list [Waves $spec $prep] [dict get $prep end] $first]
}

# Build the transient that asserts clear and preset together, once in each order
# Probes read every output with both asserted, after the clear came first and after
# the preset came first. Returns {} for a cell without both pins.
proc ::epcorner::plan::both_asserted {spec criteria grids} {
    if {[Kind $spec] ne "flop" || ![dict exists $spec preset]} {return {}}
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set least [lindex [dict get $grids loads] 0]
    set settle [settle $criteria $fast $least]
    set step [expr {$fast + $settle}]
    set prep [Prepare $spec $vdd $fast $settle 0 0 0]

    # Assert the clear, then the preset; release the preset, then the clear
    set clear_first [expr {[dict get $prep end] + $fast / 2 + $gap}]
    set first_probe [expr {$clear_first + 2 * $step}]
    set release [expr {$first_probe + $gap + $fast / 2}]

    # Assert the preset, then the clear
    set preset_first [expr {$release + 2 * $step}]
    set second_probe [expr {$preset_first + 2 * $step}]
    set tstop [expr {$second_probe + $gap}]

    lassign [dict get $prep clear] initial edges
    lappend edges [list $clear_first $fast 0.0 0] [list [expr {$release + $step}] $fast $vdd 0] \
        [list [expr {$preset_first + $step}] $fast 0.0 0]
    dict set prep clear [list $initial $edges]
    lassign [dict get $prep preset] initial edges
    lappend edges [list [expr {$clear_first + $step}] $fast 0.0 0] [list $release $fast $vdd 0] \
        [list $preset_first $fast 0.0 0]
    dict set prep preset [list $initial $edges]

    set probes {}
    foreach time [list $first_probe $second_probe] {
        foreach output [dict keys [dict get $spec outputs]] {lappend probes [list $output $time]}
    }
    return [dict create id level.clear_preset kind level sources [Sources [Waves $spec $prep]] \
        loads [Loads $spec $grids {} 0] tstop $tstop probes $probes]
}

# Map the both-asserted levels to L and H for clear_preset_var1 and clear_preset_var2
# An output counts as held at a rail within keep_band of the supply, as rule K takes
# it, and must sit at the same rail whichever pin came first.
proc ::epcorner::plan::clear_preset {spec criteria measurement results} {
    set id [dict get $measurement id]
    if {![dict exists $results $id]} {::epcorner::fail "$id: no result"}
    set record [dict get $results $id]
    if {[dict get $record status] ne "ok"} {::epcorner::fail "$id: [dict get $record reason]"}
    if {![dict exists $record values levels]} {::epcorner::fail "$id: no levels line"}
    set levels [dict get $record values levels]
    set probes [dict get $measurement probes]
    if {[llength $levels] != [llength $probes]} {
        ::epcorner::fail "$id: [llength $levels] levels for [llength $probes] probes"
    }

    # Name the rail of each probe
    set vdd [dict get $criteria vdd]
    set band [expr {[dict get $criteria keep_band] * $vdd}]
    set rails {}
    foreach probe $probes level $levels {
        set output [lindex $probe 0]
        if {![::epcorner::is_number $level]} {::epcorner::fail "$id: level of $output is not a number: '$level'"}
        if {abs($level) <= $band} {
            set rail L
        } elseif {abs($level - $vdd) <= $band} {
            set rail H
        } else {
            ::epcorner::fail "$id: $output at $level V is not within [format %g $band] V of a rail"
        }
        if {[dict exists $rails $output] && [dict get $rails $output] ne $rail} {
            ::epcorner::fail "$id: $output ends at [dict get $rails $output] or $rail depending on which pin comes first"
        }
        dict set rails $output $rail
    }

    # Give each state variable the rail of the output that shows it
    lassign [dict get $spec ff] first second
    set result [dict create levels $levels]
    dict for {output function} [dict get $spec outputs] {
        if {$function eq $first} {dict set result var1 [dict get $rails $output]}
        if {$function eq $second} {dict set result var2 [dict get $rails $output]}
    }
    foreach {key variable} [list var1 $first var2 $second] {
        if {![dict exists $result $key]} {::epcorner::fail "$id: no output shows $variable"}
    }
    return $result
}
