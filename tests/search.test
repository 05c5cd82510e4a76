# Search from a prediction: widening past the first bracket

source [file join [file dirname [info script]] setup.tcl]

lassign [load_spec] criteria cells
set spec [dict get $cells cells sg13g2_dfrbp_1]
set grids [::epcorner::plan::grids $criteria]
set build [file join [::tcltest::temporaryDirectory] search]
set resolution [dict get $criteria resolution]

# Take the tiny margin from its case file
set tiny [::epcorner::spec::Evaluate [file join $cases search tiny_margin.tcl] {}]
set narrow [dict merge $criteria $tiny]

# Find the hold arc of D
foreach arc [dict get $spec arcs] {
    if {[dict get $arc pin] eq "D" && [dict get $arc type] eq "hold_rising"} {set hold_arc $arc}
}
set hold [::epcorner::plan::Search $spec $criteria $grids $hold_arc rise_constraint - 3 3]
dict set hold predictors {}

# Search the nominal answer from a coarse scan
puts "search: hold of sg13g2_dfrbp_1 at zero shift from a coarse scan"
set parsed [::epcorner::stages::Sessions [list [list zero [file join $build zero] sg13g2_dfrbp_1 [list $hold]]] $criteria 1]
set nominal [lindex [dict get $parsed zero results [dict get $hold id] values value] 0]

# Weaken every transistor by 20 mV and search again, from a coarse scan and from the nominal answer
set subckt [::epcorner::kit::subckt sg13g2_dfrbp_1]
set vector [::epcorner::variant::zero $subckt]
foreach name [dict keys $vector] {dict set vector $name 0.02}
set coarse $hold
dict set coarse id [dict get $hold id].coarse
set predicted $hold
dict set predicted id [dict get $hold id].predicted
dict set predicted prediction $nominal
dict set predicted margin [dict get $narrow margin_variant]
puts "search: the same hold with every transistor 20 mV weaker, margin [dict get $narrow margin_variant] s"
set parsed [::epcorner::stages::Sessions [list [list weak [file join $build weak] sg13g2_dfrbp_1 [list $coarse $predicted] \
    [::epcorner::variant::netlist sg13g2_dfrbp_1 $vector]]] $narrow 1]
set found [dict get $parsed weak results]
set coarse_value [lindex [dict get $found [dict get $coarse id] values value] 0]
set predicted_record [dict get $found [dict get $predicted id]]
set predicted_value [lindex [dict get $predicted_record values value] 0]
puts [format "search: nominal %.3f ps, variant %.3f ps by the coarse scan and %.3f ps from the nominal answer after %d widenings" \
    [expr {$nominal * 1e12}] [expr {$coarse_value * 1e12}] [expr {$predicted_value * 1e12}] [dict get $predicted_record widenings]]

test search-1 {the variant's answer lies outside the first bracket around the nominal answer} -body {
    expr {abs($predicted_value - $nominal) > [dict get $narrow margin_variant]}
} -result 1

test search-2 {the search widens its bracket instead of clipping the answer to it} -body {
    list [dict get $predicted_record status] [expr {[dict get $predicted_record widenings] >= 1}]
} -result {ok 1}

test search-3 {the widened search agrees with the coarse scan within the resolution} -body {
    ::epcorner::slopes::agree $coarse_value $predicted_value $resolution
} -result 1

file delete -force $build
cleanupTests
