# Clock pin capacitance check tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set resolution $::epcorner::capcheck::resolution
set limit $::epcorner::capcheck::limit
set low $::epcorner::capcheck::low
set high $::epcorner::capcheck::high

# Return the stand-in delays in s of each load in pF: a line with a bend, rise and fall apart
# The bend keeps regula falsi from landing on the answer in one step.
proc bent {loads} {
    incr ::calls
    lmap load $loads {
        dict create \
            rise [expr {60e-12 + 2.9e-9 * $load + 2.0e-8 * $load * $load}] \
            fall [expr {55e-12 + 2.5e-9 * $load - 1.5e-8 * $load * $load}]
    }
}

# Return the delays the stand-in gives at one load
proc targets {rise_load fall_load} {
    return [dict create rise [dict get [lindex [bent [list $rise_load]] 0] rise] \
        fall [dict get [lindex [bent [list $fall_load]] 0] fall]]
}

# Round a found load to the resolution's digits in fF
proc femto {load} {
    return [format %.3f [expr {$load * 1e3}]]
}

puts "capcheck: searching the stand-in delays"

test search-1 {both edges find their loads within the resolution, each from its own side of the bracket} -body {
    set ::calls 0
    set found [::epcorner::capcheck::match [targets 0.0108 0.0292] bent $low $high $resolution $limit]
    list [femto [dict get $found rise load]] [femto [dict get $found fall load]] \
        [expr {abs([dict get $found rise load] - 0.0108) <= $resolution}] \
        [expr {abs([dict get $found fall load] - 0.0292) <= $resolution}] \
        [expr {[dict get $found rise high] - [dict get $found rise low] <= $resolution}] \
        [expr {[dict get $found fall high] - [dict get $found fall low] <= $resolution}] \
        [dict get $found rise closed] [dict get $found fall closed]
} -result {10.800 29.200 1 1 1 1 bracket bracket}

test search-2 {each round asks for one load an edge, and both ends come first in one call} -body {
    set wanted [targets 0.0108 0.0292]
    set ::calls 0
    set found [::epcorner::capcheck::match $wanted bent $low $high $resolution $limit]
    set steps [expr {max([dict get $found rise steps], [dict get $found fall steps])}]
    list [expr {$::calls == $steps + 1}] [expr {$steps <= $limit}] \
        [expr {[llength [dict get $found rise history]] == [dict get $found rise steps] + 2}]
} -result {1 1 1}

test search-3 {a target at an end of the bracket is taken there without a step} -body {
    set found [::epcorner::capcheck::match [targets $low $high] bent $low $high $resolution $limit]
    list [femto [dict get $found rise load]] [dict get $found rise steps] [femto [dict get $found fall load]] \
        [dict get $found fall steps] [dict get $found rise closed]
} -result {4.000 0 32.000 0 hit}

test search-4 {a target below the bracket fails as an open bracket} -body {
    message {::epcorner::capcheck::match [targets 0.002 0.0292] bent $low $high $resolution $limit}
} -match glob -result {epcorner: cap check: rise: the bracket 4 to 32 fF is open: *}

test search-5 {a target above the bracket fails as an open bracket} -body {
    message {::epcorner::capcheck::match [targets 0.0108 0.040] bent $low $high $resolution $limit}
} -match glob -result {epcorner: cap check: fall: the bracket 4 to 32 fF is open: *}

test search-6 {a bracket still open at the step limit fails} -body {
    message {::epcorner::capcheck::match [targets 0.0108 0.0292] bent $low $high $resolution 2}
} -match glob -result {epcorner: cap check: * is still wider than 0.01 fF after 2 steps}

test search-7 {an evaluation that gives no delay for an edge fails} -body {
    message {::epcorner::capcheck::match {rise 1e-10} {apply {{loads} {lmap load $loads {dict create fall 1e-10}}}} $low $high $resolution $limit}
} -match glob -result {epcorner: cap check: the rise delay at 4 fF is not a positive number: *}

puts "capcheck: comparing figures with the bound"
set bound $::epcorner::capcheck::bound

test compare-1 {the bound is 3 %} -body {
    set bound
} -result 3.0

test compare-2 {2.9 % above and below the matched load passes} -body {
    lmap project {2.0580 1.9420} {
        lassign [::epcorner::capcheck::compare $project 2.0 $bound] error pass
        list [format %+.2f $error] $pass
    }
} -result {{+2.90 1} {-2.90 1}}

test compare-3 {3.1 % above and below the matched load fails} -body {
    lmap project {2.0620 1.9380} {
        lassign [::epcorner::capcheck::compare $project 2.0 $bound] error pass
        list [format %+.2f $error] $pass
    }
} -result {{+3.10 0} {-3.10 0}}

test compare-4 {a figure that is not a positive number fails} -body {
    list [message {::epcorner::capcheck::compare abc 2.0 $bound}] [message {::epcorner::capcheck::compare 2.0 0 $bound}]
} -result {{epcorner: cap check: not a positive figure to compare: 'abc'} {epcorner: cap check: not a positive figure to compare: '0'}}

puts "capcheck: reading measure records"

# One delay transient of the gate, as the check writes it
set gate [dict get $cells cells sg13g2_slgcp_1]
set flop [dict get $cells cells sg13g2_dfrbp_1]
set grids [::epcorner::plan::grids $criteria]
set timing [::epcorner::capcheck::Timing $flop $criteria $grids]
set transient [::epcorner::capcheck::Transient load.1 $gate $criteria $timing {} {GCLK 0.01}]
set measurements [dict create load.1 $transient]

# Return the message or figure of one field of a record with the given values and status
proc read_record {values {status ok} {reason {}}} {
    set results [dict create load.1 [dict create status $status reason $reason values $values transients 1]]
    message {::epcorner::capcheck::measure $results $::measurements load.1 e1.delay $::criteria}
}

test measure-1 {a settled record gives its delay} -body {
    read_record {e1 {1.32e-10 7.1e-11 1.2} e2 {1.19e-10 4.8e-11 0.0}}
} -result 1.32e-10

test measure-2 {a missing record fails} -body {
    message {::epcorner::capcheck::measure {} $measurements load.1 e1.delay $criteria}
} -result {epcorner: cap check: load.1: no result}

test measure-3 {a record without its event line fails} -body {
    read_record {e2 {1.19e-10 4.8e-11 0.0}}
} -result {epcorner: cap check: load.1: no e1 line}

test measure-4 {a garbled delay fails} -body {
    read_record {e1 {abc 7.1e-11 1.2}}
} -result {epcorner: cap check: load.1: e1.delay 'abc' is not a positive number}

test measure-5 {a failed record fails with its reason} -body {
    read_record {} fail {unparsed value line: @EPC value load.1 e1 1.3e-10 x 1.2}
} -result {epcorner: cap check: load.1: unparsed value line: @EPC value load.1 e1 1.3e-10 x 1.2}

test measure-6 {an output that did not settle fails} -body {
    read_record {e1 {1.32e-10 7.1e-11 0.9}}
} -match glob -result {epcorner: cap check: load.1: output did not settle *}

test measure-7 {an unparsed value line in a log fails its record} -body {
    set logged delay.Q.clock.-.3.3
    set parsed [::epcorner::results::parse [case logs/garbled_value.log] [list $logged search.D.CLK.setup_rising.rise_constraint.-.3.3]]
    message {::epcorner::capcheck::measure [dict get $parsed results] [dict create $logged [dict replace $transient id $logged]] $logged e2.delay $criteria}
} -match glob -result {epcorner: cap check: delay.Q.clock.-.3.3: unparsed value line: *}

# Return the message or figures of a capacitance record
proc read_charges {values line swing {status ok}} {
    set results [dict create cap.1 [dict create status $status reason {ngspice: Error: x} values $values transients 1]]
    message {::epcorner::capcheck::capacitance $results cap.1 $line $swing}
}

test charges-1 {the charge to 50 % over half the supply gives fF, rise and fall} -body {
    lmap value [read_charges {charge {-1.632e-15 1.5672e-15} whole {-4.5e-15 4.5e-15}} charge 0.6] {format %.4f $value}
} -result {2.7200 2.6120}

test charges-2 {the whole swing over the supply comes from its own line} -body {
    lmap value [read_charges {charge {-1.632e-15 1.5672e-15} whole {-4.5e-15 4.5e-15}} whole 1.2] {format %.4f $value}
} -result {3.7500 3.7500}

test charges-3 {a missing charge or whole line fails} -body {
    list [read_charges {whole {-4.5e-15 4.5e-15}} charge 0.6] [read_charges {charge {-1.632e-15 1.5672e-15}} whole 1.2]
} -result {{epcorner: cap check: cap.1: no charge line} {epcorner: cap check: cap.1: no whole line}}

test charges-4 {a garbled charge fails} -body {
    read_charges {charge {-1.632e-15 x}} charge 0.6
} -result {epcorner: cap check: cap.1: charge 'x' is not a number}

test charges-5 {a failed capacitance record fails with its reason} -body {
    read_charges {} charge 0.6 fail
} -result {epcorner: cap check: cap.1: ngspice: Error: x}

test charges-6 {a rise that returns charge fails} -body {
    read_charges {charge {1.632e-15 1.5672e-15}} charge 0.6
} -match glob -result {epcorner: cap check: cap.1: charge * where the rise must draw and the fall return}

puts "capcheck: building the decks"

test deck-1 {the gate sees the same CLK edges into the flip-flops as into a capacitor} -body {
    set four [::epcorner::capcheck::FourTransient $gate $flop $criteria $grids $timing]
    list [expr {[dict get $four sources CLK] eq [dict get $transient sources CLK]}] \
        [expr {[dict get $four events] eq [dict get $transient events]}] \
        [lsort [dict keys [dict get $four sources]]] [dict get $transient loads]
} -result {1 1 {CLK D GATE RESET_B SCE} {GCLK 0.01}}

test deck-2 {the flip-flops are four repeated instances on GCLK, each output at the least grid load} -body {
    set folder [file join [::tcltest::temporaryDirectory] capcheck four]
    set four [::epcorner::capcheck::FourTransient $gate $flop $criteria $grids $timing]
    set deck [::epcorner::slurp [::epcorner::capcheck::FourDeck $folder $gate $flop $four $criteria]]
    list [llength [regexp -all -inline -line {^xflop\d .* GCLK D RESET_B VDD VSS sg13g2_dfrbp_1$} $deck]] \
        [regexp -line {^xgate GCLK CLK GATE SCE VDD VSS sg13g2_slgcp_1$} $deck] \
        [regexp -nocase {\mm=} $deck] \
        [llength [regexp -all -inline {alter @cQ(?:_N)?_\d\[capacitance\] = 1e-15} $deck]] \
        [llength [regexp -all -inline -line {^\.subckt } [::epcorner::slurp [file join $folder cell.sp]]]]
} -result {4 1 0 8 2}

test deck-3 {the whole-swing lines follow the project's charge line, and the rest of the deck stays as written} -body {
    set folder [file join [::tcltest::temporaryDirectory] capcheck whole]
    set measurement [::epcorner::plan::capacitance_at $flop $criteria $grids CLK q0d0 0.0966 rise]
    set path [::epcorner::deck::write $folder sg13g2_dfrbp_1 whole [list $measurement] $criteria]
    set before [::epcorner::slurp $path]
    ::epcorner::capcheck::WholeSwing $path [list $measurement]
    set after [::epcorner::slurp $path]
    set pattern {(charge \$&q_rise \$&q_fall\n)meas tran w_rise integ i\(vCLK\) [^\n]*\nmeas tran w_fall integ i\(vCLK\) [^\n]*\necho @EPC value cap.CLK.q0d0.rise whole \$&w_rise \$&w_fall\n}
    list [regsub $pattern $after {\1} restored] [expr {$restored eq $before}]
} -result {1 1}

test deck-4 {a deck without the charge line of a transient fails} -body {
    set path [file join [::tcltest::temporaryDirectory] capcheck empty.sp]
    ::epcorner::spit $path "* nothing\n"
    set measurement [::epcorner::plan::capacitance_at $flop $criteria $grids CLK q0d0 0.0966 rise]
    message {::epcorner::capcheck::WholeSwing $path [list $measurement]}
} -match glob -result {epcorner: cap check: the deck * does not hold the charge line of cap.CLK.q0d0.rise once}

test capcheck-tally-1 {a pool run adds its sessions, transients, wall time and 2-core time to the stage figures} -body {
    # Lay 2.5, 1 and 1 s out on 2 cores by hand: 2.5 s on one, 1 + 1 s on the other
    set stage [dict create sessions 2 transients 10 seconds 5.0 estimate 4.0]
    ::epcorner::capcheck::Tally $stage 3 7 2.75 {2.5 1.0 1.0}
} -result {sessions 5 transients 17 seconds 7.75 estimate 6.5}

file delete -force [file join [::tcltest::temporaryDirectory] capcheck]
cleanupTests
