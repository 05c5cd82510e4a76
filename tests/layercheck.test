# Shift-layer check tests

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set classes {sg13_lv_nmos sg13_lv_pmos}

# Judge a case log of the device sweep
proc sweep {name} {
    set parsed [::epcorner::results::parse [case logs/$name] {device.sg13_lv_nmos device.sg13_lv_pmos}]
    return [::epcorner::layercheck::device_rows $::classes [dict get $parsed results]]
}
proc verdicts {rows} {
    return [lmap row $rows {lindex $row end}]
}

puts "layercheck: judging one shifted sweep"

test layercheck-shift-1 {an NMOS gate that moves up by the shift passes} -body {
    lindex [::epcorner::layercheck::judge_shift sg13_lv_nmos 20.0 0.600 0.620] 1
} -result 1

test layercheck-shift-2 {a move 0.99 % over the shift passes and 1.01 % over fails} -body {
    list [lindex [::epcorner::layercheck::judge_shift sg13_lv_nmos 20.0 0.600 0.620198] 1] \
        [lindex [::epcorner::layercheck::judge_shift sg13_lv_nmos 20.0 0.600 0.620202] 1]
} -result {1 0}

test layercheck-shift-3 {a move 1.01 % under the shift fails} -body {
    lindex [::epcorner::layercheck::judge_shift sg13_lv_nmos 20.0 0.600 0.619798] 1
} -result 0

test layercheck-shift-4 {a PMOS gate that moves down by the shift passes, up by it fails} -body {
    list [::epcorner::layercheck::judge_shift sg13_lv_pmos 20.0 0.600 0.580] \
        [lindex [::epcorner::layercheck::judge_shift sg13_lv_pmos 20.0 0.600 0.620] 1]
} -match glob -result {{20.0000000000000* 1} 0}

test layercheck-shift-5 {a negative shift moves the NMOS gate down} -body {
    list [lindex [::epcorner::layercheck::judge_shift sg13_lv_nmos -20.0 0.600 0.580] 1] \
        [lindex [::epcorner::layercheck::judge_shift sg13_lv_nmos -20.0 0.600 0.620] 1]
} -result {1 0}

test layercheck-shift-6 {a gate that does not move fails} -body {
    lindex [::epcorner::layercheck::judge_shift sg13_lv_pmos 20.0 0.600 0.600] 1
} -result 0

test layercheck-shift-7 {a garbled gate voltage or an unknown class fails} -body {
    list [message {::epcorner::layercheck::judge_shift sg13_lv_nmos 20.0 0.6 x}] \
        [message {::epcorner::layercheck::judge_shift sg13_hv_nmos 20.0 0.6 0.62}]
} -match glob -result {{*not a number to judge*} {*unknown device class sg13_hv_nmos*}}

puts "layercheck: judging sweep logs"

test layercheck-log-1 {a good sweep log passes all four sweeps} -body {
    verdicts [sweep device_good.log]
} -result {pass pass pass pass}

test layercheck-log-2 {a PMOS gate the shift did not move fails both PMOS sweeps on the value} -body {
    lmap row [sweep device_pmos_unshifted.log] {list [lindex $row 0] [lindex $row 4] [lindex $row end]}
} -match glob -result {{sg13_lv_nmos +20.0000 pass} {sg13_lv_nmos -20.0000 pass} {sg13_lv_pmos ?0.0000 FAIL} {sg13_lv_pmos ?0.0000 FAIL}}

test layercheck-log-3 {a measure error inside a sweep fails that sweep} -body {
    verdicts [sweep device_no_pmos.log]
} -match glob -result {pass pass {FAIL: ngspice: Error: measure*}}

test layercheck-log-4 {a sweep that printed too few numbers fails} -body {
    verdicts [sweep device_short.log]
} -match glob -result {{FAIL: expected 4 numbers*} pass pass}

puts "layercheck: the sweep deck"

test layercheck-deck-1 {the deck holds the kit device and the layer at both shifts, for each class} -body {
    set folder [file join [::tcltest::temporaryDirectory] devices]
    set found [::epcorner::layercheck::deck $folder [::epcorner::kit::subckt sg13g2_dfrbp_1] $criteria]
    set text [::epcorner::slurp [file join $folder deck.sp]]
    list $found [regexp -all -line {^\.subckt epc_\S+ d g s b$} $text] \
        [regexp -inline -line {^vsh_XN11 .*$} $text] [regexp -inline -line {^vsh_XP11 .*$} $text] \
        [regexp -inline -line {^x_sg13_lv_pmos_kit .*$} $text] [file exists [file join $folder .spiceinit]]
} -result {{sg13_lv_nmos sg13_lv_pmos} 6 {{vsh_XN11 g g_XN11 dc 0.02}} {{vsh_XP11 g_XP11 g dc 0.02}} {{x_sg13_lv_pmos_kit d_sg13_lv_pmos_kit g VDD VDD epc_sg13_lv_pmos_kit}} 1}

test layercheck-deck-2 {no device line of the sweep deck carries m=} -body {
    regexp -nocase -line {^x\S*\s.*\mm\s*=} [::epcorner::slurp [file join [::tcltest::temporaryDirectory] devices deck.sp]]
} -result 0

test layercheck-deck-3 {a cell without a PMOS device cannot be swept} -body {
    set subckt [::epcorner::kit::subckt sg13g2_dfrbp_1]
    dict set subckt devices [lrange [dict get $subckt devices] 0 0]
    message {::epcorner::layercheck::deck [file join [::tcltest::temporaryDirectory] none] $subckt $criteria}
} -match glob -result {*has no sg13_lv_pmos device to sweep*}

puts "layercheck: the layer at zero against the kit netlist"

test layercheck-zero-1 {a difference just inside the bound passes and just past it fails, in both orders} -body {
    list [lindex [::epcorner::layercheck::judge_zero 100.00e-12 100.09e-12 0.1] 1] \
        [lindex [::epcorner::layercheck::judge_zero 100.00e-12 100.11e-12 0.1] 1] \
        [lindex [::epcorner::layercheck::judge_zero 100.11e-12 100.00e-12 0.1] 1]
} -result {1 0 0}

test layercheck-zero-2 {a garbled value fails} -body {
    message {::epcorner::layercheck::judge_zero 1e-10 {} 0.1}
} -match glob -result {*not a number to judge*}

# Two runs of one delay and one search, as the parser returns them
set delay [dict create id d kind delay events [list [dict create name e1] [dict create name e2]]]
set search [dict create id s kind search]
set kit [dict create d [dict create status ok values {e1 {3.00e-10 1.00e-10 1.2} e2 {2.00e-10 0.90e-10 0}}] \
    s [dict create status ok values {value {1.00e-10 2.5e-10}}]]

test layercheck-zero-3 {equal runs pass every value, each named} -body {
    lmap row [::epcorner::layercheck::zero_rows [list $delay $search] $kit $kit 0.1] {lrange $row 1 end}
} -result {{{e1 delay} 300.000 300.000 0.000 pass} {{e1 slew} 100.000 100.000 0.000 pass} {{e2 delay} 200.000 200.000 0.000 pass} {{e2 slew} 90.000 90.000 0.000 pass} {value 100.000 100.000 0.000 pass}}

test layercheck-zero-4 {a slew off by 0.2 ps fails that value alone} -body {
    set layer $kit
    dict set layer d values e2 {2.00e-10 0.902e-10 0}
    verdicts [::epcorner::layercheck::zero_rows [list $delay $search] $kit $layer 0.1]
} -result {pass pass pass FAIL pass}

test layercheck-zero-5 {a failed search in either run is a failing row} -body {
    set layer $kit
    dict set layer s [dict create status fail reason "search could not bracket the answer" values {}]
    list [verdicts [::epcorner::layercheck::zero_rows [list $search] $kit $layer 0.1]] \
        [verdicts [::epcorner::layercheck::zero_rows [list $search] $layer $kit 0.1]]
} -result {{{FAIL: search could not bracket the answer}} {{FAIL: search could not bracket the answer}}}

cleanupTests
