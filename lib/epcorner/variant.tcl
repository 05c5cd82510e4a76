# Threshold-shift layer and variants

namespace eval ::epcorner::variant {
    # Component names: random discrete dopants, line-edge roughness, oxide thickness variation
    variable components {rdd ler otv}
    # A positive shift weakens the device: the NMOS gate is lowered, the PMOS gate raised
    variable classes {sg13_lv_nmos lowered sg13_lv_pmos raised}
    # Largest departure of the spec's total from the kit's, as a share
    variable total_share 0.01
    # Kit's mismatch expression, which fixes the unit of its coefficient as V um
    variable kit_form {delvto='agauss(0, @PARAM@/sqrt(m*l*w*1e12)}
}

# Return the root-sum-square of independent components
proc ::epcorner::variant::rss {values} {
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value * $value}]}
    return [expr {sqrt($sum)}]
}

# Return the sigma in mV of one transistor from its coefficients (mV um) and W and L (um)
proc ::epcorner::variant::sigma {coefficients w_um l_um} {
    foreach value [list $w_um $l_um] {
        if {![::epcorner::is_number $value] || $value <= 0} {::epcorner::fail "gate size must be positive: '$value'"}
    }
    return [expr {[rss [dict values $coefficients]] / sqrt($w_um * $l_um)}]
}

# Read a variation spec: class -> component -> coefficient in mV um
# Every class must have every component once, each a number of zero or more.
proc ::epcorner::variant::read_spec {path} {
    variable components
    variable classes
    variable Read {}
    ::epcorner::spec::Evaluate $path {component ::epcorner::variant::Component}
    set result {}
    dict for {class values} $Read {
        if {![dict exists $classes $class]} {
            ::epcorner::fail "spec file $path: unknown device class $class (known: [join [dict keys $classes] {, }])"
        }
    }
    dict for {class sense} $classes {
        foreach name $components {
            if {![dict exists $Read $class $name]} {
                ::epcorner::fail "spec file $path: $class has no $name coefficient"
            }
            set value [dict get $Read $class $name]
            if {![::epcorner::is_number $value] || $value < 0} {
                ::epcorner::fail "spec file $path: $class $name = '$value' is not a coefficient of zero or more"
            }
            dict set result $class $name [expr {double($value)}]
        }
    }
    return $result
}

proc ::epcorner::variant::Component {class name value args} {
    variable components
    variable Read
    if {[llength $args]} {return -code error "component $class $name: extra words [join $args]"}
    if {$name ni $components} {return -code error "component $class $name: unknown component (known: [join $components {, }])"}
    if {[dict exists $Read $class $name]} {return -code error "component $class $name is given twice"}
    dict set Read $class $name $value
}

# Read the kit's total threshold coefficient of each class, in mV um
# The mismatch parameter file gives the value and the model file the expression that
# divides it by the square root of the gate area in um squared.
proc ::epcorner::variant::kit_totals {parameters model} {
    variable classes
    variable kit_form
    set result {}
    foreach class [dict keys $classes] {
        set param [string map {sg13_ sg13g2_} $class]_delvto_mm
        if {![regexp -line "^\\.param\\s+$param\\s*=\\s*(\\S+)\\s*$" $parameters -> value] || ![::epcorner::is_number $value]} {
            ::epcorner::fail "kit mismatch parameters hold no number for $param"
        }
        if {[string first [string map [list @PARAM@ $param] $kit_form] $model] < 0} {
            ::epcorner::fail "kit mismatch model does not use $param as a coefficient in V um"
        }
        dict set result $class [expr {$value * 1000.0}]
    }
    return $result
}

# Read the kit's totals from its model files
proc ::epcorner::variant::kit_totals_from_kit {} {
    return [kit_totals [::epcorner::slurp [::epcorner::kit::path mismatch]] \
        [::epcorner::slurp [::epcorner::kit::path mismatch_model]]]
}

# Check that every class of a spec reproduces the kit's total within its share
proc ::epcorner::variant::match_kit {path coefficients totals} {
    variable total_share
    dict for {class values} $coefficients {
        set total [rss [dict values $values]]
        set kit [dict get $totals $class]
        if {abs($total - $kit) > $total_share * $kit} {
            ::epcorner::fail [format "spec file %s: %s components give %.4g mV um, the kit's total is %.4g mV um (%.2f %% off, at most %.4g %% allowed)" \
                $path $class $total $kit [expr {100.0 * ($total - $kit) / $kit}] [expr {100.0 * $total_share}]]
        }
    }
    return $coefficients
}

# Read the variation spec and hold it to the kit
proc ::epcorner::variant::load {path} {
    return [match_kit $path [read_spec $path] [kit_totals_from_kit]]
}

# List the transistors of a subcircuit: name, class, W and L in um
proc ::epcorner::variant::devices {subckt} {
    variable classes
    set result {}
    foreach device [dict get $subckt devices] {
        set class [dict get $device model]
        if {![dict exists $classes $class]} {
            ::epcorner::fail "[dict get $subckt cell]: [dict get $device name] has device class $class, which the shift layer does not know"
        }
        lappend result [dict create name [dict get $device name] class $class \
            w [expr {[dict get $device params w] * 1e6}] l [expr {[dict get $device params l] * 1e6}]]
    }
    return $result
}

# Return the sigma in mV of every transistor of a subcircuit
proc ::epcorner::variant::sigmas {subckt coefficients} {
    set result {}
    foreach device [devices $subckt] {
        dict set result [dict get $device name] \
            [sigma [dict get $coefficients [dict get $device class]] [dict get $device w] [dict get $device l]]
    }
    return $result
}

# Check a vector against a subcircuit: one number (V) for every transistor, no other name
proc ::epcorner::variant::check_vector {subckt vector} {
    set names [lmap device [dict get $subckt devices] {dict get $device name}]
    dict for {name value} $vector {
        if {$name ni $names} {::epcorner::fail "[dict get $subckt cell] has no transistor $name"}
        if {![::epcorner::is_number $value]} {::epcorner::fail "shift of $name is not a number: '$value'"}
    }
    foreach name $names {
        if {![dict exists $vector $name]} {::epcorner::fail "shift vector has no value for $name"}
    }
    return $vector
}

# Return the zero vector of a subcircuit
proc ::epcorner::variant::zero {subckt} {
    set vector {}
    foreach device [dict get $subckt devices] {dict set vector [dict get $device name] 0.0}
    return $vector
}

# Return the words of a device line without the kit's m=1, which is its default
# Any other m stops the rewrite, because the project repeats a device instead.
proc ::epcorner::variant::words {device} {
    set words {}
    foreach word [regexp -all -inline {\S+} [dict get $device line]] {
        if {[regexp -nocase {^m=(.*)$} $word -> multiplier]} {
            if {$multiplier != 1} {::epcorner::fail "[dict get $device name] has m=$multiplier; repeat the device instead"}
            continue
        }
        lappend words $word
    }
    return $words
}

# Rewrite a subcircuit with a DC source in series with every gate
# The internal gate node is g_NAME and the source vsh_NAME, so a value can also be set
# with alter @v.xdut.vsh_NAME[dc].
proc ::epcorner::variant::layer {subckt vector} {
    variable classes
    check_vector $subckt $vector
    set lines [list ".subckt [dict get $subckt cell] [join [dict get $subckt ports]]"]
    foreach device [dict get $subckt devices] {
        set name [dict get $device name]
        set words [words $device]
        set gate [dict get $device gate]
        set node g_$name
        lset words 2 $node
        set value [format %.12g [dict get $vector $name]]

        # Lowered: V(gate) - V(node) = shift; raised: V(node) - V(gate) = shift
        if {[dict get $classes [dict get $device model]] eq "lowered"} {
            lappend lines "vsh_$name $gate $node dc $value"
        } else {
            lappend lines "vsh_$name $node $gate dc $value"
        }
        lappend lines [join $words]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# Return the netlist file of one variant of a cell
proc ::epcorner::variant::netlist {cell vector} {
    set subckt [::epcorner::kit::subckt $cell]
    if {![llength $vector]} {set vector [zero $subckt]}
    return "* $cell from the kit netlist, with a threshold-shift source at every gate, written by epcorner\n[layer $subckt $vector]"
}

# Read a variant file: a CSV of transistor and shift in mV, one row a transistor
# Returns the vector in V.
proc ::epcorner::variant::read_file {path subckt} {
    set vector {}
    set number 0
    set header 0
    foreach line [split [::epcorner::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {!$header} {
            if {[string map {" " ""} $line] ne "transistor,shift_mV"} {
                ::epcorner::fail "$path line $number: the header must be transistor,shift_mV"
            }
            set header 1
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != 2} {::epcorner::fail "$path line $number: expected transistor,shift_mV: $line"}
        lassign $fields name value
        if {![::epcorner::is_number $value]} {::epcorner::fail "$path line $number: shift is not a number: $value"}
        if {[dict exists $vector $name]} {::epcorner::fail "$path line $number: $name is given twice"}
        dict set vector $name [expr {$value / 1000.0}]
    }
    if {!$header} {::epcorner::fail "$path holds no variant"}
    return [check_vector $subckt $vector]
}

# Write a variant file from a vector in V
proc ::epcorner::variant::write_file {path vector} {
    set lines [list transistor,shift_mV]
    dict for {name value} $vector {lappend lines "$name,[format %.9g [expr {$value * 1000.0}]]"}
    ::epcorner::spit $path "[join $lines \n]\n"
}

# Draw one Monte Carlo sample of a subcircuit
# Every transistor, in netlist order, takes one standard normal draw for each component
# in the order rdd, ler, otv. Each draw is scaled by that component's sigma at the
# transistor's W and L (its coefficient over the square root of the gate area) and the
# three are summed. Returns transistor -> {draws LIST sigmas LIST shift_mV VALUE}.
proc ::epcorner::variant::sample {subckt coefficients base index} {
    variable components
    set generator [::epcorner::random::sample $base [dict get $subckt cell] $index]
    set result {}
    foreach device [devices $subckt] {
        set class [dict get $device class]
        set area [expr {[dict get $device w] * [dict get $device l]}]
        set draws [::epcorner::random::normals generator [llength $components]]
        set sigmas {}
        set shift 0.0
        foreach name $components draw $draws {
            set sigma [expr {[dict get $coefficients $class $name] / sqrt($area)}]
            lappend sigmas $sigma
            set shift [expr {$shift + $draw * $sigma}]
        }
        dict set result [dict get $device name] [dict create draws $draws sigmas $sigmas shift_mV $shift]
    }
    return $result
}

# Return a sample's vector in V from its draws
proc ::epcorner::variant::sample_vector {drawn} {
    set vector {}
    dict for {name item} $drawn {dict set vector $name [expr {[dict get $item shift_mV] / 1000.0}]}
    return $vector
}
