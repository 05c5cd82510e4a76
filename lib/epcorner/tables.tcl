# NLDM tables from measurement results

namespace eval ::epcorner::tables {}

# Pick the entry with the greatest value; ties keep the first listed
# pairs is a list of {label value}. Returns {label value}.
proc ::epcorner::tables::pick_worst {pairs} {
    if {![llength $pairs]} {::epcorner::fail "nothing to pick from"}
    set best {}
    foreach pair $pairs {
        lassign $pair label value
        if {![::epcorner::is_number $value]} {::epcorner::fail "value of $label is not a number: '$value'"}
        if {$best eq "" || $value > [lindex $best 1]} {set best [list $label $value]}
    }
    return $best
}

# Return one field of a measurement result, or an error naming the failure
proc ::epcorner::tables::Field {results measurements id field criteria} {
    if {![dict exists $results $id]} {::epcorner::fail "$id: no result"}
    set record [dict get $results $id]
    if {[dict get $record status] ne "ok"} {::epcorner::fail "$id: [dict get $record reason]"}
    if {$field eq "value"} {return [lindex [dict get $record values value] 0]}

    # Delay event: check that the output settled before taking the figure
    lassign [split $field .] event kind
    if {![dict exists $record values $event]} {::epcorner::fail "$id: no $event line"}
    lassign [dict get $record values $event] delay slew level
    if {$level eq ""} {::epcorner::fail "$id: $event has no settled level"}
    set vdd [dict get $criteria vdd]
    set band [expr {[dict get $criteria settled_band] * $vdd}]
    foreach item [dict get $measurements $id events] {
        if {[dict get $item name] ne $event} continue
        set rail [expr {[dict get $item direction] eq "rise" ? $vdd : 0.0}]
        if {abs($level - $rail) > $band} {
            ::epcorner::fail "$id: output did not settle ($level V at the end of its window)"
        }
    }
    if {$kind eq "slew" && $slew <= 0} {::epcorner::fail "$id: slew $slew is not positive"}
    return [expr {$kind eq "delay" ? $delay : $slew}]
}

# Return one table entry: the greatest of its side states' values
# pairs is a flat list of id and field, one pair a state; every state must have a value.
proc ::epcorner::tables::Entry {results measurements pairs criteria} {
    if {![llength $pairs] || [llength $pairs] % 2} {::epcorner::fail "garbled table entry: $pairs"}
    set values {}
    foreach {id field} $pairs {
        lappend values [list $id [Field $results $measurements $id $field $criteria]]
    }
    return [lindex [pick_worst $values] 1]
}

# Assemble every table of a plan; times in ns
# Returns key -> {status ok rows {...}} or {status fail reason R}.
proc ::epcorner::tables::assemble {plan results criteria} {
    set measurements [dict get $plan measurements]
    set tables {}
    dict for {key info} [dict get $plan tables] {
        set size1 [llength [dict get $info index1]]
        set size2 [expr {max(1, [llength [dict get $info index2]])}]
        set rows {}
        set reason {}
        for {set i 0} {$i < $size1 && $reason eq ""} {incr i} {
            set row {}
            for {set j 0} {$j < $size2} {incr j} {
                if {[catch {Entry $results $measurements [dict get $plan entries $key $i,$j] $criteria} value]} {
                    set reason "point ($i, $j): $value"
                    break
                }
                lappend row [expr {$value * 1e9}]
            }
            lappend rows $row
        }
        if {$reason ne ""} {
            dict set tables $key [dict create status fail reason $reason]
        } else {
            dict set tables $key [dict create status ok rows $rows]
        }
    }
    return $tables
}

# Return the input capacitances in pF: pin -> record, or an error record
# Each transient gives the charge from the start of an edge to its 50 % crossing, over
# half the swing. rise and fall are the greatest over the side states at the stated
# slew (capacitance_slew_index), and each range runs over every state and slew. A
# failed or garbled transient fails its pin.
proc ::epcorner::tables::capacitances {plan results criteria} {
    set half [expr {[dict get $criteria vdd] / 2.0}]
    set stated [dict get $criteria capacitance_slew_index]
    set values {}
    set failed {}
    dict for {id measurement} [dict get $plan measurements] {
        if {[dict get $measurement kind] ne "capacitance"} continue
        set pin [dict get $measurement pin]
        if {[dict exists $failed $pin]} continue
        lassign [Charges $id $results] status rise_charge fall_charge
        if {$status ne "ok"} {
            dict set failed $pin "$id: $rise_charge"
            continue
        }
        set stated_here [expr {[dict get $measurement slew_index] == $stated}]
        dict lappend values $pin [list [dict get $measurement state] [dict get $measurement slew] $stated_here \
            [expr {-$rise_charge / $half * 1e12}] [expr {$fall_charge / $half * 1e12}]]
    }
    set result {}
    foreach pin [lsort -unique [concat [dict keys $values] [dict keys $failed]]] {
        if {[dict exists $failed $pin]} {
            dict set result $pin [dict create status fail reason [dict get $failed $pin]]
            continue
        }
        dict set result $pin [Ranges $pin [dict get $values $pin]]
    }
    return $result
}

# Return {ok rise fall} from a capacitance record, or {fail reason}
# The source delivers charge on the rising edge and takes it back on the falling one,
# so i(v) integrates below zero on the rise and above zero on the fall.
proc ::epcorner::tables::Charges {id results} {
    if {![dict exists $results $id]} {return {fail "no result"}}
    set record [dict get $results $id]
    if {[dict get $record status] ne "ok"} {return [list fail [dict get $record reason]]}
    if {![dict exists $record values charge]} {return {fail "no charge line"}}
    set charges [dict get $record values charge]
    if {[llength $charges] != 2} {return [list fail "charge line holds [llength $charges] values, not 2"]}
    lassign $charges rise fall
    foreach value [list $rise $fall] {
        if {![::epcorner::is_number $value]} {return [list fail "charge '$value' is not a number"]}
    }
    if {$rise >= 0 || $fall <= 0} {
        return [list fail "charge $rise C on the rise and $fall C on the fall, where the rise must draw and the fall return"]
    }
    return [list ok $rise $fall]
}

# Pick a pin's capacitances from its {state slew stated rise fall} entries
proc ::epcorner::tables::Ranges {pin entries} {
    set rise {}
    set fall {}
    foreach entry $entries {
        lassign $entry state slew stated rise_pf fall_pf
        if {$stated} {
            if {$rise eq "" || $rise_pf > $rise} {set rise $rise_pf}
            if {$fall eq "" || $fall_pf > $fall} {set fall $fall_pf}
        }
    }
    if {$rise eq ""} {return [dict create status fail reason "$pin: no transient at the stated slew"]}
    set rises [lmap entry $entries {lindex $entry 3}]
    set falls [lmap entry $entries {lindex $entry 4}]
    return [dict create status ok rise $rise fall $fall \
        rise_range [list [tcl::mathfunc::min {*}$rises] [tcl::mathfunc::max {*}$rises]] \
        fall_range [list [tcl::mathfunc::min {*}$falls] [tcl::mathfunc::max {*}$falls]] entries $entries]
}

# Count the transients of a result set
proc ::epcorner::tables::transients {results} {
    set total 0
    dict for {id record} $results {incr total [dict get $record transients]}
    return $total
}
