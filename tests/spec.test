# Spec file tests

source [file join [file dirname [info script]] setup.tcl]

# Read a copy of the project's criteria with one line changed
# The copy is written to the scratch folder, so the test follows the spec as it grows.
proc criteria {pattern replacement} {
    set text [::epcorner::slurp [file join $::top spec criteria.tcl]]
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {error "pattern $pattern matched $count lines of spec/criteria.tcl"}
    set path [file join [::tcltest::temporaryDirectory] criteria.tcl]
    ::epcorner::spit $path $text
    return [message {::epcorner::spec::criteria $path}]
}
proc cells {name} {
    return [message {::epcorner::spec::cells [file join $::cases spec $name]}]
}

test spec-criteria-1 {the project's criteria read} -body {
    dict get [::epcorner::spec::criteria [file join $top spec criteria.tcl]] pushout
} -result 0.10

test spec-criteria-2 {a missing setting fails by name} -body {
    criteria {^set pushout .*$} {}
} -match glob -result {*pushout is missing*}

test spec-criteria-3 {a word where a number belongs fails} -body {
    criteria {^set vdd .*$} {set vdd one}
} -match glob -result {*vdd = 'one' is not a valid positive*}

test spec-criteria-4 {a negative step fails} -body {
    criteria {^set max_step .*$} {set max_step -50e-12}
} -match glob -result {*max_step = '-50e-12' is not a valid positive*}

test spec-criteria-5 {an unknown setting fails} -body {
    criteria {^set pushout .*$} "&\nset pushout_extra 0.2"
} -match glob -result {*unknown setting pushout_extra*}

test spec-criteria-6 {a file that is not valid Tcl fails} -body {
    criteria {^set keep_band .*$} "set keep_band \{0.1"
} -match glob -result {*does not read*}

test spec-criteria-7 {a missing file fails} -body {
    message {::epcorner::spec::criteria [file join $cases spec no_such_file.tcl]}
} -match glob -result {*cannot read*}

test spec-criteria-8 {an added load that is not a positive number fails} -body {
    criteria {^set added_loads .*$} {set added_loads {0.0122 -1}}
} -match glob -result {*added_loads = '0.0122 -1' is not a valid positives*}

test spec-criteria-9 {a temperature at either end of the range reads} -body {
    list [dict get [criteria {^set temperature .*$} {set temperature -40}] temperature] \
        [dict get [criteria {^set temperature .*$} {set temperature 125}] temperature]
} -result {-40 125}

test spec-criteria-10 {a temperature just below -40 C fails} -body {
    criteria {^set temperature .*$} {set temperature -40.1}
} -match glob -result {*temperature -40.1 C is outside the range of -40 to 125 C*}

test spec-criteria-11 {a temperature just above 125 C fails} -body {
    criteria {^set temperature .*$} {set temperature 125.1}
} -match glob -result {*temperature 125.1 C is outside the range of -40 to 125 C*}

test spec-criteria-12 {a temperature that is not a number fails} -body {
    criteria {^set temperature .*$} {set temperature warm}
} -match glob -result {*temperature = 'warm' is not a valid number*}

test spec-cells-1 {the project's cells read with both scopes} -body {
    dict get [::epcorner::spec::cells [file join $top spec cells.tcl]] scopes
} -result {ci {sg13g2_dfrbp_1 sg13g2_slgcp_1} full {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1}}

test spec-cells-2 {an unknown timing type fails} -body {
    cells cells_badtype.tcl
} -match glob -result {*unknown timing_type rising_clock*}

test spec-cells-3 {a constraint without a rule fails} -body {
    cells cells_norule.tcl
} -match glob -result {*has no rule S or K*}

test spec-cells-4 {a garbled arc fails} -body {
    cells cells_garbledarc.tcl
} -match glob -result {*garbled arc*}

test spec-cells-5 {a scope naming an unknown cell fails} -body {
    cells cells_scope.tcl
} -match glob -result {*scope ci names sg13g2_dfrbp_2*}

test spec-cells-sample-1 {a sample naming a cell its scope does not build fails} -body {
    cells cells_sample.tcl
} -match glob -result {*sensitivities sample of scope ci names sg13g2_dfrbp_2, which the scope does not build*}

test spec-cells-sample-2 {a sample of a stage that is not built fails} -body {
    cells cells_sample_stage.tcl
} -match glob -result {*sample ci lvf: unknown stage*}

test spec-cells-sample-5 {a corner sample without sensitivities fails} -body {
    cells cells_corners_unmeasured.tcl
} -match glob -result {*corners sample of scope ci names sg13g2_dfrbp_1, which has no sensitivities}

test spec-cells-sample-7 {a Monte Carlo sample without sensitivities fails} -body {
    cells cells_montecarlo_unmeasured.tcl
} -match glob -result {*montecarlo sample of scope ci names sg13g2_dfrbp_1, which has no sensitivities}

test spec-cells-sample-8 {a sigma table the cell has no arc for fails} -body {
    cells cells_sigma_unknown.tcl
} -match glob -result {*sigma tables of sg13g2_dfrbp_1 in scope ci name Q|CLK|falling_edge|cell_rise, which the cell has no arc for}

test spec-cells-sample-9 {the ci Monte Carlo set is CLK to Q of Q and the setup of D} -body {
    lsort [dict get [lindex [load_spec] 1] sigma_tables ci sg13g2_dfrbp_1]
} -result {D|CLK|setup_rising|fall_constraint D|CLK|setup_rising|rise_constraint Q|CLK|rising_edge|cell_fall Q|CLK|rising_edge|cell_rise Q|CLK|rising_edge|fall_transition Q|CLK|rising_edge|rise_transition}

test spec-cells-sample-6 {the ci corners run on sg13g2_dfrbp_1 alone} -body {
    ::epcorner::spec::sample [lindex [load_spec] 1] ci corners
} -result sg13g2_dfrbp_1

test spec-cells-sample-3 {the project's ci sample runs the sensitivities of sg13g2_dfrbp_1 alone} -body {
    ::epcorner::spec::sample [lindex [load_spec] 1] ci sensitivities
} -result sg13g2_dfrbp_1

test spec-cells-sample-4 {a scope without a sample fails when asked for one} -body {
    message {::epcorner::spec::sample [::epcorner::spec::cells [file join $::cases stages cells_clock_arc.tcl]] full sensitivities}
} -match glob -result {*gives scope full no sensitivities sample*}

test spec-cells-6 {a cell kind that has no recipes fails} -body {
    cells cells_kind.tcl
} -match glob -result {*kind mux, which is not built yet*}

test spec-cells-7 {a latch entry without the latch keys fails} -body {
    cells cells_latch_keys.tcl
} -match glob -result {*cell sg13g2_dllrq_1 has no enable*}

test spec-cells-8 {a constraint rule given a table must name every table} -body {
    set text [::epcorner::slurp [file join $::top spec cells.tcl]]
    set text [string map {{rule {rise_constraint S fall_constraint K}} {rule {rise_constraint S}}} $text]
    set path [file join [::tcltest::temporaryDirectory] cells_rules.tcl]
    ::epcorner::spit $path $text
    message {::epcorner::spec::cells $path}
} -match glob -result {*GATE setup_rising fall_constraint has no rule S or K*}

test spec-cells-added-1 {an added slew on a delay arc fails} -body {
    cells cells_added_delay.tcl
} -match glob -result {*added_slews on the rising_edge arc of Q, which is no constraint*}

test spec-cells-added-2 {an added slew that is not a number fails} -body {
    cells cells_added_garbled.tcl
} -match glob -result {*added slew '1.88x' of D setup_rising is not a positive number*}

cleanupTests
