# Latch recipe tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dllrq_1]
set grids [::epcorner::plan::grids $criteria]
set vdd [dict get $criteria vdd]
set band [expr {[dict get $criteria keep_band] * $vdd}]

# Choose the first legal state of every table, as a stand-in for the selection run
set chosen {}
dict for {key info} [::epcorner::plan::tables $spec $grids] {
    dict set chosen $key [lindex [dict get $info states] 0]
}
puts "latch: planning sg13g2_dllrq_1"
set plan [::epcorner::plan::build sg13g2_dllrq_1 $spec $criteria $grids $chosen]
set selection [::epcorner::plan::selection $spec $criteria $grids]
set everything [concat [dict values [dict get $plan measurements]] [dict values [dict get $selection measurements]]]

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

test latch-plan-1 {measurement counts of the latch} -body {
    set kinds {}
    dict for {id measurement} [dict get $plan measurements] {dict incr kinds [dict get $measurement kind]}
    list [lsort -stride 2 $kinds] [dict size [dict get $selection measurements]]
} -result {{capacitance 3 delay 189 search 326} 3}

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
} -result {521 {}}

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
} -result {- - {g0d1 g1d0 g1d1} - - - - {x1 x0} {g1d0 g1d1}}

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

test latch-delay-1 {rise and fall tables of one arc share a transient; the clear has one event} -body {
    lmap key {Q|D|combinational|cell_rise Q|D|combinational|fall_transition
        Q|GATE_N|falling_edge|rise_transition Q|GATE_N|falling_edge|cell_fall Q|RESET_B|clear|cell_fall} {
        dict get $plan entries $key 2,5
    }
} -result {{delay.Q.D.-.2.5 e1.delay} {delay.Q.D.-.2.5 e2.slew} {delay.Q.GATE_N.-.2.5 e1.slew} {delay.Q.GATE_N.-.2.5 e2.delay} {delay.Q.RESET_B.g0d1.2.5 e1.delay}}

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
set capacitances [dict create GATE_N {status ok rise 0.0031 fall 0.0029} D {status ok rise 0.0026 fall 0.0027} \
    RESET_B {status ok rise 0.0025 fall 0.0026}]
set path [file join [::tcltest::temporaryDirectory] latch.lib]
::epcorner::liberty::write $path tt $criteria $grids [list [list sg13g2_dllrq_1 $spec $plan $tables $capacitances]] "test library"
set text [::epcorner::slurp $path]

test latch-liberty-3 {the written cell holds the latch group and no flop attributes} -body {
    set found {}
    foreach pattern {
        {latch (IQ,IQN)} {enable : "!GATE_N";} {data_in : "D";} {clear : "!RESET_B";} {function : "IQ";}
        {clock : true;} {timing_type : falling_edge;} {timing_type : clear;} {timing_type : hold_rising;}
        {ff (} {nextstate_type} {timing_type : combinational;} {timing_type : preset;}
    } {
        lappend found [expr {[string first $pattern $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 0 0 0 0}

test latch-liberty-4 {every table of the latch reads back under its own key} -body {
    set back [dict get [::epcorner::liberty::read $path] sg13g2_dllrq_1]
    set missing {}
    foreach key [dict keys $tables] {
        if {![dict exists $back $key]} {lappend missing $key}
    }
    list [dict size $back] $missing
} -result {18 {}}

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
