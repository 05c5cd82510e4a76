# Plan and waveform tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dfrbp_1]
set grids [::epcorner::plan::grids $criteria]

puts "plan: planning sg13g2_dfrbp_1"
set plan [::epcorner::plan::build sg13g2_dfrbp_1 $spec $criteria $grids]

# Return the PWL times of one branch at separation sv
proc times {points sv} {
    lmap point $points {expr {[lindex $point 0] + [lindex $point 1] * $sv}}
}

# Return the measurements whose waveforms do not move forward in time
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

test grids-1 {constraint axes gain the three first-interval points, the pulse axis also the spec's point} -body {
    list [dict get $grids constraint] [dict get $grids pulse]
} -result {{0.0186 0.0966 0.174 0.3294 0.51636 1.263 2.5074} {0.0186 0.0576 0.0966 0.174 0.3294 0.51636 1.263 2.5074}}

test grids-2 {the load axis is the kit's with the spec's added point} -body {
    dict get $grids loads
} -result {0.001 0.0066 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}

# The rising hold of D has 8 by 8 points (1.8852 ns added), the other constraint tables 7 by 7.
# The clear and preset arcs are simulated in their four states at all 63 delay points.
test plan-1 {measurement counts of one flop} -body {
    set kinds {}
    dict for {id measurement} [dict get $plan measurements] {dict incr kinds [dict get $measurement kind]}
    lsort -stride 2 $kinds
} -result {capacitance 84 delay 630 search 373}

test plan-1b {a multi-state constraint table is searched in every state at every point} -body {
    set clock [dict get $plan entries CLK|CLK|min_pulse_width|rise_constraint 3,0]
    set clear [dict get $plan entries RESET_B|RESET_B|min_pulse_width|fall_constraint 0,0]
    list [llength $clock] [llength $clear] [dict get $plan tables CLK|CLK|min_pulse_width|rise_constraint state]
} -result {4 8 {x1 x0}}

test plan-2 {every table entry names a planned measurement} -body {
    set missing 0
    dict for {key entries} [dict get $plan entries] {
        dict for {point entry} $entries {
            foreach {id field} $entry {
                if {![dict exists $plan measurements $id]} {incr missing}
            }
        }
    }
    set missing
} -result 0

test plan-3 {waveforms move forward in time over each search's range} -body {
    set bad {}
    dict for {id measurement} [dict get $plan measurements] {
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

test plan-4 {a narrow pulse is a triangle whose 50 % width is the separation} -body {
    set measurement [dict get $plan measurements search.CLK.CLK.min_pulse_width.rise_constraint.x1.0.0]
    set branch [lindex [dict get $measurement sources CLK] 1]
    lassign $branch condition points
    set sv 0.01e-9
    set tail [lrange $points end-3 end]
    lassign [lindex $tail 0] start -> base
    lassign [lindex $tail 1] peak_time peak_coefficient peak peak_slope
    lassign [lindex $tail 3] end end_coefficient
    set peak_time [expr {$peak_time + $peak_coefficient * $sv}]
    set level [expr {$peak + $peak_slope * $sv}]
    set end [expr {$end + $end_coefficient * $sv}]
    # Hand calculation: 50 % crossings on the two straight edges
    set rise50 [expr {$start + ($peak_time - $start) * 0.6 / $level}]
    set fall50 [expr {$peak_time + ($end - $peak_time) * (1 - 0.6 / $level)}]
    list $condition [format %.4f [expr {($fall50 - $rise50) * 1e12}]]
} -result {{lt 3.1002e-11} 10.0000}

test plan-5 {a point is predicted from a plane, then along a row or column, then from a lone neighbour} -body {
    set axis {0.1 0.2 0.4 0.8}
    list [::epcorner::plan::predictors $axis $axis 0 0] \
        [::epcorner::plan::predictors $axis $axis 0 1] \
        [::epcorner::plan::predictors $axis $axis 1 0] \
        [::epcorner::plan::predictors $axis $axis 2 3] \
        [::epcorner::plan::predictors $axis {} 3 0]
} -result [list {} {{far {{0 0 1}}}} {{far {{0 0 1}}}} \
    {{near {{2 2 1} {1 3 1} {1 2 -1}}} {near {{2 2 3.0} {2 1 -2.0}} {{2 2 2.0} {2 1 -2.0}}} {near {{1 3 3.0} {0 3 -2.0}} {{1 3 2.0} {0 3 -2.0}}} {far {{2 2 1}}} {far {{1 3 1}}}} \
    {{near {{2 0 3.0} {1 0 -2.0}} {{2 0 2.0} {1 0 -2.0}}} {far {{2 0 1}}}}]

test plan-6 {searches of one table and state share a chain, and a reference for each trigger ramp} -body {
    set a [dict get $plan measurements search.D.CLK.setup_rising.rise_constraint.-.0.3]
    set b [dict get $plan measurements search.D.CLK.setup_rising.rise_constraint.-.4.3]
    set c [dict get $plan measurements search.D.CLK.setup_rising.rise_constraint.-.4.5]
    list [expr {[dict get $a chain_key] eq [dict get $c chain_key]}] \
        [expr {[dict get $a reference_key] eq [dict get $b reference_key]}] \
        [expr {[dict get $a reference_key] eq [dict get $c reference_key]}] [dict get $c point]
} -result {1 1 0 {4 5}}

test states-1 {legal side states of each arc} -body {
    lmap arc [dict get $spec arcs] {::epcorner::plan::states $spec $arc}
} -result {- - {c0d0 c0d1 c1d0 c1d1} {c0d0 c0d1 c1d0 c1d1} - - - - {x1 x0} {c0d0 c0d1 c1d0 c1d1}}

test build-1 {a multi-state delay table holds one pair a legal state at every point, in state order} -body {
    set key Q|RESET_B|clear|cell_fall
    set wrong 0
    dict for {point pairs} [dict get $plan entries $key] {
        set expected {}
        foreach state {c0d0 c0d1 c1d0 c1d1} {lappend expected delay.Q.clear.$state.[string map {, .} $point] e1.delay}
        if {$pairs ne $expected} {incr wrong}
    }
    list [dict size [dict get $plan entries $key]] $wrong [dict get $plan entries $key 3,4] [dict get $plan tables $key state]
} -result {63 0 {delay.Q.clear.c0d0.3.4 e1.delay delay.Q.clear.c0d1.3.4 e1.delay delay.Q.clear.c1d0.3.4 e1.delay delay.Q.clear.c1d1.3.4 e1.delay} {c0d0 c0d1 c1d0 c1d1}}

test build-2 {a single-state table holds one pair at every point} -body {
    set key Q|CLK|rising_edge|cell_fall
    set sizes [lsort -unique [lmap {point pairs} [dict get $plan entries $key] {llength $pairs}]]
    list [dict size [dict get $plan entries $key]] $sizes [dict get $plan entries $key 6,8] [dict get $plan tables $key state]
} -result {63 2 {delay.Q.clock.-.6.8 e2.delay} -}

test build-3 {the preset arc of a flop with clear and preset is built in its four preset states} -body {
    set both [dict get $cells cells sg13g2_sdfbbp_1]
    set built [::epcorner::plan::build sg13g2_sdfbbp_1 $both $criteria $grids]
    list [dict get $built tables Q|SET_B|preset|cell_rise state] [dict get $built entries Q|SET_B|preset|cell_rise 0,0]
} -result {{preset.c0d0 preset.c0d1 preset.c1d0 preset.c1d1} {delay.Q.preset.c0d0.0.0 e1.delay delay.Q.preset.c0d1.0.0 e1.delay delay.Q.preset.c1d0.0.0 e1.delay delay.Q.preset.c1d1.0.0 e1.delay}}

test settle-1 {settling grows with ramp and load} -body {
    set small [::epcorner::plan::settle $criteria 0 0.001]
    set large [::epcorner::plan::settle $criteria 4e-9 0.3]
    expr {$large > $small + 3e-9}
} -result 1

test delay-1 {clock, clear and preset arcs are delay arcs, constraints and pulse widths are not} -body {
    lmap type {rising_edge clear preset setup_rising hold_rising recovery_rising removal_rising min_pulse_width} {
        ::epcorner::plan::is_delay $type
    }
} -result {1 1 1 0 0 0 0 0}

test delay-2 {an unknown arc type fails} -body {
    message {::epcorner::plan::is_delay sideways_edge}
} -result {epcorner: unknown arc type: sideways_edge}

test axis-1 {an arc's added slew joins its table's axis, and searches take their slews from it} -body {
    set arc {pin D related CLK type setup_rising rule S tables {rise_constraint fall_constraint} added_slews {fall_constraint {1.8852}}}
    set rise [::epcorner::plan::constraint_axis $grids $arc rise_constraint]
    set fall [::epcorner::plan::constraint_axis $grids $arc fall_constraint]
    set search [::epcorner::plan::Search $spec $criteria $grids $arc fall_constraint - 6 7]
    list [llength $rise] [lrange $fall end-2 end] [dict get $search id] [format %.4g [dict get $search trigger_ramp]]
} -result {7 {1.263 1.8852 2.5074} search.D.CLK.setup_rising.fall_constraint.-.6.7 4.179e-09}

test axis-2 {an added slew outside the axis or on one of its points fails} -body {
    list [message {::epcorner::plan::constraint_axis $grids {pin D related CLK type setup_rising added_slews {2.6}} rise_constraint}] \
        [message {::epcorner::plan::constraint_axis $grids {pin D related CLK type setup_rising added_slews {1.263}} rise_constraint}]
} -result {{epcorner: D setup_rising: added slew '2.6' is not inside the axis 0.0186 to 2.5074 ns} {epcorner: D setup_rising: added slew 1.263 is already a point of the axis}}

test axis-3 {the extended table gets a template of its own, named by its added slew} -body {
    set arc {pin D related CLK type setup_rising rule S tables {rise_constraint} added_slews {1.8852}}
    set axis [::epcorner::plan::constraint_axis $grids $arc rise_constraint]
    ::epcorner::liberty::AxisTemplate $grids $axis
} -result CONSTRAINT_8x8_1p8852

cleanupTests
