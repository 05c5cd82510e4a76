# Reference report tests

source [file join [file dirname [info script]] setup.tcl]

set folder [file join $cases reference]
set signoff [file join $folder signoff]

# Read a case csv
proc entries {name} {
    return [::epcorner::reference::read_csv [file join $::folder $name]]
}

# Round the figures of a stats dict for comparison
proc figures {stats} {
    dict with stats {}
    return [list $count [format %.4f $median] [format %.4f $median_abs] [format %.4f $p90_abs] \
        [format %.4f $least] [format %.4f $greatest] [format %.4f $worst] $worst_at]
}

# Group the hand case
proc hand {} {
    return [::epcorner::reference::group [entries signoff/models/reference.tt.csv]]
}

# Read the first bytes of a file
proc magic {path} {
    set channel [open $path rb]
    set bytes [read $channel 8]
    close $channel
    return [expr {$bytes eq "\x89PNG\r\n\x1a\n"}]
}

test csv-1 {the hand case reads, kinds and near-zero entries apart} -body {
    set grouped [hand]
    list [llength [entries signoff/models/reference.tt.csv]] [dict keys [dict get $grouped kinds]] \
        [lmap entry [dict get $grouped apart] {dict get $entry index}]
} -result {13 {cell_rise hold_rising.rise_constraint} {{0 4} {0 6} {0 7}}}

# cell_rise errors +1 -2 +5 0 +10 %: sorted -2 0 1 5 10, median 1.
# Magnitudes 0 1 2 5 10: median 2, 90th percentile at position 0.9 * 4 = 3.6, so 5 + 0.6 * (10 - 5) = 8.
test stats-1 {median and percentile of five delay errors, worked by hand} -body {
    figures [::epcorner::reference::stats [dict get [hand] kinds cell_rise]]
} -result {5 1.0000 2.0000 8.0000 -2.0000 10.0000 10.0000 {cell_a RESET_B-Q_N preset cell_rise [0 0]}}

# rising_edge alone: sorted -2 0 1 5, median (0 + 1) / 2 = 0.5.
# Magnitudes 0 1 2 5: median 1.5, 90th percentile at 0.9 * 3 = 2.7, so 2 + 0.7 * (5 - 2) = 4.1.
test stats-2 {an even count averages the middle two} -body {
    figures [::epcorner::reference::stats [dict get [hand] timings {cell_rise rising_edge}]]
} -result {4 0.5000 1.5000 4.1000 -2.0000 5.0000 5.0000 {cell_a CLK-Q rising_edge cell_rise [0 2]}}

# hold errors: (-45 + 50) / 50 = +10, +25, -25, 0, and (2 - 1) / 1 = +100 at kit 1 ps.
# Sorted -25 0 10 25 100: median 10. Magnitudes 0 10 25 25 100: median 25, 90th percentile 25 + 0.6 * 75 = 70.
test stats-3 {a negative kit value divides by its magnitude, a kit value of 1 ps counts} -body {
    figures [::epcorner::reference::stats [dict get [hand] kinds hold_rising.rise_constraint]]
} -result {5 10.0000 25.0000 70.0000 -25.0000 100.0000 100.0000 {cell_a CLK-D hold_rising rise_constraint [0 5]}}

test stats-4 {the timing-type rows of a kind with one entry} -body {
    figures [::epcorner::reference::stats [dict get [hand] timings {cell_rise preset}]]
} -result {1 10.0000 10.0000 10.0000 10.0000 10.0000 10.0000 {cell_a RESET_B-Q_N preset cell_rise [0 0]}}

test stats-5 {no errors to sum up fails} -body {
    message {::epcorner::reference::stats {}}
} -result {epcorner: no errors to sum up}

test floor-1 {a kit value just inside 1 ps of zero is set apart, on either side} -body {
    list [::epcorner::reference::error_pct 2 0.99] [::epcorner::reference::error_pct -2 -0.999] [::epcorner::reference::error_pct 2 0]
} -result {{} {} {}}

test floor-2 {a kit value of exactly 1 ps counts, on either side} -body {
    list [::epcorner::reference::error_pct 2 1.0] [::epcorner::reference::error_pct 2 -1.0]
} -result {100.0 300.0}

test worst-1 {the larger magnitude is worst, negative one, in both orders} -body {
    list [figures [::epcorner::reference::stats {{10 a} {-20 b}}]] [figures [::epcorner::reference::stats {{-20 b} {10 a}}]]
} -result {{2 -5.0000 15.0000 19.0000 -20.0000 10.0000 20.0000 b} {2 -5.0000 15.0000 19.0000 -20.0000 10.0000 20.0000 b}}

test worst-2 {the larger magnitude is worst, positive one, in both orders} -body {
    list [figures [::epcorner::reference::stats {{-10 a} {20 b}}]] [figures [::epcorner::reference::stats {{20 b} {-10 a}}]]
} -result {{2 5.0000 15.0000 19.0000 -10.0000 20.0000 20.0000 b} {2 5.0000 15.0000 19.0000 -10.0000 20.0000 20.0000 b}}

test worst-3 {least and greatest follow the values, not the order} -body {
    set one [::epcorner::reference::stats {{3 a} {-1 b} {2 c}}]
    set two [::epcorner::reference::stats {{2 c} {-1 b} {3 a}}]
    list [dict get $one least_at] [dict get $one greatest_at] [dict get $two least_at] [dict get $two greatest_at]
} -result {b a b a}

test worst-4 {a tie in magnitude goes to the entry met first} -body {
    list [dict get [::epcorner::reference::stats {{-5 a} {5 b}}] worst_at] [dict get [::epcorner::reference::stats {{5 b} {-5 a}}] worst_at]
} -result {a b}

test percentile-1 {the 90th percentile of 1 to 10 lies at position 8.1} -body {
    format %.4f [::epcorner::reference::percentile {1 2 3 4 5 6 7 8 9 10} 0.9]
} -result 9.1000

test percentile-2 {a percentile of no values fails} -body {
    message {::epcorner::reference::percentile {} 0.5}
} -result {epcorner: percentile of no values}

test order-1 {delay and slew kinds come first in table order, then constraints sorted} -body {
    ::epcorner::reference::Order {setup_rising.rise_constraint fall_transition hold_rising.fall_constraint cell_rise}
} -result {cell_rise fall_transition hold_rising.fall_constraint setup_rising.rise_constraint}

test bad-csv-1 {an empty csv fails} -body {
    message {entries empty.csv}
} -match glob -result {epcorner: *empty.csv is empty}

test bad-csv-2 {a csv with a header and no entry fails} -body {
    message {entries header_only.csv}
} -match glob -result {epcorner: *header_only.csv holds no entries}

test bad-csv-3 {a header that lacks a column fails, naming the file and line} -body {
    message {entries header_short.csv}
} -match glob -result {epcorner: *header_short.csv line 1: header is 'cell,arc,timing_type,table,index,own_ps', expected 'cell,arc,timing_type,table,index,own_ps,kit_ps'}

test bad-csv-4 {a row that lacks a column fails, naming the file and line} -body {
    message {entries row_short.csv}
} -match glob -result {epcorner: *row_short.csv line 3: 6 fields, expected 7 (cell,arc,timing_type,table,index,own_ps,kit_ps)}

test bad-csv-5 {an own_ps that is not a number fails} -body {
    message {entries garbled_own.csv}
} -match glob -result {epcorner: *garbled_own.csv line 3: own_ps is not a number: '9.8e'}

test bad-csv-6 {a kit_ps of nan fails} -body {
    message {entries garbled_kit.csv}
} -match glob -result {epcorner: *garbled_kit.csv line 2: kit_ps is not a number: 'nan'}

test bad-csv-7 {an empty cell name fails} -body {
    message {entries empty_cell.csv}
} -match glob -result {epcorner: *empty_cell.csv line 3: cell is empty}

test bad-csv-8 {a repeated entry fails} -body {
    message {entries repeated.csv}
} -match glob -result {epcorner: *repeated.csv line 4 repeats the entry of line 2}

test bad-csv-9 {a quoted field fails} -body {
    message {entries quoted.csv}
} -match glob -result {epcorner: *quoted.csv line 2: quoted fields are not read: *}

test bad-csv-10 {a missing csv fails} -body {
    message {entries absent.csv}
} -match glob -result {epcorner: cannot read *absent.csv}

test json-1 {the hand report gives its tt items, counts the rest and quotes signoff} -body {
    set report [::epcorner::reference::read_report [file join $signoff report.json] tt]
    list [lmap item [dict get $report arcs] {dict get $item kind}] [dict get $report without] [dict get $report elsewhere] \
        [dict get $report quoted] [dict get $report notes] [dict keys [dict get $report libraries]]
} -result {{cell_rise cell_rise fall_transition} {capacitance 1 setup 1} 1 {tt/plain pass {made-up median line for the test}} {{a made-up note for the test}} build/liberty/full/tt.lib}

# Against the smallest ngspice value: 105 / 100 - 1 = +5 % and 100 / 95 - 1 = +5.2632 %, median 5.1316.
# Against the largest: +5 % and 100 / 125 - 1 = -20 %, median -7.5, worst 20 at the point between.
test json-2 {arcs errors against both ends of ngspice's range, worked by hand} -body {
    set report [::epcorner::reference::read_report [file join $signoff report.json] tt]
    set kinds [dict get [::epcorner::reference::group_arcs [dict get $report arcs]] kinds]
    list [figures [::epcorner::reference::stats [dict get $kinds cell_rise smallest]]] \
        [figures [::epcorner::reference::stats [dict get $kinds cell_rise largest]]] \
        [figures [::epcorner::reference::stats [dict get $kinds fall_transition largest]]]
} -result {{2 5.1316 5.1316 5.2368 5.0000 5.2632 5.2632 cell_a/tt/delay/CLK-Q/rise/between} {2 -7.5000 12.5000 18.5000 -20.0000 5.0000 20.0000 cell_a/tt/delay/CLK-Q/rise/between} {1 -4.0000 4.0000 4.0000 -4.0000 -4.0000 4.0000 cell_a/tt/slew/CLK-Q/fall}}

test bad-json-1 {a report cut short fails} -body {
    message {::epcorner::reference::read_report [file join $folder garbled.json] tt}
} -match glob -result {epcorner: *garbled.json does not parse as JSON: *}

test bad-json-2 {a report without an arcs check fails} -body {
    message {::epcorner::reference::read_report [file join $folder no_arcs.json] tt}
} -match glob -result {epcorner: *no_arcs.json has no checks.arcs.items}

test bad-json-3 {a reference check with no item fails} -body {
    message {::epcorner::reference::read_report [file join $folder no_reference.json] tt}
} -match glob -result {epcorner: *no_reference.json: signoff's reference check holds no item}

test bad-json-4 {table_ps without ngspice_ps fails} -body {
    message {::epcorner::reference::read_report [file join $folder no_ngspice.json] tt}
} -match glob -result {epcorner: *no_ngspice.json: arcs item cell_a/tt/delay/CLK-Q/rise has table_ps but no ngspice_ps}

test bad-json-5 {an ngspice value that is not a number fails} -body {
    message {::epcorner::reference::read_report [file join $folder garbled_ngspice.json] tt}
} -match glob -result {epcorner: *garbled_ngspice.json: arcs item cell_a/tt/delay/CLK-Q/rise: ngspice_ps is not a number: 'fast'}

test bad-json-6 {table_ps on an item that is no delay or slew fails} -body {
    message {::epcorner::reference::read_report [file join $folder bad_name.json] tt}
} -match glob -result {epcorner: *bad_name.json: arcs item cell_a/tt/energy/CLK-Q/rise carries table_ps, but its name is not *}

test bad-json-7 {arcs items none of which carries figures fail} -body {
    message {::epcorner::reference::read_report [file join $folder no_table_items.json] tt}
} -match glob -result {epcorner: *no_table_items.json: no arcs item of corner tt carries table_ps and ngspice_ps}

test bad-json-8 {a report of another corner gives no items and fails} -body {
    message {::epcorner::reference::read_report [file join $signoff report.json] nokit}
} -match glob -result {epcorner: *report.json: no arcs item of corner nokit carries table_ps and ngspice_ps}

test width-1 {a span of 50 bins at 1 %, just past it at 2 %} -body {
    list [::epcorner::reference::width 50] [::epcorner::reference::width 50.5] [::epcorner::reference::width 0]
} -result {1.0 2.0 0.01}

test width-2 {a span too wide to bin fails} -body {
    message {::epcorner::reference::width 1e9}
} -result {epcorner: errors span 1e+09 %, too wide to bin}

test bins-1 {values on bin edges go to the upper bin, the greatest to a bin of its own} -body {
    set binned [::epcorner::reference::bins {{0 1 1 2 49 50}}]
    set counts [lindex [dict get $binned counts] 0]
    list [dict get $binned width] [dict get $binned low] [llength $counts] [lrange $counts 0 2] [lrange $counts 49 50] \
        [tcl::mathop::+ {*}$counts]
} -result {1.0 0.0 51 {1 2 1} {1 1} 6}

test bins-2 {two series share one set of bins} -body {
    set binned [::epcorner::reference::bins {{-3 -1} {7}}]
    list [dict get $binned width] [format %.4f [dict get $binned low]] [lmap row [dict get $binned counts] {llength $row}] \
        [lmap row [dict get $binned counts] {tcl::mathop::+ {*}$row}]
} -result {0.2 -3.0000 {51 51} {2 1}}

test bins-3 {no values to bin fails} -body {
    message {::epcorner::reference::bins {{} {}}}
} -result {epcorner: no values to bin}

# Work the x range by hand for errors -3 and 60 %
# A span of 63 % is more than 50 bins at 1 %, so bins are 2 % wide
# low = floor(-3 / 2) * 2 = -4; 60 falls in bin (60 + 4) / 2 = 32, so 33 bins; high = -4 + 33 * 2 = 62
test plot-1 {the x range of a histogram covers every bin, worked by hand} -setup {
    # Record the script in place of gnuplot and stop there, since no picture is wanted
    rename ::epcorner::reference::Gnuplot ::epcorner::reference::SavedGnuplot
    proc ::epcorner::reference::Gnuplot {arguments script} {
        set ::drawn $script
        ::epcorner::fail "stopped before drawing"
    }
    set ::drawn ""
} -body {
    set panels [list [list cell_rise entries [list [list all {-3 60}]]]]
    set stopped [message {::epcorner::reference::plot [file join [makeDirectory plot] cell_rise.png] $panels png}]
    list $stopped [lsearch -all -inline [split $::drawn \n] {set xrange *}]
} -cleanup {
    rename ::epcorner::reference::Gnuplot {}
    rename ::epcorner::reference::SavedGnuplot ::epcorner::reference::Gnuplot
} -result {{epcorner: stopped before drawing} {{set xrange [-4.0:62.0]}}}

test write-1 {the hand case writes the report and one PNG a kind} -body {
    set out [makeDirectory write]
    file mkdir [file join $out reference]
    ::epcorner::spit [file join $out reference stale.png] old
    set path [::epcorner::reference::write $signoff $out "Made by `a test`."]
    set text [::epcorner::slurp $path]
    set pictures [lsort [glob -tails -directory [file join $out reference] *]]
    list $pictures [lmap picture $pictures {magic [file join $out reference $picture]}] \
        [string match "# Error against the kit's typical tables\n\nMade by `a test`.\n*" $text] \
        [string match "*> tt/plain (pass): made-up median line for the test*" $text] \
        [string match "*| cell_rise | all | 5 | +1.00 | 2.00 | 8.00 | -2.00 | +10.00 | 10.00 | *" $text] \
        [string match "*| rise_constraint | hold_rising | 5 | +10.00 | 25.00 | 70.00 | -25.00 | +100.00 | 100.00 | *" $text] \
        [string match "*3 entries have a kit value within 1 ps of zero*" $text] \
        [string match "*not in this report: 1 capacitance, 1 setup.*" $text] \
        [string match "*leaves out 1 arcs item of another corner than tt.*" $text] \
        [string match "*!\\\[cell_rise\\\](reference/cell_rise.png)*" $text]
} -result {{cell_rise.png fall_transition.png hold_rising.rise_constraint.png} {1 1 1} 1 1 1 1 1 1 1 1}

test write-2 {a gnuplot that is not there fails, not skips} -body {
    set saved $::epcorner::reference::gnuplot
    set ::epcorner::reference::gnuplot nokit-gnuplot
    message {::epcorner::reference::write $signoff [makeDirectory nogp] made}
} -cleanup {
    set ::epcorner::reference::gnuplot $saved
} -match glob -result {epcorner: nokit-gnuplot could not run: *}

test write-3 {an empty PATH fails, not skips} -body {
    set saved $::env(PATH)
    set ::env(PATH) ""
    message {::epcorner::reference::write $signoff [makeDirectory nopath] made}
} -cleanup {
    set ::env(PATH) $saved
} -match glob -result {epcorner: gnuplot could not run: *}

test write-4 {a folder without a reference csv fails} -body {
    message {::epcorner::reference::write [makeDirectory nocsv] [makeDirectory nocsv-out] made}
} -match glob -result {epcorner: expected one models/reference.CORNER.csv in *nocsv, found 0}

test write-5 {a folder with the csv and no report.json fails} -body {
    set build [makeDirectory nojson]
    file mkdir [file join $build models]
    file copy [file join $signoff models reference.tt.csv] [file join $build models]
    message {::epcorner::reference::write $build [makeDirectory nojson-out] made}
} -match glob -result {epcorner: cannot read *nojson/report.json}

test command-1 {the full scope reads build/signoff/epcorner_full under --build} -body {
    set build [makeDirectory command]
    file mkdir [file join $build signoff]
    file copy $signoff [file join $build signoff epcorner_full]
    set out [file join $build out]
    set path [::epcorner::reference::command [list --scope full --build $build --out $out]]
    list [file tail $path] [string match "*`bin/epcorner reference --scope full --build *` at commit *" [::epcorner::slurp $path]] \
        [file exists [file join $out reference cell_rise.png]]
} -result {reference.md 1 1}

test command-2 {the ci scope reads build/signoff/epcorner, and fails when it is missing} -body {
    message {::epcorner::reference::command [list --scope ci --build [makeDirectory command-ci]]}
} -match glob -result {epcorner: no signoff out folder *command-ci/signoff/epcorner; run signoff first}

test command-3 {an unknown scope fails} -body {
    message {::epcorner::reference::command {--scope nokit}}
} -result {epcorner: unknown scope nokit, expected full or ci}

cleanupTests
