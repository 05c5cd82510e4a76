# Timed-path check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require epcorner
set cases [file join $here cases paths]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] epcorner-paths-[pid]]

proc case {name} {
    return [::epcorner::slurp [file join $::cases $name]]
}

# Read the reports and netlists once
set report [case report_two.txt]
set gatedreport [case report_gated.txt]
set two [::epcorner::paths::read_netlist [case netlist_two.v]]
set four [::epcorner::paths::read_netlist [case netlist_four.v]]
set gated [::epcorner::paths::read_netlist [case netlist_gated.v]]
set scan [::epcorner::paths::read_netlist [case netlist_scan.v]]
set roles [::epcorner::paths::roles {sg13g2_dfrbp_1 sg13g2_sdfrbpq_1 sg13g2_slgcp_1}]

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
    ::epcorner::paths::confirm_report [::epcorner::paths::parse_report $report] [::epcorner::paths::expected_paths $two $roles]
} {}

test parse-6 {a missing path fails} -body {
    set start [string first "Startpoint: _1_" $report]
    set end [string first "Startpoint:" $report [expr {$start + 1}]]
    set short [string replace $report $start [expr {$end - 1}]]
    ::epcorner::paths::confirm_report [::epcorner::paths::parse_report $short] [::epcorner::paths::expected_paths $two $roles]
} -returnCodes error -match glob -result {*missing {{setup _2_/D rise}}*}

test parse-7 {the same report against a longer netlist fails} -body {
    ::epcorner::paths::confirm_report [::epcorner::paths::parse_report $report] [::epcorner::paths::expected_paths $four $roles]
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
    ::epcorner::paths::parse_report [string map {{   0.0000    0.0000   clock network delay (ideal)} {   0.0000    0.0000   clock network delay (estimated)}} $report]
} -returnCodes error -match glob -result {*cannot read*clock network delay (estimated)*}

test garbled-5 {a warning line fails} -body {
    ::epcorner::paths::parse_report "Warning 168: report.tcl line 1, unknown field nets.\n$report"
} -returnCodes error -match glob -result {*Warning 168*}

test garbled-6 {a path OpenSTA did not find fails against the netlist} -body {
    set start [string first "Startpoint: rst_n" $report]
    set end [string first "Startpoint:" $report [expr {$start + 1}]]
    set parsed [::epcorner::paths::parse_report [string replace $report $start [expr {$end - 1}] "No paths found.\n\n"]]
    ::epcorner::paths::confirm_report $parsed [::epcorner::paths::expected_paths $two $roles]
} -returnCodes error -match glob -result {*missing {{recovery _1_/RESET_B rise}}*}

test garbled-7 {a wire capacitance the deck lacks fails} -body {
    ::epcorner::paths::parse_report [string map {{Wire capacitance: 0.00000} {Wire capacitance: 0.00020}} $report]
} -returnCodes error -match glob -result {*wire capacitance 0.00020*}

# Hold each step to its delay within 2e-4 ns
test garbled-8 {a delay off its time by exactly the limit passes} {
    llength [dict get [::epcorner::paths::parse_report [string map {{   0.0000    0.0000   clock network delay (ideal)} {   0.0002    0.0000   clock network delay (ideal)}} $report]] paths]
} 16

test garbled-9 {a delay just past the limit off its time fails} -body {
    ::epcorner::paths::parse_report [string map {{   0.0000    0.0000   clock network delay (ideal)} {   0.0003    0.0000   clock network delay (ideal)}} $report]
} -returnCodes error -match glob -result {*time 0.0000 is not 0.0000 plus 0.0003*}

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
    ::epcorner::paths::confirm_design $four [::epcorner::paths::layout shift] $roles
} {}

test netlist-5 {two flip-flops fail} -body {
    ::epcorner::paths::confirm_design $two [::epcorner::paths::layout shift] $roles
} -returnCodes error -match glob -result {*holds 2 sg13g2_dfrbp_1, not 4*}

test chain-1 {the chain gives depths and drivers} {
    set chain [::epcorner::paths::chain $four $roles {}]
    list [lmap name {_4_ _5_ _6_ _7_} {dict get $chain depth $name depth}] \
        [dict get $chain drivers stage_0] [dict get $chain drivers dout] [dict get $chain nodes {stage[3]}]
} {{0 1 2 3} _4_ _7_ dout}

test chain-2 {a loop without the data input fails} -body {
    ::epcorner::paths::chain [::epcorner::paths::read_netlist [string map {.D(din) {.D(stage[3])}} [case netlist_four.v]]] $roles {}
} -returnCodes error -match glob -result {*not a chain*}

test launch-1 {outputs of alternating depth move on alternating edges} {
    lmap {depth edge} {0 rise 0 fall 1 rise 1 fall 3 rise} {::epcorner::paths::launch_edge 5 $depth $edge}
} {6 5 5 6 5}

# Read constraints from OpenSTA's own report
set shiftsdc [::epcorner::paths::parse_constraints [case constraints_shift.txt]]

test sdc-1 {the report gives clock, ramps, delays and load as OpenSTA holds them} {
    list [dict get $shiftsdc clocks clk period] [dict get $shiftsdc clocks clk transition] [dict get $shiftsdc delays din value] \
        [dict get $shiftsdc transitions rst_n] [dict get $shiftsdc loads dout] [dict get $shiftsdc timescale] \
        [dict get $shiftsdc capacitancescale] [dict get $shiftsdc clocks clk port]
} {2.000000 0.050000 0.2 0.050000 0.010000 1e-9 1e-12 clk}

test sdc-2 {a report without its ports section fails} -body {
    set text [case constraints_shift.txt]
    ::epcorner::paths::parse_constraints [string range $text 0 [string first "section ports" $text]-1]
} -returnCodes error -match glob -result {*report sections {units clocks} are not {units clocks ports}*}

test sdc-3 {a report without its units section fails} -body {
    set text [case constraints_shift.txt]
    ::epcorner::paths::parse_constraints [string range $text [string first "section clocks" $text] end]
} -returnCodes error -match glob -result {*section clocks out of order after {}*}

test sdc-6 {an unparsed line in each section fails} -body {
    set text [case constraints_shift.txt]
    lmap {old new} {{ time 1ns} { time 1 ns} { period 2.000000} { period 2.0ns} { load pin 0.010000 wire 0.000000} { load 0.010000}} {
        catch {::epcorner::paths::parse_constraints [string map [list $old $new] $text]} message
        set message
    }
} -match glob -result {{*line 2: cannot read ' time 1 ns'} {*line 11: cannot read ' period 2.0ns'} {*line 26: cannot read ' load 0.010000'}}

test sdc-7 {an input from the falling clock edge fails} -body {
    ::epcorner::paths::parse_constraints [string map {{(clk ^) r 0.2000:0.2000 f 0.2000:0.2000} {(clk v) r 1.2000:1.2000 f 1.2000:1.2000}} [case constraints_shift.txt]]
} -returnCodes error -match glob -result {*input rst_n arrives after the falling edge of clk*}

test sdc-8 {an input without a clocked arrival fails} -body {
    ::epcorner::paths::parse_constraints [string map {{ arrival (clk ^) r 0.2000:0.2000 f 0.2000:0.2000} { arrival r 0.0000:0.0000 f 0.0000:0.0000}} [case constraints_shift.txt]]
} -returnCodes error -match glob -result {*input rst_n has no arrival from a clock that the deck can follow*}

test sdc-9 {unequal rise and fall transitions fail} -body {
    ::epcorner::paths::parse_constraints [string map {{input din
 transition max 0.050000 0.050000} {input din
 transition max 0.050000 0.060000}} [case constraints_shift.txt]]
} -returnCodes error -match glob -result {*input din has the transitions max 0.050000 0.060000 min 0.050000 0.050000*}

test sdc-10 {a warning in the report fails} -body {
    ::epcorner::paths::parse_constraints "[case constraints_shift.txt]Warning 363: pin 'clk' not found.\n"
} -returnCodes error -match glob -result {*line 27: Warning 363*}

test sdc-11 {a second clock fails} -body {
    set text [case constraints_shift.txt]
    set clock [string range $text [string first "clock clk" $text] [string first "section ports" $text]-1]
    ::epcorner::paths::parse_constraints [string map [list "section ports" "[string map {{clock clk} {clock slow}} $clock]section ports"] $text]
} -returnCodes error -match glob -result {*report gives 2 clocks, and the deck drives exactly one*}

test sdc-13 {a wire load on an output fails} -body {
    ::epcorner::paths::parse_constraints [string map {{wire 0.000000} {wire 0.002000}} [case constraints_shift.txt]]
} -returnCodes error -match glob -result {*output dout has a wire load of 0.002000, which the deck does not model}

# Read the thresholds through the Liberty reader
test header-1 {thresholds come from the header} {
    set header [::epcorner::paths::read_header [case header_30_70.lib]]
    fields $header {slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library}
} {30 70 0.5}

test header-2 {a header without the thresholds fails, naming the first} -body {
    ::epcorner::paths::read_header [case header_bare.lib]
} -returnCodes error -match glob -result {*library nokit_header sets no input_threshold_pct_rise}

test header-3 {a threshold that is not a number fails} -body {
    ::epcorner::paths::read_header [string map {{slew_derate_from_library : 0.5} {slew_derate_from_library : O.5}} [case header_30_70.lib]]
} -returnCodes error -match glob -result {*slew_derate_from_library is not a number: O.5}

test header-4 {a header missing one threshold fails} -body {
    ::epcorner::paths::read_header [string map {{slew_upper_threshold_pct_fall : 70;} {}} [case header_30_70.lib]]
} -returnCodes error -match glob -result {*sets no slew_upper_threshold_pct_fall}

test header-5 {a header that the Liberty reader cannot parse fails} -body {
    ::epcorner::paths::read_header [string map {{output_threshold_pct_rise : 50;} {output_threshold_pct_rise : ;}} [case header_30_70.lib]]
} -returnCodes error -match glob -result {*attribute output_threshold_pct_rise has no value*}

# Build input ramps
test pwl-1 {a 50 ps slew at 20-80 ramps over 83 ps around the crossing} {
    set header [::epcorner::paths::read_header [case header_20_80.lib]]
    ::epcorner::paths::pwl {{1e-9 1} {3e-9 0}} 50e-12 $header
} {PWL(0 0 9.58333e-10 0 1.04167e-09 1.2 2.95833e-09 1.2 3.04167e-09 0)}

test pwl-2 {a derated 30-70 slew ramps over 62.5 ps} {
    set header [::epcorner::paths::read_header [case header_30_70.lib]]
    ::epcorner::paths::pwl {{1e-9 1}} 50e-12 $header
} {PWL(0 0 9.6875e-10 0 1.03125e-09 1.2)}

test pwl-3 {overlapping ramps fail} -body {
    set header [::epcorner::paths::read_header [case header_20_80.lib]]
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

# Parse a report through a clock gate
test gated-parse-1 {a launch through the gate counts the gate's latency on both sides} {
    set path [find [::epcorner::paths::parse_report $gatedreport] setup _2_/D rise]
    list {*}[fields $path {launch delay latency capture}] [format %.4f [dict get $path capture_latency]]
} {_1_ 0.32 0.12 _2_/CLK 0.1100}

test gated-parse-2 {the enable check is a path to the gate's GATE pin} {
    set path [find [::epcorner::paths::parse_report $gatedreport] setup clock_gate/GATE rise]
    fields $path {launch endkind check margin capture}
} {{} {rising clock gating-check end-point clocked by clk} setup -0.0800 clock_gate/CLK}

test gated-parse-3 {a capture clock time that is not the sum of its delays fails} -body {
    ::epcorner::paths::parse_report [string map {{   0.1100    2.1100 ^ clock_gate/GCLK} {   0.1100    2.1300 ^ clock_gate/GCLK}} $gatedreport]
} -returnCodes error -match glob -result {*time 2.1300 is not 2.0000 plus 0.1100*}

test gated-parse-4 {a launch that misses the flip-flop's clock pin fails} -body {
    ::epcorner::paths::parse_report [string map {{0.1200 ^ _1_/CLK} {0.1200 ^ _2_/CLK}} $gatedreport]
} -returnCodes error -match glob -result {*does not launch from _1_/CLK through _1_/Q*}

# Reject unmapped cells of the gated designs
test unmapped-1 {an unmapped flip-flop behind the gate fails} -body {
    ::epcorner::paths::read_netlist [case gated_unmapped.v]
} -returnCodes error -match glob -result {*unmapped cell \\$_DFF_PN0_ (_2_)*}

test unmapped-2 {an unmapped plain stage of the scan chain fails} -body {
    ::epcorner::paths::read_netlist [case scan_unmapped.v]
} -returnCodes error -match glob -result {*unmapped cell \\$_DFF_PN0_ (_1_)*}

test unmapped-3 {Yosys stops on a library with the gate and no flip-flop} -body {
    ::epcorner::paths::Map [file join $cases gate_only.lib] [file join [file dirname $here] sta gated_shift.v] \
        gated_shift [file join $scratch unmapped]
} -returnCodes error -match glob -result {*yosys exited with status 1*}

# Read the gated netlists
test constant-1 {a pin tied low reads as 1'b0 and takes the VSS node} {
    list [dict get $gated instances clock_gate pins SCE] [dict get [::epcorner::paths::nodes $gated] 1'b0]
} {1'b0 VSS}

test netlist-6 {the gate and two flip-flops of the gated design pass} {
    ::epcorner::paths::confirm_design $gated [dict replace [::epcorner::paths::layout gated] cells {sg13g2_slgcp_1 1 sg13g2_dfrbp_1 2}] $roles
} {}

test netlist-7 {a netlist without the gate fails} -body {
    set layout [dict replace [::epcorner::paths::layout gated] cells {sg13g2_slgcp_1 1 sg13g2_dfrbp_1 2} top shift]
    ::epcorner::paths::confirm_design $two $layout $roles
} -returnCodes error -match glob -result {*holds 0 sg13g2_slgcp_1, not 1*}

# Trace the clock through the gate
test clock-1 {the flip-flops take the clock through the gate} {
    set clocking [::epcorner::paths::clocking $gated $roles [::epcorner::paths::nodes $gated] clk]
    list [dict get $clocking flops] [dict get $clocking gates]
} {{_2_ clock_gate _1_ clock_gate} {gclk {name clock_gate pin clock_gate/GCLK}}}

test clock-2 {the shift register takes the clock straight from the port} {
    set clocking [::epcorner::paths::clocking $four $roles [::epcorner::paths::nodes $four] clk]
    list [dict get $clocking flops] [dict get $clocking gates]
} {{_7_ {} _5_ {} _4_ {} _6_ {}} {}}

test clock-3 {a flip-flop clocked from another net fails} -body {
    regsub {\.CLK\(gclk\)} [case netlist_gated.v] {.CLK(en)} text
    set design [::epcorner::paths::read_netlist $text]
    ::epcorner::paths::clocking $design $roles [::epcorner::paths::nodes $design] clk
} -returnCodes error -match glob -result {*_2_ is not clocked from clk or a clock gate*}

test clock-4 {a gate clocked from another net fails} -body {
    set design [::epcorner::paths::read_netlist [string map {.CLK(clk) .CLK(din)} [case netlist_gated.v]]]
    ::epcorner::paths::clocking $design $roles [::epcorner::paths::nodes $design] clk
} -returnCodes error -match glob -result {*clock gate clock_gate is clocked from din, not from clk*}

# List the checks of gate and scan pins
test expect-1 {the gate's enable is checked and its tied test pin is not} {
    lsearch -all -inline [::epcorner::paths::expected_paths $gated $roles] *clock_gate/*
} {{hold clock_gate/GATE fall} {hold clock_gate/GATE rise} {setup clock_gate/GATE fall} {setup clock_gate/GATE rise}}

test expect-2 {a scan flip-flop is checked at D, SCD and SCE and reset at RESET_B} {
    lsort -unique [lmap item [lsearch -all -inline [::epcorner::paths::expected_paths $scan $roles] *scan_1/*] {lindex $item 1}]
} {scan_1/D scan_1/RESET_B scan_1/SCD scan_1/SCE}

# Give every flop of a library its two clock-to-Q delays
proc launched {tables} {
    foreach cell {sg13g2_sdfrbpq_1 sg13g2_dfrbp_1} {
        foreach edge {rise fall} {dict set tables $cell Q|CLK|rising_edge|cell_$edge {}}
    }
    return $tables
}

test expect-3 {a check whose table the library does not hold is not expected} {
    set cell [dict get $scan instances scan_1 cell]
    set tables [launched [dict create $cell [dict create SCD|CLK|setup_rising|rise_constraint {}] \
        sg13g2_dfrbp_1 {} sg13g2_slgcp_1 {}]]
    lsearch -all -inline [::epcorner::paths::expected_paths $scan $roles $tables] *scan_1/*
} {{setup scan_1/SCD rise}}

test expect-3b {a path that a left-out clock-to-Q edge would launch is not expected, and only that edge} {
    set tables [dict create sg13g2_dfrbp_1 [dict create D|CLK|setup_rising|rise_constraint {} D|CLK|setup_rising|fall_constraint {} \
        D|CLK|hold_rising|rise_constraint {} D|CLK|hold_rising|fall_constraint {} Q|CLK|rising_edge|cell_fall {}]]
    set all [::epcorner::paths::expected_paths $four $roles [dict create sg13g2_dfrbp_1 [dict merge [dict get $tables sg13g2_dfrbp_1] {Q|CLK|rising_edge|cell_rise {}}]]]
    set left [::epcorner::paths::expected_paths $four $roles $tables]
    list [llength $all] [lmap item $all {if {$item in $left} continue; set item}] [dict size [::epcorner::paths::Unlaunched $four $roles $tables]]
} {20 {{hold _5_/D rise} {hold _6_/D rise} {hold _7_/D rise} {hold dout rise} {setup _5_/D rise} {setup _6_/D rise} {setup _7_/D rise} {setup dout rise}} 5}

test expect-3c {with no tables every edge is taken as launched} {
    dict size [::epcorner::paths::Unlaunched $four $roles {}]
} 0

test expect-4 {a library without a cell of the design fails} -body {
    ::epcorner::paths::expected_paths $scan $roles {sg13g2_dfrbp_1 {}}
} -returnCodes error -match glob -result {*the library holds no cell*}

test expect-5 {a report section with no path reads as no path, and a garbled line still fails} -body {
    set text [string map [list "section removal\n" "No paths found.\nsection removal\nNo paths found.\n"] $report]
    set found [llength [dict get [::epcorner::paths::parse_report $text] paths]]
    set garbled [string map [list "section removal\n" "section removal\nNo path found.\n"] $report]
    list [expr {$found == [llength [dict get [::epcorner::paths::parse_report $report] paths]]}] \
        [catch {::epcorner::paths::parse_report $garbled}]
} -result {1 1}

# Follow the scan chain in either mode
test scan-1 {a held-high scan enable makes the chain follow SCD from si} {
    set chain [::epcorner::paths::chain $scan $roles {se 1}]
    list [dict get $chain selected scan_0] [dict get $chain depth scan_0] [dict get $chain depth _1_ depth]
} {SCD {depth 0 data si} 2}

test scan-2 {a held-low scan enable makes the chain follow D from din} {
    set chain [::epcorner::paths::chain $scan $roles {se 0}]
    list [dict get $chain selected scan_0] [dict get $chain depth scan_0]
} {D {depth 0 data din}}

test scan-3 {a scan enable no held input sets fails} -body {
    ::epcorner::paths::chain $scan $roles {}
} -returnCodes error -match glob -result {*scan enable on se, which no held input sets*}

# Plan the gated stimulus
set header [::epcorner::paths::read_header [case header_20_80.lib]]
set gatedsdc [::epcorner::paths::parse_constraints [case constraints_gated.txt]]

test sdc-4 {the gated constraints propagate the clock and ramp its port} {
    list [dict get $gatedsdc clocks clk propagated] [dict get $gatedsdc transitions clk] [dict exists $gatedsdc clocks clk transition]
} {1 0.050000 0}

test sdc-5 {a transition on a propagated clock fails} -body {
    ::epcorner::paths::parse_constraints [string map {{ transition max 0.000000 0.000000 min 0.000000 0.000000} { transition max 0.050000 0.050000 min 0.050000 0.050000}} [case constraints_gated.txt]]
} -returnCodes error -match glob -result {*propagated clock clk, which OpenSTA ignores*}

test sdc-12 {a full report carries its constraints} {
    dict get [::epcorner::paths::parse_report $gatedreport] constraints
} $gatedsdc

test stimulus-1 {en rises with the reset and the clock ramps with its port transition} {
    set planned [::epcorner::paths::stimulus $gated [::epcorner::paths::layout gated] $roles $gatedsdc $header]
    lassign [lindex [dict get $planned drives en edges] 0] time level
    list [format %.4g $time] $level [format %.4g [dict get $planned drives clk transition]] [dict get $planned first]
} {2.2e-09 1 5e-11 3}

# Work the clock edges by hand from sta/gated_shift.sdc: period 2.0 ns, waveform {0.0 1.0} ns
# Two stages drive edges 1 to 2 + 2 = 4, and the clock runs one period further, to cycle 5
# Cycle k rises at 2k + 0.0 ns and falls at 2k + 1.0 ns: 2 and 3, 4 and 5, ... 10 and 11 ns
test stimulus-6 {the clock rises and falls at the SDC waveform in every period, worked by hand} -body {
    set planned [::epcorner::paths::stimulus $gated [::epcorner::paths::layout gated] $roles $gatedsdc $header]
    lmap edge [dict get $planned drives clk edges] {list [format %.4g [expr {[lindex $edge 0] * 1e9}]] [lindex $edge 1]}
} -result {{2 1} {3 0} {4 1} {5 0} {6 1} {7 0} {8 1} {9 0} {10 1} {11 0}}

# Work the reset edge by hand: edge 1 at 2.0 ns plus the 0.2 ns input delay of rst_n, in 1 ns units
# At the 50 % threshold of header_20_80.lib the edge sits in the middle of its ramp
test deck-1 {the deck releases the reset at edge 1 plus its input delay, worked by hand} {
    set planned [::epcorner::paths::stimulus $gated [::epcorner::paths::layout gated] $roles $gatedsdc $header]
    set text [dict get [::epcorner::paths::deck $gated $roles $gatedsdc $header $planned] text]
    regexp -line {^Vrst_n rst_n 0 PWL\(0 0 (\S+) 0 (\S+) 1\.2\)$} $text -> start end
    format %.4g [expr {($start + $end) / 2 * 1e9}]
} 2.2

test stimulus-2 {a gate whose enables stay low fails} -body {
    set layout [dict replace [::epcorner::paths::layout gated] held {en 0}]
    ::epcorner::paths::stimulus $gated $layout $roles $gatedsdc $header
} -returnCodes error -match glob -result {*clock gate clock_gate never opens*}

test stimulus-3 {an input with no planned drive fails} -body {
    set layout [dict replace [::epcorner::paths::layout gated] held {}]
    ::epcorner::paths::stimulus $gated $layout $roles $gatedsdc $header
} -returnCodes error -match glob -result {*input port en has no planned drive*}

test stimulus-4 {a held name that is not an input fails} -body {
    set layout [dict replace [::epcorner::paths::layout gated] held {en 1 dout 1}]
    ::epcorner::paths::stimulus $gated $layout $roles $gatedsdc $header
} -returnCodes error -match glob -result {*holds dout, which is not an input*}

test stimulus-5 {a propagated clock without a port transition fails} -body {
    ::epcorner::paths::stimulus $gated [::epcorner::paths::layout gated] $roles [dict unset gatedsdc transitions clk] $header
} -returnCodes error -match glob -result {*no input transition on clk*}

# Confirm the library holds the design's cells
test library-1 {a library without the design's cells fails with their names} -body {
    ::epcorner::paths::confirm_library [case header_bare.lib] [::epcorner::paths::layout gated] header_bare.lib
} -returnCodes error -match glob -result {*header_bare.lib holds no sg13g2_slgcp_1, sg13g2_dfrbp_1, which the gated design needs*}

test library-2 {a library with every cell passes} {
    ::epcorner::paths::confirm_library "cell (sg13g2_dfrbp_1) {}\ncell (\"sg13g2_slgcp_1\") {}" [::epcorner::paths::layout gated] both.lib
} {}

test library-3 {an unknown design fails} -body {
    ::epcorner::paths::layout nokit
} -returnCodes error -match glob -result {*unknown design nokit (known: shift, gated, scan)*}

# Hold the gate's latency to its simulated delay
set gateplan {chain {nodes {gclk gclk clk clk _1_ _1_}} clocking {gates {gclk {name clock_gate pin clock_gate/GCLK}}} clock clk}

proc latency_rows {paths delay} {
    set crossings [dict create {gclk rise} [dict create delay $delay driver clock_gate edge 5]]
    set rows [::epcorner::paths::latencies [dict create paths $paths] $::gated $::gateplan $crossings 1e-9 10.0]
    return [lmap row $rows {list [dict get $row name] [format %.1f [dict get $row sta_ps]] [dict get $row result]}]
}

test latency-1 {late and early latencies of the report each get a row} {
    latency_rows [dict get [::epcorner::paths::parse_report $gatedreport] paths] 115e-12
} {{{early clock clk->clock_gate/GCLK rise} 110.0 pass} {{late clock clk->clock_gate/GCLK rise} 120.0 pass}}

test latency-2 {a late latency just past the limit above fails} {
    lmap row [latency_rows [dict get [::epcorner::paths::parse_report $gatedreport] paths] 109e-12] {lindex $row 2}
} {pass fail}

test latency-3 {an early latency just past the limit below fails} {
    lmap row [latency_rows [dict get [::epcorner::paths::parse_report $gatedreport] paths] 122.3e-12] {lindex $row 2}
} {fail pass}

test latency-4 {two late latencies that differ fail, the larger listed last} -body {
    latency_rows [list {type max launch _1_ latency 0.1200} {type min launch {} capture _2_/CLK capture_latency 0.1300}] 115e-12
} -returnCodes error -match glob -result {*late clock latencies from 0.1200 to 0.1300 at clock_gate/GCLK*}

test latency-5 {two late latencies that differ fail, the larger listed first} -body {
    latency_rows [list {type min launch {} capture _2_/CLK capture_latency 0.1300} {type max launch _1_ latency 0.1200}] 115e-12
} -returnCodes error -match glob -result {*late clock latencies from 0.1200 to 0.1300 at clock_gate/GCLK*}

test latency-6 {a gate without a simulated crossing fails} -body {
    ::epcorner::paths::latencies [::epcorner::paths::parse_report $gatedreport] $gated $gateplan {} 1e-9 10.0
} -returnCodes error -match glob -result {*no simulated crossing at clock_gate/GCLK*}

# Check that the gate holds edge 1 back
set closed [dict merge $measures {gate_gclk_closed {kind closed node gclk driver clock_gate limit 0.12}}]

test closed-1 {a gate output just under the band over edge 1 passes} {
    set text "[case ngspice_ok.txt]\ngate_gclk_closed    =  1.199000e-01 at=  2.300000e-09\n"
    dict size [::epcorner::paths::crossings [::epcorner::paths::parse_measures $text $closed] $plan]
} 2

test closed-2 {a gate output just over the band over edge 1 fails} -body {
    set text "[case ngspice_ok.txt]\ngate_gclk_closed    =  1.201000e-01 at=  2.300000e-09\n"
    ::epcorner::paths::crossings [::epcorner::paths::parse_measures $text $closed] $plan
} -returnCodes error -match glob -result {*clock gate clock_gate let clock edge 1 through*}

test closed-3 {a missing gate measure fails} -body {
    ::epcorner::paths::parse_measures [case ngspice_ok.txt] $closed
} -returnCodes error -match glob -result {*gate_gclk_closed failed or is missing*}

# Write the report of a gated design
test report-1 {a miss puts FAIL in the report} {
    set result {cells {{1 sg13g2_slgcp_1} {4 sg13g2_dfrbp_1}} gating {} notes {}
        plan {held {en 1} reset rst_n data din first 5 clock clk} corner {name tt kind nominal runs {} vectors {}}
        clocks {{late clock clk->clock_gate/GCLK rise} {sta_ps 127.9 ngspice_ps 114.8 error_pct 11.45 result fail}}}
    set lines [::epcorner::paths::Report [::epcorner::paths::layout gated] [file join $cases header_bare.lib] $result {} FAIL]
    list [lindex $lines 0] [lsearch -inline $lines Result:*] [lsearch -inline $lines {| late clock*}]
} {{# Timed paths of the gated shift register} {Result: FAIL.} {| late clock clk->clock_gate/GCLK rise | 127.9 | 114.8 | +11.45 | no |}}

# Simulate a statistical corner once a clock-to-Q edge
# The stand-in gives every transistor of an arc one shift in volts, named by the arc's table, and
# leaves out the arcs listed in withheld.
set withheld {}
namespace eval ::epcorner::corners {}
proc ::epcorner::corners::arc_vector {build scope corner cell arc} {
    if {"$cell $arc" in $::withheld} {return {}}
    set shift [dict get {cell_rise 0.004 cell_fall -0.006} [lindex [split $arc |] end]]
    set vector {}
    foreach device [dict get [::epcorner::kit::subckt $cell] devices] {dict set vector [dict get $device name] $shift}
    return $vector
}

set corner [dict create name stat3_slow build [file join $scratch build] scope ci]
set gatedroles [::epcorner::paths::roles {sg13g2_slgcp_1 sg13g2_dfrbp_1}]
set gatedsdc [::epcorner::paths::parse_constraints [case constraints_gated.txt]]
set gatedplan [::epcorner::paths::stimulus $gated [::epcorner::paths::layout gated] $roles $gatedsdc $header]

proc corner_deck {edge} {
    set vectors [::epcorner::paths::corner_vectors $::corner $::gatedroles $edge]
    return [::epcorner::paths::deck $::gated $::gatedroles $::gatedsdc $::header $::gatedplan $vectors [list $edge]]
}

proc only {deck other} {
    set lines [split [dict get $other text] \n]
    set result {}
    foreach line [split [dict get $deck text] \n] {
        if {$line ni $lines} {lappend result $line}
    }
    return $result
}

test corner-1 {a flip-flop takes the arc of each output edge and the gate its rising arc in both} {
    lmap edge {rise fall} {list [::epcorner::paths::arc_key [dict get $gatedroles sg13g2_dfrbp_1] $edge] \
        [::epcorner::paths::arc_key [dict get $gatedroles sg13g2_slgcp_1] $edge]}
} {{Q|CLK|rising_edge|cell_rise GCLK|CLK|combinational|cell_rise} {Q|CLK|rising_edge|cell_fall GCLK|CLK|combinational|cell_rise}}

test corner-2 {the rise deck holds the flip-flop at its rising vector and measures rising delays alone} {
    set rise [corner_deck rise]
    set vectors [::epcorner::paths::corner_vectors $corner $gatedroles rise]
    list [expr {[string first [::epcorner::variant::netlist sg13g2_dfrbp_1 [dict get $vectors sg13g2_dfrbp_1 vector]] [dict get $rise text]] > 0}] \
        [regexp {vsh_XN11 net2 g_XN11 dc 0.004\n} [dict get $rise text]] [regexp {dc -0.006\n} [dict get $rise text]] \
        [lsort [dict keys [dict get $rise measures]]]
} {1 1 0 {clock3 clock4 gate_gclk_closed gate_gclk_rise q_dout_rise q_stage_0_rise}}

test corner-3 {the fall deck holds the flip-flop at its falling vector and measures falling delays alone} {
    set fall [corner_deck fall]
    list [regexp {(?n)^vsh_XN11 net2 g_XN11 dc -0.006$} [dict get $fall text]] \
        [regexp {(?n)^\* sg13g2_slgcp_1 at the shift vector of its arc GCLK\|CLK\|combinational\|cell_rise$} [dict get $fall text]] \
        [lsort [dict keys [dict get $fall measures]]]
} {1 1 {clock3 clock4 gate_gclk_closed q_dout_fall q_stage_0_fall}}

test corner-4 {the two decks differ only in the flip-flop's shifts and their output measures} {
    set rise [corner_deck rise]
    set fall [corner_deck fall]
    set differ {}
    foreach line [concat [only $rise $fall] [only $fall $rise]] {
        if {[regexp {^vsh_(\w+) \S+ \S+ dc (\S+)$} $line -> name value]} {
            dict lappend differ shifts $value
        } elseif {[regexp {^\.meas tran (q_\w+) } $line -> name]} {
            dict lappend differ measures $name
        } elseif {[regexp {^\.meas tran (gate_\w+) } $line -> name]} {
            dict lappend differ measures $name
        } else {
            dict lappend differ other $line
        }
    }
    set count [llength [dict get [::epcorner::kit::subckt sg13g2_dfrbp_1] devices]]
    list [expr {[llength [dict get $differ shifts]] == 2 * $count}] [lsort -unique [dict get $differ shifts]] \
        [lsort [dict get $differ measures]] [dict get $differ other]
} {1 {-0.006 0.004} {gate_gclk_rise q_dout_fall q_dout_rise q_stage_0_fall q_stage_0_rise} {{* sg13g2_dfrbp_1 at the shift vector of its arc Q|CLK|rising_edge|cell_rise} {* sg13g2_dfrbp_1 at the shift vector of its arc Q|CLK|rising_edge|cell_fall}}}

test corner-5 {a missing vector fails} -body {
    set withheld {{sg13g2_slgcp_1 GCLK|CLK|combinational|cell_rise}}
    ::epcorner::paths::corner_vectors $corner $gatedroles fall
} -cleanup {
    set withheld {}
} -returnCodes error -match glob -result {*no shift vector for sg13g2_slgcp_1 GCLK|CLK|combinational|cell_rise at stat3_slow}

test corner-6 {a deck whose vectors leave out a cell fails} -body {
    set vectors [dict remove [::epcorner::paths::corner_vectors $corner $gatedroles rise] sg13g2_slgcp_1]
    ::epcorner::paths::deck $gated $gatedroles $gatedsdc $header $gatedplan $vectors rise
} -returnCodes error -match glob -result {*the deck has no shift vector for sg13g2_slgcp_1}

test corner-7 {a vector that misses a transistor fails} -body {
    set vectors [::epcorner::paths::corner_vectors $corner $gatedroles rise]
    dict set vectors sg13g2_dfrbp_1 vector [dict remove [dict get $vectors sg13g2_dfrbp_1 vector] XN11]
    ::epcorner::paths::deck $gated $gatedroles $gatedsdc $header $gatedplan $vectors rise
} -returnCodes error -match glob -result {*shift vector has no value for XN11}

test corner-8 {a statistical corner without its vector file fails, and with it runs rise and fall apart} -body {
    set missing [catch {::epcorner::paths::runs $corner statistical $gatedroles work} message]
    ::epcorner::spit [file join $scratch build reports ci stat3_slow vectors.csv] "made by the test\n"
    set runs [::epcorner::paths::runs $corner statistical $gatedroles work]
    list $missing [string match "*missing */build/reports/ci/stat3_slow/vectors.csv, which holds the shift vectors of stat3_slow" $message] \
        [lmap run $runs {list [dict get $run edges] [dict get $run folder] [dict keys [dict get $run vectors]]}]
} -result {1 1 {{rise work/spice/rise {sg13g2_dfrbp_1 sg13g2_slgcp_1}} {fall work/spice/fall {sg13g2_dfrbp_1 sg13g2_slgcp_1}}}}

test corner-9 {the nominal corner runs once at zero shift with both edges} {
    ::epcorner::paths::runs {} nominal $gatedroles work
} {{edges {rise fall} folder work/spice vectors {}}}

test corner-10 {an unknown corner fails and the known ones are told apart} -body {
    list [::epcorner::paths::corner_kind tt] [::epcorner::paths::corner_kind stat3_fast] [catch {::epcorner::paths::corner_kind nokit} message] $message
} -result {nominal statistical 1 {epcorner: unknown corner nokit (known: tt, stat3_slow, stat3_fast)}}

# Run two decks side by side
set good "* divider\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.meas tran va max v(a)\n.end\n"
set bad "* unknown model\nV1 a 0 1\nQ1 a 0 nomodel\n.tran 1n 10n\n.end\n"

test simulate-1 {two decks run side by side, each with its own log} {
    set outputs [::epcorner::paths::Simulate [dict create [file join $scratch rise] $good [file join $scratch fall] $good]]
    lmap folder [dict keys $outputs] {
        list [file tail $folder] [regexp -line {^va\s*=\s*1\.0+e\+00 } [dict get $outputs $folder]] [file exists [file join $folder ngspice.log]]
    }
} {{rise 1 1} {fall 1 1}}

test simulate-2 {a failed run fails, naming its log, and the other run still writes its own} {
    set code [catch {::epcorner::paths::Simulate [dict create [file join $scratch good] $good [file join $scratch bad] $bad]} message]
    list $code [string match "*ngspice exited with status 1*[file join $scratch bad ngspice.log]*" $message] \
        [regexp -line {^va\s*=} [::epcorner::slurp [file join $scratch good ngspice.log]]]
} {1 1 1}

# Name the vectors in the report of a statistical corner
proc shift_result {corner} {
    set row {sta_ps 195.0 ngspice_ps 196.0 error_pct -0.51 result pass}
    return [dict create result pass notes {} paths [dict create {setup _4_/CLK->_5_/D rise} $row] corner $corner]
}

test report-2 {the report of a statistical corner names each run's arcs and the vector file} {
    set runs [::epcorner::paths::describe_runs [::epcorner::paths::runs $corner statistical [::epcorner::paths::roles sg13g2_dfrbp_1] work]]
    set text [::epcorner::paths::document [::epcorner::paths::layout shift] build/liberty/ci/stat3_slow.lib \
        [shift_result [dict create name stat3_slow kind statistical runs $runs vectors build/reports/ci/stat3_slow/vectors.csv]]]
    set lines [split $text \n]
    list [llength [lsearch -all $lines "## Shift vectors"]] [regexp {read from build/reports/ci/stat3_slow/vectors\.csv\.} $text] \
        [lsearch -all -inline $lines {| rise *}] [lsearch -all -inline $lines {| fall *}]
} [list 1 1 {{| rise | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 34 | 4.00 |}} {{| fall | sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 34 | 6.00 |}}]

test report-3 {the report of the nominal corner keeps its form} {
    ::epcorner::paths::document [::epcorner::paths::layout shift] build/liberty/ci/tt.lib \
        [shift_result {name tt kind nominal runs {} vectors {}}]
} {# Timed paths of the shift register

Library build/liberty/ci/tt.lib, mapped by Yosys, timed by OpenSTA and simulated at transistor level in ngspice. Each clock-to-capture delay must agree within 10.0 %.

| path | OpenSTA (ps) | ngspice (ps) | error (%) | result |
|---|---|---|---|---|
| setup _4_/CLK->_5_/D rise | 195.0 | 196.0 | -0.51 | pass |

Result: pass.
}

file delete -force $scratch
test resets-1 {every register clear pin is named to OpenSTA, the clock gate has none, a tied one has no check} -body {
    set tied $scan
    dict set tied instances scan_1 pins RESET_B 1'b1
    list [::epcorner::paths::resets $scan $roles] [::epcorner::paths::resets $tied $roles]
} -result {{_1_/RESET_B scan_0/RESET_B scan_1/RESET_B} {_1_/RESET_B scan_0/RESET_B}}

cleanupTests
