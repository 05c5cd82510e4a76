# Sensitivity checks: picks, agreement and inputs

source [file join [file dirname [info script]] setup.tcl]

set flop sg13g2_dfrbp_1
set rise Q|CLK|rising_edge|cell_rise

# Make rows of one arc from {transistor sigma minus plus}
proc rows {items} {
    lmap item $items {::epcorner::sensitivity::row $::flop $::rise {*}$item}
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
    set rows [rows [lmap name [lrange $transistors 1 end] {list $name 2 0.100 0.101}]]
    ::epcorner::sensitivity::write_csv [file join $build reports ci sensitivities.csv] $rows
    message {::epcorner::slopes::load $build ci [lindex [load_spec] 1]}
} -match glob -result "*has no row for transistor [lindex [dict get [::epcorner::kit::subckt sg13g2_dfrbp_1] devices] 0 1]*"

file delete -force [file join [::tcltest::temporaryDirectory] slopes]
cleanupTests
