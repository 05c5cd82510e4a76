# Library writing from the files of a nominal stage

source [file join [file dirname [info script]] setup.tcl]
lassign [load_spec] criteria cells

# Write a one-table plan of sg13g2_dfrbp_1 and its results into a build folder
# The D setup table holds four searched points; every input pin has a capacitance.
set build [file join [::tcltest::temporaryDirectory] stages]
set key D|CLK|setup_rising|rise_constraint
set arc {pin D related CLK type setup_rising rule S tables {rise_constraint fall_constraint}}
set measurements {}
set results {}
set entries {}
foreach {point value} {0,0 1.0e-11 0,1 2.0e-11 1,0 3.0e-11 1,1 4.0e-11} {
    set id search.$point
    dict set measurements $id [dict create kind search]
    dict set results $id [dict create status ok reason {} values [list value [list $value 5e-9]] transients 6]
    dict set entries $key $point [list $id value]
}
foreach pin {CLK D RESET_B} {
    dict set measurements cap.$pin [dict create kind capacitance pin $pin state - slew_index 1 slew 0.0966]
    dict set results cap.$pin [dict create status ok reason {} values {charge {-4.8e-15 4.8e-15}} transients 1]
}
set plan [dict create cell sg13g2_dfrbp_1 grids {} entries $entries measurements $measurements \
    tables [dict create $key [dict create arc $arc table rise_constraint index1 {0.1 0.2} index2 {0.1 0.2} states - state -]]]
::epcorner::spit [file join $build plan ci sg13g2_dfrbp_1.tcl] "[list set plan $plan]\n"
::epcorner::spit [file join $build results ci sg13g2_dfrbp_1.tt.tcl] "[list set results $results]\n"
puts "stages: writing a one-table library twice"

test write-1 {the library holds the table and no left-out row} -body {
    set written [::epcorner::stages::write $build ci {sg13g2_dfrbp_1} $cells $criteria]
    set tables [dict get [::epcorner::liberty::read [dict get $written library]] sg13g2_dfrbp_1]
    list [dict get $tables $key rows] [dict get $written left_out]
} -result {{{0.01 0.02} {0.03 0.04}} {}}

test write-2 {a table that a check found wrong is left out and listed with its reason} -body {
    set written [::epcorner::stages::write $build ci {sg13g2_dfrbp_1} $cells $criteria \
        [list [list sg13g2_dfrbp_1 $key "misses at unseen slews"]]]
    set tables [dict get [::epcorner::liberty::read [dict get $written library]] sg13g2_dfrbp_1]
    list [dict exists $tables $key] [dict get $written left_out] \
        [string trim [::epcorner::slurp [file join $build reports ci left_out.txt]]]
} -result [list 0 [list [list sg13g2_dfrbp_1 $key "misses at unseen slews"]] "sg13g2_dfrbp_1 $key misses at unseen slews"]

test write-3 {leaving out a table the cell does not have fails} -body {
    message {::epcorner::stages::write $build ci {sg13g2_dfrbp_1} $cells $criteria {{sg13g2_dfrbp_1 Q|CLK|nothing|cell_rise x}}}
} -match glob -result {*has no table Q|CLK|nothing|cell_rise to leave out*}

test write-4 {a missing results file fails} -body {
    file delete [file join $build results ci sg13g2_dfrbp_1.tt.tcl]
    message {::epcorner::stages::write $build ci {sg13g2_dfrbp_1} $cells $criteria}
} -match glob -result {*cannot read*sg13g2_dfrbp_1.tt.tcl*}

test cost-1 {a cell's cost keeps its own session time, not the stage's} -body {
    set results {search.1 {status ok transients 7} delay.1 {status ok transients 1}}
    set counts [::epcorner::stages::Cost {asserted_transients 3} $results {seconds 900 memory {}} 412.5]
    list [dict get $counts seconds] [dict get $counts search] [dict get $counts delay] [dict get $counts asserted]
} -result {412.5 7 1 3}

test plan-1 {a flop without preset runs no session and plans every clear state} -body {
    set folder [file join [::tcltest::temporaryDirectory] stages-plan]
    set plans [::epcorner::stages::plan $folder {sg13g2_dfrbp_1} $cells $criteria 1 ci]
    set written [::epcorner::read_variable [file join $folder plan ci sg13g2_dfrbp_1.tcl] plan]
    set ran [file exists [file join $folder runs]]
    file delete -force $folder
    list [dict get $written asserted_transients] [dict exists $written clear_preset] $ran \
        [dict get $written tables Q|RESET_B|clear|cell_fall state] [expr {$written eq [dict get $plans sg13g2_dfrbp_1]}]
} -result {0 0 0 {c0d0 c0d1 c1d0 c1d1} 1}

test summary-1 {a stage line averages the transients of its searches alone} -body {
    set ::epcorner::pool::stamps {a {1000 4000} b {2000 9000}}
    set ::epcorner::pool::seconds {a 3.0 b 7.0}
    set parsed [dict create \
        a [dict create results {search.1 {transients 5} search.2 {transients 7} delay.1 {transients 1}}] \
        b [dict create results {search.3 {transients 9} cap.D {transients 1}}]]
    # Keep the stage line out of the test's output, where CI gathers the real ones
    rename ::epcorner::say ::epcorner::say_kept
    proc ::epcorner::say {message} {set ::said $message}
    set stage [::epcorner::stages::Summary test {{a} {b}} $parsed]
    rename ::epcorner::say {}
    rename ::epcorner::say_kept ::epcorner::say
    list [string match "stage test: 2 sessions, 23 transients, 7.00 transients a search, 8 s here, 7 s*" $::said] [dict get $stage transients] [dict get $stage searches] [dict get $stage searched] \
        [dict get $stage seconds] [dict get $stage estimate]
} -result {1 23 3 21 8.0 7.0}

test summary-2 {a stage of sessions that never ran fails} -body {
    set ::epcorner::pool::stamps {}
    message {::epcorner::stages::Summary test {{a}} {a {results {}}}}
} -result {epcorner: job a did not run}

file delete -force $build
cleanupTests
