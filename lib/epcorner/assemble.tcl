# Libraries assembled from a partial statistical build

namespace eval ::epcorner::assemble {}

# Format a table's rows as the writer prints them
proc ::epcorner::assemble::Printed {rows} {
    return [lmap row $rows {lmap value $row {format $::epcorner::liberty::time_format $value}}]
}

# Compare a build's nominal tables with the committed ones outside the statistical set
# built is key -> {status ok rows} or {status fail reason}; committed is key -> {index1
# index2 rows} as liberty::read gives it. Returns {equal N differ LIST absent LIST}: differ
# lists {key reason} of tables whose printed values or presence differ, absent the keys
# that the committed library leaves out and the build has too.
proc ::epcorner::assemble::compare {built committed set} {
    set equal 0
    set differ {}
    set absent {}
    dict for {key table} $built {
        if {$key in $set} continue
        set ok [expr {[dict get $table status] eq "ok"}]
        if {![dict exists $committed $key]} {
            if {$ok} {lappend absent $key}
            continue
        }
        if {!$ok} {
            lappend differ [list $key "the build has no table: [dict get $table reason]"]
            continue
        }
        set mine [Printed [dict get $table rows]]
        set theirs [Printed [dict get $committed $key rows]]
        if {$mine eq $theirs} {
            incr equal
            continue
        }

        # Name the largest difference
        if {[llength $mine] != [llength $theirs]} {
            lappend differ [list $key "has [llength $mine] rows where the committed table has [llength $theirs]"]
            continue
        }
        set worst -1.0
        set where {}
        set shape {}
        for {set i 0} {$i < [llength $mine]} {incr i} {
            set row [lindex $mine $i]
            set other [lindex $theirs $i]
            if {[llength $row] != [llength $other]} {
                set shape "has [llength $row] values in row $i where the committed table has [llength $other]"
                break
            }
            for {set j 0} {$j < [llength $row]} {incr j} {
                set difference [expr {abs([lindex $row $j] - [lindex $other $j]) * 1000.0}]
                if {$difference > $worst} {
                    set worst $difference
                    set where "($i, $j)"
                }
            }
        }
        if {$shape ne ""} {
            lappend differ [list $key $shape]
        } else {
            lappend differ [list $key "differs from the committed table at $where by [format %.3f $worst] ps"]
        }
    }
    return [dict create equal $equal differ $differ absent $absent]
}

# Take the committed sigma tables of a cell outside the statistical set
# committed is the cell's part of liberty::read; tables are the cell's nominal plan tables.
# Returns key -> {index1 index2 rows template} keyed by the nominal table.
proc ::epcorner::assemble::sigma {committed tables set defaults} {
    set result {}
    dict for {key info} $tables {
        if {$key in $set} continue
        set table [dict get $info table]
        set group [::epcorner::liberty::sigma_group $table]
        lassign [split $key |] pin related type
        set sigma_key "$pin|$related|$type|$group"
        if {![dict exists $committed $sigma_key]} continue
        set read [dict get $committed $sigma_key]
        if {[dict get $read sigma_type] ne "early_and_late"} {
            ::epcorner::fail "$sigma_key has sigma_type '[dict get $read sigma_type]', not early_and_late"
        }
        set kind [::epcorner::lvf::kind [dict get $info arc type]]
        set template [::epcorner::lvf::template_name $kind [dict get $read index1] [dict get $read index2] $defaults]
        dict set result $key [dict create index1 [dict get $read index1] index2 [dict get $read index2] \
            rows [dict get $read rows] template $template kind $kind]
    }
    return $result
}

# Take the committed corner tables of a cell outside the statistical set
# Returns key -> {rows}; a table that the committed library leaves out is absent.
proc ::epcorner::assemble::corner_tables {committed tables set} {
    set result {}
    dict for {key info} $tables {
        if {$key in $set} continue
        if {[dict exists $committed $key]} {dict set result $key [dict create rows [dict get $committed $key rows]]}
    }
    return $result
}

# Hold the tables of an assembled library outside the statistical set to the committed ones
# assembled and committed are liberty::read results; sets is cell -> keys of the set. A
# sigma table belongs to the set of its nominal table. Returns a list of problems: a
# table outside the set that is present in one library only, or prints otherwise.
proc ::epcorner::assemble::readback {assembled committed sets} {
    set problems {}
    dict for {cell set} $sets {
        set groups {}
        foreach key $set {
            lassign [split $key |] pin related type table
            lappend groups $key "$pin|$related|$type|[::epcorner::liberty::sigma_group $table]"
        }
        set mine [expr {[dict exists $assembled $cell] ? [dict get $assembled $cell] : {}}]
        set theirs [expr {[dict exists $committed $cell] ? [dict get $committed $cell] : {}}]
        foreach key [lsort -unique [concat [dict keys $mine] [dict keys $theirs]]] {
            if {$key in $groups} continue
            if {![dict exists $mine $key]} {
                lappend problems "$cell $key is in the committed library but not in the assembled one"
            } elseif {![dict exists $theirs $key]} {
                lappend problems "$cell $key is in the assembled library but not in the committed one"
            } elseif {[Printed [dict get $mine $key rows]] ne [Printed [dict get $theirs $key rows]] \
                    || [dict get $mine $key index1] ne [dict get $theirs $key index1] \
                    || [dict get $mine $key index2] ne [dict get $theirs $key index2]} {
                lappend problems "$cell $key reads back otherwise than the committed table"
            }
        }
    }
    return $problems
}

# Write a scope's libraries again: the build's statistical set with the committed tables
# of every other table
# The build must hold the nominal stage of every cell of the scope, and its statistical
# stages on the set of each cell. Every nominal table outside the set must print as the
# committed one, so that the committed sigma and corner tables still belong to it.
proc ::epcorner::assemble::run {build scope committed_folder made} {
    lassign [::epcorner::cli::Load] criteria cells
    set names [dict get $cells scopes $scope]
    set corner [dict get $criteria corner]
    set grids [::epcorner::plan::grids $criteria]
    set defaults [::epcorner::lvf::defaults $grids $criteria]
    foreach stage {corners montecarlo} {
        set sample [::epcorner::spec::sample $cells $scope $stage]
        foreach cell $names {
            if {$cell ni $sample} {::epcorner::fail "assemble: $cell is not in the $stage sample of scope $scope, so its $stage tables cannot be assembled"}
        }
    }

    # Read the committed libraries, a relative folder from the top of the checkout
    set committed {}
    foreach library [concat $corner [dict keys [::epcorner::corners::sides]]] {
        set path [file join $::epcorner::top $committed_folder $library.lib]
        if {![file exists $path]} {::epcorner::fail "assemble: no committed library $path"}
        dict set committed $library [::epcorner::liberty::read $path]
    }

    # Hold the build's nominal tables to the committed ones outside the set
    set sets {}
    set misses {}
    set sigma [::epcorner::lvf::load $build $scope]
    if {![dict size $sigma]} {set sigma [dict create tables {} templates {}]}
    set carried [dict create]
    set rows {}
    set problems {}
    foreach cell $names {
        lassign [::epcorner::stages::Files $build $scope $cell $criteria] plan results
        set tables [::epcorner::tables::assemble $plan $results $criteria]
        set set [::epcorner::montecarlo::keys $cells $scope $cell $tables]
        dict set sets $cell $set
        set mine [expr {[dict exists $committed $corner $cell] ? [dict get $committed $corner $cell] : {}}]
        set compared [compare $tables $mine $set]
        foreach item [dict get $compared differ] {
            lassign $item key reason
            lappend problems "$cell $key $reason"
        }
        foreach key [dict get $compared absent] {
            lappend misses [list $cell $key "left out of the committed library, whose statistical tables this build keeps"]
        }

        # Carry the committed sigma tables
        set taken [sigma $mine [dict get $plan tables] $set $defaults]
        dict for {key table} $taken {
            if {[dict exists $sigma tables $cell $key]} {::epcorner::fail "assemble: the build has a sigma table of $cell $key outside its statistical set"}
            dict set sigma tables $cell $key [dict remove $table kind]
            set name [dict get $table template]
            set template [dict create kind [dict get $table kind] index1 [dict get $table index1] index2 [dict get $table index2]]
            if {[dict exists $sigma templates $name] && [dict get $sigma templates $name] ne $template} {
                ::epcorner::fail "assemble: sigma template $name would hold two grids"
            }
            dict set sigma templates $name $template
        }

        # Carry the committed corner tables
        foreach side [dict keys [::epcorner::corners::sides]] {
            set part [expr {[dict exists $committed $side $cell] ? [dict get $committed $side $cell] : {}}]
            dict set carried $side $cell [corner_tables $part [dict get $plan tables] $set]
        }
        lappend rows [list $cell [llength $set] [dict get $compared equal] [llength [dict get $compared absent]] [dict size $taken] \
            [dict size [dict get $carried stat3_slow $cell]] [dict size [dict get $carried stat3_fast $cell]]]
        ::epcorner::say "assemble $cell: [llength $set] tables from the build, [dict get $compared equal] nominal tables equal to the committed ones"
    }
    if {[llength $problems]} {
        foreach problem $problems {::epcorner::say "  $problem"}
        ::epcorner::fail "assemble: [llength $problems] nominal tables outside the statistical set differ from the committed ones, so their committed statistical tables cannot be kept"
    }

    # Write the nominal library and both corners
    set written [::epcorner::stages::write $build $scope $names $cells $criteria $misses $sigma]
    ::epcorner::say "assemble: wrote [dict get $written library]"
    set corner_misses {}
    foreach side [dict keys [::epcorner::corners::sides]] {
        foreach miss [::epcorner::corners::left_out_misses $build $scope $side $names] {
            lassign $miss cell key
            if {$key in [dict get $sets $cell]} {lappend corner_misses $miss}
        }
    }
    set corners [::epcorner::corners::write $build $scope $names $cells $criteria $corner_misses $carried]

    # Read every library back against the committed one outside the set
    set problems {}
    foreach library [dict keys $committed] {
        set path [file join $build liberty $scope $library.lib]
        foreach problem [readback [::epcorner::liberty::read $path] [dict get $committed $library] $sets] {
            lappend problems "$library: $problem"
        }
    }

    # Time the registers of the LVF check on the assembled nominal library in both modes
    set timed [::epcorner::lvf::timing [dict get $written library] [file join $build runs $scope assemble] \
        [dict get $::epcorner::lvf::designs $scope]]
    lappend problems {*}[dict get $timed problems]
    set arcs [llength [dict get $timed rows normal]]

    # Report what came from where
    set lines [list "# Assembled libraries" "" \
        "The libraries were written again from this build and the committed libraries in `$committed_folder`. The tables of each cell's statistical set come from this build, with their sigma and corner tables. Every other nominal table of the build prints exactly as the committed one, and its sigma and corner tables are the committed ones, from the run that built them. A table that the committed library leaves out stays out." "" \
        "| cell | tables from this build | nominal tables equal to the committed ones | nominal tables left out as in the committed library | committed sigma tables | committed stat3_slow tables | committed stat3_fast tables |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {lappend lines [::epcorner::report::row $row]}
    lappend lines "" "Statistical set of each cell:" ""
    dict for {cell set} $sets {lappend lines "- $cell: [join $set {, }]"}
    lappend lines "" "Every table of the three written libraries outside the set was read back and compared with the committed table, printed, and OpenSTA timed [join [dict get $::epcorner::lvf::designs $scope] { and }] on the assembled nominal library in its scalar and normal modes, where each of its $arcs clock to Q arcs must equal the nominal table, and the nominal table plus $::epcorner::lvf::quantile times the sigma table." ""
    if {[llength $problems]} {
        lappend lines "Problems:" ""
        foreach problem $problems {lappend lines "- $problem"}
    } else {
        lappend lines "Both held: no problem."
    }
    lappend lines ""
    set path [file join $build reports $scope assembly.md]
    ::epcorner::spit $path [::epcorner::report::headed [join $lines \n] $made]
    ::epcorner::say "assemble: wrote $path"
    foreach problem $problems {::epcorner::say "  $problem"}
    if {[llength $problems]} {::epcorner::fail "assemble: [llength $problems] problems; see $path"}
    return [dict create library [dict get $written library] corners [dict get $corners libraries] left_out [dict get $written left_out] rows $rows]
}

# Command line: assemble a scope's libraries from a partial statistical build
# With --publish 1 the libraries are copied into liberty/SCOPE and signed off there, as
# the main job publishes its own.
proc ::epcorner::assemble::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope full build build spec spec committed {} publish 0}] options
    dict with options {}
    if {$publish && [file normalize $build] ne [file normalize [file join $::epcorner::top build]]} {
        ::epcorner::fail "--publish 1 signs off build/ of the checkout, which signoff reads, not $build"
    }
    ::epcorner::cli::SpecFolder $spec
    if {$committed eq ""} {set committed [file join liberty $scope]}
    set made [::epcorner::report::heading "bin/epcorner assemble --scope $scope"]
    run $build $scope $committed $made
    if {$publish} {
        lassign [::epcorner::cli::Load] criteria
        ::epcorner::cli::Publish $build $scope $criteria $made
    }
}
