# Statistical corner tests

source [file join [file dirname [info script]] setup.tcl]
lassign [load_spec] criteria cells

set flop sg13g2_dfrbp_1
set rise Q|CLK|rising_edge|cell_rise
set expected [dict create $flop [dict create arcs [list $rise] transistors {XN11 XP11 XN10}]]

# Read one vector case against the arc's three transistors
proc vectors {name} {
    return [message [list ::epcorner::corners::read_vectors [file join $::cases corners $name] $::expected]]
}

# Round the shifts of a vector to the printed digits, in mV
proc millivolts {vector} {
    set result {}
    dict for {name value} $vector {lappend result $name [format %.6g [expr {$value * 1000}]]}
    return $result
}

# Vectors
test corners-direction-1 {a sign word gives its direction; +=, and a slope inside the noise, the positive one} -body {
    lmap sign {+ - += noise} {::epcorner::corners::direction $sign}
} -result {1 -1 1 1}

test corners-direction-2 {a garbled sign fails} -body {
    message {::epcorner::corners::direction =}
} -result {epcorner: sensitivity sign '=' is none of +, -, += and noise}

# Turn sensitivity rows of one point into slopes at point 3,4 with a floor: key -> point -> transistor -> entry
proc point_entries {rows floor} {
    set result {}
    foreach row $rows {
        dict set result [dict get $row arc] 3,4 [dict get $row transistor] [dict create \
            value [expr {[dict get $row slope] * [dict get $row sigma]}] floor $floor source grid measure 0]
    }
    return $result
}

# Return the sigma of each transistor of the rows, in mV
proc row_sigmas {rows} {
    set result {}
    foreach row $rows {dict set result [dict get $row transistor] [dict get $row sigma]}
    return $result
}

test corners-vector-1 {the slow vector of one arc, recomputed from a small slopes file, matches the hand figures exactly} -body {
    set rows [::epcorner::sensitivity::read_csv [file join $::cases corners slopes.csv] $::expected]
    set written [file join [temporaryDirectory] slow_vectors.csv]
    ::epcorner::corners::write_vectors $written [::epcorner::corners::vectors [point_entries $rows 0.0] [row_sigmas $rows] 3 stat3_slow $::flop]
    list [millivolts [dict get [::epcorner::corners::read_vectors $written $::expected] $::flop $::rise 3,4]] \
        [string equal [::epcorner::slurp $written] [case corners/vectors_good.csv]]
} -result {{XN11 12.6 XP11 -9.3 XN10 7.5} 1}

test corners-vector-2 {the fast vector is the slow one turned round} -body {
    set rows [::epcorner::sensitivity::read_csv [file join $::cases corners slopes.csv] $::expected]
    lmap row [::epcorner::corners::vectors [point_entries $rows 0.0] [row_sigmas $rows] 3 stat3_fast $::flop] {format %.6g [lindex $row 6]}
} -result {-12.6 9.3 -7.5}

test corners-vector-3 {n below zero fails} -body {
    message {::epcorner::corners::vectors {} {} -3 stat3_slow $::flop}
} -result {epcorner: corner n must be above zero: '-3'}

test corners-vector-4 {an unknown corner fails} -body {
    message {::epcorner::corners::vectors {} {} 3 stat3_typical $::flop}
} -result {epcorner: no statistical corner stat3_typical (known: stat3_slow, stat3_fast)}

test corners-vector-5 {a slope inside the noise floor takes the positive direction and leaves the linear sum} -body {
    # XP11 moves the arc -1.24e-3 ns; with a floor of 1.3e-3 ns it is noise, with 1.2e-3 ns it counts.
    # XN11 (6.3e-4 ns) and XN10 (0) lie inside both floors.
    set rows [::epcorner::sensitivity::read_csv [file join $::cases corners slopes.csv] $::expected]
    set result {}
    foreach floor {0.0013 0.0012} {
        set slopes [point_entries $rows $floor]
        set signs [lmap row [::epcorner::corners::vectors $slopes [row_sigmas $rows] 3 stat3_slow $::flop] {lindex $row 5}]
        lappend result $signs [format %.6g [dict get [::epcorner::corners::linear $slopes] $::rise 3,4]]
    }
    set result
} -result {{noise noise noise} 0 {noise - noise} 0.00124}

test corners-read-1 {a vector file with a missing transistor fails} -body {
    vectors vectors_missing.csv
} -match glob -result {epcorner: */vectors_missing.csv: sg13g2_dfrbp_1 Q|CLK|rising_edge|cell_rise has no shift for transistor XN10 at (3,4)}

test corners-read-2 {a garbled shift fails} -body {
    vectors vectors_garbled.csv
} -match glob -result {epcorner: */vectors_garbled.csv line 3: shift is not a number: '-9.3mV'}

test corners-read-3 {a repeated transistor fails} -body {
    vectors vectors_repeated.csv
} -match glob -result {epcorner: */vectors_repeated.csv line 5: repeats transistor XN10 of sg13g2_dfrbp_1 Q|CLK|rising_edge|cell_rise at (3,4)}

test corners-read-4 {a wrong header fails} -body {
    vectors vectors_header.csv
} -match glob -result {epcorner: */vectors_header.csv line 1: header is *}

test corners-read-5 {a missing file fails} -body {
    vectors no_such_file.csv
} -match glob -result {epcorner: vector file */no_such_file.csv is missing or unreadable}

# Ordering
test corners-ordering-1 {equal printed values pass with a margin of zero} -body {
    set order [::epcorner::corners::ordering {{0.100001 0.2}} {{0.100004 0.21}} {{0.099996 0.19}}]
    list [dict get $order margin] [dict get $order slow] [dict get $order fast]
} -result {0.0 {} {}}

test corners-ordering-2 {a slow value one printed digit below nominal fails} -body {
    set order [::epcorner::corners::ordering {{0.10000 0.2}} {{0.09999 0.21}} {{0.09 0.19}}]
    list [dict get $order slow] [dict get $order fast]
} -result {{{0 0 0.1 0.09999}} {}}

test corners-ordering-3 {a fast value one printed digit above nominal fails} -body {
    set order [::epcorner::corners::ordering {{0.1 0.2}} {{0.11 0.21}} {{0.09 0.20001}}]
    list [dict get $order slow] [dict get $order fast]
} -result {{} {{0 1 0.2 0.20001}}}

test corners-ordering-4 {the least margin is found whichever point holds it} -body {
    set first [::epcorner::corners::ordering {{0.1 0.2}} {{0.101 0.25}} {{0.05 0.15}}]
    set second [::epcorner::corners::ordering {{0.1 0.2}} {{0.15 0.25}} {{0.05 0.198}}]
    list [format %.5f [dict get $first margin]] [format %.5f [dict get $second margin]]
} -result {0.00100 0.00200}

test corners-ordering-5 {a non-numeric value fails} -body {
    message {::epcorner::corners::ordering {{0.1 0.2}} {{0.11 x}} {{0.09 0.19}}}
} -result {epcorner: ordering: slow value (0, 1) is not a number: 'x'}

test corners-ordering-6 {a table with a missing row fails} -body {
    message {::epcorner::corners::ordering {{0.1} {0.2}} {{0.11}} {{0.09} {0.19}}}
} -result {epcorner: ordering: the tables have 2, 1 and 2 rows}

test corners-ordering-7 {a row with a missing value fails} -body {
    message {::epcorner::corners::ordering {{0.1 0.2}} {{0.11 0.21}} {{0.09}}}
} -result {epcorner: ordering: row 0 has 2 nominal, 2 slow and 1 fast values}

# Implied sigma
test corners-implied-1 {an implied sigma at the bound passes, just past it fails} -body {
    # Linear 10 ps, share 0.5: the bound is 5 ps, so 15 ps passes and 15.003 ps fails
    set inside [::epcorner::corners::implied 0.2 [expr {0.2 + 3 * 0.015}] 3 0.010 1 0.5 0.2]
    set past [::epcorner::corners::implied 0.2 [expr {0.2 + 3 * 0.015003}] 3 0.010 1 0.5 0.2]
    list [dict get $inside pass] [dict get $past pass] [format %.4f [dict get $inside ratio]]
} -result {1 0 1.5000}

test corners-implied-2 {the fast side counts its distance below nominal} -body {
    set result [::epcorner::corners::implied 0.2 [expr {0.2 - 3 * 0.009}] 3 0.010 -1 0.5 0.2]
    list [format %.4f [dict get $result sigma]] [dict get $result pass]
} -result {0.0090 1}

test corners-implied-3 {a distance that n multiplies instead of dividing fails} -body {
    # A corner 3 sigma out read as 9 sigma is a ratio of 9
    set result [::epcorner::corners::implied 0.2 [expr {0.2 + 0.030}] [expr {1.0 / 3}] 0.010 1 0.5 0.2]
    list [format %.1f [dict get $result ratio]] [dict get $result pass]
} -result {9.0 0}

test corners-implied-4 {a small arc passes within the floor, and just past it fails} -body {
    set inside [::epcorner::corners::implied 0.2 [expr {0.2 + 3 * 0.0002}] 3 0.0 1 0.5 0.2]
    set past [::epcorner::corners::implied 0.2 [expr {0.2 + 3 * 0.000201}] 3 0.0 1 0.5 0.2]
    list [dict get $inside pass] [dict get $past pass] [dict get $inside ratio]
} -result {1 0 {}}

test corners-implied-5 {a corner on the wrong side fails} -body {
    dict get [::epcorner::corners::implied 0.2 0.19 3 0.003 1 0.5 0.2] pass
} -result 0

test corners-implied-6 {a non-numeric value fails} -body {
    message {::epcorner::corners::implied 0.2 n/a 3 0.01 1 0.5 0.2}
} -result {epcorner: implied sigma: value is not a number: 'n/a'}

# Search order
test corners-order-1 {a 3 by 3 table runs from its middle outward} -body {
    ::epcorner::corners::order 3 3
} -result {{1 1} {1 0} {0 1} {2 1} {1 2} {0 0} {2 0} {0 2} {2 2}}

test corners-order-2 {a one-axis table runs from its middle outward} -body {
    ::epcorner::corners::order 4 0
} -result {{2 0} {1 0} {3 0} {0 0}}

test corners-carried-1 {a far point takes the plane, then the carried steps, then one neighbour} -body {
    ::epcorner::corners::carried {1 2 4 8 16} {1 2 3 4 5} 4 1 2 2
} -result {{{3 1 1} {4 2 1} {3 2 -1}} {{3 1 3.0} {2 1 -2.0}} {{3 1 1}} {{4 2 1}}}

test corners-carried-2 {a point beside the reference takes that one neighbour} -body {
    ::epcorner::corners::carried {1 2 3} {1 2 3} 1 0 1 1
} -result {{{1 1 1}}}

# Session
# A made-up plan of one 3 by 3 setup table and one 3 by 3 delay table. The setup
# answers are 10 + i + j ps and the delays 100 + i + j ps.
proc made_up_plan {} {
    set setup D|CLK|setup_rising|rise_constraint
    set plan [dict create cell $::flop clear_preset {} tables [dict create \
        $setup [dict create index1 {0.1 0.2 0.4} index2 {0.1 0.2 0.4} state s arc {type setup_rising}] \
        $::rise [dict create index1 {0.1 0.2 0.4} index2 {0.01 0.02 0.04} state - arc {type rising_edge}]]]
    set results {}
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            dict set plan entries $setup $i,$j [list search.$i.$j value]
            dict set plan measurements search.$i.$j [dict create kind search id search.$i.$j reference_key r$i]
            dict set results search.$i.$j [dict create status ok values [list value [list [expr {(10 + $i + $j) * 1e-12}] 0]] transients 5]
            dict set plan entries $::rise $i,$j [list delay.$i.$j e1.delay]
            dict set plan measurements delay.$i.$j [dict create kind delay id delay.$i.$j \
                events [list [dict create name e1 direction rise]]]
            dict set results delay.$i.$j [dict create status ok values [list e1 [list [expr {(100 + $i + $j) * 1e-12}] 1e-11 1.2]] transients 1]
        }
    }
    return [list $plan $results]
}

# Give every point of a 3 by 3 table the same value: "I,J" -> value
proc every_point {value} {
    set result {}
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {dict set result $i,$j $value}
    }
    return $result
}

proc made_up_session {corner} {
    lassign [made_up_plan] plan results
    set vectors [dict create D|CLK|setup_rising|rise_constraint [every_point {XN11 0.0126}] $::rise [every_point {XN11 -0.0126}]]
    set linear [dict create D|CLK|setup_rising|rise_constraint [every_point 0.004] $::rise [every_point 0.002]]
    return [::epcorner::corners::session $plan $results $::criteria $vectors $linear $corner]
}

test corners-session-1 {each table opens with its own vector, set once while its points share it, and a delay is run again for each table} -body {
    set built [made_up_session stat3_slow]
    set shifts [lmap measurement [dict get $built measurements] {
        if {[dict get $measurement kind] ne "shift"} continue
        list [dict get $measurement id] [dict get $measurement vector]
    }]
    list $shifts [llength [dict get $built measurements]] [dict get $built plan entries $::rise 2,2]
} -result {{{shift.1.1_1 {XN11 0.0126}} {shift.2.1_1 {XN11 -0.0126}}} 20 {delay.2.2@2 e1.delay}}

test corners-session-2 {the reference search starts from nominal moved by n times the linear sum} -body {
    set built [made_up_session stat3_slow]
    set first [lindex [dict get $built measurements] 1]
    list [dict get $first id] [format %.4g [dict get $first prediction]] [format %.4g [dict get $first margin]] \
        [dict get $first carry predictors]
} -result {search.1.1@1 2.4e-11 3e-12 {}}

test corners-session-3 {the fast corner moves the other way} -body {
    set built [made_up_session stat3_fast]
    format %.4g [dict get [lindex [dict get $built measurements] 1] prediction]
} -result 0

test corners-session-4 {a far point carries the deviations of the points nearer the reference} -body {
    set built [made_up_session stat3_slow]
    foreach measurement [dict get $built measurements] {
        if {[dict get $measurement id] eq "search.0.0@1"} {set corner $measurement}
    }
    lmap predictor [dict get $corner carry predictors] {
        lmap term $predictor {lassign $term name nominal coefficient; list $name [format %.4g $nominal] $coefficient}
    }
} -result {{{1_1_0 1.1e-11 1} {1_0_1 1.1e-11 1} {1_1_1 1.2e-11 -1}} {{1_1_0 1.1e-11 1}} {{1_0_1 1.1e-11 1}}}

test corners-session-5 {a table without a vector fails} -body {
    lassign [made_up_plan] plan results
    message {::epcorner::corners::session $plan $results $::criteria [dict create $::rise {}] {} stat3_slow}
} -result {epcorner: no D|CLK|setup_rising|rise_constraint vector for the corner}

test corners-session-6 {points keep a few grid points of each table} -body {
    lassign [made_up_plan] plan results
    set built [::epcorner::corners::session $plan $results $::criteria \
        [dict create D|CLK|setup_rising|rise_constraint [every_point {}] $::rise [every_point {}]] \
        [dict create D|CLK|setup_rising|rise_constraint [every_point 0.004] $::rise [every_point 0.002]] stat3_slow {} {1,1 2,2}]
    lmap measurement [dict get $built measurements] {dict get $measurement id}
} -result {shift.1.1_1 search.1.1@1 search.2.2@1 shift.2.1_1 delay.1.1@2 delay.2.2@2}

test corners-session-8 {a point with its own vector gets its own shift, its own prediction and its own rule-S reference} -body {
    lassign [made_up_plan] plan results
    set setup D|CLK|setup_rising|rise_constraint
    set vectors [dict create $setup [dict merge [every_point {XN11 0.0126}] {1,2 {XN11 -0.0126}}] $::rise [every_point {}]]
    set linear [dict create $setup [dict merge [every_point 0.004] {1,2 0.001}] $::rise [every_point 0.002]]
    dict set plan measurements search.1.1 reference_key r
    dict set plan measurements search.1.2 reference_key r
    dict set plan measurements search.1.0 reference_key r
    set built [::epcorner::corners::session $plan $results $::criteria $vectors $linear stat3_slow {} {1,1 1,2 1,0}]
    lmap measurement [lrange [dict get $built measurements] 0 5] {
        set id [dict get $measurement id]
        if {[dict get $measurement kind] eq "shift"} {list $id [dict get $measurement vector]} else {
            list $id [dict get $measurement reference_key] [format %.4g [dict get $measurement prediction]]
        }
    }
} -result {{shift.1.1_1 {XN11 0.0126}} {search.1.1@1 r|v0 2.4e-11} {search.1.0@1 r|v0 2.3e-11} {shift.1.1_2 {XN11 -0.0126}} {search.1.2@1 r|v1 1.6e-11} {shift.2.1_1 {}}}

test corners-session-7 {the reference search margin is a share of the move on either side} -body {
    # Take a quarter of the 12 ps move up or down, above the 1 ps floor
    lmap corner {stat3_slow stat3_fast} {
        format %.4g [dict get [lindex [dict get [made_up_session $corner] measurements] 1] margin]
    }
} -result {3e-12 3e-12}

# Deck
test corners-deck-1 {a shift block sets every gate source with alter} -body {
    ::epcorner::deck::Shift [dict create id shift.1 vector {XN11 0.0126 XP11 -0.0093}]
} -result "* shift.1\nalter @v.xdut.vsh_xn11\[dc\] = 0.0126\nalter @v.xdut.vsh_xp11\[dc\] = (-0.0093)"

test corners-deck-2 {a carried prediction moves the nominal answer by the deviations found} -body {
    ::epcorner::deck::Carry [dict create carry [dict create name 1_0_0 base 1e-11 floor 1e-12 share 0.25 \
        predictors {{{1_1_0 1.1e-11 1} {1_0_1 1.2e-11 -1}}}]]
} -result {{if found = 0 & ck_1_1_0 = 1 & ck_1_0_1 = 1} {  let guess = 1e-11 + 1 * (c_1_1_0 - 1.1e-11) + (-1) * (c_1_0_1 - 1.2e-11)} {  let margin = 0.25 * abs(guess - 1e-11)} {  if margin < 1e-12} {    let margin = 1e-12} {  end} {  let found = 1} end}

# Stand-in points
test corners-check-points-1 {a table is checked at its last point and off the grid on both axes} -body {
    ::epcorner::cornercheck::points {0.1 0.2 0.4 0.8} {1 2 4 8}
} -result {{grid 0.8 8} {between 0.6000000000000001 6.0}}

test corners-check-points-2 {a one-axis table is checked at its last point and in its last interval} -body {
    ::epcorner::cornercheck::points {0.1 0.2 0.4} {}
} -result {{grid 0.4 {}} {between 0.30000000000000004 {}}}

test corners-check-value-1 {the check interpolates off the grid on both axes, in the last interval, on a table whose corners all differ} -body {
    # By hand: rows at 0.3 are 2.5 and 4.5 (x halfway), and y = 1.5 is halfway between them
    set table [dict create index1 {0.1 0.2 0.4} index2 {1 2} rows {{1 3} {2 4} {3 5}}]
    ::epcorner::interp::at $table 0.3 1.5
} -result 3.5

test corners-check-judge-1 {a constraint just past 3 ps fails and a delay just past 2 ps fails} -body {
    list [lindex [::epcorner::cornercheck::judge constraint 0.010 0.013] 0] \
        [lindex [::epcorner::cornercheck::judge constraint 0.010 0.0130001] 0] \
        [lindex [::epcorner::cornercheck::judge delay 0.010 0.012] 0] \
        [lindex [::epcorner::cornercheck::judge delay 0.010 0.0120001] 0]
} -result {1 0 1 0}

test corners-check-judge-2 {a large delay is held to 5 %} -body {
    list [lindex [::epcorner::cornercheck::judge delay 0.105 0.100] 0] [lindex [::epcorner::cornercheck::judge delay 0.10501 0.100] 0]
} -result {1 0}

test corners-left-out-1 {a garbled left-out line fails} -body {
    set path [makeFile "sg13g2_dfrbp_1\n" left_garbled.txt]
    message {::epcorner::corners::read_left_out $path {sg13g2_dfrbp_1}}
} -match glob -result {epcorner: */left_garbled.txt line 1 is not 'cell table reason': sg13g2_dfrbp_1}

# Partners
test corners-partners-1 {a missed transition takes its delay out with it, and a missed delay its transition} -body {
    set tables [dict create \
        Q|CLK|rising_edge|cell_rise {status ok rows {{1}}} Q|CLK|rising_edge|rise_transition {status fail reason {ordering: x}} \
        Q|CLK|rising_edge|cell_fall {status fail reason {implied sigma y}} Q|CLK|rising_edge|fall_transition {status ok rows {{1}}} \
        Q_N|CLK|rising_edge|cell_rise {status ok rows {{1}}} Q_N|CLK|rising_edge|rise_transition {status ok rows {{1}}}]
    set result [::epcorner::corners::Partners $tables]
    lmap key [dict keys $result] {list $key [dict get $result $key status] [expr {[dict exists $result $key reason] ? [dict get $result $key reason] : ""}]}
} -result {{Q|CLK|rising_edge|cell_rise fail {left out with rise_transition, which misses: ordering: x}} {Q|CLK|rising_edge|rise_transition fail {ordering: x}} {Q|CLK|rising_edge|cell_fall fail {implied sigma y}} {Q|CLK|rising_edge|fall_transition fail {left out with cell_fall, which misses: implied sigma y}} {Q_N|CLK|rising_edge|cell_rise ok {}} {Q_N|CLK|rising_edge|rise_transition ok {}}}

test corners-enabled-1 {a latch that lost every table of its enable arc is left out, and one table keeps it} -body {
    set spec [dict create kind latch arcs {{pin Q related GATE_N type falling_edge tables {cell_rise cell_fall}} {pin Q related D type combinational tables {cell_rise}}}]
    set lost [dict create Q|GATE_N|falling_edge|cell_rise {status fail reason x} Q|GATE_N|falling_edge|cell_fall {status fail reason y} Q|D|combinational|cell_rise {status ok}]
    set kept [dict replace $lost Q|GATE_N|falling_edge|cell_fall {status ok}]
    list [::epcorner::corners::Enabled $spec $lost] [::epcorner::corners::Enabled $spec $kept] \
        [::epcorner::corners::Enabled [dict create kind flop arcs {}] $lost]
} -result {{every table of the enable arc is left out (Q|GATE_N|falling_edge|cell_rise, Q|GATE_N|falling_edge|cell_fall), and OpenSTA finds no latch enable for D to Q without it} {} {}}

# Hand check
test corners-hand-1 {the library within 0.1 ps of the hand deck passes on either side, just past it fails} -body {
    list [lindex [::epcorner::cornercheck::hand_judge 0.38846 0.38836 0.1] 0] \
        [lindex [::epcorner::cornercheck::hand_judge 0.38826 0.38836 0.1] 0] \
        [lindex [::epcorner::cornercheck::hand_judge 0.3884601 0.38836 0.1] 0] \
        [lindex [::epcorner::cornercheck::hand_judge 0.3882599 0.38836 0.1] 0]
} -result {1 1 0 0}

test corners-hand-2 {the hand deck's delay and end level are read from its one hand line} -body {
    ::epcorner::cornercheck::hand_value "Note: a line\n@EPC hand 3.88305E-10 1.2\n"
} -result {3.88305E-10 1.2}

test corners-hand-3 {a failed measure, a missing line or two lines fail} -body {
    list [message {::epcorner::cornercheck::hand_value "@EPC hand failed 1.2\n"}] \
        [message {::epcorner::cornercheck::hand_value "nothing\n"}] \
        [message {::epcorner::cornercheck::hand_value "@EPC hand 1e-10 1.2\n@EPC hand 1e-10 1.2\n"}]
} -result {{epcorner: hand check: ngspice printed 'failed' where a number belongs} {epcorner: hand check: ngspice printed 0 hand lines, not one} {epcorner: hand check: ngspice printed 2 hand lines, not one}}

test corners-hand-4 {the hand deck's slew and load are read from its parameters, and a missing one fails} -body {
    set deck [case ../../templates/hand_delay.sp]
    list [::epcorner::cornercheck::Param $deck slew] [::epcorner::cornercheck::Param $deck load] \
        [message {::epcorner::cornercheck::Param ".param load=0.039p\n" slew}]
} -result {0.3294 0.039 {epcorner: hand deck sets no slew in ns or pF}}

test corners-check-missing-1 {a corner library without a table the corner did not leave out fails} -body {
    lassign [made_up_plan] plan results
    message {::epcorner::cornercheck::session $::flop {} $plan $::criteria {} {} {} {}}
} -result {epcorner: sg13g2_dfrbp_1: the corner library has no table D|CLK|setup_rising|rise_constraint, and the corner did not leave it out}

test corners-check-missing-2 {a cell whose every table the corner left out gives no point to check} -body {
    lassign [made_up_plan] plan results
    set left_out [dict map {key info} [dict get $plan tables] {string cat "ordering"}]
    set built [::epcorner::cornercheck::session $::flop {} $plan $::criteria {} {} {} $left_out]
    list [llength [dict get $built points]] [llength [dict get $built measurements]]
} -result {0 0}

test unrun-1 {a nominal table without a corner run is named, or takes the committed table when carrying} -body {
    set tables [dict create a [dict create status ok rows {{1 2}}]]
    set nominal [dict create a [dict create status ok rows {{9 9}}] b [dict create status ok rows {{3 4}}] \
        c [dict create status fail reason {no result}] d [dict create status ok rows {{5 6}}]]
    set plain [::epcorner::corners::Unrun $tables $nominal full 0 {}]
    set kept [::epcorner::corners::Unrun $tables $nominal full 1 [dict create b {rows {{7 8}}} c {rows {{0 0}}}]]
    list [dict get $plain a] [dict get $plain b reason] [dict get $plain c reason] \
        [dict get $kept a] [dict get $kept b] [dict get $kept c] [dict get $kept d reason]
} -result {{status ok rows {{1 2}}} {not in the statistical set of the full scope, so no corner run; the main job builds it} {no nominal table} {status ok rows {{1 2}}} {status ok rows {{7 8}}} {status ok rows {{0 0}}} {left out of the committed library, whose corner tables this build keeps}}

cleanupTests
