# Checks of the threshold-shift layer

namespace eval ::epcorner::layercheck {
    # Device sweep: shifts in mV, and the bound as a share of the shift
    variable shifts {plus 20.0 minus -20.0}
    variable share 0.01
    variable gate_step 0.5e-3
}

# Return a one-device subcircuit named NAME from a kit device, on ports d g s b
proc ::epcorner::layercheck::OneDevice {device name} {
    set words [::epcorner::variant::words $device]
    foreach index {1 2 3 4} node {d g s b} {lset words $index $node}
    set device [dict merge $device [dict create drain d gate g source s bulk b line [join $words]]]
    return [dict create cell $name ports {d g s b} devices [list $device]]
}

# Return the first device of each class in a cell
proc ::epcorner::layercheck::Pick {subckt} {
    set picked {}
    foreach device [dict get $subckt devices] {
        set class [dict get $device model]
        if {![dict exists $picked $class]} {dict set picked $class $device}
    }
    foreach class [dict keys $::epcorner::variant::classes] {
        if {![dict exists $picked $class]} {::epcorner::fail "[dict get $subckt cell] has no $class device to sweep"}
    }
    return $picked
}

# Write the sweep deck: per class the kit device and the layer at each shift
proc ::epcorner::layercheck::deck {folder subckt criteria} {
    variable shifts
    variable gate_step
    set vdd [dict get $criteria vdd]
    set netlists {}
    set instances {}
    set measures {}
    set picked [Pick $subckt]
    dict for {class device} $picked {
        set name [dict get $device name]
        set one [OneDevice $device epc_${class}_kit]
        lappend netlists "* $class: $name of [dict get $subckt cell]" \
            ".subckt epc_${class}_kit d g s b" [dict get [lindex [dict get $one devices] 0] line] ".ends"
        set variants [concat kit [dict keys $shifts]]
        dict for {label shift} $shifts {
            dict set one cell epc_${class}_$label
            lappend netlists [string trimright [::epcorner::variant::layer $one [list $name [expr {$shift / 1000.0}]]]]
        }

        # NMOS drain at the supply, PMOS source and bulk at the supply
        set lowered [expr {[dict get $::epcorner::variant::classes $class] eq "lowered"}]
        set whens {}
        set gates {}
        foreach label $variants {
            set drain d_${class}_$label
            lappend instances "vd_${class}_$label $drain 0 [expr {$lowered ? $vdd : 0}]" \
                "x_${class}_$label $drain g [expr {$lowered ? "0 0" : "VDD VDD"}] epc_${class}_$label"
            lappend whens "meas dc g_$label when i(vd_${class}_$label)=\$&level"
            lappend gates "\$&g_$label"
        }
        lappend measures [::epcorner::deck::fill device.ctl [dict create ID device.$class KEY $class \
            MIDDLE [::epcorner::deck::N [expr {$vdd / 2}]] WHEN [join $whens \n] GATES [join $gates]]]
    }
    file mkdir $folder
    file copy -force [::epcorner::kit::path spiceinit] [file join $folder .spiceinit]
    set text [::epcorner::deck::fill device.sp [dict create SECTION [dict get $criteria process_section] \
        TEMP [dict get $criteria temperature] RELTOL [dict get $criteria reltol] VDD $vdd \
        NETLISTS [join $netlists \n] INSTANCES [join $instances \n] GATE_STEP $gate_step \
        MEASURES [join $measures \n]]]
    ::epcorner::spit [file join $folder deck.sp] $text
    return [dict keys $picked]
}

# Judge one shifted sweep against the kit device's
# Returns {measured_mV pass}: the measured shift along the gate axis in the weakening
# direction must be the applied shift within its share.
proc ::epcorner::layercheck::judge_shift {class applied_mv gate_kit gate_shifted} {
    variable share
    foreach value [list $applied_mv $gate_kit $gate_shifted] {
        if {![::epcorner::is_number $value]} {::epcorner::fail "not a number to judge: '$value'"}
    }
    if {![dict exists $::epcorner::variant::classes $class]} {::epcorner::fail "unknown device class $class"}
    set sense [expr {[dict get $::epcorner::variant::classes $class] eq "lowered" ? 1 : -1}]
    set measured [expr {$sense * ($gate_shifted - $gate_kit) * 1000.0}]
    return [list $measured [expr {abs($measured - $applied_mv) <= $share * abs($applied_mv)}]]
}

# Turn parsed sweep results into report rows; a failed or missing sweep is a failing row
proc ::epcorner::layercheck::device_rows {classes results} {
    variable shifts
    set rows {}
    foreach class $classes {
        set record [dict get $results device.$class]
        if {[dict get $record status] ne "ok"} {
            lappend rows [list $class - - - - "FAIL: [dict get $record reason]"]
            continue
        }
        set gates [dict get $record values gates]
        if {[llength $gates] != 2 + [dict size $shifts]} {
            lappend rows [list $class - - - - "FAIL: expected [expr {2 + [dict size $shifts]}] numbers: $gates"]
            continue
        }
        set gate_kit [lindex $gates 1]
        set index 2
        dict for {label shift} $shifts {
            lassign [judge_shift $class $shift $gate_kit [lindex $gates $index]] measured pass
            lappend rows [list $class [format %+.1f $shift] [format %.6f $gate_kit] \
                [format %.6f [lindex $gates $index]] [format %+.4f $measured] [expr {$pass ? "pass" : "FAIL"}]]
            incr index
        }
    }
    return $rows
}

# Sweep one device of each class of the ci cell through the layer
proc ::epcorner::layercheck::devices {build} {
    variable share
    set made [::epcorner::report::heading "bin/epcorner device-check"]
    lassign [::epcorner::cli::Load] criteria cells
    set cell [lindex [dict get $cells scopes ci] 0]
    set folder [file join $build runs devices]
    set classes [deck $folder [::epcorner::kit::subckt $cell] $criteria]
    ::epcorner::say "device check: sweeping one device of each class of $cell"
    set status [::epcorner::pool::run [list [dict create name devices folder $folder command "ngspice -b deck.sp"]] 1]
    set results [dict get [::epcorner::results::parse \
        [::epcorner::slurp [file join $folder run.log]] [lmap class $classes {string cat device. $class}]] results]
    set rows [device_rows $classes $results]
    set failures [llength [lsearch -all -regexp $rows {FAIL}]]
    if {[dict get $status devices] != 0 && !$failures} {
        lappend rows [list - - - - - "FAIL: ngspice exited with [dict get $status devices]"]
        incr failures
    }

    Report [file join $build reports device_check.md] $made "Shift layer on single devices" \
        "One device of each class of $cell is swept in gate voltage, once as the kit line and once through the shift layer at each shift. The measured shift is the move along the gate axis, in the weakening direction, of the gate voltage at which the drain current equals the kit device's current at half the supply. It must equal the applied shift within [expr {100 * $share}] % of it." \
        {class {applied (mV)} {kit gate (V)} {shifted gate (V)} {measured (mV)} result} $rows sweeps $failures
    return $failures
}

# Write and print a check's report: title, one paragraph and its table of rows
proc ::epcorner::layercheck::Report {path made title paragraph columns rows noun failures} {
    set out [list "# $title" "" $paragraph "" [::epcorner::report::row $columns] \
        "|[string repeat ---| [llength $columns]]"]
    foreach row $rows {lappend out [::epcorner::report::row $row]}
    lappend out "" "[llength $rows] $noun, $failures failed." ""
    set report [::epcorner::report::headed [join $out \n] $made]
    ::epcorner::spit $path $report
    puts -nonewline $report
}

# Judge a value of the layer at zero against the kit netlist's, both in s
proc ::epcorner::layercheck::judge_zero {kit layer bound_ps} {
    foreach value [list $kit $layer $bound_ps] {
        if {![::epcorner::is_number $value]} {::epcorner::fail "not a number to judge: '$value'"}
    }
    set difference [expr {abs($layer - $kit) * 1e12}]
    return [list $difference [expr {$difference <= $bound_ps}]]
}

# Run one delay and one setup of the ci cell on the kit netlist and on the layer at zero
proc ::epcorner::layercheck::zero {build workers} {
    set made [::epcorner::report::heading "bin/epcorner zero-check"]
    lassign [::epcorner::cli::Load] criteria cells
    set cell [lindex [dict get $cells scopes ci] 0]
    set spec [dict get $cells cells $cell]
    set grids [::epcorner::plan::grids $criteria]
    set bound [dict get $criteria zero_shift_ps]

    # Middle point of the clock arc of the first output and of the first setup table
    set output [lindex [dict keys [dict get $spec outputs]] 0]
    set i [::epcorner::plan::middle [dict get $grids slews]]
    set j [::epcorner::plan::middle [dict get $grids loads]]
    set measurements [list [::epcorner::plan::DelayClock $spec $criteria $grids $output $i $j]]
    foreach arc [dict get $spec arcs] {
        if {[dict get $arc type] ne "setup_rising"} continue
        set k [::epcorner::plan::middle [dict get $grids constraint]]
        lappend measurements [::epcorner::plan::Search $spec $criteria $grids $arc \
            [lindex [dict get $arc tables] 0] - $k $k]
        break
    }
    if {[llength $measurements] != 2} {::epcorner::fail "$cell has no setup arc to compare"}

    set kit_text "* $cell from the kit netlist\n[dict get [::epcorner::kit::subckt $cell] text]"
    set sessions [list \
        [list zero.kit [file join $build runs zero.kit] $cell $measurements $kit_text] \
        [list zero.layer [file join $build runs zero.layer] $cell $measurements]]
    ::epcorner::say "zero check: [llength $measurements] measurements of $cell on the kit netlist and on the layer at zero"
    set parsed [::epcorner::stages::Sessions $sessions $criteria $workers]
    set rows [zero_rows $measurements [dict get $parsed zero.kit results] [dict get $parsed zero.layer results] $bound]
    set failures [llength [lsearch -all -regexp $rows {FAIL}]]

    Report [file join $build reports zero_shift.md] $made "Shift layer at zero against the kit netlist" \
        "The same measurements of $cell are run on the kit's subcircuit and on the shift layer with every source at zero. Each value may differ by at most $bound ps." \
        {measurement value {kit (ps)} {layer (ps)} {difference (ps)} result} $rows values $failures
    return $failures
}

# Compare the values of two runs of the same measurements; a failed run is a failing row
proc ::epcorner::layercheck::zero_rows {measurements kit layer bound} {
    set rows {}
    foreach measurement $measurements {
        set id [dict get $measurement id]
        set failed [lsearch -inline -not -exact [list [dict get $kit $id status] [dict get $layer $id status]] ok]
        if {$failed ne ""} {
            set run [expr {[dict get $kit $id status] ne "ok" ? $kit : $layer}]
            lappend rows [list $id - - - - "FAIL: [dict get $run $id reason]"]
            continue
        }

        # Each value as {label key index}: a search's answer, or each event's delay and slew
        set values {{value value 0}}
        if {[dict get $measurement kind] ne "search"} {
            set values {}
            foreach event [dict get $measurement events] {
                set key [dict get $event name]
                lappend values [list "$key delay" $key 0] [list "$key slew" $key 1]
            }
        }
        foreach value $values {
            lassign $value name key index
            set a [lindex [dict get $kit $id values $key] $index]
            set b [lindex [dict get $layer $id values $key] $index]
            lassign [judge_zero $a $b $bound] difference pass
            lappend rows [list $id $name [format %.3f [expr {$a * 1e12}]] [format %.3f [expr {$b * 1e12}]] \
                [format %.3f $difference] [expr {$pass ? "pass" : "FAIL"}]]
        }
    }
    return $rows
}
