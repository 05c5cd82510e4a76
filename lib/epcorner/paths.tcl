# Timed-path check

namespace eval ::epcorner::paths {
    variable limit 10.0
    variable statistical {stat3_slow stat3_fast}
    variable criteria {}
    variable cells {}
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}

    # Designs in sta/ with the cells each maps onto and the inputs held at one level after the first clock edge
    # The scan register shifts si with en low, so its clock passes the gate on SCE alone.
    variable designs {
        shift {
            title "shift register" top shift
            cells {sg13g2_dfrbp_1 4}
            held {}
        }
        gated {
            title "gated shift register" top gated_shift
            cells {sg13g2_slgcp_1 1 sg13g2_dfrbp_1 4}
            held {en 1}
        }
        scan {
            title "scan shift register" top scan_shift
            cells {sg13g2_slgcp_1 1 sg13g2_sdfrbpq_1 3 sg13g2_dfrbp_1 1}
            held {en 0 se 1 din 0}
        }
    }
}

# Return the criteria and cells, read once from the spec
proc ::epcorner::paths::Spec {} {
    variable criteria
    variable cells
    if {$criteria eq ""} {lassign [::epcorner::cli::Load] criteria cells}
    return [list $criteria $cells]
}

# Return the characterisation criteria
proc ::epcorner::paths::Criteria {} {
    return [lindex [Spec] 0]
}

# Look up a design
proc ::epcorner::paths::layout {name} {
    variable designs
    if {![dict exists $designs $name]} {
        ::epcorner::fail "unknown design $name (known: [join [dict keys $designs] {, }])"
    }
    return [dict merge [dict get $designs $name] [dict create name $name]]
}

# Tell the nominal corner from a statistical one
proc ::epcorner::paths::corner_kind {name} {
    variable statistical
    set nominal [dict get [Criteria] corner]
    if {$name eq $nominal} {return nominal}
    if {$name in $statistical} {return statistical}
    ::epcorner::fail "unknown corner $name (known: [join [list $nominal {*}$statistical] {, }])"
}

# Confirm the library holds every cell of a design
proc ::epcorner::paths::confirm_library {text layout path} {
    set missing {}
    foreach cell [dict keys [dict get $layout cells]] {
        if {![regexp "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text]} {lappend missing $cell}
    }
    if {[llength $missing]} {
        ::epcorner::fail "library $path holds no [join $missing {, }], which the [dict get $layout name] design needs"
    }
}

# Name the pins of each cell by their role, from the spec
proc ::epcorner::paths::roles {names} {
    set cells [lindex [Spec] 1]
    set roles {}
    foreach name $names {
        if {![dict exists $cells cells $name]} {::epcorner::fail "spec/cells.tcl has no cell $name"}
        set entry [dict get $cells cells $name]
        set role [dict create kind [dict get $entry kind] clock [dict get $entry clock] \
            output [lindex [dict get $entry outputs] 0]]
        switch -- [dict get $entry kind] {
            flop {
                if {![dict exists $entry clear]} {::epcorner::fail "$name has no clear pin to start the register from"}
                foreach key {data clear scan_in scan_enable} {
                    if {[dict exists $entry $key]} {dict set role $key [dict get $entry $key]}
                }
            }
            gate {
                foreach key {enable test} {dict set role $key [dict get $entry $key]}
            }
            default {
                ::epcorner::fail "$name is a [dict get $entry kind], which the timed-path check does not place"
            }
        }
        dict set roles $name $role
    }
    return $roles
}

# Return the input pins a role times against the clock
proc ::epcorner::paths::checked_pins {role} {
    set pins {}
    foreach key {data scan_in scan_enable enable test} {
        if {[dict exists $role $key]} {lappend pins [dict get $role $key]}
    }
    return $pins
}

# Run the timed-path check on one design
# The corner is a dict of name, build and scope. With none, or at the nominal corner, the netlist
# is simulated once with every shift at zero. A statistical corner reads its shift vectors from
# the build and simulates once for each clock-to-Q edge (see runs in pathdeck.tcl).
proc ::epcorner::paths::check {liberty workdir {name shift} {corner {}}} {
    variable limit
    set started [clock milliseconds]
    set layout [layout $name]
    if {![dict exists $corner name]} {dict set corner name [dict get [Criteria] corner]}
    set kind [corner_kind [dict get $corner name]]
    set top [dict get $layout top]
    set liberty [file normalize $liberty]
    set workdir [file normalize $workdir]
    set sources [file join $::epcorner::top sta]
    set verilog [file join $sources $top.v]
    set sdc [file join $sources $top.sdc]
    foreach path [list $verilog $sdc [file join $sources map.tcl] [file join $sources report.tcl]] {
        if {![file readable $path]} {::epcorner::fail "missing $path"}
    }
    if {![file readable $liberty]} {::epcorner::fail "cannot read Liberty $liberty"}
    if {[string match $sources/* $workdir/]} {::epcorner::fail "work folder $workdir lies under $sources"}
    set library [::epcorner::slurp $liberty]
    confirm_library $library $layout $liberty
    set roles [roles [dict keys [dict get $layout cells]]]
    file mkdir $workdir

    # Map the register onto the library
    ::epcorner::say "paths: mapping $verilog with Yosys"
    set netlist [Map $liberty $verilog $top $workdir]
    set design [read_netlist [::epcorner::slurp $netlist]]
    confirm_design $design $layout $roles

    # Time the mapped netlist
    ::epcorner::say "paths: timing $netlist with OpenSTA"
    set text [Time $liberty $netlist $top $sdc $workdir [resets $design $roles]]
    set report [parse_report $text]
    set constraints [dict get $report constraints]
    set tables [::epcorner::liberty::read $liberty]
    set expected [expected_paths $design $roles $tables]
    confirm_report $report $expected
    set absent {}
    set unlaunched [Unlaunched $design $roles $tables]
    set named {}
    dict for {item arc} $unlaunched {
        if {[dict exists $named $arc [lindex $item 1]]} continue
        dict set named $arc [lindex $item 1] 1
        lappend absent "paths launched on the [lindex $item 1] of net [lindex $item 0] by [lindex $arc 0]: the library left out [lindex $arc 1], which stands on signoff/pending, so they are not timed"
    }
    foreach item [expected_paths $design $roles] {
        if {$item ni $expected} {
            lassign $item section pin edge

            # Name a path once, under the arc that launches it
            set net $pin
            if {[regexp {^(.*)/([^/]+)$} $pin -> instance port]} {set net [dict get $design instances $instance pins $port]}
            if {[dict exists $unlaunched [list $net $edge]]} continue
            lappend absent "$section $pin $edge: the library holds no table for this check, which was left out and stands on signoff/pending"
        }
    }

    # Write one deck for each run of the corner
    set header [read_header $library]
    set plan [stimulus $design $layout $roles $constraints $header]
    set runs [runs $corner $kind $roles $workdir]
    set decks {}
    foreach run $runs {
        set deck [deck $design $roles $constraints $header $plan [dict get $run vectors] [dict get $run edges]]
        dict set decks [dict get $run folder] $deck
    }

    # Simulate the same netlist and keep each run's own edges
    set count [dict size [dict get $design instances]]
    if {[llength $runs] == 1} {
        ::epcorner::say "paths: simulating $count cells with ngspice in [dict get [lindex $runs 0] folder]"
    } else {
        ::epcorner::say "paths: simulating $count cells with ngspice at [dict get $corner name], [llength $runs] runs side by side in [file join $workdir spice]"
    }
    set outputs [Simulate [dict map {folder deck} $decks {dict get $deck text}]]
    set crossings {}
    dict for {folder deck} $decks {
        set values [parse_measures [dict get $outputs $folder] [dict get $deck measures]]
        set crossings [dict merge $crossings [crossings $values $plan]]
    }

    # Compare each simulated path
    set scale [dict get $constraints timescale]
    set rows {}
    set notes $absent
    foreach path [dict get $report paths] {
        set section [dict get $path section]
        if {$section ni {setup hold}} continue
        set label [path_label $path]
        set launch [dict get $path launch]
        # Skip paths from an input port: their arrival is the input delay alone, with no cell to simulate.
        if {$launch eq ""} {
            lappend notes "$section $label: input delay only, no cell to simulate"
            continue
        }
        set node [pin_node $design [dict get $plan chain nodes] [dict get $path endpin]]
        set key [list $node [dict get $path edge]]
        if {![dict exists $crossings $key]} {
            ::epcorner::fail "no simulated crossing for $section $label"
        }
        set crossing [dict get $crossings $key]
        if {[dict get $crossing driver] ne $launch} {
            ::epcorner::fail "$section $label: the netlist drives $node from [dict get $crossing driver], not $launch"
        }
        set sta [expr {[dict get $path delay] * $scale * 1e12}]
        set spice [expr {[dict get $crossing delay] * 1e12}]
        lappend rows [dict merge [dict create name "$section $label"] [compare $sta $spice $limit]]
    }
    set clock_rows [latencies $report $design $plan $crossings $scale $limit]

    # Check every reported slack
    set slacks {}
    foreach path [dict get $report paths] {
        set name "[dict get $path section] [path_label $path]"
        set slack [expr {[dict get $path slack] * $scale * 1e12}]
        set status [expr {[dict get $path status] eq "MET" ? "pass" : "fail"}]
        dict set slacks $name [dict create slack_ps $slack result $status]
        if {$status ne "pass"} {::epcorner::say [format "paths: %s: slack %.1f ps VIOLATED" $name $slack]}
    }
    set gating [gate_checks $report $design $roles $scale]

    # Print the tables and the verdict
    # The clock latency through a gate is held to the same bound as the paths.
    foreach line [table $rows] {::epcorner::say $line}
    if {[llength $clock_rows]} {
        foreach line [table $clock_rows] {::epcorner::say "clock latency: $line"}
    }
    foreach check $gating {
        ::epcorner::say [format "paths: %s %s %s checked as '%s', library time %.1f ps, slack %.1f ps" \
            [dict get $check section] [dict get $check pin] [dict get $check edge] [dict get $check endkind] \
            [dict get $check library_ps] [dict get $check slack_ps]]
    }
    foreach note $notes {::epcorner::say "paths: $note"}
    set result [verdict [concat $rows $clock_rows] $slacks]
    set worst [worst [concat $rows $clock_rows]]
    set met [llength [lsearch -all -exact [lmap slack [dict values $slacks] {dict get $slack result}] pass]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    ::epcorner::say [format "paths: worst %s at %+.2f %%, %d paths compared, %d slacks met of %d, %s in %.1f s" \
        [dict get $worst name] [dict get $worst error_pct] [llength $rows] \
        $met [dict size $slacks] $result $seconds]
    set paths {}
    foreach row $rows {
        dict set paths [dict get $row name] [dict remove $row name]
    }
    set cells [lmap {cell count} [dict get $layout cells] {list $count $cell}]
    set clocks {}
    foreach row $clock_rows {
        dict set clocks [dict get $row name] [dict remove $row name]
    }
    return [dict create result $result paths $paths clocks $clocks slacks $slacks worst $worst notes $notes gating $gating \
        cells $cells plan [dict remove $plan chain clocking drives] \
        corner [dict create name [dict get $corner name] kind $kind runs [describe_runs $runs] \
            vectors [expr {$kind eq "nominal" ? "" : [vectors_file $corner]}]]]
}

# Compare the clock latency through each gate
# OpenSTA takes the late latency for the launch of a setup path and the capture of a hold or removal
# path, and the early latency for the others. Both are held against the one simulated gate delay.
proc ::epcorner::paths::latencies {report design plan crossings scale limit} {
    set nodes [dict get $plan chain nodes]
    set gates [dict get $plan clocking gates]
    set found {}
    foreach path [dict get $report paths] {
        set late [expr {[dict get $path type] eq "max"}]
        set sides {}
        if {[dict get $path launch] ne ""} {
            lappend sides [dict get $path launch]/CLK [dict get $path latency] [expr {$late ? "late" : "early"}]
        }
        if {[dict exists $path capture]} {
            lappend sides [dict get $path capture] [dict get $path capture_latency] [expr {$late ? "early" : "late"}]
        }
        foreach {pin value timing} $sides {
            set node [pin_node $design $nodes $pin]
            if {[dict exists $gates $node]} {dict lappend found [list $timing $node] $value}
        }
    }

    # Hold every latency of one kind to the gate's simulated delay
    set rows {}
    foreach key [lsort [dict keys $found]] {
        lassign $key timing node
        set gate [dict get $gates $node]
        set values [dict get $found $key]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$high - $low > 2e-4} {
            ::epcorner::fail [format "OpenSTA reports %s clock latencies from %.4f to %.4f at %s" $timing $low $high [dict get $gate pin]]
        }
        set crossing [list $node rise]
        if {![dict exists $crossings $crossing]} {::epcorner::fail "no simulated crossing at [dict get $gate pin]"}
        if {[dict get $crossings $crossing driver] ne [dict get $gate name]} {
            ::epcorner::fail "the netlist drives $node from [dict get $crossings $crossing driver], not [dict get $gate name]"
        }
        set sta [expr {$high * $scale * 1e12}]
        set spice [expr {[dict get $crossings $crossing delay] * 1e12}]
        set name "$timing clock [dict get $plan clock]->[dict get $gate pin] rise"
        lappend rows [dict merge [dict create name $name] [compare $sta $spice $limit]]
    }
    return $rows
}

# Collect the checks on each clock gate's enable pins
proc ::epcorner::paths::gate_checks {report design roles scale} {
    set pins {}
    dict for {name instance} [dict get $design instances] {
        set role [dict get $roles [dict get $instance cell]]
        if {[dict get $role kind] ne "gate"} continue
        foreach key {enable test} {lappend pins $name/[dict get $role $key]}
    }
    set checks {}
    foreach path [dict get $report paths] {
        if {[dict get $path endpin] ni $pins} continue
        lappend checks [dict create section [dict get $path section] pin [dict get $path endpin] \
            edge [dict get $path edge] endkind [dict get $path endkind] \
            library_ps [expr {[dict get $path margin] * $scale * 1e12}] \
            slack_ps [expr {[dict get $path slack] * $scale * 1e12}]]
    }
    return $checks
}

# Name a reported path
proc ::epcorner::paths::path_label {path} {
    set from [expr {[dict get $path launch] eq "" ? [dict get $path start] : "[dict get $path launch]/CLK"}]
    return "$from->[dict get $path endpin] [dict get $path edge]"
}

# Find a pin's deck node
proc ::epcorner::paths::pin_node {design nodes pin} {
    if {[regexp {^(.+)/(\w+)$} $pin -> instance name]} {
        if {![dict exists $design instances $instance pins $name]} {::epcorner::fail "netlist has no pin $pin"}
        set net [dict get $design instances $instance pins $name]
    } else {
        set net $pin
    }
    if {![dict exists $nodes $net]} {::epcorner::fail "netlist has no net for $pin"}
    return [dict get $nodes $net]
}

# Compare STA with ngspice
proc ::epcorner::paths::compare {sta spice limit} {
    if {![::epcorner::is_number $sta] || ![::epcorner::is_number $spice] || $spice <= 0} {
        ::epcorner::fail "cannot compare STA $sta ps with ngspice $spice ps"
    }
    set error [expr {($sta - $spice) / $spice * 100.0}]
    set result [expr {abs($error) <= $limit ? "pass" : "fail"}]
    return [dict create sta_ps $sta ngspice_ps $spice error_pct $error result $result]
}

# Decide the verdict
proc ::epcorner::paths::verdict {rows slacks} {
    if {![llength $rows]} {::epcorner::fail "no flip-flop launched path was compared"}
    foreach row $rows {
        if {[dict get $row result] ne "pass"} {return fail}
    }
    dict for {name slack} $slacks {
        if {[dict get $slack result] ne "pass"} {return fail}
    }
    return pass
}

# Pick the largest error
proc ::epcorner::paths::worst {rows} {
    if {![llength $rows]} {::epcorner::fail "no compared path to rank"}
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} {set worst $row}
    }
    return $worst
}

# Find a tool
proc ::epcorner::paths::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {::epcorner::fail "$name is not on PATH"}
    return [lindex $path 0]
}

# Run a tool in a folder
proc ::epcorner::paths::Run {folder log environment command} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec env {*}$environment {*}$command >& $log
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        ::epcorner::fail "[file tail [lindex $command 0]] exited with status $status[Quote $log]"
    } trap CHILDKILLED {- options} {
        ::epcorner::fail "[file tail [lindex $command 0]] was killed ([lindex [dict get $options -errorcode] 2])[Quote $log]"
    } finally {
        cd $here
    }
    return [::epcorner::slurp $log]
}

# Quote a log's first error
proc ::epcorner::paths::Quote {log} {
    set text [expr {[file readable $log] ? [::epcorner::slurp $log] : ""}]
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M} $line]} {return ": [string trim $line] (see $log)"}
    }
    return ", see $log"
}

# Reject warnings and errors
proc ::epcorner::paths::clean {text tool log} {
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            ::epcorner::fail "$tool printed '[string trim $line]', see $log"
        }
    }
}

# Map with Yosys
proc ::epcorner::paths::Map {liberty verilog top workdir} {
    set folder [file join $workdir yosys]
    set netlist [file join $folder ${top}_mapped.v]
    set log [file join $folder yosys.log]
    file delete $netlist
    set environment [list TMPDIR=/tmp EPCORNER_VERILOG=$verilog EPCORNER_TOP=$top \
        EPCORNER_LIBERTY=$liberty EPCORNER_NETLIST=$netlist]
    set text [Run $folder $log $environment [list [tool yosys] -c [file join $::epcorner::top sta map.tcl]]]
    clean $text yosys $log
    if {![regexp {(?n)^End of script\.} $text]} {::epcorner::fail "Yosys did not reach the end of its script, see $log"}
    if {![file readable $netlist]} {::epcorner::fail "Yosys wrote no netlist, see $log"}
    return $netlist
}

# List the clear pins of a design's registers, as instance/pin; a tied pin has no check
proc ::epcorner::paths::resets {design roles} {
    set pins {}
    dict for {name instance} [dict get $design instances] {
        set role [dict get $roles [dict get $instance cell]]
        if {![dict exists $role clear]} continue
        set clear [dict get $role clear]
        if {[dict get $instance pins $clear] in {1'b0 1'b1}} continue
        lappend pins $name/$clear
    }
    return [lsort $pins]
}

# Time with OpenSTA
# OpenSTA takes a register pin as asynchronous only while the library holds its clear
# arc, so the clear pins are named to the script, which reports their recovery and
# removal checks even where a corner left that arc out.
proc ::epcorner::paths::Time {liberty netlist top sdc workdir {resets {}}} {
    set folder [file join $workdir sta]
    set log [file join $folder sta.log]
    set environment [list EPCORNER_LIBERTY=$liberty EPCORNER_NETLIST=$netlist EPCORNER_TOP=$top EPCORNER_SDC=$sdc \
        EPCORNER_RESETS=[join $resets { }]]
    set script [file join $::epcorner::top sta report.tcl]
    set text [Run $folder $log $environment [list [tool sta] -no_init -no_splash -exit $script]]
    clean $text sta $log
    return $text
}

# Read a Yosys netlist
# A pin tied to a constant reads as the net 1'b0 or 1'b1.
proc ::epcorner::paths::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set text [string map {\n { } \t { }} $text]
    if {![regexp {^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $text -> module portlist body]} {
        ::epcorner::fail "netlist is not one module ending in endmodule"
    }
    set identifier {[A-Za-z_][A-Za-z0-9_$]*(?:\[[0-9]+\])?}
    set ports {}
    set instances {}
    set aliases {}
    foreach statement [split $body \;] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|inout)\s+(\w+)$} $statement -> direction name]} {
            dict set ports $name $direction
        } elseif {[regexp {^wire\s+(\[[0-9]+:[0-9]+\]\s+)?\w+$} $statement]} {
        } elseif {[regexp "^assign\\s+($identifier)\\s*=\\s*($identifier)\$" $statement -> left right]} {
            lappend aliases $left $right
        } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
            if {![regexp {^[A-Za-z_]\w*$} $cell]} {::epcorner::fail "netlist holds unmapped cell $cell ($name)"}
            if {[dict exists $instances $name]} {::epcorner::fail "netlist repeats instance $name"}
            set pins {}
            foreach connection [split $connections ,] {
                set connection [string trim $connection]
                if {[regexp {^\.(\w+)\s*\(\s*\)$} $connection -> pin]} {
                    dict set pins $pin ""
                } elseif {[regexp {^\.(\w+)\s*\(\s*1'[bh]([01])\s*\)$} $connection -> pin level]} {
                    dict set pins $pin 1'b$level
                } elseif {[regexp "^\\.(\\w+)\\s*\\(\\s*($identifier)\\s*\\)\$" $connection -> pin net]} {
                    dict set pins $pin $net
                } else {
                    ::epcorner::fail "netlist: cannot read connection '$connection' of $name"
                }
            }
            dict set instances $name [dict create cell $cell pins $pins]
        } else {
            ::epcorner::fail "netlist: cannot read '$statement'"
        }
    }
    foreach port [split $portlist ,] {
        set port [string trim $port]
        if {![dict exists $ports $port]} {::epcorner::fail "netlist port $port has no direction"}
    }
    return [dict create module $module ports $ports instances $instances aliases $aliases]
}

# Confirm the mapped cells
proc ::epcorner::paths::confirm_design {design layout roles} {
    set wanted [dict get $layout cells]
    if {[dict get $design module] ne [dict get $layout top]} {
        ::epcorner::fail "netlist module is [dict get $design module], not [dict get $layout top]"
    }
    set counts {}
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        if {![dict exists $wanted $cell]} {
            ::epcorner::fail "netlist instance $name is $cell, which the [dict get $layout name] design does not use"
        }
        set role [dict get $roles $cell]
        set pins [list [dict get $role clock] [dict get $role output] {*}[checked_pins $role]]
        if {[dict exists $role clear]} {lappend pins [dict get $role clear]}
        foreach pin $pins {
            if {![dict exists $instance pins $pin] || [dict get $instance pins $pin] eq ""} {
                ::epcorner::fail "netlist instance $name leaves $pin open"
            }
        }
        dict incr counts $cell
    }
    dict for {cell count} $wanted {
        set found [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$found != $count} {::epcorner::fail "netlist holds $found $cell, not $count"}
    }
    dict for {port direction} [dict get $design ports] {
        if {$direction eq "inout"} {::epcorner::fail "netlist port $port is inout"}
    }
}

# List the expected paths
# A pin tied to a constant carries no check, as in OpenSTA.
# With tables (cell -> table key -> table, as liberty::read gives them), a check is
# expected only where the library holds its table; a table left out has no check.
proc ::epcorner::paths::expected_paths {design roles {tables {}}} {
    set expected {}
    set unlaunched [Unlaunched $design $roles $tables]
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        set role [dict get $roles $cell]
        set clock [dict get $role clock]
        foreach pin [checked_pins $role] {
            if {[dict get $instance pins $pin] in {1'b0 1'b1}} continue
            foreach section {setup hold} {
                foreach edge {rise fall} {
                    if {![Holds $tables $cell "$pin|$clock|${section}_rising|${edge}_constraint"]} continue
                    if {[dict exists $unlaunched [list [dict get $instance pins $pin] $edge]]} continue
                    lappend expected [list $section $name/$pin $edge]
                }
            }
        }
        if {[dict exists $role clear]} {
            set clear [dict get $role clear]
            foreach section {recovery removal} {
                if {![Holds $tables $cell "$clear|$clock|${section}_rising|rise_constraint"]} continue
                lappend expected [list $section $name/$clear rise]
            }
        }
    }
    dict for {port direction} [dict get $design ports] {
        if {$direction ne "output"} continue
        foreach section {setup hold} {
            foreach edge {rise fall} {
                if {[dict exists $unlaunched [list $port $edge]]} continue
                lappend expected [list $section $port $edge]
            }
        }
    }
    return [lsort $expected]
}

# List the net edges that no flip-flop launches because the library left out that
# edge of its clock-to-output arc: {net edge} -> the instance and its arc
proc ::epcorner::paths::Unlaunched {design roles tables} {
    set result {}
    if {![dict size $tables]} {return $result}

    # Key every net and port by its node, so that an assigned port meets its driver
    set nodes [nodes $design]
    set aliases {}
    dict for {net node} $nodes {dict lappend aliases $node $net}
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        set role [dict get $roles $cell]
        if {[dict get $role kind] ne "flop"} continue
        set output [dict get $role output]
        if {![dict exists $instance pins $output]} continue
        set net [dict get $instance pins $output]
        if {$net eq "" || $net in {1'b0 1'b1}} continue
        foreach edge {rise fall} {
            set key "$output|[dict get $role clock]|rising_edge|cell_$edge"
            if {[Holds $tables $cell $key]} continue
            foreach alias [dict get $aliases [dict get $nodes $net]] {dict set result [list $alias $edge] "$name $key"}
        }
    }
    return $result
}

# Test that a library holds a table; with no tables given, every table is taken as held
proc ::epcorner::paths::Holds {tables cell key} {
    if {![dict size $tables]} {return 1}
    if {![dict exists $tables $cell]} {::epcorner::fail "the library holds no cell $cell"}
    return [dict exists $tables $cell $key]
}

# Match report and netlist
proc ::epcorner::paths::confirm_report {report expected} {
    set found {}
    foreach path [dict get $report paths] {
        lappend found [list [dict get $path section] [dict get $path endpin] [dict get $path edge]]
    }
    set found [lsort $found]
    if {$found ne $expected} {
        set missing {}
        foreach item $expected {if {$item ni $found} {lappend missing $item}}
        set extra {}
        foreach item $found {if {$item ni $expected} {lappend extra $item}}
        ::epcorner::fail "report paths do not match the netlist: missing {$missing}, unexpected {$extra}, [llength $found] found"
    }
}

# Parse the OpenSTA report
proc ::epcorner::paths::parse_report {text} {
    set sections [Sections $text {units clocks ports setup hold recovery removal nets end}]
    set constraints [Constraints $sections]

    # Read the paths of each check
    set paths {}
    foreach section {setup hold recovery removal} {
        foreach block [Blocks [dict get $sections $section] {^Startpoint: } "No paths found."] {
            set path [parse_path $block]
            dict set path section $section
            lappend paths $path
        }
    }

    # Read the nets and the end
    set nets {}
    foreach block [Blocks [dict get $sections nets] {^Net }] {
        lappend nets {*}[parse_net $block]
    }
    foreach item [dict get $sections end] {
        lassign $item number line
        if {[string trim $line] ne ""} {::epcorner::fail "report line $number: text after the end: $line"}
    }
    return [dict create constraints $constraints paths $paths nets $nets]
}

# Parse the units, clocks and ports of an OpenSTA report
proc ::epcorner::paths::parse_constraints {text} {
    return [Constraints [Sections $text {units clocks ports}]]
}

# Split an OpenSTA report into its sections
# Every named section must come once and in order, and a warning or error anywhere fails.
proc ::epcorner::paths::Sections {text names} {
    set sections {}
    set section ""
    set number 0
    foreach line [split [string map {\r {}} $text] \n] {
        incr number
        if {[regexp -nocase {warning|error} $line]} {
            ::epcorner::fail "report line $number: [string trim $line]"
        }
        if {[regexp {^section (\S+)$} $line -> next]} {
            set position [lsearch -exact $names $next]
            if {$position < 0} {::epcorner::fail "report line $number: unknown section $next"}
            if {$position != [dict size $sections]} {
                ::epcorner::fail "report line $number: section $next out of order after {[dict keys $sections]}"
            }
            dict set sections $next {}
            set section $next
        } elseif {$section ne ""} {
            dict lappend sections $section [list $number $line]
        } elseif {[string trim $line] ne ""} {
            ::epcorner::fail "report line $number: text before the first section: $line"
        }
    }
    if {[dict keys $sections] ne $names} {
        ::epcorner::fail "report sections {[dict keys $sections]} are not {$names}: the report is cut short"
    }
    return $sections
}

# Split the lines of a section into blocks, each opened by a line that matches start
# A check with no table reports the none line, which closes a block and opens none.
proc ::epcorner::paths::Blocks {items start {none {}}} {
    set blocks {}
    set block {}
    foreach item $items {
        lassign $item number line
        set empty [expr {$none ne "" && [string trim $line] eq $none}]
        if {([regexp $start $line] || $empty) && [llength $block]} {
            lappend blocks $block
            set block {}
        }
        if {$empty || (![llength $block] && [string trim $line] eq "")} continue
        if {![llength $block] && ![regexp $start $line]} {
            ::epcorner::fail "report line $number: cannot read '$line'"
        }
        lappend block $item
    }
    if {[llength $block]} {lappend blocks $block}
    return $blocks
}

# Read the units, the clock and the ports from their report sections
# The deck takes one transition for both edges of an input and one arrival from the rising
# clock edge, so any report that holds more than that fails rather than being averaged.
proc ::epcorner::paths::Constraints {sections} {
    variable number
    set constraints [dict create clocks {} transitions {} delays {} loads {}]
    set prefixes {{} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # Drop blank lines
    foreach section {units clocks ports} {
        dict set sections $section [lmap item [dict get $sections $section] {
            if {[string trim [lindex $item 1]] eq ""} continue
            set item
        }]
    }

    # Read the time and capacitance units
    foreach item [dict get $sections units] {
        lassign $item line text
        if {![regexp "^ (\\w+) ($number)(\[A-Za-z\]+)\$" $text -> quantity value unit]} {
            ::epcorner::fail "report line $line: cannot read '$text'"
        }
        if {$quantity ni {time capacitance}} continue
        set base [dict get {time s capacitance F} $quantity]
        if {![regexp "^(\[munpf\]?)$base\$" $unit -> prefix]} {
            ::epcorner::fail "report line $line: cannot read the $quantity unit $unit"
        }
        if {[dict exists $constraints ${quantity}scale]} {::epcorner::fail "report line $line: a second $quantity unit"}
        dict set constraints ${quantity}scale [expr {$value * [dict get $prefixes $prefix]}]
    }
    foreach quantity {time capacitance} {
        if {![dict exists $constraints ${quantity}scale]} {::epcorner::fail "report units give no $quantity unit"}
    }

    # Read each clock
    set clock ""
    foreach item [dict get $sections clocks] {
        lassign $item line text
        set fail [list ::epcorner::fail "report line $line: cannot read '$text'"]
        if {[regexp {^clock (\S+)$} $text -> clock]} {
            if {[dict exists $constraints clocks $clock]} {::epcorner::fail "report line $line: clock $clock comes twice"}
            dict set constraints clocks $clock {}
        } elseif {$clock eq ""} {
            {*}$fail
        } elseif {[regexp "^ period ($number)\$" $text -> value]} {
            dict set constraints clocks $clock period $value
        } elseif {[regexp "^ waveform ($number) ($number)\$" $text -> rise fall]} {
            dict set constraints clocks $clock waveform [list $rise $fall]
        } elseif {[regexp {^ sources((?: \S+)*)$} $text -> pins]} {
            if {[llength $pins] != 1} {
                ::epcorner::fail "report line $line: clock $clock has the sources {[string trim $pins]}, and the deck drives a clock from one port"
            }
            dict set constraints clocks $clock port [lindex $pins 0]
        } elseif {[regexp {^ propagated ([01])$} $text -> value]} {
            dict set constraints clocks $clock propagated $value
        } elseif {[regexp {^ transition } $text]} {
            set value [Transition $line $text "clock $clock"]
            if {$value > 0} {dict set constraints clocks $clock transition $value}
        } else {{*}$fail}
    }
    dict for {clock settings} [dict get $constraints clocks] {
        foreach key {period waveform port propagated} {
            if {![dict exists $settings $key]} {::epcorner::fail "report gives clock $clock no $key"}
        }

        # Reject a clock transition OpenSTA would not use
        if {[dict get $settings propagated] && [dict exists $settings transition]} {
            ::epcorner::fail "report holds a transition on propagated clock $clock, which OpenSTA ignores; set an input transition on its port"
        }
    }
    if {[dict size [dict get $constraints clocks]] != 1} {
        ::epcorner::fail "report gives [dict size [dict get $constraints clocks]] clocks, and the deck drives exactly one"
    }

    # Read each port
    set port ""
    set arrivals {}
    foreach item [dict get $sections ports] {
        lassign $item line text
        set fail [list ::epcorner::fail "report line $line: cannot read '$text'"]
        if {[regexp {^(input|output) (\S+)$} $text -> direction port]} continue
        if {$port eq ""} {{*}$fail}
        if {$direction eq "input" && [regexp {^ transition } $text]} {
            set value [Transition $line $text "input $port"]
            if {$value > 0} {dict set constraints transitions $port $value}
        } elseif {$direction eq "input" && [regexp {^ arrival (.*)$} $text -> entry]} {
            set pattern "^\\((\\S+) (\\^|v)\\) r ($number):($number) f ($number):($number)\$"
            if {![regexp $pattern $entry -> clock edge rise_min rise_max fall_min fall_max]} {
                ::epcorner::fail "report line $line: input $port has no arrival from a clock that the deck can follow: '$entry'"
            }
            if {$edge ne "^"} {
                ::epcorner::fail "report line $line: input $port arrives after the falling edge of $clock, and the deck launches every input from the rising edge"
            }
            if {[llength [lsort -unique -real [list $rise_min $rise_max $fall_min $fall_max]]] != 1} {
                ::epcorner::fail "report line $line: input $port has the arrivals $entry, and the deck takes one for every edge"
            }
            if {[dict exists $arrivals $port]} {::epcorner::fail "report line $line: input $port has a second arrival"}
            dict set arrivals $port [dict create clock $clock time $rise_max]
        } elseif {$direction eq "output" && [regexp "^ load pin ($number) wire ($number)\$" $text -> pin wire]} {
            if {$wire != 0} {
                ::epcorner::fail "report line $line: output $port has a wire load of $wire, which the deck does not model"
            }
            dict set constraints loads $port $pin
        } else {{*}$fail}
    }

    # Take each input delay from its arrival after the clock's rising edge
    dict for {port arrival} $arrivals {
        set clock [dict get $arrival clock]
        if {![dict exists $constraints clocks $clock]} {::epcorner::fail "report: input $port arrives from unknown clock $clock"}
        set rise [lindex [dict get $constraints clocks $clock waveform] 0]
        dict set constraints delays $port [dict create value [expr {[dict get $arrival time] - $rise}] clock $clock]
    }
    return $constraints
}

# Read the four transitions of one line, which must all be equal
proc ::epcorner::paths::Transition {line text owner} {
    variable number
    set pattern "^ transition max ($number) ($number) min ($number) ($number)\$"
    if {![regexp $pattern $text -> rise_max fall_max rise_min fall_min]} {
        ::epcorner::fail "report line $line: cannot read '$text'"
    }
    set values [lsort -unique -real [list $rise_max $fall_max $rise_min $fall_min]]
    if {[llength $values] != 1} {
        ::epcorner::fail "report line $line: $owner has the transitions max $rise_max $fall_max min $rise_min $fall_min, and the deck ramps every edge alike"
    }
    return $rise_max
}

# Split a report line
proc ::epcorner::paths::Step {line} {
    variable number
    if {[regexp "^\\s*($number)\\s+($number) (\[ ^v\]) (\\S.*)\$" $line -> delay time edge text]} {
        return [list $delay $time $edge [string trim $text]]
    }
    if {[regexp "^\\s*($number) (\[ ^v\]) (\\S.*)\$" $line -> time edge text]} {
        return [list "" $time $edge [string trim $text]]
    }
    return {}
}

# Parse one reported path
proc ::epcorner::paths::parse_path {block} {
    set path [dict create launch "" steps {}]
    set phase head
    set heads {Startpoint start Endpoint end {Path Group} group {Path Type} type}
    set previous ""
    foreach item $block {
        lassign $item number line
        set fail [list ::epcorner::fail "report line $number: cannot read '$line'"]
        switch -- $phase {
            head {
                if {[llength $heads]} {
                    lassign $heads label key
                    if {![regexp "^$label: (\\S+)(?: \\((.*)\\))?\$" $line -> value kind]} {{*}$fail}
                    dict set path $key $value
                    if {$key in {start end}} {dict set path ${key}kind $kind}
                    set heads [lrange $heads 2 end]
                } elseif {[string trim $line] eq ""} {
                } elseif {[regexp {^\s+Delay\s+Time\s+Description$} $line]} {
                    set phase columns
                } else {{*}$fail}
            }
            columns {
                if {![regexp {^-+$} $line]} {{*}$fail}
                set phase arrival
            }
            arrival {
                set step [Step $line]
                if {![llength $step]} {{*}$fail}
                lassign $step delay time edge text
                if {$text eq "data arrival time"} {
                    if {$delay ne "" || $previous eq "" || abs($time - $previous) > 2e-4} {{*}$fail}
                    dict set path arrival $time
                    set phase gap
                    continue
                }
                if {$delay eq ""} {{*}$fail}
                if {$previous ne "" && abs($previous + $delay - $time) > 2e-4} {
                    ::epcorner::fail "report line $number: time $time is not $previous plus $delay"
                }
                if {[regexp {^clock (\S+) \((rise|fall) edge\)$} $text -> clock clockedge]} {
                    if {$previous ne "" || $clockedge ne "rise"} {{*}$fail}
                    dict set path clock $clock
                    dict set path origin $time
                } elseif {$previous eq ""} {
                    {*}$fail
                } elseif {[regexp {^clock network delay \((ideal|propagated)\)$|^clock source latency$} $text]} {
                } elseif {$text eq "input external delay"} {
                } elseif {[regexp {^(\S+) \(([^() ]+)\)$} $text -> pin kind]} {
                    if {$edge eq " "} {{*}$fail}
                    dict lappend path steps [dict create pin $pin kind $kind edge $edge time $time]
                } else {{*}$fail}
                set previous $time
            }
            gap {
                if {[string trim $line] ne ""} {{*}$fail}
                set phase required
                set previous ""
            }
            required {
                set step [Step $line]
                if {![llength $step]} {{*}$fail}
                lassign $step delay time edge text
                set added [expr {$delay eq "" ? "0" : $delay}]
                if {$previous ne "" && abs($previous + $added - $time) > 2e-4} {
                    ::epcorner::fail "report line $number: time $time is not $previous plus $delay"
                }
                if {$text eq "data required time"} {
                    if {$delay ne "" || $previous eq ""} {{*}$fail}
                    dict set path required $time
                    set phase rule
                } elseif {[regexp {^clock (\S+) \((rise|fall) edge\)$} $text]} {
                    if {$previous ne ""} {{*}$fail}
                    dict set path capture_origin $time
                } elseif {$previous eq ""} {
                    {*}$fail
                } elseif {[regexp {^clock network delay \((ideal|propagated)\)$|^clock source latency$|^clock reconvergence pessimism$|^output external delay$} $text]} {
                } elseif {[regexp {^library (setup|hold|recovery|removal) time$} $text -> kind]} {
                    dict set path check $kind
                    dict set path margin $delay
                } elseif {[regexp {^(\S+) \(([^() ]+)\)$} $text -> pin]} {
                    if {$edge eq " "} {{*}$fail}
                    dict set path capture $pin
                    dict set path capture_time $time
                } else {{*}$fail}
                set previous $time
            }
            rule {
                if {![regexp {^-+$} $line]} {{*}$fail}
                set phase summary
                set summary {required arrival rule slack}
            }
            summary {
                set expect [lindex $summary 0]
                set summary [lrange $summary 1 end]
                set step [Step $line]
                switch -- $expect {
                    required {
                        if {[lindex $step 3] ne "data required time" || [lindex $step 1] != [dict get $path required]} {{*}$fail}
                    }
                    arrival {
                        if {[lindex $step 3] ne "data arrival time" || abs([lindex $step 1]) != abs([dict get $path arrival])} {{*}$fail}
                    }
                    rule {
                        if {![regexp {^-+$} $line]} {{*}$fail}
                    }
                    slack {
                        if {![regexp {^slack \((MET|VIOLATED)\)$} [lindex $step 3] -> status] || [lindex $step 0] ne ""} {{*}$fail}
                        dict set path slack [lindex $step 1]
                        dict set path status $status
                        set phase done
                    }
                }
            }
            done {
                if {[string trim $line] ne ""} {{*}$fail}
            }
        }
    }
    if {$phase ne "done"} {
        ::epcorner::fail "report path ending at line [lindex $block end 0] is cut short"
    }
    return [Summarise $path [lindex $block 0 0]]
}

# Summarise a parsed path
proc ::epcorner::paths::Summarise {path number} {
    set steps [dict get $path steps]
    if {![llength $steps]} {::epcorner::fail "report path at line $number has no pin"}
    set last [lindex $steps end]
    dict set path endpin [dict get $last pin]
    dict set path edge [expr {[dict get $last edge] eq "^" ? "rise" : "fall"}]
    dict set path delay [expr {[dict get $path arrival] - [dict get $path origin]}]
    if {[dict get $path endkind] eq "output port clocked by [dict get $path clock]"} {
        dict set path check output
    }
    if {![dict exists $path check]} {::epcorner::fail "report path at line $number names no check"}
    set slack [expr {[dict get $path type] eq "max" ? [dict get $path required] - [dict get $path arrival] \
        : [dict get $path arrival] - [dict get $path required]}]
    if {abs($slack - [dict get $path slack]) > 2e-4} {
        ::epcorner::fail "report path at line $number: slack [dict get $path slack] does not follow from its times"
    }
    # Split the launch clock path from the data path
    if {[dict get $path startkind] ne "input port clocked by [dict get $path clock]"} {
        set start [dict get $path start]
        set index [lsearch -exact [lmap step $steps {dict get $step pin}] $start/CLK]
        if {$index < 0 || $index + 1 >= [llength $steps] || [dict get [lindex $steps $index+1] pin] ne "$start/Q"} {
            ::epcorner::fail "report path at line $number does not launch from $start/CLK through $start/Q"
        }
        dict set path launch $start
        dict set path latency [expr {[dict get [lindex $steps $index] time] - [dict get $path origin]}]
    }
    if {[dict exists $path capture]} {
        dict set path capture_latency [expr {[dict get $path capture_time] - [dict get $path capture_origin]}]
    }
    set endpin [dict get $path endpin]
    if {[dict get $path check] ne "output" && [string first [dict get $path end]/ $endpin] != 0} {
        ::epcorner::fail "report path at line $number ends at $endpin, not at a pin of [dict get $path end]"
    }
    return $path
}

# Parse one reported net
proc ::epcorner::paths::parse_net {block} {
    variable number
    set first [lindex $block 0]
    if {![regexp {^Net (\S+)$} [lindex $first 1] -> name]} {
        ::epcorner::fail "report line [lindex $first 0]: cannot read '[lindex $first 1]'"
    }
    set wire ""
    foreach item [lrange $block 1 end] {
        lassign $item line text
        if {[regexp "^ Wire capacitance: ($number)\$" $text -> wire]} {
        } elseif {[regexp "^ (Pin|Total) capacitance: ${number}(-$number)?\$" $text]} {
        } elseif {[regexp {^ Number of (drivers|loads|pins): [0-9]+$} $text]} {
        } elseif {[regexp {^(Driver|Load) pins$} $text] || [string trim $text] eq ""} {
        } elseif {[regexp "^ \\S+ (input|output) (port|\\(\\S+\\))( pin)?( ${number}(-$number)?)?\$" $text]} {
        } else {
            ::epcorner::fail "report line $line: cannot read '$text'"
        }
    }
    if {$wire eq ""} {::epcorner::fail "report net $name has no wire capacitance"}
    if {$wire != 0} {
        ::epcorner::fail "report net $name has wire capacitance $wire, which the deck does not model"
    }
    return [list $name]
}

# Command line: time one design on a scope's library at one corner and fail on any miss
proc ::epcorner::paths::command {arguments} {
    lassign [::epcorner::cli::Options $arguments {scope ci build build corner tt design shift}] options
    dict with options {}
    set layout [layout $design]
    corner_kind $corner

    # Name the run before it starts
    set words "bin/epcorner paths --scope $scope"
    if {$design ne "shift"} {append words " --design $design"}
    if {[corner_kind $corner] ne "nominal"} {append words " --corner $corner"}
    set made [::epcorner::report::heading $words]
    set library [file join $build liberty $scope $corner.lib]
    set folder [file join $build paths $scope]
    set name paths.$corner.md
    if {$design ne "shift"} {
        set folder [file join $folder $design]
        set name paths.$design.$corner.md
    }
    set result [check $library [file join $folder $corner] $design [dict create name $corner build $build scope $scope]]

    # Write the report
    set path [file join $build reports $scope $name]
    ::epcorner::spit $path [::epcorner::report::headed [document $layout $library $result] $made]
    ::epcorner::say "paths: wrote $path"
    if {[dict get $result result] ne "pass"} {::epcorner::fail "timed paths miss their bound"}
}
