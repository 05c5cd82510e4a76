# Assembly tests: nominal comparison and the committed tables kept

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set grids [::epcorner::plan::grids $criteria]
set defaults [::epcorner::lvf::defaults $grids $criteria]

# Build a two by two table as liberty::read gives it
proc read_table {rows {sigma_type {}}} {
    return [dict create index1 {0.1 0.2} index2 {0.01 0.02} rows $rows sigma_type $sigma_type]
}

test compare-1 {tables outside the set that print alike are equal, the set is not compared} -body {
    set built [dict create a [dict create status ok rows {{0.100001 0.2} {0.3 0.4}}] \
        s [dict create status ok rows {{9 9} {9 9}}]]
    set committed [dict create a [read_table {{0.1 0.2} {0.3 0.4}}] s [read_table {{1 1} {1 1}}]]
    set result [::epcorner::assemble::compare $built $committed {s}]
    list [dict get $result equal] [dict get $result differ] [dict get $result absent]
} -result {1 {} {}}

test compare-2 {a difference of one printed unit is named with its largest point, in both orders} -body {
    set committed [dict create a [read_table {{0.10000 0.20000} {0.30000 0.40000}}]]
    set up [::epcorner::assemble::compare [dict create a [dict create status ok rows {{0.10001 0.2} {0.3 0.40003}}]] $committed {}]
    set down [::epcorner::assemble::compare [dict create a [dict create status ok rows {{0.09997 0.2} {0.3 0.39999}}]] $committed {}]
    list [dict get $up equal] [dict get $up differ] [dict get $down differ]
} -result {0 {{a {differs from the committed table at (1, 1) by 0.030 ps}}} {{a {differs from the committed table at (0, 0) by 0.030 ps}}}}

test compare-3 {a table the committed library leaves out is absent, one the build lost differs} -body {
    set built [dict create gone [dict create status ok rows {{1 2} {3 4}}] \
        lost [dict create status fail reason {search did not bracket}] \
        both [dict create status fail reason {no result}]]
    set committed [dict create lost [read_table {{1 2} {3 4}}]]
    set result [::epcorner::assemble::compare $built $committed {}]
    list [dict get $result absent] [dict get $result differ]
} -result {gone {{lost {the build has no table: search did not bracket}}}}

test compare-4 {a table of another shape differs} -body {
    set committed [dict create a [read_table {{1 2} {3 4}}]]
    set rows [::epcorner::assemble::compare [dict create a [dict create status ok rows {{1 2}}]] $committed {}]
    set columns [::epcorner::assemble::compare [dict create a [dict create status ok rows {{1 2} {3}}]] $committed {}]
    list [lindex [dict get $rows differ] 0 1] [lindex [dict get $columns differ] 0 1]
} -result {{has 1 rows where the committed table has 2} {has 1 values in row 1 where the committed table has 2}}

# Plan tables of sg13g2_dfrbp_1 as the nominal plan holds them
set tables [::epcorner::plan::tables [dict get $cells cells sg13g2_dfrbp_1] $grids]
set sigma_rows {{0.001 0.002 0.003} {0.004 0.005 0.006} {0.007 0.008 0.009}}
set sigma_axes [dict get $defaults delay]

test sigma-1 {a committed sigma table outside the set is kept under its nominal key and default template} -body {
    set committed [dict create \
        Q|CLK|rising_edge|ocv_sigma_cell_rise [dict create index1 [dict get $sigma_axes index1] index2 [dict get $sigma_axes index2] rows $sigma_rows sigma_type early_and_late] \
        Q|RESET_B|clear|ocv_sigma_cell_fall [dict create index1 [dict get $sigma_axes index1] index2 [dict get $sigma_axes index2] rows $sigma_rows sigma_type early_and_late]]
    set kept [::epcorner::assemble::sigma $committed $tables {Q|RESET_B|clear|cell_fall Q|RESET_B|clear|fall_transition} $defaults]
    list [dict keys $kept] [dict get $kept Q|CLK|rising_edge|cell_rise template] [dict get $kept Q|CLK|rising_edge|cell_rise kind] \
        [expr {[dict get $kept Q|CLK|rising_edge|cell_rise rows] eq $sigma_rows}]
} -result {Q|CLK|rising_edge|cell_rise SIGMA_DELAY_3x3 delay 1}

test sigma-2 {a sigma table of another type fails} -body {
    set committed [dict create Q|CLK|rising_edge|ocv_sigma_cell_rise \
        [dict create index1 [dict get $sigma_axes index1] index2 [dict get $sigma_axes index2] rows $sigma_rows sigma_type late]]
    message {::epcorner::assemble::sigma $committed $tables {} $defaults}
} -match glob -result {*sigma_type 'late', not early_and_late*}

test sigma-3 {a sigma table off every template's axes fails} -body {
    set committed [dict create Q|CLK|rising_edge|ocv_sigma_cell_rise \
        [dict create index1 {0.0186 2.5074} index2 {0.001 0.3} rows {{1 2} {3 4}} sigma_type early_and_late]]
    message {::epcorner::assemble::sigma $committed $tables {} $defaults}
} -match glob -result {*cannot be named*}

test corner-1 {committed corner tables outside the set are kept, the set and left-out tables are not} -body {
    set committed [dict create Q|CLK|rising_edge|cell_rise [read_table {{1 2} {3 4}}] \
        Q|RESET_B|clear|cell_fall [read_table {{5 6} {7 8}}]]
    set kept [::epcorner::assemble::corner_tables $committed $tables {Q|RESET_B|clear|cell_fall}]
    list [dict keys $kept] [dict get $kept Q|CLK|rising_edge|cell_rise rows]
} -result {Q|CLK|rising_edge|cell_rise {{1 2} {3 4}}}

test run-1 {a cell outside a statistical sample stops the assembly} -body {
    set spec [file join [::tcltest::temporaryDirectory] assemble-spec]
    file mkdir $spec
    foreach name {criteria.tcl variation.tcl} {file copy -force [file join $::top spec $name] $spec}
    set text [::epcorner::slurp [file join $::top spec cells.tcl]]
    regsub -line {^sample full corners .*$} $text {sample full corners {sg13g2_dfrbp_1}} text
    ::epcorner::spit [file join $spec cells.tcl] $text
    ::epcorner::cli::SpecFolder $spec
    message {::epcorner::assemble::run [file join [::tcltest::temporaryDirectory] none] full [file join $::top liberty full] {Made by `test`.}}
} -cleanup {
    ::epcorner::cli::SpecFolder {}
    file delete -force $spec
} -match glob -result {*sg13g2_dfrbp_2 is not in the corners sample*}

test run-2 {a missing committed library stops the assembly} -body {
    message {::epcorner::assemble::run [file join [::tcltest::temporaryDirectory] none] full [file join [::tcltest::temporaryDirectory] nothing] {Made by `test`.}}
} -match glob -result {*no committed library*tt.lib*}

test readback-1 {tables outside the set must read back as committed; the set and its sigma may differ} -body {
    set committed [dict create cellA [dict create \
        Q|CLK|rising_edge|cell_rise [read_table {{1 2} {3 4}}] \
        Q|R|clear|cell_fall [read_table {{1 1} {1 1}}] \
        Q|R|clear|ocv_sigma_cell_fall [read_table {{0.1 0.1} {0.1 0.1}} early_and_late] \
        Q|CLK|rising_edge|ocv_sigma_cell_rise [read_table {{0.1 0.2} {0.3 0.4}} early_and_late]]]
    set assembled [dict create cellA [dict create \
        Q|CLK|rising_edge|cell_rise [read_table {{1 2} {3 4.00001}}] \
        Q|R|clear|cell_fall [read_table {{2 2} {2 2}}] \
        Q|R|clear|ocv_sigma_cell_fall [read_table {{0.2 0.2} {0.2 0.2}} early_and_late] \
        Q|CLK|rising_edge|rise_transition [read_table {{1 2} {3 4}}]]]
    ::epcorner::assemble::readback $assembled $committed [dict create cellA {Q|R|clear|cell_fall}]
} -result {{cellA Q|CLK|rising_edge|cell_rise reads back otherwise than the committed table} {cellA Q|CLK|rising_edge|ocv_sigma_cell_rise is in the committed library but not in the assembled one} {cellA Q|CLK|rising_edge|rise_transition is in the assembled library but not in the committed one}}

test readback-2 {equal libraries and a cell missing from both give no problem} -body {
    set library [dict create cellA [dict create Q|CLK|rising_edge|cell_rise [read_table {{1 2} {3 4}}]]]
    ::epcorner::assemble::readback $library $library [dict create cellA {} cellB {}]
} -result {}

test command-1 {publishing from a build folder that signoff does not read fails before any work} -body {
    message {::epcorner::assemble::command [list --publish 1 --build [file join [::tcltest::temporaryDirectory] elsewhere]]}
} -match glob -result {*signs off build/ of the checkout*}

cleanupTests
