# Side-check tests: points, judging and misses

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set grids [::epcorner::plan::grids $criteria]
set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set loads {0.001 0.0066 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}

# Judge with each state's value in ps
proc verdict {library args} {
    set values {}
    foreach {state ps} $args {lappend values [list $state [expr {$ps * 1e-12}]]}
    return [::epcorner::sidecheck::judge $library $values]
}

test points-1 {the last slew interval at three load centres and the last grid point} -body {
    lmap point [::epcorner::sidecheck::points $slews $loads] {
        lassign $point label slew load
        list $label [format %.5g $slew] [format %.5g $load]
    }
} -result {{first 1.8852 0.0038} {middle 1.8852 0.0519} {last 1.8852 0.24} {grid 2.5074 0.3}}

test points-2 {a two-point load axis gives one centre and the grid point} -body {
    lmap point [::epcorner::sidecheck::points {0.1 0.5} {0.01 0.03}] {
        lassign $point label slew load
        list $label [format %.5g $slew] [format %.5g $load]
    }
} -result {{first 0.3 0.02} {grid 0.5 0.03}}

test points-3 {an axis of one point fails} -body {
    message {::epcorner::sidecheck::points {0.1} $loads}
} -match glob -result {*two points on each axis*}

test judge-1 {the greatest state is judged, whichever order the states come in} -body {
    set forward [verdict 1.000 c0d0 1000.0 c1d1 1120.0]
    set backward [verdict 1.000 c1d1 1120.0 c0d0 1000.0]
    list [lrange $forward 0 1] [lrange $backward 0 1] [format %.2f [lindex $forward 3]]
} -result {{0 c1d1} {0 c1d1} 120.00}

test judge-2 {5 % of a long delay passes just inside the limit and fails just past it, both senses} -body {
    list [lindex [verdict 1.0499 c0 1000.0 c1 900.0] 0] [lindex [verdict 0.9501 c0 1000.0 c1 900.0] 0] \
        [lindex [verdict 1.0501 c0 1000.0 c1 900.0] 0] [lindex [verdict 0.9499 c0 1000.0 c1 900.0] 0]
} -result {1 1 0 0}

test judge-3 {2 ps of a short slew passes just inside the limit and fails just past it, both senses} -body {
    list [lindex [verdict 0.02199 a 20.0 b 19.0] 0] [lindex [verdict 0.01801 a 20.0 b 19.0] 0] \
        [lindex [verdict 0.02201 a 20.0 b 19.0] 0] [lindex [verdict 0.01799 a 20.0 b 19.0] 0]
} -result {1 1 0 0}

test judge-4 {a table that holds the smaller state misses where the greater lies past the bound} -body {
    lrange [verdict 0.597 c0d1 602.88 c1d1 701.29] 0 1
} -result {0 c1d1}

test judge-5 {a failed state fails the point even beside a passing greater state} -body {
    ::epcorner::sidecheck::judge 0.100 [list {c0 failed {output did not settle}} [list c1 100e-12]]
} -result {0 - - - - {c0: output did not settle}}

test judge-6 {a garbled library value or no state fails} -body {
    list [message {verdict {} c0 100.0}] [message {::epcorner::sidecheck::judge 0.1 {}}] [message {::epcorner::sidecheck::judge 0.1 {{c0 abc}}}]
} -match glob -result {*not a number* *no side state* *not a number*}

test misses-1 {a table is named once, at its first miss, with the failing state} -body {
    set rows [list \
        {cellA Q|R|clear|cell_fall first 1.8852 0.0038 0.59700 {c0d0 603.33, c1d1 701.29} c1d1 0.70129 104.29 35.06 FAIL} \
        {cellA Q|R|clear|cell_fall grid 2.5074 0.3 0.99134 {c0d0 991.78, c1d1 1111.34} c1d1 1.11134 120.00 55.57 FAIL} \
        {cellA Q|R|clear|fall_transition grid 2.5074 0.3 0.45454 {c0d0 454.54} c0d0 0.45454 0.00 22.73 pass} \
        {cellB Q|R|clear|cell_fall grid 2.5074 0.3 0.9 {c0d0 failed} - - - - {FAIL: c0d0: no result}}]
    set misses [::epcorner::sidecheck::misses $rows]
    list [llength $misses] [lrange [lindex $misses 0] 0 1] [string match "*c1d1 at 1.8852 ns*104.29 ps against 35.06 ps" [lindex $misses 0 2]] \
        [lindex $misses 1 2]
} -result {2 {cellA Q|R|clear|cell_fall} 1 {side check at grid: c0d0: no result}}

test misses-2 {a garbled row fails} -body {
    list [message {::epcorner::sidecheck::misses {{cellA key grid}}}] \
        [message {::epcorner::sidecheck::misses {{cellA k grid 1 2 3 s g 4 5 6 maybe}}}]
} -match glob -result {*garbled side-check row* *garbled side-check row*}

test plan-1 {only multi-state delay tables are run, in every legal state, a transient serving a delay and its slew} -body {
    set build [file join [::tcltest::temporaryDirectory] sides-plan]
    foreach cell {sg13g2_dfrbp_1 sg13g2_slgcp_1} {
        set spec [dict get $cells cells $cell]
        ::epcorner::spit [file join $build plan ci $cell.tcl] \
            "[list set plan [dict create tables [::epcorner::plan::tables $spec $grids]]]\n"
    }
    set planned [::epcorner::sidecheck::plan $build ci $cells $criteria]
    set keys [lsort -unique [lmap point [dict get $planned points] {list [lindex $point 0] [lindex $point 1]}]]
    set first [lindex [dict get $planned points] 0]
    list [dict size [dict get $planned cells sg13g2_dfrbp_1]] [dict size [dict get $planned cells sg13g2_slgcp_1]] \
        [llength $keys] [llength [dict get $planned points]] [lrange $first 0 2] \
        [lmap {state id field} [lindex $first 5] {list $state $field}]
} -cleanup {
    file delete -force $build
} -result {32 12 8 32 {sg13g2_dfrbp_1 Q|RESET_B|clear|cell_fall first} {{c0d0 e1.delay} {c0d1 e1.delay} {c1d0 e1.delay} {c1d1 e1.delay}}}

test plan-2 {a cell without a plan fails} -body {
    message {::epcorner::sidecheck::plan [file join [::tcltest::temporaryDirectory] none] ci $cells $criteria}
} -match glob -result {*no plan for sg13g2_dfrbp_1*}

cleanupTests
