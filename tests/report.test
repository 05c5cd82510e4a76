# Report text tests

source [file join [file dirname [info script]] setup.tcl]

test growth-1 {a session whose size grew says so, with the growth a transient} -body {
    ::epcorner::report::Growth 31.3 45.7 3787
} -result {It grew by 14.4 MB, 3.9 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.}

test growth-2 {a session whose size fell is flat} -body {
    ::epcorner::report::Growth 45.7 31.3 3787
} -result {It did not grow over the session: it stays flat.}

test growth-3 {the smallest growth is not called flat} -body {
    string match "It grew*" [::epcorner::report::Growth 31.300 31.301 1000]
} -result 1

test growth-4 {a missing memory figure fails} -body {
    message {::epcorner::report::Growth 31.3 {} 10}
} -result {epcorner: memory figure missing or garbled: ''}

test growth-5 {a garbled memory figure fails} -body {
    message {::epcorner::report::Growth 31.3 45,7 10}
} -result {epcorner: memory figure missing or garbled: '45,7'}

test tables-1 {delay and constraint tables are counted apart} -body {
    ::epcorner::report::TableCounts {tables {
        a {arc {type rising_edge}} b {arc {type clear}} c {arc {type setup_rising}}
        d {arc {type min_pulse_width}} e {arc {type hold_rising}}}}
} -result {2 3}

test tables-2 {a plan without constraint tables fails} -body {
    message {::epcorner::report::TableCounts {tables {a {arc {type rising_edge}}}}}
} -result {epcorner: plan holds no delay or no constraint table}

test tables-3 {a plan without tables fails} -body {
    message {::epcorner::report::TableCounts {cell x}}
} -match glob -result {*tables*}

test headed-1 {the heading goes under the title and names the command} -body {
    set lines [split [::epcorner::report::headed "# Title\n\nBody" [::epcorner::report::heading "bin/epcorner step-study"]] \n]
    list [lindex $lines 0] [string match {Made by `bin/epcorner step-study` at commit *} [lindex $lines 2]] [lindex $lines end]
} -result {{# Title} 1 Body}

test headed-2 {a report without a title line fails} -body {
    message {::epcorner::report::headed "Body only" "Made by `bin/epcorner step-study` at commit 0000000."}
} -result {epcorner: report has no title line}

test publish-1 {a report that names no run is not published} -body {
    set build [makeDirectory publish]
    file mkdir [file join $build reports]
    ::epcorner::spit [file join $build reports step_study.md] "# Step study\n\nNo heading here.\n"
    message {::epcorner::report::publish $build ci}
} -match glob -result {epcorner: report names no run: *step_study.md*}

test publish-2 {a missing report is not published} -body {
    message {::epcorner::report::publish [makeDirectory empty] ci}
} -match glob -result {epcorner: report missing: *step_study.md*}

test row-1 {bars inside a table key are escaped, the cells are joined} -body {
    ::epcorner::report::row {sg13g2_dfrbp_1 D|CLK|setup_rising|rise_constraint 0.5}
} -result {| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | 0.5 |}

test read-1 {a file that sets the variable gives its value} -body {
    ::epcorner::read_variable [makeFile {set cost {a 1 b 2}} good.tcl] cost
} -result {a 1 b 2}

test read-2 {a missing file fails} -body {
    message {::epcorner::read_variable [file join [temporaryDirectory] absent.tcl] cost}
} -match glob -result {epcorner: cannot read *absent.tcl}

test read-3 {a garbled file fails} -body {
    message {::epcorner::read_variable [makeFile {set cost {a 1} b} garbled.tcl] cost}
} -match glob -result {epcorner: *garbled.tcl does not read: *}

test read-4 {a file that sets another variable fails} -body {
    message {::epcorner::read_variable [makeFile {set study {a 1}} other.tcl] cost}
} -match glob -result {epcorner: *other.tcl sets no cost}

# Write a plan and nominal results of cellA for the side-state report
# The clear table lists its states as {c0d0 c1d0} and the preset table, on the same values,
# as {c1d0 c0d0}. The pulse table ties at its first point and fails in x1 at its second, and
# the setup table has one state. Values are in ps: {c0d0 c1d0} a point, {x1 x0} for the pulse.
proc side_build {name} {
    lassign [load_spec] criteria
    set build [file join [::tcltest::temporaryDirectory] $name]
    file delete -force $build
    set measurements {}
    set results {}
    set entries {}
    foreach point {0,0 0,1 1,0} pair {{100 125} {140 130} {90 150}} {
        foreach state {c0d0 c1d0} value $pair {
            set id delay.$state.$point
            dict set measurements $id [dict create events [list [dict create name e1 direction fall]]]
            dict set results $id [dict create status ok reason {} values [list e1 [list [expr {$value * 1e-12}] 2e-11 0.0]] transients 1]
        }
        dict set entries Q|RESET_B|clear|cell_fall $point [list delay.c0d0.$point e1.delay delay.c1d0.$point e1.delay]
        dict set entries Q_N|RESET_B|preset|cell_rise $point [list delay.c1d0.$point e1.delay delay.c0d0.$point e1.delay]
    }
    foreach point {0,0 1,0 2,0} pair {{50 50} {fail 60} {30 45}} {
        foreach state {x1 x0} value $pair {
            set id search.$state.$point
            if {$value eq "fail"} {
                dict set results $id [dict create status fail reason {search could not bracket the answer} values {} transients 9]
            } else {
                dict set results $id [dict create status ok reason {} values [list value [list [expr {$value * 1e-12}] 5e-9]] transients 6]
            }
        }
        dict set entries CLK|CLK|min_pulse_width|rise_constraint $point [list search.x1.$point value search.x0.$point value]
    }
    dict set results search.0,0 [dict create status ok reason {} values {value {1e-11 5e-9}} transients 6]
    dict set entries D|CLK|setup_rising|rise_constraint 0,0 {search.0,0 value}
    set plan [dict create measurements $measurements entries $entries tables [dict create \
        Q|RESET_B|clear|cell_fall {state {c0d0 c1d0}} \
        Q_N|RESET_B|preset|cell_rise {state {c1d0 c0d0}} \
        CLK|CLK|min_pulse_width|rise_constraint {state {x1 x0}} \
        D|CLK|setup_rising|rise_constraint {state -}]]
    ::epcorner::spit [file join $build plan ci cellA.tcl] "[list set plan $plan]\n"
    ::epcorner::spit [file join $build results ci cellA.[dict get $criteria corner].tcl] "[list set results $results]\n"
    return [list $build $criteria $plan]
}

test side-states-1 {each table counts the points where each state is the greatest, in either order, and its widest spread} -body {
    lassign [side_build sides] build criteria
    set text [::epcorner::report::side_states $build ci {cellA} $criteria {Made by `test` at commit none.}]
    list {*}[lsearch -all -inline [split $text \n] "| cellA *"] [lindex [split [string trim $text] \n] end] \
        [file exists [file join $build reports ci side_states.md]]
} -result [list \
    {| cellA | Q\|RESET_B\|clear\|cell_fall | c0d0 1, c1d0 2 | 60.00 | (1, 0) |} \
    {| cellA | Q_N\|RESET_B\|preset\|cell_rise | c1d0 2, c0d0 1 | 60.00 | (1, 0) |} \
    {| cellA | CLK\|CLK\|min_pulse_width\|rise_constraint | x1 1, x0 1, 1 point failed | 15.00 | (2, 0) |} \
    {3 tables have more than one legal state.} 1] -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] sides]
}

test side-states-2 {a missing plan fails} -body {
    lassign [load_spec] criteria
    message {::epcorner::report::side_states [file join [::tcltest::temporaryDirectory] none] ci {cellA} $criteria {Made by `test`.}}
} -match glob -result {*no plan for cellA*}

test side-states-3 {missing nominal results fail} -body {
    lassign [side_build sides_unrun] build criteria
    file delete [file join $build results ci cellA.[dict get $criteria corner].tcl]
    message {::epcorner::report::side_states $build ci {cellA} $criteria {Made by `test`.}}
} -match glob -result {epcorner: cannot read *cellA.*.tcl*} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] sides_unrun]
}

test side-states-4 {an entry whose pairs do not match the table's states fails} -body {
    lassign [side_build sides_garbled] build criteria plan
    dict set plan entries Q|RESET_B|clear|cell_fall 0,1 {delay.c0d0.0,1 e1.delay}
    ::epcorner::spit [file join $build plan ci cellA.tcl] "[list set plan $plan]\n"
    message {::epcorner::report::side_states $build ci {cellA} $criteria {Made by `test`.}}
} -result {epcorner: cellA Q|RESET_B|clear|cell_fall at point 0,1: garbled entry for 2 states: delay.c0d0.0,1 e1.delay} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] sides_garbled]
}

test side-states-5 {a table whose every point failed shows no spread} -body {
    lassign [side_build sides_failed] build criteria plan
    dict set plan entries CLK|CLK|min_pulse_width|rise_constraint [dict create 1,0 {search.x1.1,0 value search.x0.1,0 value}]
    ::epcorner::spit [file join $build plan ci cellA.tcl] "[list set plan $plan]\n"
    set text [::epcorner::report::side_states $build ci {cellA} $criteria {Made by `test`.}]
    lsearch -inline [split $text \n] "| cellA | CLK*"
} -result {| cellA | CLK\|CLK\|min_pulse_width\|rise_constraint | x1 0, x0 0, 1 point failed | - | - |} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] sides_failed]
}

test search-cost-1 {each constraint table gets its searches' mean transients, closing steps and doublings} -body {
    set folder [file join [::tcltest::temporaryDirectory] search-cost]
    set key D|CLK|setup_rising|rise_constraint
    set arc {pin D related CLK type setup_rising rule S tables {rise_constraint}}
    set plan [dict create tables [dict create $key [dict create arc $arc table rise_constraint]] \
        entries [dict create $key {0,0 {search.a value} 0,1 {search.b value}}]]
    set results {search.a {transients 5 iterations 2 widenings 0} search.b {transients 8 iterations 4 widenings 3}}
    ::epcorner::spit [file join $folder plan ci sg13g2_dfrbp_1.tcl] [list set plan $plan]
    ::epcorner::spit [file join $folder results ci sg13g2_dfrbp_1.tt.tcl] [list set results $results]
    lsearch -inline [::epcorner::report::SearchCost $folder ci sg13g2_dfrbp_1 {corner tt}] "| D*"
} -result {| D\|CLK\|setup_rising\|rise_constraint | S | 2 | 6.50 | 3.00 | 1.50 |}

# Sigma grid cost

# Write a build of one cell's sample plan with a 4 by 4 constraint grid and its samples' results
# The searches at the added index 5 take 7 transients, the others 5, the delay 1.
proc sigma_build {name samples} {
    set build [file join [temporaryDirectory] $name]
    file delete -force $build
    file mkdir [file join $build plan ci] [file join $build results ci montecarlo c]
    set axis {0.0186 0.0966 0.174 0.3294 0.51636 1.263 2.5074}
    set info [dict create index1 $axis index2 $axis]
    set points [::epcorner::montecarlo::points $axis $axis {1.263}]
    set entries {}
    set measurements [dict create delay.1 {kind delay}]
    set results [dict create delay.1 {transients 1}]
    foreach point $points {
        lassign $point i j role
        if {$role ne "grid"} continue
        set id search.$i.$j
        dict set entries T $i,$j [list $id value]
        dict set measurements $id {kind search}
        dict set results $id [dict create transients [expr {$i == 5 || $j == 5 ? 7 : 5}]]
    }
    set plan [dict create tables [dict create T $info] order [dict create T $points] entries $entries measurements $measurements]
    ::epcorner::spit [file join $build plan ci c.montecarlo.tcl] [list set plan $plan]\n
    for {set k 1} {$k <= $samples} {incr k} {
        ::epcorner::spit [file join $build results ci montecarlo c sample_$k.tcl] [list set results $results]\n
    }
    return [list $build $results]
}

test sigma-cost-1 {the transients at the added row and column of a constraint sigma grid are counted apart} -body {
    lassign [load_spec] criteria
    dict set criteria sigma_constraint_slews {1.263}
    lassign [sigma_build sigma 2] build
    # By hand: the 4 by 4 grid has 7 points on row or column 5, 7 * 7 = 49 transients of 9 * 5 + 7 * 7 + 1 = 95
    lindex [::epcorner::report::SigmaCost $build ci $criteria] end-1
} -result {| c | 2 | 95 | 7.0 | 49 | 51.6 % |}

test sigma-cost-2 {a sample without the result of an added point's search fails} -body {
    lassign [load_spec] criteria
    lassign [sigma_build sigma_short 1] build results
    ::epcorner::spit [file join $build results ci montecarlo c sample_1.tcl] [list set results [dict remove $results search.5.3]]\n
    message {::epcorner::report::SigmaCost $build ci $criteria}
} -match glob -result {epcorner: */sample_1.tcl has no result of search.5.3}

cleanupTests
