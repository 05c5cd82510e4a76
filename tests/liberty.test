# Liberty writer and reader tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dfrbp_1]
set grids [::epcorner::plan::grids $criteria]
set plan [::epcorner::plan::build sg13g2_dfrbp_1 $spec $criteria $grids]

# Give every table its own values: key number, row and column in the digits
set tables {}
set number 0
dict for {key info} [dict get $plan tables] {
    incr number
    set rows {}
    set size2 [expr {max(1, [llength [dict get $info index2]])}]
    for {set i 0} {$i < [llength [dict get $info index1]]} {incr i} {
        set row {}
        for {set j 0} {$j < $size2} {incr j} {lappend row [expr {$number + $i * 0.01 + $j * 0.0001}]}
        lappend rows $row
    }
    dict set tables $key [dict create status ok rows $rows]
}
dict set tables {CLK|CLK|min_pulse_width|fall_constraint} [dict create status fail reason {test}]
set capacitances [dict create CLK {status ok rise 0.0031 fall 0.0029 rise_range {0.003 0.0032} fall_range {0.0028 0.003}} \
    D {status ok rise 0.0016 fall 0.0017 rise_range {0.0015 0.0017} fall_range {0.0016 0.0018}} \
    RESET_B {status fail reason test}]

set path [file join [::tcltest::temporaryDirectory] sample.lib]
::epcorner::liberty::write $path tt $criteria $grids \
    [list [list sg13g2_dfrbp_1 $spec $plan $tables $capacitances]] "test library"
set text [::epcorner::slurp $path]
set back [::epcorner::liberty::read $path]

test name-1 {library name of the tt corner} -body {
    ::epcorner::liberty::name tt $criteria
} -result epcorner_sg13g2_tt_1p20V_25C

test write-1 {every written table reads back with its values} -body {
    set differ 0
    dict for {key table} $tables {
        if {[dict get $table status] ne "ok"} continue
        set rows [dict get $back sg13g2_dfrbp_1 $key rows]
        foreach row $rows expected [dict get $table rows] {
            foreach value $row want $expected {
                if {abs($value - $want) > 0.5e-5} {incr differ}
            }
        }
    }
    set differ
} -result 0

test write-2 {a failed table is left out} -body {
    dict exists $back sg13g2_dfrbp_1 {CLK|CLK|min_pulse_width|fall_constraint}
} -result 0

test write-3 {rise and fall tables are not swapped} -body {
    set rise [lindex [dict get $back sg13g2_dfrbp_1 {Q|CLK|rising_edge|cell_rise} rows] 0 0]
    set fall [lindex [dict get $back sg13g2_dfrbp_1 {Q|CLK|rising_edge|cell_fall} rows] 0 0]
    list [expr {$rise == [lindex [dict get $tables {Q|CLK|rising_edge|cell_rise} rows] 0 0]}] \
        [expr {$fall == [lindex [dict get $tables {Q|CLK|rising_edge|cell_fall} rows] 0 0]}]
} -result {1 1}

test header-1 {units, thresholds and derate come from the kit header} -body {
    set found {}
    foreach pattern {
        {time_unit : "1ns";} {capacitive_load_unit (1,pf);} {slew_lower_threshold_pct_rise : 20;}
        {slew_upper_threshold_pct_fall : 80;} {slew_derate_from_library : 1;} {input_threshold_pct_rise : 50;}
        {nom_voltage : 1.2;} {voltage_map (VDD, 1.2);}
    } {
        lappend found [expr {[string first $pattern $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test header-2 {constraint template on the extended axis} -body {
    lindex [regexp -inline {lu_table_template \(CONSTRAINT_7x7\) \{[^\}]*index_1 \("([^"]*)"\)} $text] 1
} -result {0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074}

test cell-1 {cell groups follow Liberty's conventions} -body {
    set found {}
    foreach pattern {
        {area : 52.6176;} {pg_pin (VDD)} {pg_type : primary_ground;} {ff (IQ,IQN)} {clear : "!RESET_B";}
        {function : "IQ";} {function : "IQN";} {timing_type : clear;} {timing_sense : positive_unate;}
        {timing_type : preset;} {timing_type : removal_rising;} {clock : true;} {max_capacitance : 0.3;}
        {rise_capacitance : 0.003100;}
    } {
        lappend found [expr {[string first $pattern $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test cell-2 {a pin whose capacitance failed gets none} -body {
    regexp {pin \(RESET_B\) \{[^\}]*capacitance} $text
} -result 0

test write-4 {a pulse-width table is written as one row of values} -body {
    set start [string first "rise_constraint (mpw_CONSTRAINT_8)" $text]
    set body [string range $text $start [string first "\}" $text $start]]
    regexp -all {"[^"]*"} [string range $body [string first values $body] end]
} -result 1

test read-3 {a timing group without timing_type reads as combinational} -body {
    set tables [dict get [::epcorner::liberty::read [file join $cases liberty combinational.lib]] cellA]
    list [lsort [dict keys $tables]] [dict get $tables Q|D|combinational|cell_rise rows]
} -result {{Q|CLK|rising_edge|cell_rise Q|D|combinational|cell_rise} {{0.1 0.2} {0.3 0.4}}}

test read-1 {a table with a missing value fails to read} -body {
    set broken [file join [::tcltest::temporaryDirectory] broken.lib]
    set index [string first {values (} $text]
    set start [expr {[string first \" $text $index] + 1}]
    set end [expr {[string first ", " $text $start] + 1}]
    ::epcorner::spit $broken [string replace $text $start $end ""]
    message {::epcorner::liberty::read $broken}
} -match glob -result {*values for a*table*}

test read-2 {a file that ends early fails to read} -body {
    set cut [file join [::tcltest::temporaryDirectory] cut.lib]
    ::epcorner::spit $cut [string range $text 0 [expr {[string length $text] / 2}]]
    message {::epcorner::liberty::read $cut}
} -match glob -result {*epcorner: Liberty text*}

cleanupTests
