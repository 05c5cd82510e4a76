# Monte Carlo tests: generator, sample draws, sample decks and statistics

source [file join [file dirname [info script]] setup.tcl]
lassign [load_spec] criteria cells
set flop sg13g2_dfrbp_1
set coefficients [::epcorner::variant::read_spec [file join $top spec variation.tcl]]

# Generator

test montecarlo-generator-1 {PCG32 at seed 42 and sequence 54 gives the published outputs of the PCG demonstration program} -body {
    set generator [::epcorner::random::generator 42 54]
    lmap k {1 2 3 4 5 6} {format 0x%08x [::epcorner::random::next generator]}
} -result {0xa15c02b7 0x7b47f409 0xba1d3330 0x83d2f293 0xbfa4784b 0xcbed606e}

test montecarlo-generator-2 {the next sequence gives other outputs, so the comparison above is not loose} -body {
    set generator [::epcorner::random::generator 42 55]
    expr {[format 0x%08x [::epcorner::random::next generator]] ne "0xa15c02b7"}
} -result 1

test montecarlo-generator-3 {FNV-1a 64 gives the published values of its test strings} -body {
    lmap text {"" a foobar} {format %016llx [::epcorner::random::fnv1a64 $text]}
} -result {cbf29ce484222325 af63dc4c8601ec8c 85944171f73967e8}

test montecarlo-generator-4 {a seed that is not a whole number fails} -body {
    message {::epcorner::random::sample 1.5 sg13g2_dfrbp_1 1}
} -result {epcorner: base seed must be a whole number of zero or more: '1.5'}

test montecarlo-generator-5 {Box-Muller draws equal the transform worked by hand on the same uniforms} -body {
    set generator [::epcorner::random::sample 1 $flop 7]
    set copy $generator
    set drawn [::epcorner::random::normals generator 3]
    set u [lmap k {1 2 3 4} {expr {([::epcorner::random::next copy] + 0.5) / 2.0 ** 32}}]
    set pi [expr {acos(-1)}]
    set hand [list [expr {sqrt(-2 * log([lindex $u 0])) * cos(2 * $pi * [lindex $u 1])}] \
        [expr {sqrt(-2 * log([lindex $u 0])) * sin(2 * $pi * [lindex $u 1])}] \
        [expr {sqrt(-2 * log([lindex $u 2])) * cos(2 * $pi * [lindex $u 3])}]]
    set worst 0
    foreach a $drawn b $hand {set worst [expr {max($worst, abs($a - $b))}]}
    expr {$worst < 1e-12}
} -result 1

# Sample draws

# Write the shift file of one sample and return its text
proc sample_text {cell index} {
    set subckt [::epcorner::kit::subckt $cell]
    set drawn [::epcorner::variant::sample $subckt $::coefficients 1 $index]
    set path [file join [temporaryDirectory] $cell.$index.csv]
    ::epcorner::variant::write_file $path [::epcorner::variant::sample_vector $drawn]
    return [::epcorner::slurp $path]
}

test montecarlo-sample-1 {one transistor's printed shift equals the spec's components times draws taken in the test} -body {
    set subckt [::epcorner::kit::subckt $flop]
    set text [sample_text $flop 3]

    # Walk the generator by hand to the fifth transistor: three draws each, four uniforms a three
    set generator [::epcorner::random::sample 1 $flop 3]
    set devices [dict get $subckt devices]
    for {set k 0} {$k < 4} {incr k} {::epcorner::random::normals generator 3}
    set device [lindex $devices 4]
    set draws [::epcorner::random::normals generator 3]
    set class [dict get $device model]
    set area [expr {[dict get $device params w] * 1e6 * [dict get $device params l] * 1e6}]
    set shift 0.0
    foreach component {rdd ler otv} draw $draws {
        set shift [expr {$shift + $draw * [dict get $::coefficients $class $component] / sqrt($area)}]
    }
    set line [lsearch -inline [split $text \n] "[dict get $device name],*"]
    string equal $line "[dict get $device name],[format %.9g $shift]"
} -result 1

test montecarlo-sample-2 {samples drawn in two orders, between draws of another cell, are the same byte for byte} -body {
    set forward [lmap index {1 2 3 4} {sample_text $flop $index}]
    set backward {}
    foreach index {4 3 2 1} {
        sample_text sg13g2_slgcp_1 $index
        set backward [linsert $backward 0 [sample_text $flop $index]]
    }
    expr {$forward eq $backward && [lindex $forward 0] ne [lindex $forward 1]}
} -result 1

test montecarlo-sample-3 {a sample file with a missing transistor fails when the samples are read} -setup {
    set build [file join [temporaryDirectory] missing]
    set path [::epcorner::montecarlo::sample_path $build ci $flop 1]
    file mkdir [file dirname $path]
    ::epcorner::spit $path [join [lrange [split [sample_text $flop 1] \n] 0 end-2] \n]\n
} -body {
    message {::epcorner::montecarlo::read_samples $build ci $flop 1}
} -result {epcorner: shift vector has no value for XP15}

# Moments

test montecarlo-moments-1 {the moments of five values equal the hand formulas within 1e-9 relative} -body {
    set values {1.0 2.0 3.0 4.0 10.0}
    set m [::epcorner::montecarlo::moments $values]

    # Hand: mean 4, squared deviations 50, cubed 180, fourth powers 1394
    set n 5.0
    set g1 [expr {(180 / $n) / pow(50 / $n, 1.5)}]
    set g2 [expr {(1394 / $n) / pow(50 / $n, 2) - 3}]
    set hand [dict create mean 4.0 sd [expr {sqrt(50 / 4.0)}] \
        skewness [expr {sqrt($n * ($n - 1)) / ($n - 2) * $g1}] \
        kurtosis [expr {(($n + 1) * $g2 + 6) * ($n - 1) / (($n - 2) * ($n - 3))}] \
        se_sd [expr {sqrt(50 / 4.0) / sqrt(8.0)}] min 1.0 max 10.0]
    set worst 0
    dict for {name value} $hand {
        set worst [expr {max($worst, abs([dict get $m $name] - $value) / abs($value))}]
    }
    list [expr {$worst < 1e-9}] [dict get $m n]
} -result {1 5}

test montecarlo-moments-2 {values in the other order give the same moments, least and greatest} -body {
    expr {[::epcorner::montecarlo::moments {10.0 4.0 3.0 2.0 1.0}] eq [::epcorner::montecarlo::moments {1.0 2.0 3.0 4.0 10.0}]}
} -result 1

test montecarlo-moments-3 {fewer than four samples fail for the kurtosis} -body {
    message {::epcorner::montecarlo::moments {1 2 3}}
} -result {epcorner: moments: 3 values, the excess kurtosis needs at least 4}

test montecarlo-moments-4 {a non-numeric result fails} -body {
    message {::epcorner::montecarlo::moments {1 2 fail 4}}
} -result {epcorner: moments: 'fail' is not a number}

test montecarlo-moments-5 {equal values fail, as their skewness is undefined} -body {
    message {::epcorner::montecarlo::moments {2 2 2 2}}
} -result {epcorner: moments: all 4 values are equal, so skewness and kurtosis are undefined}

# Agreement of a deviation with the root-sum-square

test montecarlo-agree-1 {a deviation three standard errors above the root-sum-square passes, just past it fails} -body {
    list [dict get [::epcorner::montecarlo::agree 1.3 0.1 1.0 3] pass] \
        [dict get [::epcorner::montecarlo::agree 1.3 0.1 0.9999 3] pass]
} -result {1 0}

test montecarlo-agree-2 {below the root-sum-square as well, each side past its bound fails} -body {
    list [dict get [::epcorner::montecarlo::agree 1.0 0.1 1.29 3] pass] \
        [dict get [::epcorner::montecarlo::agree 1.0 0.1 1.31 3] pass] \
        [dict get [::epcorner::montecarlo::agree 2.0 0.2 1.0 3] pass] \
        [dict get [::epcorner::montecarlo::agree 0.5 0.05 1.0 3] pass]
} -result {1 0 0 0}

test montecarlo-agree-3 {a garbled deviation fails} -body {
    message {::epcorner::montecarlo::agree nan 0.1 1.0 3}
} -result {epcorner: agreement: standard deviation is not a number of zero or more: 'nan'}

# Drawn shifts against a standard normal

# Return samples of two transistors whose normalised shifts have mean c and deviation d
proc normal_case {c d} {
    set spread [expr {$d * sqrt(7.0 / 8.0)}]
    set samples {}
    foreach index {1 2 3 4} sign {1 -1 1 -1} {
        dict set samples $index [dict create A [expr {2.0 * ($c + $sign * $spread)}] B [expr {0.5 * ($c - $sign * $spread)}]]
    }
    return $samples
}

test montecarlo-normal-1 {a pooled mean within three standard errors of 0 passes, just past fails} -body {
    set bound [expr {3 / sqrt(8.0)}]
    list [dict get [::epcorner::montecarlo::normal_check [normal_case [expr {$bound * 0.999}] 1.0] {A 2.0 B 0.5} 3] pass] \
        [dict get [::epcorner::montecarlo::normal_check [normal_case [expr {$bound * 1.001}] 1.0] {A 2.0 B 0.5} 3] pass] \
        [dict get [::epcorner::montecarlo::normal_check [normal_case [expr {-$bound * 1.001}] 1.0] {A 2.0 B 0.5} 3] pass]
} -result {1 0 0}

test montecarlo-normal-2 {a deviation past three standard errors of 1 fails on either side} -body {
    set bound [expr {3 / sqrt(14.0)}]
    lmap d [list [expr {1 + $bound * 0.999}] [expr {1 + $bound * 1.001}] [expr {1 - $bound * 1.001}]] {
        dict get [::epcorner::montecarlo::normal_check [normal_case 0.0 $d] {A 2.0 B 0.5} 3] pass
    }
} -result {1 0 0}

test montecarlo-normal-3 {a sample without a transistor's shift fails} -body {
    message {::epcorner::montecarlo::normal_check {1 {A 1.0}} {A 2.0 B 0.5} 3}
} -result {epcorner: sample 1 has no shift for B}

test montecarlo-normal-4 {a non-numeric shift fails} -body {
    message {::epcorner::montecarlo::normal_check {1 {A 1.0 B x}} {A 2.0 B 0.5} 3}
} -result {epcorner: sample 1: the shift of B is not a number: 'x'}

# Sigma grid and points

set axis1 {0.1 0.2 0.4 0.8 1.6 3.2 6.4}
set axis2 {0.01 0.03 0.05 0.11 0.2 0.27 0.5 0.9 1.4}

test montecarlo-grid-1 {the sigma grid is both ends and the middle, with the added points} -body {
    list [::epcorner::montecarlo::grid $axis1] [::epcorner::montecarlo::grid $axis1 {3.2}] \
        [::epcorner::montecarlo::grid $axis2] [::epcorner::montecarlo::grid {}] [::epcorner::montecarlo::grid $axis1 {0.8 6.4}]
} -result {{0 3 6} {0 3 5 6} {0 4 8} 0 {0 3 6}}

test montecarlo-grid-2 {an added point that is not a point of the axis fails} -body {
    message {::epcorner::montecarlo::grid $axis1 {3.0}}
} -result {epcorner: sigma grid point 3.0 is not a point of the axis {0.1 0.2 0.4 0.8 1.6 3.2 6.4}}

test montecarlo-grid-3 {the value off the grid is the centre of the upper interval of the sigma grid} -body {
    list [::epcorner::montecarlo::offgrid $axis1 {0 3 6}] [::epcorner::montecarlo::offgrid $axis1 {0 3 5 6}] \
        [::epcorner::montecarlo::offgrid $axis2 {0 4 8}] [::epcorner::montecarlo::offgrid {} 0]
} -result {3.6 4.8 0.8 {}}

test montecarlo-grid-4 {points run from the reference outward, the point off the grid last with its axis values} -body {
    ::epcorner::montecarlo::points $axis1 $axis2
} -result {{3 4 grid} {3 0 grid} {0 4 grid} {6 4 grid} {3 8 grid} {0 0 grid} {6 0 grid} {0 8 grid} {6 8 grid} {3.6 0.8 off}}

test montecarlo-grid-5 {an added point keeps the reference at the nominal middle and moves the point off the grid above it} -body {
    set points [::epcorner::montecarlo::points $axis1 $axis1 {3.2}]
    list [llength $points] [lrange $points 0 4] [lindex $points end]
} -result {17 {{3 3 grid} {3 0 grid} {0 3 grid} {5 3 grid} {3 5 grid}} {4.8 4.8 off}}

test montecarlo-grid-6 {a one-axis table takes its two ends, its middle and the centre of its upper interval} -body {
    ::epcorner::montecarlo::points {0.1 0.2 0.3 0.5 0.8 1.3 2.1 3.4} {}
} -result {{4 0 grid} {0 0 grid} {7 0 grid} {2.1 {} off}}

test montecarlo-grid-7 {constraint tables add the spec's sigma points, delay tables none} -body {
    list [::epcorner::montecarlo::added_by $criteria [dict create arc {type setup_rising}]] \
        [::epcorner::montecarlo::added_by $criteria [dict create arc {type min_pulse_width}]] \
        [::epcorner::montecarlo::added_by $criteria [dict create arc {type rising_edge}]]
} -result [list [dict get $criteria sigma_constraint_slews] [dict get $criteria sigma_constraint_slews] {}]

test montecarlo-spot-1 {a grid point is named by its indices and the point off the grid by its role, with its axis values} -body {
    set info [dict create index1 $axis1 index2 $axis2]
    list [::epcorner::montecarlo::spot {3 4 grid}] [::epcorner::montecarlo::spot {3.6 0.8 off}] \
        [::epcorner::montecarlo::where $info {3 4 grid}] [::epcorner::montecarlo::where $info {3.6 0.8 off}]
} -result {3,4 off {0.8 0.2} {3.6 0.8}}

# Apply a predictor's terms to deviations given by a function of the axis values
proc carried {terms function} {
    set sum 0.0
    foreach term $terms {
        lassign $term i j coefficient
        set sum [expr {$sum + $coefficient * [$function [lindex $::axis1 $i] [lindex $::axis2 $j]]}]
    }
    return $sum
}
proc bilinear {x y} {expr {1.5 + 2.0 * $x - 0.7 * $y + 0.9 * $x * $y}}
proc additive {x y} {expr {1.5 + 2.0 * $x - 0.7 * $y}}

test montecarlo-predict-1 {the point off the grid interpolates a bilinear deviation exactly from the four sigma-grid points around it} -body {
    set predictors [::epcorner::montecarlo::off_predictors 3.6 0.8 $axis1 $axis2 {0 3 6} {0 4 8}]
    set terms [lindex $predictors 0]
    list [llength $predictors] [lmap term $terms {lrange $term 0 1}] [expr {abs([carried $terms bilinear] - [bilinear 3.6 0.8]) < 1e-12}]
} -result {1 {{3 4} {6 4} {3 8} {6 8}} 1}

test montecarlo-predict-5 {off the grid of a one-axis table the deviation is carried on the line through its last two points} -body {
    set axis {0.1 0.2 0.3 0.5 0.8 1.3 2.1 3.4}
    set terms [lindex [::epcorner::montecarlo::off_predictors 2.1 {} $axis {} {0 4 7} {0}] 0]
    list [lmap term $terms {lrange $term 0 1}] [lmap term $terms {format %.4f [lindex $term 2]}]
} -result {{{4 0} {7 0}} {0.5000 0.5000}}

test montecarlo-predict-2 {a slow end carries the deviation of its row on in proportion to the slew step} -body {
    set terms [lindex [::epcorner::montecarlo::predictors 6 4 {{3 4} {3 0} {0 4}} $axis1 $axis2 {3 4}] 0]
    list $terms [expr {abs([carried $terms bilinear] - [bilinear 6.4 0.2]) < 1e-12}]
} -result {{{3 4 9.0} {0 4 -8.0}} 1}

test montecarlo-predict-3 {a corner point takes the plane through the reference lines first} -body {
    set done {{3 4} {3 0} {0 4} {6 4} {3 8}}
    set terms [lindex [::epcorner::montecarlo::predictors 6 8 $done $axis1 $axis2 {3 4}] 0]
    list $terms [expr {abs([carried $terms additive] - [additive 6.4 1.4]) < 1e-12}]
} -result {{{3 8 1} {6 4 1} {3 4 -1}} 1}

test montecarlo-predict-4 {the first point out from the reference carries its deviation alone} -body {
    ::epcorner::montecarlo::predictors 3 0 {{3 4}} $axis1 $axis2 {3 4}
} -result {{{3 4 1}}}

# Sample plan and deck

# Return a plan and results of one search table on the two axes, nominal answer 100 ps
proc search_case {} {
    set measurements {}
    set entries {}
    set results {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 9} {incr j} {
            set id search.T.$i.$j
            dict set measurements $id [dict create id $id kind search]
            dict set entries T $i,$j [list $id value]
            dict set results $id [dict create status ok values [list value [list [expr {100e-12 + $i * 1e-12}] 5e-10]] transients 5]
        }
    }
    set plan [dict create cell $::flop tables [dict create T [dict create index1 $::axis1 index2 $::axis2]] \
        entries $entries measurements $measurements]
    return [list $plan $results]
}

# Add no points to a sigma grid
proc no_points {info} {return {}}

# Build the test table's search off the grid, whose nominal value is 105 ps
proc off_case {key info x y} {
    return [dict create pairs [list search.T.off value] measurements [list [dict create id search.T.off kind search x $x y $y]] base 105e-12]
}

# Plan the test table's samples
proc sample_case {plan results} {
    return [::epcorner::montecarlo::plan $plan $results T no_points off_case]
}

test montecarlo-session-1 {the reference search starts from nominal moved by the linear prediction, with the spec's margin} -body {
    lassign [search_case] plan results
    set sample_plan [sample_case $plan $results]
    set first [lindex [::epcorner::montecarlo::session $sample_plan $results $::criteria {T {3.4 0.004}}] 0]
    set margin [expr {max([dict get $::criteria margin_sample], [dict get $::criteria margin_sample_share] * 4e-12)}]
    list [dict get $first id] [format %.4g [dict get $first prediction]] [expr {abs([dict get $first margin] - $margin) < 1e-24}] \
        [dict get $first carry predictors]
} -result {search.T.3.4 1.07e-10 1 {}}

test montecarlo-session-2 {the search off the grid starts from the interpolated nominal value and carries the four grid answers around it} -body {
    lassign [search_case] plan results
    set sample_plan [sample_case $plan $results]
    set last [lindex [::epcorner::montecarlo::session $sample_plan $results $::criteria {T {3.4 0.004}}] end]
    list [dict get $last id] [dict get $last x] [dict get $last y] [format %.4g [dict get $last prediction]] \
        [lmap term [lindex [dict get $last carry predictors] 0] {list [lindex $term 0] [format %.4g [lindex $term 1]] [format %.3f [lindex $term 2]]}]
} -result {search.T.off 3.6 0.8 1.09e-10 {{mc0 1.03e-10 0.250} {mc3 1.06e-10 0.250} {mc4 1.03e-10 0.250} {mc8 1.06e-10 0.250}}}

test montecarlo-session-3 {a table without a nominal answer at a sample point fails} -body {
    lassign [search_case] plan results
    dict set results search.T.0.0 status fail
    message {sample_case $plan $results}
} -result {epcorner: T has no nominal answer at (0, 0) to start a sample's search from}

test montecarlo-session-4 {the sample plan keeps each table's sigma grid and the base off it} -body {
    lassign [search_case] plan results
    set sample_plan [sample_case $plan $results]
    list [dict get $sample_plan sigma T grid1] [dict get $sample_plan sigma T grid2] [dict get $sample_plan sigma T base] \
        [dict get $sample_plan entries T off]
} -result {{0 3 6} {0 4 8} 105e-12 {search.T.off value}}

test montecarlo-off-1 {off the grid a delay table times its own transient and a constraint table searches from the nominal table interpolated there} -body {
    set spec [dict get $cells cells $flop]
    set grids [::epcorner::plan::grids $criteria]
    set info_table [::epcorner::plan::tables $spec $grids]
    set delay [dict get $info_table Q|CLK|rising_edge|cell_rise]
    dict set delay state [lrange [dict get $delay states] 0 0]
    set setup [dict get $info_table D|CLK|setup_rising|rise_constraint]
    dict set setup state [lrange [dict get $setup states] 0 0]

    # Give the setup table rows whose corners all differ: value = 0.1 + 0.01 i + 0.001 j
    set rows {}
    for {set i 0} {$i < [llength [dict get $setup index1]]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [dict get $setup index2]]} {incr j} {lappend row [expr {0.1 + 0.01 * $i + 0.001 * $j}]}
        lappend rows $row
    }
    set tables [dict create D|CLK|setup_rising|rise_constraint [dict create status ok rows $rows] Q|CLK|rising_edge|cell_rise [dict create status ok rows {}]]
    set built_delay [::epcorner::montecarlo::Off $spec $criteria $grids $tables Q|CLK|rising_edge|cell_rise $delay 1.4184 0.1695]
    set built_setup [::epcorner::montecarlo::Off $spec $criteria $grids $tables D|CLK|setup_rising|rise_constraint $setup 1.8852 1.8852]

    # By hand: 1.8852 lies halfway between 1.263 (index 5) and 2.5074 (index 6) on both axes
    set hand [expr {(0.1 + 0.01 * 5.5 + 0.001 * 5.5) * 1e-9}]
    list [dict get $built_delay pairs] [dict get [lindex [dict get $built_delay measurements] 0] kind] \
        [lindex [dict get $built_setup pairs] 1] [dict get [lindex [dict get $built_setup measurements] 0] kind] \
        [expr {abs([dict get $built_setup base] - $hand) < 1e-21}]
} -result {{delay.Q.clock.-.mc.off e1.delay} delay value search 1}

test montecarlo-moves-1 {a sample's linear prediction is the sum of slope times shift at each point, and a missing shift fails} -body {
    set rows [list [dict create cell c arc T point 3.4 transistor A slope 0.002] [dict create cell c arc T point 3.4 transistor B slope -0.001] \
        [dict create cell c arc T point 0.0 transistor A slope 0.001] [dict create cell c arc T point 0.0 transistor B slope 0.003]]
    set moves [::epcorner::montecarlo::moves $rows c {A 3.0 B 2.0}]
    list [format %.6g [dict get $moves T 3.4]] [format %.6g [dict get $moves T 0.0]] \
        [message {::epcorner::montecarlo::moves $rows c {A 3.0}}]
} -result {0.004 0.009 {epcorner: the sample has no shift for c B}}

# Statistics of sample results

test montecarlo-statistics-1 {a failed sample fails its point with the count, and the point gets no moments} -body {
    lassign [search_case] plan results
    set sample_plan [sample_case $plan $results]
    set samples {}
    foreach index {1 2 3 4 5} {
        dict set results search.T.off [dict create status ok values {value {1e-10 5e-10}} transients 5]
        set r [dict map {id record} $results {dict set record values value [list [expr {1e-10 + $index * 1e-12}] 5e-10]}]
        if {$index == 2} {dict set r search.T.3.4 [dict create status fail reason "no switch" values {} transients 9]}
        dict set samples $index $r
    }
    set statistics [::epcorner::montecarlo::statistics [::epcorner::montecarlo::values $sample_plan $samples $::criteria]]
    list [dict get $statistics T 3,4 failed] [dict get $statistics T 3,4 reason] \
        [format %.6g [dict get $statistics T 0,0 sd]]
} -result {1 {sample 2: search.T.3.4: no switch} 0.00158114}

test montecarlo-values-1 {a values file with a garbled value fails} -setup {
    set path [file join [temporaryDirectory] values.csv]
    ::epcorner::spit $path "key,i,j,role,sample,value_ns\nT,3,4,grid,1,0.1\nT,3,4,grid,2,0.1x\n"
} -body {
    message {::epcorner::montecarlo::read_values $path T 3,4}
} -match glob -result {epcorner: */values.csv line 3: value is not a number: '0.1x'}

test montecarlo-misses-1 {a garbled misses line fails} -setup {
    set build [file join [temporaryDirectory] misses]
    file mkdir [::epcorner::montecarlo::folder $build ci]
    ::epcorner::spit [file join [::epcorner::montecarlo::folder $build ci] misses.txt] "sg13g2_dfrbp_1\n"
} -body {
    message {::epcorner::montecarlo::read_misses $build ci sg13g2_dfrbp_1}
} -match glob -result {epcorner: */misses.txt line 1 is not 'cell table reason': sg13g2_dfrbp_1}

# Byte comparison of the order check

test montecarlo-same-1 {equal files pass and one changed digit fails, in both orders} -setup {
    set a [file join [temporaryDirectory] same_a.csv]
    set b [file join [temporaryDirectory] same_b.csv]
    ::epcorner::spit $a "transistor,shift_mV\nXN1,1.25\n"
    ::epcorner::spit $b "transistor,shift_mV\nXN1,1.26\n"
} -body {
    list [::epcorner::montecarlo::same t $a $a] [llength [::epcorner::montecarlo::same t $a $b]] \
        [llength [::epcorner::montecarlo::same t $b $a]] [string match {*at character 28*} [::epcorner::montecarlo::same t $a $b]]
} -result {{} 1 1 1}

test montecarlo-same-2 {a missing file fails} -body {
    message {::epcorner::montecarlo::same t [file join [temporaryDirectory] nofile.csv] [file join [temporaryDirectory] nofile.csv]}
} -match glob -result {epcorner: order check: t: no file */nofile.csv}

test report-row-1 {a table's reference row prints the deviation, its standard error and the root-sum-square in ps, the values in ns} -body {
    # Take the CLK to Q rise of sg13g2_dfrbp_1 in the main job, in ns
    set row [dict create key Q|CLK|rising_edge|cell_rise nominal 0.38836 mean 0.38934 sd 0.006736 se_sd 0.00068 \
        rss 0.006231 skewness 0.645 kurtosis 0.985 min 0.37657 max 0.41161 result pass]
    set failed [dict create key Q|CLK|rising_edge|cell_fall nominal 0.34698 rss 0.006239 result failed]
    list [::epcorner::montecarlo::ReferenceRow $row] [::epcorner::montecarlo::ReferenceRow $failed]
} -result {{Q|CLK|rising_edge|cell_rise 0.38836 0.38934 +0.980 6.736 0.680 6.231 0.645 0.985 0.37657 0.41161 pass} {Q|CLK|rising_edge|cell_fall 0.34698 - - - - 6.239 - - - - failed}}

cleanupTests
