# Latch recipe tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dllrq_1]
set grids [::epcorner::plan::grids $criteria]
set vdd [dict get $criteria vdd]
set band [expr {[dict get $criteria keep_band] * $vdd}]

puts "latch: planning sg13g2_dllrq_1"
set plan [::epcorner::plan::build sg13g2_dllrq_1 $spec $criteria $grids]
set everything [dict values [dict get $plan measurements]]

# Return the PWL times of one branch at separation sv
proc times {points sv} {
    lmap point $points {expr {[lindex $point 0] + [lindex $point 1] * $sv}}
}

# Return the pins of a measurement whose waveforms do not move forward in time
proc backwards {measurement sv} {
    set bad {}
    dict for {pin source} [dict get $measurement sources] {
        foreach branch $source {
            lassign $branch condition points
            lassign $condition sense threshold
            if {$sense eq "ge" && $sv < $threshold} continue
            if {$sense eq "lt" && $sv >= $threshold} continue
            set previous -1
            foreach time [times $points $sv] {
                if {$time <= $previous} {lappend bad "[dict get $measurement id] $pin at $sv"; break}
                set previous $time
            }
        }
    }
    return $bad
}

# Find one arc of the latch by pin and type
proc arc {pin type} {
    foreach arc [dict get $::spec arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc type] eq $type} {return $arc}
    }
    error "no $pin $type arc"
}

# Read a copy of the latch entry with one key changed and list its tables
proc altered {key value} {
    set copy $::spec
    dict set copy $key $value
    return [message {::epcorner::plan::tables $copy $::grids}]
}

test latch-plan-1 {measurement counts of the latch, the clear arc in each of its three states} -body {
    set kinds {}
    dict for {id measurement} [dict get $plan measurements] {dict incr kinds [dict get $measurement kind]}
    list [lsort -stride 2 $kinds] [dict get $plan entries Q|RESET_B|clear|cell_fall 0,0]
} -result {{capacitance 91 delay 378 search 326} {delay.Q.RESET_B.g0d1.0.0 e1.delay delay.Q.RESET_B.g1d0.0.0 e1.delay delay.Q.RESET_B.g1d1.0.0 e1.delay}}

test latch-sources-1 {every measurement drives each input port and only the inputs} -body {
    set bad {}
    foreach measurement $everything {
        set driven [lsort [dict keys [dict get $measurement sources]]]
        set loaded [dict keys [dict get $measurement loads]]
        if {$driven ne {D GATE_N RESET_B} || $loaded ne {Q}} {
            lappend bad "[dict get $measurement id]: $driven / $loaded"
        }
    }
    list [llength $everything] [lrange $bad 0 4]
} -result {795 {}}

test latch-plan-2 {waveforms move forward in time over each search's range} -body {
    set bad {}
    foreach measurement $everything {
        if {[dict get $measurement kind] ne "search"} {
            lappend bad {*}[backwards $measurement 0]
            continue
        }
        set low [dict get $measurement scan_low]
        set high [dict get $measurement scan_high]
        foreach sv [list $low [expr {($low + $high) / 2}] $high [dict get $measurement reference]] {
            lappend bad {*}[backwards $measurement $sv]
        }
    }
    lrange $bad 0 4
} -result {}

test latch-states-1 {legal side states of each arc} -body {
    lmap arc [dict get $spec arcs] {::epcorner::plan::states $spec $arc}
} -result {- - {g0d1 g1d0 g1d1} - - - - - {x1 x0} {g1d0 g1d1}}

test latch-rules-1 {rule, kept level and output direction of each constraint table} -body {
    set rows {}
    dict for {key info} [dict get $plan tables] {
        if {[::epcorner::plan::is_delay [dict get $info arc type]]} continue
        lassign [dict get $plan entries $key 0,0] id
        set search [dict get $plan measurements $id]
        lappend rows [list $key [dict get $search rule] [dict get $search keep] [dict get $search direction]]
    }
    join $rows \n
} -result {D|GATE_N|setup_rising|rise_constraint S {} rise
D|GATE_N|setup_rising|fall_constraint S {} fall
D|GATE_N|hold_rising|rise_constraint K low rise
D|GATE_N|hold_rising|fall_constraint K high fall
RESET_B|GATE_N|recovery_rising|rise_constraint S {} rise
RESET_B|GATE_N|removal_rising|rise_constraint K low rise
GATE_N|GATE_N|min_pulse_width|fall_constraint S {} rise
RESET_B|RESET_B|min_pulse_width|fall_constraint S {} fall}

test latch-rules-2 {each search times its judged edge from the pin the table names} -body {
    set rows {}
    foreach {key pin} {
        D|GATE_N|setup_rising|rise_constraint D
        D|GATE_N|hold_rising|rise_constraint GATE_N
        RESET_B|GATE_N|recovery_rising|rise_constraint RESET_B
        RESET_B|GATE_N|removal_rising|rise_constraint GATE_N
        GATE_N|GATE_N|min_pulse_width|fall_constraint GATE_N
    } {
        set point [expr {[dict exists $plan entries $key 3,3] ? "3,3" : "3,0"}]
        lassign [dict get $plan entries $key $point] id
        set search [dict get $plan measurements $id]
        lassign [dict get $search trigger] base coefficient
        # The trigger is the 50 % point of the pin's edge that does not move with sv
        set found 0
        foreach branch [dict get $search sources $pin] {
            foreach {start stop} [lrange [lindex $branch 1] 1 end] {
                if {[lindex $start 1] == 0 && [lindex $stop 1] == 0 &&
                    abs(([lindex $start 0] + [lindex $stop 0]) / 2 - $base) < 1e-15} {set found 1}
            }
        }
        lappend rows [list $key $coefficient $found]
    }
    join $rows \n
} -result {D|GATE_N|setup_rising|rise_constraint 0 1
D|GATE_N|hold_rising|rise_constraint 0 1
RESET_B|GATE_N|recovery_rising|rise_constraint 0 1
RESET_B|GATE_N|removal_rising|rise_constraint 0 1
GATE_N|GATE_N|min_pulse_width|fall_constraint 0 1}

test latch-delay-1 {rise and fall tables of one arc share a transient; the clear has one event in each state} -body {
    lmap key {Q|D|combinational|cell_rise Q|D|combinational|fall_transition
        Q|GATE_N|falling_edge|rise_transition Q|GATE_N|falling_edge|cell_fall Q|RESET_B|clear|cell_fall} {
        dict get $plan entries $key 2,5
    }
} -result {{delay.Q.D.-.2.5 e1.delay} {delay.Q.D.-.2.5 e2.slew} {delay.Q.GATE_N.-.2.5 e1.slew} {delay.Q.GATE_N.-.2.5 e2.delay} {delay.Q.RESET_B.g0d1.2.5 e1.delay delay.Q.RESET_B.g1d0.2.5 e1.delay delay.Q.RESET_B.g1d1.2.5 e1.delay}}

test latch-delay-2 {the gate arc opens twice, with the data already moved each time} -body {
    set measurement [dict get $plan measurements delay.Q.GATE_N.-.2.5]
    lassign [lindex [dict get $measurement sources D] 0] -> data
    set opens {}
    foreach event [dict get $measurement events] {
        # Take the data level at the start of the opening edge
        set level [lindex $data 0 2]
        foreach point $data {if {[lindex $point 0] <= [dict get $event from]} {set level [lindex $point 2]}}
        lappend opens [list [dict get $event direction] $level]
    }
    set opens
} -result {{rise 1.2} {fall 0.0}}

# Return times in seconds as ps with three decimals
proc ps {args} {
    lmap time $args {format %.3f [expr {$time * 1e12}]}
}

# Return the points of a source's first branch as {time-in-ps coefficient}
proc points {source} {
    lmap point [lindex $source 0 1] {list [ps [lindex $point 0]] [lindex $point 1]}
}

# Work the data arc by hand at slew index 2 (0.174 ns) and load index 5 (0.0648 pF)
# ramp = 0.174 / 0.6 = 0.29 ns; settle = 0.4 + 0.25 * 0.29 + 12 * 0.0648 = 0.4 + 0.0725 + 0.7776 = 1.2501 ns
# D rises at 0.2 (preparation close) + 0.145 = 0.345 ns, its ramp from 0.2 to 0.49 ns; check 0.345 + 0.145 + 1.2501 = 1.7401 ns
# D falls at 1.7401 + 0.145 = 1.8851 ns, its ramp from 1.7401 to 2.0301 ns; check 1.8851 + 0.145 + 1.2501 = 3.2802 ns
# tstop = 3.2802 + 0.1 (gap) = 3.3802 ns
test latch-times-1 {the data arc's edges, checks and stop time, worked by hand} -body {
    set measurement [dict get $plan measurements delay.Q.D.-.2.5]
    list [points [dict get $measurement sources D]] \
        [lmap event [dict get $measurement events] {ps [dict get $event trigger] [dict get $event check]}] \
        [ps [dict get $measurement tstop]]
} -result {{{0.000 0} {200.000 0} {490.000 0} {1740.100 0} {2030.100 0}} {{345.000 1740.100} {1885.100 3280.200}} 3380.200}

# Work the open pulse of GATE_N capturing 1 by hand at pulse slew index 3 (0.174 ns)
# ramp = 0.174 / 0.6 = 0.29 ns; fast ramp = 0.0186 / 0.6 = 0.031 ns
# The preparation closes the gate at 0.2 ns (ramp 0.1845 to 0.2155 ns) and ends at 0.2 + 2 * 0.2 = 0.6 ns
# The gate opens at 0.6 + 0.145 + 0.1 (gap) = 0.845 ns, its ramp from 0.7 to 0.99 ns, and closes sv later
# settle = 0.4 + 0.25 * 0.29 + 12 * 0.001 = 0.4845 ns; the end is 0.845 + 0.145 + 0.4845 = 1.4745 ns plus sv
test latch-times-2 {the open pulse's gate edges, trigger and end, worked by hand} -body {
    set search [dict get $plan measurements search.GATE_N.GATE_N.min_pulse_width.fall_constraint.x1.3.0]
    lassign [dict get $search end] base coefficient least
    list [points [dict get $search sources GATE_N]] [ps [lindex [dict get $search trigger] 0]] \
        [lindex [dict get $search trigger] 1] [ps $base] $coefficient [ps $least]
} -result {{{0.000 0} {184.500 0} {215.500 0} {700.000 0} {990.000 0} {700.000 1} {990.000 1}} 845.000 0 1474.500 1 1474.500}

# Work the end of each constraint search by hand at slews 0.06 ns on the constrained pin and 0.3 ns on the related
# ramps 0.1 and 0.5 ns; both = 0.3 ns, scan_low = -0.6 ns; fixed = 0.2 + 0.6 + 0.3 + 0.1 (gap) = 1.2 ns
# settle = 0.4 + 0.25 * 0.5 + 12 * 0.001 = 0.537 ns
# Setup and recovery end at 1.2 + 0.25 + 0.537 = 1.987 ns plus sv, least at 1.2 + 0.05 + 0.537 = 1.787 ns
# Hold and removal end at 1.2 + 0.05 + 0.537 = 1.787 ns plus sv, least at 1.2 + 0.25 + 0.537 = 1.987 ns
test latch-times-4 {each constraint search's end with unequal ramps, worked by hand} -body {
    lmap {pin type} {D setup_rising D hold_rising RESET_B recovery_rising RESET_B removal_rising} {
        # Build the search and read its end
        set search [::epcorner::plan::latch::search $spec $criteria $grids [arc $pin $type] rise_constraint - 0.06 0.3 0.0]
        lassign [dict get $search end] base coefficient least
        list $type [ps $base] $coefficient [ps $least]
    }
} -result {{setup_rising 1987.000 1 1787.000} {hold_rising 1787.000 1 1987.000} {recovery_rising 1987.000 1 1787.000} {removal_rising 1787.000 1 1987.000}}

# Work the release of the clear by hand at slew index 1 (0.0966 ns) and load index 0 (0.001 pF)
# ramp = 0.0966 / 0.6 = 0.161 ns; settle = 0.4 + 0.25 * 0.161 + 12 * 0.001 = 0.45225 ns
# RESET_B rises at 0.2 + 2 * 0.2 + 0.0805 = 0.6805 ns, its ramp from 0.6 to 0.761 ns
# check 0.6805 + 0.0805 + 0.45225 = 1.21325 ns; tstop = 1.21325 + 0.1 = 1.31325 ns
test latch-times-3 {the release arc: gate open, data high, clear rising, worked by hand} -body {
    set measurement [dict get $plan measurements delay.Q.RESET_B.release.1.0]
    set event [lindex [dict get $measurement events] 0]
    list [points [dict get $measurement sources RESET_B]] \
        [lsort -unique [lmap point [lindex [dict get $measurement sources GATE_N] 0 1] {lindex $point 2}]] \
        [lsort -unique [lmap point [lindex [dict get $measurement sources D] 0 1] {lindex $point 2}]] \
        [dict get $event direction] [ps [dict get $event trigger] [dict get $event check] [dict get $measurement tstop]]
} -result {{{0.000 0} {600.000 0} {761.000 0}} 0.0 1.2 rise {680.500 1213.250 1313.250}}

# Work the capacitance of GATE_N by hand in state q1d0 at slew index 1 (0.0966 ns)
# The preparation closes the gate at 0.2 ns on Q = 1, lowers D at 0.4 ns and ends at 0.6 ns
# ramp = 0.161 ns; the gate falls (opens) at 0.6 + 0.1 + 0.0805 = 0.7805 ns, its window 0.7 to 0.7805 ns
# settle = 0.45225 ns; it rises at 0.7805 + 0.161 + 0.45225 = 1.39375 ns, its window 1.31325 to 1.39375 ns
# tstop = 1.39375 + 0.0805 + 0.1 = 1.57425 ns
test latch-capacitance-1 {the gate's capacitance windows run from the start of each edge to its 50 % crossing} -body {
    set measurement [dict get $plan measurements cap.GATE_N.q1d0.1]
    list [ps {*}[dict get $measurement windows]] [ps [dict get $measurement tstop]] \
        [lmap point [lindex [dict get $measurement sources D] 0 1] {lindex $point 2}]
} -result {{1313.250 1393.750 700.000 780.500} 1574.250 {1.2 1.2 0.0}}

test latch-capacitance-2 {the side states of each input} -body {
    lmap pin {GATE_N D RESET_B} {::epcorner::plan::latch::capacitance_states $spec $pin}
} -result {{q0d0 q0d1 q1d0 q1d1} {g0 g1q0 g1q1} {g0d0 g0d1 g1d0q0 g1d0q1 g1d1q0 g1d1q1}}

test latch-state-1 {a garbled side state fails by name} -body {
    message {::epcorner::plan::latch::delay $spec $criteria $grids [arc Q clear] cell_fall g2d1 0.1 0.01 0.0}
} -result {epcorner: latch side state 'g2d1' is not gGdD}

test latch-state-2 {an open latch cannot start a clear at 1 with its data low} -body {
    message {::epcorner::plan::latch::delay $spec $criteria $grids [arc Q clear] cell_fall g0d0 0.1 0.01 0.0}
} -result {epcorner: an open latch cannot hold 1 with its data at 0}

test latch-state-3 {a pulse state that is not xV fails by name} -body {
    message {::epcorner::plan::latch::search $spec $criteria $grids [arc GATE_N min_pulse_width] fall_constraint - 0.1 0.1 0}
} -result {epcorner: latch side state '-' is not xV}

test latch-spec-1 {a latch entry without its clear function fails by name} -body {
    message {::epcorner::spec::cells [file join $cases latch cells_no_clear_function.tcl]}
} -match glob -result {*cell sg13g2_dllrq_1 has no clear_function}

test latch-spec-2 {a garbled enable function fails before any recipe is built} -body {
    set cells_garbled [::epcorner::spec::cells [file join $cases latch cells_garbled_enable.tcl]]
    message {::epcorner::plan::tables [dict get $cells_garbled cells sg13g2_dllrq_1] $grids}
} -result {epcorner: latch entry: enable_function is '!(GATE_N', and the recipes need '!GATE_N'}

test latch-spec-3 {an active-high clear is refused, since every recipe clears with the pin low} -body {
    altered clear_function RESET_B
} -result {epcorner: latch entry: clear_function is 'RESET_B', and the recipes need '!RESET_B'}

test latch-spec-4 {a latch group with one state variable fails} -body {
    altered latch IQ
} -result {epcorner: latch entry: latch 'IQ' is not two state variable names}

test latch-spec-5 {an output whose function is not the latch's state fails} -body {
    altered outputs {Q IQN}
} -result {epcorner: latch entry: output Q has function 'IQN', and the recipes need 'IQ'}

test latch-spec-6 {a latch list that does not parse fails} -body {
    altered latch "IQ \{IQN"
} -match glob -result {epcorner: latch entry: latch 'IQ ?IQN' is not two state variable names}

test latch-liberty-1 {lines of the latch group} -body {
    join [::epcorner::plan::latch::liberty_group $spec $plan] \n
} -result {    latch (IQ,IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }}

test latch-liberty-2 {pin attributes: the gate is the clock and Q is the latch's state} -body {
    lmap {pin direction} {Q output D input GATE_N input RESET_B input} {
        ::epcorner::plan::latch::pin_lines $spec $pin $direction
    }
} -result {{{      function : "IQ";}} {} {{      clock : true;}} {}}

# Write a library of the latch with placeholder tables and read it back
set tables {}
set number 0
dict for {key info} [dict get $plan tables] {
    incr number
    set rows {}
    set size2 [expr {max(1, [llength [dict get $info index2]])}]
    for {set i 0} {$i < [llength [dict get $info index1]]} {incr i} {
        set row {}
        for {set j 0} {$j < $size2} {incr j} {lappend row [expr {$number + $i * 0.01 + $j * 0.0001}]}
        lappend rows $row
    }
    dict set tables $key [dict create status ok rows $rows]
}
set capacitances [dict create GATE_N {status ok rise 0.0031 fall 0.0029 rise_range {0.003 0.0032} fall_range {0.0028 0.003}} \
    D {status ok rise 0.0026 fall 0.0027 rise_range {0.0025 0.0027} fall_range {0.0026 0.0028}} \
    RESET_B {status ok rise 0.0025 fall 0.0026 rise_range {0.0024 0.0026} fall_range {0.0025 0.0027}}]
set path [file join [::tcltest::temporaryDirectory] latch.lib]
::epcorner::liberty::write $path tt $criteria $grids [list [list sg13g2_dllrq_1 $spec $plan $tables $capacitances]] "test library"
set text [::epcorner::slurp $path]

test latch-liberty-3 {the written cell holds the latch group and no flop attributes} -body {
    set found {}
    foreach pattern {
        {latch (IQ,IQN)} {enable : "!GATE_N";} {data_in : "D";} {clear : "!RESET_B";} {function : "IQ";}
        {clock : true;} {timing_type : falling_edge;} {timing_type : clear;} {timing_type : hold_rising;}
        {timing_type : preset;} {ff (} {nextstate_type} {timing_type : combinational;}
    } {
        lappend found [expr {[string first $pattern $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 0 0 0}

test latch-liberty-5 {the release of the clear is a positive-unate preset arc of Q} -body {
    regexp -inline {related_pin : "RESET_B";\s*timing_type : preset;\s*timing_sense : positive_unate;\s*cell_rise} $text
} -result {{related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise}}

test latch-liberty-4 {every table of the latch reads back under its own key} -body {
    set back [dict get [::epcorner::liberty::read $path] sg13g2_dllrq_1]
    set missing {}
    foreach key [dict keys $tables] {
        if {![dict exists $back $key]} {lappend missing $key}
    }
    list [dict size $back] $missing
} -result {20 {}}

# Search the hold under rule K at the middle point, then probe around each answer
set build [file join [::tcltest::temporaryDirectory] latch]
set resolution [dict get $criteria resolution]

# Run measurements of the latch in one session and return their results
proc session {name measurements} {
    set parsed [::epcorner::stages::Sessions [list [list $name [file join $::build $name] sg13g2_dllrq_1 $measurements]] $::criteria 1]
    return [dict get $parsed $name results]
}

# Turn a search into a probe at one separation
proc probe {search sv label} {
    dict set search kind probe
    dict set search separation $sv
    dict set search id "[dict get $search id].$label"
    return $search
}

set hold_arc [arc D hold_rising]
set holds {}
foreach table {rise_constraint fall_constraint} {
    lappend holds [::epcorner::plan::Search $spec $criteria $grids $hold_arc $table - 3 3]
}

# Search the open pulse of GATE_N in both states at the middle and the first slew
set pulse_arc [arc GATE_N min_pulse_width]
set pulses {}
foreach state {x1 x0} {
    foreach i {3 0} {
        dict set pulses $state.$i [::epcorner::plan::Search $spec $criteria $grids $pulse_arc fall_constraint $state $i 0]
    }
}
puts "latch: searching the hold under rule K and the open pulse in both states"
set found [session searches [concat $holds [dict values $pulses]]]

# Probe each answer and one resolution step short of it
# The search's last failing separation lies within one step below its answer.
set probes {}
set answers {}
foreach search $holds {
    set record [dict get $found [dict get $search id]]
    if {[dict get $record status] ne "ok"} {error "hold search [dict get $search id]: [dict get $record reason]"}
    set value [lindex [dict get $record values value] 0]
    dict set answers [dict get $search id] $value
    puts "latch: [dict get $search id] [format %.2f [expr {$value * 1e12}]] ps"
    lappend probes [probe $search $value at] [probe $search [expr {$value - $resolution}] short]
}
puts "latch: probing both answers"
set probed [session probe $probes]

# Return the largest departure of Q from its kept level at one probe, in V
proc departure {search label} {
    set record [dict get $::probed "[dict get $search id].$label"]
    if {[dict get $record status] ne "ok"} {error "probe $label: [dict get $record reason]"}
    lassign [dict get $record values probe] switched deviation
    set departure [expr {$deviation + $::band}]
    puts "latch: [dict get $search id] $label: Q departs by [format %.1f [expr {$departure * 1e3}]] mV against [format %.1f [expr {$::band * 1e3}]] mV"
    return [list $deviation $departure]
}

test latch-hold-1 {rule K passes the hold at its answer, where Q departs by a little less than the band} -body {
    lmap search $holds {
        lassign [departure $search at] deviation departure
        list [expr {$deviation <= 0}] [expr {$departure > 0.75 * $band}]
    }
} -result {{1 1} {1 1}}

test latch-hold-2 {rule K fails the hold just short of it, where Q departs by a little more than the band} -body {
    lmap search $holds {
        lassign [departure $search short] deviation departure
        list [expr {$deviation > 0}] [expr {$departure < 1.25 * $band}]
    }
} -result {{1 1} {1 1}}

# Return the width found by one pulse search, in ps
proc width {label} {
    set record [dict get $::found [dict get $::pulses $label id]]
    if {[dict get $record status] ne "ok"} {error "pulse search $label: [dict get $record reason]"}
    set value [expr {[lindex [dict get $record values value] 0] * 1e12}]
    puts "latch: open pulse $label [format %.2f $value] ps"
    return $value
}

test latch-pulse-1 {the open-pulse states cross over the table, so the plan searches both at every point} -body {
    set chosen [lindex [::epcorner::tables::pick_worst [list [list x1 [width x1.3]] [list x0 [width x0.3]]]] 0]
    set other [expr {$chosen eq "x1" ? "x0" : "x1"}]
    list $chosen [expr {[width $chosen.0] >= [width $other.0]}] [dict get $plan tables GATE_N|GATE_N|min_pulse_width|fall_constraint state]
} -result {x0 0 {x1 x0}}

file delete -force $build $path
cleanupTests
