# Command line tests

source [file join [file dirname [info script]] setup.tcl]

set build [file join [::tcltest::temporaryDirectory] cli]

# Make a spec folder from the project's criteria and one cell file of tests/cases/spec
proc spec_folder {name criteria_text cells_case} {
    set folder [file join [::tcltest::temporaryDirectory] $name]
    file mkdir $folder
    ::epcorner::spit [file join $folder criteria.tcl] $criteria_text
    file copy -force $cells_case [file join $folder cells.tcl]
    return $folder
}
set criteria_text [::epcorner::slurp [file join $top spec criteria.tcl]]
set nokit [spec_folder nokit $criteria_text [file join $cases spec cells_nokit.tcl]]
set garbled [spec_folder garbled "$criteria_text\nset keep_band \{0.1\n" [file join $top spec cells.tcl]]

# Run bin/epcorner and return its exit status and output
proc epcorner {args} {
    set status [catch {exec [info nameofexecutable] [file join $::top bin epcorner] {*}$args 2>@1} output]
    return [list $status $output]
}

test cli-1 {a requested cell the kit lacks stops the run and writes no library} -body {
    file delete -force $build
    lassign [epcorner run --scope ci --build $build --spec $nokit] status output
    list $status [string match "*not in the kit's cell list*nokit*" $output] [file exists [file join $build liberty]]
} -result {1 1 0}

test cli-2 {a garbled spec file stops the run and writes no library} -body {
    file delete -force $build
    lassign [epcorner run --scope ci --build $build --spec $garbled] status output
    list $status [string match "*does not read*" $output] [file exists [file join $build liberty]]
} -result {1 1 0}

test cli-3 {an unknown scope stops the run} -body {
    lassign [epcorner run --scope nokit --build $build] status output
    list $status [string match "*no scope nokit*" $output]
} -result {1 1}

test cli-4 {an unknown option stops the run} -body {
    lassign [epcorner run --colour red] status output
    list $status [string match "*unknown or incomplete option --colour*" $output]
} -result {1 1}

test cli-6 {publishing from a build folder that signoff does not read stops the run before it starts} -body {
    file delete -force $build
    lassign [epcorner run --scope ci --build $build --publish 1 --from write] status output
    list $status [string match "*signs off build/ of the checkout*" $output] [file exists [file join $build liberty]]
} -result {1 1 0}

test cli-5 {an unknown command prints the usage} -body {
    lassign [epcorner frobnicate] status output
    list $status [string match "usage: epcorner run*" $output]
} -result {1 1}

test cli-deck-1 {a garbled variant file stops the deck command before any run} -body {
    set path [file join [::tcltest::temporaryDirectory] garbled.csv]
    ::epcorner::spit $path "transistor,shift_mV\nXN11,twelve\n"
    lassign [epcorner deck sg13g2_dfrbp_1 --variant $path --build $build] status output
    list $status [string match "*shift is not a number: twelve*" $output]
} -result {1 1}

test cli-deck-2 {the deck of a variant carries its shifts in the cell netlist} -body {
    set path [file join $cases variation variant_good.csv]
    lassign [epcorner deck sg13g2_dfrbp_1 --variant $path --build $build] status output
    set text [::epcorner::slurp [file join $build runs deck sg13g2_dfrbp_1.variant_good cell.sp]]
    list $status [regexp -inline -line {^vsh_XN11 .*$} $text] [regexp -inline -line {^vsh_XP11 .*$} $text] \
        [file exists [file join $build runs deck sg13g2_dfrbp_1.variant_good deck.sp]]
} -result {0 {{vsh_XN11 net2 g_XN11 dc 0.0125}} {{vsh_XP11 g_XP11 clkpos dc -0.003}} 1}

cleanupTests
