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

test pool-follow-1 {a job that ends can let new jobs start in the same pool} -body {
    proc follow {name status} {
        if {$name ne "first"} {return {}}
        file mkdir [file join $::folder second]
        return [list [dict create name second folder [file join $::folder second] command "test -f [file join $::folder first ran]"]]
    }
    file mkdir [file join $folder first]
    set status [::epcorner::pool::run [list [dict create name first folder [file join $folder first] command "touch ran"]] 2 follow]
    list [dict get $status first] [dict get $status second] [::epcorner::pool::span {first second}] >= 0
} -match glob -result {0 0 * >= 0}

test pool-follow-2 {the span of jobs that did not run fails} -body {
    message {::epcorner::pool::span {first nothing}}
} -result {epcorner: job nothing did not run}

test pool-5 {each job's seconds are kept by name} -body {
    lsort [dict keys $::epcorner::pool::seconds]
} -result {first second}

test pool-6 {two cores: the longest job alone, the rest on the other core, in either order} -body {
    list [::epcorner::pool::estimate {10 3 4 2} 2] [::epcorner::pool::estimate {2 4 3 10} 2]
} -result {10.0 10.0}

test pool-7 {two cores: jobs go to the core that frees up first} -body {
    # 5 and 4 first, then 3 joins 4 and 3 joins 5: 8 and 7
    list [::epcorner::pool::estimate {5 4 3 3} 2] [::epcorner::pool::estimate {3 3 4 5} 2]
} -result {8.0 8.0}

test pool-8 {one core adds every job, and no job costs nothing} -body {
    list [::epcorner::pool::estimate {1.5 2.5} 1] [::epcorner::pool::estimate {} 2]
} -result {4.0 0.0}

test pool-9 {a garbled time or core count fails} -body {
    list [message {::epcorner::pool::estimate {1 x} 2}] [message {::epcorner::pool::estimate {1} 0}]
} -match glob -result {{*not a job time: 'x'*} {*not a core count: '0'*}}

cleanupTests
