# Job list and the local worker pool

namespace eval ::epcorner::pool {
    variable running 0
    variable finished {}
    variable launched {}
    # Seconds each job of the last run took, by name
    variable seconds {}
    # Start and end of each job of the last run, in milliseconds, by name
    variable stamps {}
}

# Return the default worker count: one a core
# nproc is asked with OMP_NUM_THREADS cleared, because it reports that value instead.
proc ::epcorner::pool::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Return the self-contained shell line of one job
# The line can go to GNU parallel or a Slurm array as it is.
proc ::epcorner::pool::line {job} {
    set environment {}
    foreach {key value} [::epcorner::kit::ngspice_env] {lappend environment "$key=$value"}
    return "cd [list [dict get $job folder]] && env [join $environment] [dict get $job command] > run.log 2>&1"
}

# Write the job list: one line a session
proc ::epcorner::pool::write_list {path jobs} {
    set lines {}
    foreach job $jobs {lappend lines [line $job]}
    ::epcorner::spit $path "[join $lines \n]\n"
}

# Run jobs, each in its own folder, with at most workers at once
# A job is {name folder command}; its output goes to run.log in its folder. When a job
# ends, then (a command prefix, if given) is called with its name and exit status and
# returns the jobs that may start now, which join the end of the queue.
# Returns name -> exit status.
proc ::epcorner::pool::run {jobs {workers 0} {then {}}} {
    variable running
    variable finished
    variable seconds
    variable ended {}
    variable stamps {}
    if {$workers < 1} {set workers [cores]}
    set queue $jobs
    set finished {}
    set seconds {}
    set running 0
    set total [llength $jobs]
    set started [clock milliseconds]
    while {[llength $queue] || $running} {
        while {$running < $workers && [llength $queue]} {
            set queue [lassign $queue job]
            Launch $job
        }
        vwait ::epcorner::pool::running

        # Queue the jobs that the ended ones let start
        foreach name $ended {
            if {![llength $then]} break
            set more [{*}$then $name [dict get $finished $name]]
            lappend queue {*}$more
            incr total [llength $more]
        }
        set ended {}
        set done [dict size $finished]
        set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
        ::epcorner::say [format "  jobs: %d done, %d left (%.0f s)" $done [expr {$total - $done}] $elapsed]
    }
    return $finished
}

# Start one job in the background
proc ::epcorner::pool::Launch {job} {
    variable running
    variable launched
    dict set launched [dict get $job name] [clock milliseconds]
    set channel [open [list |sh -c [line $job]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::epcorner::pool::Finish $channel [dict get $job name]]
    incr running
}

# Record a finished job
proc ::epcorner::pool::Finish {channel name} {
    variable running
    variable finished
    variable launched
    variable seconds
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    variable ended
    dict set finished $name $status
    lappend ended $name
    variable stamps
    set now [clock milliseconds]
    dict set seconds $name [expr {($now - [dict get $launched $name]) / 1000.0}]
    dict set stamps $name [list [dict get $launched $name] $now]
    ::epcorner::say [format "  finished %s (exit %s, %.0f s)" $name $status [dict get $seconds $name]]
    incr running -1
}

# Estimate the wall time of jobs of the given seconds on a number of cores
# Longest first, each to the core that frees up first, as the pool starts them.
proc ::epcorner::pool::estimate {times cores} {
    if {![string is integer -strict $cores] || $cores < 1} {::epcorner::fail "not a core count: '$cores'"}
    foreach time $times {
        if {![::epcorner::is_number $time] || $time < 0} {::epcorner::fail "not a job time: '$time'"}
    }
    set loads [lrepeat $cores 0.0]
    foreach time [lsort -real -decreasing $times] {
        set least 0
        for {set core 1} {$core < $cores} {incr core} {
            if {[lindex $loads $core] < [lindex $loads $least]} {set least $core}
        }
        lset loads $least [expr {[lindex $loads $least] + $time}]
    }
    return [tcl::mathfunc::max {*}$loads]
}

# Return the seconds from the first start to the last end of the named jobs of the last run
proc ::epcorner::pool::span {names} {
    variable stamps
    set first {}
    set last {}
    foreach name $names {
        if {![dict exists $stamps $name]} {::epcorner::fail "job $name did not run"}
        lassign [dict get $stamps $name] start end
        if {$first eq "" || $start < $first} {set first $start}
        if {$last eq "" || $end > $last} {set last $end}
    }
    if {$first eq ""} {::epcorner::fail "no job to time"}
    return [expr {($last - $first) / 1000.0}]
}
