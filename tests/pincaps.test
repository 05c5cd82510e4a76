# Pin capacitance report tests

source [file join [file dirname [info script]] setup.tcl]

set folder [file join $cases pincaps]

# Read a case library
proc library {name} {
    return [::epcorner::pincaps::read [file join $::folder $name]]
}

# Round every number of a pin record to fF with three decimals
proc rounded {record} {
    dict map {key value} $record {lmap number $value {format %.3f $number}}
}

# Compare a case project library with a case kit library
proc pair {project kit} {
    return [::epcorner::pincaps::compare [library $project] [library $kit]]
}

# Find the row of one pin
proc row_of {rows cell pin} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row pin] eq $pin} {return $row}
    }
    error "no row for $cell $pin"
}

test read-1 {a pF library reads its input pins in fF, ranges as low and high} -body {
    set read [library project.lib]
    list [dict keys $read] [dict keys [dict get $read cell_a]] [dict keys [dict get $read cell_b]] \
        [rounded [dict get $read cell_a D]]
} -result {{cell_a cell_b} {D CLK} A {capacitance 2.680 rise 2.721 fall 2.637 rise_range {2.600 2.860} fall_range {2.500 2.800}}}

test read-2 {a library in fF reads the same values as the one in pF} -body {
    set picofarads [library project.lib]
    set femtofarads [library project_ff.lib]
    list [lmap cell {cell_a cell_a cell_b} pin {D CLK A} {expr {[rounded [dict get $picofarads $cell $pin]] eq [rounded [dict get $femtofarads $cell $pin]]}}] \
        [rounded [dict get $femtofarads cell_b A]]
} -result {{1 1 1} {capacitance 1.500 rise 1.560 fall 1.440 rise_range {1.480 1.620} fall_range {1.400 1.500}}}

test read-3 {a pin without ranges records none, nothing invented} -body {
    rounded [dict get [library kit.lib] cell_a CLK]
} -result {capacitance 3.600 rise 3.700 fall 3.500 rise_range {} fall_range {}}

test read-4 {an unknown unit fails} -body {
    message {library unknown_unit.lib}
} -match glob -result {epcorner: *unknown_unit.lib: capacitive_load_unit (1, nf) has an unknown unit 'nf', expected ff or pf}

test read-5 {a garbled number fails, naming the pin and attribute} -body {
    message {library garbled.lib}
} -match glob -result {epcorner: *garbled.lib: cell cell_a pin D: rise_capacitance is not a number: '0.0027x1'}

test read-6 {a range of one value fails} -body {
    message {library short_range.lib}
} -match glob -result {epcorner: *short_range.lib: cell cell_a pin D: rise_capacitance_range holds 1 values, expected (low, high)}

# rise_capacitance of cell_a D: the project's 0.002721 pF is 2.721 fF, the kit's is 2.500 fF
# in a fF library, so the ratio is 2.721 / 2.500 = 1.0884.
# capacitance 2.680 / 2.500 = 1.072; fall_capacitance 2.637 / 2.650 = 0.99509.
test compare-1 {the ratios at cell_a D, worked by hand, across a pF and a fF library} -body {
    set row [row_of [pair project.lib kit.lib] cell_a D]
    dict map {key value} [dict get $row ratio] {format %.4f $value}
} -result {capacitance 1.0720 rise 1.0884 fall 0.9951}

test compare-2 {every project pin gives a row, in the project's order} -body {
    lmap row [pair project.lib kit.lib] {list [dict get $row cell] [dict get $row pin]}
} -result {{cell_a D} {cell_a CLK} {cell_b A}}

test compare-3 {a pin the kit does not have fails} -body {
    message {pair project.lib kit_missing_pin.lib}
} -result {epcorner: cell cell_a pin CLK is an input pin of the project's library but not of the kit's}

test compare-4 {a kit pin the project does not have fails} -body {
    message {pair kit_missing_pin.lib kit.lib}
} -result {epcorner: cell cell_a: kit input pin CLK is not an input pin of the project's cell}

test compare-5 {a missing attribute fails, never a zero} -body {
    message {pair missing_attribute.lib kit.lib}
} -result {epcorner: cell cell_a pin D: the project pin has no fall_capacitance}

test compare-6 {a project pin without a range fails} -body {
    message {pair no_range.lib kit.lib}
} -result {epcorner: cell cell_b pin A: the project pin has no fall_capacitance_range}

test compare-7 {a value that is no number fails in compare too} -body {
    set project [library project.lib]
    dict set project cell_a D rise 2.7x
    message {::epcorner::pincaps::compare $project [library kit.lib]}
} -result {epcorner: cell cell_a pin D: the project rise_capacitance is not a number: '2.7x'}

test compare-8 {a cell the kit does not have fails} -body {
    set project [library project.lib]
    dict set project nokit_cell [dict get $project cell_b]
    message {::epcorner::pincaps::compare $project [library kit.lib]}
} -result {epcorner: cell nokit_cell is in the project's library but not in the kit's}

# Ratios of the summary: capacitance least 1.500 / 1.600 = 0.9375 at cell_b A,
# greatest 2.680 / 2.500 = 1.072 at cell_a D.
test report-1 {the report heads, guides, sums up and tabulates} -body {
    set text [::epcorner::pincaps::report [pair project.lib kit.lib] "Made by `a test`."]
    list [string match "# Input pin capacitance against the kit\n\nMade by `a test`.\n\nThis report gives you *" $text] \
        [string match "*from the start of an input edge to its 50 % crossing, divided by half the swing*" $text] \
        [string match "*read from its typical Liberty*" $text] \
        [string match "*| capacitance | 3 | 0.938 | cell_b A | 1.072 | cell_a D |*" $text] \
        [string match "*| cell_a | D | 2.680 | 2.500 | 1.072 | 2.721 | 2.500 | 1.088 | 2.637 | 2.650 | 0.995 |*" $text] \
        [string match "*| cell_a | CLK | 3.700 to 3.900 | none | 3.650 to 3.800 | none |*" $text] \
        [string match "*| cell_b | A | 1.480 to 1.620 | 1.550 to 1.700 | 1.400 to 1.500 | 1.500 to 1.600 |*" $text]
} -result {1 1 1 1 1 1 1}

test report-2 {no rows to report fails} -body {
    message {::epcorner::pincaps::report {} made}
} -result {epcorner: no input pins to report}

test command-1 {an unknown option fails} -body {
    message {::epcorner::pincaps::command {--scope ci}}
} -result {epcorner: unknown or incomplete option --scope}

test command-2 {a library that cannot be read fails} -body {
    message {::epcorner::pincaps::command [list --library [file join $folder absent.lib] --out [file join [makeDirectory absent] pin_caps.md]]}
} -output {*} -match glob -result {epcorner: cannot read *absent.lib}

# The kit against itself needs PDK_ROOT; without it these fail through kit::path, never skip
test kit-1 {the kit's typical Liberty against itself gives every ratio 1.000} -body {
    set kit [::epcorner::pincaps::read [::epcorner::kit::path liberty]]
    set rows [::epcorner::pincaps::compare $kit $kit]
    set pins 0
    dict for {cell names} $kit {incr pins [dict size $names]}
    set ratios [lsort -unique [concat {*}[lmap row $rows {lmap {key value} [dict get $row ratio] {format %.3f $value}}]]]
    set clock [row_of $rows sg13g2_dfrbp_1 CLK]
    list [expr {[llength $rows] == $pins && $pins > 0}] $ratios \
        [llength [dict get $clock kit rise_range]] [llength [dict get $clock kit fall_range]]
} -result {1 1.000 2 2}

test kit-2 {the command writes and prints the kit's report against itself} -body {
    set out [file join [makeDirectory command] pin_caps.md]
    set path [::epcorner::pincaps::command [list --library [::epcorner::kit::path liberty] --out $out]]
    set text [::epcorner::slurp $path]
    list [expr {$path eq $out}] [string match "# Input pin capacitance against the kit\n\nMade by `bin/epcorner pin-caps --library *` at commit *" $text] \
        [string match "*| sg13g2_dfrbp_1 | CLK | * | 1.000 | * | 1.000 | * | 1.000 |*" $text]
} -output "pin-caps: reading *\n# Input pin capacitance against the kit\n*| sg13g2_dfrbp_1 | CLK |*" -match glob -result {1 1 1}

cleanupTests
