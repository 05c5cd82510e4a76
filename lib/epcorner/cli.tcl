# Commands of bin/epcorner

namespace eval ::epcorner::cli {
    variable usage {usage: epcorner run [--scope full|ci] [--workers N] [--from simulate|write] [--build DIR] [--spec DIR]
       epcorner deck CELL [--variant FILE] [--build DIR] [--spec DIR]
       epcorner variation [--build DIR] [--spec DIR]
       epcorner device-check [--build DIR] [--spec DIR]
       epcorner zero-check [--workers N] [--build DIR] [--spec DIR]
       epcorner check-constraints [--scope ci] [--workers N] [--build DIR] [--spec DIR]
       epcorner side-check [--scope ci] [--library FILE] [--workers N] [--build DIR] [--spec DIR]
       epcorner assemble [--scope full] [--committed DIR] [--publish 0|1] [--build DIR] [--spec DIR]
       epcorner step-study [--workers N] [--build DIR] [--spec DIR]
       epcorner sensitivities [--scope ci] [--workers N] [--build DIR] [--spec DIR]
       epcorner corners [--scope ci] [--workers N] [--arcs LIST] [--points LIST] [--from simulate|write] [--build DIR] [--spec DIR]
       epcorner corner-check [--scope ci] [--workers N] [--build DIR] [--spec DIR]
       epcorner corner-hand [--scope ci] [--build DIR] [--spec DIR]
       epcorner montecarlo [--scope ci] [--workers N] [--samples N] [--from simulate|statistics] [--build DIR] [--spec DIR]
       epcorner montecarlo-hand [--scope ci] [--build DIR] [--spec DIR]
       epcorner lvf-check [--scope ci] [--build DIR] [--spec DIR]
       epcorner montecarlo-order [--scope ci] [--build DIR] [--spec DIR]
       epcorner jobs [--scope ci] [--build DIR] [--spec DIR]
       epcorner slope-check [--scope ci] [--workers N] [--build DIR] [--spec DIR]
       epcorner noise-study [--scope ci] [--compare STEP] [--workers N] [--build DIR] [--spec DIR]
       epcorner search-check [--scope ci] [--workers N] [--build DIR] [--spec DIR]
       epcorner paths [--scope ci] [--design shift|gated|scan] [--corner tt|stat3_slow|stat3_fast] [--build DIR]
       epcorner reference [--scope full|ci] [--build DIR] [--out DIR]
       epcorner pin-caps [--library FILE] [--out FILE]
       epcorner cap-check [--workers N] [--build DIR] [--spec DIR]
       epcorner gate-holds [--scope ci] [--workers N] [--build DIR]}
    variable spec_folder {}
}

# Choose the folder the spec files are read from
proc ::epcorner::cli::SpecFolder {folder} {
    variable spec_folder
    set spec_folder $folder
}

# Parse --key value options against their defaults
proc ::epcorner::cli::Options {arguments defaults} {
    set options $defaults
    set rest {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {![dict exists $defaults $key] || ![llength $arguments]} {
                ::epcorner::fail "unknown or incomplete option $word"
            }
            set arguments [lassign $arguments value]
            dict set options $key $value
        } else {
            lappend rest $word
        }
    }
    return [list $options $rest]
}

# Return the folder the spec files are read from
proc ::epcorner::cli::Folder {} {
    variable spec_folder
    return [expr {$spec_folder eq "" ? [file join $::epcorner::top spec] : $spec_folder}]
}

# Load the spec files and confirm the requested cells in the kit
proc ::epcorner::cli::Load {} {
    set folder [Folder]
    set criteria [::epcorner::spec::criteria [file join $folder criteria.tcl]]
    set cells [::epcorner::spec::cells [file join $folder cells.tcl]]
    ::epcorner::kit::confirm [dict get $cells requested]
    return [list $criteria $cells]
}

# Run the main job for one scope
# The full scope is published: its library is copied into liberty/full and signed off there.
proc ::epcorner::cli::run {arguments} {
    lassign [Options $arguments {scope full workers 0 build build spec spec publish auto from simulate}] options
    dict with options {}
    if {$from ni {simulate write corners}} {::epcorner::fail "--from takes simulate, write or corners, not $from"}
    # Refuse to publish from a build that signoff does not read
    # The sign-off configurations name the libraries under build/ of the checkout.
    if {$publish eq "auto"} {set publish [expr {$scope eq "full"}]}
    if {$publish && [file normalize $build] ne [file normalize [file join $::epcorner::top build]]} {
        ::epcorner::fail "--publish 1 signs off build/ of the checkout, which signoff reads, not $build: link build to it or run with --publish 0"
    }
    SpecFolder $spec
    lassign [Load] criteria cells
    if {![dict exists $cells scopes $scope]} {::epcorner::fail "no scope $scope in spec/cells.tcl"}
    set names [dict get $cells scopes $scope]
    # Name the run before it starts, so the report names the commit that made the library
    set made [::epcorner::report::heading "bin/epcorner run --scope $scope[expr {$from ne "simulate" ? " --from $from" : ""}]"]
    ::epcorner::say "epcorner run: scope $scope, cells [join $names {, }]"

    # Simulate, or write again from the plan and result files of an earlier run
    # A cell's corners and Monte Carlo samples join the pool as soon as its own
    # sensitivities exist.
    set corner_cells [::epcorner::spec::sample $cells $scope corners]
    set sample_cells [::epcorner::spec::sample $cells $scope montecarlo]
    if {$from eq "simulate"} {
        file delete -force [::epcorner::lvf::folder $build $scope]
        set followers [Followers $build $scope $cells $criteria $corner_cells $sample_cells]
        set result [::epcorner::stages::nominal $build $scope $names $cells $criteria $workers $followers]
    } else {
        set sigma [expr {[llength $sample_cells] ? [::epcorner::lvf::load $build $scope] : {}}]
        set result [::epcorner::stages::write $build $scope $names $cells $criteria {} $sigma]
    }
    ::epcorner::say "epcorner run: wrote [dict get $result library]"
    ::epcorner::report::side_states $build $scope $names $criteria $made
    if {$from eq "simulate" && [llength [::epcorner::spec::sample $cells $scope sensitivities]]} {
        ::epcorner::slopes::report $build $scope $made
    }

    # Run the statistical stages again from the files of the earlier ones
    if {$from eq "corners"} {Statistical $build $scope $cells $criteria $workers $corner_cells $sample_cells}

    # Check and write the statistical corners and the Monte Carlo statistics
    if {$from in {simulate corners} && ([llength $corner_cells] || [llength $sample_cells])} {
        lassign [::epcorner::slopes::load_grid $build $scope $cells] grid_rows
        set rows [::epcorner::sensitivity::reference_rows $grid_rows]
        if {[llength $corner_cells]} {
            set plans [dict map {cell prepared} $::epcorner::corners::followed {dict get $prepared plans}]
            set parsed [::epcorner::stages::Followed $build $scope "corners $scope" $::epcorner::corners::followed]
            set corners [::epcorner::corners::collect $build $scope $corner_cells $cells $criteria $grid_rows $plans $parsed]
            ::epcorner::corners::finish $build $scope $corners $criteria $made
            dict set result corners $corners
        }
        if {[llength $sample_cells]} {
            set parsed [::epcorner::stages::Followed $build $scope "montecarlo $scope" $::epcorner::montecarlo::followed]
            set samples [::epcorner::montecarlo::collect_all $build $scope $sample_cells $rows $parsed $criteria]
            ::epcorner::montecarlo::finish $build $scope $samples $rows $criteria $made
            dict set result montecarlo $samples
            dict set result lvf [::epcorner::lvf::stage $build $scope $cells $criteria]
        }
        if {[llength $corner_cells]} {
            dict set result corner_check [::epcorner::corners::standin $build $scope $corner_cells $cells $criteria $workers]
        }
    }
    if {$publish && $scope eq "full"} {
        Checks $build $workers $names $cells $criteria
    }
    if {$publish} {Publish $build $scope $criteria $made}
    if {$publish && $scope eq "full"} {
        FullReports $build
    }
    return $result
}

# Return the stages that follow a cell's sensitivities, corners first, with their records cleared
proc ::epcorner::cli::Followers {build scope cells criteria corner_cells sample_cells} {
    set ::epcorner::corners::followed {}
    set ::epcorner::montecarlo::followed {}
    return [list [list ::epcorner::corners::Follow $build $scope $criteria $corner_cells] \
        [list ::epcorner::montecarlo::Follow $build $scope $cells $criteria $sample_cells]]
}

# Run the corners and the Monte Carlo samples of a scope in one pool from the files of
# its nominal and sensitivity stages, through the same followers as a whole run
proc ::epcorner::cli::Statistical {build scope cells criteria workers corner_cells sample_cells} {
    lassign [::epcorner::slopes::load_grid $build $scope $cells] rows
    set followers [Followers $build $scope $cells $criteria $corner_cells $sample_cells]
    set sessions {}
    foreach cell [lsort -unique [concat $corner_cells $sample_cells]] {
        foreach follower $followers {
            lassign [{*}$follower $cell $rows] stage cell_sessions
            if {![llength $cell_sessions]} continue
            ::epcorner::stages::List $build $scope $stage $cell $cell_sessions
            lappend sessions {*}$cell_sessions
        }
    }
    ::epcorner::pool::run [::epcorner::stages::Jobs $sessions $criteria] $workers
}

# Check the full library before anything is published
# Every constraint table is searched again at unseen slews, and every delay and slew
# table with more than one legal side state is run again in each state at large slews; a
# table that misses is left out of the library and must stand on signoff/pending. Then
# the capacitance check runs and the scan register is timed behind its clock gate, and a
# miss in either stops the main job, so no library and no report is committed as a pass.
# The capacitance rows of signoff/pending stand in only after both have passed.
proc ::epcorner::cli::Checks {build workers names cells criteria} {
    set check [::epcorner::checks::constraints $build full $workers]
    set misses [::epcorner::checks::misses [dict get $check rows]]

    # Run every side state of the delay and slew tables again at large slews
    set library [file join $build liberty full [dict get $criteria corner].lib]
    set sides [::epcorner::sidecheck::check $build full $workers $library \
        [::epcorner::report::heading "bin/epcorner side-check --scope full"]]
    lappend misses {*}[dict get $sides misses]
    set left_out {}
    set sample_cells [::epcorner::spec::sample $cells full montecarlo]
    set sigma [expr {[llength $sample_cells] ? [::epcorner::lvf::load $build full] : {}}]
    if {[llength $misses]} {
        ::epcorner::say "epcorner run: leaving out [llength $misses] tables that miss at unseen slews or in a side state"
        set written [::epcorner::stages::write $build full $names $cells $criteria $misses $sigma]
        set left_out [lmap item [dict get $written left_out] {lrange $item 0 1}]
        foreach name {constraints.md side_check.md} count [list [expr {[llength $misses] - [llength [dict get $sides misses]]}] [llength [dict get $sides misses]]] {
            if {!$count} continue
            set path [file join $build reports full $name]
            ::epcorner::spit $path "[string trimright [::epcorner::slurp $path]]\n\nThe $count tables that miss are left out of the written library and stand on \`signoff/pending\`.\n"
        }
    }
    ::epcorner::say "epcorner run: checking the clock pin capacitance"
    ::epcorner::capcheck::command [list --build $build --workers $workers]
    ::epcorner::say "epcorner run: timing the scan register on the full library"
    ::epcorner::paths::command [list --scope full --design scan --build $build]

    # Time the registers at the corners, whose tables the corner check has already held
    set corner_cells [::epcorner::spec::sample $cells full corners]
    set corners {}
    if {[llength $corner_cells]} {
        if {![file exists [file join $build reports full corner_check.md]]} {
            ::epcorner::fail "the corners of the full scope have no corner check: run bin/epcorner run --from corners"
        }
        foreach corner [dict keys [::epcorner::corners::sides]] {
            foreach item [::epcorner::corners::left_out_misses $build full $corner $corner_cells] {
                lappend left_out [lrange $item 0 2]
            }
            foreach design {gated scan} {
                ::epcorner::say "epcorner run: timing the $design register at $corner"
                ::epcorner::paths::command [list --scope full --design $design --corner $corner --build $build]
            }
        }
        set corners [::epcorner::checks::corner_rows [::epcorner::checks::read_pending [file join $::epcorner::top signoff pending]]]
    }

    # List the arcs whose samples missed a check, and check the sigma tables
    # A sigma table that misses off its grid is left out and must stand on the list; any
    # other problem of the LVF check stops the main job.
    if {[llength $sample_cells]} {
        foreach item [::epcorner::montecarlo::read_misses $build full $sample_cells] {
            lappend left_out [list {*}[lrange $item 0 1] montecarlo]
        }
        ::epcorner::say "epcorner run: checking the sigma tables"
        set lvf [::epcorner::lvf::check $build full [::epcorner::report::heading "bin/epcorner lvf-check --scope full"]]
        if {[llength [dict get $lvf problems]]} {::epcorner::fail "the LVF check found [llength [dict get $lvf problems]] problems; nothing is published"}
        foreach item [dict get $lvf misses] {
            lappend left_out [list {*}[lrange $item 0 1] lvf]
        }
    }

    # Hold the pending list to its rules
    set rows [::epcorner::checks::read_pending [file join $::epcorner::top signoff pending]]
    set problems [::epcorner::checks::pending $rows $left_out [concat [::epcorner::checks::capacitance_rows $rows] $corners]]
    foreach problem $problems {::epcorner::say "  $problem"}
    if {[llength $problems]} {::epcorner::fail "signoff/pending breaks [llength $problems] rules; nothing is published"}
}

# Write the full scope's own reports into reports/: the constraint check, the side
# states, the sensitivities of each cell, the Monte Carlo statistics and sigma tables, the
# timed scan register and the errors against the kit's tables
proc ::epcorner::cli::FullReports {build} {
    set top $::epcorner::top
    file mkdir [file join $top reports full]
    foreach name {constraints.md side_states.md side_check.md} {
        file copy -force [file join $build reports full $name] [file join $top reports full $name]
    }
    file copy -force [file join $build reports full paths.scan.tt.md] [file join $top reports paths.scan.tt.md]
    foreach name {corners.md corner_check.md} {
        file copy -force [file join $build reports full $name] [file join $top reports full $name]
    }
    foreach corner [dict keys [::epcorner::corners::sides]] {
        foreach design {gated scan} {
            file copy -force [file join $build reports full paths.$design.$corner.md] [file join $top reports full paths.$design.$corner.md]
        }
    }
    # Copy the Monte Carlo and LVF reports with the sample histograms
    lassign [Load] - cells
    if {[llength [::epcorner::spec::sample $cells full montecarlo]]} {
        foreach name {montecarlo.md lvf.md} {
            file copy -force [file join $build reports full $name] [file join $top reports full $name]
        }
        set pictures [glob -nocomplain -directory [file join [::epcorner::montecarlo::folder $build full] pictures] *.png]
        if {![llength $pictures]} {::epcorner::fail "no Monte Carlo histogram of the full scope in [::epcorner::montecarlo::folder $build full]/pictures"}
        file delete -force [file join $top reports full montecarlo]
        file mkdir [file join $top reports full montecarlo]
        foreach picture $pictures {file copy $picture [file join $top reports full montecarlo]}
    }
    foreach path [glob -nocomplain [file join $build reports full sensitivities.*.md]] {
        file copy -force $path [file join $top reports full [file tail $path]]
    }
    ::epcorner::reference::command [list --scope full --build $build --out reports]
    ::epcorner::pincaps::command [list --library liberty/full/tt.lib --out reports/pin_caps.md]
}

# Copy a scope's library into the repository and sign it off there
proc ::epcorner::cli::Publish {build scope criteria made} {
    set top $::epcorner::top
    set corner [dict get $criteria corner]
    set target [file join $top liberty $scope]
    file mkdir $target
    file copy -force [file join $build liberty $scope $corner.lib] [file join $target $corner.lib]
    ::epcorner::say "epcorner run: published [file join liberty $scope $corner.lib]"
    lassign [Load] - cells
    if {[llength [::epcorner::spec::sample $cells $scope corners]]} {
        foreach statistical [dict keys [::epcorner::corners::sides]] {
            file copy -force [file join $build liberty $scope $statistical.lib] [file join $target $statistical.lib]
            ::epcorner::say "epcorner run: published [file join liberty $scope $statistical.lib]"
        }
    }
    set configuration [expr {$scope eq "ci" ? "signoff/epcorner.toml" : "signoff/epcorner_$scope.toml"}]
    set name [file rootname [file tail $configuration]]
    ::epcorner::say "epcorner run: signoff run $configuration"
    # Keep the whole report whatever the verdict; the verdict is its last line
    set output [exec -ignorestderr sh -c "cd [list $top] && signoff run $configuration 2>&1; true"]
    ::epcorner::spit [file join $target signoff.txt] "Library: $made\n$ signoff run $configuration\n$output\n"
    set report [file join $top build signoff $name report.json]
    if {![file exists $report]} {::epcorner::fail "signoff wrote no report: $report"}
    file copy -force $report [file join $target report.json]
    ::epcorner::say [lindex [split [string trim $output] \n] end]
}

# Write the session deck of one cell and variant without running it
# With no variant the deck is the nominal one, every shift at zero.
proc ::epcorner::cli::deck {arguments} {
    lassign [Options $arguments {build build spec spec variant {}}] options rest
    dict with options {}
    SpecFolder $spec
    lassign [Load] criteria cells
    set cell [lindex $rest 0]
    if {![dict exists $cells cells $cell]} {::epcorner::fail "no cell $cell in spec/cells.tcl"}
    set vector {}
    set label [dict get $criteria corner]
    if {$variant ne ""} {
        set vector [::epcorner::variant::read_file $variant [::epcorner::kit::subckt $cell]]
        set label [file rootname [file tail $variant]]
    }
    set plan [dict get [::epcorner::stages::plan $build [list $cell] $cells $criteria 0 deck] $cell]
    set folder [file join $build runs deck $cell.$label]
    set path [::epcorner::deck::write $folder $cell $label [dict values [dict get $plan measurements]] $criteria \
        [::epcorner::variant::netlist $cell $vector]]
    ::epcorner::say "epcorner deck: wrote $path"
}

# Write the sigma report of the requested cells
proc ::epcorner::cli::variation {arguments} {
    lassign [Options $arguments {build build spec spec}] options
    SpecFolder [dict get $options spec]
    lassign [Load] criteria cells
    set coefficients [::epcorner::variant::load [file join [Folder] variation.tcl]]
    ::epcorner::report::variation [dict get $options build] [file join [dict get $options build] reports variation.md] \
        $coefficients [::epcorner::variant::kit_totals_from_kit] [dict get $cells requested]
}

# Dispatch one command line
proc ::epcorner::cli::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        run {run $arguments}
        deck {deck $arguments}
        check-constraints {::epcorner::checks::constraints_command $arguments}
        side-check {::epcorner::sidecheck::command $arguments}
        assemble {::epcorner::assemble::command $arguments}
        step-study {::epcorner::checks::step_study_command $arguments}
        sensitivities {
            # Run the sensitivity stage again from the files of an earlier nominal stage
            lassign [Options $arguments {scope ci workers 0 build build spec spec}] options
            dict with options {}
            SpecFolder $spec
            lassign [Load] criteria cells
            set made [::epcorner::report::heading "bin/epcorner sensitivities --scope $scope"]
            ::epcorner::stages::sensitivities $build $scope [::epcorner::spec::sample $cells $scope sensitivities] $cells $criteria $workers
            ::epcorner::slopes::report $build $scope $made
        }
        corners {::epcorner::corners::command $arguments}
        corner-check {::epcorner::cornercheck::command $arguments}
        montecarlo {::epcorner::montecarlo::command $arguments}
        lvf-check {::epcorner::lvf::command $arguments}
        montecarlo-hand {
            lassign [Options $arguments {scope ci build build spec spec}] options
            SpecFolder [dict get $options spec]
            ::epcorner::montecarlo::hand [dict get $options build] [dict get $options scope]
        }
        montecarlo-order {
            lassign [Options $arguments {scope ci build build spec spec}] options
            SpecFolder [dict get $options spec]
            ::epcorner::montecarlo::order_check [dict get $options build] [dict get $options scope]
        }
        corner-hand {
            lassign [Options $arguments {scope ci build build spec spec}] options
            SpecFolder [dict get $options spec]
            ::epcorner::cornercheck::hand [dict get $options build] [dict get $options scope]
        }
        jobs {
            lassign [Options $arguments {scope ci build build spec spec}] options
            SpecFolder [dict get $options spec]
            lassign [Load] criteria cells
            ::epcorner::stages::lists [dict get $options build] [dict get $options scope] $cells $criteria
        }
        slope-check {
            lassign [Options $arguments {scope ci workers 0 build build spec spec}] options
            SpecFolder [dict get $options spec]
            set result [::epcorner::slopes::check [dict get $options build] [dict get $options scope] [dict get $options workers]]
            if {![dict get $result pass]} {::epcorner::fail "slope check: the change misses the slope's prediction by more than its bound"}
        }
        noise-study {
            lassign [Options $arguments {scope ci build build spec spec compare {} workers 0}] options
            SpecFolder [dict get $options spec]
            ::epcorner::slopes::noise_study [dict get $options build] [dict get $options scope] \
                [dict get $options compare] [dict get $options workers]
        }
        search-check {
            lassign [Options $arguments {scope ci workers 0 build build spec spec}] options
            SpecFolder [dict get $options spec]
            set failures [::epcorner::slopes::search_check [dict get $options build] [dict get $options scope] [dict get $options workers]]
            if {$failures} {::epcorner::fail "search check: $failures points differ by more than the resolution"}
        }
        pending {::epcorner::checks::pending_command $arguments}
        grid-study {
            lassign [Options $arguments {scope ci workers 0 build build}] options
            ::epcorner::checks::grid_study [dict get $options build] [dict get $options scope] [dict get $options workers]
        }
        paths {::epcorner::paths::command $arguments}
        reference {::epcorner::reference::command $arguments}
        pin-caps {::epcorner::pincaps::command $arguments}
        cap-check {::epcorner::capcheck::command $arguments}
        gate-holds {::epcorner::plan::gate::holds_command $arguments}
        variation {variation $arguments}
        device-check {
            lassign [Options $arguments {build build spec spec}] options
            SpecFolder [dict get $options spec]
            set failures [::epcorner::layercheck::devices [dict get $options build]]
            if {$failures} {::epcorner::fail "device check: $failures sweeps miss their bound"}
        }
        zero-check {
            lassign [Options $arguments {workers 0 build build spec spec}] options
            SpecFolder [dict get $options spec]
            set failures [::epcorner::layercheck::zero [dict get $options build] [dict get $options workers]]
            if {$failures} {::epcorner::fail "zero check: $failures values miss their bound"}
        }
        cost-study {
            lassign [Options $arguments {build build}] options
            ::epcorner::report::cost_study [dict get $options build]
        }
        report {
            lassign [Options $arguments {scope ci build build cost 1 minutes {} estimate {} cores 0 full-build {} ci-commit {} before {} sample-build {} sample-commit {}}] options
            dict with options {}
            if {$cores < 1} {set cores [::epcorner::pool::cores]}
            # Copy the short reports alone with --cost 0, keeping the cost report as it is
            if {$cost} {
                ::epcorner::report::cost $build $scope $minutes $cores [dict get $options full-build] $estimate \
                    [dict get $options ci-commit] $before [dict get $options sample-build] [dict get $options sample-commit]
            }
            ::epcorner::report::publish $build $scope
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
