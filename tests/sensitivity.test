# Sensitivity table tests

source [file join [file dirname [info script]] setup.tcl]
namespace import ::epcorner::sensitivity::*

set flop sg13g2_dfrbp_1
set rise Q|CLK|rising_edge|cell_rise
set fall Q|CLK|rising_edge|cell_fall
set expected [dict create $flop [dict create arcs [list $rise $fall] transistors {XN11 XP11}]]
set only [dict create $flop [dict create arcs [list $rise] transistors {XN11}]]

# Print the numbers of a dict at six digits
proc brief {record} {
    set text {}
    dict for {name value} $record {
        if {[::epcorner::is_number $value]} {set value [format %.6g $value]}
        lappend text $name $value
    }
    return $text
}

# Read one case file against the flop's two arcs
proc table {name} {
    return [message [list read_csv [file join $::cases sensitivity $name] $::expected]]
}

# Make a row dict with a given slope and sigma
proc given {arc transistor sigma slope sign} {
    return [dict create cell $::flop arc $arc point 3.4 transistor $transistor sigma $sigma step 1 \
        minus 0.1 plus 0.1 slope $slope sign $sign]
}

puts "sensitivity: direction and row"

test direction-1 {a larger plus value gives the positive direction} -body {
    direction 0.1 0.2
} -result +

test direction-2 {a smaller plus value gives the negative direction} -body {
    direction 0.2 0.1
} -result -

test direction-3 {equal values take the positive direction and are marked} -body {
    direction 0.13152 0.13152
} -result +=

test direction-4 {values that differ beyond the sixth digit count as equal} -body {
    list [direction 0.1234561 0.1234564] [direction 0.1234564 0.1234561]
} -result {+= +=}

test direction-5 {values that differ in the sixth digit take their order} -body {
    list [direction 0.1234564 0.1234566] [direction 0.1234566 0.1234564]
} -result {+ -}

test direction-6 {a value that is not a number fails} -body {
    message {direction 0.1 n/a}
} -result {epcorner: plus value is not a number: 'n/a'}

test row-1 {the slope is the central difference over twice sigma} -body {
    # (0.13278 - 0.13152) / (2 * 4.2) = 0.00126 / 8.4 = 1.5e-4 ns/mV
    brief [row $flop $rise 3.4 XN11 4.2 0.13152 0.13278]
} -result [list cell $flop arc $rise point 3.4 transistor XN11 sigma 4.2 step 1 minus 0.13152 plus 0.13278 slope 0.00015 sign +]

test row-6 {a step of two sigmas halves the slope of the same two values} -body {
    # (0.13278 - 0.13152) / (2 * 2 * 4.2) = 0.00126 / 16.8 = 7.5e-5 ns/mV
    brief [row $flop $rise 3.4 XN11 4.2 0.13152 0.13278 2]
} -result [list cell $flop arc $rise point 3.4 transistor XN11 sigma 4.2 step 2 minus 0.13152 plus 0.13278 slope 7.5e-05 sign +]

test row-7 {a step of zero fails} -body {
    message {row $flop $rise 3.4 XN11 4.2 0.1 0.2 0}
} -result {epcorner: step of XN11 is not above zero: '0'}

test row-2 {values equal at six digits give a slope of exactly zero} -body {
    set made [row $flop $rise 3.4 XN11 5 0.1234561 0.1234564]
    list [dict get $made minus] [dict get $made plus] [dict get $made slope] [dict get $made sign]
} -result {0.123456 0.123456 0.0 +=}

test row-3 {a sigma of zero fails} -body {
    message {row $flop $rise 3.4 XN11 0 0.1 0.2}
} -result {epcorner: sigma of XN11 is not above zero: 0}

test row-4 {a sigma that is not a number fails} -body {
    message {row $flop $rise 3.4 XN11 4.2mV 0.1 0.2}
} -result {epcorner: sigma of XN11 is not a number: '4.2mV'}

test row-5 {the slope is taken from the values rounded to six digits} -body {
    # (0.13278 - 0.131523) / (2 * 4.2) = 1.49643e-4 ns/mV, where the raw values give 1.49607e-4
    brief [row $flop $rise 3.4 XN11 4.2000004 0.1315234 0.1327801]
} -result [list cell $flop arc $rise point 3.4 transistor XN11 sigma 4.2 step 1 minus 0.131523 plus 0.13278 slope 0.000149643 sign +]

puts "sensitivity: writing and reading the table"

test csv-1 {rows written and read back keep their fields} -body {
    set rows [list \
        [row $flop $rise 3.4 XN11 4.2 0.13152 0.13278] \
        [row $flop $rise 3.4 XP11 3.1 0.1000004 0.1000021] \
        [row $flop $fall 3.4 XN11 4.2 0.1508 0.14996] \
        [row $flop $fall 3.4 XP11 5 0.1234561 0.1234564]]
    set path [file join [::tcltest::temporaryDirectory] round.csv]
    write_csv $path $rows
    lmap record [read_csv $path $expected] {brief $record}
} -result [list \
    [list cell $flop arc $rise point 3.4 transistor XN11 sigma 4.2 step 1 minus 0.13152 plus 0.13278 slope 0.00015 sign + role reference] \
    [list cell $flop arc $rise point 3.4 transistor XP11 sigma 3.1 step 1 minus 0.1 plus 0.100002 slope 3.22581e-07 sign + role reference] \
    [list cell $flop arc $fall point 3.4 transistor XN11 sigma 4.2 step 1 minus 0.1508 plus 0.14996 slope -0.0001 sign - role reference] \
    [list cell $flop arc $fall point 3.4 transistor XP11 sigma 5 step 1 minus 0.123456 plus 0.123456 slope 0 sign += role reference]]

test csv-2 {the written file has the header and six-digit numbers} -body {
    set path [file join [::tcltest::temporaryDirectory] round.csv]
    write_csv $path [list [row $flop $rise 3.4 XN11 4.2 0.1315234 0.1327801]]
    ::epcorner::slurp $path
} -result "cell,arc,point,transistor,sigma,step,minus,plus,slope,sign\n$flop,$rise,3.4,XN11,4.2,1,0.131523,0.13278,0.000149643,+\n"

test csv-3 {a field that holds a comma fails} -body {
    message {write_csv [file join [::tcltest::temporaryDirectory] comma.csv] [list [row $flop $rise 3.4 XN11,XN12 4.2 0.1 0.2]]}
} -match glob -result {epcorner: transistor 'XN11,XN12' holds a comma and cannot go in *comma.csv}

test csv-4 {a row whose values differ past the sixth digit reads back with a slope of zero} -body {
    set path [file join [::tcltest::temporaryDirectory] round.csv]
    write_csv $path [list [row $flop $rise 3.4 XN11 5 0.1234561 0.1234564]]
    set back [lindex [read_csv $path $only] 0]
    list [lindex [split [::epcorner::slurp $path] \n] 1] [dict get $back slope] [dict get $back sign]
} -result [list "$flop,$rise,3.4,XN11,5,1,0.123456,0.123456,0,+=" 0 +=]

# Steps run from 1e-10 to 1e-2 ns, so about a third of the rows print as equal
test csv-5 {rows of random values over many scales all read back} -body {
    expr {srand(7)}
    set rows {}
    set names {}
    for {set index 1} {$index <= 300} {incr index} {
        set sigma [expr {1.0 + 9.0 * rand()}]
        set minus [expr {0.05 + 0.45 * rand()}]
        set step [expr {(rand() < 0.5 ? -1.0 : 1.0) * 10.0 ** (-10.0 + 8.0 * rand())}]
        lappend rows [row $flop $rise 3.4 XN$index $sigma $minus [expr {$minus + $step}]]
        lappend names XN$index
    }
    set path [file join [::tcltest::temporaryDirectory] round.csv]
    write_csv $path $rows
    set back [read_csv $path [dict create $flop [dict create arcs [list $rise] transistors $names]]]
    set equal 0
    foreach record $back {
        if {[dict get $record sign] eq "+="} {incr equal}
    }
    list [llength $back] [expr {$equal > 10 && $equal < 290}]
} -result {300 1}

test read-1 {the good case reads as four rows} -body {
    llength [read_csv [file join $cases sensitivity good.csv] $expected]
} -result 4

test read-2 {a missing file fails} -body {
    table nothing.csv
} -match glob -result {epcorner: sensitivity table */nothing.csv is missing or unreadable}

test read-3 {a missing transistor row fails and names it} -body {
    table missing_row.csv
} -match glob -result "*missing_row.csv: cell $flop has no row for transistor XP11 on arc $fall at point 3.4"

test read-4 {a header with only some rows lists how many are missing} -body {
    table header_only.csv
} -match glob -result "*header_only.csv: cell $flop has no row for transistor XN11 on arc $rise at point 3.4, and 3 more rows are missing"

test read-5 {a slope that is not a number fails} -body {
    table slope_text.csv
} -match glob -result {*slope_text.csv line 3: slope is not a number: 'n/a'}

test read-6 {a wrong header fails} -body {
    table bad_header.csv
} -match glob -result {*bad_header.csv line 1: header is 'cell,arc,point,transistor,sigma,step,plus,minus,slope,sign', expected *}

test read-7 {a line with a missing field fails} -body {
    table short_line.csv
} -match glob -result {*short_line.csv line 4 has 9 fields, expected 10}

test read-8 {a repeated row fails} -body {
    table repeated.csv
} -match glob -result "*repeated.csv line 6: repeats cell $flop arc $rise point 3.4 transistor XP11 of line 3"

test read-9 {a sign that does not match the values fails} -body {
    table sign_wrong.csv
} -match glob -result {*sign_wrong.csv line 2: sign - does not match minus 0.13152 and plus 0.13278, which give +}

test read-10 {a slope that does not match the values fails} -body {
    table slope_wrong.csv
} -match glob -result {*slope_wrong.csv line 2: slope -0.00015 does not match minus 0.13152, plus 0.13278, sigma 4.2 and step 1, which give 0.00015}

test read-11 {an arc the cell does not have fails} -body {
    table unknown_arc.csv
} -match glob -result "*unknown_arc.csv line 4: cell $flop has no arc Q|CLK|rising_edge|fall_transition"

test read-12 {a cell that is not expected fails} -body {
    table unknown_cell.csv
} -match glob -result {*unknown_cell.csv line 6: cell sg13g2_dlhq_1 is not expected}

test read-13 {a transistor the cell does not have fails} -body {
    table unknown_transistor.csv
} -match glob -result "*unknown_transistor.csv line 3: cell $flop has no transistor XP99"

test read-14 {a sigma of zero fails} -body {
    table sigma_zero.csv
} -match glob -result {*sigma_zero.csv line 4: sigma is not above zero: 0}

test read-15 {a sign word outside + - += fails} -body {
    table sign_word.csv
} -match glob -result {*sign_word.csv line 5: sign '=' is none of +, -, +=}

# The printed values give (0.14052 - 0.13152) / (2 * 5) = 9e-4 ns/mV, which may be off by 9e-9
test read-16 {a slope 8.9e-6 relative off its values reads} -body {
    llength [read_csv [file join $cases sensitivity slope_inside.csv] $only]
} -result 1

test read-17 {a slope 1.1e-5 relative off its values fails} -body {
    message {read_csv [file join $cases sensitivity slope_past.csv] $only}
} -match glob -result {*slope_past.csv line 2: slope 0.00090001 does not match minus 0.13152, plus 0.14052, sigma 5 and step 1, which give 0.0009}

test read-18 {an expected cell without transistors fails} -body {
    message {read_csv [file join $cases sensitivity good.csv] [dict create $flop [dict create arcs [list $rise]]]}
} -match glob -result "epcorner: expected cell $flop of *good.csv has no transistors"

test read-19 {a += row with a slope below 1e-15 reads} -body {
    llength [read_csv [file join $cases sensitivity zero_inside.csv] $only]
} -result 1

test read-20 {a += row with a slope above 1e-15 fails} -body {
    message {read_csv [file join $cases sensitivity zero_past.csv] $only}
} -match glob -result {*zero_past.csv line 2: slope 1.1e-15 does not match minus 0.15037, plus 0.15037, sigma 3.1 and step 1, which give 0}

puts "sensitivity: summary and opposite directions"

# Slope times sigma in ns: XN1 0.004, XN2 -0.010, XN3 0.010, XP1 0.002, XP2 -0.006, XP3 0.001, XP4 0
set hand [list \
    [given $rise XP3 2 0.0005 +] \
    [given $rise XN1 2 0.002 +] \
    [given $rise XP4 2 0 +=] \
    [given $rise XN3 2 0.005 +] \
    [given $rise XP1 2 0.001 +] \
    [given $rise XN2 2 -0.005 -] \
    [given $rise XP2 2 -0.003 -] \
    [given $fall XN1 3 0.001 +] \
    [given $fall XP1 4 -0.002 -]]
set nominal [dict create $flop [dict create $rise 0.1315 $fall 0.1325]]

# Show a summary entry at six digits
proc shown {entry} {
    set top [lmap item [dict get $entry top] {
        lassign $item transistor shift sign
        list $transistor [format %.6g $shift] $sign
    }]
    return [list $top [format %.6g [dict get $entry linear]] [format %.6g [dict get $entry rss]] [dict get $entry count]]
}

test summary-1 {the five largest come largest first with ties by name} -body {
    # linear 0.033 ns, rss sqrt(16 + 100 + 100 + 4 + 36 + 1) = sqrt(257) ps = 0.0160312 ns
    shown [dict get [summary $hand $nominal] $flop $rise]
} -result {{{XN2 -0.01 -} {XN3 0.01 +} {XP2 -0.006 -} {XN1 0.004 +} {XP1 0.002 +}} 0.033 0.0160312 7}

test summary-2 {an arc of two transistors gives a short list in size order} -body {
    # linear 0.011 ns, rss sqrt(9 + 64) ps = 0.00854400 ns
    shown [dict get [summary $hand $nominal] $flop $fall]
} -result {{{XP1 -0.008 -} {XN1 0.003 +}} 0.011 0.008544 2}

test summary-3 {the summary keeps the nominal value} -body {
    dict get [summary $hand $nominal] $flop $fall nominal
} -result 0.1325

test summary-4 {an arc without a nominal value fails} -body {
    message {summary $hand [dict create $flop [dict create $rise 0.1315]]}
} -result "epcorner: cell $flop arc $fall has no nominal value"

test summary-5 {a repeated row fails} -body {
    message {summary [linsert $hand 0 [given $fall XP1 4 -0.002 -]] $nominal}
} -result "epcorner: cell $flop arc $fall has two rows for transistor XP1"

test summary-6 {a slope that is not a number fails} -body {
    message {summary [list [given $rise XN1 2 abc +]] $nominal}
} -result "epcorner: slope of XN1 on $rise is not a number: 'abc'"

test opposite-1 {only a plus and a minus sign pull a pair apart} -body {
    set setup_rise D|CLK|setup_rising|rise_constraint
    set setup_fall D|CLK|setup_rising|fall_constraint
    opposite [list \
        [given $rise XN1 2 0.001 +] [given $fall XN1 2 -0.001 -] \
        [given $rise XN2 2 0.001 +] [given $fall XN2 2 0.001 +] \
        [given $rise XN3 2 0 +=] [given $fall XN3 2 -0.001 -] \
        [given $setup_fall XP1 2 0.001 +] [given $setup_rise XP1 2 -0.001 -]]
} -result [list \
    [list $flop D|CLK|setup_rising|rise_constraint/fall_constraint XP1 -0.002 0.002] \
    [list $flop Q|CLK|rising_edge|cell_rise/cell_fall XN1 0.002 -0.002]]

test opposite-2 {pairs agreeing in sign give nothing} -body {
    opposite [list [given $rise XN1 2 0.001 +] [given $fall XN1 2 0.002 +]]
} -result {}

test opposite-3 {a garbled arc key fails} -body {
    message {opposite [list [given Q|CLK|cell_rise XN1 2 0.001 +]]}
} -result {epcorner: arc key 'Q|CLK|cell_rise' is not PIN|RELATED|TYPE|TABLE}

puts "sensitivity: report"

test report-1 {the report holds the heading, the made line and one row per arc} -body {
    set path [file join [::tcltest::temporaryDirectory] report.md]
    set pulled [list [list $flop Q|CLK|rising_edge|cell_rise/cell_fall XN1 0.006 -0.003]]
    report $path $flop [dict get [summary $hand $nominal] $flop] $pulled {Made by `bin/epcorner run --scope ci` at commit 282a246.}
    set text [::epcorner::slurp $path]
    list [regexp -line "^# Sensitivities of $flop\$" $text] \
        [regexp -line {^Made by `bin/epcorner run --scope ci` at commit 282a246\.$} $text] \
        [regexp -all -line {^\| `Q\\\|CLK\\\|rising_edge\\\|cell_(rise|fall)` \|} $text] \
        [regexp -line {^\| `Q\\\|CLK\\\|rising_edge\\\|cell_fall` \| 0\.1325 \| XP1 -8\.000, XN1 \+3\.000 \| 11\.000 \| 8\.544 \|$} $text] \
        [regexp -line {XP2 -6\.000, XN1 \+4\.000, XP1 \+2\.000 \| 33\.000 \| 16\.031 \|$} $text] \
        [regexp -line {^\| `Q\\\|CLK\\\|rising_edge\\\|cell_rise/cell_fall` \| XN1 \| \+6\.000 \| -3\.000 \|$} $text] \
        [regexp {`\+=`} $text]
} -result {1 1 2 1 1 1 1}

test report-2 {a report with no pair says so and marks a += transistor} -body {
    set path [file join [::tcltest::temporaryDirectory] report.md]
    set rows [list [given $rise XN1 2 0.001 +] [given $rise XP4 2 0 +=]]
    report $path $flop [dict get [summary $rows $nominal] $flop] {} {bin/epcorner sensitivity}
    set text [::epcorner::slurp $path]
    list [regexp {No transistor moves a rise table and its fall table in opposite directions\.} $text] \
        [regexp {XN1 \+2\.000, XP4 \+0\.000 \(\+=\)} $text]
} -result {1 1}

test report-3 {a report without arcs fails} -body {
    message {report [file join [::tcltest::temporaryDirectory] report.md] $flop {} {} made}
} -result "epcorner: no arcs to report for cell $flop"

test report-4 {a garbled opposite entry fails} -body {
    set rows [list [given $rise XN1 2 0.001 +]]
    message {report [file join [::tcltest::temporaryDirectory] report.md] $flop [dict get [summary $rows $nominal] $flop] {{only two}} made}
} -result "epcorner: garbled opposite entry 'only two' for cell $flop"

puts "sensitivity: slope check"

# Nominal 0.2 ns, slope 0.01 ns/mV, sigma 4 mV and half a sigma predict a change of 0.02 ns
test check-1 {a close second run passes} -body {
    brief [slope_check 0.2 0.221 0.01 4 0.5 0.1]
} -result {predicted 0.22 measured 0.221 error 0.001 share 0.05 pass 1}

test check-2 {a share just above the bound fails} -body {
    dict get [slope_check 0.2 0.22202 0.01 4 0.5 0.1] pass
} -result 0

test check-3 {a share just below the bound passes} -body {
    dict get [slope_check 0.2 0.22198 0.01 4 0.5 0.1] pass
} -result 1

test check-4 {a change of the opposite sign gives a share of two and fails} -body {
    brief [slope_check 0.2 0.18 0.01 4 0.5 0.1]
} -result {predicted 0.22 measured 0.18 error -0.04 share 2 pass 0}

test check-5 {a change twice the prediction fails} -body {
    brief [slope_check 0.2 0.24 0.01 4 0.5 0.1]
} -result {predicted 0.22 measured 0.24 error 0.02 share 1 pass 0}

test check-6 {a zero predicted change is an error} -body {
    message {slope_check 0.2 0.21 0 4 0.5 0.1}
} -result {epcorner: slope check: predicted change is zero, so no share can be taken}

test check-7 {a value that is not a number is an error} -body {
    message {slope_check 0.2 n/a 0.01 4 0.5 0.1}
} -result {epcorner: slope check: shifted is not a number: 'n/a'}

test check-8 {a fraction of zero is an error} -body {
    message {slope_check 0.2 0.21 0.01 4 0 0.1}
} -result {epcorner: slope check: fraction is not above zero: 0}

# Remove the files the tests wrote
file delete [file join [::tcltest::temporaryDirectory] round.csv] [file join [::tcltest::temporaryDirectory] report.md]
cleanupTests
