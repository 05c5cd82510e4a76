# LVF sigma tables

namespace eval ::epcorner::lvf {
    # Template names of the sigma tables, by kind
    variable prefixes {delay SIGMA_DELAY constraint SIGMA_CONSTRAINT pulse SIGMA_MPW}
    # Quantile of the OpenSTA check in normal mode
    variable quantile 3
    # Designs of the OpenSTA check in sta/, by scope: clock to Q is the first arc of every
    # path that carries sigma. The ci library holds one flip-flop; the full one holds four
    # and the latch.
    variable designs {ci {shift} full {shift lvf_registers}}
}

# Return the folder of a scope's sigma tables
proc ::epcorner::lvf::folder {build scope} {
    return [file join $build reports $scope lvf]
}

# Return the template kind of a table: delay, constraint or pulse
proc ::epcorner::lvf::kind {type} {
    if {[::epcorner::plan::is_delay $type]} {return delay}
    return [expr {$type eq "min_pulse_width" ? "pulse" : "constraint"}]
}

# Build a sigma table from the deviations on its sigma grid, in ns
# statistics is spot -> moments of one table, grid1 and grid2 its sigma grid as nominal
# indices. Returns {index1 LIST index2 LIST rows LIST}; a one-axis table has one value a
# row, as the writer holds it.
proc ::epcorner::lvf::table {statistics index1 index2 grid1 grid2} {
    set rows {}
    foreach a $grid1 {
        set row {}
        foreach b $grid2 {
            if {![dict exists $statistics $a,$b]} {::epcorner::fail "no deviation at ($a, $b) of the sigma grid"}
            set item [dict get $statistics $a,$b]
            if {[dict exists $item failed]} {::epcorner::fail "the samples failed at ($a, $b): [dict get $item reason]"}
            set sd [dict get $item sd]
            if {![::epcorner::is_number $sd] || $sd < 0} {::epcorner::fail "the deviation at ($a, $b) is not a number of zero or more: '$sd'"}
            lappend row $sd
        }
        lappend rows $row
    }
    set axis2 [expr {[llength $index2] ? [lmap b $grid2 {lindex $index2 $b}] : {}}]
    return [dict create index1 [lmap a $grid1 {lindex $index1 $a}] index2 $axis2 rows $rows]
}

# Judge the deviation off the grid against the sigma table interpolated there, in ns
# The bound is pct of the samples' deviation there or floor_ps, whichever is larger.
# Returns {pass P interpolated NS error_ps E bound_ps B}, the error signed as table less
# samples.
proc ::epcorner::lvf::unseen {table x y direct pct floor_ps} {
    if {![::epcorner::is_number $direct] || $direct < 0} {::epcorner::fail "the deviation off the grid is not a number of zero or more: '$direct'"}
    set interpolated [::epcorner::interp::at $table $x $y]
    lassign [::epcorner::checks::judge $interpolated $direct $pct $floor_ps] pass - bound
    return [dict create pass $pass interpolated $interpolated error_ps [expr {($interpolated - $direct) * 1000.0}] bound_ps $bound]
}

# Return the sigma-grid axes of each template kind on the shared grids
proc ::epcorner::lvf::defaults {grids criteria} {
    set added [dict get $criteria sigma_constraint_slews]
    set result {}
    foreach {kind axis1 axis2 extra} [list delay [dict get $grids slews] [dict get $grids loads] {} \
            constraint [dict get $grids constraint] [dict get $grids constraint] $added pulse [dict get $grids pulse] {} $added] {
        set index1 [lmap k [::epcorner::montecarlo::grid $axis1 $extra] {lindex $axis1 $k}]
        set index2 [expr {[llength $axis2] ? [lmap k [::epcorner::montecarlo::grid $axis2 $extra] {lindex $axis2 $k}] : {}}]
        dict set result $kind [dict create index1 $index1 index2 $index2]
    }
    return $result
}

# Name the sigma template of a kind and its axes
# The kind's default axes take the plain name, as SIGMA_CONSTRAINT_4x4; other axes add the
# values that the default lacks, as SIGMA_CONSTRAINT_4x4_0p51636.
proc ::epcorner::lvf::template_name {kind index1 index2 defaults} {
    variable prefixes
    if {![dict exists $prefixes $kind]} {::epcorner::fail "no sigma template kind $kind"}
    set name "[dict get $prefixes $kind]_[llength $index1][expr {[llength $index2] ? "x[llength $index2]" : ""}]"
    set default [dict get $defaults $kind]
    set extra {}
    foreach axis [list $index1 $index2] shared [list [dict get $default index1] [dict get $default index2]] {
        foreach value $axis {
            if {[lsearch -exact -real $shared $value] < 0} {lappend extra [string map {. p} [format %g $value]]}
        }
    }
    if {![llength $extra]} {
        if {$index1 ne [dict get $default index1] || $index2 ne [dict get $default index2]} {
            ::epcorner::fail "sigma axes {$index1} {$index2} lack points of the $kind default and cannot be named"
        }
        return $name
    }
    return "${name}_[join [lsort -unique $extra] _]"
}

# Build the sigma tables of a scope's Monte Carlo cells and hold each at its point off
# the grid
# A table whose samples missed a check (the Monte Carlo misses) gets no sigma table; one
# that misses off the grid is left out and listed. Writes sigma.tcl with the tables,
# unseen.tcl with every table's figures and misses.txt. Returns {sigma {tables T
# templates P} rows LIST misses LIST}.
proc ::epcorner::lvf::build {build scope names criteria} {
    set pct [dict get $criteria sigma_unseen_pct]
    set floor [dict get $criteria sigma_unseen_ps]
    set defaults [defaults [::epcorner::plan::grids $criteria] $criteria]
    set sampled {}
    foreach miss [::epcorner::montecarlo::read_misses $build $scope $names] {
        dict set sampled [lindex $miss 0] [lindex $miss 1] [lindex $miss 2]
    }
    set tables {}
    set templates {}
    set rows {}
    set misses {}
    foreach cell $names {
        set plan [::epcorner::read_variable [file join $build plan $scope $cell.montecarlo.tcl] plan]
        set statistics [::epcorner::read_variable [file join [::epcorner::montecarlo::folder $build $scope] $cell.statistics.tcl] statistics]
        dict for {key points} [dict get $plan order] {
            set info [dict get $plan tables $key]
            set row [dict create cell $cell key $key]
            if {[dict exists $sampled $cell $key]} {
                dict set row result "left out: [dict get $sampled $cell $key]"
                lappend rows $row
                continue
            }
            if {![dict exists $statistics $key]} {::epcorner::fail "$cell has no statistics of $key"}

            # Take the deviations on the sigma grid
            set grid1 [dict get $plan sigma $key grid1]
            set grid2 [dict get $plan sigma $key grid2]
            set sigma [table [dict get $statistics $key] [dict get $info index1] [dict get $info index2] $grid1 $grid2]
            set kind [kind [dict get $info arc type]]
            set name [template_name $kind [dict get $sigma index1] [dict get $sigma index2] $defaults]
            set reference [::epcorner::plan::middle [dict get $info index1]],[expr {[llength [dict get $info index2]] ? [::epcorner::plan::middle [dict get $info index2]] : 0}]
            dict set row reference_sd [dict get $statistics $key $reference sd]
            dict set row grid "[llength $grid1][expr {[llength [dict get $info index2]] ? " by [llength $grid2]" : ""}]"

            # Hold the table at the point off the grid
            set last [lindex $points end]
            if {[lindex $last 2] ne "off"} {::epcorner::fail "$cell $key has no point off its sigma grid"}
            lassign [::epcorner::montecarlo::where $info $last] x y
            set off [dict get $statistics $key off]
            if {[dict exists $off failed]} {::epcorner::fail "$cell $key: the samples failed off the grid, but the Monte Carlo misses do not list it"}
            set judged [unseen $sigma $x $y [dict get $off sd] $pct $floor]
            set row [dict merge $row $judged [dict create x $x y $y direct [dict get $off sd]]]
            if {[dict get $judged pass]} {
                dict set tables $cell $key [dict merge $sigma [dict create template $name]]
                set template [dict create kind $kind index1 [dict get $sigma index1] index2 [dict get $sigma index2]]
                if {[dict exists $templates $name] && [dict get $templates $name] ne $template} {
                    ::epcorner::fail "sigma template $name would hold two grids"
                }
                dict set templates $name $template
                dict set row result pass
            } else {
                set where [format %g $x][expr {$y eq "" ? "" : ", [format %g $y]"}]
                lappend misses [list $cell $key [format "sigma off the grid at (%s): table %.3f ps against %.3f ps from the samples, error %+.3f ps against %.3f ps" \
                    $where [expr {[dict get $judged interpolated] * 1000}] [expr {[dict get $off sd] * 1000}] [dict get $judged error_ps] [dict get $judged bound_ps]]]
                dict set row result miss
            }
            lappend rows $row
        }
    }

    # Keep the tables, the figures and the misses
    set sigma [dict create tables $tables templates $templates]
    set target [folder $build $scope]
    file mkdir $target
    ::epcorner::spit [file join $target sigma.tcl] "# Sigma tables of the $scope scope in ns, written by epcorner\n[list set sigma $sigma]\n"
    ::epcorner::spit [file join $target unseen.tcl] "# Sigma off the grid of every table, written by epcorner\n[list set rows $rows]\n"
    set lines [lmap miss $misses {join $miss " "}]
    ::epcorner::spit [file join $target misses.txt] [join $lines \n][expr {[llength $lines] ? "\n" : ""}]
    return [dict create sigma $sigma rows $rows misses $misses]
}

# Read the sigma tables of a scope, or nothing where its samples have not run
proc ::epcorner::lvf::load {build scope} {
    set path [file join [folder $build $scope] sigma.tcl]
    if {![file exists $path]} {
        ::epcorner::say "lvf $scope: no sigma tables in $path, so the library carries none"
        return {}
    }
    return [::epcorner::read_variable $path sigma]
}

# Read a scope's sigma misses: {cell key reason} a line
proc ::epcorner::lvf::read_misses {build scope names} {
    return [::epcorner::read_reasons [file join [folder $build $scope] misses.txt] $names "sigma misses"]
}

# Build the sigma tables of a scope and write its library again with them
proc ::epcorner::lvf::stage {build scope cells criteria} {
    set names [::epcorner::spec::sample $cells $scope montecarlo]
    set built [build $build $scope $names $criteria]
    set count 0
    dict for {cell items} [dict get $built sigma tables] {incr count [dict size $items]}
    ::epcorner::say "lvf $scope: $count sigma tables, [llength [dict get $built misses]] left out off the grid"
    foreach miss [dict get $built misses] {::epcorner::say "lvf check: [join $miss { }]"}
    set written [::epcorner::stages::write $build $scope [dict get $cells scopes $scope] $cells $criteria {} [dict get $built sigma]]
    ::epcorner::say "lvf $scope: wrote [dict get $written library]"
    return $built
}

# Name the LVF group of a table by Liberty's rule, ocv_sigma_ and the table's own name
# The checks name it here rather than through the writer's list, so that a list that
# puts a table in the wrong group cannot also read it back there.
proc ::epcorner::lvf::Group {table} {
    return ocv_sigma_$table
}

# Read every sigma value back from a written library and hold it to the deviation
# recomputed from the samples' values file, to the printed precision
# A table whose samples or point off the grid missed must be absent, and so must one whose
# nominal table another check left out; every other table of the samples must be present
# in the timing group of its nominal table, and no other sigma table written. Returns {rows LIST problems LIST}, a row being {cell key group values worst_ps}.
proc ::epcorner::lvf::readback {path build scope names} {
    if {![regexp {^%\.(\d+)f$} $::epcorner::liberty::time_format -> digits]} {
        ::epcorner::fail "the library's time format $::epcorner::liberty::time_format has no fixed digits"
    }
    set tolerance [expr {0.5 * 10.0 ** -$digits * (1 + 1e-9)}]
    if {![file exists $path]} {::epcorner::fail "no library to read back: $path"}
    set library [::epcorner::liberty::read $path]
    set left {}
    foreach miss [concat [::epcorner::montecarlo::read_misses $build $scope $names] [read_misses $build $scope $names]] {
        dict set left [lindex $miss 0] [lindex $miss 1] 1
    }
    set rows {}
    set problems {}
    foreach cell $names {
        if {![dict exists $library $cell]} {
            lappend problems "$cell is not in the library"
            continue
        }
        set plan [::epcorner::read_variable [file join $build plan $scope $cell.montecarlo.tcl] plan]
        set values [::epcorner::montecarlo::read_all_values [file join [::epcorner::montecarlo::folder $build $scope] $cell.values.csv]]
        set expected {}
        dict for {key points} [dict get $plan order] {
            set info [dict get $plan tables $key]
            lassign [split $key |] pin related type table
            set group "$pin|$related|$type|[Group $table]"
            dict set expected $group 1
            if {[dict exists $left $cell $key]} {
                if {[dict exists $library $cell $group]} {lappend problems "$cell $group is written, but $key missed a check"}
                continue
            }

            # A table that another check left out of the library takes its sigma table with it
            if {![dict exists $library $cell $key]} {
                if {[dict exists $library $cell $group]} {lappend problems "$cell $group is written without its nominal table $key"}
                continue
            }
            if {![dict exists $library $cell $group]} {
                lappend problems "$cell has no $group, though the samples of $key passed"
                continue
            }
            set written [dict get $library $cell $group]
            if {[dict get $written sigma_type] ne "early_and_late"} {
                lappend problems "$cell $group has sigma_type '[dict get $written sigma_type]', not early_and_late"
            }

            # Compare the axes and every value
            set grid1 [dict get $plan sigma $key grid1]
            set grid2 [dict get $plan sigma $key grid2]
            set axes [list [lmap a $grid1 {lindex [dict get $info index1] $a}] \
                [expr {[llength [dict get $info index2]] ? [lmap b $grid2 {lindex [dict get $info index2] $b}] : {}}]]
            set wrong 0
            foreach axis $axes name {index1 index2} {
                set read [dict get $written $name]
                if {[llength $read] != [llength $axis]} {
                    lappend problems "$cell $group has [llength $read] points on $name where the sigma grid has [llength $axis]"
                    set wrong 1
                    continue
                }
                foreach a $read b $axis {
                    if {abs($a - $b) > 1e-9 * max(1.0, abs($b))} {
                        lappend problems "$cell $group $name is {$read}, the sigma grid {$axis}"
                        set wrong 1
                        break
                    }
                }
            }
            if {$wrong} continue
            set count 0
            set worst 0.0
            foreach a $grid1 row [dict get $written rows] {
                foreach b $grid2 value $row {
                    if {![dict exists $values $key $a,$b]} {::epcorner::fail "the values file of $cell holds no $key at ($a, $b)"}
                    set sd [dict get [::epcorner::montecarlo::moments [dict values [dict get $values $key $a,$b]]] sd]
                    set error [expr {abs($value - $sd)}]
                    set worst [expr {max($worst, $error)}]
                    incr count
                    if {$error > $tolerance} {
                        lappend problems [format "%s %s at (%d, %d): %s ns in the library against %.*f ns recomputed from the samples" \
                            $cell $group $a $b $value $digits $sd]
                    }
                }
            }
            lappend rows [list $cell $key $group $count [expr {$worst * 1000.0}]]
        }

        # Refuse sigma tables that no table of the samples has
        foreach group [dict keys [dict get $library $cell]] {
            if {[string match *|ocv_* $group] && ![dict exists $expected $group]} {
                lappend problems "$cell $group is written, but no table of the samples has it"
            }
        }
    }
    return [dict create rows $rows problems $problems]
}

# Run OpenSTA on a mapped netlist in one variation mode and read every register's clock
# to Q arcs from its report
# Returns a list of {instance cell edge slew load delay key}, in the library's units.
proc ::epcorner::lvf::Timed {liberty netlist top sdc folder mode} {
    variable quantile
    set log [file join $folder $mode.log]
    set environment [list EPCORNER_LIBERTY=$liberty EPCORNER_NETLIST=$netlist EPCORNER_TOP=$top \
        EPCORNER_SDC=$sdc EPCORNER_POCV_MODE=$mode EPCORNER_QUANTILE=$quantile]
    set script [file join $::epcorner::top sta lvf.tcl]
    set text [::epcorner::paths::Run $folder $log $environment [list [::epcorner::paths::tool sta] -no_init -no_splash -exit $script]]
    ::epcorner::paths::clean $text sta $log
    return [parse_arcs $text $mode $quantile]
}

# Read the clock to Q arcs of an OpenSTA report written by sta/lvf.tcl
# Each block opens with "arc INSTANCE PIN rise|fall" and must hold one line of the clock
# pin PIN and one Q line of that instance, the Q line on that edge; the report ends with
# "end". The clock pin's edge names the arc's timing type. Returns a list of {instance
# cell edge slew load delay key}, where key is the arc's Q|PIN|rising_edge or falling_edge.
proc ::epcorner::lvf::parse_arcs {text mode quantile} {
    set number {-?[0-9]+\.[0-9]+}
    set arcs {}
    set block {}
    set seen_mode 0
    set ended 0
    set line_number 0
    foreach line [split [string map {\r {}} $text] \n] {
        incr line_number
        if {$ended && [string trim $line] ne ""} {::epcorner::fail "report line $line_number: text after the end: $line"}
        if {[regexp {^mode (\S+) quantile (\S+)$} $line -> reported_mode reported_quantile]} {
            if {$reported_mode ne $mode || abs($reported_quantile - $quantile) > 1e-9} {
                ::epcorner::fail "report line $line_number: OpenSTA reports mode $reported_mode at quantile $reported_quantile, not $mode at $quantile"
            }
            set seen_mode 1
        } elseif {[regexp {^arc (\S+) (\S+) (rise|fall)$} $line -> instance pin edge]} {
            if {!$seen_mode} {::epcorner::fail "report line $line_number: an arc before the mode line"}
            if {[llength $block]} {lappend arcs [Arc $block]}
            set block [dict create instance $instance pin $pin edge $edge line $line_number]
        } elseif {[string match "arc *" $line]} {
            ::epcorner::fail "report line $line_number: cannot read '$line'"
        } elseif {$line eq "end"} {
            if {[llength $block]} {lappend arcs [Arc $block]}
            set block {}
            set ended 1
        } elseif {[llength $block]} {
            set instance [dict get $block instance]
            set pin [dict get $block pin]
            if {[string first "$instance/" $line] < 0} continue
            regsub -all {[][{}()*+?.\\^$|]} $instance {\\&} quoted
            if {[regexp "^\\s+($number)\\s+($number)\\s+($number)\\s+(\\^|v)\\s+$quoted/$pin \\((\\S+)\\)\$" $line -> slew - - edge cell]} {
                if {[dict exists $block slew]} {::epcorner::fail "report line $line_number: a second $pin line for $instance"}
                dict set block slew $slew
                dict set block cell $cell
                dict set block timing [expr {$edge eq "^" ? "rising_edge" : "falling_edge"}]
            } elseif {[regexp "^\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\^|v)\\s+$quoted/Q \\((\\S+)\\)\$" $line -> load - delay - edge cell]} {
                if {[dict exists $block delay]} {::epcorner::fail "report line $line_number: a second Q line for $instance"}
                set wanted [expr {[dict get $block edge] eq "rise" ? "^" : "v"}]
                if {$edge ne $wanted} {::epcorner::fail "report line $line_number: $instance/Q moves on '$edge', the arc asks for [dict get $block edge]"}
                dict set block load $load
                dict set block delay $delay
                dict set block qcell $cell
            } else {
                ::epcorner::fail "report line $line_number: cannot read '$line'"
            }
        }
    }
    if {!$ended} {::epcorner::fail "the OpenSTA report has no end line: it is cut short"}
    if {![llength $arcs]} {::epcorner::fail "the OpenSTA report holds no clock to Q arc"}
    return $arcs
}

# Close one arc block of the report
proc ::epcorner::lvf::Arc {block} {
    foreach name {slew delay} {
        if {![dict exists $block $name]} {
            ::epcorner::fail "report line [dict get $block line]: arc [dict get $block instance] [dict get $block edge] has no [expr {$name eq "slew" ? [dict get $block pin] : "Q"}] line"
        }
    }
    if {[dict get $block cell] ne [dict get $block qcell]} {::epcorner::fail "report line [dict get $block line]: [dict get $block pin] and Q name two cells"}
    return [list [dict get $block instance] [dict get $block cell] [dict get $block edge] [dict get $block slew] [dict get $block load] [dict get $block delay] \
        "Q|[dict get $block pin]|[dict get $block timing]"]
}

# Hold each reported clock to Q delay to the library: the nominal table, plus quantile
# times the sigma table in normal mode, both interpolated at the reported slew and load
# An arc is {instance cell edge slew load delay key}, its key Q|PIN|timing_type.
# The tolerance is half a unit of the report's last digit on the delay, plus what the same
# rounding of the printed slew and load moves the expected value. An arc without a sigma
# table is expected at its nominal value, as OpenSTA then has no sigma to add. Returns
# one row an arc: {instance cell edge slew load delay nominal sigma expected tolerance pass}.
proc ::epcorner::lvf::compare {arcs library mode quantile digits} {
    set half [expr {0.5 * 10.0 ** -$digits}]
    set rows {}
    foreach arc $arcs {
        if {[llength $arc] != 7} {::epcorner::fail "garbled arc '$arc'"}
        lassign $arc instance cell edge slew load delay arc_key
        set table [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
        set key "$arc_key|$table"
        if {![dict exists $library $cell $key]} {::epcorner::fail "the library has no $cell $key for $instance"}
        set nominal [dict get $library $cell $key]
        set group "$arc_key|[Group $table]"
        set sigma [expr {[dict exists $library $cell $group] ? [dict get $library $cell $group] : {}}]
        set factor [expr {$mode eq "normal" ? $quantile : 0.0}]
        set expected [Expected $nominal $sigma $factor $slew $load]
        set moved 0.0
        foreach {ds dl} [list $half 0 0 $half] {
            set up [Expected $nominal $sigma $factor [expr {$slew + $ds}] [expr {$load + $dl}]]
            set down [Expected $nominal $sigma $factor [expr {$slew - $ds}] [expr {$load - $dl}]]
            set moved [expr {$moved + abs($up - $down) / 2.0}]
        }
        set tolerance [expr {$half + $moved}]
        set nominal_value [::epcorner::interp::at $nominal $slew $load]
        set sigma_value [expr {[llength $sigma] ? [::epcorner::interp::at $sigma $slew $load] : ""}]
        lappend rows [list $instance $cell $edge $slew $load $delay $nominal_value $sigma_value $expected $tolerance \
            [expr {abs($delay - $expected) <= $tolerance}]]
    }
    return $rows
}

# Return the nominal table plus factor times the sigma table at a point
proc ::epcorner::lvf::Expected {nominal sigma factor slew load} {
    set value [::epcorner::interp::at $nominal $slew $load]
    if {[llength $sigma]} {set value [expr {$value + $factor * [::epcorner::interp::at $sigma $slew $load]}]}
    return $value
}

# Time each design in both modes on a library and hold every clock to Q arc
# Each design is a top in sta/ with its .v and .sdc. An arc is named DESIGN/INSTANCE.
# Returns {rows {scalar LIST normal LIST} problems LIST}.
proc ::epcorner::lvf::timing {liberty folder {tops shift}} {
    variable quantile

    # Name the files absolutely, since the tools run in their own folders
    set liberty [file normalize $liberty]
    set folder [file normalize $folder]
    file delete -force $folder
    set library [::epcorner::liberty::read $liberty]
    set rows [dict create scalar {} normal {}]
    set problems {}
    foreach top $tops {
        set verilog [file join $::epcorner::top sta $top.v]
        set sdc [file join $::epcorner::top sta $top.sdc]
        foreach path [list $verilog $sdc] {
            if {![file readable $path]} {::epcorner::fail "lvf check: no design file $path"}
        }
        set netlist [::epcorner::paths::Map $liberty $verilog $top [file join $folder $top]]
        foreach mode {scalar normal} {
            ::epcorner::say "lvf check: timing $top in $mode mode"
            set arcs [Timed $liberty $netlist $top $sdc [file join $folder $top $mode] $mode]
            set compared [compare $arcs $library $mode $quantile 6]
            set edges {}
            foreach row $compared {
                lassign $row instance cell edge slew load delay - - expected tolerance pass
                dict lappend rows $mode [lreplace $row 0 0 $top/$instance]
                dict set edges $edge 1
                if {!$pass} {
                    lappend problems [format "%s mode: %s/%s %s clock to Q %s is %s ns, the library gives %.6f ns within %.6f ns" \
                        $mode $top $instance $cell $edge $delay $expected $tolerance]
                }
            }
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} {lappend problems "$mode mode: no $edge clock to Q arc was reported in $top"}
            }
        }
    }
    return [dict create rows $rows problems $problems]
}

# Check the LVF of a scope's written library: the read-back, the point off the grid and
# OpenSTA in both modes, and write the report
# Returns {problems LIST misses LIST report PATH}; misses are the tables left out off the
# grid, which fail CI and stand on signoff/pending in the main job.
proc ::epcorner::lvf::check {build scope made} {
    variable designs
    lassign [::epcorner::cli::Load] criteria cells
    set names [::epcorner::spec::sample $cells $scope montecarlo]
    if {![llength $names]} {::epcorner::fail "scope $scope has no Monte Carlo cells, so it has no sigma tables to check"}
    set library [file join $build liberty $scope [dict get $criteria corner].lib]
    set unseen_path [file join [folder $build $scope] unseen.tcl]
    if {![file exists $unseen_path]} {::epcorner::fail "no sigma figures off the grid: $unseen_path (run the Monte Carlo stage first)"}
    set unseen [::epcorner::read_variable $unseen_path rows]
    set misses [read_misses $build $scope $names]

    # Read back, then time the register
    ::epcorner::say "lvf check: reading every sigma value of $library back"
    set back [readback $library $build $scope $names]
    if {![dict exists $designs $scope]} {::epcorner::fail "lvf check: no OpenSTA design for scope $scope"}
    set timed [timing $library [file join $build runs $scope lvf] [dict get $designs $scope]]
    set problems [concat [dict get $back problems] [dict get $timed problems]]
    set path [file join $build reports $scope lvf.md]
    ::epcorner::spit $path [::epcorner::report::headed [Report $library $scope $criteria $unseen $back $timed $misses $problems] $made]
    ::epcorner::say "lvf check: wrote $path"
    foreach problem $problems {::epcorner::say "  $problem"}
    foreach miss $misses {::epcorner::say "  left out: [join $miss { }]"}
    return [dict create problems $problems misses $misses report $path]
}

# Write the LVF report of a scope
proc ::epcorner::lvf::Report {library scope criteria unseen back timed misses problems} {
    variable quantile
    variable designs
    set tops [dict get $designs $scope]
    set pct [dict get $criteria sigma_unseen_pct]
    set floor [dict get $criteria sigma_unseen_ps]
    set counts {}
    foreach row [dict get $back rows] {
        lassign $row cell key group count worst
        dict set counts $cell|$key [list $count $worst]
    }
    set lines [list "# LVF sigma tables" "" \
        "The nominal library $library carries an LVF table with `sigma_type : early_and_late` beside every table whose Monte Carlo samples passed their checks, in the same timing group: `ocv_sigma_cell_rise` and `ocv_sigma_cell_fall` beside the delays, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` beside the transitions, and `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` beside the constraints. Each value is the standard deviation, with N - 1, of the samples at that point of the table's sigma grid, in ns." "" \
        "## Sigma tables" "" \
        "Every table is also held at one point off its sigma grid, the centre of the grid's upper interval on each axis, which the same samples measured: the deviation of the samples there against the table interpolated there must agree within $pct % or $floor ps, whichever is larger. A table that misses is left out of the library. Every value of the written tables was then read back from the library and compared with the deviation recomputed from the samples' values file, to the printed precision (read back: values compared, largest difference)." "" \
        "| cell | table | sigma grid | sigma at the reference point (ps) | point off the grid | samples there (ps) | table there (ps) | error (ps) | bound (ps) | read back | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $unseen {
        set cell [dict get $row cell]
        set key [dict get $row key]
        if {![dict exists $row x]} {
            lappend lines [::epcorner::report::row [list $cell $key - - - - - - - - [dict get $row result]]]
            continue
        }
        set where [format %g [dict get $row x]][expr {[dict get $row y] eq "" ? "" : ", [format %g [dict get $row y]]"}]
        set read [expr {[dict exists $counts $cell|$key] ? [format "%d, %.4f ps" {*}[dict get $counts $cell|$key]] : "-"}]
        lappend lines [::epcorner::report::row [list $cell $key [dict get $row grid] [format %.3f [expr {[dict get $row reference_sd] * 1000}]] \
            "($where)" [format %.3f [expr {[dict get $row direct] * 1000}]] [format %.3f [expr {[dict get $row interpolated] * 1000}]] \
            [format %+.3f [dict get $row error_ps]] [format %.3f [dict get $row bound_ps]] $read [dict get $row result]]]
    }

    # Show OpenSTA's arcs in both modes
    lappend lines "" "## OpenSTA" "" \
        "OpenSTA timed [join [lmap top $tops {string cat sta/$top.v}] { and }], mapped by Yosys onto the library, each with an ideal clock of 0.05 ns transition (its .sdc file beside it), once in `scalar` mode and once in `normal` mode at quantile $quantile, each mode set before the library was read (sta/lvf.tcl). With an ideal clock the clock to Q arc (from CLK, or from GATE_N on the latch, whose arc starts on the falling clock) is the first arc of each path that carries sigma, so its increment in `report_checks` is its own nominal delay plus $quantile times its own sigma. Each clock to Q delay of the report must equal the nominal table in scalar mode, and the nominal table plus $quantile times the sigma table in normal mode, both interpolated bilinearly at the reported clock slew and load, within half a unit of the report's sixth decimal plus what that rounding of the slew and load moves the expected value." "" \
        "| instance | cell | edge | clock slew (ns) | load (pF) | nominal table (ns) | sigma table (ps) | scalar (ns) | normal (ns) | nominal + $quantile sigma (ns) | tolerance (ns) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach scalar [dict get $timed rows scalar] normal [dict get $timed rows normal] {
        lassign $scalar instance cell edge slew load delay nominal - - - scalar_pass
        lassign $normal instance2 - edge2 slew2 load2 delay2 - sigma expected tolerance normal_pass
        if {$instance2 ne $instance || $edge2 ne $edge} {::epcorner::fail "the two modes report the arcs in another order: $instance $edge, $instance2 $edge2"}
        set tolerance [expr {max($tolerance, [lindex $scalar 9])}]
        set printed none
        if {$sigma ne ""} {set printed [format %.3f [expr {$sigma * 1000}]]}
        lappend lines [::epcorner::report::row [list $instance $cell $edge $slew $load [format %.6f $nominal] \
            $printed $delay $delay2 [format %.6f $expected] \
            [format %.6f $tolerance] [expr {$scalar_pass && $normal_pass ? "pass" : "FAIL"}]]]
    }
    lappend lines "" "OpenSTA 3.1 reads `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` with no warning but does not apply them, because its reader looks the groups up under a misspelled name (`ocv_sigma_{}_constraiint`), so the constraint sigma tables are held to the samples by the read-back and the point off the grid alone." ""
    lappend lines "[llength $misses] tables left out off the grid, [llength $problems] problems." ""
    foreach miss $misses {lappend lines "- left out: [lindex $miss 0] `[lindex $miss 1]`: [lindex $miss 2]"}
    foreach problem $problems {lappend lines "- $problem"}
    return "[join $lines \n]\n"
}

# Command line: check the LVF of a scope's library and fail on any problem or miss
proc ::epcorner::lvf::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci build build spec spec}] options
    dict with options {}
    ::epcorner::cli::SpecFolder $spec
    set made [::epcorner::report::heading "bin/epcorner lvf-check --scope $scope"]
    set result [check $build $scope $made]
    set problems [dict get $result problems]
    set misses [dict get $result misses]
    if {[llength $problems] || [llength $misses]} {
        ::epcorner::fail "lvf check: [llength $problems] problems, [llength $misses] sigma tables miss off the grid"
    }
    ::epcorner::say "lvf check: passed"
    return $result
}
