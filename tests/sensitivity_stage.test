# Sensitivity stage: job lists, follow-up sessions and the worker count

source [file join [file dirname [info script]] setup.tcl]

set criteria [::epcorner::spec::criteria [file join $top spec criteria.tcl]]
# Run the noise transistor at half the maximum step, which costs less than the spec's fifth;
# the stage's mechanics, not its noise figures, are under test here
dict set criteria noise_step_share 0.5
set cells [::epcorner::spec::cells [file join $cases stages cells_clock_arc.tcl]]
set build [file join [::tcltest::temporaryDirectory] stage]
set cell sg13g2_dfrbp_1

# Record a follower's calls: the cell, its row count and whether its own table exists
set followed {}
proc follow {cell rows} {
    set path [file join $::build reports ci sensitivities.$cell.csv]
    lappend ::followed [list $cell [llength $rows] [file exists $path] [dict size $::epcorner::pool::finished]]
    return {later {}}
}

# Build the clock arc of Q, whose sensitivity sessions follow its nominal session
puts "sensitivity stage: nominal clock arc of $cell and its 70 sensitivity sessions (2 of them at the finer step) on 2 workers"
::epcorner::stages::nominal $build ci [list $cell] $cells $criteria 2 [list follow]
set whole [::epcorner::slurp [file join $build reports ci sensitivities.csv]]

# Run two transistors again from the same files with one and with two workers
set copies {}
foreach workers {1 2} {
    set copy [file join [::tcltest::temporaryDirectory] stage$workers]
    file delete -force $copy
    foreach folder {plan results} {
        file mkdir [file join $copy $folder]
        file copy [file join $build $folder ci] [file join $copy $folder ci]
    }
    puts "sensitivity stage: two transistors again with $workers workers"
    ::epcorner::stages::sensitivities $copy ci [list $cell] $cells $criteria $workers {} {XN16 XP15}
    dict set copies $workers [::epcorner::slurp [file join $copy reports ci sensitivities.csv]]
}

test stage-1 {the job list of the sensitivity stage is written after the nominal results it reads} -body {
    set results [file mtime [file join $build results ci $cell.tt.tcl]]
    set list [file join $build jobs ci sensitivities.$cell.txt]
    list [llength [split [string trim [::epcorner::slurp $list]] \n]] [expr {[file mtime $list] >= $results}]
} -result {70 1}

# The counts: 34 transistors at 9 points of 4 tables, 1224 rows, and 207 rows measured
# between slope-grid points in 38 sessions of their own; 70 variant sessions (2 of them of
# the noise transistor at the finer step) and the nominal session before them
test stage-follow-1 {a follower is called once, as the cell's last sensitivity session ends, with its rows and their file} -body {
    set followed
} -result [list [list $cell 1431 1 109]]

test stage-lists-1 {the job lists print in stage order with the file each waits for} -body {
    set stages [::epcorner::stages::lists $build ci $cells $criteria]
    lmap stage $stages {list [lindex $stage 0] [file tail [lindex $stage 1]] [file tail [lindex $stage 2]]}
} -result {{nominal nominal.txt {}} {{sensitivities sg13g2_dfrbp_1} sensitivities.sg13g2_dfrbp_1.txt sg13g2_dfrbp_1.tt.tcl}}

test stage-lists-2 {a list whose input is missing fails} -body {
    set copy [file join [::tcltest::temporaryDirectory] stage-lists]
    file delete -force $copy
    file mkdir [file join $copy jobs]
    file copy [file join $build jobs ci] [file join $copy jobs ci]
    message {::epcorner::stages::lists $copy ci $cells $criteria}
} -result {epcorner: 1 job lists have no input}

test stage-variants-1 {a cell whose every nominal table failed has no sensitivity to measure} -body {
    lassign [::epcorner::stages::Files $build ci $cell $criteria] plan results
    dict for {id record} $results {dict set results $id status fail}
    message {::epcorner::stages::Variants $build ci $cell $plan $results $criteria}
} -result "epcorner: $cell: no arc has a nominal answer, so no sensitivity can be measured"

test stage-2 {every arc of the cell has a row for each of its 34 transistors at each of the 9 points of its slope grid, and the slopes measured between them} -body {
    llength [::epcorner::sensitivity::read_csv [file join $build reports ci sensitivities.csv] \
        [::epcorner::slopes::expected $build ci $cells]]
} -result 1431

test stage-3 {one and two workers write the same table, byte for byte} -body {
    expr {[dict get $copies 1] eq [dict get $copies 2]}
} -result 1

test stage-4 {the rerun rows equal those of the stage that followed the nominal session} -body {
    # The rerun also runs the noise transistors, so that its floors are the same
    set rerun {}
    foreach line [lrange [split [string trim [dict get $copies 1]] \n] 1 end] {
        if {[lindex [split $line ,] 3] in {XN16 XP15}} {lappend rerun $line}
    }
    set kept {}
    foreach line [split [string trim $whole] \n] {
        if {[lindex [split $line ,] 3] in {XN16 XP15}} {lappend kept $line}
    }
    list [expr {[llength $rerun] > 0}] [expr {[lsort $rerun] eq [lsort $kept]}]
} -result {1 1}

foreach folder [concat $build [lmap name {stage1 stage2 stage-lists} {file join [::tcltest::temporaryDirectory] $name}]] {
    file delete -force $folder
}
cleanupTests
