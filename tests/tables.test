# Table assembly and worst-pick tests

source [file join [file dirname [info script]] setup.tcl]

test pick-1 {the greater value wins, first order} -body {
    ::epcorner::tables::pick_worst {{c0d0 1.0e-10} {c1d0 1.2e-10}}
} -result {c1d0 1.2e-10}

test pick-2 {the greater value wins, other order} -body {
    ::epcorner::tables::pick_worst {{c1d0 1.2e-10} {c0d0 1.0e-10}}
} -result {c1d0 1.2e-10}

test pick-3 {negative constraints: the greater, not the larger magnitude} -body {
    list [::epcorner::tables::pick_worst {{x1 -3e-11} {x0 -5e-11}}] [::epcorner::tables::pick_worst {{x0 -5e-11} {x1 -3e-11}}]
} -result {{x1 -3e-11} {x1 -3e-11}}

test pick-4 {a tie keeps the first listed} -body {
    ::epcorner::tables::pick_worst {{a 2.0} {b 2.0}}
} -result {a 2.0}

test pick-5 {an empty list fails} -body {
    message {::epcorner::tables::pick_worst {}}
} -match glob -result {*nothing to pick from*}

test pick-6 {a value that is not a number fails} -body {
    message {::epcorner::tables::pick_worst {{a 1.0} {b nan}}}
} -match glob -result {*value of b is not a number*}

# One delay measurement with a rising event, as the plan writes it
set criteria [lindex [load_spec] 0]
set measurements [dict create m1 [dict create events [list [dict create name e1 direction rise]]]]

proc field {values field} {
    set results [dict create m1 [dict create status ok reason {} values [list e1 $values] transients 1]]
    return [message {::epcorner::tables::Field $results $::measurements m1 $field $::criteria}]
}

test field-1 {a settled rising output gives its delay and slew} -body {
    list [field {1.5e-10 2.0e-11 1.199} e1.delay] [field {1.5e-10 2.0e-11 1.199} e1.slew]
} -result {1.5e-10 2e-11}

test field-2 {an output just inside the settled band passes} -body {
    field {1.5e-10 2.0e-11 1.177} e1.delay
} -result 1.5e-10

test field-3 {an output just outside the settled band fails} -body {
    field {1.5e-10 2.0e-11 1.175} e1.delay
} -match glob -result {*did not settle*}

test field-4 {a failed measurement gives its reason} -body {
    set results [dict create m1 [dict create status fail reason {ngspice: Error: x} values {} transients 1]]
    message {::epcorner::tables::Field $results $measurements m1 e1.delay $criteria}
} -match glob -result {*m1: ngspice: Error: x}

test field-5 {a missing level fails} -body {
    field {1.5e-10 2.0e-11} e1.delay
} -match glob -result {*no settled level*}

# Search results of two side states at one point
proc entry {first second pairs} {
    set results [dict create \
        s1 [dict create status ok reason {} values [list value [list $first 5e-9]] transients 6] \
        s2 [dict create status ok reason {} values [list value [list $second 5e-9]] transients 6]]
    return [message {::epcorner::tables::Entry $results {} $pairs $::criteria}]
}

test entry-1 {an entry searched in two states keeps the greater, first order} -body {
    entry 1.2e-10 0.9e-10 {s1 value s2 value}
} -result 1.2e-10

test entry-2 {an entry searched in two states keeps the greater, other order} -body {
    entry 0.9e-10 1.2e-10 {s1 value s2 value}
} -result 1.2e-10

test entry-3 {a state whose search failed fails the entry} -body {
    set results [dict create \
        s1 [dict create status ok reason {} values [list value [list 1e-10 5e-9]] transients 6] \
        s2 [dict create status fail reason {search could not bracket the answer} values {} transients 9]]
    message {::epcorner::tables::Entry $results {} {s1 value s2 value} $criteria}
} -match glob -result {*s2: search could not bracket the answer*}

test entry-4 {a garbled entry fails} -body {
    entry 1e-10 1e-10 {s1 value s2}
} -match glob -result {*garbled table entry*}

# A 1 by 2 delay table built in two clear states, each entry listing them in the given order
# Values in ps are {c0d0 c1d0} at point 0,0 and at point 0,1; a value "fail" fails its transient.
proc assembled {order values} {
    set measurements {}
    set results {}
    set entries {}
    foreach point {0,0 0,1} pair $values {
        foreach state {c0d0 c1d0} value $pair {
            set id delay.$state.$point
            dict set measurements $id [dict create events [list [dict create name e1 direction fall]]]
            if {$value eq "fail"} {
                dict set results $id [dict create status fail reason {output did not settle} values {} transients 1]
            } else {
                dict set results $id [dict create status ok reason {} values [list e1 [list [expr {$value * 1e-12}] 2e-11 0.0]] transients 1]
            }
        }
        dict set entries T $point [concat {*}[lmap state $order {list delay.$state.$point e1.delay}]]
    }
    set plan [dict create measurements $measurements entries $entries \
        tables [dict create T [dict create index1 {0.1} index2 {0.001 0.01} state $order]]]
    set table [dict get [::epcorner::tables::assemble $plan $results $::criteria] T]
    if {[dict get $table status] ne "ok"} {return [dict get $table reason]}
    return [lmap row [dict get $table rows] {lmap value $row {format %.1f [expr {$value * 1e3}]}}]
}

test assemble-1 {each point keeps its own greatest state, listed first or second} -body {
    list [assembled {c0d0 c1d0} {{100 125} {140 130}}] [assembled {c1d0 c0d0} {{100 125} {140 130}}]
} -result {{{125.0 140.0}} {{125.0 140.0}}}

test assemble-2 {a state that failed at one point fails the table, naming the point} -body {
    assembled {c0d0 c1d0} {{100 125} {140 fail}}
} -match glob -result {point (0, 1): *delay.c1d0.0,1: output did not settle}

# Build a capacitance plan and its results from {id state slew_index rise_charge fall_charge}
proc capacitances {rows} {
    set measurements {}
    set results {}
    foreach row $rows {
        lassign $row id state index rise fall
        dict set measurements $id [dict create kind capacitance pin CLK state $state slew_index $index slew 0.1]
        if {$rise eq "missing"} continue
        dict set results $id [dict create status ok reason {} values [list charge [list $rise $fall]] transients 1]
    }
    set criteria [dict create vdd 1.2 capacitance_slew_index 1]
    set result [::epcorner::tables::capacitances [dict create measurements $measurements] $results $criteria]
    set record [dict get $result CLK]
    if {[dict get $record status] ne "ok"} {return [dict get $record reason]}
    lmap key {rise fall rise_range fall_range} {lmap value [dict get $record $key] {format %.4f [expr {$value * 1e3}]}}
}

test capacitance-1 {the charge to 50 % over half the swing, worked by hand} -body {
    # -1.5e-15 C drawn over 0.6 V is 2.5 fF; 1.56e-15 C returned over 0.6 V is 2.6 fF
    capacitances {{a q0 1 -1.5e-15 1.56e-15}}
} -result {2.5000 2.6000 {2.5000 2.5000} {2.6000 2.6000}}

test capacitance-2 {the greatest state at the stated slew, and the ranges over every slew, first order} -body {
    capacitances {{a q0 1 -1.5e-15 1.8e-15} {b q1 1 -1.8e-15 1.5e-15} {c q0 0 -1.2e-15 1.2e-15} {d q1 6 -2.4e-15 2.1e-15}}
} -result {3.0000 3.0000 {2.0000 4.0000} {2.0000 3.5000}}

test capacitance-3 {the same picks in the other order} -body {
    capacitances {{d q1 6 -2.4e-15 2.1e-15} {c q0 0 -1.2e-15 1.2e-15} {b q1 1 -1.8e-15 1.5e-15} {a q0 1 -1.5e-15 1.8e-15}}
} -result {3.0000 3.0000 {2.0000 4.0000} {2.0000 3.5000}}

test capacitance-4 {a missing record fails the pin} -body {
    capacitances {{a q0 1 -1.5e-15 1.8e-15} {b q1 1 missing 0}}
} -result {b: no result}

test capacitance-5 {a garbled charge fails the pin} -body {
    capacitances {{a q0 1 -1.5e-15 1.8e-15} {b q1 1 -1.5e-15 nan?}}
} -result {b: charge 'nan?' is not a number}

test capacitance-6 {a rise that returns charge, a swapped edge, fails the pin} -body {
    capacitances {{a q0 1 1.5e-15 -1.8e-15}}
} -result {a: charge 1.5e-15 C on the rise and -1.8e-15 C on the fall, where the rise must draw and the fall return}

test capacitance-7 {a pin without a transient at the stated slew fails} -body {
    capacitances {{a q0 0 -1.5e-15 1.8e-15}}
} -result {CLK: no transient at the stated slew}

cleanupTests
