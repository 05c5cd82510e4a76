# Clock-gate recipe tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set cell sg13g2_slgcp_1
set spec [dict get $cells cells $cell]
set grids [::epcorner::plan::grids $criteria]
set build [file join [::tcltest::temporaryDirectory] gate]
set vdd [dict get $criteria vdd]

puts "gate: planning $cell"
set plan [::epcorner::plan::build $cell $spec $criteria $grids]

# Find one arc of the cell by pin and type
proc arc {pin type} {
    foreach arc [dict get $::spec arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc type] eq $type} {return $arc}
    }
    error "no arc $pin $type"
}

# Return a copy of the cell entry with one statetable row replaced
proc garbled {index row} {
    set table [dict get $::spec statetable]
    dict set table rows [lreplace [dict get $table rows] $index $index $row]
    return [dict replace $::spec statetable $table]
}

# Return the PWL times of one branch at separation sv
proc times {points sv} {
    lmap point $points {expr {[lindex $point 0] + [lindex $point 1] * $sv}}
}

test gate-sources-1 {every measurement drives each input port of the kit netlist and nothing else} -body {
    set ports [dict get [::epcorner::kit::subckt $cell] ports]
    set inputs [lmap port $ports {expr {$port in {GCLK VDD VSS} ? [continue] : $port}}]
    set wrong {}
    dict for {id measurement} [dict get $plan measurements] {
        if {[lsort [dict keys [dict get $measurement sources]]] ne [lsort $inputs]} {lappend wrong $id}
    }
    list [lsort $inputs] [lsort [::epcorner::plan::InputPins $spec]] [llength $wrong]
} -result {{CLK GATE SCE} {CLK GATE SCE} 0}

test gate-plan-1 {measurement counts: the clock arc in each of its three states, the constraints in one} -body {
    set kinds {}
    dict for {id measurement} [dict get $plan measurements] {dict incr kinds [dict get $measurement kind]}
    list [lsort -stride 2 $kinds] [dict get $plan entries GCLK|CLK|combinational|cell_rise 3,4]
} -result {{capacitance 84 delay 189 search 408} {delay.GCLK.clock.e1t0.3.4 e1.delay delay.GCLK.clock.e0t1.3.4 e1.delay delay.GCLK.clock.e1t1.3.4 e1.delay}}

test gate-plan-2 {waveforms move forward in time over each search's range} -body {
    set bad {}
    dict for {id measurement} [dict get $plan measurements] {
        set separations {0}
        if {[dict get $measurement kind] eq "search"} {
            set low [dict get $measurement scan_low]
            set high [dict get $measurement scan_high]
            set separations [list $low [expr {($low + $high) / 2}] $high [dict get $measurement reference]]
        }
        foreach sv $separations {
            dict for {pin source} [dict get $measurement sources] {
                foreach branch $source {
                    lassign $branch condition points
                    lassign $condition sense threshold
                    if {($sense eq "ge" && $sv < $threshold) || ($sense eq "lt" && $sv >= $threshold)} continue
                    set previous -1
                    foreach time [times $points $sv] {
                        if {$time <= $previous} {lappend bad "$id $pin $sv"; break}
                        set previous $time
                    }
                }
            }
        }
    }
    lrange $bad 0 4
} -result {}

test gate-states-1 {side states: every state that latches the enable high for the clock arc, one otherwise} -body {
    lmap arc [dict get $spec arcs] {::epcorner::plan::states $spec $arc}
} -result {{e1t0 e0t1 e1t1} - - - - -}

test gate-states-2 {a side state that leaves the enable low is refused} -body {
    message {::epcorner::plan::gate::delay $spec $criteria $grids [arc GCLK combinational] cell_rise e0t0 0.0186 0.001 0.0}
} -result {epcorner: clock arc of GCLK: side state e0t0 does not latch the enable high}

test gate-delay-1 {one transient serves the four tables of the clock arc, rise first} -body {
    set fields {}
    set ids {}
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        lassign [::epcorner::plan::gate::delay $spec $criteria $grids [arc GCLK combinational] $table e1t0 0.3294 0.039 3.4] measurement field
        lappend fields $field
        dict set ids [dict get $measurement id] 1
    }
    list $fields [dict keys $ids] [lmap event [dict get $measurement events] {dict get $event direction}]
} -result {{e1.delay e1.slew e2.delay e2.slew} delay.GCLK.clock.e1t0.3.4 {rise fall}}

test gate-rules-1 {rule, kept level, output edge and high window of each constraint table} -body {
    set out {}
    foreach key [lsort [dict keys [dict get $plan entries]]] {
        set info [dict get $plan tables $key]
        if {[::epcorner::plan::is_delay [dict get $info arc type]]} continue
        set measurement [dict get $plan measurements [lindex [dict get $plan entries $key 0,0] 0]]
        set high -
        if {[dict exists $measurement high]} {set high "stay [dict get $measurement high stay]"}
        lappend out [list $key [dict get $measurement rule] [dict get $measurement keep] [dict get $measurement direction] $high]
    }
    join $out \n
} -result {CLK|CLK|min_pulse_width|fall_constraint S {} rise -
CLK|CLK|min_pulse_width|rise_constraint S {} fall {stay 0}
GATE|CLK|hold_rising|fall_constraint S {} fall {stay 1}
GATE|CLK|hold_rising|rise_constraint K low rise -
GATE|CLK|setup_rising|fall_constraint K low rise -
GATE|CLK|setup_rising|rise_constraint S {} rise -
SCE|CLK|hold_rising|fall_constraint S {} fall {stay 1}
SCE|CLK|hold_rising|rise_constraint K low rise -
SCE|CLK|setup_rising|fall_constraint K low rise -
SCE|CLK|setup_rising|rise_constraint S {} rise -}

test gate-rules-2 {a spec rule that does not fit the edge is refused} -body {
    set arc [dict replace [arc GATE hold_rising] rule {rise_constraint K fall_constraint K}]
    message {::epcorner::plan::gate::search $spec $criteria $grids $arc fall_constraint - 0.3294 0.3294 3.3}
} -result {epcorner: GATE hold_rising fall_constraint: a clock gate judges this edge by rule S, the spec gives K}

test gate-rules-3 {the disabling hold's clock falls after the enable at the reference, and its window ends when the clock starts to fall} -body {
    set search [::epcorner::plan::gate::search $spec $criteria $grids [arc GATE hold_rising] fall_constraint - 2.5074 2.5074 6.6]
    set ramp [::epcorner::plan::ramp 2.5074]
    set clock [lindex [dict get $search sources CLK] 0 1]
    set enable [lindex [dict get $search sources GATE] 0 1]
    set enable_end [expr {[lindex $enable end 0] + [dict get $search reference]}]
    set clock_fall_start [lindex $clock end-1 0]
    list [expr {$enable_end < $clock_fall_start}] [expr {abs([dict get $search high to] - $clock_fall_start) < 1e-15}] \
        [expr {abs([lindex [dict get $search trigger] 0] - $clock_fall_start - $ramp / 2) < 1e-15}]
} -result {1 1 1}

# Return times in seconds as ps with three decimals
proc ps {args} {
    lmap time $args {format %.3f [expr {$time * 1e12}]}
}

# Return the points of a source's first branch as {time-in-ps coefficient}
proc points {source} {
    lmap point [lindex $source 0 1] {list [ps [lindex $point 0]] [lindex $point 1]}
}

# Work the enabling setup of GATE by hand at constraint slews 0.0966 ns (GATE) and 0.3294 ns (CLK)
# GATE ramp = 0.0966 / 0.6 = 0.161 ns; CLK ramp = 0.3294 / 0.6 = 0.549 ns; half their sum 0.355 ns
# The scan starts at -0.355 - 0.3 = -0.655 ns, so GATE is fixed at 0.2 (start) + 0.655 + 0.355 + 0.1 (gap) = 1.31 ns,
# its ramp from 1.2295 to 1.3905 ns; CLK moves with sv, its ramp from 1.0355 to 1.5845 ns at sv = 0
# settle = 0.4 + 0.25 * 0.549 + 12 * 0.001 = 0.54925 ns
# The end is 1.31 + 0.2745 + 0.54925 = 2.13375 ns plus sv, and no sooner than 1.31 + 0.0805 + 0.54925 = 1.93975 ns
test gate-times-1 {the enabling setup's edges, trigger and end, worked by hand} -body {
    set search [dict get $plan measurements search.GATE.CLK.setup_rising.rise_constraint.-.1.3]
    lassign [dict get $search end] base coefficient least
    list [points [dict get $search sources CLK]] [points [dict get $search sources GATE]] \
        [ps [lindex [dict get $search trigger] 0]] [lindex [dict get $search trigger] 1] [ps $base] $coefficient [ps $least]
} -result {{{0.000 0} {1035.500 1} {1584.500 1}} {{0.000 0} {1229.500 0} {1390.500 0}} 1310.000 1 2133.750 1 1939.750}

# Work the high CLK pulse by hand at pulse slew index 3 (0.174 ns)
# ramp = 0.174 / 0.6 = 0.29 ns; CLK rises at 0.2 (start) + 0.145 + 0.1 (gap) = 0.445 ns, its ramp from 0.3 to 0.59 ns,
# and falls sv later; the high window opens at the start of the rise, 0.3 ns, and lasts to the end
# settle = 0.4 + 0.25 * 0.29 + 12 * 0.001 = 0.4845 ns; the end is 0.445 + 0.145 + 0.4845 = 1.0745 ns plus sv
test gate-times-2 {the high pulse's window, edges, trigger and end, worked by hand} -body {
    set search [dict get $plan measurements search.CLK.CLK.min_pulse_width.rise_constraint.-.3.0]
    set high [dict get $search high]
    list [ps [dict get $high from]] [dict get $high to] [dict get $high stay] [points [dict get $search sources CLK]] \
        [ps [lindex [dict get $search trigger] 0]] [lindex [dict get $search trigger] 1] [ps [lindex [dict get $search end] 0]]
} -result {300.000 end 0 {{0.000 0} {300.000 0} {590.000 0} {300.000 1} {590.000 1}} 445.000 1 1074.500}

test gate-capacitance-1 {while one input moves the others hold the levels its state names} -body {
    set out {}
    foreach pin {CLK GATE SCE} state {e1t0 c1t1 c0e1} {
        set measurement [dict get $plan measurements cap.$pin.$state.1]
        set levels {}
        dict for {name source} [dict get $measurement sources] {
            if {$name eq $pin} continue
            set values [lsort -unique -real [lmap point [lindex $source 0 1] {lindex $point 2}]]
            lappend levels $name $values
        }
        lappend out $pin $levels
    }
    set out
} -result {CLK {GATE 1.2 SCE 0.0} GATE {CLK {0.0 1.2} SCE 1.2} SCE {CLK 0.0 GATE 1.2}}

test gate-liberty-1 {clock-gating attribute and statetable} -body {
    set expected [join [lrange [split [string trimright [case gate/statetable.lib] \n] \n] 1 end] \n]
    expr {[join [::epcorner::plan::gate::liberty_group $spec {}] \n] eq $expected}
} -result 1

test gate-liberty-2 {internal pin and the clock-gating attributes of each pin} -body {
    set out [::epcorner::plan::gate::internal_pins $spec]
    foreach {pin direction} {GCLK output CLK input GATE input SCE input} {
        lappend out "$pin:" {*}[::epcorner::plan::gate::pin_lines $spec $pin $direction]
    }
    join $out \n
} -result {    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
GCLK:
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
CLK:
      clock : true;
      clock_gate_clock_pin : true;
GATE:
      clock_gate_enable_pin : true;
SCE:
      clock_gate_test_pin : true;}

test gate-statetable-1 {a row with too few input codes fails before any simulation} -body {
    set garbled [::epcorner::spec::cells [file join $cases gate cells_statetable.tcl]]
    message {::epcorner::plan::build sg13g2_slgcp_1 [dict get $garbled cells sg13g2_slgcp_1] $criteria $grids}
} -result {epcorner: statetable row 3 of int_GATE has 2 input codes for 3 inputs: L H : - : H}

test gate-statetable-2 {a row without its state column fails} -body {
    message {::epcorner::plan::gate::statetable [garbled 0 {L L L : L}]}
} -result {epcorner: statetable row 1 of int_GATE is not 'inputs : state : next': L L L : L}

test gate-statetable-3 {an unknown code fails} -body {
    message {::epcorner::plan::gate::liberty_group [garbled 4 {H - - : - : Q}] {}}
} -result {epcorner: statetable row 5 of int_GATE has a bad state or next state: H - - : - : Q}

test gate-statetable-4 {inputs that are not the cell's pins fail} -body {
    set table [dict replace [dict get $spec statetable] inputs {CLK GATE SCD}]
    message {::epcorner::plan::gate::statetable [dict replace $spec statetable $table]}
} -result {epcorner: statetable of int_GATE names inputs {CLK GATE SCD}, the cell has {CLK GATE SCE}}

test gate-deck-1 {only the high-window searches use the new measure, and flop decks keep theirs} -body {
    set flop [dict get $cells cells sg13g2_dfrbp_1]
    set flop_arc [lsearch -inline -glob [dict get $flop arcs] {pin D related CLK type setup_rising *}]
    set flop_search [::epcorner::plan::Search $flop $criteria $grids $flop_arc rise_constraint - 3 3]
    set out {}
    foreach {name measurement} [list \
        hold [dict get $plan measurements search.GATE.CLK.hold_rising.fall_constraint.-.3.3] \
        setup [dict get $plan measurements search.GATE.CLK.setup_rising.rise_constraint.-.3.3] \
        pulse [dict get $plan measurements search.CLK.CLK.min_pulse_width.rise_constraint.-.3.0] \
        flop $flop_search] {
        set text [lindex [::epcorner::deck::Evaluation $measurement $criteria 0] 1]
        lappend out $name [regexp {let stay = (\d)} $text -> stay] [expr {[info exists stay] ? $stay : "-"}]
        unset -nocomplain stay
    }
    set out
} -result {hold 1 1 setup 0 - pulse 1 0 flop 0 -}

test gate-extremes-1 {the highest sample is found whichever comes first} -body {
    list [::epcorner::plan::gate::Highest {1 2 3 4} {0.2 1.19 1.0 1.15} 0 10] \
        [::epcorner::plan::gate::Highest {1 2 3 4} {0.2 1.0 1.15 1.19} 0 10]
} -result {{1.19 2} {1.19 4}}

test gate-extremes-2 {a first peak ends at a fall past the drop, and the lowest level after it is kept} -body {
    list [::epcorner::plan::gate::FirstPeak {1 2 3 4 5} {-0.02 0.95 0.72 0.9 1.2} 0 10 0.01 0.6] \
        [::epcorner::plan::gate::FirstPeak {1 2 3 4 5} {-0.02 0.95 0.945 0.9 1.2} 0 10 0.01 0.6] \
        [::epcorner::plan::gate::FirstPeak {1 2 3 4 5} {-0.02 0.7 0.95 0.945 1.2} 0 10 0.01 0.6]
} -result {{0.95 2 0.72 3} {0.95 2 0.9 4} {1.2 5 1.2 5}}

test gate-extremes-3 {a runt below half the supply peaks at its highest sample} -body {
    ::epcorner::plan::gate::FirstPeak {1 2 3 4} {-0.02 0.3 0.1 0.2} 0 10 0.01 0.6
} -result {0.3 2 0.1 3}

test gate-extremes-4 {a garbled sample or an empty window fails} -body {
    list [message {::epcorner::plan::gate::Highest {1 2} {0.2 x} 0 10}] \
        [message {::epcorner::plan::gate::FirstPeak {1 2} {0.2 0.5} 5 10 0.01 0.6}]
} -result {{epcorner: sampled level is not a number: 'x'} {epcorner: no samples between 5 and 10}}

test gate-holds-1 {the holds report fails without the reference run of the disabling edge} -body {
    set row [dict create cell $cell table rise_constraint label written sv -1e-10 search {trigger {1e-9 0}} \
        times {1e-9 2e-9} trace {0.0 0.001} switched 0 figure -0.1]
    message {::epcorner::plan::gate::HoldsReport [list $row] $criteria 0.3294 2e-12}
} -result {epcorner: gate holds: no reference run of the disabling edge}

# Rule tests on a GCLK trace driven through the stand-in netlist
# The hold search of the disabling edge is probed with SCE, which GCLK copies, set to
# a pulse that rises with CLK, may dip in its high window, and falls after CLK falls.
set hold [::epcorner::plan::SearchAt $spec $criteria $grids [arc GATE hold_rising] fall_constraint - 0.3294 0.3294 3.3]
set clock [lindex [dict get $hold sources CLK] 0 1]
set rise [lindex $clock 2 0]
set fall [expr {[lindex $clock end-1 0] + [::epcorner::plan::ramp 0.3294] / 2}]

# Return a probe whose GCLK trace dips by depth (V) in the middle of the window
# With early set, the pulse ends before CLK starts to fall.
# With late set, the rise starts that much later; with separation set, the probe runs
# there instead of at 1 ns.
proc trace {label depth {early 0} {late 0} {separation 1e-9}} {
    set edge 50e-12
    set middle [expr {($::rise + $::fall) / 2}]
    set end [expr {$early ? $middle + 0.5e-9 : $::fall + 40e-12}]
    set start [expr {$::rise + $late}]
    set points [list {0 0 0 0} [list $start 0 0 0] [list [expr {$start + $edge}] 0 $::vdd 0] \
        [list [expr {$middle - $edge}] 0 $::vdd 0] [list $middle 0 [expr {$::vdd - $depth}] 0] \
        [list [expr {$middle + $edge}] 0 $::vdd 0] [list [expr {$end - $edge}] 0 $::vdd 0] [list [expr {$end + $edge}] 0 0.0 0]]
    set probe [dict replace $::hold kind probe separation $separation id "trace.$label"]
    dict set probe sources SCE [list [list always $points]]
    return $probe
}

set band [expr {[dict get $criteria keep_band] * $vdd}]
# The rise limit is taken from the reference, which must run first: its rise reaches
# the supply less half the band 95 % into the 50 ps ramp after the window opens.
set opened [expr {$rise - [dict get $hold high from] + 0.95 * 50e-12}]
set probes [list [trace reference 0 0 0 [dict get $hold reference]] \
    [trace clean 0] [trace inside [expr {0.98 * $band}]] [trace outside [expr {1.02 * $band}]] \
    [trace cut 0 1] [trace slow 0 0 [expr {0.09 * $opened}]] [trace slower 0 0 [expr {0.11 * $opened}]]]
puts "gate: judging seven GCLK traces in ngspice, the reference first"
set netlist [case gate/trace.sp]
set traced [dict get [::epcorner::stages::Sessions [list [list trace [file join $build trace] $cell $probes $netlist]] $criteria 1] trace results]

# Return {status switched delay-in-ps} of one probed trace
proc traced {label} {
    set record [dict get $::traced trace.$label]
    if {[dict get $record status] ne "ok"} {return [list fail [dict get $record reason]]}
    lassign [dict get $record values probe] switched delay
    return [list ok $switched [format %.1f [expr {$delay * 1e12}]]]
}

test gate-rule-1 {a clean pulse is timed from the clock's fall to its own} -body {
    traced clean
} -result {ok 1 40.0}

test gate-rule-2 {a dip a little less than the keep band passes with the same timing} -body {
    traced inside
} -result {ok 1 40.0}

test gate-rule-3 {a dip a little more than the keep band fails} -body {
    traced outside
} -result {ok 0 0.0}

test gate-rule-4 {a pulse cut before the clock falls fails without an ngspice error} -body {
    traced cut
} -result {ok 0 0.0}

test gate-rule-5 {a rise that ends a little less than the pushout late passes} -body {
    traced slow
} -result {ok 1 40.0}

test gate-rule-6 {a rise that ends a little more than the pushout late fails} -body {
    traced slower
} -result {ok 0 0.0}

# The real cell at the middle point: search, then probe the answer and just short of it
set pulse [::epcorner::plan::Search $spec $criteria $grids [arc CLK min_pulse_width] rise_constraint - 3 0]
set hold [::epcorner::plan::Search $spec $criteria $grids [arc GATE hold_rising] fall_constraint - 3 3]
puts "gate: searching the disabling hold and the high pulse of $cell"
set found [dict get [::epcorner::stages::Sessions [list [list search [file join $build search] $cell [list $hold $pulse]]] $criteria 1] search results]
set short [expr {2 * [dict get $criteria resolution]}]
set probes {}
foreach search [list $hold $pulse] {
    set answer [lindex [dict get $found [dict get $search id] values value] 0]
    puts "gate: [dict get $search id] [format %.2f [expr {$answer * 1e12}]] ps"
    foreach {label sv} [list reference [dict get $search reference] at $answer short [expr {$answer - $short}]] {
        lappend probes [dict replace $search kind probe separation $sv id "[dict get $search id].$label"]
    }
}
puts "gate: probing both answers"
set probed [dict get [::epcorner::stages::Sessions [list [list probe [file join $build probe] $cell $probes]] $criteria 1] probe results]

# Return 1 when a probe passes rule S against its reference
proc passes {search label} {
    lassign [dict get $::probed "[dict get $search id].reference" values probe] - reference
    lassign [dict get $::probed "[dict get $search id].$label" values probe] switched delay
    expr {$switched == 1 && $delay <= (1 + [dict get $::criteria pushout]) * $reference}
}

test gate-sim-1 {the disabling hold passes at its answer and fails just short of it} -body {
    list [passes $hold at] [passes $hold short]
} -result {1 0}

test gate-sim-2 {the high clock pulse passes at its answer and fails just short of it} -body {
    list [passes $pulse at] [passes $pulse short]
} -result {1 0}

file delete -force $build
cleanupTests
