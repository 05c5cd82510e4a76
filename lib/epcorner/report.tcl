# Short reports

namespace eval ::epcorner::report {}

# Return the line that heads every report: the command and the commit that made it
proc ::epcorner::report::heading {command} {
    set commit unknown
    catch {set commit [exec git -C $::epcorner::top rev-parse --short HEAD]}
    set dirty ""
    catch {if {[exec git -C $::epcorner::top status --porcelain -- lib spec templates] ne ""} {set dirty " with uncommitted changes"}}
    return "Made by `$command` at commit $commit$dirty."
}

# Write one Markdown table row, escaping the bars inside table keys
proc ::epcorner::report::row {cells} {
    return "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |"
}

# Put a heading line (from heading, taken when the run started) under a report's title
proc ::epcorner::report::headed {text made} {
    set lines [split $text \n]
    if {![string match "# *" [lindex $lines 0]]} {::epcorner::fail "report has no title line"}
    return [join [linsert $lines 2 $made ""] \n]
}

# Time sessions of repeated delay transients: seconds a transient and a session load
proc ::epcorner::report::cost_study {build} {
    lassign [::epcorner::cli::Load] criteria cells
    set cell [lindex [dict get $cells scopes ci] 0]
    set spec [dict get $cells cells $cell]
    set grids [::epcorner::plan::grids $criteria]
    set last [expr {[llength [dict get $grids slews]] - 1}]
    set seconds {}
    set heaviest [expr {[llength [dict get $grids loads]] - 1}]
    foreach {name i j count} [list one 0 0 1 small 0 0 11 large $last $heaviest 11] {
        set measurements {}
        for {set k 0} {$k < $count} {incr k} {
            set slew [lindex [dict get $grids slews] $i]
            set load [lindex [dict get $grids loads] $j]
            lappend measurements [::epcorner::plan::DelayClockAt $spec $criteria $grids Q $slew $load repeat.$k]
        }
        set parsed [::epcorner::stages::Sessions [list [list cost.$name [file join $build runs cost.$name] $cell $measurements]] $criteria 1]
        dict for {id record} [dict get $parsed cost.$name results] {
            if {[dict get $record status] ne "ok"} {::epcorner::fail "cost study: $id: [dict get $record reason]"}
        }
        dict set seconds $name [dict get $parsed cost.$name seconds]
    }
    set small [expr {([dict get $seconds small] - [dict get $seconds one]) / 10.0}]
    set large [expr {([dict get $seconds large] - [dict get $seconds one]) / 10.0}]
    set load [expr {[dict get $seconds one] - $small}]
    set result [dict create small $small large $large load $load \
        small_slew [lindex [dict get $grids slews] 0] large_slew [lindex [dict get $grids slews] end] \
        small_load [lindex [dict get $grids loads] 0] large_load [lindex [dict get $grids loads] end]]
    ::epcorner::spit [file join $build reports cost_study.tcl] "[list set study $result]\n"
    ::epcorner::say [format "cost study: %.3f s a transient at the smallest slew and load, %.3f s at the largest, %.3f s a session load" $small $large $load]
    return $result
}

# Write reports/cost.md from a ci run, an optional full run and the cost study
# Cells of the full run that the ci run also built are taken from the ci run.
proc ::epcorner::report::cost {build scope minutes cores {full_build {}} {estimate {}} {ci_commit {}} {before {}} {sample_build {}} {sample_commit {}}} {
    lassign [::epcorner::cli::Load] criteria
    set corner [dict get $criteria corner]
    set study [::epcorner::read_variable [file join $build reports cost_study.tcl] study]
    set sources [list $build $scope]
    if {$full_build ne ""} {lappend sources $full_build full}
    set command "bin/epcorner report --scope $scope --minutes $minutes --estimate $estimate --ci-commit $ci_commit[expr {$full_build ne "" ? " --full-build $full_build" : ""}][expr {$before ne "" ? " --before $before" : ""}][expr {$sample_build ne "" ? " --sample-build $sample_build --sample-commit $sample_commit" : ""}]"
    set out [list "# Cost" "" [heading $command] \
        "The figures come from the $scope build in `$build`[expr {$full_build ne "" ? ", the full build in `$full_build`" : ""}] and from `bin/epcorner cost-study`, on a machine with $cores cores. They are benchmark figures, not timed tests." ""]
    lappend out "## One transient" "" "| figure | seconds |" "|---|---|"
    lappend out [format "| a delay transient at slew %s ns and load %s pF | %.3f |" [dict get $study small_slew] [dict get $study small_load] [dict get $study small]]
    lappend out [format "| a delay transient at slew %s ns and load %s pF | %.3f |" [dict get $study large_slew] [dict get $study large_load] [dict get $study large]]
    lappend out [format "| a session load (models, netlist, first operating point) | %.3f |" [dict get $study load]] ""
    lappend out "The plan's cost table assumed about 0.08 s a transient with a 50 ps step and reltol 1e-4. These transients use reltol [dict get $criteria reltol] and trtol [dict get $criteria trtol] from \`spec/criteria.tcl\` and windows that let every output settle, so the sample sizes of later stages must be sized from the figures here, not from the plan's." ""

    # Tabulate the stages of each build
    foreach {folder name} $sources {
        set stage_list [::epcorner::read_variable [file join $folder reports $name stages.tcl] stages]
        if {$name eq $scope} {set stages $stage_list}
        lappend out "## Stages of the $name build" "" \
            "Each stage runs its sessions side by side, one worker a core. A cell's sensitivity sessions start as soon as its own nominal session ends, while the other cells' nominal sessions may still run. [expr {$name eq $scope ? "A cell's corner sessions (one for each corner) and its Monte Carlo samples (one session a sample) start as soon as its own sensitivities end, the corners first, in the same pool." : "A cell's corner sessions start as soon as its own sensitivities end, in the same pool. A Monte Carlo stage whose label names cells ran on its own, later, from the files of the earlier stages, for those cells alone."}] The wall time is from the first start to the last end of the stage's sessions." "" \
            "| stage | sessions | transients | searches | transients a search | wall time (s) | estimated on 2 cores (s) |" "|---|---|---|---|---|---|---|"
        foreach stage $stage_list {
            set searches [dict get $stage searches]
            set average -
            if {$searches} {set average [format %.2f [expr {double([dict get $stage searched]) / $searches}]]}
            lappend out [row [list [dict get $stage stage] [dict get $stage sessions] [dict get $stage transients] $searches \
                $average [format %.0f [dict get $stage seconds]] [format %.0f [dict get $stage estimate]]]]
        }
        lappend out ""
    }
    if {$full_build ne ""} {lappend out {*}[SlopeGridCost $stages [::epcorner::read_variable [file join $full_build reports full stages.tcl] stages]]}
    if {$before ne ""} {
        set counts [dict get [::epcorner::read_variable [file join $build reports $scope cost.tcl] cost] sg13g2_dfrbp_1]
        lappend out {*}[Before $before $stages $counts]
        lappend out {*}[SearchCost $build $scope sg13g2_dfrbp_1 $criteria]
    }

    # Gather the cells of each build, the ci build first
    set done {}
    set summary {}
    foreach {folder name} $sources {
        set cost [::epcorner::read_variable [file join $folder reports $name cost.tcl] cost]
        dict for {cell counts} $cost {
            if {$cell in $done} continue
            lappend done $cell
            set seconds [dict get $counts seconds]
            lappend out {*}[CellCost $folder $name $cell $counts $seconds]
            set searches [dict get $counts search_count]
            lappend summary [list $cell $name [dict get $counts search_count] \
                [format %.1f [expr {double([dict get $counts search]) / $searches}]] \
                [expr {[dict get $counts delay] + [dict get $counts search] + [dict get $counts cap] + [dict get $counts asserted]}] \
                [format %.0f $seconds]]
        }
    }
    if {$sample_build ne ""} {lappend out {*}[SampleCost $sample_build $sample_commit $criteria]}
    foreach {folder name} $sources {
        lappend out {*}[SigmaCost $folder $name $criteria]
    }
    lappend out "## Every cell" "" "| cell | build | searches | transients a search | transients | session (s) |" "|---|---|---|---|---|---|"
    foreach row $summary {lappend out [row $row]}
    if {$full_build eq ""} {
        lappend out "" "This report holds the $scope build alone. The other cells of the full scope were last built by the main job with an earlier search, and their costs stand in the history of this file."
    }
    lappend out "" "The sessions of a stage run side by side with one worker a core, so the nominal stage takes about as long as its longest session on a machine with a core for each cell." ""
    if {$minutes ne ""} {
        set run [expr {$ci_commit ne "" ? " in a clean clone at commit $ci_commit" : ""}]
        lappend out "## CI" "" [format "`tests/run` took %s minutes%s on this machine with %d cores. Its longest chain is the ci build: the nominal session of sg13g2_dfrbp_1, then the sessions of its sensitivity stage, which start when that session ends, and those between its slope-grid points, then its two corner sessions and its Monte Carlo samples in one pool, the corners first and the samples on the other cores (the stage table above gives all four), and the corner check, which runs both corners again at two points of every table. After the build the hand checks of a corner and of a sample, the sample order check and the timed paths at the corners run among the own checks. The unit tests run beside the build, and after it the own checks run side by side beside the sign-off." $minutes $run $cores]
        if {$estimate ne ""} {
            lappend out "" "On 2 cores the build's two nominal sessions still run side by side, and the rest is taken one step after another: the estimate that \`tests/run\` prints adds every stage's own 2-core estimate, from its sessions' measured times, with the sign-off and the unit tests as measured here, and comes to about $estimate minutes."
        }
        lappend out ""
    }
    set path [file join $::epcorner::top reports cost.md]
    ::epcorner::spit $path [join $out \n]
    ::epcorner::say "report: wrote $path"
}

# Return the section on the sensitivity stage on the slope grid: measured in the ci build,
# estimated for the full one from its stage at the reference points
# The full estimate takes the full build's sensitivity transients nine times, for the nine
# points of the slope grid, and adds the share that the ci build spent between slope-grid
# points.
proc ::epcorner::report::SlopeGridCost {ci_stages full_stages} {
    set grid 0
    set between 0
    foreach stage $ci_stages {
        if {[string match "sensitivities between *" [dict get $stage stage]]} {
            incr between [dict get $stage transients]
        } elseif {[string match "sensitivities *" [dict get $stage stage]]} {
            incr grid [dict get $stage transients]
        }
    }
    if {!$grid} {::epcorner::fail "cost: the ci build has no sensitivity stage"}
    set reference 0
    foreach stage $full_stages {
        if {[string match "sensitivities *" [dict get $stage stage]] && ![string match "sensitivities between *" [dict get $stage stage]]} {
            incr reference [dict get $stage transients]
        }
    }
    if {!$reference} {::epcorner::fail "cost: the full build has no sensitivity stage"}
    set share [expr {double($between) / $grid}]
    set estimate [expr {round($reference * 9 * (1 + $share))}]
    return [list "## Sensitivity stage on the slope grid" "" \
        "The ci build measures the slopes of its statistical set at the nine points of each table's slope grid ($grid transients, with the noise transistors at the finer step) and $between transients more between slope-grid points, a share of [format %.2f $share]. The full build's stage above measured every table at its reference point alone ($reference transients). On the slope grid it would take about nine times that and the same share more, about $estimate transients; this is an estimate from the two builds, not a run." ""]
}

# Write the Monte Carlo section of the main job from a run of its first samples
# The run's sessions are scaled to the spec's sample count, each cell's sessions at the
# mean time of its own, and laid out on 8 and on 2 cores as the pool starts them.
proc ::epcorner::report::SampleCost {build commit criteria} {
    set stages [::epcorner::read_variable [file join $build reports full stages.tcl] stages]
    set stage [lsearch -inline -index 1 $stages "montecarlo full"]
    if {$stage eq ""} {::epcorner::fail "$build holds no Monte Carlo stage of the full scope"}
    if {![dict exists $stage times]} {::epcorner::fail "$build: the Monte Carlo stage has no session times"}
    set count [dict get $criteria montecarlo_samples]
    set per_cell {}
    foreach item [dict get $stage times] {
        lassign $item name seconds
        if {![regexp {^(.+)\.sample_(\d+)$} $name -> cell index]} {::epcorner::fail "$build: '$name' is not a sample session"}
        set results [::epcorner::read_variable [file join $build results full montecarlo $cell sample_$index.tcl] results]
        dict lappend per_cell $cell [list $seconds [::epcorner::tables::transients $results]]
    }
    set out [list "## Monte Carlo stage of the main job" "" \
        "The main job's Monte Carlo stage has not been run with its $count samples. The figures below come from a run of its first samples of all six cells, \`bin/epcorner montecarlo --scope full --samples [expr {[dict get $stage sessions] / 6}]\` on the nominal and sensitivity files of the main job, in \`$build\` at commit $commit. Each cell's samples are scaled to $count at the mean of its own sessions." "" \
        "| stage | sessions | transients | searches | transients a search | wall time (s) | estimated on 2 cores (s) |" "|---|---|---|---|---|---|---|" \
        [row [list [dict get $stage stage] [dict get $stage sessions] [dict get $stage transients] [dict get $stage searches] \
            [format %.2f [expr {double([dict get $stage searched]) / [dict get $stage searches]}]] [format %.0f [dict get $stage seconds]] [format %.0f [dict get $stage estimate]]]] "" \
        "| cell | samples run | transients a sample | session (s) | transients at $count samples | core-hours at $count samples |" "|---|---|---|---|---|---|"]
    set times {}
    set all 0
    set core 0.0
    dict for {cell items} $per_cell {
        set n [llength $items]
        set seconds [expr {[tcl::mathop::+ {*}[lmap item $items {lindex $item 0}]] / double($n)}]
        set transients [expr {[tcl::mathop::+ {*}[lmap item $items {lindex $item 1}]] / double($n)}]
        lappend times {*}[lrepeat $count $seconds]
        set all [expr {$all + $transients * $count}]
        set core [expr {$core + $seconds * $count}]
        lappend out [row [list $cell $n [format %.0f $transients] [format %.0f $seconds] [format %.0f [expr {$transients * $count}]] [format %.2f [expr {$seconds * $count / 3600.0}]]]]
    }
    set eight [::epcorner::pool::estimate $times 8]
    set two [::epcorner::pool::estimate $times 2]
    lappend out "" [format "At %d samples the stage is about %.0f transients and %.1f core-hours: about %.1f hours on 8 cores and %.1f hours on 2, beside the corner sessions that share its pool." \
        $count $all [expr {$core / 3600.0}] [expr {$eight / 3600.0}] [expr {$two / 3600.0}]] "" \
        "With it the main job would take well over 2 hours on 8 cores: the stages of the full build above took their wall times one after another on the chain of sg13g2_sdfbbp_1, and the samples add the figure above. The lever is the job list: each sample is one self-contained line of \`build/jobs/full/montecarlo.CELL.txt\`, written as soon as that cell's sensitivities exist, so GNU parallel over several hosts or a Slurm array that depends on the cell's sensitivity array cuts the stage's wall time in proportion to the cores it gets. The sample count is the request's least and the sigma grid the plan's, so neither is cut here; the next release's grid study of the sigma tables may drop points that the unseen-point check shows are not needed." ""
    return $out
}

# Write the cost of the points that the sigma grids of a build's samples add
# The transients of every sample's searches are split into those at a point on an added
# row or column of a constraint or pulse-width table's sigma grid and the rest. A build
# without samples has no section.
proc ::epcorner::report::SigmaCost {build scope criteria} {
    set added [dict get $criteria sigma_constraint_slews]
    set cells [lmap path [glob -nocomplain -directory [file join $build plan $scope] *.montecarlo.tcl] {
        string range [file tail $path] 0 end-[string length .montecarlo.tcl]
    }]
    if {![llength $cells]} {return {}}
    set out [list "## Sigma grid points of the $scope build" "" \
        "Constraint and pulse-width tables add [join $added {, }] ns to both axes of their sigma grid (\`sigma_constraint_slews\`). The table splits each cell's sample transients into the searches at a point on an added row or column and the rest (delays, rule-S references and the other searches), over every sample of the build." "" \
        "| cell | samples | transients a sample | searches a sample at added points | their transients a sample | share |" "|---|---|---|---|---|---|"]
    foreach cell [lsort $cells] {
        set plan [::epcorner::read_variable [file join $build plan $scope $cell.montecarlo.tcl] plan]

        # Name the searches at the added points
        set ids {}
        dict for {key points} [dict get $plan order] {
            set info [dict get $plan tables $key]
            set positions {}
            foreach axis [list [dict get $info index1] [dict get $info index2]] {
                lappend positions [lmap value $added {lsearch -exact -real $axis $value}]
            }
            foreach point $points {
                lassign $point i j role
                if {$role ne "grid"} continue
                if {$i ni [lindex $positions 0] && ([llength [dict get $info index2]] == 0 || $j ni [lindex $positions 1])} continue
                foreach {id field} [dict get $plan entries $key $i,$j] {
                    if {[dict get $plan measurements $id kind] eq "search"} {dict set ids $id 1}
                }
            }
        }

        # Count their transients in every sample
        set files [glob -nocomplain -directory [file join $build results $scope montecarlo $cell] sample_*.tcl]
        if {![llength $files]} {::epcorner::fail "$build has a sample plan of $cell but no sample results"}
        set all 0
        set at 0
        set searches 0
        foreach path $files {
            set results [::epcorner::read_variable $path results]
            incr all [::epcorner::tables::transients $results]
            dict for {id -} $ids {
                if {![dict exists $results $id]} {::epcorner::fail "$path has no result of $id"}
                incr at [dict get $results $id transients]
                incr searches
            }
        }
        set n [llength $files]
        lappend out [row [list $cell $n [format %.0f [expr {double($all) / $n}]] [format %.1f [expr {double($searches) / $n}]] \
            [format %.0f [expr {double($at) / $n}]] [format "%.1f %%" [expr {100.0 * $at / $all}]]]]
    }
    return [concat $out [list ""]]
}

# Write the cost section of one cell's nominal stage
proc ::epcorner::report::CellCost {build scope cell counts seconds} {
    set searches [dict get $counts search_count]
    set search_transients [dict get $counts search]
    set delays [dict get $counts delay]
    set total [expr {$delays + $search_transients + [dict get $counts cap] + [dict get $counts asserted]}]
    set out {}
    lappend out "## Nominal stage of $cell" "" "From the $scope build." "" "| stage | measurements | transients |" "|---|---|---|"
    lappend out "| clear and preset asserted together | | [dict get $counts asserted] |"
    lappend out "| delay and slew tables | [dict get $counts delay_count] | $delays |"
    lappend out [format "| constraint and pulse-width searches | %d | %d (%.1f a search) |" $searches $search_transients [expr {double($search_transients) / $searches}]]
    lappend out "| capacitance | [dict get $counts cap_count] | [dict get $counts cap] |"
    lappend out "| all | | $total |" ""

    # Share the transients out over the written tables
    set plan [::epcorner::read_variable [file join $build plan $scope $cell.tcl] plan]
    lassign [TableCounts $plan] delay_tables constraint_tables
    lappend out "| tables | count | transients a table |" "|---|---|---|"
    lappend out [format "| delay and slew | %d | %.1f |" $delay_tables [expr {double($delays) / $delay_tables}]]
    lappend out [format "| constraint and pulse width | %d | %.1f |" $constraint_tables [expr {double($search_transients) / $constraint_tables}]] ""
    lappend out "One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count."
    lappend out ""
    set memory [dict get $counts memory]
    set current [lmap {which size} $memory {if {$which ne "current"} continue; set size}]
    set peak [lmap {which size} $memory {if {$which ne "maximum"} continue; set size}]
    lappend out [format "The session took %.0f s, %.3f s a transient. ngspice's own size was %s MB after the first 25 measurements and %s MB after the last, with a peak of %s MB." \
        $seconds [expr {double($seconds) / $total}] [lindex $current 0] [lindex $current end] [lindex $peak end]]
    lappend out [Growth [lindex $current 0] [lindex $current end] $total] ""
    return $out
}

# Count a plan's delay and slew tables and its constraint and pulse-width tables
proc ::epcorner::report::TableCounts {plan} {
    set delay 0
    set constraint 0
    dict for {key info} [dict get $plan tables] {
        if {[::epcorner::plan::is_delay [dict get $info arc type]]} {
            incr delay
        } else {
            incr constraint
        }
    }
    if {$delay == 0 || $constraint == 0} {::epcorner::fail "plan holds no delay or no constraint table"}
    return [list $delay $constraint]
}

# Say whether ngspice's size grew over a session, and by how much a transient
proc ::epcorner::report::Growth {first last transients} {
    foreach figure [list $first $last] {
        if {![::epcorner::is_number $figure]} {::epcorner::fail "memory figure missing or garbled: '$figure'"}
    }
    if {$transients <= 0} {::epcorner::fail "no transients to share the memory growth"}
    set growth [expr {$last - $first}]
    if {$growth <= 0} {
        return "It did not grow over the session: it stays flat."
    }
    return [format "It grew by %.1f MB, %.1f KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory." \
        $growth [expr {$growth * 1024 / $transients}]]
}

# Copy the short reports of a run into reports/; each already names the command and commit that made it
proc ::epcorner::report::publish {build scope} {
    set sample [lindex [dict get [lindex [::epcorner::cli::Load] 1] samples $scope sensitivities] 0]
    set sources [list \
        [file join $build reports step_study.md] "bin/epcorner step-study" step_study.md \
        [file join $build reports $scope grid_study.md] "bin/epcorner grid-study --scope $scope" grid_study.md \
        [file join $build reports $scope constraints.md] "bin/epcorner check-constraints --scope $scope" constraints.md \
        [file join $build reports $scope paths.tt.md] "bin/epcorner paths --scope $scope" paths.tt.md \
        [file join $build reports $scope paths.gated.tt.md] "bin/epcorner paths --scope $scope --design gated" paths.gated.tt.md \
        [file join $build reports $scope paths.stat3_slow.md] "bin/epcorner paths --scope $scope --corner stat3_slow" paths.stat3_slow.md \
        [file join $build reports $scope paths.stat3_fast.md] "bin/epcorner paths --scope $scope --corner stat3_fast" paths.stat3_fast.md \
        [file join $build reports $scope corners.md] "bin/epcorner run --scope $scope" corners.md \
        [file join $build reports $scope corner_check.md] "bin/epcorner corner-check --scope $scope" corner_check.md \
        [file join $build reports $scope corner_hand.md] "bin/epcorner corner-hand --scope $scope" corner_hand.md \
        [file join $build reports $scope side_states.md] "bin/epcorner run --scope $scope" side_states.md \
        [file join $build reports $scope side_check.md] "bin/epcorner side-check --scope $scope" side_check.md \
        [file join $build reports $scope sensitivities.$sample.md] "bin/epcorner run --scope $scope" sensitivities.md \
        [file join $build reports $scope slope_check.md] "bin/epcorner slope-check --scope $scope" slope_check.md \
        [file join $build reports $scope search_check.md] "bin/epcorner search-check --scope $scope" search_check.md \
        [file join $build reports $scope noise_study.md] "bin/epcorner noise-study --scope $scope" noise_study.md \
        [file join $build reports variation.md] "bin/epcorner variation" variation.md \
        [file join $build reports device_check.md] "bin/epcorner device-check" device_check.md \
        [file join $build reports zero_shift.md] "bin/epcorner zero-check" zero_shift.md \
        [file join $build reports $scope cap_check.md] "bin/epcorner cap-check" cap_check.md \
        [file join $build reports $scope montecarlo.md] "bin/epcorner run --scope $scope" montecarlo.md \
        [file join $build reports $scope montecarlo_hand.md] "bin/epcorner montecarlo-hand --scope $scope" montecarlo_hand.md \
        [file join $build reports $scope montecarlo_order.md] "bin/epcorner montecarlo-order --scope $scope" montecarlo_order.md \
        [file join $build reports $scope lvf.md] "bin/epcorner lvf-check --scope $scope" lvf.md]
    foreach {path command name} $sources {
        if {![file exists $path]} {::epcorner::fail "report missing: $path (run `$command` first)"}
        set text [::epcorner::slurp $path]
        if {![regexp -line {^Made by `[^`]+` at commit \S+} $text]} {
            ::epcorner::fail "report names no run: $path (run `$command` again)"
        }
        set target [file join $::epcorner::top reports $name]
        ::epcorner::spit $target $text
        ::epcorner::say "report: wrote $target"
    }

    # Copy the Monte Carlo histograms beside their report
    set pictures [glob -nocomplain -directory [file join [::epcorner::montecarlo::folder $build $scope] pictures] *.png]
    if {![llength $pictures]} {::epcorner::fail "no Monte Carlo histogram in [::epcorner::montecarlo::folder $build $scope]/pictures (run `bin/epcorner run --scope $scope` first)"}
    set target [file join $::epcorner::top reports montecarlo]
    file delete -force $target
    file mkdir $target
    foreach picture $pictures {
        file copy $picture $target
        ::epcorner::say "report: wrote [file join $target [file tail $picture]]"
    }
}

# Compare the stages of sg13g2_dfrbp_1 before and after the new search
# path holds the earlier figures with the run that made each.
proc ::epcorner::report::Before {path stages counts} {
    set before [::epcorner::read_variable $path before]
    set out [list "## Before and after the new search" "" \
        "The earlier figures come from the runs that the table names. The later ones are the stages above." "" \
        "| stage | search | transients | transients a search | wall time (s) | from |" "|---|---|---|---|---|---|"]
    foreach name {nominal sensitivities} label {"nominal session of sg13g2_dfrbp_1" "sensitivities of sg13g2_dfrbp_1"} {
        if {![dict exists $before $name]} {::epcorner::fail "$path has no $name figures"}
        dict with before $name {
            lappend out [row [list $label earlier $transients [format %.2f $per_search] [format %.0f $seconds] $source]]
        }
    }
    set transients [expr {[dict get $counts delay] + [dict get $counts search] + [dict get $counts cap] + [dict get $counts asserted]}]
    lappend out [row [list "nominal session of sg13g2_dfrbp_1" new $transients \
        [format %.2f [expr {double([dict get $counts search]) / [dict get $counts search_count]}]] \
        [format %.0f [dict get $counts seconds]] "the ci build above"]]
    foreach stage $stages {
        if {[dict get $stage stage] eq "sensitivities sg13g2_dfrbp_1"} {
            set searches [dict get $stage searches]
            lappend out [row [list "sensitivities of sg13g2_dfrbp_1" new [dict get $stage transients] \
                [format %.2f [expr {double([dict get $stage searched]) / $searches}]] [format %.0f [dict get $stage seconds]] "the stages above"]]
        }
    }
    lappend out ""
    return $out
}

# Tabulate the transients a search of each constraint table of a cell's nominal session
proc ::epcorner::report::SearchCost {build scope cell criteria} {
    lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
    set out [list "## Searches of the nominal session of $cell" "" \
        "Transients a search of each constraint table, with the closing steps and doublings a search. A search under rule K, or a pulse width whose too narrow pulse leaves the output still, has no measure on its failing side, so it closes by bisection." "" \
        "| table | rule | searches | transients a search | closing steps a search | doublings a search |" "|---|---|---|---|---|---|"]
    dict for {key info} [dict get $plan tables] {
        set searches 0
        set sums {transients 0 iterations 0 widenings 0}
        dict for {point pairs} [dict get $plan entries $key] {
            foreach {id field} $pairs {
                set record [dict get $results $id]
                if {![string match search.* $id]} continue
                incr searches
                foreach name {transients iterations widenings} {
                    if {[dict exists $record $name]} {dict incr sums $name [dict get $record $name]}
                }
            }
        }
        if {!$searches} continue
        set rule [::epcorner::plan::rule [dict get $info arc] [dict get $info table]]
        lappend out [row [list $key $rule $searches {*}[lmap name {transients iterations widenings} {
            format %.2f [expr {double([dict get $sums $name]) / $searches}]
        }]]]
    }
    lappend out ""
    return $out
}

# Write the sigma of every transistor of the requested cells
proc ::epcorner::report::variation {build path coefficients totals cells} {
    set made [heading "bin/epcorner variation"]
    set out [list "# Threshold mismatch of every transistor" "" \
        "Each transistor's sigma is the root-sum-square of its class's three components divided by the square root of W times L in um squared. The components come from \`spec/variation.tcl\`, and the kit's totals from its mismatch model." "" \
        "| class | dopants (mV um) | line-edge roughness (mV um) | oxide thickness (mV um) | root-sum-square (mV um) | kit total (mV um) | difference (%) |" \
        "|---|---|---|---|---|---|---|"]
    dict for {class values} $coefficients {
        set total [::epcorner::variant::rss [dict values $values]]
        set kit [dict get $totals $class]
        lappend out [row [list $class {*}[lmap name {rdd ler otv} {format %.3f [dict get $values $name]}] \
            [format %.4f $total] [format %.4f $kit] [format %+.3f [expr {100.0 * ($total - $kit) / $kit}]]]]
    }
    lappend out ""
    foreach cell $cells {
        set subckt [::epcorner::kit::subckt $cell]
        set sigmas [::epcorner::variant::sigmas $subckt $coefficients]
        lappend out "## $cell" "" "| transistor | class | W (um) | L (um) | sigma (mV) |" "|---|---|---|---|---|"
        foreach device [::epcorner::variant::devices $subckt] {
            set name [dict get $device name]
            lappend out [row [list $name [dict get $device class] [format %.3f [dict get $device w]] \
                [format %.3f [dict get $device l]] [format %.3f [dict get $sigmas $name]]]]
        }
        lappend out ""
    }
    set report [headed [join $out \n] $made]
    ::epcorner::spit $path $report
    ::epcorner::say "variation: wrote $path"
    return $report
}

# Write how often each side state gives a table's greatest value
# Only tables with more than one legal state are listed; the values come from the plan
# and nominal results of each cell.
proc ::epcorner::report::side_states {build scope cells criteria made} {
    set out [list "# Side states" "" \
        "Every delay, slew, constraint and pulse-width table with more than one legal side state is simulated or searched in every state at every point of its grid, and each entry keeps the greatest value. The table gives how often each state is the greatest, ties going to the first state listed, and how far apart the states lie, as the largest spread between the greatest and the least state at one point. A point where any state failed is counted apart." "" \
        "| cell | table | points where each state is the greatest | largest spread between states (ps) | at point |" "|---|---|---|---|---|"]
    set count 0
    foreach cell $cells {
        set path [file join $build plan $scope $cell.tcl]
        if {![file exists $path]} {::epcorner::fail "no plan for $cell: $path"}
        lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
        dict for {key info} [dict get $plan tables] {
            set states [dict get $info state]
            if {[llength $states] < 2} continue
            lappend out [row [list $cell $key {*}[StateRow $cell $key $states [dict get $plan entries $key] \
                $results [dict get $plan measurements] $criteria]]]
            incr count
        }
    }
    lappend out "" "$count tables have more than one legal state."
    set text [headed [join $out \n] $made]
    ::epcorner::spit [file join $build reports $scope side_states.md] "$text\n"
    return $text
}

# Return the counts, the largest spread and its point for one table of the side-state report
# Each entry holds one {id field} pair a state, in the order of states. A point where a
# state failed has no greatest, so it is counted apart.
proc ::epcorner::report::StateRow {cell key states entries results measurements criteria} {
    set wins {}
    foreach state $states {dict set wins $state 0}
    set failed 0
    set spread {}
    set at {}
    dict for {point pairs} $entries {
        if {[llength $pairs] != 2 * [llength $states]} {
            ::epcorner::fail "$cell $key at point $point: garbled entry for [llength $states] states: $pairs"
        }

        # Take each state's value
        set values {}
        foreach state $states {id field} $pairs {
            if {[catch {::epcorner::tables::Field $results $measurements $id $field $criteria} value]} {
                set values {}
                break
            }
            lappend values [list $state $value]
        }
        if {![llength $values]} {
            incr failed
            continue
        }

        # Count the greatest and keep the widest spread
        dict incr wins [lindex [::epcorner::tables::pick_worst $values] 0]
        set numbers [lmap pair $values {lindex $pair 1}]
        set width [expr {[tcl::mathfunc::max {*}$numbers] - [tcl::mathfunc::min {*}$numbers]}]
        if {$spread eq "" || $width > $spread} {
            set spread $width
            set at "([join [split $point ,] {, }])"
        }
    }
    set counts [join [lmap {state number} $wins {format "%s %d" $state $number}] {, }]
    if {$failed} {append counts ", $failed [expr {$failed == 1 ? "point" : "points"}] failed"}
    if {$spread eq ""} {return [list $counts - -]}
    return [list $counts [format %.2f [expr {$spread * 1e12}]] $at]
}
