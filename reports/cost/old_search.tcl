# Cost of the earlier search on the sensitivity stage
#
# Writes reports/cost/before.tcl, the earlier figures of reports/cost.md. Run it with
# tclsh8.6 in a clone at commit 282a246, the last commit before the search started from
# its prediction, with the ci build of that search in BUILD:
#
#   tclsh8.6 reports/cost/old_search.tcl CLONE BUILD OUT BUILD_COMMIT ?WORKERS?
#
# BUILD_COMMIT names the commit that BUILD was made at, for the table's source column.
# It takes the nominal session of sg13g2_dfrbp_1 from BUILD's cost file and runs the
# sensitivity stage of that cell through the clone's own search: every transistor at
# minus and plus its sigma, every arc at its reference point, each search starting its
# scan at the nominal answer of BUILD. Its run folders go under OUT.

lassign $argv clone build out build_commit workers
if {$workers eq ""} {set workers 0}
lappend auto_path [file join $clone lib]
package require epcorner
set cell sg13g2_dfrbp_1
set criteria [::epcorner::spec::criteria [file join $clone spec criteria.tcl]]
set plan [::epcorner::read_variable [file join $build plan ci $cell.tcl] plan]
set results [::epcorner::read_variable [file join $build results ci $cell.tt.tcl] results]
set tables [::epcorner::tables::assemble $plan $results $criteria]
set commit [exec git -C $clone rev-parse --short HEAD]

# Take every arc at its reference point, each search on its own chain
set measurements {}
dict for {key info} [dict get $plan tables] {
    if {[dict get $tables $key status] ne "ok"} continue
    set i [::epcorner::plan::middle [dict get $info index1]]
    set j [expr {[llength [dict get $info index2]] ? [::epcorner::plan::middle [dict get $info index2]] : 0}]
    foreach {id field} [dict get $plan entries $key $i,$j] {
        set measurement [dict get $plan measurements $id]
        if {[dict get $measurement kind] eq "search"} {
            dict set measurement guess [lindex [dict get $results $id values value] 0]
            dict set measurement arc_key $id
            dict set measurement row_start 0
        }
        dict set measurements $id $measurement
    }
}

# Shift each transistor alone by minus and plus its sigma
set subckt [::epcorner::kit::subckt $cell]
set sigmas [::epcorner::variant::sigmas $subckt [::epcorner::variant::load [file join $clone spec variation.tcl]]]
set sessions {}
dict for {transistor sigma} $sigmas {
    foreach {sign factor} {minus -1 plus 1} {
        set vector [::epcorner::variant::zero $subckt]
        dict set vector $transistor [expr {$factor * $sigma / 1000.0}]
        lappend sessions [list $cell.$transistor.$sign [file join $out $cell.$transistor.$sign] $cell \
            [dict values $measurements] [::epcorner::variant::netlist $cell $vector]]
    }
}
puts "old search: [llength $sessions] sessions of [dict size $measurements] measurements"
set started [clock milliseconds]
set parsed [::epcorner::stages::Sessions $sessions $criteria $workers]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Count the transients and the failures
set transients 0
set searched 0
set searches 0
set failed 0
dict for {name log} $parsed {
    dict for {id record} [dict get $log results] {
        incr transients [dict get $record transients]
        if {[string match search.* $id]} {
            incr searched [dict get $record transients]
            incr searches
        }
        if {[dict get $record status] ne "ok"} {incr failed}
    }
}
set nominal [dict get [::epcorner::read_variable [file join $build reports ci cost.tcl] cost] $cell]
set before [dict create \
    nominal [dict create transients [expr {[dict get $nominal delay] + [dict get $nominal search] + [dict get $nominal cap] + [dict get $nominal selection]}] \
        per_search [expr {double([dict get $nominal search]) / [dict get $nominal search_count]}] \
        seconds [dict get $nominal seconds] source "ci build at commit $build_commit"] \
    sensitivities [dict create transients $transients per_search [expr {double($searched) / $searches}] \
        seconds $seconds source "reports/cost/old_search.tcl at commit $commit on $workers workers, $failed measurements failed"]]
set path [file join [file dirname [file normalize [info script]]] before.tcl]
set channel [open $path w]
puts $channel "# Earlier figures of the cost report, written by reports/cost/old_search.tcl\n[list set before $before]"
close $channel
puts "old search: $transients transients, [format %.2f [expr {double($searched) / $searches}]] a search, $failed failed, [format %.0f $seconds] s; wrote $path"
