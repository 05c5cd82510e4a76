# Timed-path check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require epcorner
set cases [file join $here cases paths]

proc case {name} {
    return [::epcorner::slurp [file join $::cases $name]]
}

# Read the two-stage report once
set report [case report_two.txt]
set two [::epcorner::paths::read_netlist [case netlist_two.v]]
set four [::epcorner::paths::read_netlist [case netlist_four.v]]

proc find {parsed section endpin edge} {
    foreach path [dict get $parsed paths] {
        if {[dict get $path section] eq $section && [dict get $path endpin] eq $endpin && [dict get $path edge] eq $edge} {
            return $path
        }
    }
    error "no $section path to $endpin $edge"
}

proc fields {path keys} {
    return [lmap key $keys {dict get $path $key}]
}

proc row {name error} {
    return [dict create name $name sta_ps 100.0 ngspice_ps 100.0 error_pct $error result [expr {abs($error) <= 10 ? "pass" : "fail"}]]
}

# Parse a complete report
test parse-1 {a complete report gives every path and net} {
    set parsed [::epcorner::paths::parse_report $report]
    list [llength [dict get $parsed paths]] [dict get $parsed nets]
} {16 {clk {stage[0]} {stage[1]}}}

test parse-2 {a flip-flop setup path gives launch, delay and slack} {
    set path [find [::epcorner::paths::parse_report $report] setup _2_/D rise]
    fields $path {launch start endpin edge delay check slack status}
} {_1_ _1_ _2_/D rise 0.15 setup 1.7500 MET}

test parse-3 {an output hold path counts the output delay} {
    set path [find [::epcorner::paths::parse_report $report] hold dout fall]
    fields $path {launch delay check required slack}
} {_2_ 0.16 output -0.2000 0.3600}

test parse-4 {a recovery path starts at the reset input} {
    set path [find [::epcorner::paths::parse_report $report] recovery _1_/RESET_B rise]
    fields $path {launch start check slack}
} {{} rst_n recovery 1.6800}

test parse-5 {the report matches the paths the netlist asks for} {
    ::epcorner::paths::confirm_report [::epcorner::paths::parse_report $report] [::epcorner::paths::expected_paths $two]
} {}

test parse-6 {a missing path fails} -body {
    set start [string first "Startpoint: _1_" $report]
    set end [string first "Startpoint:" $report [expr {$start + 1}]]
    set short [string replace $report $start [expr {$end - 1}]]
    ::epcorner::paths::confirm_report [::epcorner::paths::parse_report $short] [::epcorner::paths::expected_paths $two]
} -returnCodes error -match glob -result {*missing {{setup _2_/D rise}}*}

test parse-7 {the same report against a longer netlist fails} -body {
    ::epcorner::paths::confirm_report [::epcorner::paths::parse_report $report] [::epcorner::paths::expected_paths $four]
} -returnCodes error -match glob -result {*do not match the netlist*}

# Reject garbled reports
test garbled-1 {a letter in a number fails} -body {
    ::epcorner::paths::parse_report [string map {{   0.1500    0.1500 ^ _1_/Q} {   0.15OO    0.1500 ^ _1_/Q}} $report]
} -returnCodes error -match glob -result {*cannot read*0.15OO*}

test garbled-2 {a time that is not the sum of its delays fails} -body {
    ::epcorner::paths::parse_report [string map {{   0.1500    0.1500 ^ _1_/Q} {   0.1500    0.1600 ^ _1_/Q}} $report]
} -returnCodes error -match glob -result {*time 0.1600 is not 0.0000 plus 0.1500*}

test garbled-3 {a slack that does not follow from its times fails} -body {
    ::epcorner::paths::parse_report [string map {{1.7500   slack (MET)} {1.7600   slack (MET)}} $report]
} -returnCodes error -match glob -result {*does not follow*}

test garbled-4 {an unknown line inside a path fails} -body {
    ::epcorner::paths::parse_report [string map {{   0.0000    0.0000   clock network delay (ideal)} {   0.0000    0.0000   clock source latency}} $report]
} -returnCodes error -match glob -result {*cannot read*clock source latency*}

test garbled-5 {a warning line fails} -body {
    ::epcorner::paths::parse_report "Warning 168: report.tcl line 1, unknown field nets.\n$report"
} -returnCodes error -match glob -result {*Warning 168*}

test garbled-6 {a path OpenSTA did not find fails} -body {
    set start [string first "Startpoint: rst_n" $report]
    set end [string first "Startpoint:" $report [expr {$start + 1}]]
    ::epcorner::paths::parse_report [string replace $report $start [expr {$end - 1}] "No paths found.\n\n"]
} -returnCodes error -match glob -result {*No paths found.*}

test garbled-7 {a wire capacitance the deck lacks fails} -body {
    ::epcorner::paths::parse_report [string map {{Wire capacitance: 0.00000} {Wire capacitance: 0.00020}} $report]
} -returnCodes error -match glob -result {*wire capacitance 0.00020*}

# Reject truncated reports
test truncated-1 {a report cut inside a path fails} -body {
    set lines [split $report \n]
    ::epcorner::paths::parse_report [join [lrange $lines 0 40] \n]
} -returnCodes error -match glob -result {*cut short*}

test truncated-2 {a report without its end marker fails} -body {
    ::epcorner::paths::parse_report [string map {{section end} {}} $report]
} -returnCodes error -match glob -result {*cut short*}

test truncated-3 {a report without the removal section fails} -body {
    set start [string first "section removal" $report]
    set end [string first "section nets" $report]
    ::epcorner::paths::parse_report [string replace $report $start [expr {$end - 1}]]
} -returnCodes error -match glob -result {*section nets out of order*}

test truncated-4 {an empty report fails} -body {
    ::epcorner::paths::parse_report ""
} -returnCodes error -match glob -result {*cut short*}

# Compare with the ten percent gate
test compare-1 {just inside the limit above passes} {
    dict get [::epcorner::paths::compare 109.99 100.0 10.0] result
} pass

test compare-2 {just past the limit above fails} {
    dict get [::epcorner::paths::compare 110.01 100.0 10.0] result
} fail

test compare-3 {just inside the limit below passes} {
    dict get [::epcorner::paths::compare 90.01 100.0 10.0] result
} pass

test compare-4 {just past the limit below fails} {
    dict get [::epcorner::paths::compare 89.99 100.0 10.0] result
} fail

test compare-5 {the error is signed against ngspice} {
    format %.3f [dict get [::epcorner::paths::compare 95.0 100.0 10.0] error_pct]
} -5.000

test compare-6 {a zero ngspice figure fails} -body {
    ::epcorner::paths::compare 100.0 0.0 10.0
} -returnCodes error -match glob -result {*cannot compare*}

test compare-7 {a figure that is not a number fails} -body {
    ::epcorner::paths::compare nan 100.0 10.0
} -returnCodes error -match glob -result {*cannot compare*}

# Pick the worst in either order
test worst-1 {a larger error below zero wins, listed last} {
    dict get [::epcorner::paths::worst [list [row a 5.0] [row b -8.0]]] name
} b

test worst-2 {a larger error below zero wins, listed first} {
    dict get [::epcorner::paths::worst [list [row b -8.0] [row a 5.0]]] name
} b

test worst-3 {a larger error above zero wins, listed last} {
    dict get [::epcorner::paths::worst [list [row a -5.0] [row b 8.0]]] name
} b

test worst-4 {a larger error above zero wins, listed first} {
    dict get [::epcorner::paths::worst [list [row b 8.0] [row a -5.0]]] name
} b

test worst-5 {no rows fails} -body {
    ::epcorner::paths::worst {}
} -returnCodes error -match glob -result {*no compared path*}

# Decide the verdict
test verdict-1 {all rows and slacks passing pass} {
    ::epcorner::paths::verdict [list [row a 5.0] [row b -8.0]] {s {slack_ps 10.0 result pass}}
} pass

test verdict-2 {a failing row fails, listed first} {
    ::epcorner::paths::verdict [list [row a 12.0] [row b 1.0]] {}
} fail

test verdict-3 {a failing row fails, listed last} {
    ::epcorner::paths::verdict [list [row b 1.0] [row a -12.0]] {}
} fail

test verdict-4 {a violated slack fails} {
    ::epcorner::paths::verdict [list [row a 1.0]] {s {slack_ps -1.0 result fail} t {slack_ps 5.0 result pass}}
} fail

test verdict-5 {no compared row fails} -body {
    ::epcorner::paths::verdict {} {}
} -returnCodes error -match glob -result {*no flip-flop launched path*}

test table-1 {the table has a header and one line a row} {
    set lines [::epcorner::paths::table [list [dict merge [row setup 4.25] {sta_ps 104.25}]]]
    list [llength $lines] [regexp {^setup\s+104\.2\s+100\.0\s+\+4\.25\s+pass$} [lindex $lines 1]]
} {2 1}

# Read mapped netlists
test netlist-1 {a Yosys netlist gives ports, instances and aliases} {
    list [dict get $two ports] [lsort [dict keys [dict get $two instances]]] \
        [dict get $two instances _1_ pins Q_N] [dict get $two aliases]
} {{clk input rst_n input din input dout output} {_1_ _2_} {} {dout {stage[1]}}}

test netlist-2 {an unmapped flip-flop fails} -body {
    ::epcorner::paths::read_netlist [case netlist_unmapped.v]
} -returnCodes error -match glob -result {*unmapped cell \\$_DFF_PN0_*}

test netlist-3 {an unreadable statement fails} -body {
    ::epcorner::paths::read_netlist [string map {{wire dout;} {reg dout;}} [case netlist_two.v]]
} -returnCodes error -match glob -result {*cannot read 'reg dout'*}

test netlist-4 {four flip-flops of the right cell pass} {
    ::epcorner::paths::confirm_design $four
} {}

test netlist-5 {two flip-flops fail} -body {
    ::epcorner::paths::confirm_design $two
} -returnCodes error -match glob -result {*holds 2 sg13g2_dfrbp_1, not 4*}

test chain-1 {the chain gives depths and drivers} {
    set chain [::epcorner::paths::chain $four]
    list [lmap name {_4_ _5_ _6_ _7_} {dict get $chain depth $name depth}] \
        [dict get $chain drivers stage_0] [dict get $chain drivers dout] [dict get $chain nodes {stage[3]}]
} {{0 1 2 3} _4_ _7_ dout}

test chain-2 {a loop without the data input fails} -body {
    ::epcorner::paths::chain [::epcorner::paths::read_netlist [string map {.D(din) {.D(stage[3])}} [case netlist_four.v]]]
} -returnCodes error -match glob -result {*not a chain*}

test launch-1 {outputs of alternating depth move on alternating edges} {
    lmap {depth edge} {0 rise 0 fall 1 rise 1 fall 3 rise} {::epcorner::paths::launch_edge 5 $depth $edge}
} {6 5 5 6 5}

# Read constraints and thresholds
test sdc-1 {the project constraints give clock, ramps, delays and load} {
    set sdc [::epcorner::paths::read_sdc [file join [file dirname $here] sta shift.sdc]]
    list [dict get $sdc clocks clk period] [dict get $sdc clocks clk transition] [dict get $sdc delays din value] \
        [dict get $sdc transitions rst_n] [dict get $sdc loads dout] [dict get $sdc timescale]
} {2.0 0.05 0.2 0.05 0.01 1e-9}

test sdc-2 {a command the deck cannot follow fails} -body {
    ::epcorner::paths::read_sdc [file join $cases unknown.sdc]
} -returnCodes error -match glob -result {*set_max_delay*}

test sdc-3 {constraints without units fail} -body {
    ::epcorner::paths::read_sdc [file join $cases nounits.sdc]
} -returnCodes error -match glob -result {*sets no units*}

test header-1 {thresholds come from the header} {
    set header [::epcorner::paths::read_header [case header_30_70.lib]]
    fields $header {slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library}
} {30 70 0.5}

test header-2 {a bare header takes the Liberty defaults} {
    set header [::epcorner::paths::read_header [case header_bare.lib]]
    fields $header {input_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_derate_from_library}
} {50 20 80 1}

# Build input ramps
test pwl-1 {a 50 ps slew at 20-80 ramps over 83 ps around the crossing} {
    set header [::epcorner::paths::read_header [case header_bare.lib]]
    ::epcorner::paths::pwl {{1e-9 1} {3e-9 0}} 50e-12 $header
} {PWL(0 0 9.58333e-10 0 1.04167e-09 1.2 2.95833e-09 1.2 3.04167e-09 0)}

test pwl-2 {a derated 30-70 slew ramps over 62.5 ps} {
    set header [::epcorner::paths::read_header [case header_30_70.lib]]
    ::epcorner::paths::pwl {{1e-9 1}} 50e-12 $header
} {PWL(0 0 9.6875e-10 0 1.03125e-09 1.2)}

test pwl-3 {overlapping ramps fail} -body {
    set header [::epcorner::paths::read_header [case header_bare.lib]]
    ::epcorner::paths::pwl {{1e-9 1} {1.05e-9 0}} 50e-12 $header
} -returnCodes error -match glob -result {*ramps overlap*}

# Read ngspice measures
set measures {
    clock5 {kind clock edge 5}
    clock6 {kind clock edge 6}
    q_stage_0_rise {kind output node stage_0 edge rise driver _4_ clock 6}
    q_stage_0_fall {kind output node stage_0 edge fall driver _4_ clock 5}
}
set plan {period 2e-9 first 5 edges {2e-9 4e-9 6e-9 8e-9 1e-8 1.2e-8}}

test measures-1 {measured delays follow their clock edges} {
    set values [::epcorner::paths::parse_measures [case ngspice_ok.txt] $measures]
    set crossings [::epcorner::paths::crossings $values $plan]
    list [dict get $crossings {stage_0 rise} delay] [dict get $crossings {stage_0 fall} delay]
} {1.800000e-10 1.600000e-10}

test measures-2 {a failed measure fails} -body {
    ::epcorner::paths::parse_measures [case ngspice_failed.txt] $measures
} -returnCodes error -match glob -result {*q_stage_0_rise failed or is missing*}

test measures-3 {a crossing past half a period fails} -body {
    set text [string map {1.800000e-10 1.200000e-09} [case ngspice_ok.txt]]
    ::epcorner::paths::crossings [::epcorner::paths::parse_measures $text $measures] $plan
} -returnCodes error -match glob -result {*not within half a period*}

test measures-4 {a clock edge away from its plan fails} -body {
    set text [string map {1.00000e-08 1.00100e-08} [case ngspice_ok.txt]]
    ::epcorner::paths::crossings [::epcorner::paths::parse_measures $text $measures] $plan
} -returnCodes error -match glob -result {*planned at*}

# Exit nonzero on a failure when run alone
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {exit $failed}
