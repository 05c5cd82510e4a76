# Arcs, side states and grid points

namespace eval ::epcorner::plan {
    # Preparation edges use the first grid slew; times in seconds
    variable reset_release 0.1e-9
    variable prep_clock_rise 0.5e-9
    variable prep_high 0.5e-9
    variable prep_step 0.2e-9
    variable gap 0.1e-9
    variable low_phase 0.3e-9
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
    set pulse [lsort -real -unique $pulse]
    return [dict create slews $slews loads $loads constraint $constraint pulse $pulse]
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
# Each pin gets {initial edges}, and end is the time the test edges may start.
# The stored value needs settle to reach the rail. The clear pin is released at once
# unless hold_clear is set.
proc ::epcorner::plan::Prepare {vdd fast settle q c d {hold_clear 0}} {
    variable reset_release
    variable prep_clock_rise
    variable prep_high
    variable prep_step
    set prep_clock_fall [expr {$prep_clock_rise + max($prep_high, $settle)}]
    set prep_data_change [expr {$prep_clock_fall + $prep_step}]
    set prep_end [expr {$prep_data_change + $prep_step}]

    set clear_edges {}
    if {!$hold_clear} {lappend clear_edges [list $reset_release $fast $vdd 0]}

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
    return [dict create clock [list 0.0 $clock_edges] data [list $data_initial $data_edges] \
        clear [list 0.0 $clear_edges] end $prep_end]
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
# cCdD holds the clock at C and the data at D; xV stores V.
proc ::epcorner::plan::states {spec arc} {
    if {[Kind $spec] ne "flop"} {return [[Kind $spec]::states $spec $arc]}
    set type [dict get $arc type]
    set pin [dict get $arc pin]
    if {$type in {clear preset}} {return {c0d0 c0d1 c1d0 c1d1}}
    if {$type eq "min_pulse_width" && $pin eq [dict get $spec clock]} {return {x1 x0}}
    if {$type eq "min_pulse_width" && $pin eq [dict get $spec clear]} {return {c0d0 c0d1 c1d0 c1d1}}
    return [list -]
}

# Build the delay transient of the clock arc on one output at grid point (i, j)
proc ::epcorner::plan::DelayClock {spec criteria grids output i j} {
    return [DelayClockAt $spec $criteria $grids $output \
        [lindex [dict get $grids slews] $i] [lindex [dict get $grids loads] $j] $i.$j]
}

# Build the delay transient of the clock arc at any slew (ns) and load (pF)
proc ::epcorner::plan::DelayClockAt {spec criteria grids output slew load point} {
    variable gap
    variable low_phase
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set ramp [ramp $slew]
    set settle [settle $criteria $ramp $load]
    set function [dict get [dict get $spec outputs] $output]

    # Capture 1 at t1, then 0 at t2
    set prep [Prepare $vdd $fast $settle 0 0 1]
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
    lassign [dict get $prep data] data_initial data_edges
    lappend data_edges [list $data2 $fast 0.0 0]
    set waves [dict create [dict get $spec clock] [list $clock_initial $clock_edges] \
        [dict get $spec data] [list $data_initial $data_edges] \
        [dict get $spec clear] [dict get $prep clear]]

    set events [list \
        [dict create name e1 output $output direction [Direction $function 1] trigger $t1 \
            from [expr {$t1 - $ramp / 2}] check $check1] \
        [dict create name e2 output $output direction [Direction $function 0] trigger $t2 \
            from [expr {$t2 - $ramp / 2}] check $check2]]
    return [dict create id "delay.$output.clock.-.$point" kind delay sources [Sources $waves] \
        loads [Loads $spec $grids $output $load] tstop $tstop events $events]
}

# Build the delay transient of the clear arc on one output, in one side state
proc ::epcorner::plan::DelayClear {spec criteria grids output state i j} {
    return [DelayClearAt $spec $criteria $grids $output $state \
        [lindex [dict get $grids slews] $i] [lindex [dict get $grids loads] $j] $i.$j]
}

# Build the delay transient of the clear arc at any slew (ns) and load (pF)
proc ::epcorner::plan::DelayClearAt {spec criteria grids output state slew load point} {
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set ramp [ramp $slew]
    set settle [settle $criteria $ramp $load]
    set function [dict get [dict get $spec outputs] $output]
    regexp {c(\d)d(\d)} $state -> clock_level data_level

    # Store 1, then assert the clear
    set prep [Prepare $vdd $fast $settle 1 $clock_level $data_level]
    set prep_end [dict get $prep end]
    set t1 [expr {$prep_end + $ramp / 2 + $gap}]
    set check [expr {$t1 + $ramp / 2 + $settle}]
    set tstop [expr {$check + $gap}]
    lassign [dict get $prep clear] clear_initial clear_edges
    lappend clear_edges [list $t1 $ramp 0.0 0]
    set waves [dict create [dict get $spec clock] [dict get $prep clock] \
        [dict get $spec data] [dict get $prep data] \
        [dict get $spec clear] [list $clear_initial $clear_edges]]

    set events [list [dict create name e1 output $output direction [Direction $function 0] \
        trigger $t1 from [expr {$t1 - $ramp / 2}] check $check]]
    return [dict create id "delay.$output.clear.$state.$point" kind delay sources [Sources $waves] \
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
    if {$type eq "min_pulse_width"} {
        set slew1 [lindex [dict get $grids pulse] $i]
        set slew2 $slew1
    } else {
        set slew1 [lindex [dict get $grids constraint] $i]
        set slew2 [lindex [dict get $grids constraint] $j]
    }
    set search [SearchAt $spec $criteria $grids $arc $table $state $slew1 $slew2 $i.$j]
    dict set search row_start [expr {$j == 0}]
    return $search
}

# Build one constraint search at any pair of slews in ns
# sv is the separation between the 50 % points; a larger sv always passes.
proc ::epcorner::plan::SearchAt {spec criteria grids arc table state slew1 slew2 point} {
    if {[Kind $spec] ne "flop"} {
        return [[Kind $spec]::search $spec $criteria $grids $arc $table $state $slew1 $slew2 $point]
    }
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set type [dict get $arc type]
    set pin [dict get $arc pin]
    set clock [dict get $spec clock]
    set data [dict get $spec data]
    set clear [dict get $spec clear]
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
        setup_rising {
            # Data edge fixed, clock edge at +sv
            set captured [expr {$table eq "rise_constraint"}]
            set prep [Prepare $vdd $fast $prep_settle [expr {!$captured}] 0 [expr {!$captured}]]
            lassign [TwoEdges $prep $spec $vdd $data [expr {$captured ? $vdd : 0.0}] related \
                $constrained_ramp $related_ramp [expr {[dict get $prep end] - $scan_low + $both + $gap}]] waves trigger end
        }
        hold_rising {
            # Clock edge fixed, data edge to the other value at +sv
            set captured [expr {$table eq "fall_constraint"}]
            set prep [Prepare $vdd $fast $prep_settle [expr {!$captured}] 0 $captured]
            lassign [TwoEdges $prep $spec $vdd $data [expr {$captured ? 0.0 : $vdd}] constrained \
                $constrained_ramp $related_ramp [expr {[dict get $prep end] - $scan_low + $both + $gap}]] waves trigger end
        }
        recovery_rising {
            # Clear released at the fixed time, clock edge at +sv
            set captured 1
            set prep [Prepare $vdd $fast $prep_settle 0 0 1 1]
            lassign [TwoEdges $prep $spec $vdd $clear $vdd related \
                $constrained_ramp $related_ramp [expr {[dict get $prep end] - $scan_low + $both + $gap}]] waves trigger end
        }
        removal_rising {
            # Clock edge fixed, clear released at +sv; the output must keep its cleared level
            set captured 1
            set prep [Prepare $vdd $fast $prep_settle 0 0 1 1]
            lassign [TwoEdges $prep $spec $vdd $clear $vdd constrained \
                $constrained_ramp $related_ramp [expr {[dict get $prep end] - $scan_low + $both + $gap}]] waves trigger end
            set keep [expr {[Direction $function 0] eq "fall" ? "low" : "high"}]
        }
        min_pulse_width {
            set ramp $constrained_ramp
            set scan_low 10e-12
            set scan_high [expr {$ramp + 1.5e-9}]
            set guess [expr {max($ramp, 0.15e-9)}]
            set prep_end [dict get [Prepare $vdd $fast $prep_settle 1 1 1] end]
            set fixed [expr {$prep_end + $ramp / 2 + $gap}]
            set end [list [expr {$fixed + $ramp / 2}] 1 [expr {$fixed + $ramp / 2}]]
            if {$pin eq $clock && $table eq "rise_constraint"} {
                # High clock pulse stores x at its rising edge
                set captured [string index $state 1]
                set prep [Prepare $vdd $fast $prep_settle [expr {!$captured}] 0 $captured]
                lassign [dict get $prep clock] clock_initial clock_edges
                set waves [dict create $clock [list pulse $clock_initial $clock_edges $fixed $ramp 0.0 $vdd] \
                    $data [dict get $prep data] $clear [dict get $prep clear]]
                set trigger [list $fixed 0]
            } elseif {$pin eq $clock} {
                # Low clock pulse lets the master take x, stored at the closing rising edge
                set captured [string index $state 1]
                set prep [Prepare $vdd $fast $prep_settle [expr {!$captured}] 1 $captured]
                lassign [dict get $prep clock] clock_initial clock_edges
                set waves [dict create $clock [list pulse $clock_initial $clock_edges $fixed $ramp $vdd 0.0] \
                    $data [dict get $prep data] $clear [dict get $prep clear]]
                set trigger [list $fixed 1]
            } else {
                # Low clear pulse on a stored 1
                set captured 0
                regexp {c(\d)d(\d)} $state -> clock_level data_level
                set prep [Prepare $vdd $fast $prep_settle 1 $clock_level $data_level]
                lassign [dict get $prep clear] clear_initial clear_edges
                set waves [dict create $clock [dict get $prep clock] $data [dict get $prep data] \
                    $clear [list pulse $clear_initial $clear_edges $fixed $ramp $vdd 0.0]]
                set trigger [list $fixed 0]
            }
        }
        default {::epcorner::fail "no search recipe for $type"}
    }

    # Settling after the last edge, at the least load
    set settle [settle $criteria $related_ramp $least]
    lassign $end end_base end_coefficient end_least
    set end [list [expr {$end_base + $settle}] $end_coefficient [expr {$end_least + $settle}]]

    set id "search.$pin.[dict get $arc related].$type.$table.$state.$point"
    return [dict create id $id kind search rule $rule sources [Sources $waves] \
        loads [Loads $spec $grids Q $least] output Q direction [Direction $function $captured] \
        keep $keep trigger $trigger trigger_ramp $trigger_ramp end $end reference $reference guess $guess row_start 0 \
        scan_low $scan_low scan_high $scan_high arc_key [ArcKey $arc $table]]
}

# Add a constrained edge and a rising clock edge after the preparation
# One edge sits at the fixed time and the other, named by moving, at fixed + sv.
# Returns the waves, the trigger (the clock edge) and the end of the window.
proc ::epcorner::plan::TwoEdges {prep spec vdd pin level moving constrained_ramp related_ramp fixed} {
    set clock [dict get $spec clock]
    set roles [dict create [dict get $spec clock] clock [dict get $spec data] data [dict get $spec clear] clear]
    set waves {}
    dict for {name role} $roles {dict set waves $name [dict get $prep $role]}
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
        set measurement [DelayClockAt $spec $criteria $grids $output $slew $load $point]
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
                set index1 [dict get $grids pulse]
                set index2 {}
            } else {
                set index1 [dict get $grids constraint]
                set index2 [dict get $grids constraint]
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
            set measurement [DelayClock $spec $criteria $grids [dict get $arc pin] $i $j]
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

# Build the side-state selection jobs: every legal state of a table at its middle point
proc ::epcorner::plan::selection {spec criteria grids} {
    set measurements {}
    set choices {}
    dict for {key info} [tables $spec $grids] {
        set states [dict get $info states]
        if {[llength $states] < 2} continue
        set i [middle [dict get $info index1]]
        set j [expr {[llength [dict get $info index2]] ? [middle [dict get $info index2]] : 0}]
        foreach state $states {
            lassign [Entry $spec $criteria $grids $info $state $i $j] measurement field
            dict set measurements [dict get $measurement id] $measurement
            dict lappend choices $key [list $state [dict get $measurement id] $field]
        }
    }
    return [dict create measurements $measurements choices $choices]
}

# Build the nominal plan of a cell with the chosen side states
proc ::epcorner::plan::build {cell spec criteria grids chosen} {
    set measurements {}
    set entries {}
    set table_info [tables $spec $grids]
    dict for {key info} $table_info {
        set states [dict get $info states]
        set state [lindex $states 0]
        if {[llength $states] > 1} {
            if {![dict exists $chosen $key]} {::epcorner::fail "$cell: no side state chosen for $key"}
            set state [dict get $chosen $key]
        }
        dict set table_info $key state $state
        set size2 [expr {max(1, [llength [dict get $info index2]])}]
        for {set i 0} {$i < [llength [dict get $info index1]]} {incr i} {
            for {set j 0} {$j < $size2} {incr j} {
                lassign [Entry $spec $criteria $grids $info $state $i $j] measurement field
                dict set measurements [dict get $measurement id] $measurement
                dict set entries $key $i,$j [list [dict get $measurement id] $field]
            }
        }
    }

    # Capacitance of every input pin
    foreach pin [InputPins $spec] {
        set measurement [Capacitance $spec $criteria $grids $pin]
        dict set measurements [dict get $measurement id] $measurement
    }
    return [dict create cell $cell grids $grids tables $table_info entries $entries \
        measurements $measurements]
}

# List the input pins of a flop
proc ::epcorner::plan::InputPins {spec} {
    if {[Kind $spec] ne "flop"} {return [[Kind $spec]::input_pins $spec]}
    return [list [dict get $spec clock] [dict get $spec data] [dict get $spec clear]]
}

# Build the capacitance transient of one input pin, rising then falling
# The other inputs hold a state in which no output switches.
proc ::epcorner::plan::Capacitance {spec criteria grids pin} {
    if {[Kind $spec] ne "flop"} {return [[Kind $spec]::capacitance $spec $criteria $grids $pin]}
    variable gap
    set vdd [dict get $criteria vdd]
    set fast [ramp [lindex [dict get $grids slews] 0]]
    set ramp [ramp [lindex [dict get $grids slews] [dict get $criteria capacitance_slew_index]]]
    set tail [dict get $criteria capacitance_tail]
    set least [lindex [dict get $grids loads] 0]
    set prep [Prepare $vdd $fast [settle $criteria $fast $least] 0 0 0]
    set rise [expr {[dict get $prep end] + $gap + $ramp / 2}]
    set fall [expr {$rise + $ramp + $tail + $gap}]
    set tstop [expr {$fall + $ramp / 2 + $tail + $gap}]
    set windows [list [expr {$rise - $ramp / 2}] [expr {$rise + $ramp / 2 + $tail}] \
        [expr {$fall - $ramp / 2}] [expr {$fall + $ramp / 2 + $tail}]]

    # Clock rises and falls with the data low; data moves with the clock low; the clear
    # pulses low after its release, when the flop already holds 0
    set waves [dict create \
        [dict get $spec clock] [dict get $prep clock] \
        [dict get $spec data] [dict get $prep data] \
        [dict get $spec clear] [dict get $prep clear]]
    set edges [list [list $rise $ramp $vdd 0] [list $fall $ramp 0.0 0]]
    if {$pin eq [dict get $spec clear]} {
        set edges [list [list $rise $ramp 0.0 0] [list $fall $ramp $vdd 0]]
        set windows [concat [lrange $windows 2 3] [lrange $windows 0 1]]
        lassign [dict get $prep clear] initial before
        dict set waves $pin [list $initial [concat $before $edges]]
    } else {
        lassign [dict get $waves $pin] initial before
        dict set waves $pin [list $initial [concat $before $edges]]
    }
    return [dict create id "cap.$pin" kind capacitance pin $pin sources [Sources $waves] \
        loads [Loads $spec $grids {} 0] tstop $tstop windows $windows vdd $vdd]
}
