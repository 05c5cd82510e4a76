# Scan and set-reset flip-flop tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set grids [::epcorner::plan::grids $criteria]
set vdd [dict get $criteria vdd]
set scan [dict get $cells cells sg13g2_sdfrbpq_1]
set both [dict get $cells cells sg13g2_sdfbbp_1]

# Plan a cell
proc plan_of {cell} {
    return [::epcorner::plan::build $cell [dict get $::cells cells $cell] $::criteria $::grids]
}

# Find one arc of a cell by pin, related pin and type
proc arc {spec pin related type} {
    foreach arc [dict get $spec arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related && [dict get $arc type] eq $type} {
            return $arc
        }
    }
    error "no arc $pin $related $type"
}

# Describe the source of one pin: its level at the start and the end, and whether it moves with sv
proc wave {measurement pin} {
    set points [lindex [dict get $measurement sources $pin] 0 1]
    set moves 0
    foreach point $points {if {[lindex $point 1] != 0} {set moves 1}}
    list [expr {[lindex $points 0 2] > $::vdd / 2}] [expr {[lindex $points end 2] > $::vdd / 2}] $moves
}

# Build one search at the middle of the constraint grid
proc search {spec pin related type table state} {
    ::epcorner::plan::Search $spec $::criteria $::grids [arc $spec $pin $related $type] $table $state 3 3
}

# Read a log case and map its both-asserted levels
proc levels_of {name} {
    set measurement [::epcorner::plan::both_asserted $::both $::criteria $::grids]
    set parsed [::epcorner::results::parse [case flop/$name] [list [dict get $measurement id]]]
    ::epcorner::plan::clear_preset $::both $::criteria $measurement [dict get $parsed results]
}

# Map made-up levels, in probe order Q, Q_N, Q, Q_N
proc levels {values} {
    set measurement [::epcorner::plan::both_asserted $::both $::criteria $::grids]
    set results [dict create level.clear_preset [dict create status ok reason {} values [list levels $values] transients 1]]
    ::epcorner::plan::clear_preset $::both $::criteria $measurement $results
}

puts "flop: planning both scan flops"
set plans [dict create sg13g2_sdfrbpq_1 [plan_of sg13g2_sdfrbpq_1] sg13g2_sdfbbp_1 [plan_of sg13g2_sdfbbp_1]]

test drive-1 {every measurement drives exactly the kit's input pins} -body {
    set result {}
    dict for {cell plan} $plans {
        set spec [dict get $cells cells $cell]
        set pins [dict get [::epcorner::kit::lef $cell] pins]
        set inputs [lsort [lmap pin [dict keys $pins] {
            if {$pin in {VDD VSS} || [dict get $pins $pin direction] ne "input"} continue
            set pin
        }]]
        set measurements [dict values [dict get $plan measurements]]
        set both_asserted [::epcorner::plan::both_asserted $spec $criteria $grids]
        if {[llength $both_asserted]} {lappend measurements $both_asserted}
        set wrong 0
        foreach measurement $measurements {
            if {[lsort [dict keys [dict get $measurement sources]]] ne $inputs} {incr wrong}
        }
        lappend result $cell $wrong $inputs
    }
    set result
} -result {sg13g2_sdfrbpq_1 0 {CLK D RESET_B SCD SCE} sg13g2_sdfbbp_1 0 {CLK D RESET_B SCD SCE SET_B}}

test drive-2 {the both-asserted run exists only for a flop with clear and preset} -body {
    list [::epcorner::plan::both_asserted $scan $criteria $grids] \
        [dict get [::epcorner::plan::both_asserted $both $criteria $grids] probes]
} -match glob -result {{} {{Q *} {Q_N *} {Q *} {Q_N *}}}

# Tables with more than one state are built in each at every point: the clock arcs and the
# SCE tables twice, the CLK pulses twice, and the clear, preset and pulse tables of
# RESET_B and SET_B four times.
test count-1 {measurement counts of both scan flops} -body {
    set result {}
    dict for {cell plan} $plans {
        set kinds {}
        dict for {id measurement} [dict get $plan measurements] {dict incr kinds [dict get $measurement kind]}
        lappend result [lsort -stride 2 $kinds]
    }
    set result
} -result {{capacitance 224 delay 378 search 961} {capacitance 252 delay 1260 search 1121}}

test states-1 {side states of the scan flop with clear} -body {
    lmap arc [dict get $scan arcs] {::epcorner::plan::states $scan $arc}
} -result {{sce0 sce1} {c0d0 c0d1 c1d0 c1d1} - - - - {d0scd1 d1scd0} {d0scd1 d1scd0} - - {x1 x0} {c0d0 c0d1 c1d0 c1d1}}

test states-2 {side states of the scan flop with set and reset name the asserted pin} -body {
    lmap arc [dict get $both arcs] {
        set states [::epcorner::plan::states $both $arc]
        expr {[llength $states] > 2 ? "[lindex $states 0]..[lindex $states end]" : $states}
    }
} -result {{sce0 sce1} {sce0 sce1} c0d0..c1d1 c0d0..c1d1 preset.c0d0..preset.c1d1 preset.c0d0..preset.c1d1 - - - - {d0scd1 d1scd0} {d0scd1 d1scd0} - - - - {x1 x0} c0d0..c1d1 preset.c0d0..preset.c1d1}

test states-3 {a plain flop keeps its states} -body {
    set plain [dict get $cells cells sg13g2_dfrbp_1]
    lmap arc [dict get $plain arcs] {::epcorner::plan::states $plain $arc}
} -result {- - {c0d0 c0d1 c1d0 c1d1} {c0d0 c0d1 c1d0 c1d1} - - - - {x1 x0} {c0d0 c0d1 c1d0 c1d1}}

# Waves below read as {starts high, ends high, moves with sv}

test capture-1 {a setup of D holds SCE low and SCD at the stored value, and moves D} -body {
    set measurement [search $scan D CLK setup_rising rise_constraint -]
    list [wave $measurement D] [wave $measurement SCD] [wave $measurement SCE] [dict get $measurement direction]
} -result {{0 1 0} {0 0 0} {0 0 0} rise}

test capture-2 {a setup of SCD holds SCE high and D at the stored value, and moves SCD} -body {
    set measurement [search $scan SCD CLK setup_rising rise_constraint -]
    list [wave $measurement SCD] [wave $measurement D] [wave $measurement SCE] [dict get $measurement direction]
} -result {{0 1 0} {0 0 0} {1 1 0} rise}

test capture-3 {a hold of SCD moves SCD away from the captured value after the clock} -body {
    set measurement [search $scan SCD CLK hold_rising fall_constraint -]
    list [wave $measurement SCD] [wave $measurement D] [wave $measurement SCE] [dict get $measurement direction]
} -result {{0 0 1} {0 0 0} {1 1 0} rise}

test capture-4 {a rising SCE setup captures SCD, the input it switches to} -body {
    set result {}
    foreach state {d0scd1 d1scd0} {
        set measurement [search $scan SCE CLK setup_rising rise_constraint $state]
        lappend result [wave $measurement SCE] [wave $measurement D] [wave $measurement SCD] [dict get $measurement direction]
    }
    set result
} -result {{0 1 0} {0 0 0} {1 1 0} rise {0 1 0} {1 1 0} {0 0 0} fall}

test capture-5 {a falling SCE hold captures SCD, the input selected at the clock edge} -body {
    set result {}
    foreach state {d0scd1 d1scd0} {
        set measurement [search $both SCE CLK hold_rising fall_constraint $state]
        lappend result [wave $measurement SCE] [wave $measurement D] [wave $measurement SCD] [dict get $measurement direction]
    }
    set result
} -result {{1 0 1} {0 0 0} {0 1 0} rise {1 0 1} {1 1 0} {1 0 0} fall}

test capture-6 {an SCE state with equal data levels fails} -body {
    message {search $scan SCE CLK setup_rising rise_constraint d1scd1}
} -result {epcorner: SCE: no scan enable side state d1scd1}

test capture-7 {the clock arc in state sce1 moves SCD and holds D} -body {
    set measurement [::epcorner::plan::DelayClock $scan $criteria $grids Q 3 3 sce1]
    set points [lindex [dict get $measurement sources SCD] 0 1]
    list [dict get $measurement id] [wave $measurement D] [wave $measurement SCE] [llength $points]
} -result {delay.Q.clock.sce1.3.3 {0 0 0} {1 1 0} 5}

test capture-8 {SET_B arcs hold RESET_B released and store 0 before the preset} -body {
    set measurement [::epcorner::plan::DelayClear $both $criteria $grids Q preset.c1d0 3 3]
    list [dict get $measurement id] [wave $measurement SET_B] [wave $measurement RESET_B] \
        [wave $measurement CLK] [dict get [lindex [dict get $measurement events] 0] direction]
} -result {delay.Q.preset.c1d0.3.3 {1 0 0} {0 1 0} {0 1 0} rise}

test capture-9 {recovery and removal of SET_B release a held preset and capture 0} -body {
    set recovery [search $both SET_B CLK recovery_rising rise_constraint -]
    set removal [search $both SET_B CLK removal_rising rise_constraint -]
    list [wave $recovery SET_B] [wave $recovery D] [dict get $recovery direction] \
        [wave $removal SET_B] [dict get $removal keep]
} -result {{0 1 0} {0 0 0} fall {0 1 1} high}

test capture-10 {a state that names no asynchronous pin level fails} -body {
    message {::epcorner::plan::DelayClear $both $criteria $grids Q c2 3 3}
} -result {epcorner: Q: no asynchronous side state c2}

test capacitance-1 {the preset and the clear fall first, on the value each state stores} -body {
    set preset [::epcorner::plan::capacitance_at $both $criteria $grids SET_B c0q1 0.0966 1]
    set clear [::epcorner::plan::capacitance_at $both $criteria $grids RESET_B c1q0 0.0966 1]
    list [wave $preset D] [llength [lindex [dict get $preset sources CLK] 0 1]] \
        [lmap point [lrange [lindex [dict get $preset sources SET_B] 0 1] end-3 end] {lindex $point 2}] \
        [wave $clear D] [llength [lindex [dict get $clear sources CLK] 0 1]] [dict get $clear id]
} -result {{1 1 0} 5 {1.2 0.0 0.0 1.2} {0 0 0} 3 cap.RESET_B.c1q0.1}

test capacitance-2 {each pin of the scan flop has its own side states} -body {
    lmap pin {CLK D SCD SCE RESET_B SET_B} {llength [::epcorner::plan::CapacitanceStates $both $pin]}
} -result {4 8 8 8 4 4}

test capacitance-3 {a state that names no level of its pin fails} -body {
    list [message {::epcorner::plan::capacitance_at $both $criteria $grids CLK c0q1 0.0966 1}] \
        [message {::epcorner::plan::capacitance_at $both $criteria $grids SCE d0scd1 0.0966 1}]
} -result {{epcorner: CLK: no capacitance side state c0q1} {epcorner: SCE: no capacitance side state d0scd1}}

test levels-1 {levels just inside 10 % of each rail map to L and H} -body {
    set result [levels {1.0801 0.1199 1.0801 0.1199}]
    list [dict get $result var1] [dict get $result var2]
} -result {H L}

test levels-2 {a low level just past 10 % of the supply fails} -body {
    message {levels {1.2 0.1201 1.2 0.0}}
} -result {epcorner: level.clear_preset: Q_N at 0.1201 V is not within 0.12 V of a rail}

test levels-3 {a high level just past 10 % of the supply fails} -body {
    message {levels {1.0799 0.0 1.2 0.0}}
} -result {epcorner: level.clear_preset: Q at 1.0799 V is not within 0.12 V of a rail}

test levels-4 {outputs that depend on which pin came first fail, in both orders} -body {
    list [message {levels {1.2 0.0 0.0 1.2}}] [message {levels {0.0 1.2 1.2 0.0}}]
} -result {{epcorner: level.clear_preset: Q ends at H or L depending on which pin comes first} {epcorner: level.clear_preset: Q ends at L or H depending on which pin comes first}}

test levels-5 {a level that is not a number fails} -body {
    message {levels {1.2 0.0 1.2 high}}
} -result {epcorner: level.clear_preset: level of Q_N is not a number: 'high'}

test levels-6 {a missing or failed result fails} -body {
    set measurement [::epcorner::plan::both_asserted $both $criteria $grids]
    list [message {::epcorner::plan::clear_preset $both $criteria $measurement {}}] \
        [message {::epcorner::plan::clear_preset $both $criteria $measurement \
            {level.clear_preset {status fail reason {log ends inside this measurement} values {} transients 0}}}]
} -result {{epcorner: level.clear_preset: no result} {epcorner: level.clear_preset: log ends inside this measurement}}

test levels-7 {the log cases: good, garbled, short and truncated} -body {
    set good [levels_of both_good.log]
    list [dict get $good var1] [dict get $good var2] [message {levels_of both_garbled.log}] \
        [message {levels_of both_short.log}] [message {levels_of both_truncated.log}]
} -result {H L {epcorner: level.clear_preset: unparsed value line: @EPC value level.clear_preset levels 1.19999E+00 2.31E-05 1.19999E+00 nan} {epcorner: level.clear_preset: 3 levels for 4 probes} {epcorner: level.clear_preset: log ends inside this measurement}}

test levels-8 {ngspice: the set-reset scan flop ends high on Q and low on Q_N in both orders} -body {
    puts "flop: simulating sg13g2_sdfbbp_1 with clear and preset both asserted"
    set measurement [::epcorner::plan::both_asserted $both $criteria $grids]
    set folder [file join [::tcltest::temporaryDirectory] both]
    set parsed [::epcorner::stages::Sessions [list [list both [file join $folder run] sg13g2_sdfbbp_1 [list $measurement]]] $criteria 1]
    set result [::epcorner::plan::clear_preset $both $criteria $measurement [dict get $parsed both results]]
    file delete -force $folder
    list [dict get $result var1] [dict get $result var2]
} -result {H L}

# Write both scan flops with made-up tables and capacitances
set items {}
dict for {cell plan} $plans {
    set tables {}
    dict for {key info} [dict get $plan tables] {
        set size2 [expr {max(1, [llength [dict get $info index2]])}]
        set rows [lrepeat [llength [dict get $info index1]] [lrepeat $size2 0.1]]
        dict set tables $key [dict create status ok rows $rows]
    }
    set capacitances {}
    foreach pin [::epcorner::plan::InputPins [dict get $cells cells $cell]] {
        dict set capacitances $pin {status ok rise 0.002 fall 0.002 rise_range {0.0019 0.0021} fall_range {0.0018 0.0022}}
    }
    if {$cell eq "sg13g2_sdfbbp_1"} {
        dict set plan clear_preset {levels {1.2 0.0 1.2 0.0} var1 H var2 L}
        set unmapped [list $cell [dict get $cells cells $cell] [dict get $plans $cell] $tables $capacitances]
    }
    lappend items [list $cell [dict get $cells cells $cell] $plan $tables $capacitances]
}
set path [file join [::tcltest::temporaryDirectory] flops.lib]
::epcorner::liberty::write $path tt $criteria $grids $items "test library"
set text [::epcorner::slurp $path]

# Return one group of the written text, from its opening line to its closing brace
proc group {text start} {
    set first [string first $start $text]
    set last [string first "\}" $text $first]
    return [string range $text $first $last]
}

test liberty-1 {the ff group of the scan flop with clear} -body {
    group [string range $text [string first "cell (sg13g2_sdfrbpq_1)" $text] end] "ff ("
} -result {ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SCD*SCE)+(D*!SCE)";
      clear : "!RESET_B";
    }}

test liberty-2 {the ff group of the scan flop with set and reset takes the simulated levels} -body {
    group [string range $text [string first "cell (sg13g2_sdfbbp_1)" $text] end] "ff ("
} -result {ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SCD*SCE)+(D*!SCE)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
    }}

test liberty-3 {scan pins name their next-state role and the clock is marked} -body {
    set cell [string range $text [string first "cell (sg13g2_sdfbbp_1)" $text] end]
    lmap pin {CLK D SCD SCE SET_B} {
        set body [group $cell "pin ($pin)"]
        lindex [regexp -inline {(?:nextstate_type : \w+|clock : true)} $body] 0
    }
} -result {{clock : true} {nextstate_type : data} {nextstate_type : scan_in} {nextstate_type : scan_enable} {}}

test liberty-4 {a set-reset flop without simulated levels is not written} -body {
    message {::epcorner::liberty::write [file join [::tcltest::temporaryDirectory] unmapped.lib] tt $criteria $grids \
        [list $unmapped] "test library"}
} -result {epcorner: sg13g2_sdfbbp_1: no simulated levels with clear and preset both asserted}

test liberty-5 {the when and sdf_cond of the scan data arcs} -body {
    set cell [string range $text [string first "cell (sg13g2_sdfrbpq_1)" $text] end]
    lmap pin {D SCD} {
        set body [string range $cell [string first "pin ($pin)" $cell] end]
        set start [string first "timing_type : setup_rising" $body]
        regexp -inline {when : "[^"]*";\s*sdf_cond : "[^"]*";} [string range $body $start end]
    }
} -result {{{when : "!SCE";
        sdf_cond : "SCE == 1'b0";}} {{when : "SCE";
        sdf_cond : "SCE == 1'b1";}}}

file delete $path
cleanupTests
