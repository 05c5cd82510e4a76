# Kit layer tests

source [file join [file dirname [info script]] setup.tcl]

set six {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dllrq_1 sg13g2_slgcp_1}

test kit-cells-1 {every requested cell is in the kit's cell list} -body {
    ::epcorner::kit::confirm $six
} -result $six

test kit-cells-2 {a cell the kit lacks stops with its name} -body {
    message {::epcorner::kit::confirm [list sg13g2_dfrbp_1 nokit]}
} -match glob -result {*not in the kit's cell list*nokit}

test kit-cells-3 {an empty name list passes nothing through} -body {
    ::epcorner::kit::confirm {}
} -result {}

test kit-subckt-1 {the flop's ports keep the kit's order} -body {
    dict get [::epcorner::kit::subckt sg13g2_dfrbp_1] ports
} -result {Q Q_N CLK D RESET_B VDD VSS}

test kit-subckt-2 {transistor counts of the six cells} -body {
    lmap cell $six {llength [dict get [::epcorner::kit::subckt $cell] devices]}
} -result {34 34 42 48 20 22}

test kit-subckt-3 {device widths and lengths are read in metres} -body {
    set device [lindex [dict get [::epcorner::kit::subckt sg13g2_dfrbp_1] devices] 0]
    list [dict get $device name] [dict get $device model] [dict get $device params w] [dict get $device params l]
} -result {XN11 sg13_lv_nmos 4.2e-7 1.3e-7}

test kit-subckt-4 {a missing subcircuit fails} -body {
    message {::epcorner::kit::subckt nokit}
} -match glob -result {*no subcircuit nokit*}

test kit-lef-1 {area from the LEF size} -body {
    format %.4f [dict get [::epcorner::kit::lef sg13g2_dfrbp_1] area]
} -result 52.6176

test kit-lef-2 {pin directions from the LEF} -body {
    set pins [dict get [::epcorner::kit::lef sg13g2_dfrbp_1] pins]
    lmap pin {CLK D RESET_B Q Q_N} {dict get $pins $pin direction}
} -result {input input input output output}

test kit-header-1 {delay grid from the header} -body {
    ::epcorner::kit::template_index TIMING_DELAY_7x7ds1 1
} -result {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}

test kit-header-2 {units and thresholds from the header} -body {
    set header [::epcorner::kit::header]
    lmap key {time_unit capacitive_load_unit slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage} {
        ::epcorner::libparse::attr $header $key
    }
} -result {1ns {1 pf} 20 80 1 1.2}

test kit-header-3 {a template the header lacks fails} -body {
    message {::epcorner::kit::template_index NO_SUCH_TEMPLATE 1}
} -match glob -result {*no lu_table_template NO_SUCH_TEMPLATE*}

test kit-root-1 {an unset PDK_ROOT stops the run} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set text [message {::epcorner::kit::root}]
    set ::env(PDK_ROOT) $saved
    set text
} -match glob -result {*PDK_ROOT is not set*}

test kit-env-1 {every ngspice call names the kit} -body {
    dict get [::epcorner::kit::ngspice_env] PDK
} -result ihp-sg13g2

cleanupTests
