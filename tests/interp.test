# Table interpolation tests

source [file join [file dirname [info script]] setup.tcl]

# A 3 by 3 table whose corners all differ: value = 1 + 2 x + 3 y + 4 x y on uneven axes
set index1 {0.1 0.3 0.9}
set index2 {0.01 0.05 0.2}
set rows {}
foreach x $index1 {
    set row {}
    foreach y $index2 {lappend row [expr {1 + 2*$x + 3*$y + 4*$x*$y}]}
    lappend rows $row
}

proc near {a b} {
    return [expr {abs($a - $b) < 1e-12}]
}

test interp-1 {on a grid point the table value comes back} -body {
    ::epcorner::interp::bilinear $index1 $index2 $rows 0.3 0.05
} -result [expr {1 + 0.6 + 0.15 + 4*0.3*0.05}]

test interp-2 {off the grid in both axes, first interval} -body {
    # Hand calculation: bilinear is exact for a + b x + c y + d x y
    near [::epcorner::interp::bilinear $index1 $index2 $rows 0.2 0.03] [expr {1 + 0.4 + 0.09 + 4*0.2*0.03}]
} -result 1

test interp-3 {off the grid in both axes, last interval} -body {
    near [::epcorner::interp::bilinear $index1 $index2 $rows 0.75 0.125] [expr {1 + 1.5 + 0.375 + 4*0.75*0.125}]
} -result 1

test interp-4 {off the grid along index_1 only} -body {
    near [::epcorner::interp::bilinear $index1 $index2 $rows 0.6 0.2] [expr {1 + 1.2 + 0.6 + 4*0.6*0.2}]
} -result 1

test interp-5 {off the grid along index_2 only} -body {
    near [::epcorner::interp::bilinear $index1 $index2 $rows 0.9 0.1] [expr {1 + 1.8 + 0.3 + 4*0.9*0.1}]
} -result 1

test interp-6 {a table with a bend is linear inside each interval} -body {
    # Hand calculation on one axis: 0 at 0, 10 at 1, 12 at 3; at 2 the value is 11
    expr {[::epcorner::interp::linear {0 1 3} {0 10 12} 2] == 11}
} -result 1

test interp-7 {beyond the last point the last interval extends} -body {
    expr {[::epcorner::interp::linear {0 1 3} {0 10 12} 4] == 13}
} -result 1

test interp-8 {an axis that does not increase fails} -body {
    message {::epcorner::interp::linear {0 2 1} {0 1 2} 0.5}
} -match glob -result {*not increasing*}

test interp-9 {a row count that does not match index_1 fails} -body {
    message {::epcorner::interp::bilinear {0 1} {0 1} {{1 2}} 0.5 0.5}
} -match glob -result {*has 1 rows for 2 index_1 points*}

cleanupTests
