# Sensitivity checks: picks, agreement and inputs

source [file join [file dirname [info script]] setup.tcl]

set flop sg13g2_dfrbp_1
set rise Q|CLK|rising_edge|cell_rise

# Make rows of one arc from {transistor sigma minus plus}
proc rows {items} {
    lmap item $items {::epcorner::sensitivity::row $::flop $::rise 3.4 {*}$item}
}

puts "slopes: largest slope times sigma"

test largest-1 {the largest size wins whichever comes first, and its sign does not matter} -body {
    set first [rows {{XN1 2 0.100 0.104} {XP1 4 0.103 0.100}}]
    set second [rows {{XP1 4 0.103 0.100} {XN1 2 0.100 0.104}}]
    list [dict get [::epcorner::slopes::largest $first $flop $rise] transistor] \
        [dict get [::epcorner::slopes::largest $second $flop $rise] transistor]
} -result {XN1 XN1}

test largest-2 {a tie keeps the name that sorts first, in either order} -body {
    set first [rows {{XN2 2 0.100 0.104} {XN1 2 0.104 0.100}}]
    set second [rows {{XN1 2 0.104 0.100} {XN2 2 0.100 0.104}}]
    list [dict get [::epcorner::slopes::largest $first $flop $rise] transistor] \
        [dict get [::epcorner::slopes::largest $second $flop $rise] transistor]
} -result {XN1 XN1}

test largest-3 {an arc without rows fails} -body {
    message {::epcorner::slopes::largest [rows {{XN1 2 0.100 0.104}}] $flop Q|CLK|rising_edge|cell_fall}
} -result {epcorner: sg13g2_dfrbp_1 has no sensitivity row for Q|CLK|rising_edge|cell_fall}

puts "slopes: agreement within the resolution"

test agree-1 {a difference of one resolution agrees, in both orders} -body {
    list [::epcorner::slopes::agree 1.0e-10 1.001e-10 0.1e-12] [::epcorner::slopes::agree 1.001e-10 1.0e-10 0.1e-12]
} -result {1 1}

test agree-2 {a difference just past the resolution does not agree, in both orders} -body {
    list [::epcorner::slopes::agree 1.0e-10 1.00101e-10 0.1e-12] [::epcorner::slopes::agree 1.00101e-10 1.0e-10 0.1e-12]
} -result {0 0}

test agree-3 {a garbled value fails} -body {
    message {::epcorner::slopes::agree 1.0e-10 ok 0.1e-12}
} -result {epcorner: not a number to compare: 'ok'}

puts "slopes: missing inputs"

test load-1 {a build without the stage's files fails} -body {
    message {::epcorner::slopes::load [file join [::tcltest::temporaryDirectory] nothing] ci [lindex [load_spec] 1]}
} -match glob -result {epcorner: cannot read *sg13g2_dfrbp_1.reference_values.tcl}

test load-2 {a table file with a transistor missing fails} -body {
    set build [file join [::tcltest::temporaryDirectory] slopes]
    set transistors [lmap device [dict get [::epcorner::kit::subckt $flop] devices] {dict get $device name}]
    ::epcorner::spit [file join $build reports ci $flop.reference_values.tcl] [list set nominal [list $rise 0.1]]\n
    ::epcorner::spit [file join $build plan ci $flop.tcl] [list set plan [dict create tables [dict create $rise \
        [dict create index1 {1 2 3 4 5 6 7} index2 {1 2 3 4 5 6 7 8 9}]]]]\n
    set rows [rows [lmap name [lrange $transistors 1 end] {list $name 2 0.100 0.101}]]
    ::epcorner::sensitivity::write_csv [file join $build reports ci sensitivities.csv] $rows
    message {::epcorner::slopes::load $build ci [lindex [load_spec] 1]}
} -match glob -result "*has no row for transistor [lindex [dict get [::epcorner::kit::subckt sg13g2_dfrbp_1] devices] 0 1]*"


puts "slopes: slope grid, noise and slopes between grid points"

# A 5 by 5 table whose slope grid is indices 0, 2 and 4 on each axis
set grid_info [dict create arc {pin Q related CLK type rising_edge} table cell_rise \
    index1 {0.1 0.2 0.3 0.5 0.9} index2 {1 2 4 8 16}]
set grid_plan [dict create tables [dict create Q|CLK|rising_edge|cell_rise $grid_info]]

# Make rows of one transistor at points, sigma 1 so that a slope is its slope times sigma
proc grid_rows {transistor values {role grid}} {
    set rows {}
    foreach {point value} $values {
        lappend rows [dict create cell c arc Q|CLK|rising_edge|cell_rise point $point transistor $transistor \
            sigma 1.0 minus 0 plus 0 slope $value sign + role $role]
    }
    return $rows
}

# Values at the nine slope-grid points; the four corners and every other point differ
set values_a {0.0 1 0.2 2 0.4 3 2.0 4 2.2 5 2.4 6 4.0 7 4.2 8 4.4 10}

test grid-1 {the slope grid holds both ends and the middle of each axis, the reference first} -body {
    list [::epcorner::slopes::grid_points $grid_info] [::epcorner::slopes::reference_point $grid_info] \
        [::epcorner::slopes::grid_points [dict create index1 {1 2 3 4} index2 {}]]
} -result {{2.2 0.0 0.2 0.4 2.0 2.4 4.0 4.2 4.4} 2.2 {2.0 0.0 3.0}}

test grid-2 {an axis of two points has no slope grid} -body {
    message {::epcorner::slopes::grid_points [dict create index1 {1 2} index2 {}]}
} -result {epcorner: a slope grid needs an axis of 3 points or more, this one has 2}

test grid-3 {a point off the slope grid has no position} -body {
    list [::epcorner::slopes::position $grid_info 4.2] [message {::epcorner::slopes::position $grid_info 3.2}]
} -match glob -result {2.1 {epcorner: point 3.2 is not on the slope grid of Q|CLK}}

test between-1 {slopes interpolate off the grid on both axes, in the last interval, on a table whose corners all differ} -body {
    set points [::epcorner::slopes::at_points [grid_rows A $values_a] $grid_info {} 3]
    # (3, 3): u = v = 1/3 between 5, 8, 6 and 10: (20 + 16 + 12 + 10) / 9
    # (1, 3): u = 1/2, v = 1/3 between 2, 5, 3 and 6
    # (4, 1): on the last row, v = 1/3 between 7 and 8
    lmap point {3,3 1,3 4,1 2,2} {
        set entry [dict get $points $point A]
        list $point [format %.6f [dict get $entry value]] [dict get $entry source] [dict get $entry measure]
    }
} -result {{3,3 6.444444 interpolated 0} {1,3 3.833333 interpolated 0} {4,1 7.333333 interpolated 0} {2,2 5.000000 grid 0}}

test between-2 {a slope that changes sign inside an interval must be measured there, in either order} -body {
    set result {}
    foreach {middle last} {0.5 -0.5 -0.5 0.5} {
        set values [dict merge {0.0 1 0.2 1 0.4 1 2.0 1 2.4 1 4.0 1 4.2 1} [list 2.2 $middle 4.4 $last]]
        set points [::epcorner::slopes::at_points [grid_rows B $values] $grid_info {} 3]
        lappend result [dict get $points 3,3 B measure] [dict get $points 1,1 B measure]
    }
    # (3, 3) lies between (2, 2) and (4, 4) in both orders; (1, 1) lies between (0, 0) and
    # (2, 2), so it changes sign only where (2, 2) is negative
    set result
} -result {1 0 1 1}

test between-3 {a slope that falls inside the floor between two neighbours outside theirs must be measured there} -body {
    # Floors of 0.03 at (2, 2) and 0.45 at (4, 2): 0.2 and 0.46 lie outside, 0.287 at (3, 2) inside 0.45
    set noise [dict create cell_rise [dict create 0.0 {noise 0.01} 0.1 {noise 0.01} 0.2 {noise 0.01} 1.0 {noise 0.01} \
        1.1 {noise 0.01} 1.2 {noise 0.01} 2.0 {noise 0.01} 2.1 {noise 0.15} 2.2 {noise 0.01}]]
    set values {0.0 1 0.2 1 0.4 1 2.0 1 2.2 0.2 2.4 1 4.0 1 4.2 0.46 4.4 1}
    set points [::epcorner::slopes::at_points [grid_rows C $values] $grid_info $noise 3]
    set entry [dict get $points 3,2 C]
    list [format %.4f [dict get $entry value]] [format %.2f [dict get $entry floor]] [dict get $entry measure]
} -result {0.2867 0.45 1}

test between-4 {a slope measured between grid points is taken as measured} -body {
    set rows [concat [grid_rows D {0.0 1 0.2 1 0.4 1 2.0 1 2.2 0.5 2.4 1 4.0 1 4.2 1 4.4 -0.5}] [grid_rows D {3.3 -0.25} between]]
    set entry [dict get [::epcorner::slopes::at_points $rows $grid_info {} 3] 3,3 D]
    list [dict get $entry value] [dict get $entry source] [dict get $entry measure]
} -result {-0.25 between 0}

test between-5 {a grid point without its slope fails} -body {
    set values [dict remove $values_a 4.4]
    message {::epcorner::slopes::at_points [grid_rows A $values] $grid_info {} 3}
} -result {epcorner: Q|CLK|rising_edge|cell_rise has no slope of A at 4.4}

test noise-1 {the noise is the root mean square of the difference between the two steps, by table word and position} -body {
    # Differences at (2, 2): 0.003 and -0.004, root mean square 0.003536; at (0, 0): 0.001 and 0.001
    set coarse [concat [grid_rows A {2.2 1.003 0.0 0.501}] [grid_rows B {2.2 -0.004 0.0 0.001}]]
    set fine [concat [grid_rows A {2.2 1.000 0.0 0.500}] [grid_rows B {2.2 0.000 0.0 0.000}]]
    set noise [::epcorner::slopes::noise $coarse $fine $grid_plan]
    list [format %.6f [dict get $noise cell_rise 1.1 noise]] [dict get $noise cell_rise 1.1 count] \
        [format %.6f [::epcorner::slopes::floor $noise cell_rise 0.0 3]]
} -result {0.003536 2 0.003000}

test noise-2 {a row without its partner at the finer step fails, and so do unequal counts} -body {
    list [message {::epcorner::slopes::noise [grid_rows A {2.2 1.0}] [grid_rows A {0.0 1.0}] $grid_plan}] \
        [message {::epcorner::slopes::noise [grid_rows A {2.2 1.0 0.0 1.0}] [grid_rows A {2.2 1.0}] $grid_plan}]
} -result {{epcorner: noise: A has no row at the finer step on Q|CLK|rising_edge|cell_rise at 2.2} {epcorner: noise: 2 rows at the stage's step against 1 at the finer step}}

test noise-3 {a class or position without noise figures fails, and a cell without noise figures has no floor} -body {
    set noise [dict create cell_rise [dict create 1.1 {noise 0.001}]]
    list [message {::epcorner::slopes::floor $noise rise_transition 1.1 3}] [::epcorner::slopes::floor {} cell_rise 1.1 3]
} -result {{epcorner: no noise figure for rise_transition tables at slope-grid position 1.1} 0.0}

test noise-4 {a cell without noise transistors has no noise figures} -body {
    ::epcorner::slopes::noise {} {} $grid_plan
} -result {}

file delete -force [file join [::tcltest::temporaryDirectory] slopes]
cleanupTests
