# Worker pool tests

source [file join [file dirname [info script]] setup.tcl]

set folder [file join [::tcltest::temporaryDirectory] pool]

test pool-1 {each job runs in its own folder and reports its exit status} -body {
    set jobs {}
    foreach {name command} {good {printenv PDK OMP_NUM_THREADS} bad {sh -c "exit 3"} other true} {
        file mkdir [file join $folder $name]
        lappend jobs [dict create name $name folder [file join $folder $name] command $command]
    }
    set status [::epcorner::pool::run $jobs 2]
    list [dict get $status good] [dict get $status bad] [dict get $status other] \
        [string trim [::epcorner::slurp [file join $folder good run.log]]]
} -result "0 3 0 {ihp-sg13g2\n1}"

test pool-2 {the pool leaves the caller's environment alone} -body {
    set before [lsort -stride 2 [array get ::env]]
    file mkdir [file join $folder quiet]
    ::epcorner::pool::run [list [dict create name quiet folder [file join $folder quiet] command true]] 1
    expr {[lsort -stride 2 [array get ::env]] eq $before}
} -result 1

test pool-3 {the worker count does not follow OMP_NUM_THREADS} -body {
    set ::env(OMP_NUM_THREADS) 1
    set count [::epcorner::pool::cores]
    unset ::env(OMP_NUM_THREADS)
    expr {$count == [exec env -u OMP_NUM_THREADS nproc]}
} -result 1

test pool-4 {the job list holds one self-contained line a job} -body {
    set path [file join $folder jobs.txt]
    ::epcorner::pool::write_list $path [list [dict create name a folder /x/a command {ngspice -b deck.sp}]]
    ::epcorner::slurp $path
} -match glob -result "cd /x/a && env PDK=ihp-sg13g2 PDK_ROOT=* OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1\n"

cleanupTests
