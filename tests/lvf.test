# LVF tests: sigma tables, their read-back, the point off the grid and OpenSTA

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set cell sg13g2_dfrbp_1
set spec [dict get $cells cells $cell]
set grids [::epcorner::plan::grids $criteria]
set added [dict get $criteria sigma_constraint_slews]

# Sigma tables from the statistics

# Return statistics of a 3 by 3 grid whose deviations are base + 0.001 a + 0.0001 b
proc grid_statistics {base grid1 grid2} {
    set statistics {}
    foreach a $grid1 {
        foreach b $grid2 {
            dict set statistics $a,$b [dict create role grid sd [expr {$base + 0.001 * $a + 0.0001 * $b}]]
        }
    }
    return $statistics
}

test lvf-table-1 {a sigma table takes the deviation of every sigma-grid point, on the grid's own axes} -body {
    set table [::epcorner::lvf::table [grid_statistics 0.005 {0 3 6} {0 4 8}] {0.1 0.2 0.4 0.8 1.6 3.2 6.4} \
        {0.01 0.03 0.05 0.11 0.2 0.27 0.5 0.9 1.4} {0 3 6} {0 4 8}]
    list [dict get $table index1] [dict get $table index2] [lmap row [dict get $table rows] {lmap value $row {format %.4f $value}}]
} -result {{0.1 0.8 6.4} {0.01 0.2 1.4} {{0.0050 0.0054 0.0058} {0.0080 0.0084 0.0088} {0.0110 0.0114 0.0118}}}

test lvf-table-2 {a one-axis table has one value a row} -body {
    set table [::epcorner::lvf::table [grid_statistics 0.002 {0 4 7} {0}] {0.1 0.2 0.3 0.5 0.8 1.3 2.1 3.4} {} {0 4 7} {0}]
    list [dict get $table index1] [dict get $table index2] [dict get $table rows]
} -result {{0.1 0.8 3.4} {} {0.002 0.006 0.009000000000000001}}

test lvf-table-3 {a failed, missing or garbled deviation fails} -body {
    set failed [grid_statistics 0.005 {0 3 6} {0 4 8}]
    dict set failed 3,4 [dict create role grid failed 2 reason {sample 7: no switch}]
    set missing [dict remove [grid_statistics 0.005 {0 3 6} {0 4 8}] 6,8]
    set garbled [grid_statistics 0.005 {0 3 6} {0 4 8}]
    dict set garbled 0,0 sd x
    set axis {0.1 0.2 0.4 0.8 1.6 3.2 6.4}
    lmap statistics [list $failed $missing $garbled] {message {::epcorner::lvf::table $statistics $axis $axis {0 3 6} {0 4 8}}}
} -result {{epcorner: the samples failed at (3, 4): sample 7: no switch} {epcorner: no deviation at (6, 8) of the sigma grid} {epcorner: the deviation at (0, 0) is not a number of zero or more: 'x'}}

# Interpolation of a sigma table

test lvf-interp-1 {a 3 by 3 sigma table whose corners all differ interpolates off the grid in both axes, in the last interval of each} -body {
    # By hand: x = 2.0 is 0.4 of the way from 1.0 to 3.5 and y = 0.25 is 0.75 of the way from 0.1 to 0.3,
    # so the rows give 5.75 and 10.25 and the point 5.75 + 0.4 * 4.5
    set table [dict create index1 {0.1 1.0 3.5} index2 {0.01 0.1 0.3} rows {{1.0 2.0 4.0} {3.0 5.0 6.0} {7.0 8.0 11.0}}]
    set row1 [expr {5.0 + 0.75 * (6.0 - 5.0)}]
    set row2 [expr {8.0 + 0.75 * (11.0 - 8.0)}]
    set hand [expr {$row1 + 0.4 * ($row2 - $row1)}]
    list [format %.12f [::epcorner::interp::at $table 2.0 0.25]] [format %.12f $hand]
} -result {7.550000000000 7.550000000000}

test lvf-interp-2 {the same table off the grid in its first intervals, and along one axis only} -body {
    # By hand: x = 0.4 is 1/3 of 0.1 to 1.0 and y = 0.04 is 1/3 of 0.01 to 0.1, so the rows give
    # 4/3 and 11/3 and the point 4/3 + 7/9 = 19/9
    set table [dict create index1 {0.1 1.0 3.5} index2 {0.01 0.1 0.3} rows {{1.0 2.0 4.0} {3.0 5.0 6.0} {7.0 8.0 11.0}}]
    list [format %.9f [::epcorner::interp::at $table 0.4 0.04]] [format %.9f [::epcorner::interp::at $table 1.0 0.2]] \
        [format %.9f [::epcorner::interp::at [dict create index1 {0.1 1.0 3.5} index2 {} rows {{1.0} {3.0} {8.0}}] 3.0 {}]]
} -result {2.111111111 5.500000000 7.000000000}

# The point off the grid

test lvf-unseen-1 {a table 5 % off the samples passes and just past it fails, on either side} -body {
    # By hand: 0.1 ns is within 5 % of the samples from 0.1 / 1.05 to 0.1 / 0.95 ns
    set table [dict create index1 {0.1 0.3} index2 {} rows {{0.100} {0.100}}]
    lmap direct {0.1052631 0.1052700 0.0952381 0.0952300} {
        dict get [::epcorner::lvf::unseen $table 0.2 {} $direct 5.0 2.0] pass
    }
} -result {1 0 1 0}

test lvf-unseen-2 {below 40 ps the 2 ps floor holds, just past it fails, in both orders} -body {
    set low [dict create index1 {0.1 0.3} index2 {} rows {{0.010} {0.010}}]
    list [dict get [::epcorner::lvf::unseen $low 0.2 {} 0.0119999 5.0 2.0] pass] \
        [dict get [::epcorner::lvf::unseen $low 0.2 {} 0.0120001 5.0 2.0] pass] \
        [dict get [::epcorner::lvf::unseen $low 0.2 {} 0.0080001 5.0 2.0] pass] \
        [dict get [::epcorner::lvf::unseen $low 0.2 {} 0.0079999 5.0 2.0] pass] \
        [format %+.3f [dict get [::epcorner::lvf::unseen $low 0.2 {} 0.0119999 5.0 2.0] error_ps]]
} -result {1 0 1 0 -2.000}

test lvf-unseen-3 {a garbled deviation off the grid fails} -body {
    message {::epcorner::lvf::unseen [dict create index1 {0.1 0.3} index2 {} rows {{0.01} {0.01}}] 0.2 {} nan 5.0 2.0}
} -result {epcorner: the deviation off the grid is not a number of zero or more: 'nan'}

# Template names

test lvf-template-1 {the default axes of each kind take the plain name, others add the points the default lacks} -body {
    set defaults [::epcorner::lvf::defaults $grids $criteria]
    set constraint [dict get $defaults constraint]
    set wide [lreplace [dict get $constraint index1] 1 1 0.51636]
    list [::epcorner::lvf::template_name delay {*}[dict values [dict get $defaults delay]] $defaults] \
        [::epcorner::lvf::template_name constraint [dict get $constraint index1] [dict get $constraint index2] $defaults] \
        [::epcorner::lvf::template_name constraint $wide $wide $defaults] \
        [::epcorner::lvf::template_name pulse [dict get $defaults pulse index1] {} $defaults]
} -result {SIGMA_DELAY_3x3 SIGMA_CONSTRAINT_4x4 SIGMA_CONSTRAINT_4x4_0p51636 SIGMA_MPW_4}

test lvf-template-2 {axes that only lack points of the default cannot be named} -body {
    set defaults [::epcorner::lvf::defaults $grids $criteria]
    set short [lrange [dict get $defaults constraint index1] 0 end-1]
    message {::epcorner::lvf::template_name constraint $short $short $defaults}
} -match glob -result {epcorner: sigma axes * lack points of the constraint default and cannot be named}

# A written library and its Monte Carlo files

# Plan the cell and give every table its own values
set plan [::epcorner::plan::build $cell $spec $criteria $grids]
set tables {}
dict for {key info} [dict get $plan tables] {
    set rows {}
    for {set i 0} {$i < [llength [dict get $info index1]]} {incr i} {
        set row {}
        for {set j 0} {$j < max(1, [llength [dict get $info index2]])} {incr j} {lappend row [expr {0.1 + 0.01 * $i + 0.001 * $j}]}
        lappend rows $row
    }
    dict set tables $key [dict create status ok rows $rows]
}
set capacitances {}
foreach pin {CLK D RESET_B} {dict set capacitances $pin {status ok rise 0.002 fall 0.002 rise_range {0.002 0.002} fall_range {0.002 0.002}}}
set sampled {Q|CLK|rising_edge|cell_rise Q|CLK|rising_edge|cell_fall D|CLK|setup_rising|rise_constraint}

# Write a build folder with the sample plan, the values and the misses of the sampled tables
# Every point gets five samples spread by its own amount, so that each table differs.
proc sample_build {name {left {}} {keys {}}} {
    if {![llength $keys]} {set keys $::sampled}
    set build [file join [temporaryDirectory] $name]
    file delete -force $build
    set sample_plan [dict create cell $::cell tables {} order {} sigma {}]
    set values {}
    set number 0
    foreach key $keys {
        incr number
        set info [dict get $::plan tables $key]
        set extra [::epcorner::montecarlo::added_by $::criteria $info]
        dict set sample_plan tables $key $info
        set points [::epcorner::montecarlo::points [dict get $info index1] [dict get $info index2] $extra]
        dict set sample_plan order $key $points
        dict set sample_plan sigma $key [dict create grid1 [::epcorner::montecarlo::grid [dict get $info index1] $extra] \
            grid2 [::epcorner::montecarlo::grid [dict get $info index2] $extra]]
        foreach point $points {
            lassign $point i j role
            # Off the grid the spread is that of the sigma grid's last points but one, which
            # lies within the bound of the table interpolated there
            set spread [expr {$role eq "off" ? 0.001 * $number + 0.0002 * 5 + 0.00003 * 5 : 0.001 * $number + 0.0002 * $i + 0.00003 * $j}]
            set list [lmap k {-2 -1 0 1 2} {expr {0.2 + $k * $spread}}]
            dict set values $key [::epcorner::montecarlo::spot $point] [dict create i $i j $j role $role values $list failures {}]
        }
    }
    set folder [::epcorner::montecarlo::folder $build ci]
    file mkdir $folder [file join $build plan ci] [::epcorner::lvf::folder $build ci]
    ::epcorner::spit [file join $build plan ci $::cell.montecarlo.tcl] [list set plan $sample_plan]\n
    ::epcorner::montecarlo::write_values [file join $folder $::cell.values.csv] $values
    set statistics [::epcorner::montecarlo::statistics $values]
    ::epcorner::spit [file join $folder $::cell.statistics.tcl] [list set statistics $statistics]\n
    ::epcorner::spit [file join $folder misses.txt] ""
    ::epcorner::spit [file join [::epcorner::lvf::folder $build ci] misses.txt] [join [lmap key $left {string cat "$::cell $key left out for the test"}] \n]
    return $build
}

# Write the library of a build with the sigma tables that build makes from its samples
proc sample_library {build} {
    set built [::epcorner::lvf::build $build ci [list $::cell] $::criteria]
    set path [file join $build liberty ci tt.lib]
    ::epcorner::liberty::write $path tt $::criteria $::grids [list [list $::cell $::spec $::plan $::tables $::capacitances]] \
        "test library" [dict get $built sigma]
    return [list $path $built]
}

set build [sample_build readback]
lassign [sample_library $build] library built
set text [::epcorner::slurp $library]

# Write a changed copy of the test library and return its path
proc changed {name text} {
    set path [file join [temporaryDirectory] $name.lib]
    ::epcorner::spit $path $text
    return $path
}

# Return the text of one group block of the test library: from its opening line to its brace
proc block {text group} {
    set start [string first "        $group (" $text]
    if {$start < 0} {error "no $group in the test library"}
    set end [string first "\n        \}\n" $text $start]
    return [string range $text $start [expr {$end + 10}]]
}

# Read a library back against the test build
proc readback {path} {
    return [dict get [::epcorner::lvf::readback $path $::build ci [list $::cell]] problems]
}

test lvf-build-1 {every sampled table gets a sigma table on its own template, and the off-grid figures are kept} -body {
    list [lsort [dict keys [dict get $built sigma tables $cell]]] [lsort [dict keys [dict get $built sigma templates]]] \
        [llength [dict get $built rows]] [llength [dict get $built misses]]
} -result {{D|CLK|setup_rising|rise_constraint Q|CLK|rising_edge|cell_fall Q|CLK|rising_edge|cell_rise} {SIGMA_CONSTRAINT_4x4 SIGMA_DELAY_3x3} 3 0}

test lvf-write-1 {each sigma table sits in the timing group of its nominal table with sigma_type early_and_late} -body {
    set back [::epcorner::liberty::read $library]
    list [dict get $back $cell Q|CLK|rising_edge|ocv_sigma_cell_rise sigma_type] \
        [dict get $back $cell D|CLK|setup_rising|ocv_sigma_rise_constraint index1] \
        [string match "*lu_table_template (SIGMA_CONSTRAINT_4x4)*" $text]
} -result [list early_and_late [list 0.0186 0.3294 1.263 2.5074] 1]

test lvf-readback-1 {the written library reads back equal to the deviations recomputed from the values file} -body {
    readback $library
} -result {}

test lvf-readback-2 {cell_rise and cell_fall swapped fail, with either one the larger} -body {
    set results {}
    foreach keys [list $sampled [list Q|CLK|rising_edge|cell_fall Q|CLK|rising_edge|cell_rise D|CLK|setup_rising|rise_constraint]] name {rise_smaller rise_larger} {
        set swap_build [sample_build $name {} $keys]
        set swap_library [lindex [sample_library $swap_build] 0]
        set swapped [file join [temporaryDirectory] $name.lib]
        ::epcorner::spit $swapped [string map {ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_cell_fall ocv_sigma_cell_rise} [::epcorner::slurp $swap_library]]
        set problems [dict get [::epcorner::lvf::readback $swapped $swap_build ci [list $cell]] problems]
        lappend results [llength [dict get [::epcorner::lvf::readback $swap_library $swap_build ci [list $cell]] problems]] \
            [llength [lsearch -all $problems *ocv_sigma_cell_rise*]] [llength [lsearch -all $problems *ocv_sigma_cell_fall*]]
    }
    set results
} -result {0 9 9 0 9 9}

test lvf-readback-3 {a sigma table printed in ps under the ns time unit fails} -body {
    set block [block $text ocv_sigma_rise_constraint]
    set scaled [regsub -all {0\.00(\d)(\d\d)} $block {\1.\2}]
    set problems [readback [changed unit [string map [list $block $scaled] $text]]]
    list [llength $problems] [string match "*ocv_sigma_rise_constraint at (0, 0): *in the library against*" [lindex $problems 0]]
} -result {16 1}

test lvf-readback-4 {a sigma table in the wrong timing group fails as missing and as unknown} -body {
    set block [block $text ocv_sigma_cell_fall]
    set moved [string map [list $block {}] $text]
    set at [string first "timing_type : clear;" $moved]
    set problems [readback [changed moved [string replace $moved $at [expr {$at + 19}] "timing_type : clear;\n$block"]]]
    lsort $problems
} -result {{sg13g2_dfrbp_1 Q|RESET_B|clear|ocv_sigma_cell_fall is written, but no table of the samples has it} {sg13g2_dfrbp_1 has no Q|CLK|rising_edge|ocv_sigma_cell_fall, though the samples of Q|CLK|rising_edge|cell_fall passed}}

test lvf-readback-5 {a library without a sigma table that the samples have fails} -body {
    readback [changed missing [string map [list [block $text ocv_sigma_cell_rise] {}] $text]]
} -result {{sg13g2_dfrbp_1 has no Q|CLK|rising_edge|ocv_sigma_cell_rise, though the samples of Q|CLK|rising_edge|cell_rise passed}}

test lvf-readback-6 {a sigma table with a row too few fails with a clear message} -body {
    set block [block $text ocv_sigma_cell_rise]
    set cut [regsub {\n\s+"[^"]*", \\} $block {}]
    set path [changed rows [string map [list $block $cut] $text]]
    message {readback $path}
} -match glob -result {epcorner: */rows.lib: sg13g2_dfrbp_1 Q rising_edge ocv_sigma_cell_rise has 6 values for a 3 by 3 table}

test lvf-readback-7 {a non-numeric sigma value fails with a clear message} -body {
    set block [block $text ocv_sigma_cell_fall]
    set bad [regsub {(values \( \\\n\s+")[0-9.]+} $block {\1x}]
    set path [changed garbled [string map [list $block $bad] $text]]
    message {readback $path}
} -result {epcorner: Liberty text: 'x' is not a number}

test lvf-readback-8 {a sigma table without sigma_type early_and_late fails} -body {
    set block [block $text ocv_sigma_cell_rise]
    set plain [string map {"          sigma_type : early_and_late;\n" ""} $block]
    readback [changed plain [string map [list $block $plain] $text]]
} -result {{sg13g2_dfrbp_1 Q|CLK|rising_edge|ocv_sigma_cell_rise has sigma_type '', not early_and_late}}

test lvf-readback-9 {a value half a unit of the printed digit off passes and just past it fails} -body {
    set values [::epcorner::montecarlo::read_values [file join [::epcorner::montecarlo::folder $build ci] $cell.values.csv] Q|CLK|rising_edge|cell_rise 0,0]
    set sd [dict get [::epcorner::montecarlo::moments [dict values $values]] sd]
    set block [block $text ocv_sigma_cell_rise]
    set first [regexp -inline {values \( \\\n\s+"([0-9.]+)} $block]
    set results {}
    foreach offset {0.49e-5 0.51e-5 -0.51e-5} {
        set moved [string map [list "\"[lindex $first 1]," "\"[format %.8f [expr {$sd + $offset}]],"] $block]
        lappend results [llength [readback [changed offset [string map [list $block $moved] $text]]]]
    }
    set results
} -result {0 1 1}

test lvf-readback-10 {a table left out by a check must not be written} -body {
    set left_build [sample_build left Q|CLK|rising_edge|cell_fall]
    set problems [::epcorner::lvf::readback $library $left_build ci [list $cell]]
    dict get $problems problems
} -result {{sg13g2_dfrbp_1 Q|CLK|rising_edge|ocv_sigma_cell_fall is written, but Q|CLK|rising_edge|cell_fall missed a check}}

test lvf-readback-12 {a table that another check left out of the library must take its sigma table with it} -body {
    set nominal [block $text cell_fall]
    set both [string map [list $nominal {} [block $text ocv_sigma_cell_fall] {}] $text]
    set alone [string map [list $nominal {}] $text]
    list [readback [changed both $both]] [readback [changed alone $alone]]
} -result {{} {{sg13g2_dfrbp_1 Q|CLK|rising_edge|ocv_sigma_cell_fall is written without its nominal table Q|CLK|rising_edge|cell_fall}}}

test lvf-readback-11 {a missing library fails} -body {
    message {::epcorner::lvf::readback [file join [temporaryDirectory] nolib.lib] $build ci [list $cell]}
} -match glob -result {epcorner: no library to read back: */nolib.lib}

# The build of the sigma tables

test lvf-build-2 {a table whose samples miss off the grid is left out and listed with its error} -setup {
    set miss_build [sample_build miss]
    set statistics [::epcorner::read_variable [file join [::epcorner::montecarlo::folder $miss_build ci] $cell.statistics.tcl] statistics]
    set reference [dict get $statistics D|CLK|setup_rising|rise_constraint 3,3 sd]
    dict set statistics D|CLK|setup_rising|rise_constraint off sd 0.5
    ::epcorner::spit [file join [::epcorner::montecarlo::folder $miss_build ci] $cell.statistics.tcl] [list set statistics $statistics]\n
} -body {
    set result [::epcorner::lvf::build $miss_build ci [list $cell] $criteria]
    list [dict exists $result sigma tables $cell D|CLK|setup_rising|rise_constraint] \
        [lrange [lindex [dict get $result misses] 0] 0 1] [string match "sigma off the grid at (1.8852, 1.8852): table * ps against 500.000 ps from the samples, *" [lindex [dict get $result misses] 0 2]] \
        [expr {[::epcorner::lvf::read_misses $miss_build ci [list $cell]] eq [dict get $result misses]}]
} -result {0 {sg13g2_dfrbp_1 D|CLK|setup_rising|rise_constraint} 1 1}

test lvf-build-3 {a table whose samples missed a check gets no sigma table} -body {
    set skip_build [sample_build skip]
    ::epcorner::spit [file join [::epcorner::montecarlo::folder $skip_build ci] misses.txt] "$cell Q|CLK|rising_edge|cell_rise failed samples\n"
    set result [::epcorner::lvf::build $skip_build ci [list $cell] $criteria]
    list [dict exists $result sigma tables $cell Q|CLK|rising_edge|cell_rise] [dict get [lindex [dict get $result rows] 0] result]
} -result {0 {left out: failed samples}}

# OpenSTA's report

test lvf-report-1 {the report gives each arc's instance, cell, edge, clock slew, load and delay} -body {
    ::epcorner::lvf::parse_arcs [case lvf/normal.txt] normal 3
} -result {{_4_ sg13g2_dfrbp_1 rise 0.050000 0.001414 0.209670 Q|CLK|rising_edge} {_4_ sg13g2_dfrbp_1 fall 0.050000 0.001397 0.181460 Q|CLK|rising_edge} {_5_ sg13g2_dfrbp_1 rise 0.050000 0.001414 0.209670 Q|CLK|rising_edge} {_5_ sg13g2_dfrbp_1 fall 0.050000 0.001397 0.181460 Q|CLK|rising_edge}}

test lvf-report-2 {a report cut short, of another mode, a garbled Q line or an arc without its Q line fails} -body {
    set text [case lvf/normal.txt]
    set cut [string range $text 0 [expr {[string first "arc _5_ CLK fall" $text] - 1}]]
    set garbled [regsub {0\.209670    0\.209670 \^ _4_/Q} $text {0.2O9670    0.209670 ^ _4_/Q}]
    set lost [regsub {[^\n]*\^ _4_/Q \(sg13g2_dfrbp_1\)\n} $text {}]
    list [message {::epcorner::lvf::parse_arcs $cut normal 3}] [message {::epcorner::lvf::parse_arcs $text scalar 3}] \
        [message {::epcorner::lvf::parse_arcs $garbled normal 3}] [message {::epcorner::lvf::parse_arcs $lost normal 3}]
} -result {{epcorner: the OpenSTA report has no end line: it is cut short} {epcorner: report line 1: OpenSTA reports mode normal at quantile 3.0, not scalar at 3} {epcorner: report line 13: cannot read '   0.001414    0.020737    0.2O9670    0.209670 ^ _4_/Q (sg13g2_dfrbp_1)'} {epcorner: report line 2: arc _4_ rise has no Q line}}

test lvf-report-3 {a Q line on the other edge fails} -body {
    set text [string map {"^ _4_/Q (sg13g2_dfrbp_1)" "v _4_/Q (sg13g2_dfrbp_1)"} [case lvf/normal.txt]]
    message {::epcorner::lvf::parse_arcs $text normal 3}
} -result {epcorner: report line 13: _4_/Q moves on 'v', the arc asks for rise}

test lvf-report-4 {the latch's arcs start at GATE_N on the falling clock} -body {
    ::epcorner::lvf::parse_arcs [case lvf/latch.txt] normal 3
} -result {{r_dllrq_1 sg13g2_dllrq_1 rise 0.050000 0.030000 0.299752 Q|GATE_N|falling_edge} {r_dllrq_1 sg13g2_dllrq_1 fall 0.050000 0.030000 0.247941 Q|GATE_N|falling_edge}}

test lvf-report-5 {an arc line without its clock pin, or a block without its clock pin's line, fails} -body {
    set text [case lvf/latch.txt]
    set short [string map {"arc r_dllrq_1 GATE_N rise" "arc r_dllrq_1 rise"} $text]
    set lost [regsub {[^\n]*v r_dllrq_1/GATE_N \(sg13g2_dllrq_1\)\n} $text {}]
    list [message {::epcorner::lvf::parse_arcs $short normal 3}] [message {::epcorner::lvf::parse_arcs $lost normal 3}]
} -result {{epcorner: report line 2: cannot read 'arc r_dllrq_1 rise'} {epcorner: report line 2: arc r_dllrq_1 rise has no GATE_N line}}

# The comparison with the library

# Return a library of one cell whose CLK to Q tables are planes with their own slopes
proc plane_library {rise_sigma fall_sigma} {
    set index1 {0.02 0.1 0.4}
    set index2 {0.001 0.01 0.1}
    set library {}
    foreach table {cell_rise cell_fall} base {0.2 0.15} sigma [list $rise_sigma $fall_sigma] {
        set rows {}
        set deviations {}
        foreach x $index1 {
            set row {}
            set deviation {}
            foreach y $index2 {
                lappend row [expr {$base + 0.1 * $x + 2.0 * $y}]
                lappend deviation [expr {$sigma + 0.01 * $x + 0.02 * $y}]
            }
            lappend rows $row
            lappend deviations $deviation
        }
        dict set library c Q|CLK|rising_edge|$table [dict create index1 $index1 index2 $index2 rows $rows sigma_type {}]
        dict set library c Q|CLK|rising_edge|ocv_sigma_$table [dict create index1 $index1 index2 $index2 rows $deviations sigma_type early_and_late]
    }
    return $library
}

test lvf-compare-1 {in normal mode the delay is nominal plus 3 sigma, and just past the tolerance fails} -body {
    set library [plane_library 0.004 0.002]
    # By hand at slew 0.05 and load 0.002: rise 0.2 + 0.005 + 0.004 + 3 (0.004 + 0.0005 + 0.00004)
    set hand [expr {0.209 + 3 * 0.00454}]
    set row [lindex [::epcorner::lvf::compare [list [list r c rise 0.05 0.002 [format %.6f $hand] Q|CLK|rising_edge]] $library normal 3 6] 0]
    set tolerance [lindex $row 9]
    set results [list [lindex $row 10] [format %.6f [lindex $row 8]]]
    foreach delay [list [expr {$hand + $tolerance * 0.99}] [expr {$hand + $tolerance * 1.01}] [expr {$hand - $tolerance * 1.01}]] {
        lappend results [lindex [::epcorner::lvf::compare [list [list r c rise 0.05 0.002 $delay Q|CLK|rising_edge]] $library normal 3 6] 0 10]
    }
    set results
} -result {1 0.222620 1 0 0}

test lvf-compare-2 {in scalar mode the delay is the nominal table alone} -body {
    set library [plane_library 0.004 0.002]
    set rows [::epcorner::lvf::compare [list {r c rise 0.05 0.002 0.209000 Q|CLK|rising_edge} {r c fall 0.05 0.002 0.159000 Q|CLK|rising_edge} {r c rise 0.05 0.002 0.222620 Q|CLK|rising_edge}] $library scalar 3 6]
    lmap row $rows {lindex $row 10}
} -result {1 1 0}

test lvf-compare-3 {swapped rise and fall sigma tables fail in normal mode, with either one the larger} -body {
    set results {}
    foreach {rise fall} {0.004 0.002 0.002 0.004} {
        set right [plane_library $rise $fall]
        set swapped [plane_library $fall $rise]
        set arcs {}
        foreach row [::epcorner::lvf::compare [list {r c rise 0.05 0.002 0 Q|CLK|rising_edge} {r c fall 0.05 0.002 0 Q|CLK|rising_edge}] $right normal 3 6] {
            lappend arcs [list r c [lindex $row 2] 0.05 0.002 [format %.6f [lindex $row 8]] Q|CLK|rising_edge]
        }
        lappend results [lmap row [::epcorner::lvf::compare $arcs $right normal 3 6] {lindex $row 10}] \
            [lmap row [::epcorner::lvf::compare $arcs $swapped normal 3 6] {lindex $row 10}]
    }
    set results
} -result {{1 1} {0 0} {1 1} {0 0}}

test lvf-compare-5 {an arc's key picks its tables: a latch arc is held to its own falling_edge tables, and a flip-flop clocked on the wrong edge finds none} -body {
    set library [plane_library 0.004 0.002]
    dict for {key table} [dict get $library c] {dict set library c [string map {Q|CLK|rising_edge Q|GATE_N|falling_edge} $key] $table}
    set hand [expr {0.2 + 0.1 * 0.05 + 2.0 * 0.002 + 3 * (0.004 + 0.01 * 0.05 + 0.02 * 0.002)}]
    set row [lindex [::epcorner::lvf::compare [list [list r c rise 0.05 0.002 [format %.6f $hand] Q|GATE_N|falling_edge]] $library normal 3 6] 0]
    list [lindex $row 10] [message {::epcorner::lvf::compare {{r c rise 0.05 0.002 0.2 Q|CLK|falling_edge}} $library normal 3 6}]
} -result {1 {epcorner: the library has no c Q|CLK|falling_edge|cell_rise for r}}

test lvf-compare-4 {an arc of a cell or table that the library lacks, or an arc without its key, fails} -body {
    list [message {::epcorner::lvf::compare {{r other rise 0.05 0.002 0.2 Q|CLK|rising_edge}} [plane_library 0.004 0.002] normal 3 6}] \
        [message {::epcorner::lvf::compare {{r c rise 0.05 0.002 0.2}} [plane_library 0.004 0.002] normal 3 6}]
} -result {{epcorner: the library has no other Q|CLK|rising_edge|cell_rise for r} {epcorner: garbled arc 'r c rise 0.05 0.002 0.2'}}

# OpenSTA on the committed ci library

test lvf-sta-1 {OpenSTA on the committed ci library gives nominal in scalar mode and nominal plus 3 sigma in normal mode} -constraints {} -body {
    set timed [::epcorner::lvf::timing [file join $top liberty ci tt.lib] [file join [temporaryDirectory] sta_ci]]
    list [dict get $timed problems] [llength [dict get $timed rows scalar]] [llength [dict get $timed rows normal]] \
        [expr {[lindex [dict get $timed rows normal] 0 5] > [lindex [dict get $timed rows scalar] 0 5] + 0.003}]
} -result {{} 8 8 1}

test lvf-sta-2 {a copy whose CLK to Q rise sigma is marked early only, which OpenSTA leaves out of a late path, fails in normal mode} -body {
    set library_text [::epcorner::slurp [file join $top liberty ci tt.lib]]
    set start [string first "ocv_sigma_cell_rise (" $library_text]
    set at [string first "sigma_type : early_and_late;" $library_text $start]
    set path [file join [temporaryDirectory] early.lib]
    ::epcorner::spit $path [string replace $library_text $at [expr {$at + 27}] "sigma_type : early;"]
    set timed [::epcorner::lvf::timing $path [file join [temporaryDirectory] sta_early]]
    list [llength [lsearch -all [dict get $timed problems] "scalar mode:*"]] [llength [lsearch -all [dict get $timed problems] "normal mode:* rise *"]] \
        [llength [lsearch -all [dict get $timed problems] "normal mode:* fall *"]]
} -result {0 4 0}

test lvf-sta-5 {OpenSTA on the committed full library holds the clock to Q arcs of the four flip-flops and the latch in both modes} -body {
    set timed [::epcorner::lvf::timing [file join $top liberty full tt.lib] [file join [temporaryDirectory] sta_full] {shift lvf_registers}]
    set cells [lsort -unique [lmap row [dict get $timed rows normal] {lindex $row 1}]]
    set moved [lmap scalar [dict get $timed rows scalar] normal [dict get $timed rows normal] {
        expr {[lindex $normal 5] > [lindex $scalar 5] ? 1 : 0}}]
    list [dict get $timed problems] [llength [dict get $timed rows normal]] $cells [llength [lsearch -all $moved 1]]
} -result {{} 18 {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1} 17}

test lvf-sta-3 {a design without its file fails before OpenSTA runs} -body {
    ::epcorner::lvf::timing [file join $top liberty ci tt.lib] [file join [temporaryDirectory] sta_none] {shift nodesign}
} -returnCodes error -match glob -result {*no design file*nodesign.v*}

test lvf-sta-4 {each scope names its designs, the full one a register of each flip-flop} -body {
    list [dict get $::epcorner::lvf::designs ci] [dict get $::epcorner::lvf::designs full] \
        [file exists [file join $top sta lvf_registers.v]] [file exists [file join $top sta lvf_registers.sdc]]
} -result {shift {shift lvf_registers} 1 1}

cleanupTests
