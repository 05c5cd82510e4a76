# Stages of a run: plan, decks, runs, tables and write

namespace eval ::epcorner::stages {}

# Write the decks of sessions and return their jobs
# sessions is a list of {name folder cell measurements ?netlist? ?settings?}; settings
# replace criteria of that session's deck, as the noise sessions' finer step does.
proc ::epcorner::stages::Jobs {sessions criteria} {
    set jobs {}
    foreach session $sessions {
        lassign $session name folder cell measurements netlist settings
        ::epcorner::deck::write $folder $cell $name $measurements [dict merge $criteria $settings] $netlist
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

# Plan the cells of a scope and write each cell's measurement list
# A flop with clear and preset first runs both asserted together, once in each order,
# for its clear_preset_var1 and var2; these sessions of all cells share one pool.
proc ::epcorner::stages::plan {build names cells criteria workers scope} {
    set grids [::epcorner::plan::grids $criteria]
    set sessions {}
    set levels {}
    foreach cell $names {
        set spec [dict get $cells cells $cell]
        set both [::epcorner::plan::both_asserted $spec $criteria $grids]
        if {![llength $both]} continue
        ::epcorner::say "plan $cell: clear and preset both asserted, once in each order"
        dict set levels $cell $both
        lappend sessions [list $cell.asserted [file join $build runs $scope $cell.asserted] $cell [list $both]]
    }
    set parsed [expr {[llength $sessions] ? [Sessions $sessions $criteria $workers] : {}}]

    set plans {}
    foreach cell $names {
        set spec [dict get $cells cells $cell]
        set plan [::epcorner::plan::build $cell $spec $criteria $grids]

        # Map the both-asserted levels
        set asserted_transients 0
        if {[dict exists $levels $cell]} {
            set results [dict get $parsed $cell.asserted results]
            set asserted_transients [::epcorner::tables::transients $results]
            if {[catch {::epcorner::plan::clear_preset $spec $criteria [dict get $levels $cell] $results} clear_preset]} {
                ::epcorner::fail "$cell: both asserted: [string map {{epcorner: } {}} $clear_preset]"
            }
            dict set plan clear_preset $clear_preset
            ::epcorner::say "plan $cell: clear_preset_var1 [dict get $clear_preset var1], clear_preset_var2 [dict get $clear_preset var2]"
        }
        dict set plan asserted_transients $asserted_transients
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
    set Run [dict create build $build scope $scope cells $cells criteria $criteria plans $plans sample $sample \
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
        lassign [dict get $Run slopes $cell] cell_rows stage between_stage
        lappend rows {*}$cell_rows
        lappend stages $stage
        if {$between_stage ne ""} {lappend stages $between_stage}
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

    set plan [dict get $Run plans $cell]
    set keys [::epcorner::montecarlo::keys [dict get $Run cells] $scope $cell \
        [::epcorner::tables::assemble $plan [dict get $log results] $criteria]]
    set variants [Variants $build $scope $cell $plan [dict get $log results] $criteria $keys {} {} \
        [NoiseTransistors [dict get $Run cells] $cell]]
    dict set Run variants $cell $variants
    foreach session [dict get $variants sessions] {dict set Run waiting [lindex $session 0] $cell}
    set jobs [Jobs [dict get $variants sessions] $criteria]
    ::epcorner::pool::write_list [file join $build jobs $scope sensitivities.$cell.txt] $jobs
    ::epcorner::say "sensitivities $cell: [llength $jobs] sessions of [dict size [dict get $variants arcs]] arcs queued"
    return $jobs
}

# Take a cell's slopes when its last sensitivity session ends, and the sessions of the
# stages that follow it
# When the slopes on the slope grid are in, the points between them where a slope must
# be measured get sessions of their own; the cell's rows are written once those end too,
# to build/reports/SCOPE/sensitivities.CELL.csv. Each follower is called with the cell and
# its rows and returns {stage sessions}; their decks and the job list of each stage and
# cell are written before they join the queue.
proc ::epcorner::stages::Sensitivity {name status} {
    variable Run
    set cell [dict get $Run waiting $name]
    dict unset Run waiting $name
    set build [dict get $Run build]
    set scope [dict get $Run scope]
    set criteria [dict get $Run criteria]

    # Wait for the last session of the round that this one belongs to
    if {[dict exists $Run between $cell]} {
        dict set Run ended_between $cell $name $status
        if {[dict size [dict get $Run ended_between $cell]] < [llength [dict get $Run between $cell sessions]]} {return {}}
        return [Followers $cell]
    }
    dict set Run ended $cell $name $status
    set variants [dict get $Run variants $cell]
    if {[dict size [dict get $Run ended $cell]] < [llength [dict get $variants sessions]]} {return {}}

    # Keep an error for the end of the pool, so that running sessions are not left behind
    set jobs {}
    if {[catch {
        set slopes [Slopes $build $scope $cell $variants [dict get $Run ended $cell] $criteria]
        dict set Run slopes $cell $slopes
        set between [Between $build $scope $cell $variants [lindex $slopes 0] $criteria]
        if {[llength [dict get $between sessions]]} {
            dict set Run between $cell $between
            dict set Run ended_between $cell {}
            foreach session [dict get $between sessions] {dict set Run waiting [lindex $session 0] $cell}
            set jobs [Jobs [dict get $between sessions] $criteria]
            ::epcorner::pool::write_list [file join $build jobs $scope sensitivities_between.$cell.txt] $jobs
            ::epcorner::say "sensitivities $cell: [llength $jobs] sessions between slope-grid points queued"
        }
    } message]} {
        ::epcorner::say "  $cell: $message"
        dict set Run errors $cell $message
        return {}
    }
    if {[llength $jobs]} {return $jobs}
    return [Followers $cell]
}

# Write a cell's rows and queue the sessions of the stages that follow it
proc ::epcorner::stages::Followers {cell} {
    variable Run
    set build [dict get $Run build]
    set scope [dict get $Run scope]
    set criteria [dict get $Run criteria]
    set jobs {}
    if {[catch {
        lassign [dict get $Run slopes $cell] rows stage
        if {[dict exists $Run between $cell]} {
            lassign [BetweenRows $cell [dict get $Run between $cell] [dict get $Run ended_between $cell] $criteria] more between_stage
            lappend rows {*}$more
            dict set Run slopes $cell [list $rows $stage $between_stage]
        }
        set path [file join $build reports $scope sensitivities.$cell.csv]
        ::epcorner::sensitivity::write_csv $path $rows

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

# Return the measurements of one table point for a variant, each search started from
# the nominal answer there with the variant margin
proc ::epcorner::stages::Started {cell key point pairs plan results criteria} {
    set measurements {}
    foreach {id field} $pairs {
        set measurement [dict get $plan measurements $id]
        if {[dict get $measurement kind] eq "search"} {
            if {![dict exists $results $id] || [dict get $results $id status] ne "ok"} {
                ::epcorner::fail "$cell $key has no nominal answer at ($point) to start a variant's search from"
            }
            dict set measurement prediction [lindex [dict get $results $id values value] 0]
            dict set measurement margin [dict get $criteria margin_variant]
        }
        dict set measurements $id $measurement
    }
    return $measurements
}

# Return one variant session: a transistor alone shifted by shift sigmas of its own
# sigma, in mV. settings, when given, replace criteria of the session's deck.
proc ::epcorner::stages::VariantSession {build scope cell subckt transistor sigma shift name measurements {settings {}}} {
    set vector [::epcorner::variant::zero $subckt]
    dict set vector $transistor [expr {$shift * $sigma / 1000.0}]
    set session [list $name [file join $build runs $scope sensitivities $name] $cell $measurements \
        [::epcorner::variant::netlist $cell $vector]]
    if {[dict size $settings]} {lappend session $settings}
    return $session
}

# Plan the sessions that measure slopes between slope-grid points
# rows are the cell's rows on the slope grid. A transistor whose slope changes sign inside
# an interval, or falls inside the noise floor between neighbours outside theirs
# (slopes::at_points), is shifted by minus and plus the stage step of its sigma alone and measured at those
# points, each search from the nominal answer there. Returns {items LIST arcs transistor ->
# key -> "I.J" -> pairs, sigmas, sessions, plan}.
proc ::epcorner::stages::Between {build scope cell variants rows criteria} {
    set plan [dict get $variants plan]
    lassign [Files $build $scope $cell $criteria] - results
    set roled {}
    foreach row $rows {
        set reference [::epcorner::slopes::reference_point [dict get $plan tables [dict get $row arc]]]
        lappend roled [dict merge $row [dict create role [expr {[dict get $row point] eq $reference ? "reference" : "grid"}]]]
    }
    set items [::epcorner::corners::to_measure [dict get [::epcorner::corners::cell_slopes $build $scope $cell $roled $criteria] slopes]]
    set arcs {}
    set measurements {}
    foreach item $items {
        lassign $item key point transistor
        set pairs [dict get $plan entries $key $point]
        dict set arcs $transistor $key [string map {, .} $point] $pairs
        set before [expr {[dict exists $measurements $transistor] ? [dict get $measurements $transistor] : {}}]
        dict set measurements $transistor [dict merge $before [Started $cell $key $point $pairs $plan $results $criteria]]
    }
    set subckt [::epcorner::kit::subckt $cell]
    set step [dict get $variants step]
    set sessions {}
    dict for {transistor by_key} $arcs {
        foreach {sign factor} {minus -1 plus 1} {
            lappend sessions [VariantSession $build $scope $cell $subckt $transistor [dict get $variants sigmas $transistor] \
                [expr {$factor * $step}] $cell.$transistor.between.$sign [dict values [dict get $measurements $transistor]]]
        }
    }
    if {[llength $items]} {
        ::epcorner::say "sensitivities $cell: [llength $items] slopes to measure between slope-grid points, [dict size $arcs] transistors"
    }
    return [dict create items $items arcs $arcs sigmas [dict get $variants sigmas] step $step sessions $sessions plan $plan]
}

# Turn a cell's finished sessions between slope-grid points into table rows
# Returns {rows stage}; a failed measurement stops the stage.
proc ::epcorner::stages::BetweenRows {cell between status criteria} {
    set plan [dict get $between plan]
    lassign [Finished [dict get $between sessions] $status "sensitivities between $cell" \
        "$cell: %d sensitivity measurements between slope-grid points failed; no slope is written for them"] parsed stage
    set rows {}
    dict for {transistor by_key} [dict get $between arcs] {
        dict for {key points} $by_key {
            dict for {point pairs} $points {
                set values {}
                foreach sign {minus plus} {
                    set results [dict get $parsed $cell.$transistor.between.$sign results]
                    lappend values [expr {[::epcorner::tables::Entry $results [dict get $plan measurements] $pairs $criteria] * 1e9}]
                }
                lappend rows [::epcorner::sensitivity::row $cell $key $point $transistor [dict get $between sigmas $transistor] {*}$values \
                    [dict get $between step]]
            }
        }
    }
    return [list $rows $stage]
}

# Return the noise transistors of a cell from the spec, or none
proc ::epcorner::stages::NoiseTransistors {cells cell} {
    return [expr {[dict exists $cells noise_transistors $cell] ? [dict get $cells noise_transistors $cell] : {}}]
}

# Plan the sensitivity sessions of a cell from its plan and nominal results
# Every transistor in turn is shifted by minus and plus slope_step of its own sigma with the others at
# zero, and each of these variants measures every arc at every point of its slope grid:
# both ends and the middle of each axis, the middle being the arc's reference point. A
# search starts from the nominal answer at the same point. An arc whose nominal table
# failed has no answer to start from and is already left out, so it is not measured.
# keys, when given, keep only those arcs. Returns {arcs key -> point -> pairs, nominal
# key -> ns at the reference point, sigmas, step, sessions, plan, noise}. Each variant
# shifts by slope_step sigmas of the criteria, or by step sigmas where step is given, in
# sessions named apart when it differs. noise names the transistors that also run at
# noise_step_share of the maximum step, in sessions named CELL.TRANSISTOR.SIGN.fine,
# whose spread from the others is the noise of a slope.
proc ::epcorner::stages::Variants {build scope cell plan results criteria {keys {}} {transistors {}} {step {}} {noise {}}} {
    set suffix ""
    if {$step eq ""} {
        set step [dict get $criteria slope_step]
    } elseif {$step != [dict get $criteria slope_step]} {
        set suffix .x$step
    }
    set tables [::epcorner::tables::assemble $plan $results $criteria]
    set measurements {}
    set arcs {}
    set nominal {}
    dict for {key info} [dict get $plan tables] {
        if {[llength $keys] && $key ni $keys} continue
        if {[dict get $tables $key status] ne "ok"} continue
        lassign [split [::epcorner::slopes::reference_point $info] .] i j
        dict set nominal $key [expr {[::epcorner::tables::Entry $results [dict get $plan measurements] \
            [dict get $plan entries $key $i,$j] $criteria] * 1e9}]
        foreach point [::epcorner::slopes::grid_points $info] {
            lassign [split $point .] i j
            set pairs [dict get $plan entries $key $i,$j]
            dict set arcs $key $point $pairs
            set measurements [dict merge $measurements [Started $cell $key $i,$j $pairs $plan $results $criteria]]
        }
    }

    if {![dict size $arcs]} {::epcorner::fail "$cell: no arc has a nominal answer, so no sensitivity can be measured"}

    # Sigma of every transistor from the variation spec
    set subckt [::epcorner::kit::subckt $cell]
    set coefficients [::epcorner::variant::load [file join [::epcorner::cli::Folder] variation.tcl]]
    set sigmas [::epcorner::variant::sigmas $subckt $coefficients]
    # Keep the noise transistors beside any others asked for, so the noise is the same
    if {[llength $transistors]} {
        set sigmas [dict filter $sigmas script {name value} {expr {$name in $transistors || $name in $noise}}]
    }
    set sessions {}
    dict for {transistor sigma} $sigmas {
        foreach {sign factor} {minus -1 plus 1} {
            lappend sessions [VariantSession $build $scope $cell $subckt $transistor $sigma [expr {$factor * $step}] \
                $cell.$transistor.$sign$suffix [dict values $measurements]]
        }
    }

    # Run the noise transistors again at a finer maximum step
    set noisy {}
    set fine [dict create max_step [expr {[dict get $criteria noise_step_share] * [dict get $criteria max_step]}]]
    foreach transistor $noise {
        if {![dict exists $sigmas $transistor]} continue
        lappend noisy $transistor
        foreach {sign factor} {minus -1 plus 1} {
            lappend sessions [VariantSession $build $scope $cell $subckt $transistor [dict get $sigmas $transistor] \
                [expr {$factor * $step}] $cell.$transistor.$sign$suffix.fine [dict values $measurements] $fine]
        }
    }
    return [dict create arcs $arcs nominal $nominal sigmas $sigmas step $step suffix $suffix sessions $sessions plan $plan noise $noisy]
}

# Parse a stage's finished sessions and stop on a failed measurement
# what is the failure message, with %d for the count of failed measurements. Returns
# {parsed name -> log, stage summary}.
proc ::epcorner::stages::Finished {sessions status label what} {
    set parsed {}
    set failures {}
    foreach session $sessions {
        set name [lindex $session 0]
        dict set parsed $name [Parse $session [dict get $status $name]]
        dict for {id record} [dict get $parsed $name results] {
            if {[dict get $record status] ne "ok"} {lappend failures "$name $id: [dict get $record reason]"}
        }
    }
    set stage [Summary $label $sessions $parsed]
    if {[llength $failures]} {
        foreach failure $failures {::epcorner::say "  failed: $failure"}
        ::epcorner::fail [format $what [llength $failures]]
    }
    return [list $parsed $stage]
}

# Turn a cell's finished sensitivity sessions into table rows
# A failed measurement has no value, so the stage stops instead of writing a slope.
proc ::epcorner::stages::Slopes {build scope cell variants status criteria} {
    set plan [dict get $variants plan]
    lassign [Finished [dict get $variants sessions] $status "sensitivities $cell" \
        "$cell: %d sensitivity measurements failed; no slope is written for them"] parsed stage
    set rows {}
    set fine {}
    dict for {key points} [dict get $variants arcs] {
        dict for {point pairs} $points {
            dict for {transistor sigma} [dict get $variants sigmas] {
                foreach {fine_suffix list} {{} rows .fine fine} {
                    if {$fine_suffix ne "" && $transistor ni [dict get $variants noise]} continue
                    set values {}
                    foreach sign {minus plus} {
                        set results [dict get $parsed $cell.$transistor.$sign[dict get $variants suffix]$fine_suffix results]
                        lappend values [expr {[::epcorner::tables::Entry $results [dict get $plan measurements] $pairs $criteria] * 1e9}]
                    }
                    lappend $list [::epcorner::sensitivity::row $cell $key $point $transistor $sigma {*}$values [dict get $variants step]]
                }
            }
        }
    }
    ::epcorner::spit [file join $build reports $scope $cell.reference_values.tcl] \
        "# Nominal value of every arc of $cell at its reference point, in ns, written by epcorner\n[list set nominal [dict get $variants nominal]]\n"

    # Keep the noise of the slopes, for this stage and the ones after it
    set coarse [lmap row $rows {expr {[dict get $row transistor] in [dict get $variants noise] ? $row : [continue]}}]
    set noise [::epcorner::slopes::noise $coarse $fine $plan]
    ::epcorner::spit [file join $build reports $scope $cell.noise.tcl] \
        "# Noise of the slopes of $cell by class and slope-grid position, in ns, written by epcorner\n[list set noise $noise]\n"
    return [list $rows $stage]
}

# Run the sensitivity stage of cells from the plan and result files of their nominal stage
# keys and transistors, when given, keep only those arcs and transistors; otherwise each
# cell takes the scope's statistical set. Returns the table file's path.
proc ::epcorner::stages::sensitivities {build scope names cells criteria workers {keys {}} {transistors {}}} {
    set jobs {}
    set variants {}
    foreach cell $names {
        lassign [Files $build $scope $cell $criteria] plan results
        set cell_keys $keys
        if {![llength $cell_keys]} {
            set cell_keys [::epcorner::montecarlo::keys $cells $scope $cell [::epcorner::tables::assemble $plan $results $criteria]]
        }
        dict set variants $cell [Variants $build $scope $cell $plan $results $criteria $cell_keys $transistors {} \
            [NoiseTransistors $cells $cell]]
        set cell_jobs [Jobs [dict get $variants $cell sessions] $criteria]
        ::epcorner::pool::write_list [file join $build jobs $scope sensitivities.$cell.txt] $cell_jobs
        lappend jobs {*}$cell_jobs
    }
    set status [::epcorner::pool::run $jobs $workers]
    set rows {}
    set betweens {}
    set jobs {}
    foreach cell $names {
        set cell_rows [lindex [Slopes $build $scope $cell [dict get $variants $cell] $status $criteria] 0]
        lappend rows {*}$cell_rows

        # Measure the slopes that the slope grid leaves in doubt
        dict set betweens $cell [Between $build $scope $cell [dict get $variants $cell] $cell_rows $criteria]
        set cell_jobs [Jobs [dict get $betweens $cell sessions] $criteria]
        ::epcorner::pool::write_list [file join $build jobs $scope sensitivities_between.$cell.txt] $cell_jobs
        lappend jobs {*}$cell_jobs
    }
    if {[llength $jobs]} {
        set status [::epcorner::pool::run $jobs $workers]
        foreach cell $names {
            if {![llength [dict get $betweens $cell sessions]]} continue
            lappend rows {*}[lindex [BetweenRows $cell [dict get $betweens $cell] $status $criteria] 0]
        }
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
    dict set counts asserted [dict get $plan asserted_transients]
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
