# Table interpolation

namespace eval ::epcorner::interp {}

# Return the interval of an axis that holds x; outside the axis, the end interval
proc ::epcorner::interp::Interval {axis x} {
    set count [llength $axis]
    if {$count < 2} {::epcorner::fail "an axis needs two points to interpolate: $axis"}
    for {set k 0} {$k < $count - 1} {incr k} {
        if {[lindex $axis $k] >= [lindex $axis [expr {$k + 1}]]} {
            ::epcorner::fail "axis is not increasing: $axis"
        }
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$x <= [lindex $axis [expr {$k + 1}]]} break
    }
    return $k
}

# Interpolate linearly along one axis
proc ::epcorner::interp::linear {axis values x} {
    if {[llength $axis] != [llength $values]} {::epcorner::fail "axis and values differ in length"}
    set k [Interval $axis $x]
    set x0 [lindex $axis $k]
    set x1 [lindex $axis [expr {$k + 1}]]
    set y0 [lindex $values $k]
    set y1 [lindex $values [expr {$k + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Interpolate bilinearly in a table of rows along index1 and columns along index2
proc ::epcorner::interp::bilinear {index1 index2 rows x y} {
    if {[llength $rows] != [llength $index1]} {::epcorner::fail "table has [llength $rows] rows for [llength $index1] index_1 points"}
    set column {}
    foreach row $rows {
        lappend column [linear $index2 $row $y]
    }
    return [linear $index1 $column $x]
}

# Interpolate a table {index1 index2 rows} at a point; a one-axis table has one value a row
proc ::epcorner::interp::at {table x y} {
    if {[llength [dict get $table index2]]} {
        return [bilinear [dict get $table index1] [dict get $table index2] [dict get $table rows] $x $y]
    }
    return [linear [dict get $table index1] [join [dict get $table rows]] $x]
}
