# Unit test runner
# Runs every tests/*.test file in its own tclsh, prints each file's progress and
# ends with "N passed, N failed". A failing test listed in signoff/pending as
# test:NAME is a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]

# Read the listed misses
set listed {}
set pending [file join $top signoff pending]
if {[file exists $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^test:(\S+)} $line -> name]} {lappend listed $name}
    }
    close $channel
}

# Run each file and collect its counts
set passed 0
set failed 0
set misses {}
set unlisted {}
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
foreach file $files {
    puts "== [file tail $file]"
    flush stdout
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set total ""
    set failures {}
    while {[gets $channel line] >= 0} {
        puts "   $line"
        flush stdout
        if {[regexp {^==== (\S+) FAILED} $line -> name]} {lappend failures $name}
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> all pass skip fail]} {
            set total [list $all $pass $skip $fail]
        }
    }
    set status [catch {close $channel}]
    if {$total eq ""} {
        # A file that crashed or printed no totals fails as a whole
        puts "   [file tail $file]: no totals line, counted as failed"
        incr failed
        lappend unlisted [file tail $file]
        continue
    }
    lassign $total all pass skip fail
    if {$skip > 0} {
        puts "   [file tail $file]: $skip skipped tests, counted as failed"
        incr failed $skip
        lappend unlisted "[file tail $file] (skipped)"
    }
    incr passed $pass
    incr failed $fail
    foreach name $failures {
        if {$name in $listed} {lappend misses $name} else {lappend unlisted $name}
    }
}

# Report the listed misses and the verdict
foreach name $listed {
    if {$name ni $misses} {
        puts "listed miss test:$name did not fail; take it off signoff/pending"
        lappend unlisted "test:$name (listed but passing)"
    }
}
foreach name $misses {puts "listed miss: $name"}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] ? 1 : 0}]
