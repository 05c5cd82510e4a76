# Clock-gate recipes

namespace eval ::epcorner::plan::gate {
    # Keys a clock-gate cell entry must give
    variable keys {clock enable test internal statetable}

    # Quiet time after the operating point before the first edge starts
    variable start 0.2e-9

    # Statetable codes Liberty allows in each column, in the subset the project writes
    variable input_codes {L H -}
    variable state_codes {L H -}
    variable next_codes {L H N X -}
}

# Return the cell's statetable as {inputs rows}, each row {values state next}
proc ::epcorner::plan::gate::statetable {spec} {
    variable input_codes
    variable state_codes
    variable next_codes
    set table [dict get $spec statetable]
    if {[catch {dict size $table}] || ![dict exists $table inputs] || ![dict exists $table rows]} {
        ::epcorner::fail "statetable of [dict get $spec internal] needs inputs and rows: $table"
    }
    set inputs [dict get $table inputs]
    set pins [list [dict get $spec clock] [dict get $spec enable] [dict get $spec test]]
    if {[lsort $inputs] ne [lsort $pins]} {
        ::epcorner::fail "statetable of [dict get $spec internal] names inputs {$inputs}, the cell has {$pins}"
    }

    # Check each row: one code an input, then the state and the next state
    set rows {}
    set number 0
    foreach row [dict get $table rows] {
        incr number
        set words [split [string trim [regsub -all {\s+} $row { }]] { }]
        set first [lsearch -exact $words :]
        set second [lsearch -exact -start [expr {$first + 1}] $words :]
        if {$first < 0 || $second < 0 || [llength $words] != $second + 2} {
            ::epcorner::fail "statetable row $number of [dict get $spec internal] is not 'inputs : state : next': $row"
        }
        set values [lrange $words 0 $first-1]
        set state [lrange $words $first+1 $second-1]
        set next [lindex $words end]
        if {[llength $values] != [llength $inputs]} {
            ::epcorner::fail "statetable row $number of [dict get $spec internal] has [llength $values] input codes for [llength $inputs] inputs: $row"
        }
        foreach value $values {
            if {$value ni $input_codes} {::epcorner::fail "statetable row $number of [dict get $spec internal] has input code $value: $row"}
        }
        if {[llength $state] != 1 || $state ni $state_codes || $next ni $next_codes} {
            ::epcorner::fail "statetable row $number of [dict get $spec internal] has a bad state or next state: $row"
        }
        lappend rows [list $values $state $next]
    }
    if {![llength $rows]} {::epcorner::fail "statetable of [dict get $spec internal] has no rows"}
    return [list $inputs $rows]
}

# List the input pins: clock, enable and test
proc ::epcorner::plan::gate::input_pins {spec} {
    return [list [dict get $spec clock] [dict get $spec enable] [dict get $spec test]]
}

# Return the side states of an arc
# eEtT holds the enable at E and the test pin at T; every such state latches the enable high.
proc ::epcorner::plan::gate::states {spec arc} {
    # Check the statetable here, the first step of every plan, so that a garbled one
    # stops the run before any simulation
    statetable $spec
    if {[::epcorner::plan::is_delay [dict get $arc type]]} {return {e1t0 e0t1 e1t1}}
    return [list -]
}

# Return the only output, the gated clock
proc ::epcorner::plan::gate::Output {spec} {
    set outputs [dict keys [dict get $spec outputs]]
    if {[llength $outputs] != 1} {::epcorner::fail "a clock gate has one output, this one has {$outputs}"}
    return [lindex $outputs 0]
}

# Build the waves of the inputs: the clock's edges and the levels of enable and test
proc ::epcorner::plan::gate::Waves {spec clock enable test} {
    return [dict create [dict get $spec clock] $clock [dict get $spec enable] $enable [dict get $spec test] $test]
}

# Build the delay transient of the clock arc at any slew (ns) and load (pF)
# The clock rises and falls once with the enable latched high, and one transient
# serves all four tables. The operating point at t = 0 has the clock low, so the open
# latch already holds the enable and no preparation edge is needed.
proc ::epcorner::plan::gate::delay {spec criteria grids arc table state slew load point} {
    variable start
    set gap $::epcorner::plan::gap
    set vdd [dict get $criteria vdd]
    set output [Output $spec]
    set ramp [::epcorner::plan::ramp $slew]
    set settle [::epcorner::plan::settle $criteria $ramp $load]
    if {![regexp {^e([01])t([01])$} $state -> enable test] || !($enable || $test)} {
        ::epcorner::fail "clock arc of $output: side state $state does not latch the enable high"
    }

    # Rise at t1, fall once the output settled
    set t1 [expr {$start + $ramp / 2}]
    set check1 [expr {$t1 + $ramp / 2 + $settle}]
    set t2 [expr {$check1 + $ramp / 2}]
    set check2 [expr {$t2 + $ramp / 2 + $settle}]
    set tstop [expr {$check2 + $gap}]
    set waves [Waves $spec [list 0.0 [list [list $t1 $ramp $vdd 0] [list $t2 $ramp 0.0 0]]] \
        [list [expr {$enable * $vdd}] {}] [list [expr {$test * $vdd}] {}]]

    set events [list \
        [dict create name e1 output $output direction rise trigger $t1 from [expr {$t1 - $ramp / 2}] check $check1] \
        [dict create name e2 output $output direction fall trigger $t2 from [expr {$t2 - $ramp / 2}] check $check2]]
    set measurement [dict create id "delay.$output.clock.$state.$point" kind delay \
        sources [::epcorner::plan::Sources $waves] loads [::epcorner::plan::Loads $spec $grids $output $load] \
        tstop $tstop events $events]
    set event [expr {[string match *rise* $table] ? "e1" : "e2"}]
    set field [expr {[string match cell_* $table] ? "delay" : "slew"}]
    return [list $measurement $event.$field]
}

# Build one constraint search at any pair of slews in ns
# slew1 is on the constrained pin and slew2 on the clock; a larger sv always passes.
# The enable pin not searched is held low. As in the delay recipe, the operating point
# with the clock low sets the latch from the initial enable level.
proc ::epcorner::plan::gate::search {spec criteria grids arc table state slew1 slew2 point} {
    variable start
    set gap $::epcorner::plan::gap
    set vdd [dict get $criteria vdd]
    set output [Output $spec]
    set clock [dict get $spec clock]
    set type [dict get $arc type]
    set pin [dict get $arc pin]
    set least [lindex [dict get $grids loads] 0]
    set reference [dict get $criteria reference_separation]
    set rule [::epcorner::plan::rule $arc $table]

    # Slews, scan range and the time of the fixed edge
    set constrained_ramp [::epcorner::plan::ramp $slew1]
    set related_ramp [::epcorner::plan::ramp $slew2]
    set both [expr {($constrained_ramp + $related_ramp) / 2}]
    set scan_low [expr {-$both - 0.3e-9}]
    set scan_high [expr {$both + 1.0e-9}]
    set guess 0.0
    set fixed [expr {$start - $scan_low + $both + $gap}]
    set settle [::epcorner::plan::settle $criteria $related_ramp $least]
    set trigger_ramp $related_ramp
    set keep {}
    set high {}

    switch -- $type {
        setup_rising - hold_rising {
            if {$pin ni [list [dict get $spec enable] [dict get $spec test]]} {
                ::epcorner::fail "$type of $pin: a clock gate constrains only its enable and test pins"
            }
            set other [expr {$pin eq [dict get $spec enable] ? [dict get $spec test] : [dict get $spec enable]}]
            set enabling [expr {$table eq "rise_constraint"}]
            set initial [expr {$enabling ? 0.0 : $vdd}]
            set final [expr {$enabling ? $vdd : 0.0}]
            set moving [expr {$type eq "setup_rising" ? "clock" : "pin"}]
            set clock_coefficient [expr {$moving eq "clock"}]
            set pin_coefficient [expr {$moving eq "pin"}]
            set clock_edges [list [list $fixed $related_ramp $vdd $clock_coefficient]]
            set trigger [list $fixed $clock_coefficient]
            if {$moving eq "clock"} {
                set end [list [expr {$fixed + $related_ramp / 2 + $settle}] 1 [expr {$fixed + $constrained_ramp / 2 + $settle}]]
            } else {
                set end [list [expr {$fixed + $constrained_ramp / 2 + $settle}] 1 [expr {$fixed + $related_ramp / 2 + $settle}]]
            }
            set direction rise

            # Rule of each edge: S where the clock edge must pass, K where it must not
            set expected [dict get {setup_rising,1 S setup_rising,0 K hold_rising,1 K hold_rising,0 S} $type,$enabling]
            if {$rule ne $expected} {
                ::epcorner::fail "$pin $type $table: a clock gate judges this edge by rule $expected, the spec gives $rule"
            }
            if {$rule eq "K"} {
                # The disabled clock edge, or the runt of an enable that came too soon
                set keep low
            } elseif {$type eq "hold_rising"} {
                # Keep the clock high until the enable, at the reference separation, has
                # finished falling, so that the reference fall is not sped up by it. GCLK
                # must then hold its high level until the clock starts to fall.
                set width [expr {max($related_ramp + $settle, $reference + ($constrained_ramp + $related_ramp) / 2 + $gap)}]
                set fall [expr {$fixed + $width}]
                lappend clock_edges [list $fall $related_ramp 0.0 0]
                set trigger [list $fall 0]
                set direction fall
                set high [dict create from [expr {$fixed - $related_ramp / 2}] to [expr {$fall - $related_ramp / 2}] stay 1]
                lset end 2 [expr {$fall + $related_ramp / 2 + $settle}]
            }
            set waves [Waves $spec [list 0.0 $clock_edges] {} {}]
            dict set waves $pin [list $initial [list [list $fixed $constrained_ramp $final $pin_coefficient]]]
            dict set waves $other [list 0.0 {}]
        }
        min_pulse_width {
            if {$pin ne $clock} {::epcorner::fail "min_pulse_width of $pin: a clock gate has a pulse width only on $clock"}
            set ramp $constrained_ramp
            set scan_low 10e-12
            set scan_high [expr {$ramp + 1.5e-9}]
            set guess [expr {max($ramp, 0.15e-9)}]
            set trigger_ramp $ramp
            set settle [::epcorner::plan::settle $criteria $ramp $least]
            if {$table eq "rise_constraint"} {
                # High pulse with the enable latched high: the output pulse must reach the
                # supply and then fall in time after the clock's falling edge
                set fixed [expr {$start + $ramp / 2 + $gap}]
                set waves [Waves $spec [list pulse 0.0 {} $fixed $ramp 0.0 $vdd] [list $vdd {}] [list 0.0 {}]]
                set direction fall
                set high [dict create from [expr {$fixed - $ramp / 2}] to end stay 0]
            } else {
                # Low pulse that must let the latch take an enable raised while the clock was high
                set fast [::epcorner::plan::ramp [lindex [dict get $grids slews] 0]]
                set prep_settle [::epcorner::plan::settle $criteria $fast $least]
                set clock_rise [expr {$start + $fast / 2}]
                set enable_rise [expr {$clock_rise + $fast + $prep_settle}]
                set fixed [expr {$enable_rise + $fast / 2 + $prep_settle + $ramp / 2}]
                set waves [Waves $spec [list pulse 0.0 [list [list $clock_rise $fast $vdd 0]] $fixed $ramp $vdd 0.0] \
                    [list 0.0 [list [list $enable_rise $fast $vdd 0]]] [list 0.0 {}]]
                set direction rise
            }
            set trigger [list $fixed 1]
            set end [list [expr {$fixed + $ramp / 2 + $settle}] 1 [expr {$fixed + $ramp / 2 + $settle}]]
        }
        default {::epcorner::fail "no clock-gate search recipe for $type"}
    }

    set id "search.$pin.[dict get $arc related].$type.$table.$state.$point"
    set search [dict create id $id kind search rule $rule sources [::epcorner::plan::Sources $waves] \
        loads [::epcorner::plan::Loads $spec $grids $output $least] output $output direction $direction \
        keep $keep trigger $trigger trigger_ramp $trigger_ramp end $end reference $reference guess $guess \
        scan_low $scan_low scan_high $scan_high arc_key [::epcorner::plan::ArcKey $arc $table]]
    if {[dict size $high]} {dict set search high $high}
    return $search
}

# List the side states of an input pin for its capacitance
# eEtT holds the enable and test pins while the clock pulses, so e0t0 gives no GCLK
# pulse and the others do. cC holds the clock at C while the enable (with the test pin
# at T) or the test pin (with the enable at E) pulses; with the clock high the latch
# is closed.
proc ::epcorner::plan::gate::capacitance_states {spec pin} {
    if {$pin eq [dict get $spec clock]} {return {e0t0 e0t1 e1t0 e1t1}}
    if {$pin eq [dict get $spec enable]} {return {c0t0 c0t1 c1t0 c1t1}}
    if {$pin eq [dict get $spec test]} {return {c0e0 c0e1 c1e0 c1e1}}
    ::epcorner::fail "clock gate has no input pin $pin"
}

# Return the preparation of a capacitance transient: {waves end first}
# The operating point has the clock low, so the open latch already holds the enable. A
# high clock rises once with a fast edge and settles before the pin moves.
proc ::epcorner::plan::gate::capacitance_prep {spec criteria grids pin state} {
    variable start
    set vdd [dict get $criteria vdd]
    if {$pin eq [dict get $spec clock]} {
        if {![regexp {^e([01])t([01])$} $state -> enable test]} {::epcorner::fail "$pin: no capacitance side state $state"}
        set waves [Waves $spec {0.0 {}} [list [expr {$enable * $vdd}] {}] [list [expr {$test * $vdd}] {}]]
        return [list $waves $start rise]
    }
    set letter [expr {$pin eq [dict get $spec enable] ? "t" : "e"}]
    if {![regexp "^c(\[01\])${letter}(\[01\])\$" $state -> clock other]} {::epcorner::fail "$pin: no capacitance side state $state"}
    set end $start
    set clock_wave {0.0 {}}
    if {$clock} {
        set fast [::epcorner::plan::ramp [lindex [dict get $grids slews] 0]]
        set rise [expr {$start + $fast / 2}]
        set clock_wave [list 0.0 [list [list $rise $fast $vdd 0]]]
        set end [expr {$rise + $fast / 2 + [::epcorner::plan::settle $criteria $fast [lindex [dict get $grids loads] 0]]}]
    }
    set held [list [expr {$other * $vdd}] {}]
    if {$pin eq [dict get $spec enable]} {
        set waves [Waves $spec $clock_wave {0.0 {}} $held]
    } else {
        set waves [Waves $spec $clock_wave $held {0.0 {}}]
    }
    return [list $waves $end rise]
}

# Write the clock-gating attribute and the statetable, 4-space indent
proc ::epcorner::plan::gate::liberty_group {spec plan} {
    lassign [statetable $spec] inputs rows
    set lines [lmap row $rows {
        lassign $row values state next
        join [concat $values : $state : $next] { }
    }]
    set out {}
    lappend out "    clock_gating_integrated_cell : \"latch_posedge_precontrol\";"
    lappend out "    statetable (\"$inputs\", \"[dict get $spec internal]\") \{"
    lappend out "      table : \"[join $lines ", \\\n               "]\";"
    lappend out "    \}"
    return $out
}

# Write the internal pin that holds the latched enable
proc ::epcorner::plan::gate::internal_pins {spec} {
    set name [dict get $spec internal]
    return [list "    pin ($name) \{" "      direction : internal;" "      internal_node : \"$name\";" "    \}"]
}

# Write a pin's clock-gating attributes, 6-space indent
# The kit writes clock_gate_test_pin as a quoted string; it is a boolean here.
proc ::epcorner::plan::gate::pin_lines {spec pin direction} {
    if {$direction ne "input"} {
        return [list "      clock_gate_out_pin : true;" \
            "      state_function : \"[dict get [dict get $spec outputs] $pin]\";"]
    }
    if {$pin eq [dict get $spec clock]} {return [list "      clock : true;" "      clock_gate_clock_pin : true;"]}
    if {$pin eq [dict get $spec enable]} {return [list "      clock_gate_enable_pin : true;"]}
    if {$pin eq [dict get $spec test]} {return [list "      clock_gate_test_pin : true;"]}
    ::epcorner::fail "clock gate has no input pin $pin"
}

# Return a search's sources with every edge placed at one separation
proc ::epcorner::plan::gate::Placed {search sv} {
    set sources {}
    dict for {pin source} [dict get $search sources] {
        if {[llength $source] != 1} {::epcorner::fail "[dict get $search id]: pin $pin has branches; only single edges can be placed"}
        set points [lmap point [lindex $source 0 1] {
            lassign $point time time_coefficient value value_coefficient
            list [expr {$time + $time_coefficient * $sv}] 0 [expr {$value + $value_coefficient * $sv}] 0
        }]
        dict set sources $pin [list [list always $points]]
    }
    return $sources
}

# Build level transients that sample a search's output every step at one separation
# The samples are split over several transients to keep each value line short.
proc ::epcorner::plan::gate::Samples {search sv label from to step} {
    lassign [dict get $search end] base coefficient least
    set tstop [expr {max($base + $coefficient * $sv, $least)}]
    set times {}
    for {set k 0} {$from + $k * $step <= min($to, $tstop)} {incr k} {lappend times [expr {$from + $k * $step}]}
    set measurements {}
    set part 0
    for {set first 0} {$first < [llength $times]} {incr first 200} {
        set probes [lmap time [lrange $times $first [expr {$first + 199}]] {list [dict get $search output] $time}]
        lappend measurements [dict create id "[dict get $search id].[string map {{ } _ % pct} $label].[incr part]" kind level \
            sources [Placed $search $sv] loads [dict get $search loads] tstop $tstop probes $probes]
    }
    return [list $times $measurements]
}

# Turn a search into a probe at one separation
proc ::epcorner::plan::gate::Probe {search sv label} {
    dict set search kind probe
    dict set search separation $sv
    dict set search id "[dict get $search id].[string map {{ } _ % pct} $label]"
    return $search
}

# Run both holds of the enable pin at the middle of their tables, 30 % short of the
# written value and at it, and write reports/clock_gate_holds.md
proc ::epcorner::plan::gate::holds {build scope workers} {
    set made [::epcorner::report::heading "bin/epcorner gate-holds --scope $scope --build $build"]
    lassign [::epcorner::cli::Load] criteria cells
    set grids [::epcorner::plan::grids $criteria]
    set step 2e-12

    # Find the clock gates of the scope and the library that holds their tables
    set names {}
    foreach name [dict get $cells scopes $scope] {
        if {[dict get $cells cells $name kind] eq "gate"} {lappend names $name}
    }
    if {![llength $names]} {::epcorner::fail "scope $scope holds no clock gate"}
    set library_path [file join $build liberty $scope [dict get $criteria corner].lib]
    if {![file exists $library_path]} {::epcorner::fail "no library to read the holds from: $library_path"}
    set library [::epcorner::liberty::read $library_path]
    set middle [::epcorner::plan::middle [dict get $grids constraint]]
    set slew [lindex [dict get $grids constraint] $middle]

    # Plan a probe and a sampled transient at each separation
    set sessions {}
    set cases {}
    foreach cell $names {
        set spec [dict get $cells cells $cell]
        set measurements {}
        foreach arc [dict get $spec arcs] {
            if {[dict get $arc pin] ne [dict get $spec enable] || [dict get $arc type] ne "hold_rising"} continue
            foreach table [dict get $arc tables] {
                set key [::epcorner::plan::ArcKey $arc $table]
                if {![dict exists $library $cell $key]} {::epcorner::fail "$cell $key is not in $library_path"}
                set written [lindex [dict get $library $cell $key rows] $middle $middle]
                set search [search $spec $criteria $grids $arc $table - $slew $slew holds]
                set clock_points [lindex [dict get $search sources [dict get $spec clock]] 0 1]
                set from [lindex $clock_points 1 0]
                set to [lindex $clock_points end 0]
                # Run the reference first: the high window's rise limit is taken from it
                set separations {}
                if {[dict exists $search high]} {lappend separations reference [dict get $search reference]}
                lappend separations "30 % short" [expr {($written - 0.3 * abs($written)) * 1e-9}] \
                    "1 ps short" [expr {($written - 0.001) * 1e-9}] written [expr {$written * 1e-9}]
                foreach {label sv} $separations {
                    lappend measurements [Probe $search $sv $label]
                    lassign [Samples $search $sv $label $from [expr {$to + 1}] $step] times samples
                    lappend measurements {*}$samples
                    lappend cases [dict create cell $cell table $table written $written label $label sv $sv \
                        search $search probe [dict get [Probe $search $sv $label] id] times $times \
                        samples [lmap item $samples {dict get $item id}]]
                }
            }
        }
        lappend sessions [list $cell.holds [file join $build runs $scope $cell.holds] $cell $measurements]
    }
    ::epcorner::say "gate holds: [llength $cases] separations at slew $slew ns"
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers]

    # Gather the rule's figures and the sampled output of each separation
    set rows {}
    foreach case $cases {
        set results [dict get $parsed [dict get $case cell].holds results]
        set trace {}
        foreach id [concat [list [dict get $case probe]] [dict get $case samples]] {
            set record [dict get $results $id]
            if {[dict get $record status] ne "ok"} {::epcorner::fail "gate holds: $id: [dict get $record reason]"}
            if {$id ne [dict get $case probe]} {lappend trace {*}[dict get $record values levels]}
        }
        if {[llength $trace] != [llength [dict get $case times]]} {
            ::epcorner::fail "gate holds: [dict get $case probe] has [llength $trace] samples for [llength [dict get $case times]] times"
        }
        lassign [dict get $results [dict get $case probe] values probe] switched figure
        lappend rows [dict merge $case [dict create switched $switched figure $figure trace $trace]]
    }
    set report [::epcorner::report::headed [HoldsReport $rows $criteria $slew $step] $made]
    set path [file join $::epcorner::top reports clock_gate_holds.md]
    ::epcorner::spit $path $report
    puts -nonewline $report
    ::epcorner::say "gate holds: wrote $path"
    return $rows
}

# Command line: run the holds report
proc ::epcorner::plan::gate::holds_command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci workers 0 build build}] options
    holds [dict get $options build] [dict get $options scope] [dict get $options workers]
}

# Return the highest sample of a trace between two times: {level time}
proc ::epcorner::plan::gate::Highest {times trace from to} {
    set high {}
    foreach time $times level $trace {
        if {$time < $from || $time > $to} continue
        if {![::epcorner::is_number $level]} {::epcorner::fail "sampled level is not a number: '$level'"}
        if {$high eq "" || $level > [lindex $high 0]} {set high [list $level $time]}
    }
    if {$high eq ""} {::epcorner::fail "no samples between $from and $to"}
    return $high
}

# Return the first peak of a trace between two times and the lowest sample after it
# The peak is looked for from the first sample at or above floor, and ends where the
# trace falls more than drop below the highest level so far. A trace that never reaches
# floor peaks at its highest sample. Returns {peak time low time}; with no sample after
# the peak, the low is the peak.
proc ::epcorner::plan::gate::FirstPeak {times trace from to drop floor} {
    set samples {}
    foreach time $times level $trace {
        if {$time < $from || $time > $to} continue
        if {![::epcorner::is_number $level]} {::epcorner::fail "sampled level is not a number: '$level'"}
        lappend samples $time $level
    }
    if {![llength $samples]} {::epcorner::fail "no samples between $from and $to"}

    # Find where the peak ends, or take the highest sample
    set start [lsearch -exact [lmap {time level} $samples {expr {$level >= $floor}}] 1]
    set peak {}
    set index 0
    foreach {time level} $samples {
        if {$start >= 0 && $index >= $start} {
            if {$peak eq "" || $level > [lindex $peak 0]} {
                set peak [list $level $time]
            } elseif {$level < [lindex $peak 0] - $drop} {
                break
            }
        }
        incr index
    }
    if {$start < 0} {
        foreach {time level} $samples {
            if {$peak eq "" || $level > [lindex $peak 0]} {set peak [list $level $time]}
        }
    }

    # Take the lowest sample after the peak
    set low $peak
    foreach {time level} $samples {
        if {$time > [lindex $peak 1] && $level < [lindex $low 0]} {set low [list $level $time]}
    }
    return [concat $peak $low]
}

# Format the holds report
# A first peak ends where GCLK falls by more than 10 mV, which is far above any
# numerical wiggle of a settled trace.
proc ::epcorner::plan::gate::HoldsReport {rows criteria slew step} {
    set drop 0.01
    set vdd [dict get $criteria vdd]
    set band [expr {[dict get $criteria keep_band] * $vdd}]
    set limit [expr {1 + [dict get $criteria pushout]}]
    set cell [dict get [lindex $rows 0] cell]
    set out [list "# Clock-gate holds at the middle point" "" \
        "The clock gate $cell holds its enable in a latch that is open while CLK is low, and GCLK is CLK and the latched enable. This report runs each hold of the enable pin at the middle of its table, with both slews at $slew ns. It runs the written value, a separation 1 ps short of it, and one 30 % short of it (the written value less 0.3 times its magnitude). Sign-off expects the cell to be disturbed at 30 % short, and the point 1 ps short shows the output just past the limit that the search found. The test pin is held low." "" \
        "GCLK is sampled every [expr {round($step * 1e12)}] ps from the start of the CLK rise, and every time is given from the 50 % point of the CLK rise. A negative hold means that the enable may change before that point. The rule column is the verdict of the search's own rule at that separation. You can run the report again with the command above after a run of the same scope." "" \
        "## Cell" "" \
        "The kit's transistor netlist of the cell was read to confirm its function. CLK drives two inverters in series. GATE and SCE meet in a NOR gate, whose output a transmission gate passes while CLK is low to an inverter that drives int_GATE, and a keeper switched by the outputs of the two clock inverters holds that node while CLK is high. GCLK is the NAND of CLK and int_GATE through an inverter. This agrees with the statetable and the state function of the kit's Liberty, which the written Liberty follows. The one difference is clock_gate_test_pin, which the kit writes as a quoted string and which is written here as the boolean true." ""]

    # Enabling edge: no pulse in the cycle of the clock edge
    lappend out "## Enabling edge" "" \
        "The enable rises after CLK rises. GCLK must stay within [format %.2f $band] V of its low level from the start of the CLK rise (rule K), so a pulse of any height fails." "" \
        "| separation | value (ns) | GCLK highest (V) | at (ns) | rule K |" "|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row table] ne "rise_constraint"} continue
        set rise [lindex [dict get $row search trigger] 0]
        lassign [Highest [dict get $row times] [dict get $row trace] 0 1] high at
        set verdict [expr {[dict get $row figure] <= 0 ? "pass" : "fail"}]
        lappend out [::epcorner::report::row [list [dict get $row label] [format %.5f [expr {[dict get $row sv] * 1e9}]] \
            [format %.3f $high] [format %.3f [expr {($at - $rise) * 1e9}]] $verdict]]
        if {[dict get $row label] eq "1 ps short" && $high >= $vdd - $band} {
            set whole [format "At 1 ps short the latch already takes the enable and passes a whole GCLK pulse of %.3f V, not a runt." $high]
        }
    }
    lappend out ""
    if {[info exists whole]} {lappend out $whole ""}

    # Disabling edge: the pulse is not cut short
    set reference {}
    foreach row $rows {
        if {[dict get $row label] eq "reference"} {set reference [dict get $row figure]}
    }
    if {$reference eq ""} {::epcorner::fail "gate holds: no reference run of the disabling edge"}
    set separation [expr {[dict get [lindex $rows end] search reference] * 1e9}]
    lappend out "## Disabling edge" "" \
        "The enable falls after CLK rises, and the GCLK pulse must not be cut short. GCLK must reach [format %.2f [expr {$vdd - $band / 2}]] V no more than [expr {round(($limit - 1) * 100)}] % later after CLK starts to rise than at the reference separation, and stay above [format %.2f [expr {$vdd - $band}]] V from then until CLK starts to fall. Its fall after CLK falls may be at most [expr {round(($limit - 1) * 100)}] % later than at the reference separation of $separation ns (rule S with a high window)." "" \
        "The first peak is GCLK's highest level, after it rose through half the supply, before it first falls by more than [expr {round($drop * 1000)}] mV. When GCLK never reaches half the supply, the first peak is its highest level. The lowest level is taken after that peak until CLK starts to fall." "" \
        "| separation | value (ns) | GCLK first peak (V) | at (ns) | GCLK lowest after it (V) | at (ns) | GCLK fall after CLK falls (ps) | rule S |" \
        "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row table] ne "fall_constraint"} continue
        set search [dict get $row search]
        set rise [expr {[dict get $search high from] + [dict get $search trigger_ramp] / 2}]
        lassign [FirstPeak [dict get $row times] [dict get $row trace] 0 [dict get $search high to] $drop [expr {$vdd / 2}]] peak peak_at low low_at
        set timed "not timed"
        if {[dict get $row switched] == 1} {set timed [format %.2f [expr {[dict get $row figure] * 1e12}]]}
        set verdict [expr {[dict get $row switched] == 1 && [dict get $row figure] <= $limit * $reference ? "pass" : "fail"}]
        if {[dict get $row label] eq "reference"} {set verdict reference}
        lappend out [::epcorner::report::row [list [dict get $row label] [format %.5f [expr {[dict get $row sv] * 1e9}]] \
            [format %.3f $peak] [format %.3f [expr {($peak_at - $rise) * 1e9}]] \
            [format %.3f $low] [format %.3f [expr {($low_at - $rise) * 1e9}]] $timed $verdict]]
        if {[dict get $row label] eq "written" && $verdict eq "pass" && $peak < $vdd - $band / 2 && $low < $peak - $drop} {
            set sag [format "At the written value GCLK sags from a first peak of %.3f V to %.3f V before it climbs to the supply. The rule passes this rise, because GCLK still reaches %.2f V within the rise limit. The fall after CLK falls takes %.2f ps here and %.2f ps at the reference." \
                $peak $low [expr {$vdd - $band / 2}] [expr {[dict get $row figure] * 1e12}] [expr {$reference * 1e12}]]
        }
    }
    if {[info exists sag]} {lappend out "" $sag}
    lappend out "" "The holds of the test pin and the other points of the tables are not run here." ""
    return [join $out \n]
}
