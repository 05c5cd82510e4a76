# Own check tests: bounds and unseen points

source [file join [file dirname [info script]] setup.tcl]

proc verdict {library direct} {
    return [lindex [::epcorner::checks::judge $library $direct] 0]
}

test judge-1 {5 % of a long constraint passes at the limit} -body {
    verdict 0.105 0.100
} -result 1

test judge-2 {just past 5 % fails, both senses} -body {
    list [verdict 0.10501 0.100] [verdict 0.09499 0.100]
} -result {0 0}

test judge-3 {3 ps of a short constraint passes at the limit} -body {
    list [verdict 0.023 0.020] [verdict 0.017 0.020]
} -result {1 1}

test judge-4 {just past 3 ps fails, both senses} -body {
    list [verdict 0.02301 0.020] [verdict 0.01699 0.020]
} -result {0 0}

test judge-5 {a negative hold uses its magnitude for the share} -body {
    list [verdict -0.2100 -0.200] [verdict -0.21001 -0.200]
} -result {1 0}

test judge-6 {a figure that is not a number fails} -body {
    message {::epcorner::checks::judge 0.1 {}}
} -match glob -result {*not a number to judge*}

test judge-7 {error and bound are in ps} -body {
    lmap value [lrange [::epcorner::checks::judge 0.104 0.100] 1 2] {format %.6f $value}
} -result {4.000000 5.000000}

test unseen-1 {unseen points of the 7-point constraint axis} -body {
    set axis {0.0186 0.0966 0.174 0.3294 0.51636 1.263 2.5074}
    lmap point [::epcorner::checks::unseen_points $axis] {
        lassign $point label first second
        list $label [format %.5f $first] [format %.5f $second]
    }
} -result {{first1 0.05760 0.32940} {first2 0.32940 0.05760} {inner 0.42288 0.42288} {last 1.88520 1.88520}}

test unseen-2 {no unseen point lies on the grid} -body {
    set axis {0.0186 0.0966 0.174 0.3294 0.51636 1.263 2.5074}
    set on 0
    foreach point [::epcorner::checks::unseen_points $axis] {
        lassign $point label first second
        if {$first in $axis && $second in $axis} {incr on}
    }
    set on
} -result 0

test unseen-3 {an added slew in the last interval brings the middle of the interval below it} -body {
    # The axis gains 1.8852, the middle of 1.263 to 2.5074. The interval above it has its
    # middle at (1.8852 + 2.5074) / 2 = 2.1963, the 'last' point; below it (1.263 + 1.8852) / 2 = 1.5741.
    set axis {0.0186 0.0966 0.174 0.3294 0.51636 1.263 1.8852 2.5074}
    lmap point [::epcorner::checks::unseen_points $axis {1.8852}] {
        lassign $point label first second
        list $label [format %.5f $first] [format %.5f $second]
    }
} -result {{first1 0.05760 0.51636} {first2 0.51636 0.05760} {inner 0.88968 0.88968} {last 2.19630 2.19630} {below.1.8852 1.57410 1.57410}}

test unseen-4 {an added slew that is no inner point of the axis fails} -body {
    list [message {::epcorner::checks::unseen_points {0.1 0.2 0.3} {0.25}}] \
        [message {::epcorner::checks::unseen_points {0.1 0.2 0.3} {0.3}}]
} -result {{epcorner: added slew 0.25 is not an inner point of the axis {0.1 0.2 0.3}} {epcorner: added slew 0.3 is not an inner point of the axis {0.1 0.2 0.3}}}

proc pending {name {left_out {}} {standins {}}} {
    set rows [::epcorner::checks::read_pending [file join $::cases pending $name]]
    return [::epcorner::checks::pending $rows $left_out $standins]
}

test pending-1 {part rows and a corner's tool row pass when the corner's stand-in passed} -body {
    pending rows.txt {} {epcorner:liberty:stat3_slow/present}
} -result {}

test pending-1b {a corner's tool row fails when its stand-in did not run or failed} -body {
    pending rows.txt
} -result {{no stand-in ran and passed in this run for epcorner:liberty:stat3_slow/present}}

test pending-1c {an arc left out of a corner library must be listed with its corner} -body {
    set rows [dict create {arc:sg13g2_dfrbp_1/Q|CLK|rising_edge|cell_rise@stat3_fast} {ordering: fast above nominal}]
    list [::epcorner::checks::pending $rows {{sg13g2_dfrbp_1 Q|CLK|rising_edge|cell_rise stat3_fast}} {}] \
        [::epcorner::checks::pending $rows {{sg13g2_dfrbp_1 Q|CLK|rising_edge|cell_rise stat3_slow}} {}]
} -result {{} {{left out of the library but not listed: arc:sg13g2_dfrbp_1/Q|CLK|rising_edge|cell_rise@stat3_slow}}}

test pending-1d {a left-out item with a reason where its corner belongs fails} -body {
    message {::epcorner::checks::pending {} {{sg13g2_dfrbp_1 Q|CLK|rising_edge|cell_rise {misses at unseen slews}}} {}}
} -result {epcorner: left-out item of sg13g2_dfrbp_1 Q|CLK|rising_edge|cell_rise names no statistical corner: 'misses at unseen slews'}

test corner-rows-1 {only the present rows of the statistical corners are picked} -body {
    ::epcorner::checks::corner_rows [dict create \
        {epcorner*:liberty:stat3_slow/present} {tool: a} {epcorner_full:liberty:stat3_fast/present} {tool: b} \
        {epcorner*:liberty:tt/present} {tool: c} {epcorner*:arcs:stat3_slow} {tool: d}]
} -result {epcorner*:liberty:stat3_slow/present epcorner_full:liberty:stat3_fast/present}

test pending-2 {an accuracy check on the list fails} -body {
    pending accuracy.txt
} -result {{accuracy check on the pending list: epcorner:reference:tt}}

test pending-3 {a tool row of an accuracy check fails without its stand-in} -body {
    pending tool_accuracy.txt
} -result {{accuracy check on the pending list: epcorner:arcs:stat3_slow}}

test pending-4 {a tool row of an accuracy check passes when its stand-in passed} -body {
    pending tool_accuracy.txt {} {epcorner:arcs:stat3_slow}
} -result {}

test pending-5 {an arc left out of the library must be listed} -body {
    pending rows.txt {{sg13g2_dfrbp_1 CLK|CLK|min_pulse_width|rise_constraint}} {epcorner:liberty:stat3_slow/present}
} -result {{left out of the library but not listed: arc:sg13g2_dfrbp_1/CLK|CLK|min_pulse_width|rise_constraint}}

test pending-6 {a row without a reason fails} -body {
    message {pending noreason.txt}
} -match glob -result {*has no reason*}

test pending-7 {a key listed twice fails} -body {
    message {pending twice.txt}
} -match glob -result {*lists part:montecarlo twice*}

test pending-8 {the project's list holds no accuracy check but tool rows of capacitance items and corners, which need their stand-ins} -body {
    set rows [::epcorner::checks::read_pending [file join $top signoff pending]]
    set standins [concat [::epcorner::checks::capacitance_rows $rows] [::epcorner::checks::corner_rows $rows]]
    set flagged [lmap problem [::epcorner::checks::pending $rows {} {}] {lindex [split $problem] end}]
    list [::epcorner::checks::pending $rows {} $standins] [expr {[lsort $flagged] eq [lsort $standins]}] \
        [lsort -unique [lmap key $standins {string range [dict get $rows $key] 0 4}]]
} -result {{} 1 tool:}

test greatest-1 {the unseen check takes the greater state, first order} -body {
    set results [dict create a [dict create status ok values {value {2e-10 5e-9}}] b [dict create status ok values {value {1e-10 5e-9}}]]
    lindex [dict get [::epcorner::checks::Greatest $results {a b}] values value] 0
} -result 2e-10

test greatest-2 {the unseen check takes the greater state, other order} -body {
    set results [dict create a [dict create status ok values {value {1e-10 5e-9}}] b [dict create status ok values {value {2e-10 5e-9}}]]
    lindex [dict get [::epcorner::checks::Greatest $results {a b}] values value] 0
} -result 2e-10

test greatest-3 {a failed state fails the point} -body {
    set results [dict create a [dict create status ok values {value {2e-10 5e-9}}] b [dict create status fail reason {reference run did not switch}]]
    list [dict get [::epcorner::checks::Greatest $results {a b}] status] [dict get [::epcorner::checks::Greatest $results {a c}] status]
} -result {fail fail}

test greatest-4 {no search to judge fails} -body {
    message {::epcorner::checks::Greatest {} {}}
} -match glob -result {*no search to judge*}

test misses-1 {each table that misses is named once, with its first missed point} -body {
    set rows {
        {cellA K1 first1 0.0576 0.3294 0.10000 0.10100 1.00 3.00 pass}
        {cellA K2 last 1.8852 1.8852 0.42178 0.39161 30.16 19.58 FAIL}
        {cellA K2 inner 0.9 0.9 0.30000 0.20000 100.00 10.00 FAIL}
        {cellB K2 last 1.8852 1.8852 0.25635 - - - {FAIL: search could not bracket the answer}}
    }
    ::epcorner::checks::misses $rows
} -result {{cellA K2 {misses at unseen slews 1.8852 and 1.8852 ns (last): table 0.42178 ns, direct 0.39161 ns, error 30.16 ps against 19.58 ps}} {cellB K2 {unseen point last: search could not bracket the answer}}}

test misses-2 {a check that passed everywhere leaves nothing out} -body {
    ::epcorner::checks::misses {{cellA K1 first1 0.0576 0.3294 0.1 0.101 1.00 3.00 pass}}
} -result {}

test misses-3 {a garbled row fails} -body {
    message {::epcorner::checks::misses {{cellA K1 first1 0.0576 0.3294 0.1 0.101 1.00 3.00 maybe}}}
} -match glob -result {*garbled check row*}

test capacitance-rows-1 {only capacitance items of signoff's arcs check are picked as stand-in rows} -body {
    ::epcorner::checks::capacitance_rows [dict create \
        {epcorner*:arcs:sg13g2_dfrbp_1/tt/capacitance/CLK} {tool: a} \
        {epcorner_full:arcs:sg13g2_dllrq_1/tt/capacitance/D} {tool: b} \
        {epcorner*:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/rise} {tool: c} \
        {epcorner*:reference:capacitance/CLK} {tool: d} \
        {part:capacitance} {not built yet}]
} -result {epcorner*:arcs:sg13g2_dfrbp_1/tt/capacitance/CLK epcorner_full:arcs:sg13g2_dllrq_1/tt/capacitance/D}

test capacitance-rows-2 {a delay row on the list still fails the rules when the capacitance rows stand in} -body {
    set rows [dict create {epcorner*:arcs:sg13g2_dfrbp_1/tt/capacitance/CLK} {tool: a} {epcorner*:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/rise} {tool: c}]
    ::epcorner::checks::pending $rows {} [::epcorner::checks::capacitance_rows $rows]
} -result {{accuracy check on the pending list: epcorner*:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/rise}}

cleanupTests
