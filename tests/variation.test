# Shift layer and variation spec tests

source [file join [file dirname [info script]] setup.tcl]

set spec_path [file join $top spec variation.tcl]
set flop [::epcorner::kit::subckt sg13g2_dfrbp_1]

# Read a copy of the project's variation spec with one line changed
proc variation {pattern replacement {load 0}} {
    set text [::epcorner::slurp $::spec_path]
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {error "pattern $pattern matched $count lines of spec/variation.tcl"}
    set path [file join [::tcltest::temporaryDirectory] variation.tcl]
    ::epcorner::spit $path $text
    return [message [expr {$load ? {::epcorner::variant::load $path} : {::epcorner::variant::read_spec $path}}]]
}

# Give the NMOS components a total of factor times the kit's 3.9 mV um and load the spec
# The split 0.8, 0.48, 0.36 has a root-sum-square of exactly 1.
proc nmos_total {factor} {
    set total [expr {3.9 * $factor}]
    set text [::epcorner::slurp $::spec_path]
    foreach name {rdd ler otv} share {0.8 0.48 0.36} {
        regsub -line "^component sg13_lv_nmos $name .*\$" $text \
            "component sg13_lv_nmos $name [format %.9f [expr {$total * $share}]]" text
    }
    set path [file join [::tcltest::temporaryDirectory] variation.tcl]
    ::epcorner::spit $path $text
    return [message {::epcorner::variant::load $path}]
}

# Write a variant file and read it against the flop
proc variant_file {text} {
    set path [file join [::tcltest::temporaryDirectory] variant.csv]
    ::epcorner::spit $path $text
    return [message {::epcorner::variant::read_file $path $::flop}]
}

puts "variation: spec reading"

test variation-spec-1 {the project's spec reads and meets the kit's totals} -body {
    set coefficients [::epcorner::variant::load $spec_path]
    list [dict keys $coefficients] [dict keys [dict get $coefficients sg13_lv_nmos]]
} -result {{sg13_lv_nmos sg13_lv_pmos} {rdd ler otv}}

test variation-spec-2 {a device class the layer does not know fails by name} -body {
    variation {^component sg13_lv_pmos otv .*$} "&\ncomponent sg13_hv_nmos rdd 1.0"
} -match glob -result {*unknown device class sg13_hv_nmos*}

test variation-spec-3 {a missing component fails by name} -body {
    variation {^component sg13_lv_pmos otv .*$} {}
} -match glob -result {*sg13_lv_pmos has no otv coefficient*}

test variation-spec-4 {a negative coefficient fails} -body {
    variation {^component sg13_lv_nmos ler .*$} {component sg13_lv_nmos ler -2.10}
} -match glob -result {*sg13_lv_nmos ler = '-2.10' is not a coefficient of zero or more*}

test variation-spec-5 {a word where a coefficient belongs fails} -body {
    variation {^component sg13_lv_nmos otv .*$} {component sg13_lv_nmos otv one}
} -match glob -result {*sg13_lv_nmos otv = 'one' is not a coefficient*}

test variation-spec-6 {an unknown component fails} -body {
    variation {^component sg13_lv_nmos otv .*$} "&\ncomponent sg13_lv_nmos lwr 1.0"
} -match glob -result {*does not read*unknown component*}

test variation-spec-7 {a component given twice fails} -body {
    variation {^component sg13_lv_nmos otv .*$} "&\ncomponent sg13_lv_nmos otv 1.0"
} -match glob -result {*does not read*given twice*}

test variation-spec-8 {a missing spec file fails} -body {
    message {::epcorner::variant::read_spec [file join $cases variation no_such_file.tcl]}
} -match glob -result {*cannot read*}

test variation-spec-9 {a total 0.99 % over the kit's passes} -body {
    dict exists [nmos_total 1.0099] sg13_lv_nmos rdd
} -result 1

test variation-spec-10 {a total 1.01 % over the kit's fails with both figures} -body {
    nmos_total 1.0101
} -match glob -result {*sg13_lv_nmos components give 3.939 mV um, the kit's total is 3.9 mV um (1.01 % off*}

test variation-spec-11 {a total 1.01 % under the kit's fails} -body {
    nmos_total 0.9899
} -match glob -result {*(-1.01 % off*}

puts "variation: the kit's totals"

test variation-kit-1 {the kit's totals are read in mV um} -body {
    ::epcorner::variant::kit_totals_from_kit
} -result {sg13_lv_nmos 3.9 sg13_lv_pmos 2.2}

test variation-kit-2 {both classes are read from their own lines} -body {
    dict map {class total} [::epcorner::variant::kit_totals [case variation/mismatch_params.lib] \
        [case variation/mismatch_model.lib]] {format %.4f $total}
} -result {sg13_lv_nmos 5.1000 sg13_lv_pmos 1.7000}

test variation-kit-3 {a garbled coefficient fails} -body {
    message {::epcorner::variant::kit_totals [string map {0.0017 0.00x7} [case variation/mismatch_params.lib]] \
        [case variation/mismatch_model.lib]}
} -match glob -result {*no number for sg13g2_lv_pmos_delvto_mm*}

test variation-kit-4 {a missing coefficient fails} -body {
    message {::epcorner::variant::kit_totals [string map {sg13g2_lv_nmos_delvto_mm other} [case variation/mismatch_params.lib]] \
        [case variation/mismatch_model.lib]}
} -match glob -result {*no number for sg13g2_lv_nmos_delvto_mm*}

test variation-kit-5 {a model that does not divide by the gate area in um squared fails} -body {
    message {::epcorner::variant::kit_totals [case variation/mismatch_params.lib] \
        [string map {*1e12 *1e6} [case variation/mismatch_model.lib]]}
} -match glob -result {*does not use sg13g2_lv_nmos_delvto_mm as a coefficient in V um*}

puts "variation: sigma against a hand calculation"

# Hand calculation at W = 0.42 um, L = 0.13 um with 3.0, 2.0 and 1.2 mV um:
# sqrt(9 + 4 + 1.44) = 3.8 mV um, sqrt(0.42 * 0.13) = sqrt(0.0546) = 0.233666 um,
# 3.8 / 0.233666 = 16.2625 mV.
set hand_mv 16.2625
set hand [::epcorner::variant::read_spec [file join $cases variation hand.tcl]]
proc within_hand {coefficients} {
    set sigma [::epcorner::variant::sigma $coefficients 0.42 0.13]
    return [expr {abs($sigma - $::hand_mv) <= 0.001 * $::hand_mv}]
}

test variation-hand-1 {one transistor's sigma is the hand calculation within 0.1 %} -body {
    within_hand [dict get $hand sg13_lv_nmos]
} -result 1

test variation-hand-2 {the hand check passes components 0.09 % high} -body {
    within_hand [dict map {name value} [dict get $hand sg13_lv_nmos] {expr {$value * 1.0009}}]
} -result 1

test variation-hand-3 {the hand check fails components 0.11 % high} -body {
    within_hand [dict map {name value} [dict get $hand sg13_lv_nmos] {expr {$value * 1.0011}}]
} -result 0

test variation-hand-4 {the hand check fails components 0.11 % low} -body {
    within_hand [dict map {name value} [dict get $hand sg13_lv_nmos] {expr {$value * 0.9989}}]
} -result 0

test variation-hand-5 {a gate size of zero or a word fails} -body {
    list [message {::epcorner::variant::sigma {rdd 1} 0 0.13}] [message {::epcorner::variant::sigma {rdd 1} 0.42 x}]
} -match glob -result {{*gate size must be positive*} {*gate size must be positive*}}

test variation-hand-6 {every transistor of the flop gets the sigma of its own class and size} -body {
    set sigmas [::epcorner::variant::sigmas $flop $hand]
    # XN14 is 0.74 by 0.13 um: 3.8 / sqrt(0.0962) = 12.2517 mV
    list [format %.4f [dict get $sigmas XN11]] [format %.4f [dict get $sigmas XN14]] [dict size $sigmas]
} -result {16.2625 12.2517 34}

puts "variation: the shift layer"

set vector [::epcorner::variant::zero $flop]
dict set vector XN11 0.0125
dict set vector XP11 -0.003
set layered [::epcorner::variant::layer $flop $vector]

test variation-layer-1 {the layer keeps the cell's name and port order} -body {
    lindex [split $layered \n] 0
} -result {.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS}

test variation-layer-2 {every transistor gets one source, named after it} -body {
    list [llength [regexp -all -line -inline {^vsh_X\S+ } $layered]] \
        [llength [regexp -all -line -inline {^X\S+ } $layered]]
} -result {34 34}

test variation-layer-3 {an NMOS gate is lowered by the shift} -body {
    list [regexp -line -inline {^vsh_XN11 .*$} $layered] [regexp -line -inline {^XN11 \S+ \S+} $layered]
} -result {{{vsh_XN11 net2 g_XN11 dc 0.0125}} {{XN11 net12 g_XN11}}}

test variation-layer-4 {a PMOS gate is raised by the shift} -body {
    list [regexp -line -inline {^vsh_XP11 .*$} $layered] [regexp -line -inline {^XP11 \S+ \S+} $layered]
} -result {{{vsh_XP11 g_XP11 clkpos dc -0.003}} {{XP11 net5 g_XP11}}}

test variation-layer-5 {no device line the layer writes carries m=} -body {
    regexp -nocase -line {^x\S*\s.*\mm\s*=} $layered
} -result 0

test variation-layer-6 {a device with m above 1 stops the rewrite} -body {
    set device [lindex [dict get $flop devices] 0]
    dict set device line [string map {m=1 m=2} [dict get $device line]]
    message {::epcorner::variant::layer [dict create cell one ports {} devices [list $device]] {XN11 0}}
} -match glob -result {*XN11 has m=2; repeat the device instead*}

test variation-layer-7 {a vector without a transistor fails} -body {
    message {::epcorner::variant::layer $flop [dict remove $vector XP15]}
} -match glob -result {*no value for XP15*}

test variation-layer-8 {a vector with an unknown transistor fails} -body {
    message {::epcorner::variant::layer $flop [dict replace $vector XN99 0]}
} -match glob -result {*has no transistor XN99*}

test variation-layer-9 {a vector with a word for a shift fails} -body {
    message {::epcorner::variant::layer $flop [dict replace $vector XN0 small]}
} -match glob -result {*shift of XN0 is not a number*}

test variation-layer-10 {a device class the layer does not know fails} -body {
    set device [lindex [dict get $flop devices] 0]
    dict set device model sg13_hv_nmos
    message {::epcorner::variant::devices [dict create cell one ports {} devices [list $device]]}
} -match glob -result {*XN11 has device class sg13_hv_nmos*}

test variation-layer-11 {the nominal netlist is the layer at zero} -body {
    set text [::epcorner::variant::netlist sg13g2_dfrbp_1 {}]
    list [llength [regexp -all -line -inline {^vsh_\S+ \S+ \S+ dc 0$} $text]] [string match "* written by epcorner*" $text]
} -result {34 1}

puts "variation: variant files"

test variation-file-1 {a variant file is read in mV and gives V} -body {
    set read [::epcorner::variant::read_file [file join $cases variation variant_good.csv] $flop]
    list [dict get $read XN11] [dict get $read XP11] [dict size $read]
} -result {0.0125 -0.003 34}

test variation-file-2 {a written variant reads back equal} -body {
    set path [file join [::tcltest::temporaryDirectory] round.csv]
    ::epcorner::variant::write_file $path $vector
    expr {[::epcorner::variant::read_file $path $flop] eq $vector}
} -result 1

test variation-file-3 {a file without the header fails} -body {
    variant_file "XN11,1\n"
} -match glob -result {*header must be transistor,shift_mV*}

test variation-file-4 {a shift that is not a number fails} -body {
    variant_file [string map {XN11,12.5 XN11,1x} [case variation/variant_good.csv]]
} -match glob -result {*shift is not a number: 1x*}

test variation-file-5 {a transistor given twice fails} -body {
    variant_file "[case variation/variant_good.csv]XN11,0\n"
} -match glob -result {*XN11 is given twice*}

test variation-file-6 {an empty file fails} -body {
    variant_file "# nothing\n"
} -match glob -result {*holds no variant*}

test variation-file-7 {a file that misses a transistor fails} -body {
    variant_file [string map {XP15,0 {}} [case variation/variant_good.csv]]
} -match glob -result {*no value for XP15*}

cleanupTests
