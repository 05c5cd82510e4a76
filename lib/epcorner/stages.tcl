# Stages of a run: plan, decks, runs, tables and write

namespace eval ::epcorner::stages {}

# Write the decks of sessions and return their jobs
# sessions is a list of {name folder cell measurements ?netlist?}.
proc ::epcorner::stages::Jobs {sessions criteria} {
    set jobs {}
    foreach session $sessions {
        lassign $session name folder cell measurements netlist
        ::epcorner::deck::write $folder $cell $name $measurements $criteria $netlist
        lappend jobs [Job $session]
    }
    return $jobs
}

# Return the job of a session whose deck is written
# ngspice is unbuffered so that its warnings stay beside the measurement they belong to.
proc ::epcorner::stages::Job {session} {
    lassign $session name folder
    return [dict create name $name folder $folder command "stdbuf -o0 -e0 ngspice -b deck.sp"]
}

# Write the job list of one stage and cell, build/jobs/SCOPE/STAGE.CELL.txt
proc ::epcorner::stages::List {build scope stage cell sessions} {
    set path [file join $build jobs $scope $stage.$cell.txt]
    ::epcorner::pool::write_list $path [lmap session $sessions {Job $session}]
    return $path
}

# Parse the log of one finished session
proc ::epcorner::stages::Parse {session status} {
    lassign $session name folder cell measurements

    # Expect a result of every measurement but the shift blocks, which print none
    set ids {}
    foreach measurement $measurements {
        if {[dict get $measurement kind] ne "shift"} {lappend ids [dict get $measurement id]}
    }
    set log [file join $folder run.log]
    set text [expr {[file exists $log] ? [::epcorner::slurp $log] : ""}]
    set result [::epcorner::results::parse $text $ids]
    if {$status != 0} {
        # A crashed session keeps the results it printed; the rest fail as missing
        ::epcorner::say "  session $name exited with $status"
    }
    return $result
}

# Run sessions through the pool and parse each log
# sessions is a list of {name folder cell measurements ?netlist?}; returns name -> parsed log.
proc ::epcorner::stages::Sessions {sessions criteria workers {label {}}} {
    set jobs [Jobs $sessions $criteria]
    ::epcorner::pool::write_list [file join [file dirname [dict get [lindex $jobs 0] folder]] jobs.txt] $jobs
    set started [clock milliseconds]
    set status [::epcorner::pool::run $jobs $workers]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set parsed {}
    foreach session $sessions {
        set result [Parse $session [dict get $status [lindex $session 0]]]
        dict set result seconds $seconds
        dict set parsed [lindex $session 0] $result
    }
    variable last [Summary $label $sessions $parsed]
    return $parsed
}

# Parse the sessions that a stage's followers queued, print the stage line and record it
# followed is cell -> {sessions LIST ...}. Returns session name -> parsed log.
proc ::epcorner::stages::Followed {build scope label followed} {
    set sessions {}
    dict for {cell prepared} $followed {lappend sessions {*}[dict get $prepared sessions]}
    if {![llength $sessions]} {::epcorner::fail "$label: no session was queued"}
    set parsed {}
    foreach session $sessions {
        set name [lindex $session 0]
        if {![dict exists $::epcorner::pool::finished $name]} {::epcorner::fail "$label: session $name never ran"}
        dict set parsed $name [Parse $session [dict get $::epcorner::pool::finished $name]]
    }
    record $build $scope [Summary $label $sessions $parsed]
    return $parsed
}

# Add a stage's figures to a scope's stage file, in place of an earlier run of the same stage
proc ::epcorner::stages::record {build scope stage} {
    set path [file join $build reports $scope stages.tcl]
    set stages {}
    if {[file exists $path]} {set stages [::epcorner::read_variable $path stages]}
    set kept [lmap item $stages {expr {[dict get $item stage] eq [dict get $stage stage] ? [continue] : $item}}]
    lappend kept $stage
    ::epcorner::spit $path "[list set stages $kept]\n"
}

# Print one stage line: sessions, transients, transients a search, wall time and the
# estimate on two cores
# tests/run gathers these lines into the CI summary.
proc ::epcorner::stages::Summary {label sessions parsed} {
    set names [lmap session $sessions {lindex $session 0}]
    set seconds [::epcorner::pool::span $names]
    if {$label eq ""} {set label [join $names ,]}
    set transients 0
    set searched 0
    set searches 0
    foreach name $names {
        dict for {id record} [dict get $parsed $name results] {
            incr transients [dict get $record transients]
            if {[string match search.* $id]} {
                incr searched [dict get $record transients]
                incr searches
            }
        }
    }
    set average [expr {$searches ? [format "%.2f transients a search" [expr {double($searched) / $searches}]] : "no search"}]
    set times [lmap name $names {dict get $::epcorner::pool::seconds $name}]
    set estimate [::epcorner::pool::estimate $times 2]
    ::epcorner::say [format "stage %s: %d sessions, %d transients, %s, %.0f s here, %.0f s estimated on 2 cores" \
        $label [llength $names] $transients $average $seconds $estimate]
    return [dict create stage $label sessions [llength $names] transients $transients searches $searches \
        searched $searched seconds $seconds estimate $estimate times [lmap name $names time $times {list $name $time}]]
}

# Plan the cells of a scope: choose side states by simulation and build each measurement list
# The selection sessions of all cells run together in one pool.
proc ::epcorner::stages::plan {build names cells criteria workers scope} {
    set grids [::epcorner::plan::grids $criteria]
    set sessions {}
    set selections {}
    set levels {}
    foreach cell $names {
        set spec [dict get $cells cells $cell]
        set selection [::epcorner::plan::selection $spec $criteria $grids]
        dict set selections $cell $selection
        set measurements [dict values [dict get $selection measurements]]
        if {[llength $measurements]} {
            ::epcorner::say "plan $cell: [llength $measurements] side-state measurements at the middle points"
        }

        # A flop with clear and preset also runs both asserted in its selection session
        set both [::epcorner::plan::both_asserted $spec $criteria $grids]
        if {[llength $both]} {
            ::epcorner::say "plan $cell: clear and preset both asserted, once in each order"
            lappend measurements $both
            dict set levels $cell $both
        }
        if {![llength $measurements]} continue
        lappend sessions [list $cell.select [file join $build runs $scope $cell.select] $cell $measurements]
    }
    set parsed [expr {[llength $sessions] ? [Sessions $sessions $criteria $workers] : {}}]

    set plans {}
    foreach cell $names {
        set spec [dict get $cells cells $cell]
        set selection [dict get $selections $cell]
        set chosen {}
        set choice_records {}
        set selection_transients 0
        if {[dict exists $parsed $cell.select]} {
            set results [dict get $parsed $cell.select results]
            set selection_transients [::epcorner::tables::transients $results]
            set choice_records [::epcorner::tables::choose [dict get $selection choices] $results \
                [dict get $selection measurements] $criteria]
        }

        # A table whose selection failed is planned at its first state and marked failed
        set failed {}
        dict for {key record} $choice_records {
            if {[dict get $record state] ne ""} {
                dict set chosen $key [dict get $record state]
            } else {
                set arc [dict get [::epcorner::plan::tables $spec $grids] $key arc]
                dict set chosen $key [lindex [::epcorner::plan::states $spec $arc] 0]
                dict set failed $key [dict get $record reason]
            }
        }
        set plan [::epcorner::plan::build $cell $spec $criteria $grids $chosen]
        dict for {key reason} $failed {dict set plan tables $key failed $reason}
        if {[dict exists $levels $cell]} {
            if {[catch {::epcorner::plan::clear_preset $spec $criteria [dict get $levels $cell] \
                    [dict get $parsed $cell.select results]} clear_preset]} {
                ::epcorner::fail "$cell: both asserted: [string map {{epcorner: } {}} $clear_preset]"
            }
            dict set plan clear_preset $clear_preset
            ::epcorner::say "plan $cell: clear_preset_var1 [dict get $clear_preset var1], clear_preset_var2 [dict get $clear_preset var2]"
        }
        dict set plan choices $choice_records
        dict set plan selection_transients $selection_transients
        set path [file join $build plan $scope $cell.tcl]
        ::epcorner::spit $path "# Plan of $cell, written by epcorner\n[list set plan $plan]\n"
        dict set plans $cell $plan
    }
    return $plans
}

# Build the nominal library of a scope, with the sensitivities of its sample
# One session a cell loops over all of its measurements. A cell's sensitivity sessions
# join the pool as soon as its own nominal session has ended and its results file exists.
proc ::epcorner::stages::nominal {build scope names cells criteria workers {followers {}}} {
    variable Run
    set corner [dict get $criteria corner]
    set plans [plan $build $names $cells $criteria $workers $scope]
    set sample [::epcorner::spec::sample $cells $scope sensitivities]

    set sessions {}
    foreach cell $names {
        set measurements [dict values [dict get $plans $cell measurements]]
        ::epcorner::say "runs $cell: [llength $measurements] measurements in one session"
        lappend sessions [list $cell.$corner [file join $build runs $scope $cell.$corner] $cell $measurements]
    }
    set jobs [Jobs $sessions $criteria]
    ::epcorner::pool::write_list [file join $build jobs $scope nominal.txt] $jobs
    set Run [dict create build $build scope $scope criteria $criteria plans $plans sample $sample \
        nominal [dict create] variants [dict create] ended [dict create] slopes [dict create] followers $followers]
    foreach session $sessions {dict set Run nominal [lindex $session 0] $session}

    set status [::epcorner::pool::run $jobs $workers ::epcorner::stages::Next]

    # Results and cost of each cell
    set parsed {}
    foreach session $sessions {
        lassign $session name
        dict set parsed $name [dict get $Run parsed $name]
    }
    set stages [list [Summary "nominal $scope" $sessions $parsed]]
    set cost {}
    foreach cell $names {
        set log [dict get $parsed $cell.$corner]
        dict set cost $cell [Cost [dict get $plans $cell] [dict get $log results] $log \
            [dict get $::epcorner::pool::seconds $cell.$corner]]
    }
    ::epcorner::spit [file join $build reports $scope cost.tcl] "[list set cost $cost]\n"

    # Sensitivities of the sample, one table file for the scope
    set rows {}
    foreach cell $sample {
        if {[dict exists $Run errors $cell]} {::epcorner::fail [string map {{epcorner: } {}} [dict get $Run errors $cell]]}
        if {![dict exists $Run variants $cell]} {::epcorner::fail "$cell: its sensitivity sessions never started"}
        if {![dict exists $Run slopes $cell]} {::epcorner::fail "$cell: its sensitivity sessions never all ended"}
        lassign [dict get $Run slopes $cell] cell_rows stage
        lappend rows {*}$cell_rows
        lappend stages $stage
    }
    ::epcorner::spit [file join $build reports $scope stages.tcl] "[list set stages $stages]\n"
    if {[llength $sample]} {Table $build $scope $rows}
    set written [write $build $scope $names $cells $criteria]
    return [dict merge $written [dict create cost $cost]]
}

# Take the next jobs when a session ends
# A nominal session's results file is written at once; a cell of the sample then gets
# its sensitivity decks and its own job list.
proc ::epcorner::stages::Next {name status} {
    variable Run
    if {[dict exists $Run waiting $name]} {return [Sensitivity $name $status]}
    if {![dict exists $Run nominal $name]} {return {}}
    set session [dict get $Run nominal $name]
    set cell [lindex $session 2]
    set build [dict get $Run build]
    set scope [dict get $Run scope]
    set criteria [dict get $Run criteria]
    set log [Parse $session $status]
    dict set Run parsed $name $log
    ::epcorner::spit [file join $build results $scope $name.tcl] \
        "# Results of $cell at [dict get $criteria corner], parsed by epcorner\n[list set results [dict get $log results]]\n"
    if {$cell ni [dict get $Run sample]} {return {}}

    set variants [Variants $build $scope $cell [dict get $Run plans $cell] [dict get $log results] $criteria]
    dict set Run variants $cell $variants
    foreach session [dict get $variants sessions] {dict set Run waiting [lindex $session 0] $cell}
    set jobs [Jobs [dict get $variants sessions] $criteria]
    ::epcorner::pool::write_list [file join $build jobs $scope sensitivities.$cell.txt] $jobs
    ::epcorner::say "sensitivities $cell: [llength $jobs] sessions of [dict size [dict get $variants arcs]] arcs queued"
    return $jobs
}

# Take a cell's slopes when its last sensitivity session ends, and the sessions of the
# stages that follow it
# The cell's rows are written to build/reports/SCOPE/sensitivities.CELL.csv. Each follower
# is called with the cell and its rows and returns {stage sessions}; their decks and the
# job list of each stage and cell are written before they join the queue.
proc ::epcorner::stages::Sensitivity {name status} {
    variable Run
    set cell [dict get $Run waiting $name]
    dict unset Run waiting $name
    dict set Run ended $cell $name $status
    set variants [dict get $Run variants $cell]
    if {[dict size [dict get $Run ended $cell]] < [llength [dict get $variants sessions]]} {return {}}
    set build [dict get $Run build]
    set scope [dict get $Run scope]
    set criteria [dict get $Run criteria]

    # Keep an error for the end of the pool, so that running sessions are not left behind
    set jobs {}
    if {[catch {
        set slopes [Slopes $build $scope $cell $variants [dict get $Run ended $cell] $criteria]
        dict set Run slopes $cell $slopes
        set path [file join $build reports $scope sensitivities.$cell.csv]
        ::epcorner::sensitivity::write_csv $path [lindex $slopes 0]

        # Give the followers the rows read back, as a later stage run alone reads them
        set rows [::epcorner::sensitivity::read_csv $path [dict create $cell [::epcorner::slopes::cell_expected $build $scope $cell]]]
        foreach follower [dict get $Run followers] {
            lassign [{*}$follower $cell $rows] stage sessions
            if {![llength $sessions]} continue
            List $build $scope $stage $cell $sessions
            lappend jobs {*}[Jobs $sessions $criteria]
            ::epcorner::say "$stage $cell: [llength $sessions] sessions queued"
        }
    } message]} {
        ::epcorner::say "  $cell: $message"
        dict set Run errors $cell $message
    }
    return $jobs
}

# Plan the sensitivity sessions of a cell from its plan and nominal results
# Every transistor in turn is shifted by minus and plus its own sigma with the others at
# zero, and each of these variants measures every arc at its reference point, the middle
# of its table. A search starts from the nominal answer at the same point. An arc whose
# nominal table failed has no answer to start from and is already left out, so it is
# not measured. Returns {arcs key -> pairs, nominal key -> ns, sigmas, sessions}.
proc ::epcorner::stages::Variants {build scope cell plan results criteria {keys {}} {transistors {}}} {
    set tables [::epcorner::tables::assemble $plan $results $criteria]
    set measurements {}
    set arcs {}
    set nominal {}
    dict for {key info} [dict get $plan tables] {
        if {[llength $keys] && $key ni $keys} continue
        if {[dict get $tables $key status] ne "ok"} continue
        set i [::epcorner::plan::middle [dict get $info index1]]
        set j [expr {[llength [dict get $info index2]] ? [::epcorner::plan::middle [dict get $info index2]] : 0}]
        set pairs [dict get $plan entries $key $i,$j]
        dict set arcs $key $pairs
        dict set nominal $key [expr {[::epcorner::tables::Entry $results [dict get $plan measurements] $pairs $criteria] * 1e9}]
        foreach {id field} $pairs {
            set measurement [dict get $plan measurements $id]
            if {[dict get $measurement kind] eq "search"} {
                dict set measurement prediction [lindex [dict get $results $id values value] 0]
                dict set measurement margin [dict get $criteria margin_variant]
            }
            dict set measurements $id $measurement
        }
    }

    if {![dict size $arcs]} {::epcorner::fail "$cell: no arc has a nominal answer, so no sensitivity can be measured"}

    # Sigma of every transistor from the variation spec
    set subckt [::epcorner::kit::subckt $cell]
    set coefficients [::epcorner::variant::load [file join [::epcorner::cli::Folder] variation.tcl]]
    set sigmas [::epcorner::variant::sigmas $subckt $coefficients]
    if {[llength $transistors]} {
        set sigmas [dict filter $sigmas script {name value} {expr {$name in $transistors}}]
    }
    set sessions {}
    dict for {transistor sigma} $sigmas {
        foreach {sign factor} {minus -1 plus 1} {
            set vector [::epcorner::variant::zero $subckt]
            dict set vector $transistor [expr {$factor * $sigma / 1000.0}]
            set name $cell.$transistor.$sign
            lappend sessions [list $name [file join $build runs $scope sensitivities $name] $cell \
                [dict values $measurements] [::epcorner::variant::netlist $cell $vector]]
        }
    }
    return [dict create arcs $arcs nominal $nominal sigmas $sigmas sessions $sessions plan $plan]
}

# Turn a cell's finished sensitivity sessions into table rows
# A failed measurement has no value, so the stage stops instead of writing a slope.
proc ::epcorner::stages::Slopes {build scope cell variants status criteria} {
    set plan [dict get $variants plan]
    set parsed {}
    set failures {}
    foreach session [dict get $variants sessions] {
        set name [lindex $session 0]
        dict set parsed $name [Parse $session [dict get $status $name]]
        dict for {id record} [dict get $parsed $name results] {
            if {[dict get $record status] ne "ok"} {lappend failures "$name $id: [dict get $record reason]"}
        }
    }
    set stage [Summary "sensitivities $cell" [dict get $variants sessions] $parsed]
    if {[llength $failures]} {
        foreach failure $failures {::epcorner::say "  failed: $failure"}
        ::epcorner::fail "$cell: [llength $failures] sensitivity measurements failed; no slope is written for them"
    }
    set rows {}
    dict for {key pairs} [dict get $variants arcs] {
        dict for {transistor sigma} [dict get $variants sigmas] {
            set values {}
            foreach sign {minus plus} {
                set results [dict get $parsed $cell.$transistor.$sign results]
                lappend values [expr {[::epcorner::tables::Entry $results [dict get $plan measurements] $pairs $criteria] * 1e9}]
            }
            lappend rows [::epcorner::sensitivity::row $cell $key $transistor $sigma {*}$values]
        }
    }
    ::epcorner::spit [file join $build reports $scope $cell.reference_values.tcl] \
        "# Nominal value of every arc of $cell at its reference point, in ns, written by epcorner\n[list set nominal [dict get $variants nominal]]\n"
    return [list $rows $stage]
}

# Run the sensitivity stage of cells from the plan and result files of their nominal stage
# keys and transistors, when given, keep only those arcs and transistors. Returns the
# table file's path.
proc ::epcorner::stages::sensitivities {build scope names criteria workers {keys {}} {transistors {}}} {
    set jobs {}
    set variants {}
    foreach cell $names {
        lassign [Files $build $scope $cell $criteria] plan results
        dict set variants $cell [Variants $build $scope $cell $plan $results $criteria $keys $transistors]
        set cell_jobs [Jobs [dict get $variants $cell sessions] $criteria]
        ::epcorner::pool::write_list [file join $build jobs $scope sensitivities.$cell.txt] $cell_jobs
        lappend jobs {*}$cell_jobs
    }
    set status [::epcorner::pool::run $jobs $workers]
    set rows {}
    foreach cell $names {
        lappend rows {*}[lindex [Slopes $build $scope $cell [dict get $variants $cell] $status $criteria] 0]
    }
    return [Table $build $scope $rows]
}

# Write a scope's sensitivity table and return its path
proc ::epcorner::stages::Table {build scope rows} {
    set path [file join $build reports $scope sensitivities.csv]
    ::epcorner::sensitivity::write_csv $path $rows

    # Keep each cell's rows apart too, the file its later stages wait for
    set by_cell {}
    foreach row $rows {dict lappend by_cell [dict get $row cell] $row}
    dict for {cell cell_rows} $by_cell {
        ::epcorner::sensitivity::write_csv [file join $build reports $scope sensitivities.$cell.csv] $cell_rows
    }
    ::epcorner::say "sensitivities: wrote $path ([llength $rows] rows)"
    return $path
}

# Read the plan and the nominal results of a cell
proc ::epcorner::stages::Files {build scope cell criteria} {
    set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
    set results [::epcorner::read_variable [file join $build results $scope $cell.[dict get $criteria corner].tcl] results]
    return [list $plan $results]
}

# Write the library of a scope from the plan and result files of its nominal stage
# misses lists {cell key reason} of tables that a check found wrong; they are left out too.
# sigma holds the LVF tables (lvf::load); a table left out takes its sigma table with it.
proc ::epcorner::stages::write {build scope names cells criteria {misses {}} {sigma {}}} {
    set corner [dict get $criteria corner]
    set items {}
    set left_out {}
    foreach cell $names {
        lassign [Files $build $scope $cell $criteria] plan results
        set tables [::epcorner::tables::assemble $plan $results $criteria]
        set capacitances [::epcorner::tables::capacitances $plan $results $criteria]

        # Leave out what a check found wrong
        foreach miss $misses {
            lassign $miss miss_cell key reason
            if {$miss_cell ne $cell} continue
            if {![dict exists $tables $key]} {::epcorner::fail "$cell has no table $key to leave out"}
            dict set tables $key [dict create status fail reason $reason]
        }
        dict for {key table} $tables {
            if {[dict get $table status] ne "ok"} {
                lappend left_out [list $cell $key [dict get $table reason]]
                if {[dict exists $sigma tables $cell $key]} {dict unset sigma tables $cell $key}
            }
        }
        dict for {pin cap} $capacitances {
            if {[dict get $cap status] ne "ok"} {
                lappend left_out [list $cell "$pin|capacitance" [dict get $cap reason]]
            }
        }
        lappend items [list $cell [dict get $cells cells $cell] $plan $tables $capacitances]
    }

    # Library and its left-out list
    set library [file join $build liberty $scope $corner.lib]
    set comment "epcorner $scope scope at $corner; every value from the project's own ngspice runs"
    ::epcorner::liberty::write $library $corner $criteria [::epcorner::plan::grids $criteria] $items $comment $sigma
    set lines {}
    foreach row $left_out {
        lassign $row cell key reason
        lappend lines "$cell $key $reason"
        ::epcorner::say "  left out: $cell $key: $reason"
    }
    ::epcorner::spit [file join $build reports $scope left_out.txt] [join $lines \n][expr {[llength $lines] ? "\n" : ""}]
    return [dict create library $library left_out $left_out]
}

# Count the cost of a cell's nominal stage
# seconds is the session's own time from the pool, not the stage's.
proc ::epcorner::stages::Cost {plan results log seconds} {
    set counts {}
    dict for {id record} $results {
        set kind [lindex [split $id .] 0]
        dict incr counts $kind [dict get $record transients]
        dict incr counts ${kind}_count
    }
    dict set counts selection [dict get $plan selection_transients]
    dict set counts seconds $seconds
    dict set counts memory [dict get $log memory]
    return $counts
}

# Print a scope's job lists in stage order, each with the file it waits for
# A list appears only once its inputs exist, so a list without its input means the
# build folder was changed by hand and fails.
proc ::epcorner::stages::lists {build scope cells criteria} {
    set corner [dict get $criteria corner]
    set stages [list [list nominal [file join $build jobs $scope nominal.txt] {}]]
    foreach cell [::epcorner::spec::sample $cells $scope sensitivities] {
        lappend stages [list "sensitivities $cell" [file join $build jobs $scope sensitivities.$cell.txt] \
            [file join $build results $scope $cell.$corner.tcl]]
    }
    foreach stage {corners montecarlo} {
        if {![dict exists $cells samples $scope $stage]} continue
        foreach cell [dict get $cells samples $scope $stage] {
            lappend stages [list "$stage $cell" [file join $build jobs $scope $stage.$cell.txt] \
                [file join $build reports $scope sensitivities.$cell.csv]]
        }
    }
    set problems 0
    foreach stage $stages {
        lassign $stage name list input
        set waits [expr {$input eq "" ? "nothing" : $input}]
        if {[file exists $list]} {
            set count [llength [split [string trim [::epcorner::slurp $list]] \n]]
            ::epcorner::say "$name: $list, $count sessions, after $waits"
            if {$input ne "" && ![file exists $input]} {
                ::epcorner::say "  its input $input is missing"
                incr problems
            }
        } else {
            ::epcorner::say "$name: not written yet, waits for $waits"
        }
    }
    if {$problems} {::epcorner::fail "$problems job lists have no input"}
    return $stages
}
